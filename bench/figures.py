#!/usr/bin/env python3
"""Bench figures from ngspice data."""

import cmath
import math
import os
import pathlib
import sys


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Rows of floats from a wrdata file, which repeats the scale before every vector."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise MeasureError(f"{path}:{number} has {len(words)} columns, not {columns}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number} is not numeric: {line[:60]}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two rows")
    return rows


def read_number(path):
    """The first number in a one-line file that a deck writes with echo."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    words = path.read_text().split()
    try:
        value = float(words[0])
    except (IndexError, ValueError):
        raise MeasureError(f"{path} does not start with a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path} holds a value that is not finite")
    return value


def box_tc_ppm(temperatures, volts):
    """Box method: the full spread over the range, per degree, relative to the mean."""
    if len(temperatures) != len(volts) or len(volts) < 2:
        raise MeasureError("the temperature sweep needs two or more points")
    span = max(temperatures) - min(temperatures)
    mean = sum(volts) / len(volts)
    if span <= 0 or mean <= 0:
        raise MeasureError("the sweep spans no temperature or the output is not positive")
    return (max(volts) - min(volts)) / (mean * span) * 1e6


def psrr_db(supply_step, output_step):
    if output_step == 0:
        raise MeasureError("the output did not move at all, so the supply step did not reach the circuit")
    return 20 * math.log10(abs(supply_step / output_step))


def last_outside(times, volts, final, tolerance):
    """The last time at which the signal lies outside final +- tolerance * |final|, or None."""
    band = tolerance * abs(final)
    last = None
    for time, volt in zip(times, volts):
        if abs(volt - final) > band:
            last = time
    return last


def settle_time(times, volts, done, tolerance=0.01, window=10e-6):
    """Time from zero after which the signal stays within tolerance of its final mean and done is high."""
    final = window_mean(times, volts, times[-1] - window, times[-1])
    high = [time for time, level in zip(times, done) if level > 0.5]
    if not high or done[-1] <= 0.5:
        raise MeasureError("done never rose and stayed high")
    rise = 0.0
    for time, level in zip(times, done):
        rise = time if level <= 0.5 else rise
    outside = last_outside(times, volts, final, tolerance)
    return max(rise, outside or 0.0)


def start_time(times, volts, ramp_end, tolerance=0.01, window=10e-6):
    """Time after the ramp's end at which the signal enters and stays within tolerance of its final mean."""
    if times[-1] - window <= ramp_end:
        raise MeasureError("the run ends too soon after the ramp to know the final value")
    final = window_mean(times, volts, times[-1] - window, times[-1])
    outside = last_outside(times, volts, final, tolerance)
    return max(0.0, (outside or 0.0) - ramp_end)


def window_mean(times, values, start, stop):
    """Time-weighted mean over [start, stop], with the samples held by the trapezoid rule."""
    if start >= stop or start < times[0] or stop > times[-1] * (1 + 1e-9):
        raise MeasureError(f"the window {start:g} to {stop:g} lies outside the run")
    area, length = 0.0, 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        step = times[index] - times[index - 1]
        at = lambda time: values[index - 1] + (values[index] - values[index - 1]) * (time - times[index - 1]) / step
        area += (at(left) + at(right)) / 2 * (right - left)
        length += right - left
    if length <= 0:
        raise MeasureError("the window holds no samples")
    return area / length


def value_at(times, values, time):
    for index in range(1, len(times)):
        if times[index - 1] <= time <= times[index]:
            step = times[index] - times[index - 1]
            share = (time - times[index - 1]) / step if step else 0.0
            return values[index - 1] + (values[index] - values[index - 1]) * share
    raise MeasureError(f"{time:g} lies outside the run")


