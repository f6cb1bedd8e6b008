"""Mismatch record"""

import json
import math
import pathlib
import sys
import types

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import mismatch_record  # noqa: E402

RUNS = ROOT / "tests" / "cases" / "mismatch_runs"


def test_worst_picks_the_largest_in_either_order():
    assert mismatch_record.worst({1: 0.2, 2: 0.7, 3: 0.1}) == (0.7, 2)
    assert mismatch_record.worst({3: 0.1, 2: 0.7, 1: 0.2}) == (0.7, 2)
    assert mismatch_record.worst({5: 0.9, 6: 0.3}) == (0.9, 5)
    assert mismatch_record.worst({6: 0.3, 5: 0.9}) == (0.9, 5)


def test_worst_needs_samples():
    with pytest.raises(mismatch_record.RecordError):
        mismatch_record.worst({})


def test_spread_of_known_values():
    least, greatest, sigma = mismatch_record.spread([2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0])
    assert (least, greatest) == (2.0, 9.0)
    assert sigma == pytest.approx(math.sqrt(32 / 7))
    assert mismatch_record.spread([-1.0, 1.0]) == (-1.0, 1.0, pytest.approx(math.sqrt(2)))
    with pytest.raises(mismatch_record.RecordError):
        mismatch_record.spread([1.0])


def test_samples_are_read_and_a_broken_sample_is_listed():
    samples, failures = mismatch_record.read_samples(RUNS / "startup", "tt")
    assert sorted(samples) == [11, 12, 13]
    assert samples[11]["vos_res_signed_mv"] == -0.30
    assert samples[13]["trim_code"] == 26
    assert list(failures) == [14]
    assert "lacks vref_v" in failures[14]


def test_corner_summary_and_failures():
    result = mismatch_record.corner_result("tt", 4, RUNS / "tt.out", RUNS / "startup")
    summary = result["summary"]
    assert (summary["residual"], summary["residual_sample"]) == (0.30, 11)
    assert (summary["untrimmed_least"], summary["untrimmed_greatest"]) == (-2.0, 4.0)
    assert summary["untrimmed_sigma"] == pytest.approx(3.0)
    assert summary["vref_sigma"] == pytest.approx(0.002)
    assert (summary["signed_least"], summary["signed_greatest"]) == (-0.30, 0.20)
    failures = result["failures"]
    assert any(entry.startswith("sample 14:") for entry in failures)
    assert any("sample 14: the post of bench startup exited" in entry for entry in failures)
    assert any(entry.startswith("row vref_typical, missed") for entry in failures)
    assert not any("offset_untrimmed" in entry for entry in failures)
    assert not any("were found" in entry for entry in failures)


def test_a_short_run_is_a_failure():
    result = mismatch_record.corner_result("tt", 100, RUNS / "tt.out", RUNS / "startup")
    assert any(entry == "4 sample runs were found, not 100" for entry in result["failures"])


def test_garbled_and_missing_logs_fail(tmp_path):
    (tmp_path / "post.log").write_text("vref_v = 0.9\nvos_res_mv = nan\n")
    with pytest.raises(mismatch_record.RecordError, match="not finite"):
        mismatch_record.read_figures(tmp_path / "post.log")
    (tmp_path / "post.log").write_text("vref_v = 0.9x\n")
    with pytest.raises(mismatch_record.RecordError, match="not a number"):
        mismatch_record.read_figures(tmp_path / "post.log")
    with pytest.raises(mismatch_record.RecordError, match="missing"):
        mismatch_record.read_figures(tmp_path / "absent.log")
    (tmp_path / "run.log").write_text("trim_code = 3.1e+01\ntrim_code = 3.0e+01\n")
    with pytest.raises(mismatch_record.RecordError, match="2 trim codes"):
        mismatch_record.read_code(tmp_path / "run.log")
    with pytest.raises(mismatch_record.RecordError):
        mismatch_record.read_samples(tmp_path / "absent", "tt")


def test_record_names_the_worst_sample_and_the_failures(tmp_path):
    result = mismatch_record.corner_result("tt", 4, RUNS / "tt.out", RUNS / "startup")
    record = tmp_path / "mismatch.md"
    failures = mismatch_record.write_record(record, "2000-01-01", ["signoff sim ..."], 5, 4, {"tt": result}, "build/mismatch")
    text = record.read_text()
    assert "| tt | 3 | 0.3000 | 11 | -0.3000 to 0.2000 | -2.000 | 4.000 | 3.000 | 0.90100 | 2.00 |" in text
    assert "| 13 | 26 | 0.90300 | 46.10 | 0.2000 | 4.000 | 34.00 | 1.2000 | no result | no result |" in text
    assert any("sample 14" in entry for entry in failures)
    assert "- tt: trim search: not run" in failures
    assert "- tt: model calibration: not run" in failures


