"""Bench figures"""

import cmath
import math
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import figures  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_box_tc_of_a_line():
    temperatures = [-40 + 5 * k for k in range(26)]
    volts = [0.9 + 0.02 * (temp + 40) / 125 - 0.01 for temp in temperatures]
    assert figures.box_tc_ppm(temperatures, volts) == pytest.approx(0.02 / (0.9 * 125) * 1e6, rel=1e-3)


def test_box_tc_of_a_bow_uses_the_full_spread():
    temperatures = [-40 + 5 * k for k in range(26)]
    volts = [0.9 - 1e-6 * (temp - 22.5) ** 2 for temp in temperatures]
    spread = 1e-6 * (62.5 ** 2 - 2.5 ** 2)
    assert figures.box_tc_ppm(temperatures, volts) == pytest.approx(spread / (sum(volts) / 26 * 125) * 1e6, rel=1e-3)


def test_box_tc_needs_a_sweep():
    with pytest.raises(figures.MeasureError):
        figures.box_tc_ppm([27], [0.9])


def test_psrr_of_a_known_step():
    assert figures.psrr_db(0.04, 0.0004) == pytest.approx(40.0)
    assert figures.psrr_db(0.04, -0.0004) == pytest.approx(40.0)
    with pytest.raises(figures.MeasureError):
        figures.psrr_db(0.04, 0.0)


def exponential(tau, final=0.9, stop=200e-6, step=0.1e-6):
    times = [k * step for k in range(int(round(stop / step)) + 1)]
    return times, [final * (1 - math.exp(-time / tau)) for time in times]


def test_settle_time_of_an_exponential():
    times, volts = exponential(5e-6)
    done = [1.0 if time >= 10e-6 else 0.0 for time in times]
    assert figures.settle_time(times, volts, done) == pytest.approx(5e-6 * math.log(100), abs=0.2e-6)


def test_settle_time_waits_for_done():
    times, volts = exponential(5e-6)
    done = [1.0 if time >= 50e-6 else 0.0 for time in times]
    assert figures.settle_time(times, volts, done) == pytest.approx(50e-6, abs=0.2e-6)


def test_settle_time_sees_a_late_excursion():
    times, volts = exponential(5e-6)
    volts = [volt + (0.05 if 80e-6 <= time <= 81e-6 else 0.0) for time, volt in zip(times, volts)]
    done = [1.0 if time >= 10e-6 else 0.0 for time in times]
    assert figures.settle_time(times, volts, done) == pytest.approx(81e-6, abs=0.2e-6)


def test_settle_time_fails_without_done():
    times, volts = exponential(5e-6)
    with pytest.raises(figures.MeasureError):
        figures.settle_time(times, volts, [0.0] * len(times))


def test_start_time_counts_from_the_ramp_end():
    times, volts = exponential(5e-6)
    assert figures.start_time(times, volts, 10e-6) == pytest.approx(5e-6 * math.log(100) - 10e-6, abs=0.2e-6)
    assert figures.start_time(times, volts, 40e-6) == 0.0


def test_window_mean_of_a_ramp():
    times = [0, 1, 2, 3, 4]
    values = [0, 1, 2, 3, 4]
    assert figures.window_mean(times, values, 1, 3) == pytest.approx(2.0)
    assert figures.window_mean(times, values, 0.5, 1.5) == pytest.approx(1.0)
    with pytest.raises(figures.MeasureError):
        figures.window_mean(times, values, 3, 5)


def break_point(frequency, gain, pole1, pole2, source_resistance, load_capacitance):
    """Voltage and current injection at a break with a driving resistance and a capacitive load."""
    s = 2j * math.pi * frequency
    forward = -gain / ((1 + s / pole1) * (1 + s / pole2))
    load = 1 / (s * load_capacitance)
    x1 = forward - source_resistance / load
    voltage = (x1, 1.0, 1.0 / load)
    node = 1 / (1 / load - (forward - 1) / source_resistance)
    current = (node, node, (forward - 1) * node / source_resistance, node / load)
    truth = -forward * load / (source_resistance + load)
    return voltage, current, truth


