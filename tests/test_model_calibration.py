"""Model calibrations of the mismatch record"""

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "bench"))
import model  # noqa: E402
import model_calibration  # noqa: E402

CASES = ROOT / "tests" / "cases"
Error = model_calibration.ModelCalibrationError


# Offsets file

def test_offsets_are_read():
    assert model_calibration.read_offsets(CASES / "model_calibration_offsets.csv") == {
        3000011: -0.375, 3000012: 0.325, 3000013: -20.0}


def test_garbled_offsets_fail():
    with pytest.raises(Error, match=":3 is not a sample"):
        model_calibration.read_offsets(CASES / "model_calibration_offsets_garbled.csv")


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("sample,offset\n1,0.2\n", "header"),
    ("sample,untrimmed_mv\n1,0.2\n1,0.3\n", "repeats sample 1"),
    ("sample,untrimmed_mv\n1,nan\n", "finite"),
    ("sample,untrimmed_mv\n1,0.2,4\n", "finite offset"),
])
def test_bad_offsets_fail(tmp_path, text, message):
    path = tmp_path / "offsets.csv"
    path.write_text(text)
    with pytest.raises(Error, match=message):
        model_calibration.read_offsets(path)


def test_missing_offsets_fail(tmp_path):
    with pytest.raises(Error, match="missing"):
        model_calibration.read_offsets(tmp_path / "offsets.csv")


# Conversion and conditions

def test_instance_offset_signs():
    assert model_calibration.instance_offset(-0.375, 1.0) == pytest.approx(-1.375e-3)
    assert model_calibration.instance_offset(-0.375, -1.0) == pytest.approx(0.625e-3)
    assert model_calibration.instance_offset(0.2, 0.2) == 0.0


def test_conditions_are_read():
    assert model_calibration.read_conditions(CASES / "model_calibration_run" / "model_corner.txt") == ("tt", 1.8, 27.0)


@pytest.mark.parametrize("text, message", [
    ("corner = tt\nvdd = 1.8\n", "lacks temp"),
    ("corner = tt\nvdd = 1.8\ntemp = warm\n", "numbers"),
    ("corner = tt\nvdd = -1.8\ntemp = 27\n", "positive"),
    ("corner tt\nvdd = 1.8\ntemp = 27\n", "not a corner"),
])
def test_bad_conditions_fail(tmp_path, text, message):
    path = tmp_path / "model_corner.txt"
    path.write_text(text)
    with pytest.raises(Error, match=message):
        model_calibration.read_conditions(path)


@pytest.mark.parametrize("offsets, message", [
    ({}, "no samples"),
    ({1: float("inf")}, "finite"),
    ({"1": 0.2}, "whole number"),
])
def test_bad_mappings_fail(offsets, message):
    with pytest.raises(Error, match=message):
        model_calibration.check_offsets(offsets)


# Search on the compiled model

@pytest.fixture
def run(tmp_path):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    folder = tmp_path / "run"
    shutil.copytree(CASES / "model_calibration_run", folder)
    model.compile_model(model_calibration.Place(folder, 1.8))
    return folder


def test_known_samples(run, tmp_path):
    # Step 0.5 mV, no systematic offset and a half-size source of half a unit put the model's
    # untrimmed offset at -0.375 mV, so these samples get instance offsets of 0, -0.7 and +19.625 mV
    offsets = model_calibration.read_offsets(CASES / "model_calibration_offsets.csv")
    found = model_calibration.calibrate_run(run, "tt", offsets, tmp_path / "work")
    assert sorted(found) == [3000011, 3000012, 3000013]
    assert found[3000011][0] == 31
    assert found[3000012][0] == 33
    assert found[3000013][0] == 0
    assert found[3000011][1] == pytest.approx(0.125, abs=1e-6)
    assert found[3000012][1] == pytest.approx(-0.175, abs=1e-6)
    assert found[3000013][1] == pytest.approx(-4.0, abs=1e-6)


def test_card_of_another_corner_fails(run, tmp_path):
    with pytest.raises(Error, match="fitted at tt, not slow"):
        model_calibration.calibrate_run(run, "slow", {1: 0.0}, tmp_path / "work")


def test_missing_card_fails(run, tmp_path):
    (run / "model_parameters.txt").unlink()
    with pytest.raises(Error, match="missing"):
        model_calibration.calibrate_run(run, "tt", {1: 0.0}, tmp_path / "work")


def test_missing_model_fails(run, tmp_path):
    (run / "iglrefcal.osdi").unlink()
    with pytest.raises(Error, match="iglrefcal.osdi is missing"):
        model_calibration.calibrate_run(run, "tt", {1: 0.0}, tmp_path / "work")


def test_broken_model_fails(run, tmp_path):
    (run / "iglrefcal.osdi").write_text("not a model")
    with pytest.raises(Error, match="ngspice failed"):
        model_calibration.calibrate_run(run, "tt", {1: 0.0}, tmp_path / "work")


# Bench run

def finished(code, text=""):
    return lambda *arguments, **options: subprocess.CompletedProcess(arguments, code, text, "")


def test_failed_bench_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model_calibration.subprocess, "run", finished(1, "model tt: failed\n"))
    with pytest.raises(Error, match="exit status 1"):
        model_calibration.model_calibrations("tt", {1: 0.0}, tmp_path)
    assert "model tt: failed" in (tmp_path / "model_tt.out").read_text()


def test_missed_row_is_named(monkeypatch, tmp_path):
    text = "row model_step, missed on the schematic: 0.287599 mV (at least 0.51) at tt\n"
    monkeypatch.setattr(model_calibration.subprocess, "run", finished(1, text))
    with pytest.raises(Error, match="row model_step, missed"):
        model_calibration.model_calibrations("tt", {1: 0.0}, tmp_path)


def test_bench_error_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model_calibration.subprocess, "run", finished(0, "SIGNOFF ERROR: no such bench\n"))
    with pytest.raises(Error, match="reported an error"):
        model_calibration.model_calibrations("tt", {1: 0.0}, tmp_path)


def test_bench_without_a_card_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model_calibration.subprocess, "run", finished(0, "model tt: vref_error_mv=0.1\n"))
    with pytest.raises(Error, match="model_parameters.txt is missing"):
        model_calibration.model_calibrations("tt", {1: 0.0}, tmp_path)
