import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import raw  # noqa: E402

RUN = Path("build/signoff/weyreg/spec")
HERE = Path(__file__).resolve().parent


def plots(bench, folder):
    path = RUN / bench / folder / f"{bench}.raw"
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; run signoff run signoff/weyreg.toml first")
    return raw.read(path)


def loads(low, high):
    return low * (high / low) ** (np.arange(7) / 6)


def psrr():
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for plot, load in zip(plots("psrr", "tt_imax_5m_imin_50u_mode_1"), loads(50e-6, 5e-3)):
        frequency = np.real(plot["frequency"])
        axis.semilogx(frequency, 20 * np.log10(np.abs(plot["v(vin)"] / plot["v(vout)"])), label=f"{load * 1e3:.2g} mA")
    axis.set(xlabel="frequency (Hz)", ylabel="PSRR (dB)", title="PSRR, full mode, tt, extracted core")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(HERE / "psrr.png", dpi=90)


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
    loop()
    startup()
    toggle()
