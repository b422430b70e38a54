"""Datasheet plot script's reading of curve files"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "plot_datasheet.py"
CASES = ROOT / "tests" / "cases" / "plots"
LOOP_COLUMNS = ["frequency", "gain_db", "phase_deg"]

spec = importlib.util.spec_from_file_location("plot_datasheet", SCRIPT)
plot_datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_datasheet)


def test_valid_file_gives_its_columns():
    curves = plot_datasheet.read_curves(CASES / "loop_gain.txt", LOOP_COLUMNS)
    assert list(curves) == LOOP_COLUMNS
    assert len(curves["frequency"]) == 4
    assert curves["frequency"][0] == 10.0
    assert curves["frequency"][3] == pytest.approx(14.125375446)
    assert curves["gain_db"][1] == pytest.approx(77.062679501)
    assert curves["phase_deg"][2] == pytest.approx(-1.6937619514)


def test_missing_file_fails(tmp_path):
    with pytest.raises(plot_datasheet.CurveError, match="loop_gain.txt is missing"):
        plot_datasheet.read_curves(tmp_path / "loop_gain.txt", LOOP_COLUMNS)


def test_truncated_file_fails():
    with pytest.raises(plot_datasheet.CurveError, match=r"line 4: 2 fields, expected 3"):
        plot_datasheet.read_curves(CASES / "truncated_loop_gain.txt", LOOP_COLUMNS)


def test_other_header_fails():
    with pytest.raises(plot_datasheet.CurveError, match="has header"):
        plot_datasheet.read_curves(CASES / "loop_gain.txt", ["frequency", "rejection_db"])


@pytest.mark.parametrize("text, message", [
    (" frequency gain_db phase_deg\n 1e1 7.7e1 -1.3\n 2e1 7.7x1 -1.5\n", "line 3: not a number"),
    (" frequency gain_db phase_deg\n 1e1 7.7e1 -1.3\n 2e1 nan -1.5\n", "line 3: gain_db is nan"),
    (" frequency gain_db phase_deg\n 2e1 7.7e1 -1.3\n 1e1 7.7e1 -1.5\n", "line 3: frequency does not rise"),
    (" frequency gain_db phase_deg\n 1e1 7.7e1 -1.3\n", "too few for a curve"),
    ("", "has header none"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "loop_gain.txt"
    path.write_text(text)
    with pytest.raises(plot_datasheet.CurveError, match=message):
        plot_datasheet.read_curves(path, LOOP_COLUMNS)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "loop_gain.txt"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(plot_datasheet.CurveError, match="is not text"):
        plot_datasheet.read_curves(path, LOOP_COLUMNS)


def test_script_stops_on_an_empty_run(tmp_path):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run"), str(tmp_path / "plots")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "plot_datasheet: error:" in result.stderr
    assert "values.csv is missing" in result.stderr
    assert not (tmp_path / "plots").exists()