def test_loop_gain_undoes_the_loading_of_the_break():
    frequencies = [10 ** (k / 20) for k in range(0, 161)]
    data = [break_point(f, 1e4, 2 * math.pi * 100, 2 * math.pi * 2e6, 250e3, 0.2e-12) for f in frequencies]
    gains = figures.loop_gain([entry[0] for entry in data], [entry[1] for entry in data])
    for gain, (_, _, truth) in zip(gains, data):
        assert abs(gain - truth) <= 1e-6 * abs(truth)


def test_phase_margin_of_two_poles():
    crossover = 2 * math.pi * 1e6
    frequencies = [10 ** (k / 40) for k in range(0, 321)]
    gain = 1e5
    pole1 = math.sqrt(2) * crossover / gain
    gains = [gain / ((1 + 2j * math.pi * f / pole1) * (1 + 2j * math.pi * f / crossover)) for f in frequencies]
    margin, found = figures.phase_margin(frequencies, gains)
    assert margin == pytest.approx(45.0, abs=0.5)
    assert found == pytest.approx(1e6, rel=0.02)


def test_phase_margin_of_one_pole():
    frequencies = [10 ** (k / 40) for k in range(0, 321)]
    gains = [1e4 / (1 + 2j * math.pi * f / (2 * math.pi * 100)) for f in frequencies]
    margin, found = figures.phase_margin(frequencies, gains)
    assert margin == pytest.approx(90.0, abs=0.5)
    assert found == pytest.approx(1e6, rel=0.02)


def test_phase_margin_refuses_positive_feedback():
    frequencies = [10 ** (k / 40) for k in range(0, 321)]
    gains = [-1e4 / (1 + 2j * math.pi * f / (2 * math.pi * 100)) for f in frequencies]
    with pytest.raises(figures.MeasureError):
        figures.phase_margin(frequencies, gains)


def test_trim_range_of_a_centred_transfer():
    codes = list(range(64))
    offsets = [-16.38 + 0.52 * code for code in codes]
    smallest, low, high, step = figures.trim_range(codes, offsets)
    assert low == pytest.approx(16.64)
    assert high == pytest.approx(-16.38 + 0.52 * 63 + 0.26)
    assert smallest == pytest.approx(min(low, high))
    assert step == pytest.approx(0.52)


def test_trim_range_of_an_off_centre_transfer_either_way():
    codes = list(range(64))
    high_side = [-15.5 + 0.5 * code for code in codes]
    low_side = [-16.5 + 0.5 * code for code in codes]
    assert figures.trim_range(codes, high_side)[0] == pytest.approx(15.75)
    assert figures.trim_range(codes, low_side)[0] == pytest.approx(-16.5 + 31.5 + 0.25)


def test_trim_range_refuses_a_reversed_dac():
    codes = list(range(64))
    with pytest.raises(figures.MeasureError):
        figures.trim_range(codes, [16 - 0.5 * code for code in codes])


def test_slope_at_a_crossing():
    inputs = [k * 1e-9 for k in range(-50, 51)]
    outputs = [0.8 + 2e7 * value for value in inputs]
    assert figures.slope_at(inputs, outputs, 0.8) == pytest.approx(2e7)
    with pytest.raises(figures.MeasureError):
        figures.slope_at(inputs, outputs, 5.0)


def test_read_table_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(figures.MeasureError):
        figures.read_table(tmp_path / "absent.txt", 2)
    with pytest.raises(figures.MeasureError):
        figures.read_table(CASES / "garbled_wrdata.txt", 2)
    with pytest.raises(figures.MeasureError):
        figures.read_table(CASES / "short_wrdata.txt", 2)


def test_psrr_bench_from_a_file(tmp_path):
    (tmp_path / "psrr.txt").write_text(" 1.78 0.8990\n 1.80 0.8991\n 1.82 0.8992\n")
    done = subprocess.run([sys.executable, str(pathlib.Path(figures.__file__)), "psrr", str(tmp_path)],
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 0
    assert done.stdout.strip() == "psrr_db = 46.0206"


def test_bench_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(pathlib.Path(figures.__file__)), "tc", str(tmp_path)],
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "missing" in done.stderr


def test_slope_at_ignores_sample_noise():
    inputs = [k * 1e-9 for k in range(-50, 51)]
    outputs = [0.8 + 2e7 * value + (1e-4 if k % 2 else -1e-4) for k, value in enumerate(inputs)]
    assert figures.slope_at(inputs, outputs, 0.8) == pytest.approx(2e7, rel=0.02)


