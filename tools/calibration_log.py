#!/usr/bin/env python3
"""Logged calibration runs near a code boundary"""

import argparse
import datetime
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import figures  # noqa: E402

CONFIG = "crossings/iglrefcal_crossings.toml"
CAPTURE_CORNERS = ["slow", "fast", "ff_85_1v6", "ss_85_1v6"]
PLATE_CORNERS = ["fast", "ff_85_1v6"]
MIDSCALE = 32
DISTANCE = 0.15e-3
CYCLES_PER_BIT = 4
CAPTURE_CYCLE = 3
SETTLE = 0.5e-6
RELEASE = 0.1e-6
# The bench's own ramp and release, given again so that the slow-ramp row adds no second run
RAMP = ["--at", "ramp=1e-5", "--at", "release=12.01e-6"]
LOG_COLUMNS = ["clock", "cal", "t5", "t4", "t3", "t2", "t1", "t0", "cmpin", "cmp", "out", "dacp", "ccr", "ccs",
               "switch_n", "switch_p"]

# Trials that decide on a small input after a trial that drove OUT the other way
CASES = {
    "falling": {"code": 33, "sign": -1, "about": "LSB trial at 100001 after a rejected 100010, kept by a small margin, so OUT must fall through the trip point"},
    "rising": {"code": 31, "sign": +1, "about": "LSB trial at 011111 after a kept 011110, rejected by a small margin, so OUT must rise through the trip point"},
}

FIGURE_LINE = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (.*)$")


class LogError(Exception):
    pass


def printed_figures(text, bench, corner, settings=""):
    """Figures of one bench run from what signoff sim printed, for the settings given (as printed)."""
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) == bench and match.group(2) == corner and match.group(3).strip() == settings:
            values = {}
            for item in match.group(4).split(", "):
                name, _, value = item.partition("=")
                try:
                    values[name] = float(value)
                except ValueError:
                    raise LogError(f"{bench} at {corner}: {match.group(4)}") from None
            return values
    raise LogError(f"signoff sim printed no figures of {bench} at {corner} {settings}".rstrip())


def netlists_of(text):
    """What signoff said it simulated, from its closing line."""
    return {match.group(1) for match in re.finditer(r"^Not a sign-off\. (.*?); runs in", text, re.MULTILINE)}


