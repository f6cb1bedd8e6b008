#!/usr/bin/env python3
"""Long mismatch record of the startup and trim search benches"""

import argparse
import datetime
import importlib
import json
import math
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/iglrefcal.toml"
RECORDS_CONFIG = "records/iglrefcal_records.toml"
CORNERS = ["tt", "slow", "fast"]
SEED = 2027
SAMPLES = 100
NEEDED = ["vref_v", "idd_ua", "vos_res_mv", "vos_res_signed_mv", "vos_untrimmed_mv", "wake_us", "vos_wake_mv", "vos_wake_signed_mv", "wake_searches", "wake_code_change"]
TRIM_NEEDED = ["dac_code", "vtrim_code", "vref_untrimmed_v", "vref_trimmed_v", "trim_error_mv", "drift_pct"]
SUPPLY_LIMIT_UA = 45.0
WAKE_LIMIT_US = 40.0
RESIDUAL_LIMIT_MV = 1.0
TRIM_ERROR_MV = 2.5
DRIFT_PCT = 0.6
CODES = 64

FIGURE = re.compile(r"^(\w+) = (\S+)$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")


class RecordError(Exception):
    pass


def read_figures(path, needed=NEEDED):
    """Figures that a bench's post script printed into a run's post.log, as name = value lines."""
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
    absent = [name for name in needed if name not in figures]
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


def sample_runs(folder, corner):
    """Sample number and run folder of every mismatch sample of a corner."""
    folder = pathlib.Path(folder)
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    if not folder.is_dir():
        raise RecordError(f"{folder} is missing")
    return [(int(match.group(1)), run) for run in sorted(folder.iterdir()) if (match := pattern.match(run.name))]


def read_samples(folder, corner):
    """Figures of every startup sample of a corner, and the samples that gave none."""
    samples, failures = {}, {}
    for sample, run in sample_runs(folder, corner):
        try:
            figures = read_figures(run / "post.log")
            figures["trim_code"] = read_code(run / "run.log")
            samples[sample] = figures
        except RecordError as error:
            failures[sample] = str(error)
    return samples, failures


def read_trim_samples(folder, corner):
    """Figures of every trim search sample of a corner, and the samples that gave none."""
    samples, failures = {}, {}
    for sample, run in sample_runs(folder, corner):
        try:
            figures = read_figures(run / "post.log", TRIM_NEEDED)
            for name in ("dac_code", "vtrim_code"):
                if figures[name] != round(figures[name]) or not 0 <= figures[name] < CODES:
                    raise RecordError(f"post.log: {name} = {figures[name]:g} is not a code from 0 to {CODES - 1}")
                figures[name] = round(figures[name])
            samples[sample] = figures
        except RecordError as error:
            failures[sample] = str(error)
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
    current = spread([figures["idd_ua"] for figures in samples.values()])
    wake, wake_sample = worst({key: figures["wake_us"] for key, figures in samples.items()})
    wake_residual, wake_residual_sample = worst({key: figures["vos_wake_mv"] for key, figures in samples.items()})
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
        "idd_least": current[0],
        "idd_greatest": current[1],
        "wake": wake,
        "wake_sample": wake_sample,
        "wake_residual": wake_residual,
        "wake_residual_sample": wake_residual_sample,
    }


def supply_above(samples, limit=SUPPLY_LIMIT_UA):
    """Samples whose supply current lies above the limit, highest first."""
    above = [(figures["idd_ua"], sample) for sample, figures in samples.items() if figures["idd_ua"] > limit]
    return [(sample, current) for current, sample in sorted(above, key=lambda item: (-item[0], item[1]))]


def wake_misses(figures):
    """The power-down and wake targets that one sample misses."""
    misses = []
    if figures["wake_us"] > WAKE_LIMIT_US:
        misses.append(f"VREF settled {figures['wake_us']:.2f} us after PD falls, later than {WAKE_LIMIT_US:g} us")
    if figures["vos_wake_mv"] > RESIDUAL_LIMIT_MV:
        misses.append(f"residual of {figures['vos_wake_mv']:.4f} mV after the wake, above {RESIDUAL_LIMIT_MV:g} mV")
    if figures["wake_searches"] or figures["wake_code_change"]:
        misses.append(f"{figures['wake_searches']:g} searches after the wake and a code moved by {figures['wake_code_change']:g}")
    return misses