def loop_gain(voltage_run, current_run):
    """Middlebrook's loop gain from the voltage and the current injection.

    Each run gives complex values (x, y, ix) a frequency: x is the driving side of the break, y the
    driven side, and ix the current that flows from x into the break.
    """
    gains = []
    for (x1, y1, _), (_, _, ix2, iy2) in zip(voltage_run, current_run):
        if y1 == 0 or iy2 == 0:
            raise MeasureError("an injection found no signal on the far side of the break")
        voltage_ratio = -x1 / y1
        current_ratio = -ix2 / iy2
        denominator = voltage_ratio + current_ratio + 2
        gains.append((voltage_ratio * current_ratio - 1) / denominator if denominator != 0 else complex("inf"))
    return gains


def phase_margin(frequencies, gains):
    """Phase margin and crossover of a loop gain that is positive at DC."""
    if abs(gains[0]) <= 1:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    if gains[0].real <= 0:
        raise MeasureError("the loop gain is not positive at DC, so the feedback is not negative")
    phase, previous, phases = 0.0, cmath.phase(gains[0]), []
    for gain in gains:
        turn = cmath.phase(gain) - previous
        turn -= 2 * math.pi * round(turn / (2 * math.pi))
        phase += turn
        previous = cmath.phase(gain)
        phases.append(math.degrees(phase + cmath.phase(gains[0])))
    for index in range(1, len(gains)):
        high, low = abs(gains[index - 1]), abs(gains[index])
        if high >= 1 > low:
            share = math.log(high) / (math.log(high) - math.log(low))
            crossing = math.exp(math.log(frequencies[index - 1]) + share * (math.log(frequencies[index]) - math.log(frequencies[index - 1])))
            angle = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return 180 + angle, crossing
    raise MeasureError("the loop gain never falls below one")


def trim_range(codes, offsets):
    """Input offset range nulled within half a step, with the offset of each code as measured.

    The offset rises with the code. The low end covers positive offsets up to -offset(0) plus half
    its local step, the high end negative offsets down to offset(63) plus half its step.
    """
    if len(codes) != len(offsets) or len(codes) < 3 or sorted(codes) != list(codes):
        raise MeasureError("the code sweep needs three or more codes in rising order")
    if offsets[-1] <= offsets[0]:
        raise MeasureError("the offset does not rise with the code, so the DAC is steered the wrong way")
    low_step = (offsets[1] - offsets[0]) / (codes[1] - codes[0])
    high_step = (offsets[-1] - offsets[-2]) / (codes[-1] - codes[-2])
    low = -offsets[0] + low_step / 2
    high = offsets[-1] + high_step / 2
    return min(low, high), low, high, (offsets[-1] - offsets[0]) / (codes[-1] - codes[0])


def crossing(inputs, outputs, level):
    """The input at which outputs first crosses level, by linear interpolation."""
    for index in range(1, len(outputs)):
        below, above = outputs[index - 1] - level, outputs[index] - level
        if below == 0:
            return inputs[index - 1]
        if below * above < 0:
            return inputs[index - 1] + (inputs[index] - inputs[index - 1]) * below / (below - above)
    raise MeasureError(f"the output never crosses {level:g}")


def slope_at(inputs, outputs, level, window=0.02):
    """The slope of outputs over inputs where outputs first crosses level.

    A least-squares line through the contiguous samples within window of level, so that
    simulator noise on single samples does not set the figure.
    """
    for index in range(1, len(outputs)):
        below, above = outputs[index - 1] - level, outputs[index] - level
        if below == 0 or below * above < 0:
            first, last = index - 1, index
            while first > 0 and abs(outputs[first - 1] - level) <= window:
                first -= 1
            while last + 1 < len(outputs) and abs(outputs[last + 1] - level) <= window:
                last += 1
            xs, ys = inputs[first:last + 1], outputs[first:last + 1]
            mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
            spread = sum((x - mean_x) ** 2 for x in xs)
            if spread == 0:
                raise MeasureError("the samples around the crossing share one input")
            return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    raise MeasureError(f"the output never crosses {level:g} V")


# Benches

