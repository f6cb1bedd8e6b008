#!/usr/bin/env python3
"""OpenROAD flow of the SAR logic"""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "iglrefcal_sar.sdc"
DESIGN = "iglrefcal_sar"
TOOLS = ("make", "yosys", "openroad", "klayout")

# Extraction rules of each timing corner, whose Liberty comes from the config
CORNERS = {"slow": "max", "fast": "min"}

# Leakage at the fast timing corner, and at the kit's hot ff Liberty
# The fast timing corner is the kit's ff at -40 C, where the cells barely leak, while
# the macro's own fast corner runs at 85 C. The hot figure uses the kit's ff at
# 100 C, the nearest Liberty above it.
HOT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib"

POST_CTS = """# Written by flow/flow.py
set ::clock_tree_built 1
source $::env(SAR_SDC)
repair_timing_helper
detailed_placement
"""

ANTENNAS = """# Written by flow/flow.py
read_db {odb}
puts "antenna nets [check_antennas -report_file {report}]"
"""

POWER = """# Written by flow/flow.py
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
report_power -digits 6
"""

STA = """# Written by flow/flow.py
read_db {odb}
read_liberty {liberty}
set ::clock_tree_built 1
read_sdc {sdc}
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {spef}
read_spef {spef}
check_setup -verbose
report_checks -path_delay max -fields {{slew cap input_pins}} -digits 3
report_checks -path_delay min -fields {{slew cap input_pins}} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


def drc_violations(text):
    """Violations that the detailed router lists in its DRC report."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise FlowError(f"unreadable line in the DRC report: {line.strip()}")
    return count


def last_count(text, pattern, what):
    """The count of the last line that matches, where the flow prints the same message at every pass."""
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FlowError(f"no {what} in the log")
    return int(found[-1])


def antenna_violations(text):
    """Nets in violation from the antenna check of the final design."""
    return last_count(text, r"^antenna nets (\d+)$", "antenna count")


def worst_slack(text, kind):
    """The one worst slack of a kind (max for setup, min for hold) that OpenSTA reports, in ns."""
    found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"{len(found)} worst {kind} slack lines in the timing report")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"unreadable worst {kind} slack: {found[0]}") from None
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"worst {kind} slack {found[0]}: no constrained path")
    return value


def unconstrained(text):
    """Warnings of check_setup, such as unconstrained endpoints or unclocked registers."""
    return [line for line in text.splitlines() if re.match(r"Warning: There (are|is) \d+ ", line)]


def leakage_watts(text):
    """Total leakage of the one power report that OpenSTA's report_power prints, in W."""
    headers = [line.split() for line in text.splitlines() if line.split()[:1] == ["Group"]]
    if len(headers) != 1:
        raise FlowError(f"{len(headers)} power reports in the log")
    if headers[0][1:5] != ["Internal", "Switching", "Leakage", "Total"]:
        raise FlowError(f"unreadable power report header: {' '.join(headers[0])}")
    totals = [line.split() for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(totals) != 1:
        raise FlowError(f"{len(totals)} total lines in the power report")
    fields = totals[0]
    try:
        value = float(fields[3])
    except (IndexError, ValueError):
        raise FlowError(f"unreadable total line in the power report: {' '.join(fields)}") from None
    if not math.isfinite(value) or value < 0.0:
        raise FlowError(f"leakage {fields[3]} W in the power report")
    return value


def nominal_voltage(text):
    """The one nominal supply that a Liberty file states, in V."""
    found = re.findall(r"^\s*nom_voltage\s*:\s*([^;\s]+)\s*;", text, re.M)
    if len(found) != 1:
        raise FlowError(f"{len(found)} nom_voltage lines in the Liberty file")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"unreadable nom_voltage {found[0]}") from None
    if not math.isfinite(value) or value <= 0.0:
        raise FlowError(f"nom_voltage {found[0]} in the Liberty file")
    return value


def leakage_figures(report, library):
    """Leakage in nW from a power report, and in nA at the nominal supply of its Liberty file."""
    power_nw = leakage_watts(report) * 1e9
    return power_nw, power_nw / nominal_voltage(library)


def liberty(config, corner):
    """The one Liberty file that the flow config gives a corner, under PDK_ROOT."""
    found = re.findall(rf"^export {corner.upper()}_LIB_FILES = \$\(PDK_ROOT\)/(\S+)$", config, re.M)
    if len(found) != 1:
        raise FlowError(f"no single {corner.upper()}_LIB_FILES under PDK_ROOT in the flow config")
    return pathlib.Path(os.environ["PDK_ROOT"]) / found[0]


def run(command, log, environment=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = "\n".join(pathlib.Path(log).read_text(errors="replace").splitlines()[-15:])
        raise FlowError(f"{command[0]} exited with {result.returncode} (see {log}):\n{tail}")


def check_tools():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable) or not pathlib.Path(os.environ[variable]).is_dir():
            raise FlowError(f"{variable} does not name a folder")


