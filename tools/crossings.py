#!/usr/bin/env python3
"""Crossing runs of the short benches"""

import argparse
import datetime
import itertools
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "crossings/iglrefcal_crossings.toml"
BENCHES = ["loop", "psrr", "tc", "dac", "overdrive", "corestart", "coreloop", "trim", "powerdown"]
REFERENCES = ["tt", "slow", "fast"]
FAR = 2.0
TARGET_V = 0.9
TRIM_ENDS = (0, 63)

FIGURE_LINE = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (.*)$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")
LIMIT = re.compile(r"\((at (?:least|most)[^)]*)\)")
MISSING_BENCH = re.compile(r"there is no bench (\w+);")
PAIR = re.compile(r"^(\w+)=(\S+)$")
QUIET_LINES = ("Not a sign-off.", "note:")
OK = ("met", "measured")


class CrossingError(Exception):
    pass


def load_config(path, seen=None):
    """Corners, benches and rows of a configuration and of every file it includes."""
    path = pathlib.Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise CrossingError(f"{path} includes itself")
    seen.add(path.resolve())
    if not path.is_file():
        raise CrossingError(f"{path} is missing")
    with path.open("rb") as handle:
        data = tomllib.load(handle)
    merged = {"corners": [], "benches": [], "specs": []}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        inner = load_config(ROOT / name if not pathlib.Path(name).is_absolute() else name, seen)
        for key in merged:
            merged[key] += inner[key]
    merged["corners"] += data.get("corner", [])
    merged["benches"] += [bench["name"] for bench in data.get("bench", [])]
    merged["specs"] += data.get("spec", [])
    return merged


def own_corners(path):
    """The corners that a configuration adds itself, in its own order."""
    with pathlib.Path(path).open("rb") as handle:
        return pathlib.Path(path), tomllib.load(handle).get("corner", [])


def parse_number(text):
    try:
        return float(text)
    except ValueError:
        raise CrossingError(f"'{text}' is not a number") from None


def parse_output(text):
    """Figures, bench failures, row verdicts and missing benches from what signoff sim printed.

    A case is (bench, corner, settings), with settings such as 'ramp=1e-05' or ''.
    """
    figures, failures, rows, missing = {}, {}, [], {}
    for line in text.splitlines():
        line = line.rstrip()
        if not line or line.startswith(QUIET_LINES):
            continue
        absent = MISSING_BENCH.search(line)
        if line.startswith("SIGNOFF ERROR") and absent:
            missing[absent.group(1)] = line
            continue
        row = ROW_LINE.match(line)
        if row:
            name, status, rest = row.groups()
            limit = LIMIT.search(rest)
            rows.append({"row": name, "status": status.strip(), "verdict": verdict(status),
                         "limit": limit.group(1) if limit else "no limit", "text": rest})
            continue
        figure = FIGURE_LINE.match(line)
        if not figure:
            raise CrossingError(f"unparsed line: {line}")
        bench, corner, settings, body = figure.groups()
        case = (bench, corner, settings.strip())
        values = {}
        for item in body.split(", "):
            pair = PAIR.match(item)
            if not pair:
                values = None
                break
            values[pair.group(1)] = parse_number(pair.group(2))
        if values:
            if case in figures:
                raise CrossingError(f"{bench} at {corner} {settings.strip()} was printed twice")
            figures[case] = values
        else:
            failures[case] = body
    return figures, failures, rows, missing


def netlists_of(text):
    """What signoff said it simulated, from its closing line."""
    return sorted({match.group(1) for match in re.finditer(r"^Not a sign-off\. (.*?); runs in", text, re.MULTILINE)})


def verdict(status):
    words = status.split()
    if words[0] == "met":
        return "met"
    if words[0] in ("missed", "measured"):
        return words[0]
    return status


