"""SAR logic bench"""

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import logic  # noqa: E402
from figures import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def read(name):
    return (CASES / name).read_text()


def run_bench(monkeypatch, tmp_path, capsys, checks=None, reset=None):
    if checks:
        monkeypatch.setattr(logic, "CHECKS", CASES / checks)
    if reset:
        monkeypatch.setattr(logic, "RESET", CASES / reset)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    logic.main()
    return capsys.readouterr().out


# Summaries
def test_clean_summary():
    assert logic.check_summary(read("logic_testbench.txt")) == (192898, 0)


def test_failing_summary():
    assert logic.check_summary(read("logic_testbench_failing.txt")) == (1450, 3)


def test_reset_summary():
    assert logic.reset_summary(read("logic_reset.txt")) == (1670, 12)


def test_summaries_are_not_swapped():
    with pytest.raises(MeasureError, match="unreadable"):
        logic.check_summary(read("logic_reset.txt"))
    with pytest.raises(MeasureError, match="unreadable"):
        logic.reset_summary(read("logic_testbench.txt"))


def test_testbench_that_ends_early_fails():
    with pytest.raises(MeasureError, match="ended early"):
        logic.check_summary(read("logic_testbench_truncated.txt"))


def test_garbled_summary_fails():
    with pytest.raises(MeasureError, match="unreadable"):
        logic.check_summary(read("logic_testbench_garbled.txt"))


def test_two_summaries_fail():
    text = read("logic_testbench.txt") + read("logic_testbench_failing.txt")
    with pytest.raises(MeasureError, match="2 summary lines"):
        logic.check_summary(text)


def test_summary_of_no_checks_fails():
    with pytest.raises(MeasureError, match="counts nothing"):
        logic.check_summary("summary: checks 0 failures 0\n")


def test_empty_output_fails():
    with pytest.raises(MeasureError, match="ended early"):
        logic.reset_summary("")


# Whole bench in Icarus
def test_known_counts_are_printed(monkeypatch, tmp_path, capsys):
    out = run_bench(monkeypatch, tmp_path, capsys, "logic_known_checks.sv", "logic_known_reset.sv")
    assert "failures = 2\n" in out
    assert "unknown_outputs = 4\n" in out


def test_clean_design_passes(monkeypatch, tmp_path, capsys):
    out = run_bench(monkeypatch, tmp_path, capsys)
    assert out.endswith("failures = 0\nunknown_outputs = 0\n")


def test_early_end_exits_non_zero(monkeypatch, tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        run_bench(monkeypatch, tmp_path, capsys, "logic_ends_early.sv")
    assert "ended early" in str(stop.value.code)
    assert "failures =" not in capsys.readouterr().out


def test_compile_error_exits_non_zero(monkeypatch, tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        run_bench(monkeypatch, tmp_path, capsys, reset="logic_broken.sv")
    assert "iverilog exited" in str(stop.value.code)
    assert "unknown_outputs =" not in capsys.readouterr().out


def test_missing_testbench_exits_non_zero(monkeypatch, tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        run_bench(monkeypatch, tmp_path, capsys, "logic_no_such_file.sv")
    assert "missing" in str(stop.value.code)


def test_missing_simulator_exits_non_zero(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "logic.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "iverilog is not installed" in result.stderr
    assert "failures =" not in result.stdout
