"""Datasheet plots"""

import cmath
import math
import pathlib
import statistics
import subprocess
import sys

import pytest
from PIL import Image

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "bench"))
import plot_datasheet  # noqa: E402
from figures import MeasureError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "tools" / "plot_datasheet.py"
EXTRACTED = "* The cells of bench x\n* iglrefcal_core, extracted by Magic\n.subckt iglrefcal_core VDD VSS VCORE IPTAT IZTC_AMP IZTC_DAC SLEEP SLEEP_B\n.ends\n"
SCHEMATIC = "* The cells of bench x\n* iglrefcal_core\n.subckt iglrefcal_core VDD VSS VCORE IPTAT IZTC_AMP IZTC_DAC SLEEP SLEEP_B\n.ends\n"


def log_frequencies(low, high, per_decade=20):
    count = int(round(math.log10(high / low) * per_decade))
    return [low * 10 ** (k / per_decade) for k in range(count + 1)]


def loop_gain(frequency, poles=(200.0, 1e6), gain=1500.0):
    value = complex(gain)
    for pole in poles:
        value /= 1 + 1j * frequency / pole
    return value


def write_bench(run, bench, corner, files, cells=EXTRACTED):
    place = run / "spec" / bench / corner
    place.mkdir(parents=True, exist_ok=True)
    (place / "cells.spice").write_text(cells)
    for name, text in files.items():
        (place / name).write_text(text)


def complex_columns(frequency, values):
    return " ".join(f"{frequency:.9e} {value.real:.9e} {value.imag:.9e}" for value in values)


def write_run(run, corners=("tt", "slow", "fast"), cells=EXTRACTED):
    for number, corner in enumerate(corners):
        temperatures = range(-40, 90, 5)
        tc = "".join(f"{temp} {0.9 + 1e-5 * (number + 1) * (temp - 27):.9e}\n" for temp in temperatures)
        write_bench(run, "tc", corner, {"tc.txt": tc}, cells)

        voltage, current = [], []
        for frequency in log_frequencies(1, 1e8):
            gain = loop_gain(frequency, gain=1500.0 * (number + 1))
            voltage.append(complex_columns(frequency, [-gain, 1, 0, 1]))
            current.append(complex_columns(frequency, [0, 0, -1e12, 1]))
        write_bench(run, "loop", corner, {"loop_voltage.txt": "\n".join(voltage) + "\n", "loop_current.txt": "\n".join(current) + "\n"}, cells)

        psrr = "".join(f"{complex_columns(f, [1e-3 * (1 + 1j * f / 1e3), 1])}\n" for f in log_frequencies(1, 1e7))
        write_bench(run, "psrrac", corner, {"psrrac.txt": psrr}, cells)

        noise = "".join(f"{f:.9e} {1e-6 / math.sqrt(f):.9e}\n" for f in log_frequencies(0.1, 1e7))
        write_bench(run, "vrefnoise", corner, {"vrefnoise.txt": noise}, cells)

    rows = []
    for step in range(2001):
        time = step * 0.1e-6
        done = 1.8 if time >= 92e-6 and not 152e-6 <= time < 161e-6 else 0.0
        vref = 0.9 * (1 - math.exp(-time / 5e-6))
        select = 32 if time < 153e-6 else 40
        rows.append(" ".join(f"{time:.9e} {value:.9e}" for value in (vref, 0.47, 0.47, done, -37e-6, select, 0.0, 31, 0.0)))
    write_bench(run, "startup", "tt", {"startup.txt": "\n".join(rows) + "\n", "wait_end.txt": "6.0e-05\n",
                                       "change.txt": "1.503e-04\n"}, cells)


def test_unwrapped_phase_passes_minus_180():
    frequencies = log_frequencies(1, 1e9)
    gains = [loop_gain(frequency, poles=(10.0, 1e4, 1e6)) for frequency in frequencies]
    phases = plot_datasheet.unwrapped_phase(gains)
    assert phases[0] == pytest.approx(math.degrees(cmath.phase(gains[0])))
    assert phases[-1] == pytest.approx(-270, abs=1)
    assert plot_datasheet.unwrapped_phase([loop_gain(10.0, poles=(10.0,))])[0] == pytest.approx(-45)