def moved_far(value, references, factor=FAR):
    """How far value lies outside the range of the corner values, in units of that range.

    Returns (distance in spreads or None for a zero spread, whether it moved far).
    """
    if not references:
        raise CrossingError("no corner values to compare with")
    low, high = min(references), max(references)
    spread = high - low
    outside = max(low - value, value - high, 0.0)
    if outside == 0.0:
        return 0.0, False
    if spread == 0.0:
        return None, True
    return outside / spread, outside > factor * spread


def rows_of_figures(specs):
    """Each figure BENCH.NAME with the rows that hold it, rows with samples left out."""
    held = {}
    for spec in specs:
        # Every crossing runs without mismatch, so a row over samples never prints there
        if spec.get("samples"):
            continue
        held.setdefault(spec["figure"], []).append(spec)
    return held


def run_corner(config, corner, benches, out, jobs):
    """Output of signoff sim for every bench at one corner, calling again without a bench that the configuration lacks."""
    benches, output = list(benches), ""
    while benches:
        command = ["signoff", "sim", config, *benches, "--corner", corner, "--samples", "0",
                   "-j", str(jobs), "--out", f"{out}/{corner}"]
        print(f"crossings: {' '.join(command)}", flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        output += result.stdout + result.stderr
        absent = MISSING_BENCH.search(result.stdout + result.stderr)
        if result.returncode == 2 and absent and absent.group(1) in benches:
            benches.remove(absent.group(1))
            continue
        break
    return output


def variants(specs, bench):
    """Settings such as {'vtrim': 0} at which the rows of a bench run, from their at, rows with samples left out."""
    found = []
    for spec in specs:
        if not spec["figure"].startswith(f"{bench}.") or not spec.get("at") or spec.get("samples"):
            continue
        names = sorted(spec["at"])
        choices = [value if isinstance(value, list) else [value] for value in (spec["at"][name] for name in names)]
        for combination in itertools.product(*choices):
            variant = dict(zip(names, combination))
            if variant not in found:
                found.append(variant)
    return found


def settings_text(variant):
    return " ".join(f"{name}={value:g}" if isinstance(value, (int, float)) else f"{name}={value}" for name, value in variant.items())


def read_corner(text, corner, benches, specs=()):
    """Results of one corner, with a failure for each bench, and each of its rows' at settings, that printed nothing."""
    try:
        figures, failures, rows, missing = parse_output(text)
    except CrossingError as error:
        return {}, {(bench, corner, ""): f"the output could not be read ({error})" for bench in benches}, [], {}
    for bench in benches:
        if bench in missing:
            continue
        printed = [case for case in list(figures) + list(failures) if case[:2] == (bench, corner)]
        if not printed:
            failures[(bench, corner, "")] = "signoff sim printed nothing for this bench"
            continue
        for variant in variants(specs, bench):
            if not any(settings_match({"at": variant}, case[2]) for case in printed):
                failures[(bench, corner, settings_text(variant))] = "signoff sim printed nothing at these settings"
    return figures, failures, rows, missing


def settings_match(spec, settings):
    """Whether a row's own settings (its at) are those of a case such as 'vdd=1.6 temp=85'."""
    values = dict(item.split("=", 1) for item in settings.split())
    at = spec.get("at", {})
    if set(values) != set(at):
        return False
    for key, wanted in at.items():
        choices = wanted if isinstance(wanted, list) else [wanted]
        try:
            if not any(float(values[key]) == float(choice) for choice in choices):
                return False
        except ValueError:
            if values[key] not in map(str, choices):
                return False
    return True


def describe(corner):
    passives = corner.get("res", "nominal")
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, res and cap {passives}"


def format_value(value):
    return f"{value:.5g}"


def figure_table(bench, name, figures, rows, held, stretch, results):
    """Table lines of one case, with the rows it missed and the figures that moved far."""
    missed, far = [], []
    lines = ["| Figure | Value | tt | slow | fast | Rows | Moved far |", "|---|---|---|---|---|---|---|"]
    verdicts_by_row = {row["row"]: row for row in rows}
    for case in sorted(case for case in figures if case[0] == bench and case[1] == name):
        settings = case[2]
        for figure, value in figures[case].items():
            label = f"{figure} ({settings})" if settings else figure

            # Compare with the reference corners
            references = [results[reference][0].get((bench, reference, settings), {}).get(figure) for reference in REFERENCES]
            cells = [format_value(found) if found is not None else "no value" for found in references]
            if None in references:
                moved = "no corner values"
            else:
                distance, flag = moved_far(value, references)
                moved = "no"
                if flag:
                    moved = "yes, " + ("from a zero spread" if distance is None else f"{distance:.1f} spreads outside")
                    far.append(f"{bench}.{label} at {name}: {format_value(value)} against {', '.join(cells)} at tt, slow and fast")

            # Attach the verdicts of the rows that hold the figure
            verdicts = []
            for spec in [spec for spec in held.get(f"{bench}.{figure}", []) if settings_match(spec, settings)]:
                kind = " (stretch)" if spec["name"] in stretch else ""
                row = verdicts_by_row.get(spec["name"])
                if row is None:
                    verdicts.append(f"{spec['name']}{kind}: no verdict printed")
                    missed.append(f"{spec['name']} at {name}: no verdict printed")
                    continue
                verdicts.append(f"{spec['name']}{kind}, {row['limit']}: {row['status']}")
                if row["verdict"] not in OK and not kind:
                    missed.append(f"{spec['name']} at {name}: {row['status']}, {row['text']}")
            lines.append(f"| {label} | {format_value(value)} | {' | '.join(cells)} | {'; '.join(verdicts) or 'none'} | {moved} |")
    return lines, missed, far


def tc_value(results, name, trim=None):
    """VREF at 27 C from the tc bench at one corner, at the untrimmed code or at a VTRIM code of the rows' at."""
    figures = results[name][0]
    for (bench, corner, settings), values in sorted(figures.items()):
        if bench != "tc" or corner != name:
            continue
        if (trim is None and settings == "") or (trim is not None and settings_match({"at": {"vtrim": trim}}, settings)):
            if "vref_27c_v" not in values:
                raise CrossingError(f"tc at {name}{' ' + settings if settings else ''} printed no vref_27c_v")
            return values["vref_27c_v"]
    return None


def vref_section(names, processes, results):
    """Lines of the VREF table at 27 C, with the figures that could not be read and the corners out of the trim's reach."""
    lines = ["| Corner | Process | VREF at 27 C (V) | From 0.9 V (mV) | From 0.9 V (%) | Code 0 (V) | Code 63 (V) | 0.9 V within the trim |",
             "|---|---|---|---|---|---|---|---|"]
    problems, unreached, by_process = [], [], {}
    for name in names:
        try:
            untrimmed = tc_value(results, name)
            ends = [tc_value(results, name, trim) for trim in TRIM_ENDS]
        except CrossingError as error:
            problems.append(str(error))
            lines.append(f"| {name} | {processes[name]} | unreadable | | | | | |")
            continue
        if untrimmed is None:
            lines.append(f"| {name} | {processes[name]} | no value | | | | | |")
            continue
        by_process.setdefault(processes[name], []).append(untrimmed)
        cells = [format_value(end) if end is not None else "not run" for end in ends]
        if None in ends:
            reach = "codes 0 and 63 not run"
        elif min(ends) <= TARGET_V <= max(ends):
            reach = "yes"
        else:
            reach = "no"
            unreached.append(f"{name}: VREF at 27 C is {format_value(untrimmed)} V, and codes 0 and 63 give {cells[0]} and {cells[1]} V")
        lines.append(f"| {name} | {processes[name]} | {format_value(untrimmed)} | {(untrimmed - TARGET_V) * 1e3:+.1f} "
                     f"| {(untrimmed / TARGET_V - 1) * 100:+.2f} | {cells[0]} | {cells[1]} | {reach} |")
    spans = [f"{min(values):.4f} to {max(values):.4f} V at {process}" for process, values in sorted(by_process.items())]
    return lines, spans, problems, unreached


def write_record(path, date, config, benches, crossings, results, specs, netlists=(), jobs=3, out="build/crossings"):
    """Markdown record of every case, failures included."""
    held = rows_of_figures(specs)
    stretch = {spec["name"] for spec in specs if spec.get("stretch")}
    missed, far, broken, sections = [], [], [], []

    for name in REFERENCES + [corner["name"] for corner in crossings]:
        figures, failures, rows, missing = results[name]
        for bench in benches:
            if bench in missing:
                broken.append(f"{bench} at {name}: the bench is not in the configuration")
                if name not in REFERENCES:
                    sections += [f"### {bench} at {name}", "", f"Not run, which fails this case: `{missing[bench]}`", ""]
                continue
            lost = sorted(case for case in failures if case[:2] == (bench, name))
            broken += [f"{' '.join(part for part in case if part)}: {failures[case]}" for case in lost]
            table, bench_missed, bench_far = figure_table(bench, name, figures, rows, held, stretch, results)
            for entry in bench_missed:
                if entry not in missed:
                    missed.append(entry)
            if name in REFERENCES:
                continue
            far += bench_far
            sections += [f"### {bench} at {name}", ""]
            sections += [f"Failed run{' at ' + case[2] if case[2] else ''}: `{failures[case]}`" for case in lost]
            sections += [""] if lost else []
            sections += (table + [""]) if len(table) > 2 else []

        # Rows of benches that printed no figure
        for row in rows:
            entry = f"{row['row']} at {name}: {row['status']}, {row['text']}"
            if row["verdict"] not in OK and row["row"] not in stretch and entry not in missed:
                missed.append(entry)

    # Tabulate VREF at 27 C
    names = REFERENCES + [corner["name"] for corner in crossings]
    processes = {**{name: name for name in REFERENCES}, **{corner["name"]: corner["process"] for corner in crossings}}
    vref_lines, spans, problems, unreached = vref_section(names, processes, results)
    broken += problems

    lines = [
        "# Crossing runs",
        "",
        "The short benches of iglrefcal are run here, outside CI, at the crossings of process, supply and temperature that the specification's ranges allow, "
        "and at the kit's skewed process corners sf and fs, each with both passive corners. "
        "Each row's verdict names the netlist it was judged on. "
        "Beside each figure stand the same bench's figures at tt, slow and fast, "
        f"and a figure is marked as moved far when it lies more than {FAR:g} times the spread of those three values outside their range. "
        "A bench whose rows run at more than one setting (such as VTRIM codes 0 and 63) is listed at each setting.",
        "",
        f"This file is written by tools/crossings.py (`make crossings`), last run on {date}. "
        f"Each corner is one call of `signoff sim {config} {' '.join(benches)} --corner CORNER --samples 0 -j {jobs} --out {out}/CORNER`. "
        "A bench that the configuration lacks is left out of the call and listed as a failed run.",
        "",
        *[f"{entry}, as the closing line of signoff sim puts it. A cell that it does not name there, such as a drawn iglrefcal_core, is simulated from its extracted layout." for entry in netlists],
        "",
        "## Corners",
        "",
        "| Corner | Process, supply, temperature, passives |",
        "|---|---|",
    ]
    lines += [f"| {corner['name']} | {describe(corner)} |" for corner in crossings]
    lines += ["", "## Missed rows", ""] + ([f"- {entry}" for entry in missed] or ["None."])
    lines += ["", "## Failed runs", ""] + ([f"- {entry}" for entry in broken] or ["None."])
    lines += ["", "## Figures that moved far", ""] + ([f"- {entry}" for entry in far] or ["None."])
    lines += [
        "",
        "## VREF at 27 C",
        "",
        "VCORE adds a PTAT share, the VGS difference of the subthreshold pair over a resistor ratio, "
        "to a CTAT share, the VGS of one subthreshold nfet_01v8 over R3. "
        "The CTAT share is an absolute VGS and follows the nfet_01v8 threshold, "
        "while pfet_01v8_lvt mirrors set how much of each share reaches R4, so VCORE also follows the pfet_01v8_lvt threshold. "
        "In the ss and ff corners both thresholds move the same way and the two effects largely cancel. "
        "The skewed corners move them apart (in the kit's fs corner the nfet_01v8 threshold rises by about 27 mV while the pfet_01v8_lvt threshold falls by about 155 mV), "
        "so the effects add there and the untrimmed VREF moves furthest. The absolute trim (VTRIM) must bring every corner back to 0.9 V.",
        "",
        "The table gives the tc bench's VREF at 27 C at the untrimmed code 100000 and, where the rows run them, at codes 0 and 63. "
        + (f"VREF at 27 C lies from {', from '.join(spans)}." if spans else "No corner gave VREF at 27 C."),
        "",
        *vref_lines,
        "",
        "Corners where 0.9 V lies outside the VREF of codes 0 and 63:",
        "",
        *([f"- {entry}" for entry in unreached] or ["None."]),
    ]
    lines += ["", "## Cases", ""] + sections
    pathlib.Path(path).write_text("\n".join(lines).rstrip() + "\n")
    return missed, broken, far, unreached


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--record", default="doc/records/crossings.md")
    parser.add_argument("--bench", action="append", help="these benches only (default: every short bench)")
    parser.add_argument("--corner", action="append", help="this crossing only, repeated for more (default: every corner that the configuration adds)")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--reread", action="store_true", help="write the record again from the output saved by the last run")
    arguments = parser.parse_args()

    # Read the configuration
    try:
        config_path, added = own_corners(ROOT / arguments.config)
        specs = load_config(config_path)["specs"]
    except (CrossingError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"crossings: {error}")
    unknown = sorted(set(arguments.corner or []) - {corner["name"] for corner in added})
    if unknown:
        sys.exit(f"crossings: {arguments.config} adds no corner {', '.join(unknown)}")
    crossings = [corner for corner in added if not arguments.corner or corner["name"] in arguments.corner]
    if not crossings:
        sys.exit(f"crossings: {arguments.config} adds no corner to run")
    benches = arguments.bench or BENCHES
    print(f"crossings: {len(benches)} benches at {len(crossings)} crossings and at {', '.join(REFERENCES)}", flush=True)

    # Run the reference corners, then every crossing
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    results = {}
    for corner in REFERENCES + [corner["name"] for corner in crossings]:
        saved = out / f"{corner}.out"
        if arguments.reread:
            if not saved.is_file():
                sys.exit(f"crossings: {saved} is missing, so {corner} cannot be reread")
        else:
            saved.write_text(run_corner(arguments.config, corner, benches, arguments.out, arguments.jobs))
        results[corner] = read_corner(saved.read_text(), corner, benches, specs)
        figures, failures, rows, missing = results[corner]
        print(f"crossings: {corner}: {len(figures)} runs with figures, {len(failures)} failed, "
              f"{sum(row['verdict'] not in OK for row in rows)} rows not met, {len(missing)} benches missing", flush=True)

    # Write the record
    date = datetime.date.today().isoformat()
    netlists = sorted({entry for corner in results for entry in netlists_of((out / f"{corner}.out").read_text())})
    missed, broken, far, unreached = write_record(ROOT / arguments.record, date, arguments.config, benches, crossings,
                                                  results, specs, netlists, arguments.jobs, arguments.out)
    print(f"crossings: wrote {arguments.record}")
    for title, entries in (("missed", missed), ("failed", broken), ("moved far", far), ("outside the trim", unreached)):
        for entry in entries:
            print(f"crossings: {title}: {entry}")
    if missed or broken or unreached:
        sys.exit(f"crossings: {len(missed)} rows missed, {len(broken)} runs failed and {len(unreached)} corners outside the trim")


if __name__ == "__main__":
    main()