def folder():
    place = os.environ.get("SIGNOFF_DIR") or (sys.argv[2] if len(sys.argv) > 2 else "")
    if not place:
        raise MeasureError("no run folder: set SIGNOFF_DIR or give it after the bench name")
    return pathlib.Path(place)


def pairs(rows):
    """Columns of a wrdata table: the scale and then each vector's value."""
    return [[row[0] for row in rows]] + [[row[index] for row in rows] for index in range(1, len(rows[0]), 2)]


def report(name, value):
    print(f"{name} = {value:.6g}")


def edge_time(times, levels, start, rising):
    """First time after start at which a logic level crosses half its high level in the given direction."""
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        before, after = levels[index - 1] - 0.5, levels[index] - 0.5
        if (before < 0 <= after) if rising else (before >= 0 > after):
            return times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
    raise MeasureError(f"done never {'rises' if rising else 'falls'} after {start:g} s")


def trim_change(times, vref, done, select, change, window=10e-6):
    """CAL_DONE and the divider's select code after a change of the VTRIM pins.

    Returns CAL_DONE's fall from the change, the select's change from that fall, CAL_DONE's rise
    from the select's change, VREF's worst error once CAL_DONE is high in percent of its final
    mean, and that mean.
    """
    if times[-1] - window <= change:
        raise MeasureError("the run ends too soon after the VTRIM change to know the new VREF")
    last = max((index for index, time in enumerate(times) if time <= change), default=None)
    if last is None or done[last] <= 0.5:
        raise MeasureError("done is not high when the VTRIM pins change")
    moved = next((time for time, code in zip(times, select) if time > change and round(code) != round(select[last])), None)
    if moved is None:
        raise MeasureError("the divider's select code never changes after the VTRIM pins")
    fall = edge_time(times, done, change, rising=False)
    rise = edge_time(times, done, max(fall, moved), rising=True)
    if any(level <= 0.5 for time, level in zip(times, done) if time > rise):
        raise MeasureError("done falls again after it rose for the new code")
    final = window_mean(times, vref, times[-1] - window, times[-1])
    error = max(abs(volt - final) for time, volt in zip(times, vref) if time >= rise) / final * 100
    return fall - change, moved - fall, rise - moved, error, final


def input_offset(times, vcore, fb, start, stop):
    """Mean of VCORE minus FB over [start, stop], the buffer's input-referred offset in closed loop."""
    return window_mean(times, vcore, start, stop) - window_mean(times, fb, start, stop)


def read_numbers(path, count):
    """The first count numbers of a one-line file that a deck writes with echo."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    words = path.read_text().split()
    if len(words) < count:
        raise MeasureError(f"{path} holds {len(words)} numbers, not {count}")
    try:
        values = [float(word) for word in words[:count]]
    except ValueError:
        raise MeasureError(f"{path} does not start with {count} numbers") from None
    if not all(map(math.isfinite, values)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return values


def rising_edges(times, levels, start, stop=math.inf):
    """Count of the logic level's crossings of one half upward between start and stop."""
    count = 0
    for index in range(1, len(times)):
        if start < times[index] <= stop and levels[index - 1] < 0.5 <= levels[index]:
            count += 1
    return count


def window_peak(times, values, start, stop):
    """Largest magnitude of the samples within [start, stop]."""
    inside = [abs(value) for time, value in zip(times, values) if start <= time <= stop]
    if not inside:
        raise MeasureError(f"no sample lies between {start:g} and {stop:g} s")
    return max(inside)


