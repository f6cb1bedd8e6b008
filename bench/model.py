#!/usr/bin/env python3
"""Behavioural model against the transistors"""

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

# Block runs
REFERENCE_TEMP = 27.0
END_TEMPS = (-40.0, 85.0)
SWEEP = (-40, 85, 5)
CODES = (0, 16, 32, 48, 63)
MIDSCALE = 32

# Offset draws. The untrimmed offset of the mismatch record (100 samples a corner, seed 300,
# extracted core) has a standard deviation of 0.58 mV.
DRAWS = 10000
OFFSET_SIGMA = 0.58e-3
DRAW_SEED = 1

# Mismatch run of the core and the divider
MISMATCH_SAMPLES = 100
MISMATCH_SEED = 1

# DR1 sweep of the input offset
DR1_STEP = 0.05e-3
DR1_HALF_WIDTH = 80
DR1_CODES = (30, 34)

# Temperatures after a calibration at 27 C
DRIFT_SWEEP = (-40, 85, 12.5)

LOAD = """* Rated load
cload vref 0 10p
rload vref 0 100k
"""

SUPPLY = """vsupply supply 0 {vdd}
rsupply supply vdd 10
"""

TOP = """xdut vdd 0 vref cal t5 t4 t3 t2 t1 t0 cmp iglrefcal_analog
ccmp cmp 0 2f
"""

BLOCKS = "xcore vdd 0 vcore iptat iztc_amp iztc_dac iglrefcal_core\n" + macro.PERIPHERY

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
        self.temps = sorted({REFERENCE_TEMP, *END_TEMPS, self.temp})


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
    """VCORE over temperature, with the buffer in calibration so that it loads the core but closes no loop."""
    deck = f"""* iglrefcal core over temperature
{includes(place)}.include {ANALOG}

{SUPPLY}
* Macro in calibration at mid-scale
{TOP}rcal cal vdd 1k
{MIDSCALE_PINS}
{LOAD}
.control
set filetype=ascii
save v(xdut.vcore)
dc temp {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}
write core.raw v(xdut.vcore)
.endc
.end
"""
    ngspice(place, "core", deck)
    vectors = raw(place, "core")
    temps = modelfit.vector(vectors, "temp-sweep", "core.raw")
    vcore = modelfit.vector(vectors, "v(xdut.vcore)", "core.raw")
    if min(vcore) < 0.3:
        raise MeasureError(f"VCORE falls to {min(vcore):.3g} V, so the core did not start")
    return temps, vcore


CODE_VECTORS = ["v(xdut.fb)", "v(xdut.vcore)", "v(vref)", "v(xdut.iptat)", "v(xdut.iztc_amp)", "v(xdut.iztc_dac)",
                "v(xdut.dacp)", "v(xdut.dacn)"]


def codes_run(place):
    """Closed loop at a few codes, at 27 C, at both ends of the range and at the corner."""
    control = []
    for code in CODES:
        control += set_code(code) + ["reset"]
        for index, temp in enumerate(place.temps):
            control += [f"dc temp {temp:g} {temp:g} 1", f"write codes_{code}_{index}.raw {' '.join(CODE_VECTORS)}"]
    deck = f"""* iglrefcal closed loop over codes
{includes(place)}.include {ANALOG}

{SUPPLY}
* Closed loop, half-size source in its held position
{TOP}rcal cal 0 1k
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
xcore vdd 0 vcore iptat iztc_amp iztc_dac iglrefcal_core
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


def divider_run(place, level):
    deck = f"""* iglrefcal divider ratio over temperature
{includes(place)}
vout out 0 {level:.6f}
xdivider out fb 0 iglrefcal_divider

.control
set filetype=ascii
save v(out) v(fb)
dc temp {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}
write divider.raw v(out) v(fb)
.endc
.end
"""
    ngspice(place, "divider", deck)
    vectors = raw(place, "divider")
    out, fb = modelfit.vector(vectors, "v(out)"), modelfit.vector(vectors, "v(fb)")
    if min(fb) <= 0:
        raise MeasureError("FB of the divider is not positive")
    return modelfit.vector(vectors, "temp-sweep"), [a / b for a, b in zip(out, fb)]


def mismatch_header(text):
    """The corner's header with mismatch on and its fixed seed removed, so that setseed picks each sample."""
    switch = [line for line in text.splitlines() if re.fullmatch(r"\.param MC_MM_SWITCH=[01]", line.strip())]
    seeds = [line for line in text.splitlines() if re.match(r"\.option seed=", line.strip())]
    if len(switch) != 1 or len(seeds) != 1:
        raise MeasureError("the corner's header has no single MC_MM_SWITCH and seed line to set")
    kept = [line for line in text.splitlines() if line not in seeds]
    return "\n".join(".param MC_MM_SWITCH=1" if line in switch else line for line in kept) + "\n"