# Power-down and wake

def test_wake_targets_of_one_sample():
    good = {"wake_us": 34.0, "vos_wake_mv": 0.3, "wake_searches": 0, "wake_code_change": 0}
    assert mismatch_record.wake_misses(good) == []
    late = dict(good, wake_us=40.5)
    assert mismatch_record.wake_misses(late) == ["VREF settled 40.50 us after PD falls, later than 40 us"]
    searched = dict(good, vos_wake_mv=1.2, wake_searches=1)
    assert len(mismatch_record.wake_misses(searched)) == 2


def test_wake_worst_samples_and_misses_are_listed(tmp_path):
    result = mismatch_record.corner_result("tt", 4, RUNS / "tt.out", RUNS / "startup")
    summary = result["summary"]
    assert (summary["wake"], summary["wake_sample"]) == (41.5, 12)
    assert (summary["wake_residual"], summary["wake_residual_sample"]) == (1.2, 13)
    assert any(entry.startswith("sample 12: VREF settled 41.50 us") for entry in result["failures"])
    assert any(entry.startswith("sample 13: residual of 1.2000 mV") for entry in result["failures"])
    record = tmp_path / "mismatch.md"
    mismatch_record.write_record(record, "2000-01-01", ["signoff sim ..."], 5, 4, {"tt": result}, "build/mismatch")
    assert "| tt | 3 | 41.50 | 12 | 1.2000 | 13 | 2 |" in record.read_text()


# Supply current

def test_supply_current_spread_and_samples_above_the_limit():
    samples, _ = mismatch_record.read_samples(RUNS / "startup", "tt")
    summary = mismatch_record.summarise(samples)
    assert (summary["idd_least"], summary["idd_greatest"]) == (44.9, 46.1)
    assert mismatch_record.supply_above(samples) == [(13, 46.1), (11, 45.4)]
    swapped = {11: {"idd_ua": 46.1}, 13: {"idd_ua": 45.4}, 12: {"idd_ua": 45.0}}
    assert mismatch_record.supply_above(swapped) == [(11, 46.1), (13, 45.4)]
    assert mismatch_record.supply_above({1: {"idd_ua": 22.6}}) == []


def test_supply_current_above_the_limit_is_listed(tmp_path):
    result = mismatch_record.corner_result("tt", 4, RUNS / "tt.out", RUNS / "startup")
    assert "sample 13: supply current 46.10 uA, above 45 uA" in result["failures"]
    assert "sample 11: supply current 45.40 uA, above 45 uA" in result["failures"]
    assert not any(entry.startswith("sample 12: supply") for entry in result["failures"])
    record = tmp_path / "mismatch.md"
    mismatch_record.write_record(record, "2000-01-01", ["signoff sim ..."], 5, 4, {"tt": result}, "build/mismatch")
    assert "| tt | 3 | 44.90 | 46.10 | 13 (46.10 uA), 11 (45.40 uA) |" in record.read_text()


def test_a_sample_without_supply_current_fails(tmp_path):
    (tmp_path / "post.log").write_text("vref_v = 0.9\nvos_res_mv = 0.1\nvos_res_signed_mv = 0.1\nvos_untrimmed_mv = 1.0\n")
    with pytest.raises(mismatch_record.RecordError, match="lacks idd_ua"):
        mismatch_record.read_figures(tmp_path / "post.log")


# Trim search

def trim_figures(error, drift, code=30):
    return {"trim_error_mv": error, "drift_pct": drift, "vtrim_code": code}


def test_trim_targets_of_one_part():
    assert mismatch_record.trim_misses(trim_figures(2.4, 0.59)) == []
    assert mismatch_record.trim_misses(trim_figures(-2.4, 0.2)) == []
    assert mismatch_record.trim_misses(trim_figures(2.6, 0.2)) == ["+2.60 mV from 0.9 V at 27 C"]
    assert mismatch_record.trim_misses(trim_figures(-2.6, 0.2)) == ["-2.60 mV from 0.9 V at 27 C"]
    assert mismatch_record.trim_misses(trim_figures(1.0, 0.61)) == ["0.610% from 0.9 V over -40 to 85 C"]
    assert mismatch_record.trim_misses(trim_figures(5.0, 0.2, 0))[-1] == "at the end of the trim range (code 0)"
    assert mismatch_record.trim_misses(trim_figures(1.0, 0.2, 63)) == []