def wake_time(times, vref, done, wake, tolerance=0.01, window=10e-6, final=None):
    """Time from PD falling until VREF stays within tolerance of final with CAL_DONE high.

    Without final the mean of the run's last window is taken. A wake with a held code gives the VREF
    before PD, so a core that never starts again reads as a wake that never ends.
    """
    if times[-1] - window <= wake:
        raise MeasureError("the run ends too soon after the wake to know the final value")
    after = [index for index, time in enumerate(times) if time >= wake]
    if done[-1] <= 0.5:
        raise MeasureError("done is not high at the end of the run")
    if final is None:
        final = window_mean(times, vref, times[-1] - window, times[-1])
    rise = max(times[index] for index in after if done[index] <= 0.5) if any(done[index] <= 0.5 for index in after) else wake
    outside = last_outside([times[index] for index in after], [vref[index] for index in after], final, tolerance)
    return max(rise, outside or wake) - wake


def power_down(times, vref, done, level, sleep, wake):
    """CAL_DONE's fall from PD rising, and VREF's largest magnitude over the last 5 us of the sleep."""
    before = max((index for index, time in enumerate(times) if time <= sleep), default=None)
    if before is None or done[before] <= 0.5:
        raise MeasureError("done is not high when PD rises")
    if any(value <= 0.5 for time, value in zip(times, level) if sleep + 50e-9 <= time <= wake):
        raise MeasureError("PD is not high through the sleep")
    fall = edge_time(times, done, sleep, rising=False)
    if fall > wake:
        raise MeasureError("done does not fall while PD is high")
    return fall - sleep, window_peak(times, vref, wake - 5e-6, wake)


def startup(place):
    times, vref, vcore, fb, done, current, select, cal, code, pd = pairs(read_table(place / "startup.txt", 18))
    change = read_number(place / "change.txt")
    wait_end = read_number(place / "wait_end.txt")
    sleep, wake = read_numbers(place / "powerdown.txt", 2)
    if not wait_end + 20e-6 < change < sleep - 15e-6 < wake < times[-1]:
        raise MeasureError("the VTRIM change must come after the search, and PD after the new code has settled")
    before = [index for index, time in enumerate(times) if time <= change]
    head = lambda values: [values[index] for index in before]
    awake = [index for index, time in enumerate(times) if time <= sleep]
    first = lambda values: [values[index] for index in awake]
    high = max(done)
    level = [value / high if high > 0 else 0 for value in done]
    cal_level = [value / high if high > 0 else 0 for value in cal]
    pd_level = [value / high if high > 0 else 0 for value in pd]

    # Calibrated output at the first code, up to the change of the pins
    final = window_mean(times, vref, change - 10e-6, change)
    report("vref_v", final)
    report("settle_us", settle_time(head(times), head(vref), head(level)) * 1e6)
    report("idd_ua", -window_mean(times, current, change - 10e-6, change) * 1e6)
    residual = input_offset(times, vcore, fb, change - 10e-6, change)
    report("vos_res_mv", abs(residual) * 1e3)
    report("vos_res_signed_mv", residual * 1e3)
    untrimmed = input_offset(times, vcore, fb, wait_end - 3e-6, wait_end)
    report("vos_untrimmed_mv", untrimmed * 1e3)

    # New VTRIM code after CAL_DONE, up to PD
    low, order, high, error, moved = trim_change(first(times), first(vref), first(level), first(select), change)
    report("vtrim_done_low_us", low * 1e6)
    report("vtrim_select_after_done_us", order * 1e6)
    report("vtrim_done_high_us", high * 1e6)
    report("vtrim_settle_error_pct", error)
    report("vref_new_v", moved)
    report("vtrim_step_pct", (moved / final - 1) * 100)

    # Power-down pulse with the clock running
    done_low, asleep = power_down(times, vref, level, pd_level, sleep, wake)
    report("pd_done_low_us", done_low * 1e6)
    report("vref_asleep_mv", asleep * 1e3)

    # Wake with the held code
    held = code[max(awake)]
    before_sleep = window_mean(times, vref, sleep - 5e-6, sleep)
    report("wake_us", wake_time(times, vref, level, wake, final=before_sleep) * 1e6)
    report("wake_searches", rising_edges(times, cal_level, sleep))
    report("wake_code_change", abs(code[-1] - held))
    residual = input_offset(times, vcore, fb, times[-1] - 10e-6, times[-1])
    report("vos_wake_mv", abs(residual) * 1e3)
    report("vos_wake_signed_mv", residual * 1e3)