def trim_misses(figures):
    """The trim targets that one trimmed sample misses."""
    misses = []
    if abs(figures["trim_error_mv"]) > TRIM_ERROR_MV:
        misses.append(f"{figures['trim_error_mv']:+.2f} mV from 0.9 V at 27 C")
    if figures["drift_pct"] > DRIFT_PCT:
        misses.append(f"{figures['drift_pct']:.3f}% from 0.9 V over -40 to 85 C")
    if figures["vtrim_code"] in (0, CODES - 1) and misses:
        misses.append(f"at the end of the trim range (code {figures['vtrim_code']})")
    return misses


def summarise_trim(samples):
    """Figures of the trim search for one corner."""
    error, error_sample = worst({key: abs(figures["trim_error_mv"]) for key, figures in samples.items()})
    drift, drift_sample = worst({key: figures["drift_pct"] for key, figures in samples.items()})
    untrimmed = spread([figures["vref_untrimmed_v"] for figures in samples.values()])
    return {
        "dac_least": min(figures["dac_code"] for figures in samples.values()),
        "dac_greatest": max(figures["dac_code"] for figures in samples.values()),
        "vtrim_least": min(figures["vtrim_code"] for figures in samples.values()),
        "vtrim_greatest": max(figures["vtrim_code"] for figures in samples.values()),
        "untrimmed_least": untrimmed[0],
        "untrimmed_greatest": untrimmed[1],
        "untrimmed_sigma": untrimmed[2],
        "error": samples[error_sample]["trim_error_mv"],
        "error_sample": error_sample,
        "drift": drift,
        "drift_sample": drift_sample,
        "missed": sum(bool(trim_misses(figures)) for figures in samples.values()),
    }


def printed_rows(text, bench="startup"):
    """Row verdict lines as signoff printed them, and the lines that report a failed run."""
    rows, failed = [], []
    for line in text.splitlines():
        row = ROW_LINE.match(line)
        if row:
            rows.append((row.group(1), row.group(2).strip(), row.group(3)))
        elif line.startswith(f"{bench} ") and ": " in line and "=" not in line.split(": ", 1)[1].split(",")[0]:
            failed.append(line.strip())
        elif line.startswith("SIGNOFF ERROR") or line.startswith("Traceback"):
            failed.append(line.strip())
    return rows, failed


def netlists_of(text):
    """What signoff said it simulated, from its closing line."""
    return sorted({match.group(1) for match in re.finditer(r"^Not a sign-off\. (.*?); runs in", text, re.MULTILINE)})


def sim_command(config, bench, corner, samples, seed, jobs, out):
    return ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples), "--seed", str(seed),
            "-j", str(jobs), "--out", str(out)]


