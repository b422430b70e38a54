# Tests of the talon-rail output error model

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))

import talon_model as model  # noqa: E402

MID = 0.9
GAIN = 1000.0
LSB = 1.3e-3
VREF = 0.9
BETA = 0.75
GATE = 1.2


def known_transfers(module, offset_at_zero):
    """ea at every code with an offset falling by one LSB a code and a gain of exactly 1000."""
    levels = [0.2 + 0.1 * index for index in range(15)]
    return {code: module.Transfer.from_points(
                [(level, offset_at_zero - LSB * code + (level - MID) / GAIN) for level in levels])
            for code in range(32)}


def known_search(module, comparator_offset=0.0, band=0.0, offset_at_zero=19.55e-3, settled=True):
    """The search on a fully settled ea (the strobe reads the last code's level), or on one so
    slow that every strobe still reads the level of the first trial code."""
    transfers = known_transfers(module, offset_at_zero)
    trip_level = MID + comparator_offset

    def strobe(trials):
        code = trials[-1] if settled else trials[0]
        return min(max(MID - GAIN * transfers[code].offset_at(MID), 0.2), 1.6)

    return module.replay(strobe, trip_level, band), transfers


# known offset

def test_known_offset_gives_its_code_and_error():
    print("model test: known offset")
    codes, transfers = known_search(model, offset_at_zero=20.15e-3)
    assert codes == [15]
    error = model.output_error(VREF, transfers[15], GATE, BETA)
    # (0.9 V + 0.65 mV + 0.3 V / 1000) / 0.75 - 1.2 V
    assert error == pytest.approx(1.266667e-3, abs=1e-9)


def test_untrimmed_error_reads_code_16_at_the_gate():
    _, transfers = known_search(model, offset_at_zero=20.15e-3)
    error = model.output_error(VREF, transfers[16], GATE, BETA)
    assert error == pytest.approx((0.9 - 0.65e-3 + 0.3e-3) / 0.75 - 1.2, abs=1e-9)


def test_comparator_offset_moves_the_decision_its_own_way():
    print("model test: comparator offset of either sign")
    # code 15 settles 50 mV below mid, so a trip level 100 mV lower clears its bit
    assert known_search(model, comparator_offset=0.1)[0] == [15]
    assert known_search(model, comparator_offset=-0.1)[0] == [14]


def test_decision_within_band_gives_both_codes():
    # code 15 settles 50 mV below mid at a gain of 1000
    assert known_search(model, band=60e-3)[0] == [15, 14]
    assert known_search(model, band=40e-3)[0] == [15]


def test_replay_strobes_the_trial_codes_in_turn():
    print("model test: strobes follow the trial codes")
    # Code 16 leaves ea's output above mid, and an ea too slow to move clears every bit.
    assert known_search(model, settled=False)[0] == [0]
    seen = []
    model.replay(lambda trials: seen.append(list(trials)) or 0.0, MID, 0.0)
    assert seen == [[16], [16, 24], [16, 24, 28], [16, 24, 28, 30], [16, 24, 28, 30, 31]]



def test_gain_reads_the_slope():
    _, transfers = known_search(model)
    assert transfers[7].gain_at(MID) == pytest.approx(GAIN, rel=1e-9)


# both orders

def test_agreement_worst_is_the_same_in_both_orders():
    print("model test: codes in both orders")
    first = model.agreement({14: 1.0e-3, 15: -0.5e-3}, 13, 0.2e-3)
    second = model.agreement({15: -0.5e-3, 14: 1.0e-3}, 13, 0.2e-3)
    assert first == second == pytest.approx(0.8e-3, abs=1e-12)


def test_agreement_takes_the_circuit_code_in_both_orders():
    assert model.agreement({14: 1.0e-3, 15: -0.5e-3}, 15, 0.2e-3) == pytest.approx(0.7e-3, abs=1e-12)
    assert model.agreement({15: -0.5e-3, 14: 1.0e-3}, 15, 0.2e-3) == pytest.approx(0.7e-3, abs=1e-12)


def test_transfer_points_in_both_orders():
    points = [(0.3, -0.6e-3), (0.9, 0.0), (1.5, 0.6e-3)]
    forward = model.Transfer.from_points(points)
    backward = model.Transfer.from_points(list(reversed(points)))
    assert forward == backward
    assert forward.offset_at(1.2) == pytest.approx(0.3e-3, abs=1e-12)


# noise

def test_flat_noise_integrates_to_its_known_rms():
    print("model test: noise integration")
    spectrum = model.read_columns(CASES / "noise.dat", 2)
    # 200 nV/sqrt(Hz) over 99990 Hz
    assert model.integrated_noise(spectrum) == pytest.approx(200e-9 * math.sqrt(99990), rel=1e-9)
    assert model.integrated_noise(list(reversed(spectrum))) == model.integrated_noise(spectrum)


def test_noise_band_cuts_inside_a_segment():
    spectrum = [(1.0, 1e-6), (1e6, 1e-6)]
    assert model.integrated_noise(spectrum) == pytest.approx(1e-6 * math.sqrt(99990), rel=1e-9)


def test_narrow_spectrum_fails():
    with pytest.raises(model.ModelInputError, match="does not cover"):
        model.integrated_noise(model.read_columns(CASES / "noise_narrow.dat", 2))


# missing or garbled input

def test_run_log_gives_its_figures():
    figures = model.read_figures(CASES / "calibrate.log", ["vout_offset_mv", "trim_code"])
    assert figures == {"vout_offset_mv": 0.773, "trim_code": 13.0}


def test_missing_log_fails():
    print("model test: missing and garbled input")
    with pytest.raises(model.ModelInputError, match="no such file"):
        model.read_figures(CASES / "absent.log", ["trim_code"])


def test_garbled_log_fails():
    with pytest.raises(model.ModelInputError, match="vout_offset_mv is not a number"):
        model.read_figures(CASES / "calibrate_garbled.log", ["vout_offset_mv", "trim_code"])


def test_log_short_of_a_figure_fails():
    with pytest.raises(model.ModelInputError, match="no figure vout_offset_mv, trim_code"):
        model.read_figures(CASES / "calibrate_short.log", ["vout_offset_mv", "trim_code"])


def test_garbled_spectrum_fails():
    with pytest.raises(model.ModelInputError, match="noise_garbled.dat:3"):
        model.read_columns(CASES / "noise_garbled.dat", 2)


def test_missing_spectrum_fails():
    with pytest.raises(model.ModelInputError, match="no such file"):
        model.read_columns(CASES / "absent.dat", 2)


def test_level_outside_the_sweep_fails():
    transfer = model.Transfer.from_points([(0.3, -0.6e-3), (1.5, 0.6e-3)])
    with pytest.raises(model.ModelInputError, match="outside the sweep"):
        transfer.offset_at(1.7)


def test_falling_transfer_fails():
    with pytest.raises(model.ModelInputError, match="does not rise"):
        model.Transfer.from_points([(0.3, 0.6e-3), (1.5, -0.6e-3)])


# planted model fault (DR7)

def test_sign_fault_is_caught_by_the_known_offset(tmp_path):
    print("model test: planted sign fault")
    copy = tmp_path / "model" / "talon_model.py"
    copy.parent.mkdir()
    shutil.copy(ROOT / "model" / "talon_model.py", copy)
    patch = ROOT / "tests" / "faults" / "model_keeps_bit_on_high.patch"
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True)
    spec = importlib.util.spec_from_file_location("faulty_model", copy)
    faulty = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(faulty)
    codes, _ = known_search(faulty, offset_at_zero=20.15e-3)
    assert codes != [15]
