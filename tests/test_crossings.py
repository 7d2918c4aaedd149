import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "crossings"))
import report  # noqa: E402

CASE = Path(__file__).parent / "cases" / "crossings"


@pytest.fixture
def case(monkeypatch):
    monkeypatch.setattr(report, "ROOT", CASE)
    monkeypatch.setattr(report, "CONFIG", CASE / "weyreg_crossings.toml")
    monkeypatch.setattr(report, "RUNS", CASE / "runs")


def test_worst_per_corner_and_misses(case, tmp_path):
    output = tmp_path / "crossings.md"
    report.main(output, "Crossings", ["loop"])
    text = output.read_text()
    # the least margin at each corner, whichever condition gave it, and a cross on the miss
    assert "| pm_full | at least 45 deg | 60.5 | 44 x |" in text
    assert "| pm_eco_rail | at least 45 deg | 48 | 47.5 |" in text
    assert "- pm_full at sf_cold: 44 deg" in text


def test_split_by_condition(case, tmp_path):
    output = tmp_path / "split.md"
    with pytest.raises(SystemExit, match="gives no cload"):
        report.main(output, "Split", ["loop"], split="cload")


def test_missing_bench_fails(case, tmp_path):
    with pytest.raises(SystemExit, match="no results for bench psrr"):
        report.main(tmp_path / "x.md", "Crossings", ["psrr"])