def powerdown(place):
    times, vref, vcore, fb, done, current, cal, code, pd, sleep_flop = pairs(read_table(place / "powerdown.txt", 18))
    sleep, wake = read_numbers(place / "powerdown_times.txt", 2)
    if not sleep + 100e-6 < wake < times[-1] - 90e-6:
        raise MeasureError("PD must stay high 100 us and the run must hold a whole calibration after it")
    high = max(pd)
    if high <= 0:
        raise MeasureError("PD never rose")
    level = lambda values: [value / high for value in values]
    before = max(index for index, time in enumerate(times) if time <= sleep)
    if level(cal)[before] <= 0.5:
        raise MeasureError("PD does not fall inside a search, since CAL is low when it rises")
    if any(value > 0.5 for time, value in zip(times, level(cal)) if sleep + 50e-9 <= time <= wake):
        raise MeasureError("CAL stays high while the macro sleeps")

    # Current and VREF 100 us into the sleep
    report("idd_pd_ua", -window_mean(times, current, sleep + 99e-6, sleep + 100e-6) * 1e6)
    report("vref_pd_mv", window_peak(times, vref, sleep + 90e-6, sleep + 100e-6) * 1e3)

    # Whole calibration after the wake, once the logic has seen PD fall
    report("sleep_release_us", (edge_time(times, level(sleep_flop), wake, rising=False) - wake) * 1e6)
    report("recal_searches", rising_edges(times, level(cal), wake))
    report("recal_us", wake_time(times, vref, level(done), wake) * 1e6)
    residual = input_offset(times, vcore, fb, times[-1] - 10e-6, times[-1])
    report("vos_res_mv", abs(residual) * 1e3)
    report("vos_res_signed_mv", residual * 1e3)
    report("idd_ua", -window_mean(times, current, times[-1] - 10e-6, times[-1]) * 1e6)


def tc(place):
    temperatures, vref = pairs(read_table(place / "tc.txt", 2))
    middle_temperatures, middle = pairs(read_table(place / "tc_mid.txt", 2))
    if middle_temperatures != temperatures:
        raise MeasureError("the sweep at code 100000 covers other temperatures")
    coefficient = box_tc_ppm(temperatures, vref)
    report("tc_ppm", coefficient)
    report("vref_27c_v", value_at(temperatures, vref, 27))
    report("tc_shift_ppm", abs(coefficient - box_tc_ppm(temperatures, middle)))


def psrr(place):
    supply, vref = pairs(read_table(place / "psrr.txt", 2))
    report("psrr_db", psrr_db(supply[-1] - supply[0], vref[-1] - vref[0]))


def loop(place):
    def complex_rows(name, count):
        rows = read_table(place / name, 3 * count)
        return [row[0] for row in rows], [[complex(row[3 * k + 1], row[3 * k + 2]) for k in range(count)] for row in rows]

    frequencies, voltage_run = complex_rows("loop_voltage.txt", 4)
    _, current_run = complex_rows("loop_current.txt", 4)
    gains = loop_gain([row[:3] for row in voltage_run], current_run)
    margin, crossover = phase_margin(frequencies, gains)
    beta = abs(voltage_run[0][0] / voltage_run[0][3])
    normal_db = 20 * math.log10(abs(gains[0]) / beta)
    report("pm_deg", margin)
    report("crossover_hz", crossover)
    report("t0_db", 20 * math.log10(abs(gains[0])))
    report("beta", beta)
    report("a_normal_db", normal_db)

    # Calibration-state gain near the trip point, referred to the input through the closed-loop shift
    _, gap, ramp = pairs(read_table(place / "trip.txt", 4))
    trip = crossing(ramp, gap, 0.0)
    _, shift, injected = pairs(read_table(place / "inject_closed.txt", 4))
    referred = (shift[-1] - shift[0]) / (injected[-1] - injected[0])
    if referred <= 0:
        raise MeasureError("the injected current does not raise the input-referred offset")
    _, out, injected = pairs(read_table(place / "inject_cal.txt", 4))
    calibration_db = 20 * math.log10(abs(slope_at(injected, out, trip)) / referred)
    report("trip_v", trip)
    report("gm1_us", 2e6 / referred)
    report("a_cal_db", calibration_db)
    report("a0_db", min(normal_db, calibration_db))


