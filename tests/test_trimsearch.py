"""Trim search figures"""

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import trimsearch  # noqa: E402
from figures import MeasureError  # noqa: E402

RUN = ROOT / "tests" / "cases" / "trimsearch_run"


def figures_of(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def copy_run(tmp_path):
    place = tmp_path / "run"
    shutil.copytree(RUN, place)
    return place


def test_a_recorded_search_gives_its_codes_and_vref(capsys):
    trimsearch.trimsearch(RUN)
    figures = figures_of(capsys.readouterr().out)
    assert figures["dac_code"] == 30
    assert figures["offset_residual_mv"] == pytest.approx(0.2)
    assert figures["vtrim_code"] == 28
    assert figures["vref_untrimmed_v"] == pytest.approx(0.9152)
    assert figures["vref_trimmed_v"] == pytest.approx(0.9008)
    assert figures["trim_error_mv"] == pytest.approx(0.8)
    assert figures["drift_pct"] == pytest.approx(0.58889, abs=1e-4)


def test_nearest_code_takes_the_nearer_side_of_the_boundary():
    assert trimsearch.nearest_code({32: 0.915, 28: 0.9008, 27: 0.8974}, 0.9) == 28
    assert trimsearch.nearest_code({32: 0.915, 28: 0.9031, 27: 0.8996}, 0.9) == 27
    assert trimsearch.nearest_code({32: 2e-4, 31: 3e-4, 30: -2e-4}, 0.0) == 30
    assert trimsearch.nearest_code({32: 2e-4, 31: 1e-4, 30: -2e-4}, 0.0) == 31


def test_nearest_code_at_the_ends_of_the_range():
    assert trimsearch.nearest_code({32: 0.95, 0: 0.91, 1: 0.912}, 0.9) == 0
    assert trimsearch.nearest_code({32: 0.85, 63: 0.89, 62: 0.887}, 0.9) == 63


def test_nearest_code_needs_both_sides_tried():
    with pytest.raises(MeasureError, match="code 28 above it was not tried"):
        trimsearch.nearest_code({32: 0.915, 27: 0.8974}, 0.9)
    with pytest.raises(MeasureError, match="code 0 was not tried"):
        trimsearch.nearest_code({32: 0.95, 1: 0.912}, 0.9)
    with pytest.raises(MeasureError):
        trimsearch.nearest_code({}, 0.9)


def test_tried_codes_refuse_a_reversal_in_either_order():
    assert trimsearch.tried_codes([32, 16, 24], [0.91, 0.86, 0.89]) == {32: 0.91, 16: 0.86, 24: 0.89}
    with pytest.raises(MeasureError, match="falls from code 24 to code 32"):
        trimsearch.tried_codes([32, 16, 24], [0.88, 0.86, 0.89])
    with pytest.raises(MeasureError, match="falls from code 16 to code 24"):
        trimsearch.tried_codes([24, 16, 32], [0.85, 0.86, 0.91])


def test_tried_codes_refuse_odd_codes_and_repeats_that_differ():
    with pytest.raises(MeasureError, match="not a code"):
        trimsearch.tried_codes([32.5], [0.9])
    with pytest.raises(MeasureError, match="not a code"):
        trimsearch.tried_codes([64], [0.9])
    with pytest.raises(MeasureError, match="tried twice"):
        trimsearch.tried_codes([28, 28], [0.9008, 0.9020])
    assert trimsearch.tried_codes([28, 28], [0.9008, 0.90081]) == {28: 0.90081}


def test_worst_deviation_in_percent_of_0v9():
    temperatures = [-40.0, 27.0, 85.0]
    assert trimsearch.worst_deviation_pct(temperatures, [0.9045, 0.9, 0.8991]) == pytest.approx(0.5)
    assert trimsearch.worst_deviation_pct(temperatures, [0.8991, 0.9, 0.9045]) == pytest.approx(0.5)
    assert trimsearch.worst_deviation_pct(temperatures, [0.8955, 0.9, 0.9009]) == pytest.approx(0.5)
    with pytest.raises(MeasureError, match="does not span"):
        trimsearch.worst_deviation_pct([-40.0, 27.0, 80.0], [0.9, 0.9, 0.9])
    with pytest.raises(MeasureError, match="does not span"):
        trimsearch.worst_deviation_pct([-35.0, 27.0, 85.0], [0.9, 0.9, 0.9])


def test_a_held_code_that_differs_from_the_tries_fails(tmp_path):
    place = copy_run(tmp_path)
    (place / "trimsearch_trim_code.txt").write_text("27\n")
    with pytest.raises(MeasureError, match="held code 27"):
        trimsearch.trimsearch(place)


def test_a_sweep_that_disagrees_with_the_search_fails(tmp_path):
    place = copy_run(tmp_path)
    lines = (place / "trimsearch_tc.txt").read_text().splitlines()
    (place / "trimsearch_tc.txt").write_text("\n".join(line.replace("9.00", "9.02", 1) for line in lines) + "\n")
    with pytest.raises(MeasureError, match="the sweep gives"):
        trimsearch.trimsearch(place)


def test_a_search_without_the_untrimmed_code_fails(tmp_path):
    place = copy_run(tmp_path)
    lines = (place / "trimsearch_trim.txt").read_text().splitlines()
    (place / "trimsearch_trim.txt").write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(MeasureError, match="100000 was not tried"):
        trimsearch.trimsearch(place)


def test_missing_and_garbled_files_fail(tmp_path):
    for name in ("trimsearch_dac.txt", "trimsearch_trim.txt", "trimsearch_tc.txt", "trimsearch_dac_code.txt"):
        place = copy_run(tmp_path / name)
        (place / name).unlink()
        with pytest.raises(MeasureError, match="missing"):
            trimsearch.trimsearch(place)
    place = copy_run(tmp_path / "garbled")
    (place / "trimsearch_tc.txt").write_text(" -4.0e+01  9.0e-01 \n 2.7e+01  nan \n 8.5e+01 x \n")
    with pytest.raises(MeasureError):
        trimsearch.trimsearch(place)


def test_the_script_exits_with_the_reason(tmp_path):
    place = copy_run(tmp_path)
    (place / "trimsearch_dac.txt").unlink()
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "trimsearch.py")], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(place)})
    assert result.returncode != 0
    assert "trimsearch_dac.txt is missing" in result.stderr
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "trimsearch.py")], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(RUN)})
    assert result.returncode == 0
    assert "vtrim_code = 28" in result.stdout
