#!/usr/bin/env python3
"""Behavioural model against the transistors"""

import collections
import concurrent.futures
import math
import os
import pathlib
import random
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import macro  # noqa: E402
import modelfit  # noqa: E402
from figures import MeasureError, report  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "iglrefcal.va"
ANALOG = ROOT / "netlist" / "iglrefcal_analog.spice"

# Block runs. The fits see neither the compared sweep (-40 to 85 C in 5 C steps) nor the
# compared codes (DAC codes 8, 24, 32, 40 and 56, select codes 0 and 63).
REFERENCE_TEMP = 27.0
FIT_TEMPS = (-40.0, -10.0, 20.0, 50.0, 85.0)
SWEEP = (-40, 85, 5)
CODES = (0, 16, 48, 63)
DIVIDER_CODES = (16, 48)
MIDSCALE = 32

# Comparisons of the whole macro outside the fit
CHECK_CODES = (8, 24, 40, 56)
CHECK_SELECTS = (0, 63)
CHECK_TEMPS = (-40.0, -15.0, 10.0, 27.0, 35.0, 60.0, 85.0)

# Offsets about the model's decision at the first trial
DECISION_SPAN = 2e-3
DECISION_STEP = 0.01e-3

# Offset draws. The untrimmed offset of the mismatch record (100 samples a corner, seed 300,
# extracted core) has a standard deviation of 0.58 mV.
DRAWS = 10000
OFFSET_SIGMA = 0.58e-3
DRAW_SEED = 1

# Mismatch run of the core and the divider
MISMATCH_SAMPLES = 100
MISMATCH_SEED = 1
# Transistor runs at once: the five independent block runs, then the DAC, divider and two mismatch halves
RUNS_AT_ONCE = 5

# DR1 sweep of the input offset
DR1_STEP = 0.05e-3
DR1_HALF_WIDTH = 80
DR1_CODES = (30, 34)

# Temperatures after a calibration at 27 C
DRIFT_SWEEP = (-40, 85, 12.5)

# One-point trim at 27 C. Core and ratio errors come from their own generator, so that the
# offset draws stay those of the calibration figures.
TARGET = 0.9
TRIM_SEED = 2

LOAD = """* Rated load
cload vref 0 10p
rload vref 0 100k
"""

SUPPLY = """vsupply supply 0 {vdd}
rsupply supply vdd 10
"""

TOP = """xdut vdd 0 vref cal t5 t4 t3 t2 t1 t0 cmp vs5 vs4 vs3 vs2 vs1 vs0 0 iglrefcal_analog
ccmp cmp 0 2f
"""

BLOCKS = "xcore vdd 0 vcore iptat iztc_amp iztc_dac 0 vdd iglrefcal_core\n" + macro.PERIPHERY + macro.SELECT_MIDSCALE

MIDSCALE_PINS = """rt5 t5 vdd 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
"""


def code_pins():
    """Trim pins set by the parameters b5 to b0."""
    lines = [".param " + " ".join(f"b{bit}=0" for bit in reversed(range(modelfit.BITS)))]
    for bit in reversed(range(modelfit.BITS)):
        lines += [f"vt{bit} code{bit} 0 {{vdd*b{bit}}}", f"rt{bit} code{bit} t{bit} 1k"]
    return "\n".join(lines) + "\n"


def set_code(code):
    return [f"alterparam b{bit} = {code >> bit & 1}" for bit in reversed(range(modelfit.BITS))]


def select_bits(code):
    return " ".join(f"s{bit}={code >> bit & 1}" for bit in reversed(range(modelfit.BITS)))


def select_pins():
    """Select lines vs5 to vs0 of the analog top, set by the parameters s5 to s0, mid-scale first."""
    lines = [".param " + select_bits(MIDSCALE)]
    for bit in reversed(range(modelfit.BITS)):
        lines += [f"vselect{bit} select{bit} 0 {{vdd*s{bit}}}", f"rselect{bit} select{bit} vs{bit} 1k"]
    return "\n".join(lines) + "\n"


def select_sources():
    """Select lines of the divider alone and their complements, set by s5 to s0, mid-scale first."""
    lines = [".param " + select_bits(MIDSCALE)]
    for bit in reversed(range(modelfit.BITS)):
        lines += [f"vvs{bit} vs{bit} 0 {{vdd*s{bit}}}", f"vvsb{bit} vsb{bit} 0 {{vdd*(1-s{bit})}}"]
    return "\n".join(lines) + "\n"


def set_select(code):
    return [f"alterparam s{bit} = {code >> bit & 1}" for bit in reversed(range(modelfit.BITS))]


def nominal_ratio(select):
    """VREF over FB of the drawn divider: 500 equal segments, 230 + (63 - select) of them below the tap."""
    return 500 / (293 - select)


def temperature_points(temps, tag, vectors):
    """One operating point a temperature, each written to its own raw file."""
    control = []
    for index, temp in enumerate(temps):
        control += [f"dc temp {temp:g} {temp:g} 1", f"write {tag}_{index}.raw {' '.join(vectors)}"]
    return control


def includes(place):
    return f".include {place.header}\n.include {place.netlist}\n"