def saved_output(out, name, command, reread):
    """Output of a signoff sim call, run now or read from the copy that the last run saved."""
    saved = out / f"{name}.out"
    if reread:
        if not saved.is_file():
            raise LogError(f"{saved} is missing, so {name} cannot be reread")
        return saved.read_text()
    print(f"calibration_log: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    saved.write_text(result.stdout + result.stderr)
    return result.stdout + result.stderr


# Sizing of the injected offset

def boundary_currents(codes, offsets, balance, gm1):
    """Injected current that puts the trial of each code exactly on the trip point.

    offsets are FB - VCORE in closed loop at each code, balance the current that balances the trial of
    mid-scale, and a current at DACP is worth current / gm1 at the input.
    """
    if MIDSCALE not in codes:
        raise LogError("the DAC transfer lacks mid-scale")
    if gm1 <= 0:
        raise LogError("gm1 must be positive")
    reference = offsets[codes.index(MIDSCALE)]
    return {code: balance - (offset - reference) * gm1 / 2 for code, offset in zip(codes, offsets)}


def size_injection(place, corner, trip, gm1_us):
    """Boundary currents at one corner from the loop and dac runs in place."""
    injected_rows = figures.read_table(place / "loop" / corner / "inject_cal.txt", 4)
    _, out, injected = figures.pairs(injected_rows)
    balance = figures.crossing(injected, out, trip)
    codes, offsets = figures.pairs(figures.read_table(place / "dac" / corner / "dac.txt", 2))
    codes = [round(code) for code in codes]
    gm1 = gm1_us * 1e-6
    return balance, boundary_currents(codes, offsets, balance, gm1), codes, offsets


# Reading a logged run

def rising_edges(times, values, level):
    return [time for time, direction in crossings_of(times, values, level) if direction > 0]


def crossings_of(times, values, level):
    """Times and directions (+1 rising, -1 falling) at which values crosses level."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before > 0 >= after:
            share = before / (before - after)
            found.append((times[index - 1] + share * (times[index] - times[index - 1]), 1 if after > before else -1))
    return found


def bit_windows(clock_edges, cal_rise):
    """Trial, capture and decision edges of the six bits, from the clock edge that raised CAL."""
    start = max((index for index, edge in enumerate(clock_edges) if edge <= cal_rise), default=None)
    if start is None:
        raise LogError("no clock edge precedes the rise of CAL")
    windows = []
    for step in range(6):
        first = start + CYCLES_PER_BIT * step
        if first + CYCLES_PER_BIT >= len(clock_edges):
            raise LogError("the run ends before the search does")
        windows.append({"bit": 5 - step, "trial": clock_edges[first], "capture": clock_edges[first + CAPTURE_CYCLE],
                        "decision": clock_edges[first + CYCLES_PER_BIT]})
    return windows


def capture_log(columns, trip):
    """Each bit's CMPIN crossings of the trip point against its capture edge."""
    times, signals = columns[0], dict(zip(LOG_COLUMNS, columns[1:]))
    half = max(signals["clock"]) / 2
    if half <= 0:
        raise LogError("the clock never rises")
    cal = crossings_of(times, signals["cal"], half)
    rises = [time for time, direction in cal if direction > 0]
    if not rises:
        raise LogError("CAL never rises")
    windows = bit_windows(rising_edges(times, signals["clock"], half), rises[0])
    every = crossings_of(times, signals["cmpin"], trip)
    bits = []
    code = 0
    for window in windows:
        inside = [(time, direction) for time, direction in every if window["trial"] <= time < window["decision"]]
        level = figures.value_at(times, signals["cmpin"], window["capture"])
        kept = figures.value_at(times, signals["cmp"], window["capture"]) > half
        settled = figures.value_at(times, signals["cmpin"], window["decision"])
        trial_code = code | (1 << window["bit"])
        code = trial_code if kept else code
        before = [time for time, _ in inside if time <= window["capture"]]
        bits.append({
            **window,
            "trial_code": trial_code,
            "crossings": [(time - window["trial"], direction, window["capture"] - time) for time, direction in inside],
            "cmpin_at_capture": level,
            "cmpin_at_decision": settled,
            "kept": kept,
            "late": any(time > window["capture"] for time, _ in inside),
            "margin": window["capture"] - before[-1] if before else None,
        })
    final = sum(1 << (5 - index) for index, name in enumerate(["t5", "t4", "t3", "t2", "t1", "t0"]) if signals[name][-1] > half)
    if final != code:
        raise LogError(f"the logic held {final:06b}, but the captured levels give {code:06b}")
    return bits, code


def plate_log(columns, gm1):
    """Plate voltages and Miller switch current through the search, and the current's worth at the input."""
    times, signals = columns[0], dict(zip(LOG_COLUMNS, columns[1:]))
    half = max(signals["clock"]) / 2
    cal = crossings_of(times, signals["cal"], half)
    rises = [time for time, direction in cal if direction > 0]
    falls = [time for time, direction in cal if direction < 0]
    if not rises or not falls or falls[-1] <= rises[0]:
        raise LogError("CAL does not rise and fall again")
    start, stop = rises[0] + SETTLE, falls[-1] - RELEASE
    window = [index for index, time in enumerate(times) if start <= time <= stop]
    if not window:
        raise LogError("no samples between the rise and fall of CAL")
    current = [signals["switch_n"][index] + signals["switch_p"][index] for index in range(len(times))]
    worst = max(window, key=lambda index: abs(current[index]))
    windows = bit_windows(rising_edges(times, signals["clock"], half), rises[0])
    return {
        "ccr": (min(signals["ccr"][index] for index in window), max(signals["ccr"][index] for index in window)),
        "ccs": (min(signals["ccs"][index] for index in window), max(signals["ccs"][index] for index in window)),
        "out": (min(signals["out"][index] for index in window), max(signals["out"][index] for index in window)),
        "worst_current": current[worst],
        "worst_time": times[worst],
        "worst_input": current[worst] / gm1,
        "captures": [(entry["bit"], entry["capture"], figures.value_at(times, current, entry["capture"]),
                      figures.value_at(times, signals["ccr"], entry["capture"])) for entry in windows],
        "start": start,
        "stop": stop,
    }


def read_log(folder):
    path = pathlib.Path(folder) / "startup_log.txt"
    return figures.pairs(figures.read_table(path, 2 * len(LOG_COLUMNS)))


def logged_folder(place, corner):
    """The one run folder that holds the log."""
    found = [run for run in (place / "startup").glob(f"{corner}*") if (run / "startup_log.txt").is_file()]
    if len(found) != 1:
        raise LogError(f"{len(found)} logged startup runs at {corner} in {place}, not one")
    return found[0]


# Record

def micro(value):
    return f"{value * 1e6:.3f}"


def capture_section(corner, case, injection, bits, code, expected, residual):
    lines = [f"### {corner}, {case}", "",
             f"{CASES[case]['about']}. Injected current {injection * 1e9:.3f} nA, found code {code:06b} ({code}), "
             f"expected {expected:06b} ({expected}), residual VCORE - FB {residual:.4f} mV.", "",
             "| Bit | Trial code | Trial edge (us) | Capture edge (us) | CMPIN crossings (us after the trial, direction, us before the capture edge) | CMPIN at capture (V) | Kept | Last crossing before capture (us) |",
             "|---|---|---|---|---|---|---|---|"]
    for bit in bits:
        crossed = "; ".join(f"{after * 1e6:.3f} {'up' if direction > 0 else 'down'} {before * 1e6:.3f}"
                            for after, direction, before in bit["crossings"]) or "none"
        margin = micro(bit["margin"]) if bit["margin"] is not None else "no crossing"
        lines.append(f"| {bit['bit']} | {bit['trial_code']:06b} | {micro(bit['trial'])} | {micro(bit['capture'])} | {crossed} "
                     f"| {bit['cmpin_at_capture']:.3f} | {'yes' if bit['kept'] else 'no'} | {margin} |")
    return lines + [""]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/calibration")
    parser.add_argument("--capture", default="doc/records/capture.md")
    parser.add_argument("--plate", default="doc/records/plate.md")
    parser.add_argument("--corner", action="append", help="these corners only")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--reread", action="store_true", help="write the records again from the output saved by the last run")
    arguments = parser.parse_args()
    corners = [corner for corner in CAPTURE_CORNERS if not arguments.corner or corner in arguments.corner]
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    date = datetime.date.today().isoformat()
    commands, sizing, runs, failures = [], {}, {}, []

    # Size the injection from the loop and DAC transfers
    try:
        for corner in corners:
            command = ["signoff", "sim", CONFIG, "loop", "dac", "--corner", corner, "--samples", "0", "-j", str(arguments.jobs),
                       "--out", f"{arguments.out}/size_{corner}"]
            text = saved_output(out, f"size_{corner}", command, arguments.reread)
            commands.append(" ".join(command))
            loop = printed_figures(text, "loop", corner)
            balance, boundaries, _, _ = size_injection(out / f"size_{corner}" / "spec", corner, loop["trip_v"], loop["gm1_us"])
            sizing[corner] = {"trip": loop["trip_v"], "gm1": loop["gm1_us"] * 1e-6, "balance": balance, "boundaries": boundaries}
            print(f"calibration_log: {corner}: trip {loop['trip_v']:.4f} V, gm1 {loop['gm1_us']:.2f} uS, "
                  f"mid-scale balance {balance * 1e9:.3f} nA", flush=True)
    except (LogError, figures.MeasureError) as error:
        sys.exit(f"calibration_log: sizing at {corner}: {error}")

    # Run startup with the offset just past each boundary, a few runs at a time
    pending = []
    for corner in corners:
        for case, entry in CASES.items():
            injection = float(f"{sizing[corner]['boundaries'][entry['code']] + entry['sign'] * DISTANCE * sizing[corner]['gm1'] / 2:.6g}")
            name = f"{corner}_{case}"
            command = ["signoff", "sim", CONFIG, "startup", "--corner", corner, "--samples", "0", *RAMP, "--at", "search_log=1",
                       "--at", f"inject={injection:.6g}", "-j", "1", "--out", f"{arguments.out}/{name}"]
            commands.append(" ".join(command))
            runs[name] = {"corner": corner, "case": case, "injection": injection}
            pending.append((name, command))
    active = []
    while not arguments.reread and (pending or active):
        while pending and len(active) < arguments.jobs:
            name, command = pending.pop(0)
            print(f"calibration_log: {' '.join(command)}", flush=True)
            active.append((name, subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)))
        name, process = active.pop(0)
        (out / f"{name}.out").write_text(process.communicate()[0])
    for name, run in runs.items():
        try:
            run["text"] = saved_output(out, name, [], True)
        except LogError as error:
            run["text"] = ""
            failures.append(f"{name}: {error}")

    # Read each logged run
    capture_lines, plate_lines = [], []
    for name, run in runs.items():
        corner, case = run["corner"], run["case"]
        try:
            folder = logged_folder(out / name / "spec", corner)
            columns = read_log(folder)
            bits, code = capture_log(columns, sizing[corner]["trip"])
            printed = [line for line in run["text"].splitlines() if line.startswith(f"startup {corner} ")]
            if len(printed) != 1:
                raise LogError(f"signoff sim printed {len(printed)} startup lines, not one")
            residual = float(re.search(r"vos_res_signed_mv=(\S+?),", printed[0]).group(1))
        except (LogError, figures.MeasureError, AttributeError) as error:
            failures.append(f"{name}: {error}")
            continue
        expected = CASES[case]["code"] if CASES[case]["sign"] < 0 else CASES[case]["code"] - 1
        if code != expected:
            failures.append(f"{name}: the search found {code}, not {expected}")
        for bit in bits:
            if bit["late"]:
                failures.append(f"{name}: bit {bit['bit']} crossed the trip point after its capture edge")
        capture_lines += capture_section(corner, case, run["injection"], bits, code, expected, residual)
        if corner in PLATE_CORNERS:
            plate = plate_log(columns, sizing[corner]["gm1"])
            plate_lines += [f"### {corner}, {case}", "",
                            f"From {micro(plate['start'])} to {micro(plate['stop'])} us the free plate (CCR) stays between {plate['ccr'][0]:.3f} and {plate['ccr'][1]:.3f} V "
                            f"and CCS between {plate['ccs'][0]:.3f} and {plate['ccs'][1]:.3f} V, while OUT swings from {plate['out'][0]:.3f} to {plate['out'][1]:.3f} V. "
                            f"The largest switch current is {plate['worst_current'] * 1e12:.3f} pA at {micro(plate['worst_time'])} us, "
                            f"worth {plate['worst_input'] * 1e6:.4f} uV at the input with gm1 of {sizing[corner]['gm1'] * 1e6:.2f} uS.", "",
                            "| Bit | Capture edge (us) | Switch current (pA) | Worth at the input (uV) | CCR (V) |", "|---|---|---|---|---|"]
            plate_lines += [f"| {bit} | {micro(time)} | {current * 1e12:.3f} | {current / sizing[corner]['gm1'] * 1e6:.4f} | {ccr:.3f} |"
                            for bit, time, current, ccr in plate["captures"]]
            plate_lines.append("")

    # Write both records
    sizing_lines = ["| Corner | Trip point (V) | gm1 (uS) | Mid-scale balance (nA) | Trial of 33 on the trip point (nA) | Trial of 31 on the trip point (nA) |", "|---|---|---|---|---|---|"]
    sizing_lines += [f"| {corner} | {entry['trip']:.4f} | {entry['gm1'] * 1e6:.2f} | {entry['balance'] * 1e9:.3f} | "
                     f"{entry['boundaries'][33] * 1e9:.3f} | {entry['boundaries'][31] * 1e9:.3f} |" for corner, entry in sizing.items()]
    command_lines = [f"- `{command}`" for command in commands]
    simulated = sorted({entry for run in runs.values() for entry in netlists_of(run["text"])})
    command_lines += [""] + [f"{entry}, as the closing line of signoff sim puts it. A cell that it does not name there, such as a drawn iglrefcal_core, is simulated from its extracted layout." for entry in simulated]
    failure_lines = [f"- {entry}" for entry in failures] or ["None."]
    capture = [
        "# Capture log",
        "",
        "The SAR logic sets each trial bit on a rising clock edge, and its first synchroniser flop captures CMP on the rising edge that opens the fourth cycle, 3 us later. "
        "These runs of the startup bench place the buffer's input offset 0.15 mV past a code boundary, so that the LSB trial decides on a 0.15 mV input after a trial that drove OUT the other way, "
        "and log every crossing of the inverter's trip point by CMPIN against the capture edge of its bit. "
        "The offset comes from a differential current into the first-stage drains (the bench's inject parameter), with mismatch off.",
        "",
        "The injection is sized from the loop bench (trip point, gm1 and the calibration-state transfer at mid-scale) and from the closed-loop DAC transfer of the dac bench at the same corner. "
        "A current at DACP is worth the current over gm1 at the input.",
        "",
        f"This file is written by tools/calibration_log.py, last run on {date}, with these commands:",
        "",
        *command_lines,
        "",
        "## Sizing",
        "",
        *sizing_lines,
        "",
        "## Failures",
        "",
        *failure_lines,
        "",
        "## Runs",
        "",
        *capture_lines,
    ]
    (ROOT / arguments.capture).write_text("\n".join(capture).rstrip() + "\n")
    plate = [
        "# Miller plate log",
        "",
        "In calibration the transmission gate of xmccn and xmccp opens the Miller capacitor at OUT, and its free plate (CCR, and CCS behind the nulling resistor) follows the first-stage node DACP. "
        "Any current through the open switch leaves DACP through the capacitor and moves the comparator's input by that current over gm1. "
        "These are the logged startup runs of the capture log at the corners that bear on this, with the sum of the channel currents of both switch devices from CCS to OUT.",
        "",
        f"This file is written by tools/calibration_log.py, last run on {date}. The commands are listed in the capture log.",
        "",
        "## Failures",
        "",
        *failure_lines,
        "",
        "## Runs",
        "",
        *plate_lines,
    ]
    (ROOT / arguments.plate).write_text("\n".join(plate).rstrip() + "\n")
    print(f"calibration_log: wrote {arguments.capture} and {arguments.plate}")
    for entry in failures:
        print(f"calibration_log: failure {entry}")
    if failures:
        sys.exit(f"calibration_log: {len(failures)} failures")


if __name__ == "__main__":
    main()