def recovery_time(times, out, trip, start, rising):
    """Time from start until out crosses trip in the given direction."""
    for index in range(1, len(times)):
        if times[index - 1] < start:
            continue
        before, after = out[index - 1] - trip, out[index] - trip
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            return times[index - 1] + share * (times[index] - times[index - 1]) - start
    raise MeasureError(f"the output never {'rises above' if rising else 'falls below'} {trip:g} V after {start:g} s")


def overdrive(place):
    trip = read_number(place / "trip.txt")
    times, falling = pairs(read_table(place / "overdrive_fall.txt", 2))
    fall = recovery_time(times, falling, trip, 1e-6, rising=False)
    times, rising = pairs(read_table(place / "overdrive_rise.txt", 2))
    rise = recovery_time(times, rising, trip, 1e-6, rising=True)
    report("recovery_fall_us", fall * 1e6)
    report("recovery_rise_us", rise * 1e6)
    report("recovery_us", max(fall, rise) * 1e6)


def dac(place):
    codes, offsets = pairs(read_table(place / "dac.txt", 2))
    smallest, low, high, step = trim_range([round(code) for code in codes], [offset * 1e3 for offset in offsets])
    report("trim_range_mv", smallest)
    report("trim_low_mv", low)
    report("trim_high_mv", high)
    report("step_mv", step)
    report("offset_code0_mv", offsets[0] * 1e3)
    report("offset_code63_mv", offsets[-1] * 1e3)


def trim_transfer(codes, volts, centre=32):
    """Steps in percent of the lower code's VREF, the range either side of centre, and the reversals."""
    if list(codes) != list(range(len(codes))) or len(codes) <= centre:
        raise MeasureError(f"the trim sweep must hold the codes 0 to {len(codes) - 1} in order, and code {centre}")
    if min(volts) <= 0:
        raise MeasureError("VREF is not positive at every code")
    steps = [(upper / lower - 1) * 100 for lower, upper in zip(volts, volts[1:])]
    reversals = sum(1 for step in steps if step <= 0)
    down = (1 - volts[0] / volts[centre]) * 100
    up = (volts[-1] / volts[centre] - 1) * 100
    return steps, down, up, reversals


def trim(place):
    codes, volts = pairs(read_table(place / "trim.txt", 2))
    steps, down, up, reversals = trim_transfer([round(code) for code in codes], volts)
    report("step_min_pct", min(steps))
    report("step_max_pct", max(steps))
    report("range_down_pct", down)
    report("range_up_pct", up)
    report("reversals", reversals)
    report("vref_code0_v", volts[0])
    report("vref_code32_v", volts[32])
    report("vref_code63_v", volts[-1])


def corestart(place):
    times, vcore = pairs(read_table(place / "corestart.txt", 2))
    ramp_end = read_number(place / "ramp.txt")
    report("start_us", start_time(times, vcore, ramp_end) * 1e6)
    report("vcore_v", window_mean(times, vcore, times[-1] - 10e-6, times[-1]))


