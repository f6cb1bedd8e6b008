#!/usr/bin/env python3
"""Long mismatch record of the startup bench"""

import argparse
import datetime
import math
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/iglrefcal.toml"
CORNERS = ["tt", "slow", "fast"]
SEED = 2027
SAMPLES = 100
NEEDED = ["vref_v", "vos_res_mv", "vos_res_signed_mv", "vos_untrimmed_mv"]

FIGURE = re.compile(r"^(\w+) = (\S+)$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")


class RecordError(Exception):
    pass


def read_figures(path):
    """Figures that bench/figures.py printed into a run's post.log, as name = value lines."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path.name} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise RecordError(f"{path.name}: '{line.strip()}' is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path.name}: '{line.strip()}' is not finite")
        figures[match.group(1)] = value
    absent = [name for name in NEEDED if name not in figures]
    if absent:
        text = path.read_text().strip().splitlines()
        raise RecordError(f"{path.name} lacks {', '.join(absent)}" + (f" and ends '{text[-1][:120]}'" if text else " and is empty"))
    return figures


def read_code(path):
    """The trim code that the deck printed into a run's run.log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"{path.name} is missing")
    codes = [line.split("=", 1)[1] for line in path.read_text().splitlines() if line.strip().startswith("trim_code =")]
    if len(codes) != 1:
        raise RecordError(f"{path.name} holds {len(codes)} trim codes, not one")
    try:
        return round(float(codes[0]))
    except ValueError:
        raise RecordError(f"{path.name}: the trim code '{codes[0].strip()}' is not a number") from None


def read_samples(folder, corner):
    """Figures of every mismatch sample of a corner, and the samples that gave none."""
    folder = pathlib.Path(folder)
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    samples, failures = {}, {}
    if not folder.is_dir():
        raise RecordError(f"{folder} is missing")
    for run in sorted(folder.iterdir()):
        match = pattern.match(run.name)
        if not match:
            continue
        try:
            figures = read_figures(run / "post.log")
            figures["trim_code"] = read_code(run / "run.log")
            samples[int(match.group(1))] = figures
        except RecordError as error:
            failures[int(match.group(1))] = str(error)
    return samples, failures


def worst(values):
    """Largest value and its sample, from a mapping of sample to value."""
    if not values:
        raise RecordError("no samples to pick a worst from")
    sample = max(values, key=lambda key: (values[key], -key))
    return values[sample], sample