def run_flow(work, cores):
    # Start from an empty work folder
    # Only a folder that an earlier run left behind is emptied, to avoid deleting a mistyped path.
    if work.exists() and any(work.iterdir()):
        if not (work / "post_cts.tcl").is_file():
            raise FlowError(f"{work} is not empty and holds no earlier run of this script")
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / "post_cts.tcl").write_text(POST_CTS)

    environment = dict(os.environ, IGLREFCAL_ROOT=str(ROOT))
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}", "finish"]
    print(f"flow: ORFS from synthesis to the final GDS in {work}", flush=True)
    run(command, work / "flow.log", environment)


def folders(work):
    tail = pathlib.Path("sky130hd") / DESIGN / "base"
    return work / "results" / tail, work / "reports" / tail


def timing(work, results, corner, cores):
    rc = CORNERS[corner]
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA.format(
        odb=results / "6_final.odb",
        liberty=liberty(read_file(CONFIG), corner),
        sdc=SDC,
        rules=pathlib.Path(os.environ["PDK_ROOT"]) / f"sky130A/libs.tech/openlane/rules.openrcx.sky130A.{rc}.calibre",
        spef=work / f"6_final_{corner}.spef"))
    log = work / f"sta_{corner}.log"
    print(f"flow: OpenSTA at the {corner} corner with {rc} RC", flush=True)
    run(["openroad", "-no_init", "-no_splash", "-threads", str(cores), "-exit", str(script)], log)
    text = log.read_text(errors="replace")
    if unconstrained(text):
        raise FlowError(f"check_setup at {corner}: " + "; ".join(unconstrained(text)))
    return worst_slack(text, "max"), worst_slack(text, "min")


def read_file(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def leakage(work, results, name, path):
    """Leakage of the routed design with one Liberty, in nW and in nA at its nominal supply."""
    script = work / f"power_{name}.tcl"
    script.write_text(POWER.format(odb=results / "6_final.odb", liberty=path, sdc=SDC))
    log = work / f"power_{name}.log"
    print(f"flow: leakage with {path.name}", flush=True)
    run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], log)
    library = read_file(path)
    power_nw, current_na = leakage_figures(log.read_text(errors="replace"), library)
    print(f"flow: {name}: leakage {power_nw:.4g} nW, {current_na:.4g} nA at {nominal_voltage(library):g} V "
          f"({path.name})", flush=True)
    return power_nw, current_na


def antennas(work, results):
    script = work / "antennas.tcl"
    script.write_text(ANTENNAS.format(odb=results / "6_final.odb", report=work / "antennas.rpt"))
    log = work / "antennas.log"
    print("flow: antenna check of the final design", flush=True)
    run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], log)
    return antenna_violations(log.read_text(errors="replace"))


def worst(slacks):
    """Worst setup and hold slack over the corners, from (setup, hold) for each corner."""
    if sorted(slacks) != sorted(CORNERS):
        raise FlowError(f"slacks of {sorted(slacks)}, not of {sorted(CORNERS)}")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def figures(work, cores):
    results, reports = folders(work)
    routing = drc_violations(read_file(reports / "5_route_drc.rpt"))
    logged = last_count(read_file(work / "logs/sky130hd" / DESIGN / "base/5_2_route.log"),
                        r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", "DRC count of the router")
    if logged != routing:
        raise FlowError(f"the router logs {logged} DRC violations and its report lists {routing}")
    antenna = antennas(work, results)
    print(f"flow: {routing} DRC violations after detailed routing (5_route_drc.rpt), "
          f"{antenna} nets with antenna violations in the final design (antennas.rpt)", flush=True)

    slacks = {}
    for corner in CORNERS:
        slacks[corner] = timing(work, results, corner, cores)
        print(f"flow: {corner}: setup slack {slacks[corner][0]:.4f} ns, hold slack {slacks[corner][1]:.4f} ns",
              flush=True)

    fast = leakage(work, results, "fast", liberty(read_file(CONFIG), "fast"))
    hot = leakage(work, results, "hot", pathlib.Path(os.environ["PDK_ROOT"]) / HOT_LIBERTY)
    return (routing + antenna, *worst(slacks), *fast, *hot)


def measure(work, cores=2, reports_only=False):
    """Run the flow unless only its reports are read, and return its figures in the order of report."""
    start = time.monotonic()
    check_tools()
    if not reports_only:
        run_flow(work, cores)
    result = figures(work, cores)
    print(f"flow: {time.monotonic() - start:.0f} s in all", flush=True)
    return result


def report(violations, setup, hold, leakage_nw, leakage_na, leakage_hot_nw, leakage_hot_na):
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"leakage_nw = {leakage_nw:.5g}")
    print(f"leakage_na = {leakage_na:.5g}")
    print(f"leakage_hot_nw = {leakage_hot_nw:.5g}")
    print(f"leakage_hot_na = {leakage_hot_na:.5g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "flow" / DESIGN)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--reports-only", action="store_true", help="read the reports of the last run again")
    arguments = parser.parse_args()
    try:
        result = measure(arguments.work.resolve(), arguments.cores, arguments.reports_only)
    except (FlowError, OSError) as error:
        sys.exit(f"flow: {error}")
    report(*result)


if __name__ == "__main__":
    main()