class Place:
    """The run folder and the corner that signoff gives."""

    def __init__(self, environment):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
                   if not environment.get(name)]
        if missing:
            raise MeasureError(f"{', '.join(missing)} must be set")
        self.folder = pathlib.Path(environment["SIGNOFF_DIR"])
        self.header = pathlib.Path(environment["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(environment["SIGNOFF_NETLIST"])
        try:
            self.temp = float(environment["SIGNOFF_TEMP"])
            self.vdd = float(environment["SIGNOFF_VDD"])
        except ValueError:
            raise MeasureError("SIGNOFF_TEMP and SIGNOFF_VDD must be numbers") from None
        self.corner = environment.get("SIGNOFF_CORNER", "")
        self.temps = sorted({*FIT_TEMPS, self.temp})


# ngspice goes on after most of these, and a write with too many vectors says so without an error
FAILURES = re.compile(r"\berror\b|aborted|too many args|no such vector|not available|can't find|singular|"
                      r"Transient op started", re.I)


def progress(text):
    print(f"model: {text}", flush=True)


def ngspice(place, name, text):
    """Write a deck into the run folder, run it and fail on any error."""
    deck = place.folder / f"{name}.sp"
    deck.write_text(text)
    for stale in place.folder.glob(f"{name}*.raw"):
        stale.unlink()
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=place.folder, capture_output=True, text=True)
    output = run.stdout + run.stderr
    (place.folder / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if FAILURES.search(line)]
    if run.returncode or errors:
        raise MeasureError(f"ngspice failed on {deck.name} (exit {run.returncode}): {'; '.join(errors[:3]) or 'see ' + name + '.log'}")
    spent = os.times()
    progress(f"{name} done, {spent.children_user + spent.children_system:.1f} s of ngspice CPU so far")


def raw(place, name, keep=True):
    path = place.folder / f"{name}.raw"
    vectors = modelfit.read_raw(path)
    if not keep:
        path.unlink()
    return vectors


def compile_model(place):
    target = place.folder / "iglrefcal.osdi"
    target.unlink(missing_ok=True)
    try:
        run = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError("openvaf is not installed") from None
    (place.folder / "openvaf.log").write_text(run.stdout + run.stderr)
    if run.returncode or not target.is_file():
        raise MeasureError(f"openvaf failed on {SOURCE.name} (exit {run.returncode}), see openvaf.log")
    return target


# Block runs on the transistors

def core_run(place):
    """VCORE at the fit temperatures, with the buffer in calibration so that it loads the core but closes no loop."""
    deck = f"""* iglrefcal core over temperature
{includes(place)}.include {ANALOG}

{SUPPLY}
* Macro in calibration at mid-scale
{TOP}{macro.SELECT_MIDSCALE}rcal cal vdd 1k
{MIDSCALE_PINS}
{LOAD}
.control
set filetype=ascii
save v(xdut.vcore)
{chr(10).join(temperature_points(FIT_TEMPS, "core", ["v(xdut.vcore)"]))}
.endc
.end
"""
    ngspice(place, "core", deck)
    vcore = [modelfit.vector(raw(place, f"core_{index}"), "v(xdut.vcore)", f"core_{index}.raw")[0]
             for index in range(len(FIT_TEMPS))]
    if min(vcore) < 0.3:
        raise MeasureError(f"VCORE falls to {min(vcore):.3g} V, so the core did not start")
    return list(FIT_TEMPS), vcore


CODE_VECTORS = ["v(xdut.fb)", "v(xdut.vcore)", "v(vref)", "v(xdut.iptat)", "v(xdut.iztc_amp)", "v(xdut.iztc_dac)",
                "v(xdut.dacp)", "v(xdut.dacn)"]


def codes_run(place):
    """Closed loop at the fit codes, at the fit temperatures and at the corner."""
    control = []
    for code in CODES:
        control += set_code(code) + ["reset"] + temperature_points(place.temps, f"codes_{code}", CODE_VECTORS)
    deck = f"""* iglrefcal closed loop over codes
{includes(place)}.include {ANALOG}

{SUPPLY}
* Closed loop, half-size source in its held position
{TOP}{macro.SELECT_MIDSCALE}rcal cal 0 1k
{code_pins()}
{LOAD}
.control
set filetype=ascii
save {' '.join(CODE_VECTORS)}
{chr(10).join(control)}
.endc
.end
"""
    ngspice(place, "codes", deck)
    table = {}
    for code in CODES:
        for index, temp in enumerate(place.temps):
            vectors = raw(place, f"codes_{code}_{index}")
            table[code, temp] = {name: modelfit.vector(vectors, name, f"codes_{code}_{index}.raw")[0] for name in CODE_VECTORS}
    return table


def bias_levels(codes, temp):
    """Closed-loop levels midway between codes 16 and 48, which stand for mid-scale in the other block runs."""
    low, high = codes[16, temp], codes[48, temp]
    return {name: (low[name] + high[name]) / 2 for name in low}


def dac_run(place, levels):
    """Currents that the DAC draws from DACP, with the first-stage drains held at their closed-loop levels."""
    cases = [("bottom", 0, 0), ("top", modelfit.UNITS, 0), ("search", 0, 1)]
    control = []
    for name, code, cal in cases:
        control += set_code(code) + [f"alterparam cal = {cal}", "reset", "op", f"write dac_{name}.raw i(vdacp)"]
    complements = "\n".join(f"vtb{bit} tb{bit} 0 {{vdd*(1-b{bit})}}" for bit in reversed(range(modelfit.BITS)))
    deck = f"""* iglrefcal trim DAC currents
{includes(place)}
{SUPPLY}
.param cal=0
xcore vdd 0 vcore iptat iztc_amp iztc_dac 0 vdd iglrefcal_core
xdac vdd 0 iztc_dac cal cal_b t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 dacp dacn iglrefcal_dac

* Amplifier ports held at their closed-loop levels
viptat iptat 0 {levels['v(xdut.iptat)']:.6f}
viztc_amp iztc_amp 0 {levels['v(xdut.iztc_amp)']:.6f}
vdacp dacp 0 {levels['v(xdut.dacp)']:.6f}
vdacn dacn 0 {levels['v(xdut.dacn)']:.6f}

* Mode and code
vcal calsource 0 {{vdd*cal}}
rcal calsource cal 1k
vcal_b cal_bsource 0 {{vdd*(1-cal)}}
rcal_b cal_bsource cal_b 1k
{code_pins()}{complements}

.control
set filetype=ascii
save i(vdacp)
{chr(10).join(control)}
.endc
.end
"""
    ngspice(place, "dac", deck)
    drawn = {}
    for name, _, _ in cases:
        drawn[name] = -modelfit.vector(raw(place, f"dac_{name}"), "i(vdacp)", f"dac_{name}.raw")[0]
    return modelfit.unit_currents(drawn["bottom"], drawn["top"], drawn["bottom"], drawn["search"])


def gain_run(place):
    """Trip point of the readout inverter, calibration-state gain and the servo's current at each temperature."""
    control = []
    for index, temp in enumerate(place.temps):
        control += ["alterparam calstate = 0", "reset", f"option temp = {temp:g}", "ac lin 1 1 1",
                    f"write gain_normal_{index}.raw v(fb) v(vcore)",
                    "alterparam calstate = 1", "reset", f"option temp = {temp:g}", "op",
                    f"write gain_servo_{index}.raw v(trip) v(cmpin) v(servo)",
                    "ac lin 1 1 1", f"write gain_cal_{index}.raw v(cmpin)"]
    deck = f"""* iglrefcal calibration-state gain
{includes(place)}
.param calstate=0

{SUPPLY}
* Blocks as in the analog top
{BLOCKS}
* Mode and mid-scale code
vcal calsource 0 {{vdd*calstate}}
rcal calsource cal 1k
{MIDSCALE_PINS}
{LOAD}
* Differential current into DACP and out of DACN
iinject dacn dacp dc 0 ac 1

* Inverter with its input on its output, which sits at its trip point
xtrip trip 0 0 vdd vdd trip sky130_fd_sc_hd__inv_1

* DC servo that holds CMPIN at the trip point in calibration
* Its integrator crosses over near 10 uHz, so the comparator is open loop at 1 Hz.
gerror 0 servo cmpin trip 1u
cservo servo 0 1
rservo servo 0 1e9
ginject dacn dacp servo 0 {{calstate*1u}}
.nodeset v(trip)={{vdd/2}} v(cmpin)={{vdd/2}} v(servo)=0

.control
set filetype=ascii
save v(fb) v(vcore) v(cmpin) v(trip) v(servo)
{chr(10).join(control)}
.endc
.end
"""
    ngspice(place, "gain", deck)
    results = {}
    for index, temp in enumerate(place.temps):
        normal = raw(place, f"gain_normal_{index}")
        shift = modelfit.vector(normal, "v(fb)")[0] - modelfit.vector(normal, "v(vcore)")[0]
        servo = raw(place, f"gain_servo_{index}")
        trip = modelfit.vector(servo, "v(trip)")[0]
        gap = modelfit.vector(servo, "v(cmpin)")[0] - trip
        if abs(gap) > 1e-3:
            raise MeasureError(f"CMPIN sits {gap * 1e3:.3g} mV from the trip point at {temp:g} C, so the servo did not hold it")
        out_shift = modelfit.vector(raw(place, f"gain_cal_{index}"), "v(cmpin)")[0]
        results[temp] = {
            "trip": trip,
            "gain": modelfit.calibration_gain(out_shift.real, shift.real),
            "referral": shift.real,
            "servo": modelfit.vector(servo, "v(servo)")[0] * 1e-6,
        }
    return results


def divider_run(place, fb_level):
    """FB over OUT of the divider alone at the fit's select codes, driven so that FB sits near its closed-loop level."""
    control = []
    for select in DIVIDER_CODES:
        control += set_select(select) + [f"alterparam drive = {fb_level * nominal_ratio(select):.6f}", "reset"]
        control += temperature_points(FIT_TEMPS, f"divider_{select}", ["v(out)", "v(fb)"])
    deck = f"""* iglrefcal divider ratio over temperature
{includes(place)}
.param drive=0.9
vout out 0 {{drive}}
xdivider out fb 0 vs5 vs4 vs3 vs2 vs1 vs0 vsb5 vsb4 vsb3 vsb2 vsb1 vsb0 iglrefcal_divider
{select_sources()}
.control
set filetype=ascii
save v(out) v(fb)
{chr(10).join(control)}
.endc
.end
"""
    ngspice(place, "divider", deck)
    attenuations = {}
    for select in DIVIDER_CODES:
        for index, temp in enumerate(FIT_TEMPS):
            vectors = raw(place, f"divider_{select}_{index}")
            out, fb = modelfit.vector(vectors, "v(out)")[0], modelfit.vector(vectors, "v(fb)")[0]
            if not 0 < fb < out:
                raise MeasureError(f"FB of the divider reads {fb:.4g} V for {out:.4g} V at select {select}, {temp:g} C")
            attenuations[select, temp] = fb / out
    return attenuations


def mismatch_header(text):
    """The corner's header with mismatch on and its fixed seed removed, so that setseed picks each sample."""
    switch = [line for line in text.splitlines() if re.fullmatch(r"\.param MC_MM_SWITCH=[01]", line.strip())]
    seeds = [line for line in text.splitlines() if re.match(r"\.option seed=", line.strip())]
    if len(switch) != 1 or len(seeds) != 1:
        raise MeasureError("the corner's header has no single MC_MM_SWITCH and seed line to set")
    kept = [line for line in text.splitlines() if line not in seeds]
    return "\n".join(".param MC_MM_SWITCH=1" if line in switch else line for line in kept) + "\n"


def mismatch_run(place, levels, first, count):
    """VCORE and the divider ratio over the seeded mismatch samples first to first + count - 1, the core's ports
    held at their closed-loop levels."""
    name = f"mismatch_{first}"
    deck = f"""* iglrefcal core and divider mismatch, samples {first} to {first + count - 1}
.include mismatch_header.spice
.include {place.netlist}

{SUPPLY}
xcore vdd 0 vcore iptat iztc_amp iztc_dac 0 vdd iglrefcal_core
viptat iptat 0 {levels['v(xdut.iptat)']:.6f}
viztc_amp iztc_amp 0 {levels['v(xdut.iztc_amp)']:.6f}
viztc_dac iztc_dac 0 {levels['v(xdut.iztc_dac)']:.6f}

* Divider alone at mid-scale, driven at the closed-loop VREF
vout out 0 {levels['v(vref)']:.6f}
xdivider out fb 0 vs5 vs4 vs3 vs2 vs1 vs0 vsb5 vsb4 vsb3 vsb2 vsb1 vsb0 iglrefcal_divider
{select_sources()}
.control
set filetype=ascii
setplot const
let samples = vector({count})
let vcores = vector({count})
let fbs = vector({count})
let outs = vector({count})
let index = 0
* Each sample parses the deck again under its own seed
while index < {count}
  let seed = const.index + {MISMATCH_SEED + first}
  setseed $&seed
  mc_source
  op
  let const.samples[const.index] = const.seed
  let const.vcores[const.index] = v(vcore)
  let const.fbs[const.index] = v(fb)
  let const.outs[const.index] = v(out)
  destroy all
  setplot const
  let index = index + 1
end
setplot new
let sample = const.samples
let vcore = const.vcores
let fb = const.fbs
let out = const.outs
setscale sample
write {name}.raw vcore fb out
.endc
.end
"""
    ngspice(place, name, deck)
    vectors = raw(place, name)
    vcore, fb, out = (modelfit.vector(vectors, vector) for vector in ("vcore", "fb", "out"))
    if len(vcore) != count or min(vcore) < 0.3:
        raise MeasureError(f"the mismatch run from sample {first} lost samples or a core did not start")
    return vcore, [a / b for a, b in zip(out, fb)]


def mismatch_runs(place, levels, pool):
    """Every mismatch sample, in halves run side by side."""
    (place.folder / "mismatch_header.spice").write_text(mismatch_header(place.header.read_text()))
    half = MISMATCH_SAMPLES // 2
    parts = [pool.submit(mismatch_run, place, levels, first, count)
             for first, count in ((0, half), (half, MISMATCH_SAMPLES - half))]
    vcore, ratio = [], []
    for part in parts:
        part_vcore, part_ratio = part.result()
        vcore += part_vcore
        ratio += part_ratio
    return vcore, ratio


def transistor_run(place):
    deck = f"""* iglrefcal VREF over temperature
{includes(place)}.include {ANALOG}

{SUPPLY}
* Closed loop at mid-scale
{TOP}{macro.SELECT_MIDSCALE}rcal cal 0 1k
{MIDSCALE_PINS}
{LOAD}
.control
set filetype=ascii
save v(vref)
dc temp {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}
write transistors.raw v(vref)
.endc
.end
"""
    ngspice(place, "transistors", deck)
    vectors = raw(place, "transistors")
    return modelfit.vector(vectors, "temp-sweep"), modelfit.vector(vectors, "v(vref)")


# DAC codes at mid-scale select, then select codes at mid-scale DAC code
CHECKS = [(code, MIDSCALE) for code in CHECK_CODES] + [(MIDSCALE, select) for select in CHECK_SELECTS]


def check_run(place):
    """VREF of the macro in closed loop at the compared codes, at the check temperatures."""
    control = []
    for code, select in CHECKS:
        control += set_code(code) + set_select(select) + ["reset"]
        control += temperature_points(CHECK_TEMPS, f"check_{code}_{select}", ["v(vref)"])
    deck = f"""* iglrefcal VREF at other codes
{includes(place)}.include {ANALOG}

{SUPPLY}
* Closed loop, half-size source in its held position
{TOP}rcal cal 0 1k
{code_pins()}{select_pins()}
{LOAD}
.control
set filetype=ascii
save v(vref)
{chr(10).join(control)}
.endc
.end
"""
    ngspice(place, "check", deck)
    return {(code, select): [modelfit.vector(raw(place, f"check_{code}_{select}_{index}"), "v(vref)")[0]
                             for index in range(len(CHECK_TEMPS))] for code, select in CHECKS}


# Parameters

def fit(place, core, codes, dac, gain, divider):
    temps, vcore = core
    dt = [temp - REFERENCE_TEMP for temp in temps]
    unit, half = dac
    parameters = {"tref": REFERENCE_TEMP + 273.15, "half": half}
    for power, value in enumerate(modelfit.polynomial_fit(dt, vcore, 3)):
        parameters[f"vcore{power}"] = value

    # Divider line through the select codes at each fit temperature
    ratios, segments = {}, {}
    for temp in FIT_TEMPS:
        attenuations = [divider[select, temp] for select in DIVIDER_CODES]
        ratios[temp], segments[temp] = modelfit.divider_line(list(DIVIDER_CODES), attenuations, MIDSCALE)

    # Step and systematic offset at each temperature of the code runs
    steps, offsets = {}, {}
    for temp in place.temps:
        shifts = [codes[code, temp]["v(xdut.fb)"] - codes[code, temp]["v(xdut.vcore)"] for code in CODES]
        steps[temp], offsets[temp] = modelfit.dac_fit(list(CODES), shifts, half)

    # Quadratics over the fit temperatures alone
    dt = [temp - REFERENCE_TEMP for temp in FIT_TEMPS]
    for name, values in (("ratio", ratios), ("segment", segments), ("vos", offsets), ("step", steps),
                         ("trip", {t: gain[t]["trip"] for t in gain}), ("gain", {t: gain[t]["gain"] for t in gain})):
        for power, value in enumerate(modelfit.polynomial_fit(dt, [values[temp] for temp in FIT_TEMPS], 2)):
            parameters[f"{name}{power}"] = value
    return parameters, steps, offsets


def at(parameters, name, temp):
    count = sum(1 for key in parameters if re.fullmatch(name + r"\d", key))
    return modelfit.polynomial([parameters[f"{name}{power}"] for power in range(count)], temp - REFERENCE_TEMP)


# Model runs

def model_card(parameters):
    words = [f"{name}={value:.10g}" for name, value in parameters.items()]
    lines = [".model iglrefcal_fit iglrefcal"] + ["+ " + " ".join(words[start:start + 6]) for start in range(0, len(words), 6)]
    return "\n".join(lines) + "\n"


def read_card(path):
    """Parameters of a model card that model_card wrote."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ".model iglrefcal_fit iglrefcal":
        raise MeasureError(f"{path} does not start with the model line of iglrefcal_fit")
    parameters = {}
    for line in lines[1:]:
        if not line.startswith("+ "):
            raise MeasureError(f"{path}: '{line[:60]}' is not a continuation line")
        for word in line[2:].split():
            name, equals, value = word.partition("=")
            try:
                number = float(value)
            except ValueError:
                number = math.nan
            if not equals or not re.fullmatch(r"[a-z]+\d?", name) or not math.isfinite(number):
                raise MeasureError(f"{path}: '{word[:60]}' is not a parameter")
            parameters[name] = number
    missing = [name for name in ("tref", "vcore0", "ratio0", "segment0", "vos0", "step0", "half", "trip0", "gain0")
               if name not in parameters]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return parameters


def model_head(title, osdi, parameters, temp, vdd):
    return f"""* iglrefcal model {title}
.options klu
.control
set num_threads=1
pre_osdi {osdi}
.endc
{model_card(parameters)}.temp {temp:g}
vdd vdd 0 {vdd:g}
"""


def code_buses(vdd):
    """Every code as six fixed pins, code{code}_{bit}, that the instances pick from for the DAC and the select."""
    lines = []
    for code in range(modelfit.UNITS + 1):
        lines += [f"vcode{code}_{bit} code{code}_{bit} 0 {vdd if code >> bit & 1 else 0:g}" for bit in range(modelfit.BITS)]
    return "\n".join(lines) + "\n"


def instance(index, code, offset, select=MIDSCALE, core_offset=0.0, ratio_error=0.0):
    pins = " ".join(f"code{code}_{bit}" for bit in reversed(range(modelfit.BITS)))
    selects = " ".join(f"code{select}_{bit}" for bit in reversed(range(modelfit.BITS)))
    line = (f"n{index} vdd 0 cal {pins} {selects} vref{index} cmpin{index} cmp{index} vcore{index} fb{index} "
            f"iglrefcal_fit offset={offset:.9g}")
    if core_offset or ratio_error:
        line += f" core_offset={core_offset:.9g} ratio_error={ratio_error:.9g}"
    return line


def model_vref(place, osdi, parameters):
    deck = model_head("VREF over temperature", osdi, parameters, REFERENCE_TEMP, place.vdd) + f"""vcal cal 0 0
{code_buses(place.vdd)}{instance(0, MIDSCALE, 0.0)}

.control
set filetype=ascii
dc temp {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}
write model_vref.raw v(vref0)
.endc
.end
"""
    ngspice(place, "model_vref", deck)
    vectors = raw(place, "model_vref")
    return modelfit.vector(vectors, "temp-sweep"), modelfit.vector(vectors, "v(vref0)")


def model_check(place, osdi, parameters):
    """The model's VREF at the compared codes, at the check temperatures."""
    body = "".join(instance(index, code, 0.0, select) + "\n" for index, (code, select) in enumerate(CHECKS))
    names = [f"v(vref{index})" for index in range(len(CHECKS))]
    deck = model_head("VREF at other codes", osdi, parameters, REFERENCE_TEMP, place.vdd) + f"""vcal cal 0 0
{code_buses(place.vdd)}{body}
.control
set filetype=ascii
{chr(10).join(temperature_points(CHECK_TEMPS, "model_check", names))}
.endc
.end
"""
    ngspice(place, "model_check", deck)
    points = [raw(place, f"model_check_{index}") for index in range(len(CHECK_TEMPS))]
    return {check: [modelfit.vector(vectors, name)[0] for vectors in points] for check, name in zip(CHECKS, names)}


def compare_checks(model_values, transistor_values):
    """Largest difference of the DAC codes and of the select codes, each over the check temperatures."""
    largest = {"dac": 0.0, "select": 0.0}
    for code, select in CHECKS:
        group = "dac" if select == MIDSCALE else "select"
        difference = modelfit.largest_difference(CHECK_TEMPS, model_values[code, select], CHECK_TEMPS,
                                                 transistor_values[code, select])
        largest[group] = max(largest[group], difference)
        for temp, a, b in zip(CHECK_TEMPS, model_values[code, select], transistor_values[code, select]):
            progress(f"VREF at code {code}, select {select}, {temp:6.1f} C: model {a:.6f} V, transistors {b:.6f} V, "
                     f"{(a - b) * 1e3:+.3f} mV")
    return largest["dac"], largest["select"]


def search(place, osdi, parameters, offsets, temp, tag):
    """The SAR's own search on the model's comparator, one operating point a bit for every instance."""
    codes = [0] * len(offsets)
    for bit in reversed(range(modelfit.BITS)):
        trials = [modelfit.sar_trial(code, bit) for code in codes]
        body = "".join(instance(index, trial, offset) + "\n" for index, (trial, offset) in enumerate(zip(trials, offsets)))
        names = [f"v(cmp{index})" for index in range(len(offsets))]
        deck = model_head(f"search, bit {bit}", osdi, parameters, temp, place.vdd) + f"""vcal cal 0 {place.vdd:g}
{code_buses(place.vdd)}{body}
* Every vector is written, because a long save list costs ngspice more than the whole analysis
.control
set filetype=ascii
op
write {tag}_bit{bit}.raw
.endc
.end
"""
        ngspice(place, f"{tag}_bit{bit}", deck)
        # Each batch file holds every node of every instance, 6 to 30 MB, so it goes once read
        vectors = raw(place, f"{tag}_bit{bit}", keep=False)
        codes = [modelfit.sar_keep(trial, bit, modelfit.logic_high(modelfit.vector(vectors, name)[0], place.vdd))
                 for trial, name in zip(trials, names)]
    return codes


Unit = collections.namedtuple("Unit", "code offset select core_offset ratio_error", defaults=(MIDSCALE, 0.0, 0.0))


def closed_loop(place, osdi, parameters, units, temp, tag, sweep=None):
    """VCORE, FB and VREF of every instance with CAL low, at one temperature or over a sweep."""
    body = "".join(instance(index, *unit) + "\n" for index, unit in enumerate(units))
    analysis = f"dc temp {sweep[0]:g} {sweep[1]:g} {sweep[2]:g}" if sweep else "op"
    deck = model_head("held codes", osdi, parameters, temp, place.vdd) + f"""vcal cal 0 0
{code_buses(place.vdd)}{body}
.control
set filetype=ascii
{analysis}
write {tag}.raw
.endc
.end
"""
    ngspice(place, tag, deck)
    vectors = raw(place, tag, keep=False)
    return [{node: modelfit.vector(vectors, f"v({node}{index})") for node in ("vcore", "fb", "vref")}
            for index in range(len(units))]


def held(place, osdi, parameters, offsets, codes, temp, tag, sweep=None):
    """Residual VCORE - FB of every instance at its code, CAL low, at one temperature or over a sweep."""
    levels = closed_loop(place, osdi, parameters, [Unit(code, offset) for code, offset in zip(codes, offsets)],
                         temp, tag, sweep)
    return [[a - b for a, b in zip(level["vcore"], level["fb"])] for level in levels]


def calibrate(place, osdi, parameters, vos):
    """Offset draws and the DR1 sweep of the input offset, searched and held at the corner."""
    generator = random.Random(DRAW_SEED)
    draws = [generator.gauss(0.0, OFFSET_SIGMA) for _ in range(DRAWS)]
    sweep = [step * DR1_STEP for step in range(-DR1_HALF_WIDTH, DR1_HALF_WIDTH + 1)]
    offsets = draws + [total - vos for total in sweep]
    found = search(place, osdi, parameters, offsets, place.temp, "search")
    residuals = [values[0] for values in held(place, osdi, parameters, offsets, found, place.temp, "held")]

    # Log the sweep
    lines = ["offset_mv,code,residual_mv"]
    for total, code, value in zip(sweep, found[DRAWS:], residuals[DRAWS:]):
        lines.append(f"{total * 1e3:.3f},{code},{value * 1e3:.4f}")
        if DR1_CODES[0] <= code <= DR1_CODES[1]:
            progress(f"DR1 input offset {total * 1e3:+.2f} mV: code {code}, residual {value * 1e3:+.4f} mV")
    (place.folder / "model_dr1.csv").write_text("\n".join(lines) + "\n")
    return draws, found[:DRAWS], residuals[:DRAWS], found[DRAWS:], residuals[DRAWS:]


def decision(place, osdi, parameters):
    """Offset at which the model's comparator trips on the first trial, mid-scale with CAL high."""
    count = round(DECISION_SPAN / DECISION_STEP)
    offsets = [step * DECISION_STEP for step in range(-count, count + 1)]
    trial = modelfit.sar_trial(0, modelfit.BITS - 1)
    body = "".join(instance(index, trial, offset) + "\n" for index, offset in enumerate(offsets))
    deck = model_head("decision point", osdi, parameters, place.temp, place.vdd) + f"""vcal cal 0 {place.vdd:g}
{code_buses(place.vdd)}{body}
.control
set filetype=ascii
op
write decision.raw
.endc
.end
"""
    ngspice(place, "decision", deck)
    vectors = raw(place, "decision", keep=False)
    trip = at(parameters, "trip", place.temp)
    above = [modelfit.vector(vectors, f"v(cmpin{index})")[0] - trip for index in range(len(offsets))]
    return modelfit.crossing(offsets, above)


def select_ratios(place, osdi, parameters, temp):
    """The model's VREF over FB at every select code, without mismatch."""
    count = modelfit.UNITS + 1
    body = "".join(instance(select, MIDSCALE, 0.0, select) + "\n" for select in range(count))
    deck = model_head("VREF against the select code", osdi, parameters, temp, place.vdd) + f"""vcal cal 0 0
{code_buses(place.vdd)}{body}
.control
set filetype=ascii
op
write select.raw
.endc
.end
"""
    ngspice(place, "select", deck)
    vectors = raw(place, "select")
    ratios = [modelfit.vector(vectors, f"v(vref{select})")[0] / modelfit.vector(vectors, f"v(fb{select})")[0]
              for select in range(count)]
    if any(later <= earlier for earlier, later in zip(ratios, ratios[1:])):
        raise MeasureError("the model's VREF does not rise with every select code")
    return ratios


def trim(place, osdi, parameters, draws, found, core_sigma, ratio_sigma):
    """Calibration and one-point trim at 27 C of every draw, then VREF and the residual held over temperature.

    Returns the residuals at 27 C and over the sweep, their changes from 27 C, VREF at 27 C and over
    the sweep after the trim, and the chosen select codes.
    """
    generator = random.Random(TRIM_SEED)
    core_offsets = [generator.gauss(0.0, core_sigma) for _ in draws]
    ratio_errors = [generator.gauss(0.0, ratio_sigma) for _ in draws]
    if place.temp != REFERENCE_TEMP:
        found = search(place, osdi, parameters, draws, REFERENCE_TEMP, "search27")

    # Untrimmed VREF at 27 C, and the select code nearest the target from the model's own ratios
    untrimmed = closed_loop(place, osdi, parameters,
                            [Unit(*unit) for unit in zip(found, draws, [MIDSCALE] * len(draws), core_offsets, ratio_errors)],
                            REFERENCE_TEMP, "untrimmed")
    ratios = select_ratios(place, osdi, parameters, REFERENCE_TEMP)
    selects = [modelfit.nearest_select(level["vref"][0], ratios, MIDSCALE, TARGET) for level in untrimmed]
    worst = modelfit.worst([level["vref"][0] - TARGET for level in untrimmed])[1]
    progress(f"untrimmed VREF at 27 C lies up to {worst * 1e3:+.2f} mV from {TARGET:g} V, "
             f"select codes {min(selects)} to {max(selects)} chosen")

    # Trimmed draws at 27 C, checked against the choice, and over temperature
    units = [Unit(*unit) for unit in zip(found, draws, selects, core_offsets, ratio_errors)]
    trimmed = closed_loop(place, osdi, parameters, units, REFERENCE_TEMP, "trimmed")
    for level, select, before in zip(trimmed, selects, untrimmed):
        expected = before["vref"][0] * ratios[select] / ratios[MIDSCALE]
        if abs(level["vref"][0] - expected) > 1e-6:
            raise MeasureError(f"a trimmed draw reads {level['vref'][0]:.6f} V at 27 C, not the {expected:.6f} V "
                               "that its select code was chosen for")
    moved = closed_loop(place, osdi, parameters, units, REFERENCE_TEMP, "drift", DRIFT_SWEEP)

    start = [level["vcore"][0] - level["fb"][0] for level in untrimmed]
    residuals = [[a - b for a, b in zip(level["vcore"], level["fb"])] for level in moved]
    every = start + [value for row in residuals for value in row]
    changes = [value - first for first, row in zip(start, residuals) for value in row]
    at_reference = [level["vref"][0] for level in trimmed]
    over_temperature = at_reference + [value for level in moved for value in level["vref"]]
    return every, changes, at_reference, over_temperature, selects


def main():
    try:
        place = Place(os.environ)
        progress(f"corner {place.corner}, {place.vdd:g} V, {place.temp:g} C")
        osdi = compile_model(place)

        # Block runs side by side, each ngspice run on one thread, then the fit
        with concurrent.futures.ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
            started = {run: pool.submit(run, place) for run in (codes_run, core_run, gain_run, transistor_run, check_run)}
            codes = started[codes_run].result()
            levels = bias_levels(codes, place.temp)
            dac_started = pool.submit(dac_run, place, levels)
            divider_started = pool.submit(divider_run, place, levels["v(xdut.fb)"])
            mismatch_vcore, mismatch_ratio = mismatch_runs(place, levels, pool)
            core, gain, dac, divider = (future.result() for future in
                                        (started[core_run], started[gain_run], dac_started, divider_started))
            transistor_temps, transistor_volts = started[transistor_run].result()
            checked = started[check_run].result()
        parameters, steps, offsets = fit(place, core, codes, dac, gain, divider)
        (place.folder / "model_parameters.txt").write_text(model_card(parameters))
        (place.folder / "model_corner.txt").write_text(f"corner = {place.corner}\nvdd = {place.vdd:g}\ntemp = {place.temp:g}\n")
        progress("fitted " + model_card(parameters).replace("\n+", ""))

        # Model against the transistors over temperature at mid-scale
        model_temps, model_volts = model_vref(place, osdi, parameters)
        error = modelfit.largest_difference(model_temps, model_volts, transistor_temps, transistor_volts)
        for temp, a, b in zip(model_temps, model_volts, transistor_volts):
            progress(f"VREF at {temp:6.1f} C: model {a:.6f} V, transistors {b:.6f} V, {(a - b) * 1e3:+.3f} mV")

        # Model against the transistors at the other DAC and select codes
        dac_error, select_error = compare_checks(model_check(place, osdi, parameters), checked)

        # Calibrations on the model
        vos = at(parameters, "vos", place.temp)
        draws, found, population, sweep_codes, sweep_residuals = calibrate(place, osdi, parameters, vos)
        sweep_worst, one_signed = modelfit.centred_codes(sweep_codes, sweep_residuals, *DR1_CODES)
        (place.folder / "model_residuals.txt").write_text("".join(f"{value * 1e3:.6f}\n" for value in population))

        # Untrimmed spread: VCORE and the ratio from the mismatch run, the residual from the draws above
        ratio = at(parameters, "ratio", place.temp)
        vcore = at(parameters, "vcore", place.temp)
        vcore_sigma = modelfit.sigma(mismatch_vcore)
        ratio_sigma = modelfit.sigma(mismatch_ratio) / ratio
        residual_sigma = modelfit.sigma(population)
        residual_mean = sum(population) / len(population)
        spread = modelfit.vref_spread(ratio, vcore - residual_mean, vcore_sigma, residual_sigma, ratio * ratio_sigma)

        # One-point trim at 27 C, then the residual and VREF over temperature
        drift_values, drift_changes, trimmed, trimmed_over, selects = trim(place, osdi, parameters, draws, found,
                                                                            vcore_sigma, ratio_sigma)

        # Decision point of the transistors' comparator at mid-scale against the model's
        state = gain[place.temp]
        model_decision = decision(place, osdi, parameters)
        transistor_decision = state["servo"] * state["referral"]
        progress(f"decision at mid-scale: model {model_decision * 1e3:+.4f} mV, transistors {transistor_decision * 1e3:+.4f} mV")
    except (MeasureError, OSError) as error_text:
        sys.exit(f"model: {error_text}")

    report("vref_error_mv", error * 1e3)
    report("dac_codes_error_mv", dac_error * 1e3)
    report("trim_codes_error_mv", select_error * 1e3)
    report("step_mv", steps[place.temp] * 1e3)
    report("vos_mv", offsets[place.temp] * 1e3)
    report("half_units", parameters["half"])
    report("unit_na", dac[0] * 1e9)
    report("trip_v", state["trip"])
    report("a_cal_db", 20 * math.log10(state["gain"]))
    report("ratio", ratio)
    report("vcore_v", vcore)
    report("decision_error_mv", (model_decision - transistor_decision) * 1e3)
    report("residual_worst_mv", abs(modelfit.worst(population)[1]) * 1e3)
    report("residual_signed_mv", modelfit.worst(population)[1] * 1e3)
    report("residual_mean_mv", residual_mean * 1e3)
    report("residual_sigma_mv", residual_sigma * 1e3)
    report("vcore_sigma_mv", vcore_sigma * 1e3)
    report("ratio_sigma_ppm", ratio_sigma * 1e6)
    report("vref_spread_mv", spread * 1e3)
    report("dr1_residual_mv", sweep_worst * 1e3)
    report("dr1_one_signed_codes", len(one_signed))
    report("drift_residual_mv", abs(modelfit.worst(drift_values)[1]) * 1e3)
    report("drift_mv", abs(modelfit.worst(drift_changes)[1]) * 1e3)
    report("trimmed_27c_mv", abs(modelfit.worst([value - TARGET for value in trimmed])[1]) * 1e3)
    report("trimmed_percent", abs(modelfit.worst([value - TARGET for value in trimmed_over])[1]) / TARGET * 100)
    report("trim_select_least", min(selects))
    report("trim_select_greatest", max(selects))


if __name__ == "__main__":
    main()
