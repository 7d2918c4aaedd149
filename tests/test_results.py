import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "results"

spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


def test_min_typ_max_and_worst_in_both_senses():
    text, missing = results.table(CASE / "config.toml", CASE / "run")
    assert missing == []
    lines = text.splitlines()
    assert lines[2] == "| gain | 39.5 | 44 | 44 | at least 40 | dB | ss_cold | extracted core | missed |"
    assert lines[3] == "| ripple | 12 | 31 | 31 | at most 30 | mV | tt | extracted core | missed (stretch) |"


def test_worst_alone():
    text, _ = results.table(CASE / "config.toml", CASE / "run", worst_only=True)
    assert text.splitlines()[2:] == [
        "| gain | at least 40 dB | 39.5 dB | ss_cold | extracted core | missed |",
        "| ripple | at most 30 mV | 31 mV | tt | extracted core | missed (stretch) |",
    ]


def test_a_row_at_another_supply_names_it(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\ngain,ss_cold mode=0 vdd=1.98,41.0,dB,schematic\n"
        "ripple,tt iload=1m,12.0,mV,schematic\n")
    text, _ = results.table(CASE / "config.toml", tmp_path, worst_only=True)
    assert text.splitlines()[2] == "| gain | at least 40 dB | 41 dB | ss_cold at 1.98 V | extracted core | met |"


def test_missing_run_and_unknown_row_fail(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        results.table(CASE / "config.toml", tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nnoise,tt,1.0,uV,schematic\n")
    with pytest.raises(SystemExit, match="noise"):
        results.table(CASE / "config.toml", tmp_path)
