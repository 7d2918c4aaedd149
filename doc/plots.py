import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import raw  # noqa: E402

from meas.loop import loop_gain, margins  # noqa: E402

RUN = Path("build/signoff/weyreg/spec")
HERE = Path(__file__).resolve().parent
CORNERS = ("tt", "ss_cold", "ff_hot")
MODES = (("eco", "imax_500u_imin_10u_mode_0", 10e-6, 500e-6), ("full", "imax_5m_imin_50u_mode_1", 50e-6, 5e-3))


def plots(bench, folder):
    path = RUN / bench / folder / f"{bench}.raw"
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; run signoff run signoff/weyreg.toml first")
    return raw.read(path)


def loads(low, high):
    return low * (high / low) ** (np.arange(7) / 6)


def psrr():
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for axis, (mode, folder, load) in zip(axes, (("full", "imax_5m_imin_5m_mode_1", 0),
                                                 ("eco", "imax_500u_imin_10u_mode_0", 6))):
        for corner in CORNERS:
            plot = plots("psrr", f"{corner}_{folder}")[load]
            frequency = np.real(plot["frequency"])
            axis.semilogx(frequency, 20 * np.log10(np.abs(plot["v(vin)"] / plot["v(vout)"])), label=corner)
        axis.set(xlabel="frequency (Hz)", title=f"{mode}, {'5 mA' if mode == 'full' else '0.5 mA'}")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    axes[0].set(ylabel="PSRR (dB)")
    figure.suptitle("PSRR, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "psrr.png", dpi=90)


def margin():
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for axis, (beside, prefix) in zip(axes, (("nothing", ""), ("3.3 nF", "cload_3.3n_"))):
        for mode, folder, low, high in MODES:
            for corner, style in zip(CORNERS, ("-", "--", ":")):
                results = [margins(plot.scale, loop_gain(plot["v(top)"], plot["v(vout)"]))
                           for plot in plots("loop", f"{corner}_{prefix}{folder}")]
                axis.semilogx(loads(low, high) * 1e3, [result.pm_deg for result in results], style, marker="o",
                              markersize=3, color="C0" if mode == "eco" else "C1", label=f"{mode}, {corner}")
        axis.axhline(45, color="k", linewidth=0.8)
        axis.set(xlabel="load (mA)", title=f"{beside} beside VOUT")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set(ylabel="phase margin (deg)")
    axes[1].legend(fontsize=7, ncol=2)
    figure.suptitle("phase margin against load, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "margin.png", dpi=90)


def loop():
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for mode, folder, low, high in (("eco", "tt_imax_500u_imin_10u_mode_0", 10e-6, 500e-6),
                                    ("full", "tt_imax_5m_imin_50u_mode_1", 50e-6, 5e-3)):
        chosen = plots("loop", folder)
        for index in (0, 6):
            plot, load = chosen[index], loads(low, high)[index]
            frequency = np.real(plot["frequency"])
            value = -plot["v(vout)"] / plot["v(top)"]
            label = f"{mode}, {load * 1e3:.2g} mA"
            gain.semilogx(frequency, 20 * np.log10(np.abs(value)), label=label)
            phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(value))), label=label)
    gain.set(ylabel="loop gain (dB)", title="loop gain, tt, extracted core")
    phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    for axis in (gain, phase):
        axis.grid(True, which="both", alpha=0.3)
    gain.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(HERE / "loop.png", dpi=90)


def startup():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for mode, folder, low, high in (("eco", "tt_imax_500u_imin_10u_mode_0", 10e-6, 500e-6),
                                    ("full", "tt_imax_5m_imin_50u_mode_1", 50e-6, 5e-3)):
        for plot, load in zip(plots("startup", folder), (low, high)):
            time = np.real(plot["time"]) * 1e6
            axis.plot(time, np.real(plot["v(vout)"]), label=f"{mode}, {load * 1e3:.2g} mA")
    axis.set(xlabel="time (us)", ylabel="VOUT (V)", title="start-up from EN at 5 us, tt, extracted core", xlim=(0, 60))
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(HERE / "startup.png", dpi=90)


def steps():
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4))
    for axis, (mode, folder) in zip(axes, (("full, 0.5 to 5 mA", "tt_ihigh_5m_ilow_500u_mode_1_tedge_1u"),
                                           ("eco, 10 uA to 0.5 mA", "tt_ihigh_500u_ilow_10u_mode_0_tedge_1u"))):
        plot = plots("step", folder)[0]
        time, vout = np.real(plot["time"]) * 1e6, np.real(plot["v(vout)"]) * 1e3
        axis.plot(time, vout)
        axis.set(xlabel="time (us)", title=mode)
        axis.grid(True, alpha=0.3)
    axes[0].set(ylabel="VOUT (mV)")
    figure.suptitle("load steps with 1 us edges, tt, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "steps.png", dpi=90)


def toggle():
    plot = plots("toggle", "tt_iload_300u_ilow_50u_tedge_1u")[0]
    time, vout, mode = (np.real(plot[name]) for name in ("time", "v(vout)", "v(mode)"))
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.2), sharey=True)
    falls = time[1:][(mode[:-1] > 0.9) & (mode[1:] <= 0.9)]
    rises = time[1:][(mode[:-1] < 0.9) & (mode[1:] >= 0.9)]
    for axis, edge, name in ((axes[0], falls[0], "full to eco"), (axes[1], rises[0], "eco to full")):
        window = (time > edge - 5e-6) & (time < edge + 30e-6)
        axis.plot((time[window] - edge) * 1e6, vout[window] * 1e3)
        axis.set(xlabel="time from the MODE edge (us)", title=f"{name}, 0.3 mA")
        axis.grid(True, alpha=0.3)
    axes[0].set(ylabel="VOUT (mV)")
    figure.suptitle("MODE toggle, tt, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "toggle.png", dpi=90)


if __name__ == "__main__":
    psrr()
    margin()
    loop()
    startup()
    steps()
    toggle()