def mismatch_run(place, levels):
    """VCORE and the divider ratio over seeded mismatch samples, the core's ports held at their closed-loop levels."""
    (place.folder / "mismatch_header.spice").write_text(mismatch_header(place.header.read_text()))
    deck = f"""* iglrefcal core and divider mismatch
.include mismatch_header.spice
.include {place.netlist}

{SUPPLY}
xcore vdd 0 vcore iptat iztc_amp iztc_dac iglrefcal_core
viptat iptat 0 {levels['v(xdut.iptat)']:.6f}
viztc_amp iztc_amp 0 {levels['v(xdut.iztc_amp)']:.6f}
viztc_dac iztc_dac 0 {levels['v(xdut.iztc_dac)']:.6f}

* Divider alone, driven at the closed-loop VREF
vout out 0 {levels['v(vref)']:.6f}
xdivider out fb 0 iglrefcal_divider

.control
set filetype=ascii
setplot const
let samples = vector({MISMATCH_SAMPLES})
let vcores = vector({MISMATCH_SAMPLES})
let fbs = vector({MISMATCH_SAMPLES})
let outs = vector({MISMATCH_SAMPLES})
let index = 0
* Each sample parses the deck again under its own seed
while index < {MISMATCH_SAMPLES}
  let seed = const.index + {MISMATCH_SEED}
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
write mismatch.raw vcore fb out
.endc
.end
"""
    ngspice(place, "mismatch", deck)
    vectors = raw(place, "mismatch")
    vcore, fb, out = (modelfit.vector(vectors, name) for name in ("vcore", "fb", "out"))
    if len(vcore) != MISMATCH_SAMPLES or min(vcore) < 0.3:
        raise MeasureError("the mismatch run lost samples or a core did not start")
    return vcore, [a / b for a, b in zip(out, fb)]


