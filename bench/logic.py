#!/usr/bin/env python3
"""SAR logic testbench and reset test in Icarus"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from figures import MeasureError  # noqa: E402

RTL = ROOT / "rtl" / "iglrefcal_sar.sv"
CHECKS = ROOT / "tests" / "logic" / "iglrefcal_sar_tb.sv"
RESET = ROOT / "tests" / "logic" / "iglrefcal_sar_reset_tb.sv"

CHECK_SUMMARY = re.compile(r"summary: checks (\d+) failures (\d+)")
RESET_SUMMARY = re.compile(r"summary: samples (\d+) unknown_outputs (\d+)")


def summary(text, pattern, what):
    """Both counts of the one summary line that a testbench prints as it ends."""
    lines = [line for line in text.splitlines() if line.startswith("summary:")]
    if not lines:
        raise MeasureError(f"{what}: no summary line, so the testbench ended early")
    if len(lines) > 1:
        raise MeasureError(f"{what}: {len(lines)} summary lines")
    match = pattern.fullmatch(lines[0].strip())
    if not match:
        raise MeasureError(f"{what}: unreadable summary: {lines[0].strip()}")
    total, count = int(match.group(1)), int(match.group(2))
    if total == 0:
        raise MeasureError(f"{what}: the summary counts nothing: {lines[0].strip()}")
    return total, count


def check_summary(text):
    return summary(text, CHECK_SUMMARY, "testbench")


def reset_summary(text):
    return summary(text, RESET_SUMMARY, "reset test")


def run(command, log):
    """Run a tool, keep its output in log and fail on a non-zero exit."""
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-10:])
        raise MeasureError(f"{command[0]} exited with {result.returncode} (see {log}):\n{tail}")
    return result.stdout


def simulate(name, testbench, place):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not installed")
    for source in (testbench, RTL):
        if not source.is_file():
            raise MeasureError(f"{source} is missing")
    image = place / f"{name}.vvp"
    print(f"logic: compiling {testbench.name}", flush=True)
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(testbench), str(RTL)], place / f"{name}_compile.log")
    print(f"logic: running {testbench.name}", flush=True)
    return run(["vvp", "-n", str(image)], place / f"{name}.log")


def main():
    place = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    try:
        if not place:
            raise MeasureError("no run folder: set SIGNOFF_DIR or give one")
        place = pathlib.Path(place)
        place.mkdir(parents=True, exist_ok=True)
        checks, failures = check_summary(simulate("logic_tb", CHECKS, place))
        print(f"logic: {checks} checks in the testbench, {failures} failed", flush=True)
        samples, unknown = reset_summary(simulate("logic_reset", RESET, place))
        print(f"logic: {samples} output samples in the reset test, {unknown} unknown bits", flush=True)
    except (MeasureError, OSError) as error:
        sys.exit(f"logic: {error}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
