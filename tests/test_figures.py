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