def test_loop_curves_read_margin_and_crossover(tmp_path):
    write_run(tmp_path)
    curves = plot_datasheet.loop_curves(tmp_path)
    frequencies, magnitude, phase, margin, crossover = curves["tt"]
    assert magnitude[0] == pytest.approx(20 * math.log10(1500), abs=0.01)
    assert crossover == pytest.approx(1500 * 200 / math.sqrt(1 + (1500 * 200 / 1e6) ** 2), rel=0.05)
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(crossover / 1e6)), abs=1)
    assert curves["fast"][3] < curves["slow"][3] < margin


def test_tc_curves_carry_the_box_coefficient(tmp_path):
    write_run(tmp_path)
    curves = plot_datasheet.tc_curves(tmp_path)
    temperatures, vref, tc = curves["slow"]
    assert tc == pytest.approx(2e-5 * 125 / statistics.fmean(vref) / 125 * 1e6, rel=1e-3)


def test_startup_trace_finds_its_edges(tmp_path):
    write_run(tmp_path)
    *_, cal_rise, done_rise = plot_datasheet.startup_trace(tmp_path)
    assert cal_rise == pytest.approx(60e-6)
    assert done_rise == pytest.approx(91.9e-6, abs=0.11e-6)


def test_startup_trace_refuses_a_run_without_its_change_time(tmp_path):
    write_run(tmp_path)
    (tmp_path / "spec" / "startup" / "tt" / "change.txt").unlink()
    with pytest.raises(MeasureError):
        plot_datasheet.startup_trace(tmp_path)


def test_netlist_label(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert plot_datasheet.netlist_label(tmp_path) == "extracted core"
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    assert plot_datasheet.netlist_label(tmp_path) == "schematic core"
    (tmp_path / "cells.spice").write_text("* nothing\n")
    with pytest.raises(MeasureError, match="no iglrefcal_core"):
        plot_datasheet.netlist_label(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="missing"):
        plot_datasheet.netlist_label(tmp_path)


def test_residuals_and_their_summary():
    values = plot_datasheet.read_residuals(CASES / "datasheet_residuals.txt")
    count, mean, sigma, largest = plot_datasheet.summary(values)
    assert count == 20
    assert mean == pytest.approx(sum(values) / 20)
    assert sigma == pytest.approx(statistics.stdev(values))
    assert largest == pytest.approx(-0.33)


def test_largest_residual_in_either_order():
    assert plot_datasheet.summary([-0.8, 0.3])[3] == -0.8
    assert plot_datasheet.summary([0.3, -0.8])[3] == -0.8
    assert plot_datasheet.summary([0.8, -0.3])[3] == 0.8
    assert plot_datasheet.summary([-0.3, 0.8])[3] == 0.8


def test_garbled_empty_or_missing_residuals_fail(tmp_path):
    with pytest.raises(MeasureError, match="not a number"):
        plot_datasheet.read_residuals(CASES / "datasheet_residuals_garbled.txt")
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(MeasureError, match="fewer"):
        plot_datasheet.read_residuals(tmp_path / "empty.txt")
    with pytest.raises(MeasureError, match="missing"):
        plot_datasheet.read_residuals(tmp_path / "absent.txt")


def test_every_plot_is_drawn_small(tmp_path):
    write_run(tmp_path / "run")
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run"), "--out", str(tmp_path / "doc"),
                           "--residuals", str(CASES / "datasheet_residuals.txt")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    names = ["datasheet_tc.png", "datasheet_startup.png", "datasheet_loop.png", "datasheet_psrr.png", "datasheet_noise.png", "datasheet_residual.png"]
    for name in names:
        size = (tmp_path / "doc" / name).stat().st_size
        assert 5_000 < size < 100_000, name
        with Image.open(tmp_path / "doc" / name) as image:
            assert image.text["Software"] == "tools/plot_datasheet.py"


def test_a_corner_not_run_fails(tmp_path):
    write_run(tmp_path, corners=("tt", "fast"))
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "--out", str(tmp_path / "doc")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "not run at slow" in done.stderr


def test_corners_on_different_netlists_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / "spec" / "tc" / "fast" / "cells.spice").write_text(SCHEMATIC)
    with pytest.raises(MeasureError, match="different netlists"):
        plot_datasheet.common_label(tmp_path / "spec" / "tc" / corner for corner in ("tt", "slow", "fast"))


def test_nothing_to_draw_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
