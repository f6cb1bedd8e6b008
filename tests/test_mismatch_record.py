"""Mismatch record"""

import math
import pathlib
import sys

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
    failures = mismatch_record.write_record(record, "2000-01-01", "signoff sim ...", 5, 4, {"tt": result}, "build/mismatch")
    text = record.read_text()
    assert "| tt | 3 | 0.3000 | 11 | -0.3000 to 0.2000 | -2.000 | 4.000 | 3.000 | 0.90100 | 2.00 |" in text
    assert "| 13 | 26 | 0.90300 | 0.2000 | 4.000 |" in text
    assert any("sample 14" in entry for entry in failures)