def spread(values):
    """Least, greatest and sample standard deviation (n - 1) of a list of values."""
    if len(values) < 2:
        raise RecordError("a standard deviation needs two or more samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return min(values), max(values), sigma


def summarise(samples):
    """Figures of the record for one corner."""
    residual, sample = worst({key: figures["vos_res_mv"] for key, figures in samples.items()})
    untrimmed = spread([figures["vos_untrimmed_mv"] for figures in samples.values()])
    signed = spread([figures["vos_res_signed_mv"] for figures in samples.values()])
    vref = [figures["vref_v"] for figures in samples.values()]
    return {
        "residual": residual,
        "residual_sample": sample,
        "signed_least": signed[0],
        "signed_greatest": signed[1],
        "untrimmed_least": untrimmed[0],
        "untrimmed_greatest": untrimmed[1],
        "untrimmed_sigma": untrimmed[2],
        "vref_mean": sum(vref) / len(vref),
        "vref_sigma": spread(vref)[2],
    }


def printed_rows(text):
    """Row verdict lines as signoff printed them, and the lines that report a failed run."""
    rows, failed = [], []
    for line in text.splitlines():
        row = ROW_LINE.match(line)
        if row:
            rows.append((row.group(1), row.group(2).strip(), row.group(3)))
        elif line.startswith("startup ") and ": " in line and "=" not in line.split(": ", 1)[1].split(",")[0]:
            failed.append(line.strip())
        elif line.startswith("SIGNOFF ERROR") or line.startswith("Traceback"):
            failed.append(line.strip())
    return rows, failed


def netlists_of(text):
    """What signoff said it simulated, from its closing line."""
    return sorted({match.group(1) for match in re.finditer(r"^Not a sign-off\. (.*?); runs in", text, re.MULTILINE)})


def run_corner(corner, samples, seed, jobs, out):
    command = ["signoff", "sim", CONFIG, "startup", "--corner", corner, "--samples", str(samples),
               "--seed", str(seed), "-j", str(jobs), "--out", f"{out}/{corner}"]
    print(f"mismatch_record: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result.stdout + result.stderr + (f"\nexit status {result.returncode}\n" if result.returncode else "")


def corner_result(corner, samples, saved, runs):
    """Statistics, failures and row lines of one corner from its saved output and run folders."""
    text = pathlib.Path(saved).read_text()
    rows, failed = printed_rows(text)
    found, broken = read_samples(runs, corner)
    failures = [f"sample {sample}: {reason}" for sample, reason in sorted(broken.items())]
    failures += [f"signoff: {line}" for line in failed]
    if "exit status" in text:
        failures.append(f"signoff sim ended with {text.strip().splitlines()[-1]}")
    if len(found) + len(broken) != samples:
        failures.append(f"{len(found) + len(broken)} sample runs were found, not {samples}")
    failures += [f"row {name}, {status}: {rest}" for name, status, rest in rows if not status.startswith(("met", "measured"))]
    summary = summarise(found) if len(found) >= 2 else None
    if summary is None:
        failures.append(f"only {len(found)} samples gave figures, too few for the statistics")
    return {"samples": found, "summary": summary, "failures": failures, "rows": rows, "netlists": netlists_of(text)}


def write_record(path, date, command, seed, samples, results, out):
    lines = [
        "# Mismatch record",
        "",
        f"The startup bench is run here with {samples} mismatch samples at each corner, "
        f"with its own draw of samples (seed {seed}) so that it does not repeat the samples of CI. "
        "Each sample is one whole power-up, calibration and settled VREF. "
        "The residual offset is VCORE minus FB at the end of the run, and the untrimmed offset the same at the end of the wait, with the trim at mid-scale.",
        "",
        f"This file is written by tools/mismatch_record.py (`make mismatch`), last run on {date}, with `{command}`. "
        f"The figures of each sample are read from the post.log and run.log of its run folder, {out}/CORNER/spec/startup/CORNER_sample_N. "
        "Standard deviations are taken with n - 1.",
        "",
        *[f"{entry}, as the closing line of signoff sim puts it. A cell that it does not name there, such as a drawn iglrefcal_core, is simulated from its extracted layout." for entry in sorted({name for result in results.values() for name in result["netlists"]})],
        "",
        "## Results",
        "",
        "| Corner | Samples | Worst residual (mV) | Its sample | Signed residual (mV) | Untrimmed least (mV) | Untrimmed greatest (mV) | Untrimmed sigma (mV) | VREF mean (V) | VREF sigma (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        summary = result["summary"]
        if summary is None:
            lines.append(f"| {corner} | {len(result['samples'])} | no result | | | | | | | |")
            continue
        lines.append(
            f"| {corner} | {len(result['samples'])} | {summary['residual']:.4f} | {summary['residual_sample']} "
            f"| {summary['signed_least']:.4f} to {summary['signed_greatest']:.4f} | {summary['untrimmed_least']:.3f} "
            f"| {summary['untrimmed_greatest']:.3f} | {summary['untrimmed_sigma']:.3f} | {summary['vref_mean']:.5f} "
            f"| {summary['vref_sigma'] * 1e3:.2f} |")
    failures = [f"- {corner}: {entry}" for corner, result in results.items() for entry in result["failures"]]
    lines += ["", "## Failures", "", "Samples that gave no figures, and rows that signoff did not report as met, are listed here.", ""]
    lines += failures or ["None."]
    lines += ["", "## Rows as signoff printed them", ""]
    for corner, result in results.items():
        lines += [f"- {corner}: row {name}, {status}: {rest}" for name, status, rest in result["rows"]]
    for corner, result in results.items():
        lines += ["", f"## Samples at {corner}", "", "| Sample | Code | VREF (V) | Residual, signed (mV) | Untrimmed (mV) |", "|---|---|---|---|---|"]
        for sample, figures in sorted(result["samples"].items()):
            lines.append(f"| {sample} | {figures['trim_code']} | {figures['vref_v']:.5f} | {figures['vos_res_signed_mv']:.4f} | {figures['vos_untrimmed_mv']:.3f} |")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help=f"these corners only (default: {', '.join(CORNERS)})")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/mismatch")
    parser.add_argument("--record", default="doc/records/mismatch.md")
    parser.add_argument("--reread", action="store_true", help="write the record again from the last run's folders")
    arguments = parser.parse_args()
    corners = arguments.corner or CORNERS
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)

    # Run each corner and keep what signoff printed
    results = {}
    for corner in corners:
        saved = out / f"{corner}.out"
        if not arguments.reread:
            saved.write_text(run_corner(corner, arguments.samples, arguments.seed, arguments.jobs, arguments.out))
        elif not saved.is_file():
            sys.exit(f"mismatch_record: {saved} is missing, so {corner} cannot be reread")
        try:
            results[corner] = corner_result(corner, arguments.samples, saved, out / corner / "spec" / "startup")
        except RecordError as error:
            sys.exit(f"mismatch_record: {corner}: {error}")
        summary = results[corner]["summary"]
        if summary:
            print(f"mismatch_record: {corner}: worst residual {summary['residual']:.4f} mV (sample {summary['residual_sample']}), "
                  f"untrimmed sigma {summary['untrimmed_sigma']:.3f} mV, VREF sigma {summary['vref_sigma'] * 1e3:.2f} mV", flush=True)

    # Write the record
    command = (f"signoff sim {CONFIG} startup --corner CORNER --samples {arguments.samples} --seed {arguments.seed} "
               f"-j {arguments.jobs} --out {arguments.out}/CORNER")
    failures = write_record(ROOT / arguments.record, datetime.date.today().isoformat(), command, arguments.seed,
                            arguments.samples, results, arguments.out)
    print(f"mismatch_record: wrote {arguments.record}")
    for entry in failures:
        print(f"mismatch_record: failure {entry[2:]}")
    if failures:
        sys.exit(f"mismatch_record: {len(failures)} failures")


if __name__ == "__main__":
    main()