def test_trim_samples_are_read_and_broken_ones_listed():
    samples, failures = mismatch_record.read_trim_samples(RUNS / "trimsearch", "tt")
    assert sorted(samples) == [21, 22, 23]
    assert samples[22]["vtrim_code"] == 37 and samples[22]["dac_code"] == 33
    assert sorted(failures) == [24, 25]
    assert "lacks dac_code" in failures[24]
    assert "30.5 is not a code" in failures[25]


def test_trim_summary_picks_the_worst_in_either_order():
    forward = {1: {**trim_figures(-2.0, 0.3), "dac_code": 30, "vref_untrimmed_v": 0.91}, 2: {**trim_figures(1.0, 0.5), "dac_code": 33, "vref_untrimmed_v": 0.89}}
    backward = {1: {**trim_figures(1.0, 0.5), "dac_code": 33, "vref_untrimmed_v": 0.89}, 2: {**trim_figures(-2.0, 0.3), "dac_code": 30, "vref_untrimmed_v": 0.91}}
    first, second = mismatch_record.summarise_trim(forward), mismatch_record.summarise_trim(backward)
    assert (first["error"], first["error_sample"], first["drift"], first["drift_sample"]) == (-2.0, 1, 0.5, 2)
    assert (second["error"], second["error_sample"], second["drift"], second["drift_sample"]) == (-2.0, 2, 0.5, 1)
    assert (first["dac_least"], first["dac_greatest"]) == (30, 33)
    assert first["untrimmed_sigma"] == pytest.approx(math.sqrt(2) * 0.01)


def test_trim_result_lists_every_failure():
    result = mismatch_record.trim_result("tt", 5, RUNS / "trimsearch_tt.out", RUNS / "trimsearch")
    failures = result["failures"]
    assert any(entry.startswith("sample 24: post.log lacks") for entry in failures)
    assert any(entry.startswith("signoff: trimsearch tt sample 24: the post") for entry in failures)
    assert "sample 22: -3.10 mV from 0.9 V at 27 C" in failures
    assert "sample 23: +5.00 mV from 0.9 V at 27 C, 0.720% from 0.9 V over -40 to 85 C, at the end of the trim range (code 0)" in failures
    assert not any(entry.startswith("sample 21") for entry in failures)
    assert not any("were found" in entry for entry in failures)
    assert result["summary"]["missed"] == 2
    assert result["rows"][0][0] == "trimmed_vref_drift"
    short = mismatch_record.trim_result("tt", 6, RUNS / "trimsearch_tt.out", RUNS / "trimsearch")
    assert "5 sample runs were found, not 6" in short["failures"]


def test_record_tables_the_trimmed_parts(tmp_path):
    result = mismatch_record.corner_result("tt", 4, RUNS / "tt.out", RUNS / "startup")
    trim = mismatch_record.trim_result("tt", 5, RUNS / "trimsearch_tt.out", RUNS / "trimsearch")
    record = tmp_path / "mismatch.md"
    failures = mismatch_record.write_record(record, "2000-01-01", ["signoff sim ..."], 5, 4, {"tt": result}, "build/mismatch", trims={"tt": trim})
    text = record.read_text()
    assert "| tt | 3 | 30 to 33 | 0 to 37 | 0.8801 to 1.0120 | 68.31 | +5.00 | 23 | 0.720 | 23 | 2 |" in text
    assert "| 22 | 33 | 37 | 0.88010 | 0.89690 | -3.10 | 0.450 | -3.10 mV from 0.9 V at 27 C |" in text
    assert "| 21 | 30 | 28 | 0.91520 | 0.90080 | +0.80 | 0.210 | none |" in text
    assert "- tt: trim search: sample 22: -3.10 mV from 0.9 V at 27 C" in failures
    assert not any("trim search: not run" in entry for entry in failures)


# Model calibration against the transistors

def standin(monkeypatch, answer):
    """A stand-in model_calibrations that returns answer, or raises it when it is an exception."""
    module = types.ModuleType("standin_model_calibration")

    def model_calibrations(corner, untrimmed_mv, folder):
        module.called = (corner, dict(untrimmed_mv), folder)
        if isinstance(answer, Exception):
            raise answer
        return answer

    module.model_calibrations = model_calibrations
    monkeypatch.setitem(sys.modules, "standin_model_calibration", module)
    return module


def startup_samples():
    return mismatch_record.read_samples(RUNS / "startup", "tt")[0]