def run_command(command):
    print(f"mismatch_record: {' '.join(command)}", flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        return f"SIGNOFF ERROR: {command[0]} is not installed\nexit status 127\n"
    return result.stdout + result.stderr + (f"\nexit status {result.returncode}\n" if result.returncode else "")


def run_failures(text, found, broken, samples, rows, failed):
    """Failures of one bench's run at a corner that every bench shares."""
    failures = [f"sample {sample}: {reason}" for sample, reason in sorted(broken.items())]
    failures += [f"signoff: {line}" for line in failed]
    if "exit status" in text:
        failures.append(f"signoff sim ended with {text.strip().splitlines()[-1]}")
    if len(found) + len(broken) != samples:
        failures.append(f"{len(found) + len(broken)} sample runs were found, not {samples}")
    failures += [f"row {name}, {status}: {rest}" for name, status, rest in rows if not status.startswith(("met", "measured"))]
    return failures


def corner_result(corner, samples, saved, runs):
    """Statistics, failures and row lines of the startup bench at one corner from its saved output and run folders."""
    text = pathlib.Path(saved).read_text()
    rows, failed = printed_rows(text)
    found, broken = read_samples(runs, corner)
    failures = run_failures(text, found, broken, samples, rows, failed)
    failures += [f"sample {sample}: supply current {current:.2f} uA, above {SUPPLY_LIMIT_UA:g} uA" for sample, current in supply_above(found)]
    failures += [f"sample {sample}: {', '.join(wake_misses(figures))}" for sample, figures in sorted(found.items()) if wake_misses(figures)]
    summary = summarise(found) if len(found) >= 2 else None
    if summary is None:
        failures.append(f"only {len(found)} samples gave figures, too few for the statistics")
    return {"samples": found, "summary": summary, "failures": failures, "rows": rows, "netlists": netlists_of(text)}


def trim_result(corner, samples, saved, runs):
    """Statistics, failures and row lines of the trim search at one corner from its saved output and run folders."""
    text = pathlib.Path(saved).read_text()
    rows, failed = printed_rows(text, "trimsearch")
    found, broken = read_trim_samples(runs, corner)
    failures = run_failures(text, found, broken, samples, rows, failed)
    failures += [f"sample {sample}: {', '.join(trim_misses(figures))}" for sample, figures in sorted(found.items()) if trim_misses(figures)]
    summary = summarise_trim(found) if len(found) >= 2 else None
    if summary is None:
        failures.append(f"only {len(found)} trim searches gave figures, too few for the statistics")
    return {"samples": found, "summary": summary, "failures": failures, "rows": rows, "netlists": netlists_of(text)}


def model_comparison(corner, samples, folder, module="model_calibration"):
    """The model's found code and residual for each startup sample against the transistors', from its untrimmed offset."""
    untrimmed = {sample: figures["vos_untrimmed_mv"] for sample, figures in samples.items()}
    if not untrimmed:
        return {"model": {}, "failures": ["no startup sample gave an untrimmed offset for the model"], "summary": None}
    try:
        found = importlib.import_module(module).model_calibrations(corner, untrimmed, folder)
    except (Exception, SystemExit) as error:
        return {"model": {}, "failures": [f"the model's calibration did not run ({type(error).__name__}: {error})"], "summary": None}

    # Check what came back
    failures, model = [], {}
    if not isinstance(found, dict):
        return {"model": {}, "failures": [f"the model's calibration returned {type(found).__name__}, not samples"], "summary": None}
    for sample in sorted(untrimmed):
        try:
            code, residual = found[sample]
            code, residual = float(code), float(residual)
        except (KeyError, TypeError, ValueError):
            failures.append(f"sample {sample}: the model gave no code and residual")
            continue
        if code != round(code) or not 0 <= code < CODES or not math.isfinite(residual):
            failures.append(f"sample {sample}: the model gave code {code:g} and residual {residual:g} mV")
            continue
        model[sample] = (round(code), residual)
    failures += [f"the model returned sample {sample}, which startup did not run" for sample in sorted(set(found) - set(untrimmed))]

    return {"model": model, "failures": failures, "summary": compare_model(model, samples)}


def compare_model(model, samples):
    """Codes that differ and the largest residual difference between the model and the transistors."""
    if not model:
        return None
    differences = {sample: abs(model[sample][1] - samples[sample]["vos_res_signed_mv"]) for sample in model}
    largest, largest_sample = worst(differences)
    return {
        "compared": len(model),
        "codes_differ": sum(model[sample][0] != samples[sample]["trim_code"] for sample in model),
        "largest": largest,
        "largest_sample": largest_sample,
    }


def reread_comparison(path, samples):
    """The model's calibrations that the last run saved, compared again with the transistors."""
    path = pathlib.Path(path)
    try:
        saved = json.loads(path.read_text())
        model = {int(sample): (int(code), float(residual)) for sample, (code, residual) in saved["model"].items()}
        failures = [str(entry) for entry in saved["failures"]]
        absent = sorted(set(model) - set(samples))
        if absent:
            raise ValueError(f"sample {absent[0]} has no startup figures")
    except (OSError, ValueError, KeyError, TypeError) as error:
        return {"model": {}, "failures": [f"{path} could not be reread ({error})"], "summary": None}
    return {"model": model, "failures": failures, "summary": compare_model(model, samples)}


NETLIST_NOTE = ("{entry}, as the closing line of signoff sim puts it. "
                "A cell that it does not name there, such as a drawn iglrefcal_core, is simulated from its extracted layout.")


def write_record(path, date, commands, seed, samples, results, out, trims=None, models=None):
    """Markdown record of every corner, failures included. trims and models map a corner to its trim search and model comparison."""
    trims, models = trims or {}, models or {}
    netlists = sorted({name for group in (results, trims) for result in group.values() for name in result["netlists"]})
    lines = [
        "# Mismatch record",
        "",
        f"The startup bench is run here with {samples} mismatch samples at each corner, "
        f"with its own draw of samples (seed {seed}) so that it does not repeat the samples of CI. "
        "Each sample is one whole power-up, calibration and settled VREF. "
        "The residual offset is VCORE minus FB at the end of the run, and the untrimmed offset the same at the end of the wait, with the trim at mid-scale. "
        "A trim search gives the parts drawn under the same seed their absolute trim at 27 C, and the behavioural model repeats the calibration of every startup sample.",
        "",
        f"This file is written by tools/mismatch_record.py (`make mismatch`), last run on {date}, with these commands, where CORNER is each corner in turn:",
        "",
        *[f"- `{command}`" for command in commands],
        "",
        f"The figures of each sample are read from the post.log and run.log of its run folder, {out}/CORNER/spec/startup/CORNER_sample_N "
        f"and {out}/trimsearch/CORNER/spec/trimsearch/CORNER_sample_N. Standard deviations are taken with n - 1.",
        "",
        *[NETLIST_NOTE.format(entry=entry) for entry in netlists],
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

    # Supply current
    lines += [
        "",
        "## Supply current",
        "",
        f"The macro must draw at most {SUPPLY_LIMIT_UA:g} uA with its rated load, the figure that the specification states, "
        "at every corner and over mismatch. The supply current of each sample is the mean over the 10 us of its startup run before the VTRIM change.",
        "",
        "| Corner | Samples | Least (uA) | Greatest (uA) | Samples above 45 uA |",
        "|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        summary = result["summary"]
        above = supply_above(result["samples"])
        if summary is None:
            lines.append(f"| {corner} | {len(result['samples'])} | no result | | |")
            continue
        listed = ", ".join(f"{sample} ({current:.2f} uA)" for sample, current in above) or "none"
        lines.append(f"| {corner} | {len(result['samples'])} | {summary['idd_least']:.2f} | {summary['idd_greatest']:.2f} | {listed} |")

    # Power-down and wake
    lines += [
        "",
        "## Power-down and wake",
        "",
        "Each startup run ends with a PD pulse of 20 us after CAL_DONE and a wake with the held code. "
        f"VREF must be within 1% of its final value with CAL_DONE high within {WAKE_LIMIT_US:g} us of PD falling, "
        f"the residual offset after the wake must stay within {RESIDUAL_LIMIT_MV:g} mV, and the wake must start no search.",
        "",
        "| Corner | Samples | Latest wake (us) | Its sample | Worst residual after the wake (mV) | Its sample | Samples that miss |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        summary = result["summary"]
        if summary is None:
            lines.append(f"| {corner} | {len(result['samples'])} | no result | | | | |")
            continue
        missed = sum(bool(wake_misses(figures)) for figures in result["samples"].values())
        lines.append(f"| {corner} | {len(result['samples'])} | {summary['wake']:.2f} | {summary['wake_sample']} "
                     f"| {summary['wake_residual']:.4f} | {summary['wake_residual_sample']} | {missed} |")

    # Trim search
    lines += [
        "",
        "## Absolute trim at 27 C",
        "",
        "The trim search bench holds each part at 27 C, with the corner's process, supply and passives, by single-point DC sweeps of temperature. "
        "It first finds the offset code that puts FB nearest VCORE in closed loop at VTRIM 100000 (the closed-loop null that the calibration approximates, "
        "without its comparator and trip point), then the VTRIM code that puts VREF nearest 0.9 V, and sweeps the trimmed part from -40 to 85 C. "
        f"A part must land within {TRIM_ERROR_MV:g} mV of 0.9 V at 27 C and within {DRIFT_PCT:g}% of 0.9 V over -40 to 85 C. "
        "The trim search draws its samples in its own deck, whose netlist differs from the startup deck's, "
        "so its sample N is another part than sample N of startup.",
        "",
        "| Corner | Samples | Offset codes | VTRIM codes | Untrimmed VREF (V) | Untrimmed sigma (mV) | Worst error at 27 C (mV) | Its sample | Worst over temperature (%) | Its sample | Parts that miss |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in results:
        trim = trims.get(corner)
        if trim is None or trim["summary"] is None:
            lines.append(f"| {corner} | {len(trim['samples']) if trim else 0} | no result | | | | | | | | |")
            continue
        summary = trim["summary"]
        lines.append(
            f"| {corner} | {len(trim['samples'])} | {summary['dac_least']} to {summary['dac_greatest']} "
            f"| {summary['vtrim_least']} to {summary['vtrim_greatest']} | {summary['untrimmed_least']:.4f} to {summary['untrimmed_greatest']:.4f} "
            f"| {summary['untrimmed_sigma'] * 1e3:.2f} | {summary['error']:+.2f} | {summary['error_sample']} | {summary['drift']:.3f} "
            f"| {summary['drift_sample']} | {summary['missed']} |")

    # Model against transistors
    lines += [
        "",
        "## Calibration of the model against the transistors",
        "",
        "For each startup sample, the behavioural model, fitted at the corner by its own bench, is given the sample's untrimmed offset and runs the calibration. "
        "Its found code and residual are compared with the code that the transistors found and their signed residual.",
        "",
        "| Corner | Samples compared | Codes that differ | Largest residual difference (mV) | Its sample |",
        "|---|---|---|---|---|",
    ]
    for corner in results:
        model = models.get(corner)
        if model is None or model["summary"] is None:
            lines.append(f"| {corner} | 0 | no result | | |")
            continue
        summary = model["summary"]
        lines.append(f"| {corner} | {summary['compared']} | {summary['codes_differ']} | {summary['largest']:.4f} | {summary['largest_sample']} |")

    # Failures and rows
    failures = [f"- {corner}: {entry}" for corner, result in results.items() for entry in result["failures"]]
    for corner in results:
        if corner not in trims:
            failures.append(f"- {corner}: trim search: not run")
        if corner not in models:
            failures.append(f"- {corner}: model calibration: not run")
    failures += [f"- {corner}: trim search: {entry}" for corner, trim in trims.items() for entry in trim["failures"]]
    failures += [f"- {corner}: model calibration: {entry}" for corner, model in models.items() for entry in model["failures"]]
    lines += ["", "## Failures", "", "Samples that gave no figures, samples that miss a limit or target, and rows that signoff did not report as met, are listed here.", ""]
    lines += failures or ["None."]
    lines += ["", "## Rows as signoff printed them", ""]
    for group in (results, trims):
        for corner, result in group.items():
            lines += [f"- {corner}: row {name}, {status}: {rest}" for name, status, rest in result["rows"]]

    # Samples
    for corner, result in results.items():
        model = models.get(corner, {}).get("model", {})
        lines += ["", f"## Samples at {corner}", "",
                  "| Sample | Code | VREF (V) | Supply (uA) | Residual, signed (mV) | Untrimmed (mV) | Wake (us) | Residual after the wake (mV) | Model code | Model residual (mV) |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for sample, figures in sorted(result["samples"].items()):
            code, residual = (str(model[sample][0]), f"{model[sample][1]:.4f}") if sample in model else ("no result", "no result")
            lines.append(f"| {sample} | {figures['trim_code']} | {figures['vref_v']:.5f} | {figures['idd_ua']:.2f} | {figures['vos_res_signed_mv']:.4f} "
                         f"| {figures['vos_untrimmed_mv']:.3f} | {figures['wake_us']:.2f} | {figures['vos_wake_signed_mv']:.4f} | {code} | {residual} |")
        trim = trims.get(corner)
        if trim is None:
            continue
        lines += ["", f"## Trimmed parts at {corner}", "",
                  "| Sample | Offset code | VTRIM code | Untrimmed VREF (V) | Trimmed VREF (V) | Error at 27 C (mV) | Worst over temperature (%) | Misses |",
                  "|---|---|---|---|---|---|---|---|"]
        for sample, figures in sorted(trim["samples"].items()):
            lines.append(f"| {sample} | {figures['dac_code']} | {figures['vtrim_code']} | {figures['vref_untrimmed_v']:.5f} "
                         f"| {figures['vref_trimmed_v']:.5f} | {figures['trim_error_mv']:+.2f} | {figures['drift_pct']:.3f} "
                         f"| {'; '.join(trim_misses(figures)) or 'none'} |")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return failures


def saved_output(saved, command, reread):
    """What signoff printed for one command, run now or kept from the last run."""
    saved = pathlib.Path(saved)
    if reread:
        if not saved.is_file():
            sys.exit(f"mismatch_record: {saved} is missing, so it cannot be reread")
    else:
        saved.parent.mkdir(parents=True, exist_ok=True)
        saved.write_text(run_command(command))
    return saved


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

    results, trims, models = {}, {}, {}
    for corner in corners:
        # Run startup and keep what signoff printed
        command = sim_command(CONFIG, "startup", corner, arguments.samples, arguments.seed, arguments.jobs, f"{arguments.out}/{corner}")
        saved = saved_output(out / f"{corner}.out", command, arguments.reread)
        try:
            results[corner] = corner_result(corner, arguments.samples, saved, out / corner / "spec" / "startup")
        except RecordError as error:
            sys.exit(f"mismatch_record: {corner}: {error}")
        summary = results[corner]["summary"]
        if summary:
            print(f"mismatch_record: {corner}: worst residual {summary['residual']:.4f} mV (sample {summary['residual_sample']}), "
                  f"untrimmed sigma {summary['untrimmed_sigma']:.3f} mV, VREF sigma {summary['vref_sigma'] * 1e3:.2f} mV, "
                  f"supply {summary['idd_least']:.2f} to {summary['idd_greatest']:.2f} uA", flush=True)

        # Run the trim search of the same seed
        command = sim_command(RECORDS_CONFIG, "trimsearch", corner, arguments.samples, arguments.seed, arguments.jobs,
                              f"{arguments.out}/trimsearch/{corner}")
        saved = saved_output(out / "trimsearch" / f"{corner}.out", command, arguments.reread)
        try:
            trims[corner] = trim_result(corner, arguments.samples, saved, out / "trimsearch" / corner / "spec" / "trimsearch")
        except RecordError as error:
            trims[corner] = {"samples": {}, "summary": None, "failures": [str(error)], "rows": [], "netlists": []}
        summary = trims[corner]["summary"]
        if summary:
            print(f"mismatch_record: {corner}: trimmed error at 27 C up to {summary['error']:+.2f} mV, "
                  f"{summary['drift']:.3f}% over temperature, {summary['missed']} parts miss", flush=True)

        # Repeat each calibration in the model, or read it back
        saved = out / "model" / f"{corner}.json"
        if arguments.reread:
            models[corner] = reread_comparison(saved, results[corner]["samples"])
        else:
            print(f"mismatch_record: {corner}: model calibration of {len(results[corner]['samples'])} samples", flush=True)
            models[corner] = model_comparison(corner, results[corner]["samples"], out / "model")
            saved.parent.mkdir(parents=True, exist_ok=True)
            saved.write_text(json.dumps({"model": {str(sample): list(value) for sample, value in models[corner]["model"].items()},
                                         "failures": models[corner]["failures"]}, indent=1) + "\n")
        summary = models[corner]["summary"]
        if summary:
            print(f"mismatch_record: {corner}: model codes differ in {summary['codes_differ']} of {summary['compared']} samples, "
                  f"residuals by up to {summary['largest']:.4f} mV", flush=True)

    # Write the record
    commands = [" ".join(sim_command(config, bench, "CORNER", arguments.samples, arguments.seed, arguments.jobs, folder))
                for config, bench, folder in ((CONFIG, "startup", f"{arguments.out}/CORNER"),
                                              (RECORDS_CONFIG, "trimsearch", f"{arguments.out}/trimsearch/CORNER"))]
    commands.append(f"model_calibrations(CORNER, untrimmed offsets, {arguments.out}/model) of tools/model_calibration.py")
    failures = write_record(ROOT / arguments.record, datetime.date.today().isoformat(), commands, arguments.seed,
                            arguments.samples, results, arguments.out, trims, models)
    print(f"mismatch_record: wrote {arguments.record}")
    for entry in failures:
        print(f"mismatch_record: failure {entry[2:]}")
    if failures:
        sys.exit(f"mismatch_record: {len(failures)} failures")


if __name__ == "__main__":
    main()
