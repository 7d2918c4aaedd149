import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import raw
from meas.raw import RawError

CASES = Path(__file__).parent / "cases"


def run_deck(name, folder):
    shutil.copy(CASES / name, folder / name)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.fixture(scope="module")
def files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    run_deck("meas_raw_rc.cir", folder)
    return folder / "meas_binary.raw", folder / "meas_ascii.raw"


@pytest.mark.parametrize("which", [0, 1], ids=["binary", "ascii"])
def test_plots_match_the_circuit(files, which):
    plots = raw.read(files[which])
    assert [plot.name for plot in plots] == ["AC Analysis", "Transient Analysis", "DC transfer characteristic"]
    ac, tran, dc = plots

    # ac: half the input through a 500 ohm, 1 nF pole
    assert ac.complex and not tran.complex and not dc.complex
    assert ac.names == ["frequency", "v(in)", "v(out)"]
    frequency = ac.scale
    assert frequency.dtype == float
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e7)
    expected = 0.5 / (1 + 2j * np.pi * frequency * 500 * 1e-9)
    assert np.allclose(ac["v(out)"] / ac["v(in)"], expected, rtol=1e-9, atol=0)

    # tran: 1 V step at 1 us into the same pole
    time = tran.scale
    assert tran.names == ["time", "v(out)", "i(vin)"]
    response = np.where(time > 1e-6, 0.5 * (1 - np.exp(-(time - 1e-6) / 0.5e-6)), 0.0)
    assert np.max(np.abs(tran["v(out)"] - response)) < 2e-3
    assert tran["v(out)"][-1] == pytest.approx(0.5, abs=2e-3)

    # dc: divider, source current negative into the plus node
    assert dc.names[0] == "v(v-sweep)"
    assert np.allclose(dc.scale, [0, 0.5, 1, 1.5, 2])
    assert np.allclose(dc["V(OUT)"], dc.scale / 2, rtol=1e-12, atol=1e-15)
    assert np.allclose(dc["i(vin)"], -dc.scale / 2000, rtol=1e-9, atol=1e-15)


def test_binary_and_ascii_agree(files):
    binary, ascii = raw.read(files[0]), raw.read(files[1])
    for first, second in zip(binary, ascii, strict=True):
        assert first.names == second.names
        for name in first.names:
            assert np.allclose(first[name], second[name], rtol=1e-12, atol=1e-30)


def test_written_file_reads_back(tmp_path):
    time = np.linspace(0, 1e-6, 7)
    frequency = np.logspace(0, 3, 4)
    plots = [
        raw.new_plot("Transient Analysis", {"time": time, "v(vout)": 1.2 + time * 1e3, "i(vload)": -time}),
        raw.new_plot("AC Analysis", {"frequency": frequency, "v(vout)": 1 / (1 + 1j * frequency)}),
    ]
    for binary in (True, False):
        path = tmp_path / f"written_{binary}.raw"
        raw.write(path, plots, binary=binary)
        back = raw.read(path)
        assert len(back) == 2
        assert np.array_equal(back[0]["v(vout)"], plots[0]["v(vout)"])
        assert np.array_equal(back[0]["i(vload)"], plots[0]["i(vload)"])
        assert np.allclose(back[1]["v(vout)"], plots[1]["v(vout)"], rtol=1e-14)
        assert back[1].complex and not back[0].complex


@pytest.mark.parametrize("which", [0, 1], ids=["binary", "ascii"])
@pytest.mark.parametrize("keep", [0.3, 0.6, 0.97])
def test_truncated_file_fails(files, tmp_path, which, keep):
    content = files[which].read_bytes()
    path = tmp_path / "truncated.raw"
    path.write_bytes(content[: int(len(content) * keep)])
    with pytest.raises(RawError):
        raw.read(path)


def test_truncated_by_one_byte_fails(files, tmp_path):
    path = tmp_path / "short.raw"
    path.write_bytes(files[0].read_bytes()[:-1])
    with pytest.raises(RawError, match="truncated"):
        raw.read(path)


@pytest.mark.parametrize(
    "old, new",
    [
        (b"Title:", b"Tit\x00e:"),
        (b"No. Variables: 3", b"No. Variables: x"),
        (b"Plotname: AC Analysis", b"Plotname AC Analysis"),
        (b"\t1\tv(in)\tvoltage", b"\t7\tv(in)\tvoltage"),
        (b"Binary:", b"Binery:"),
        (b"Flags: complex\n", b""),
    ],
)
def test_garbled_header_fails(files, tmp_path, old, new):
    content = files[0].read_bytes()
    assert old in content
    path = tmp_path / "garbled.raw"
    path.write_bytes(content.replace(old, new, 1))
    with pytest.raises(RawError):
        raw.read(path)


def test_garbled_ascii_value_fails(files, tmp_path):
    content = files[1].read_bytes()
    start = content.index(b"Values:")
    position = content.index(b"e-", start)
    path = tmp_path / "garbled.raw"
    path.write_bytes(content[:position] + b"x" + content[position + 1:])
    with pytest.raises(RawError):
        raw.read(path)


def test_trailing_garbage_fails(files, tmp_path):
    path = tmp_path / "trailing.raw"
    path.write_bytes(files[0].read_bytes() + b"leftover bytes\n")
    with pytest.raises(RawError):
        raw.read(path)


def test_missing_vector_fails(files):
    plot = raw.read(files[0])[0]
    with pytest.raises(RawError, match="v\\(vout\\)"):
        plot["v(vout)"]


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(RawError):
        raw.read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError):
        raw.read(tmp_path / "empty.raw")