def test_model_codes_and_residuals_against_the_transistors(monkeypatch, tmp_path):
    module = standin(monkeypatch, {11: (35, -0.10), 12: (31, 0.15), 13: (26, 0.20)})
    result = mismatch_record.model_comparison("tt", startup_samples(), tmp_path, "standin_model_calibration")
    assert module.called == ("tt", {11: -2.0, 12: 1.0, 13: 4.0}, tmp_path)
    assert result["failures"] == []
    assert result["summary"]["codes_differ"] == 1
    assert result["summary"]["largest"] == pytest.approx(0.20)
    assert result["summary"]["largest_sample"] == 11


def test_model_largest_difference_in_either_order(monkeypatch, tmp_path):
    standin(monkeypatch, {11: (35, -0.30), 12: (30, 0.40), 13: (26, 0.25)})
    result = mismatch_record.model_comparison("tt", startup_samples(), tmp_path, "standin_model_calibration")
    assert (result["summary"]["largest"], result["summary"]["largest_sample"]) == (pytest.approx(0.30), 12)
    standin(monkeypatch, {11: (35, 0.10), 12: (30, 0.10), 13: (26, 0.25)})
    result = mismatch_record.model_comparison("tt", startup_samples(), tmp_path, "standin_model_calibration")
    assert (result["summary"]["largest"], result["summary"]["largest_sample"]) == (pytest.approx(0.40), 11)
    assert result["summary"]["codes_differ"] == 0


def test_a_missing_model_is_a_recorded_failure(tmp_path):
    result = mismatch_record.model_comparison("tt", startup_samples(), tmp_path, "nokit_model_calibration")
    assert result["summary"] is None
    assert result["failures"][0].startswith("the model's calibration did not run (ModuleNotFoundError")


def test_a_failing_or_short_model_is_a_recorded_failure(monkeypatch, tmp_path):
    standin(monkeypatch, RuntimeError("signoff sim ended with exit status 1"))
    result = mismatch_record.model_comparison("tt", startup_samples(), tmp_path, "standin_model_calibration")
    assert result["failures"] == ["the model's calibration did not run (RuntimeError: signoff sim ended with exit status 1)"]
    standin(monkeypatch, {11: (35, -0.10), 13: ("x", 0.2), 99: (30, 0.0)})
    result = mismatch_record.model_comparison("tt", startup_samples(), tmp_path, "standin_model_calibration")
    assert "sample 12: the model gave no code and residual" in result["failures"]
    assert "sample 13: the model gave no code and residual" in result["failures"]
    assert "the model returned sample 99, which startup did not run" in result["failures"]
    assert result["summary"]["compared"] == 1
    standin(monkeypatch, {11: (35.5, -0.1), 12: (30, float("nan")), 13: (26, 0.2)})
    result = mismatch_record.model_comparison("tt", startup_samples(), tmp_path, "standin_model_calibration")
    assert len(result["failures"]) == 2
    standin(monkeypatch, None)
    assert mismatch_record.model_comparison("tt", startup_samples(), tmp_path, "standin_model_calibration")["failures"] == [
        "the model's calibration returned NoneType, not samples"]


def test_model_comparison_is_reread_from_its_saved_file(monkeypatch, tmp_path):
    saved = tmp_path / "tt.json"
    saved.write_text(json.dumps({"model": {"11": [35, -0.1], "12": [31, 0.15]}, "failures": ["sample 13: the model gave no code and residual"]}))
    result = mismatch_record.reread_comparison(saved, startup_samples())
    assert result["model"] == {11: (35, -0.1), 12: (31, 0.15)}
    assert result["summary"]["codes_differ"] == 1
    assert result["failures"] == ["sample 13: the model gave no code and residual"]
    saved.write_text("{\"model\": {\"11\": [35]}")
    assert "could not be reread" in mismatch_record.reread_comparison(saved, startup_samples())["failures"][0]
    assert "could not be reread" in mismatch_record.reread_comparison(tmp_path / "absent.json", startup_samples())["failures"][0]


def test_record_compares_the_model(monkeypatch, tmp_path):
    standin(monkeypatch, {11: (35, -0.10), 12: (31, 0.15), 13: (26, 0.20)})
    result = mismatch_record.corner_result("tt", 4, RUNS / "tt.out", RUNS / "startup")
    model = mismatch_record.model_comparison("tt", result["samples"], tmp_path, "standin_model_calibration")
    record = tmp_path / "mismatch.md"
    failures = mismatch_record.write_record(record, "2000-01-01", ["signoff sim ..."], 5, 4, {"tt": result}, "build/mismatch", models={"tt": model})
    text = record.read_text()
    assert "| tt | 3 | 1 | 0.2000 | 11 |" in text
    assert "| 12 | 30 | 0.89900 | 44.90 | 0.1000 | 1.000 | 41.50 | 0.1200 | 31 | 0.1500 |" in text
    assert not any("model calibration" in entry for entry in failures)
