"""Logged calibration runs"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import calibration_log  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
STEP = 0.05e-6
TRIP = 0.8
CAL_RISE = 60e-6
CAL_FALL = 84e-6


def square(time, period=1e-6):
    phase = (time % period) / period
    return VDD if 0.0 < phase < 0.5 else 0.0


def synthetic_log(decisions, late_bit=None, levels=None):
    """A search in which CMPIN settles at 0.6 V for a low trial and 1.0 V for a high one.

    Each trial's CMPIN moves to its level 1.5 us after the trial edge, or 3.5 us after it for late_bit.
    The levels follow the decisions unless given.
    """
    levels = levels or decisions
    times = [index * STEP for index in range(int(round(100e-6 / STEP)) + 1)]
    columns = {name: [] for name in calibration_log.LOG_COLUMNS}
    for time in times:
        code, level = 0, 0.0
        calibrating = CAL_RISE <= time < CAL_FALL
        for step, (kept, low) in enumerate(zip(decisions, levels)):
            bit = 5 - step
            trial = CAL_RISE + 4e-6 * step
            if time >= trial or (bit == 5):
                code |= 1 << bit
            delay = 3.5e-6 if bit == late_bit else 1.5e-6
            if time >= trial + delay:
                level = 0.6 if low else 1.0
            if time >= trial + 4e-6 and not kept:
                code &= ~(1 << bit)
        cmpin = level if calibrating else 0.0
        values = {"clock": square(time), "cal": VDD if calibrating else 0.0, "cmpin": cmpin,
                  "cmp": VDD if cmpin < TRIP else 0.0, "out": 0.9, "dacp": 0.6, "ccr": 0.55, "ccs": 0.55,
                  "switch_n": 2e-9 if time < 70e-6 else -6e-9, "switch_p": 1e-9}
        for index, name in enumerate(["t5", "t4", "t3", "t2", "t1", "t0"]):
            values[name] = VDD if code & (1 << (5 - index)) else 0.0
        for name in calibration_log.LOG_COLUMNS:
            columns[name].append(values[name])
    return [times] + [columns[name] for name in calibration_log.LOG_COLUMNS]


def test_boundaries_follow_the_dac_transfer():
    codes = [31, 32, 33]
    offsets = [-0.5e-3, 0.0, 0.6e-3]
    boundaries = calibration_log.boundary_currents(codes, offsets, 10e-9, 60e-6)
    assert boundaries[32] == pytest.approx(10e-9)
    assert boundaries[33] == pytest.approx(10e-9 - 0.6e-3 * 30e-6)
    assert boundaries[31] == pytest.approx(10e-9 + 0.5e-3 * 30e-6)
    with pytest.raises(calibration_log.LogError):
        calibration_log.boundary_currents([31, 33], [0.0, 1e-3], 0.0, 60e-6)


def test_crossings_have_their_direction():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, -1.0, 1.0]
    found = calibration_log.crossings_of(times, values, 0.5)
    assert found == [(0.5, 1), (1.5, -1), (3.75, 1)]
    assert calibration_log.rising_edges(times, values, 0.5) == [0.5, 3.75]


def test_capture_edge_is_three_cycles_after_the_trial():
    edges = [float(index) for index in range(100)]
    windows = calibration_log.bit_windows(edges, 60.2)
    assert [window["bit"] for window in windows] == [5, 4, 3, 2, 1, 0]
    assert (windows[0]["trial"], windows[0]["capture"], windows[0]["decision"]) == (60.0, 63.0, 64.0)
    assert (windows[5]["trial"], windows[5]["capture"]) == (80.0, 83.0)
    with pytest.raises(calibration_log.LogError):
        calibration_log.bit_windows(edges[:70], 60.2)


def test_search_is_read_from_the_log():
    decisions = [True, False, False, False, False, True]
    bits, code = calibration_log.capture_log(synthetic_log(decisions), TRIP)
    assert code == 0b100001
    assert [bit["kept"] for bit in bits] == decisions
    assert [bit["trial_code"] for bit in bits] == [32, 48, 40, 36, 34, 33]
    assert bits[5]["margin"] == pytest.approx(1.5e-6, abs=STEP)
    assert bits[5]["crossings"][0][1] == -1
    assert not any(bit["late"] for bit in bits)


def test_a_late_crossing_is_flagged():
    levels = [True, False, False, False, True, False]
    bits, code = calibration_log.capture_log(synthetic_log([True, False, False, False, False, False], 1, levels), TRIP)
    assert code == 0b100000
    assert bits[4]["late"]
    assert not bits[4]["kept"]
    assert bits[4]["crossings"][0][2] == pytest.approx(-0.5e-6, abs=STEP)
    assert not bits[3]["late"]


def test_plate_worst_current_and_its_worth():
    plate = calibration_log.plate_log(synthetic_log([True, False, False, False, False, True]), 50e-6)
    assert plate["worst_current"] == pytest.approx(-5e-9)
    assert plate["worst_input"] == pytest.approx(-0.1e-3)
    assert plate["worst_time"] >= 70e-6
    assert plate["captures"][0][2] == pytest.approx(3e-9)


def test_missing_and_garbled_logs_fail(tmp_path):
    with pytest.raises(calibration_log.figures.MeasureError):
        calibration_log.read_log(tmp_path)
    (tmp_path / "startup_log.txt").write_text((CASES / "garbled_wrdata.txt").read_text())
    with pytest.raises(calibration_log.figures.MeasureError):
        calibration_log.read_log(tmp_path)
    with pytest.raises(calibration_log.LogError):
        calibration_log.printed_figures("loop fast: pm_deg=60\n", "loop", "slow")