def test_crossing_of_a_falling_transfer():
    inputs = [k * 0.01 for k in range(181)]
    outputs = [1.8 - 2 * value for value in inputs]
    assert figures.crossing(inputs, [out - ramp for out, ramp in zip(outputs, inputs)], 0.0) == pytest.approx(0.6)


def test_recovery_time_in_each_direction():
    times = [k * 0.1e-6 for k in range(51)]
    falling = [1.2 if time < 1e-6 else 1.2 - 0.5 * (time - 1e-6) / 1e-6 for time in times]
    rising = [0.3 if time < 1e-6 else 0.3 + 0.25 * (time - 1e-6) / 1e-6 for time in times]
    assert figures.recovery_time(times, falling, 0.8, 1e-6, rising=False) == pytest.approx(0.8e-6)
    assert figures.recovery_time(times, rising, 0.8, 1e-6, rising=True) == pytest.approx(2.0e-6)
    with pytest.raises(figures.MeasureError):
        figures.recovery_time(times, falling, 0.8, 1e-6, rising=True)


def test_recovery_ignores_crossings_before_the_step():
    times = [k * 0.1e-6 for k in range(51)]
    out = [0.2 if time < 0.45e-6 else 1.2 if time < 1.45e-6 else 0.2 for time in times]
    assert figures.recovery_time(times, out, 0.8, 1e-6, rising=False) == pytest.approx(0.44e-6)
    with pytest.raises(figures.MeasureError):
        figures.recovery_time(times, out, 0.8, 1e-6, rising=True)


def test_read_number_of_an_echoed_value(tmp_path):
    (tmp_path / "wait_end.txt").write_text("6.0010000e-05\n")
    assert figures.read_number(tmp_path / "wait_end.txt") == pytest.approx(60.01e-6)


