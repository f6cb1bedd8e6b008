#!/usr/bin/env python3
"""Model calibrations of the mismatch record's samples"""

import argparse
import math
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import model  # noqa: E402
from figures import MeasureError  # noqa: E402

CONFIG = "signoff/iglrefcal.toml"


class ModelCalibrationError(Exception):
    pass


class Place:
    """Work folder and supply of the model's own decks."""

    def __init__(self, folder, vdd):
        self.folder = pathlib.Path(folder)
        self.vdd = vdd


def progress(text):
    print(f"model_calibration: {text}", flush=True)


def read_conditions(path):
    """Corner, supply and temperature that the model bench wrote beside its model card."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelCalibrationError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or name not in ("corner", "vdd", "temp"):
            raise ModelCalibrationError(f"{path}: '{line.strip()[:60]}' is not a corner, vdd or temp line")
        values[name] = value
    missing = [name for name in ("corner", "vdd", "temp") if name not in values]
    if missing:
        raise ModelCalibrationError(f"{path} lacks {', '.join(missing)}")
    try:
        vdd, temp = float(values["vdd"]), float(values["temp"])
    except ValueError:
        raise ModelCalibrationError(f"{path}: vdd and temp must be numbers") from None
    if not (math.isfinite(vdd) and math.isfinite(temp)) or vdd <= 0:
        raise ModelCalibrationError(f"{path}: vdd must be positive and temp finite")
    return values["corner"], vdd, temp


def check_offsets(untrimmed_mv):
    if not untrimmed_mv:
        raise ModelCalibrationError("there are no samples to calibrate")
    for sample, value in untrimmed_mv.items():
        if not isinstance(sample, int) or isinstance(sample, bool):
            raise ModelCalibrationError(f"sample {sample!r} is not a whole number")
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelCalibrationError(f"the untrimmed offset of sample {sample} is not a finite number")


def instance_offset(systematic_mv, untrimmed_mv):
    """The model's instance offset, in V, that reproduces a sample's untrimmed offset.

    Both offsets are VCORE minus FB in closed loop at DAC code 100000, CAL low and select code
    100000, which is where the record takes the untrimmed offset at the end of the wait. The
    model's FB there is VCORE plus its systematic offset, plus the DAC's level at that code with
    the half-size source held, plus the instance offset, so VCORE minus FB is the model's own
    value at zero offset (systematic_mv) less the instance offset. The instance offset is
    therefore systematic_mv minus the sample's untrimmed offset, and a sample whose FB sits
    above VCORE gets a positive offset.
    """
    return (systematic_mv - untrimmed_mv) * 1e-3


def bench_run(corner, folder):
    """Run the model bench at the corner and return its run folder."""
    out = pathlib.Path(folder) / f"model_{corner}"
    if out.exists():
        shutil.rmtree(out)
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", "0", "--out", str(out)]
    progress(" ".join(command))
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelCalibrationError("signoff is not installed") from None
    saved = pathlib.Path(folder) / f"model_{corner}.out"
    saved.write_text(result.stdout + result.stderr)
    if result.returncode:
        # A missed row of the model bench also ends signoff sim non-zero, and the model then stands unverified
        missed = [line.strip() for line in (result.stdout + result.stderr).splitlines() if re.match(r"row \w+, missed", line)]
        raise ModelCalibrationError(f"signoff sim ended with exit status {result.returncode}"
                                    + (f" ({'; '.join(missed)})" if missed else "") + f", see {saved}")
    if re.search(r"^(SIGNOFF ERROR|Traceback)", result.stdout + result.stderr, re.MULTILINE):
        raise ModelCalibrationError(f"signoff sim reported an error, see {saved}")
    return out / "spec" / "model" / corner


def calibrate_run(run, corner, untrimmed_mv, work):
    """The model's search for every sample, with the card, conditions and compiled model of a bench run."""
    check_offsets(untrimmed_mv)
    run, work = pathlib.Path(run), pathlib.Path(work)
    try:
        parameters = model.read_card(run / "model_parameters.txt")
    except MeasureError as error:
        raise ModelCalibrationError(str(error)) from None
    fitted, vdd, temp = read_conditions(run / "model_corner.txt")
    if fitted != corner:
        raise ModelCalibrationError(f"the model card in {run} was fitted at {fitted}, not {corner}")
    osdi = run / "iglrefcal.osdi"
    if not osdi.is_file():
        raise ModelCalibrationError(f"{osdi} is missing")
    work.mkdir(parents=True, exist_ok=True)
    place = Place(work, vdd)
    samples = sorted(untrimmed_mv)
    try:
        # Find the model's own VCORE - FB at zero offset
        systematic = model.held(place, osdi, parameters, [0.0], [model.MIDSCALE], temp, "systematic")[0][0] * 1e3
        progress(f"{corner}: the model's untrimmed offset at zero instance offset is {systematic:+.4f} mV")

        # Search and hold every sample at the corner
        offsets = [instance_offset(systematic, untrimmed_mv[sample]) for sample in samples]
        codes = model.search(place, osdi, parameters, offsets, temp, "search")
        residuals = model.held(place, osdi, parameters, offsets, codes, temp, "held")
    except (MeasureError, OSError) as error:
        raise ModelCalibrationError(f"{corner}: {error}") from None
    return {sample: (code, values[0] * 1e3) for sample, code, values in zip(samples, codes, residuals)}


def model_calibrations(corner, untrimmed_mv, folder):
    """Found code and residual in mV of the model's search for each sample, from its untrimmed offset in mV."""
    check_offsets(untrimmed_mv)
    # Resolve the folder, because ngspice runs in the search folder and loads the model by this path
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    run = bench_run(corner, folder)
    return calibrate_run(run, corner, untrimmed_mv, folder / f"search_{corner}")


def read_offsets(path):
    """Untrimmed offsets by sample from a file of sample,untrimmed_mv lines under that header."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelCalibrationError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].replace(" ", "") != "sample,untrimmed_mv":
        raise ModelCalibrationError(f"{path} does not start with the header sample,untrimmed_mv")
    offsets = {}
    for number, line in enumerate(lines[1:], 2):
        words = [word.strip() for word in line.split(",")]
        try:
            sample, value = int(words[0]), float(words[1])
        except (IndexError, ValueError):
            raise ModelCalibrationError(f"{path}:{number} is not a sample and an offset: {line[:60]}") from None
        if len(words) != 2 or not math.isfinite(value):
            raise ModelCalibrationError(f"{path}:{number} is not a sample and a finite offset: {line[:60]}")
        if sample in offsets:
            raise ModelCalibrationError(f"{path}:{number} repeats sample {sample}")
        offsets[sample] = value
    return offsets


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("offsets", help="file of sample,untrimmed_mv lines")
    parser.add_argument("--out", default="build/model_calibration")
    arguments = parser.parse_args()
    try:
        offsets = read_offsets(arguments.offsets)
        found = model_calibrations(arguments.corner, offsets, ROOT / arguments.out)
    except ModelCalibrationError as error:
        sys.exit(f"model_calibration: {error}")

    # Print and keep the results
    lines = ["sample,code,residual_mv"] + [f"{sample},{code},{residual:.4f}" for sample, (code, residual) in sorted(found.items())]
    print("\n".join(lines))
    target = ROOT / arguments.out / f"model_calibration_{arguments.corner}.csv"
    target.write_text("\n".join(lines) + "\n")
    progress(f"wrote {target}")


if __name__ == "__main__":
    main()
