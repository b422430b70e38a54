# Tests of the model statistics script

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

import model_stats  # noqa: E402
import talon_model as model  # noqa: E402


def test_summary_is_the_same_in_both_orders():
    print("model_stats test: values in both orders")
    forward = model_stats.summary([1.0, -3.0, 2.0])
    backward = model_stats.summary([2.0, -3.0, 1.0])
    assert forward == backward
    assert forward[0] == pytest.approx(0.0)
    assert forward[1] == pytest.approx(2.6457513, rel=1e-6)
    assert forward[2] == -3.0


def test_summary_breaks_a_tie_the_same_way():
    assert model_stats.summary([3.0, -3.0])[2] == model_stats.summary([-3.0, 3.0])[2] == 3.0


def test_missing_run_folder_fails():
    print("model_stats test: missing run folder")
    with pytest.raises(model.ModelInputError, match="no such folder"):
        model_stats.collect(ROOT / "tests" / "cases" / "absent")