def test_read_number_refuses_missing_empty_and_garbled_files(tmp_path):
    with pytest.raises(figures.MeasureError):
        figures.read_number(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(figures.MeasureError):
        figures.read_number(tmp_path / "empty.txt")
    (tmp_path / "garbled.txt").write_text("cal_rise = failed\n")
    with pytest.raises(figures.MeasureError):
        figures.read_number(tmp_path / "garbled.txt")


def test_value_at_refuses_a_point_outside_the_sweep():
    with pytest.raises(figures.MeasureError):
        figures.value_at([-40, 0, 25], [0.90, 0.901, 0.902], 27)


def ideal_trim(codes=64):
    """VREF of the nominal string: 500 segments over the 293 - code below the tap."""
    return [0.47 * 500 / (293 - code) for code in range(codes)]


def test_trim_transfer_of_the_nominal_string():
    steps, down, up, reversals = figures.trim_transfer(list(range(64)), ideal_trim())
    assert min(steps) == pytest.approx(100 / 292, rel=1e-9)
    assert max(steps) == pytest.approx(100 / 230, rel=1e-9)
    assert down == pytest.approx((1 - 261 / 293) * 100, rel=1e-9)
    assert up == pytest.approx((261 / 230 - 1) * 100, rel=1e-9)
    assert reversals == 0


def test_trim_transfer_counts_a_flat_step_and_a_reversal():
    volts = ideal_trim()
    volts[24] = volts[23]
    volts[41], volts[42] = volts[42], volts[41]
    steps, _, _, reversals = figures.trim_transfer(list(range(64)), volts)
    assert reversals == 2
    assert steps[23] == 0


def test_trim_transfer_of_a_reversed_string_is_all_reversals():
    steps, down, up, reversals = figures.trim_transfer(list(range(64)), ideal_trim()[::-1])
    assert reversals == 63
    assert down < 0 and up < 0


def test_trim_transfer_refuses_missing_codes():
    with pytest.raises(figures.MeasureError):
        figures.trim_transfer(list(range(32)), ideal_trim(32))
    with pytest.raises(figures.MeasureError):
        figures.trim_transfer([0, 2, 1] + list(range(3, 64)), ideal_trim())


def test_trim_bench_from_a_file(tmp_path):
    (tmp_path / "trim.txt").write_text("".join(f" {code} {volt:.9f}\n" for code, volt in enumerate(ideal_trim())))
    done = subprocess.run([sys.executable, str(pathlib.Path(figures.__file__)), "trim", str(tmp_path)],
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 0
    values = dict(line.split(" = ") for line in done.stdout.strip().splitlines())
    assert float(values["step_min_pct"]) == pytest.approx(0.342466, rel=1e-5)
    assert float(values["range_down_pct"]) == pytest.approx(10.9215, rel=1e-5)
    assert float(values["reversals"]) == 0


def test_tc_bench_reports_the_shift_from_code_100000(tmp_path):
    temperatures = [-40, 27, 85]
    (tmp_path / "tc.txt").write_text("".join(f" {t} {0.9 + 2e-5 * t}\n" for t in temperatures))
    (tmp_path / "tc_mid.txt").write_text("".join(f" {t} {0.9 + 1e-5 * t}\n" for t in temperatures))
    done = subprocess.run([sys.executable, str(pathlib.Path(figures.__file__)), "tc", str(tmp_path)],
                          capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 0
    values = dict(line.split(" = ") for line in done.stdout.strip().splitlines())
    tc_code = 2e-5 * 125 / (0.9 + 2e-5 * 24) / 125 * 1e6
    tc_mid = 1e-5 * 125 / (0.9 + 1e-5 * 24) / 125 * 1e6
    assert float(values["tc_ppm"]) == pytest.approx(tc_code, rel=1e-4)
    assert float(values["tc_shift_ppm"]) == pytest.approx(tc_code - tc_mid, rel=1e-4)


def test_tc_bench_refuses_a_missing_or_other_sweep_at_code_100000(tmp_path):
    (tmp_path / "tc.txt").write_text(" -40 0.9\n 27 0.9001\n 85 0.9002\n")
    command = [sys.executable, str(pathlib.Path(figures.__file__)), "tc", str(tmp_path)]
    assert subprocess.run(command, capture_output=True, text=True).returncode != 0
    (tmp_path / "tc_mid.txt").write_text(" -40 0.9\n 30 0.9001\n 85 0.9002\n")
    assert subprocess.run(command, capture_output=True, text=True).returncode != 0


def change_run(fall=152e-6, moved=153e-6, rise=161e-6, new=0.93, late=None):
    """A run with done high from 92 us, the pins changed at 150.3 us, the select moved and VREF settling to new."""
    times = [index * 0.1e-6 for index in range(2001)]
    done, vref, select = [], [], []
    for time in times:
        high = 92e-6 <= time < fall or time >= rise
        if late is not None and late <= time < late + 1e-6:
            high = False
        done.append(1.0 if high else 0.0)
        select.append(32.0 if time < moved else 40.0)
        vref.append(0.9 if time < moved else new - (new - 0.9) * math.exp(-(time - moved) / 1e-6))
    return times, vref, done, select


def test_trim_change_times_from_the_pin_change():
    times, vref, done, select = change_run()
    low, order, high, error, final = figures.trim_change(times, vref, done, select, 150.3e-6)
    assert low == pytest.approx(1.7e-6, abs=0.2e-6)
    assert order == pytest.approx(1.0e-6, abs=0.2e-6)
    assert high == pytest.approx(8.0e-6, abs=0.2e-6)
    assert final == pytest.approx(0.93, rel=1e-6)
    assert error == pytest.approx(0.03 * math.exp(-8.0) / 0.93 * 100, rel=0.2)


def test_trim_change_gives_a_negative_order_when_the_select_moves_first():
    times, vref, done, select = change_run(fall=153e-6, moved=152e-6, rise=160e-6)
    low, order, high, _, _ = figures.trim_change(times, vref, done, select, 150.3e-6)
    assert low == pytest.approx(2.7e-6, abs=0.2e-6)
    assert order == pytest.approx(-1.0e-6, abs=0.2e-6)
    assert high == pytest.approx(8.0e-6, abs=0.2e-6)


def test_trim_change_sees_vref_still_moving_when_done_rises():
    times, vref, done, select = change_run(fall=151.2e-6, moved=151.3e-6, rise=151.8e-6)
    _, _, _, error, _ = figures.trim_change(times, vref, done, select, 150.3e-6)
    assert error > 1


def test_trim_change_refuses_done_low_at_the_change_or_falling_again():
    times, vref, done, select = change_run(fall=140e-6)
    with pytest.raises(figures.MeasureError):
        figures.trim_change(times, vref, done, select, 150.3e-6)
    times, vref, done, select = change_run(late=170e-6)
    with pytest.raises(figures.MeasureError):
        figures.trim_change(times, vref, done, select, 150.3e-6)


def test_trim_change_refuses_a_run_without_the_rise_or_the_new_select():
    times, vref, done, select = change_run(rise=1)
    with pytest.raises(figures.MeasureError):
        figures.trim_change(times, vref, done, select, 150.3e-6)
    times, vref, done, select = change_run(moved=1)
    with pytest.raises(figures.MeasureError):
        figures.trim_change(times, vref, done, select, 150.3e-6)


def test_rising_edges_counts_only_inside_the_window():
    times = [k * 1e-6 for k in range(10)]
    levels = [0, 1, 0, 1, 1, 0, 1, 0, 0, 1]
    assert figures.rising_edges(times, levels, 0) == 4
    assert figures.rising_edges(times, levels, 2.5e-6) == 3
    assert figures.rising_edges(times, levels, 2.5e-6, stop=7e-6) == 2


def test_window_peak_takes_either_sign_in_either_order():
    times = [0, 1e-6, 2e-6, 3e-6]
    assert figures.window_peak(times, [0, -3e-3, 2e-3, 9], 0.5e-6, 2.5e-6) == pytest.approx(3e-3)
    assert figures.window_peak(times, [0, 2e-3, -3e-3, 9], 0.5e-6, 2.5e-6) == pytest.approx(3e-3)
    with pytest.raises(figures.MeasureError):
        figures.window_peak(times, [0, 1, 2, 3], 1.2e-6, 1.8e-6)


def test_read_numbers_of_an_echoed_pair(tmp_path):
    (tmp_path / "pair.txt").write_text("1.7022e-04 1.9022e-04\n")
    assert figures.read_numbers(tmp_path / "pair.txt", 2) == [1.7022e-04, 1.9022e-04]
    (tmp_path / "one.txt").write_text("1.7e-04\n")
    (tmp_path / "garbled.txt").write_text("1.7e-04 soon\n")
    for name in ("one.txt", "garbled.txt", "missing.txt"):
        with pytest.raises(figures.MeasureError):
            figures.read_numbers(tmp_path / name, 2)


def sleep_run(sleep=170.22e-6, wake=190.22e-6, fall_delay=20e-9, done_rise=224e-6, tau=2e-6, stop=245.22e-6, step=0.05e-6):
    """VREF, CAL_DONE and PD of a power-down pulse: VREF falls to zero in the sleep and returns from the wake."""
    times = [k * step for k in range(int(round(stop / step)) + 1)]
    vref, done, pd = [], [], []
    for time in times:
        if time < sleep:
            vref.append(0.9)
        elif time < wake:
            vref.append(0.9 * math.exp(-(time - sleep) / 0.5e-6))
        else:
            vref.append(0.9 * (1 - math.exp(-(time - wake) / tau)))
        done.append(1.0 if time < sleep + fall_delay or time >= done_rise else 0.0)
        pd.append(1.0 if sleep < time < wake else 0.0)
    return times, vref, done, pd


def test_wake_time_waits_for_done():
    times, vref, done, _ = sleep_run()
    assert figures.wake_time(times, vref, done, 190.22e-6) == pytest.approx(224e-6 - 190.22e-6, abs=0.1e-6)


def test_wake_time_sees_vref_still_moving():
    times, vref, done, _ = sleep_run(tau=6e-6, done_rise=200e-6)
    assert figures.wake_time(times, vref, done, 190.22e-6) == pytest.approx(6e-6 * math.log(100), abs=0.3e-6)


def test_wake_time_against_the_value_before_pd_sees_a_dead_core():
    times, vref, done, _ = sleep_run()
    dead = [value if time < 190.22e-6 else 0.95 * value for time, value in zip(times, vref)]
    assert figures.wake_time(times, dead, done, 190.22e-6) == pytest.approx(224e-6 - 190.22e-6, abs=0.1e-6)
    held = figures.wake_time(times, dead, done, 190.22e-6, final=0.9)
    assert held == pytest.approx(times[-1] - 190.22e-6, abs=0.1e-6)
    assert figures.wake_time(times, vref, done, 190.22e-6, final=0.9) == pytest.approx(224e-6 - 190.22e-6, abs=0.1e-6)


def test_input_offset_is_vcore_minus_fb():
    times = [index * 1e-6 for index in range(11)]
    vcore = [0.470] * 11
    fb = [0.4702 if time < 5e-6 else 0.4695 for time in times]
    assert figures.input_offset(times, vcore, fb, 6e-6, 10e-6) == pytest.approx(0.5e-3)
    assert figures.input_offset(times, vcore, fb, 0, 4e-6) == pytest.approx(-0.2e-3)


def test_wake_time_refuses_done_low_at_the_end():
    times, vref, done, _ = sleep_run()
    done[-1] = 0.0
    with pytest.raises(figures.MeasureError):
        figures.wake_time(times, vref, done, 190.22e-6)


def test_power_down_times_the_fall_from_pd():
    times, vref, done, pd = sleep_run(fall_delay=0.3e-6)
    fall, asleep = figures.power_down(times, vref, done, pd, 170.22e-6, 190.22e-6)
    assert fall == pytest.approx(0.3e-6, abs=0.06e-6)
    assert asleep == pytest.approx(0.9 * math.exp(-15e-6 / 0.5e-6), rel=1e-3)


def test_power_down_refuses_done_low_before_or_high_through_the_sleep():
    times, vref, done, pd = sleep_run()
    early = [0.0 if 160e-6 < time < 224e-6 else level for time, level in zip(times, done)]
    with pytest.raises(figures.MeasureError):
        figures.power_down(times, vref, early, pd, 170.22e-6, 190.22e-6)
    held = [1.0] * len(done)
    with pytest.raises(figures.MeasureError):
        figures.power_down(times, vref, held, pd, 170.22e-6, 190.22e-6)


def write_wrdata(path, times, columns):
    """A wrdata table, with the scale before every vector as ngspice writes it."""
    lines = []
    for index, time in enumerate(times):
        lines.append(" ".join(f"{time:.9e} {column[index]:.9e}" for column in columns))
    path.write_text("\n".join(lines) + "\n")


def startup_run(place, wake_code=31, searches_after=0):
    """A whole startup table: calibration to code 31, VTRIM change, PD pulse and wake."""
    step = 0.05e-6
    times = [k * step for k in range(int(round(245.22e-6 / step)) + 1)]
    columns = [[] for _ in range(10)]
    for time in times:
        done = 1.0 if 92e-6 <= time < 151.9e-6 or 160.9e-6 <= time < 170.24e-6 or time >= 224e-6 else 0.0
        cal = 1.0 if 60e-6 <= time < 84e-6 or (searches_after and 200e-6 <= time < 210e-6) else 0.0
        if time < 152.9e-6:
            vref = 0.9
        elif time < 170.22e-6:
            vref = 0.93
        elif time < 190.22e-6:
            vref = 0.0
        else:
            vref = 0.93 * (1 - math.exp(-(time - 190.22e-6) / 2e-6))
        vcore = 0.47
        fb = vcore - (0.2e-3 if time < 200e-6 else -0.3e-3)
        select = 32 if time < 152.9e-6 else 40
        code = 31 if time < 190.22e-6 else wake_code
        pd = 1.0 if 170.22e-6 < time < 190.22e-6 else 0.0
        current = -37e-6 if time < 170.22e-6 or time > 195e-6 else -0.05e-6
        for column, value in zip(columns, (vref, vcore, fb, done * 1.8, current, select, cal * 1.8, code, pd * 1.8)):
            column.append(value)
        columns[9].append(0.0)
    write_wrdata(place / "startup.txt", times, columns[:9])
    (place / "change.txt").write_text("1.503e-04\n")
    (place / "wait_end.txt").write_text("6.0e-05\n")
    (place / "powerdown.txt").write_text("1.7022e-04 1.9022e-04\n")


def bench_figures(bench, place):
    result = subprocess.run([sys.executable, str(pathlib.Path(figures.__file__)), bench, str(place)], capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return result.returncode, values, result.stderr


def test_startup_bench_reports_the_power_down_and_wake(tmp_path):
    startup_run(tmp_path)
    code, values, error = bench_figures("startup", tmp_path)
    assert code == 0, error
    assert values["vos_res_mv"] == pytest.approx(0.2, rel=1e-3)
    assert values["pd_done_low_us"] == pytest.approx(0.02, abs=0.06)
    assert values["vref_asleep_mv"] == 0
    assert values["wake_us"] == pytest.approx(224 - 190.22, abs=0.1)
    assert values["wake_searches"] == 0
    assert values["wake_code_change"] == 0
    assert values["vos_wake_mv"] == pytest.approx(0.3, rel=1e-3)
    assert values["vos_wake_signed_mv"] == pytest.approx(-0.3, rel=1e-3)
    assert values["vtrim_done_high_us"] == pytest.approx(8.0, abs=0.1)


def test_startup_bench_counts_a_search_and_a_new_code_after_the_wake(tmp_path):
    startup_run(tmp_path, wake_code=33, searches_after=1)
    code, values, error = bench_figures("startup", tmp_path)
    assert code == 0, error
    assert values["wake_searches"] == 1
    assert values["wake_code_change"] == 2


def test_startup_bench_fails_without_the_power_down_times(tmp_path):
    startup_run(tmp_path)
    (tmp_path / "powerdown.txt").unlink()
    code, _, error = bench_figures("startup", tmp_path)
    assert code != 0 and "powerdown.txt" in error


def powerdown_run(place, pd_in_search=True, searches=1):
    """A powerdown table: PD in the search at 70.22 us for 101 us, then a whole calibration."""
    step = 0.1e-6
    times = [k * step for k in range(int(round(271.22e-6 / step)) + 1)]
    columns = [[] for _ in range(9)]
    start, stop = (60e-6, 70.3e-6) if pd_in_search else (40e-6, 60e-6)
    for time in times:
        asleep = 70.22e-6 < time < 171.22e-6
        cal = 1.0 if start <= time < stop or (searches and 221e-6 <= time < 245e-6) or (searches > 1 and 246e-6 <= time < 250e-6) else 0.0
        done = 1.0 if time >= 253e-6 else 0.0
        vref = 0.004 if asleep else 0.9
        current = -0.08e-6 if asleep else -37e-6
        fb = 0.47 - (0.4e-3 if time > 250e-6 else 5e-3)
        sleep_flop = 1.0 if 70.22e-6 < time < 173e-6 else 0.0
        for column, value in zip(columns, (vref, 0.47, fb, done * 1.8, current, cal * 1.8, 30, 1.8 if asleep else 0.0, sleep_flop * 1.8)):
            column.append(value)
    write_wrdata(place / "powerdown.txt", times, columns)
    (place / "powerdown_times.txt").write_text("7.022e-05 1.7122e-04\n")


def test_powerdown_bench_of_a_known_run(tmp_path):
    powerdown_run(tmp_path)
    code, values, error = bench_figures("powerdown", tmp_path)
    assert code == 0, error
    assert values["idd_pd_ua"] == pytest.approx(0.08, rel=1e-3)
    assert values["vref_pd_mv"] == pytest.approx(4.0, rel=1e-3)
    assert values["sleep_release_us"] == pytest.approx(173 - 171.22, abs=0.15)
    assert values["recal_searches"] == 1
    assert values["recal_us"] == pytest.approx(253 - 171.22, abs=0.15)
    assert values["vos_res_mv"] == pytest.approx(0.4, rel=1e-3)
    assert values["idd_ua"] == pytest.approx(37, rel=1e-3)


def test_powerdown_bench_counts_every_search_after_the_wake(tmp_path):
    powerdown_run(tmp_path, searches=2)
    code, values, error = bench_figures("powerdown", tmp_path)
    assert code == 0, error
    assert values["recal_searches"] == 2


def test_powerdown_bench_refuses_pd_outside_a_search(tmp_path):
    powerdown_run(tmp_path, pd_in_search=False)
    code, _, error = bench_figures("powerdown", tmp_path)
    assert code != 0 and "search" in error


def test_powerdown_bench_refuses_a_garbled_table(tmp_path):
    powerdown_run(tmp_path)
    text = (tmp_path / "powerdown.txt").read_text().splitlines()
    text[5] = text[5].replace("e-", "x-", 1)
    (tmp_path / "powerdown.txt").write_text("\n".join(text) + "\n")
    code, _, error = bench_figures("powerdown", tmp_path)
    assert code != 0 and "not numeric" in error