def transistor_run(place):
    deck = f"""* iglrefcal VREF over temperature
{includes(place)}.include {ANALOG}

{SUPPLY}
* Closed loop at mid-scale
{TOP}rcal cal 0 1k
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


# Parameters

def fit(place, core, codes, dac, gain, divider):
    temps, vcore = core
    dt = [temp - REFERENCE_TEMP for temp in temps]
    unit, half = dac
    parameters = {"tref": REFERENCE_TEMP + 273.15, "half": half}
    for power, value in enumerate(modelfit.polynomial_fit(dt, vcore, 3)):
        parameters[f"vcore{power}"] = value
    ratio_temps, ratios = divider
    for power, value in enumerate(modelfit.polynomial_fit([temp - REFERENCE_TEMP for temp in ratio_temps], ratios, 2)):
        parameters[f"ratio{power}"] = value

    # Step and systematic offset at each temperature of the code runs
    steps, offsets = {}, {}
    for temp in place.temps:
        shifts = [codes[code, temp]["v(xdut.fb)"] - codes[code, temp]["v(xdut.vcore)"] for code in CODES]
        steps[temp], offsets[temp] = modelfit.dac_fit(list(CODES), shifts, half)

    # Quadratics through 27 C and both ends of the range
    fitted = [REFERENCE_TEMP, *END_TEMPS]
    dt = [temp - REFERENCE_TEMP for temp in fitted]
    for name, values in (("vos", offsets), ("step", steps), ("trip", {t: gain[t]["trip"] for t in gain}),
                         ("gain", {t: gain[t]["gain"] for t in gain})):
        for power, value in enumerate(modelfit.polynomial_fit(dt, [values[temp] for temp in fitted], 2)):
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
    """Every code as six fixed pins, code{code}_{bit}, that the instances pick from."""
    lines = []
    for code in range(modelfit.UNITS + 1):
        lines += [f"vcode{code}_{bit} code{code}_{bit} 0 {vdd if code >> bit & 1 else 0:g}" for bit in range(modelfit.BITS)]
    return "\n".join(lines) + "\n"


def instance(index, code, offset):
    pins = " ".join(f"code{code}_{bit}" for bit in reversed(range(modelfit.BITS)))
    return (f"n{index} vdd 0 cal {pins} vref{index} cmpin{index} cmp{index} vcore{index} fb{index} "
            f"iglrefcal_fit offset={offset:.9g}")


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


def held(place, osdi, parameters, offsets, codes, temp, tag, sweep=None):
    """Residual VCORE - FB of every instance at its code, CAL low, at one temperature or over a sweep."""
    body = "".join(instance(index, code, offset) + "\n" for index, (code, offset) in enumerate(zip(codes, offsets)))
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
    residuals = []
    for index in range(len(offsets)):
        vcore, fb = modelfit.vector(vectors, f"v(vcore{index})"), modelfit.vector(vectors, f"v(fb{index})")
        residuals.append([a - b for a, b in zip(vcore, fb)])
    return residuals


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


def drift(place, osdi, parameters, draws, found, residuals):
    """Residuals over temperature with the codes of a calibration at 27 C.

    Returns every residual, 27 C included, and every change from 27 C.
    """
    if place.temp != REFERENCE_TEMP:
        found = search(place, osdi, parameters, draws, REFERENCE_TEMP, "search27")
        residuals = [values[0] for values in held(place, osdi, parameters, draws, found, REFERENCE_TEMP, "held27")]
    moved = held(place, osdi, parameters, draws, found, REFERENCE_TEMP, "drift", DRIFT_SWEEP)
    every = residuals + [value for row in moved for value in row]
    changes = [value - start for start, row in zip(residuals, moved) for value in row]
    return every, changes


def main():
    try:
        place = Place(os.environ)
        progress(f"corner {place.corner}, {place.vdd:g} V, {place.temp:g} C")
        osdi = compile_model(place)

        # Block runs and the fit
        core = core_run(place)
        codes = codes_run(place)
        levels = codes[MIDSCALE, place.temp]
        dac = dac_run(place, levels)
        gain = gain_run(place)
        divider = divider_run(place, levels["v(vref)"])
        mismatch_vcore, mismatch_ratio = mismatch_run(place, levels)
        parameters, steps, offsets = fit(place, core, codes, dac, gain, divider)
        (place.folder / "model_parameters.txt").write_text(model_card(parameters))
        progress("fitted " + model_card(parameters).replace("\n+", ""))

        # Model against the transistors over temperature
        model_temps, model_volts = model_vref(place, osdi, parameters)
        transistor_temps, transistor_volts = transistor_run(place)
        error = modelfit.largest_difference(model_temps, model_volts, transistor_temps, transistor_volts)
        for temp, a, b in zip(model_temps, model_volts, transistor_volts):
            progress(f"VREF at {temp:6.1f} C: model {a:.6f} V, transistors {b:.6f} V, {(a - b) * 1e3:+.3f} mV")

        # Calibrations on the model
        vos = offsets[place.temp]
        draws, found, population, sweep_codes, sweep_residuals = calibrate(place, osdi, parameters, vos)
        sweep_worst, one_signed = modelfit.centred_codes(sweep_codes, sweep_residuals, *DR1_CODES)
        (place.folder / "model_residuals.txt").write_text("".join(f"{value * 1e3:.6f}\n" for value in population))
        drift_values, drift_changes = drift(place, osdi, parameters, draws, found, population)

        # Untrimmed spread: VCORE and the ratio from the mismatch run, the residual from the draws above
        ratio = at(parameters, "ratio", place.temp)
        vcore = at(parameters, "vcore", place.temp)
        residual_sigma = modelfit.sigma(population)
        residual_mean = sum(population) / len(population)
        spread = modelfit.vref_spread(ratio, vcore - residual_mean, modelfit.sigma(mismatch_vcore), residual_sigma,
                                      modelfit.sigma(mismatch_ratio))

        # Decision point of the transistors' comparator at mid-scale against the model's
        state = gain[place.temp]
        search_level = vos + steps[place.temp] * (MIDSCALE - modelfit.CENTRE - parameters["half"] / 2)
        model_decision = (state["trip"] - levels["v(vref)"]) / state["gain"] - search_level
        transistor_decision = state["servo"] * state["referral"]
    except (MeasureError, OSError) as error_text:
        sys.exit(f"model: {error_text}")

    report("vref_error_mv", error * 1e3)
    report("step_mv", steps[place.temp] * 1e3)
    report("vos_mv", vos * 1e3)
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
    report("vcore_sigma_mv", modelfit.sigma(mismatch_vcore) * 1e3)
    report("ratio_sigma_ppm", modelfit.sigma(mismatch_ratio) / ratio * 1e6)
    report("vref_spread_mv", spread * 1e3)
    report("dr1_residual_mv", sweep_worst * 1e3)
    report("dr1_one_signed_codes", len(one_signed))
    report("drift_residual_mv", abs(modelfit.worst(drift_values)[1]) * 1e3)
    report("drift_mv", abs(modelfit.worst(drift_changes)[1]) * 1e3)


if __name__ == "__main__":
    main()
