#!/usr/bin/env python3
"""Core VGS loop gain"""

import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import figures  # noqa: E402
import macro  # noqa: E402
from figures import MeasureError  # noqa: E402

CORE = "iglrefcal_core"
PROBED = "iglrefcal_core_probed"
DRAIN, GATE, SOURCE = "follower_gate", "vgs_node", "vss"
BROKEN = "loop_gate"

DECK = """* iglrefcal core VGS loop gain
.include {header}
.include coreloop_cells.spice

vsupply supply 0 {{vdd}}
rsupply supply vdd 10

* Macro blocks in normal mode, core broken at the gate of xm5
xcore vdd 0 vcore iptat iztc_amp iztc_dac 0 vdd loop_drive loop_gate {probed}
{periphery}
* Mid-scale code, calibration off
rcal cal 0 1k
rt5 t5 vdd 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* Rated load
cload vref 0 10p
rload vref 0 100k

* Stability probe: series voltage and shunt current injection
vprobe loop_gate loop_drive dc 0 ac 0
iprobe 0 loop_gate dc 0 ac 0

.control
save v(loop_drive) v(loop_gate) i(vprobe) v(vcore)
op
let vcore_op = v(vcore)
echo $&vcore_op > coreloop_op.txt
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1 1g
let x = v(loop_drive)
let y = v(loop_gate)
let ix = -i(vprobe)
wrdata coreloop_voltage.txt x y ix
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 1g
let x = v(loop_drive)
let y = v(loop_gate)
let ix = -i(vprobe)
let iy = ix + 1
wrdata coreloop_current.txt x y ix iy
.endc
.end
"""


def logical_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError("the netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuit(text, name):
    """The logical lines of one subcircuit, .subckt and .ends included."""
    lines, inside, body = logical_lines(text), False, []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if inside or body:
                raise MeasureError(f"the netlist holds {name} twice")
            inside = True
        if inside:
            body.append(line)
            if keyword == ".ends":
                inside = False
    if not body:
        raise MeasureError(f"the netlist holds no subcircuit {name}")
    if inside:
        raise MeasureError(f"{name} has no .ends")
    return body


def other_subcircuits(text, name):
    """Every logical line outside the named subcircuit."""
    kept, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
        if not inside:
            kept.append(line)
        elif words[0].lower() == ".ends":
            inside = False
    return kept


def net_is(node, name):
    """A net of the schematic, or one of its pieces in an extraction with wire resistance."""
    node = node.lower()
    return node == name or node.startswith(name + "__")


def mosfet_nodes(line):
    """Drain, gate, source and body of a MOSFET line, or None for any other element."""
    words = line.split()
    if words[0][0].lower() not in "xm" or len(words) < 6 or any("=" in word for word in words[1:6]):
        return None
    if "fet" not in words[5].lower():
        return None
    return words[1:5]


def break_loop(lines):
    """Move the gate of every xm5 finger onto its own port, next to the net that drove it.

    Returns the new subcircuit's lines, the driving net and how many devices were moved.
    Magic may give a finger's drain and source either way round.
    """
    head = lines[0].split()
    if len(head) < 3:
        raise MeasureError(f"{CORE} has no ports")
    body, moved, drivers = [], 0, set()
    for line in lines[1:-1]:
        nodes = mosfet_nodes(line)
        if nodes:
            drain, gate, source, _ = nodes
            forward = net_is(drain, DRAIN) and net_is(source, SOURCE)
            reverse = net_is(source, DRAIN) and net_is(drain, SOURCE)
            if net_is(gate, GATE) and (forward or reverse):
                words = line.split()
                words[2] = BROKEN
                drivers.add(gate)
                line = " ".join(words)
                moved += 1
        body.append(line)
    if not moved:
        raise MeasureError(f"{CORE} holds no device with drain {DRAIN}, gate {GATE} and source VSS")
    if len(drivers) != 1:
        raise MeasureError(f"the fingers of xm5 hang on several pieces of {GATE}: {sorted(drivers)}")
    driver = drivers.pop()
    ports = [word for word in head[2:] if "=" not in word]
    if any(port.lower() in (driver.lower(), BROKEN) for port in ports):
        raise MeasureError(f"{driver} or {BROKEN} is already a port of {CORE}")
    defaults = [word for word in head[2:] if "=" in word]
    header = " ".join([".subckt", PROBED, *ports, driver, BROKEN, *defaults])
    return [header, *body, f".ends {PROBED}"], driver, moved


def probed_netlist(text):
    """The netlist with the broken core added under its own name."""
    broken, driver, moved = break_loop(subcircuit(text, CORE))
    return "\n".join([*other_subcircuits(text, CORE), *broken, ""]), moved


def complex_rows(path, count):
    rows = figures.read_table(path, 3 * count)
    return [row[0] for row in rows], [[complex(row[3 * k + 1], row[3 * k + 2]) for k in range(count)] for row in rows]


def loop_figures(place):
    """Phase margin, crossover and DC loop gain from the two injections."""
    frequencies, voltage_run = complex_rows(place / "coreloop_voltage.txt", 3)
    current_frequencies, current_run = complex_rows(place / "coreloop_current.txt", 4)
    if len(frequencies) != len(current_frequencies):
        raise MeasureError("the two injections hold different frequencies")
    gains = figures.loop_gain(voltage_run, current_run)
    margin, crossover = figures.phase_margin(frequencies, gains)
    return margin, crossover, 20 * math.log10(abs(gains[0]))


def simulate(place, netlist):
    """Write the deck beside its netlist, run ngspice and fail on any error."""
    text, moved = probed_netlist(pathlib.Path(netlist).read_text())
    (place / "coreloop_cells.spice").write_text(text)
    print(f"coreloop: moved the gate of {moved} device(s) onto {BROKEN}", flush=True)
    header = os.environ["SIGNOFF_HEADER"]
    (place / "coreloop.sp").write_text(DECK.format(header=header, probed=PROBED, periphery=macro.PERIPHERY + macro.SELECT_MIDSCALE))
    for stale in ("coreloop_op.txt", "coreloop_voltage.txt", "coreloop_current.txt"):
        (place / stale).unlink(missing_ok=True)
    print("coreloop: running ngspice", flush=True)
    run = subprocess.run(["ngspice", "-b", "coreloop.sp"], cwd=place, capture_output=True, text=True)
    (place / "coreloop.log").write_text(run.stdout + run.stderr)
    errors = [line for line in (run.stdout + run.stderr).splitlines() if re.search(r"\berror\b|aborted", line, re.I)]
    if run.returncode or errors:
        raise MeasureError(f"ngspice failed (exit {run.returncode}): {'; '.join(errors[:3]) or 'see coreloop.log'}")


def main():
    try:
        place = pathlib.Path(os.environ.get("SIGNOFF_DIR") or "")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not os.environ.get("SIGNOFF_DIR") or not netlist or not os.environ.get("SIGNOFF_HEADER"):
            raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        simulate(place, netlist)
        margin, crossover, dc_gain = loop_figures(place)
        vcore = figures.read_number(place / "coreloop_op.txt")
    except (MeasureError, OSError) as error:
        sys.exit(f"coreloop: {error}")
    figures.report("pm_deg", margin)
    figures.report("crossover_hz", crossover)
    figures.report("t0_db", dc_gain)
    figures.report("vcore_v", vcore)


if __name__ == "__main__":
    main()