def supplydip(place):
    times, vcore, _ = pairs(read_table(place / "supplydip.txt", 4))
    return_end = read_number(place / "return.txt")
    dip_start = read_number(place / "dip.txt")
    if not times[0] + 10e-6 <= dip_start < return_end:
        raise MeasureError("the dip does not start after 10 us of run and end before its return")
    before = window_mean(times, vcore, dip_start - 10e-6, dip_start)
    final = window_mean(times, vcore, times[-1] - 10e-6, times[-1])
    if before <= 0 or abs(final - before) > 0.01 * before:
        raise MeasureError(f"VCORE settles at {final:.4g} V after the dip and at {before:.4g} V before it, so the core did not restart")
    report("return_us", start_time(times, vcore, return_end) * 1e6)
    report("vcore_v", final)
    report("vcore_dip_v", min(volt for time, volt in zip(times, vcore) if dip_start <= time <= return_end))


BOLTZMANN = 1.380649e-23
NOISE_BAND = (1.0, 1e9)


def integrated_noise(frequencies, densities, low, high):
    """The rms of a noise density over [low, high], by the trapezoid rule in log frequency."""
    if len(frequencies) < 2 or frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the spectrum does not span {low:g} to {high:g} Hz")
    if any(density < 0 for density in densities) or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasureError("the spectrum holds a negative density or frequencies out of order")
    power = 0.0
    for index in range(1, len(frequencies)):
        left, right = frequencies[index - 1], frequencies[index]
        if left < low * (1 - 1e-9) or right > high * (1 + 1e-9):
            continue
        power += (densities[index - 1] ** 2 * left + densities[index] ** 2 * right) / 2 * math.log(right / left)
    return math.sqrt(power)


def noise(place):
    first = read_table(place / "noise_referral.txt", 3)[0]
    referred = abs(complex(first[1], first[2]))
    if referred == 0:
        raise MeasureError("the injected current does not move the closed-loop input")
    held = read_number(place / "noise_held.txt")
    if abs(held) > 1e-3:
        raise MeasureError(f"CMPIN sits {held * 1e3:.3g} mV from the trip point, so the servo did not hold it")
    frequencies, output, injected = pairs(read_table(place / "noise_spectrum.txt", 4))
    if any(density <= 0 for density in injected):
        raise MeasureError("the input-referred noise is not positive")
    transimpedance = [out / into for out, into in zip(output, injected)]
    gain = transimpedance[0] / referred
    low, high = NOISE_BAND
    out_rms = integrated_noise(frequencies, output, low, high)
    report("noise_uv_rms", out_rms / gain * 1e6)
    report("noise_10k_uv_rms", integrated_noise(frequencies, output, 1e4, high) / gain * 1e6)
    report("noise_out_mv_rms", out_rms * 1e3)
    report("a_cal_db", 20 * math.log10(gain))
    report("referred_kohm", referred / 1e3)
    report("bandwidth_khz", crossing(frequencies, transimpedance, transimpedance[0] / math.sqrt(2)) / 1e3)
    report("density_100k_nv", value_at(frequencies, injected, 1e5) * referred * 1e9)
    report("trip_v", read_number(place / "noise_trip.txt"))

    # Kit resistor against 4kTR
    _, resistor_output, resistor_input = pairs(read_table(place / "noise_resistor.txt", 4))
    if resistor_input[0] <= 0:
        raise MeasureError("the resistor check found no transfer")
    ohms = resistor_output[0] / resistor_input[0]
    kelvin = read_number(place / "noise_kelvin.txt")
    report("res_noise_ratio", resistor_output[0] / math.sqrt(4 * BOLTZMANN * kelvin * ohms))


BENCHES = {"overdrive": overdrive, "startup": startup, "powerdown": powerdown, "tc": tc, "psrr": psrr, "loop": loop, "dac": dac, "corestart": corestart,
           "supplydip": supplydip, "noise": noise, "trim": trim}


def main():
    if len(sys.argv) < 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: figures.py {{{'|'.join(BENCHES)}}} [run folder]")
    try:
        BENCHES[sys.argv[1]](folder())
    except (MeasureError, OSError, ValueError, IndexError) as error:
        sys.exit(f"figures: {sys.argv[1]}: {error}")


if __name__ == "__main__":
    main()
