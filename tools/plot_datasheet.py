#!/usr/bin/env python3
"""Datasheet plots."""

import argparse
import cmath
import math
import pathlib
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import figures  # noqa: E402
import plotdata  # noqa: E402
from figures import MeasureError  # noqa: E402

import matplotlib  # noqa: E402
import matplotlib.ticker  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = {"tt": "tt, 1.8 V, 27 C", "slow": "slow, 1.6 V, -40 C", "fast": "fast, 2.0 V, 85 C"}
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
SIZE = (6.4, 3.6)
DPI = 80


def bench_folder(run, bench, corner):
    place = pathlib.Path(run) / "spec" / bench / corner
    if not place.is_dir():
        raise MeasureError(f"{place} is missing, so the {bench} bench was not run at {corner}")
    return place


def netlist_label(place):
    """Whether the run simulated the drawn core from its extraction or from its schematic."""
    cells = pathlib.Path(place) / "cells.spice"
    if not cells.is_file():
        raise MeasureError(f"{cells} is missing")
    lines = cells.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.lower().startswith(".subckt iglrefcal_core "):
            return "extracted core" if index and "extracted" in lines[index - 1] else "schematic core"
    raise MeasureError(f"{cells} holds no iglrefcal_core")


def common_label(places):
    labels = {netlist_label(place) for place in places}
    if len(labels) != 1:
        raise MeasureError(f"the corners were run on different netlists: {', '.join(sorted(labels))}")
    return labels.pop()


def unwrapped_phase(gains):
    """Phase in degrees, continuous from the first point."""
    phases, total, previous = [], cmath.phase(gains[0]), cmath.phase(gains[0])
    for gain in gains:
        turn = cmath.phase(gain) - previous
        turn -= 2 * math.pi * round(turn / (2 * math.pi))
        total += turn
        previous = cmath.phase(gain)
        phases.append(math.degrees(total))
    return phases


def read_residuals(path):
    """Residual offsets in mV, one a line, blank lines allowed."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            value = float(line)
        except ValueError:
            raise MeasureError(f"{path}:{number} is not a number: {line[:40]}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number} is not finite")
        values.append(value)
    if len(values) < 2:
        raise MeasureError(f"{path} holds fewer than two values")
    return values


def summary(values):
    """Count, mean, standard deviation (n - 1) and the value of largest magnitude."""
    return len(values), statistics.fmean(values), statistics.stdev(values), max(values, key=abs)


# Bench data

def tc_curves(run):
    curves = {}
    for corner in CORNERS:
        temperatures, vref = figures.pairs(figures.read_table(bench_folder(run, "tc", corner) / "tc.txt", 2))
        curves[corner] = (temperatures, vref, figures.box_tc_ppm(temperatures, vref))
    return curves


def startup_trace(run, corner="tt"):
    place = bench_folder(run, "startup", corner)
    columns = figures.pairs(figures.read_table(place / "startup.txt", 18))
    cal_rise = figures.read_number(place / "wait_end.txt")

    # Cut the run at the change of VTRIM that follows the calibration
    change = figures.read_number(place / "change.txt")
    kept = [index for index, time in enumerate(columns[0]) if time <= change]
    times, vref, vcore, _, done, current, *_ = [[column[index] for index in kept] for column in columns]
    if max(done) <= 0 or done[-1] <= max(done) / 2:
        raise MeasureError("CAL_DONE never rose and stayed high")
    done_rise = max((time for time, level in zip(times, done) if level <= max(done) / 2), default=times[0])
    return times, vref, vcore, done, current, cal_rise, done_rise


def loop_curves(run):
    curves = {}
    for corner in CORNERS:
        place = bench_folder(run, "loop", corner)
        voltage_rows = figures.read_table(place / "loop_voltage.txt", 12)
        current_rows = figures.read_table(place / "loop_current.txt", 12)
        frequencies = [row[0] for row in voltage_rows]
        voltage_run = [tuple(complex(row[3 * k + 1], row[3 * k + 2]) for k in range(3)) for row in voltage_rows]
        current_run = [tuple(complex(row[3 * k + 1], row[3 * k + 2]) for k in range(4)) for row in current_rows]
        gains = figures.loop_gain(voltage_run, current_run)
        margin, crossover = figures.phase_margin(frequencies, gains)
        magnitude = [20 * math.log10(abs(gain)) for gain in gains]
        curves[corner] = (frequencies, magnitude, unwrapped_phase(gains), margin, crossover)
    return curves


def psrr_curves(run):
    return {corner: plotdata.psrr_curve(figures.read_table(bench_folder(run, "psrrac", corner) / "psrrac.txt", 6)) for corner in CORNERS}


def noise_curve(run, corner="tt"):
    frequencies, density = figures.pairs(figures.read_table(bench_folder(run, "vrefnoise", corner) / "vrefnoise.txt", 2))
    return frequencies, density


# Plots

def finish(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=DPI, metadata={"Software": "tools/plot_datasheet.py"})
    plt.close(figure)
    print(f"plot_datasheet: wrote {out} ({pathlib.Path(out).stat().st_size // 1024} kB)")


def draw_tc(curves, label, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, (temperatures, vref, tc) in curves.items():
        axis.plot(temperatures, [volt * 1e3 for volt in vref], color=COLOURS[corner], label=f"{CORNERS[corner]}, {tc:.1f} ppm/C")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF (mV)")
    axis.set_title(f"VREF over temperature, mid-scale code, tc bench, {label}", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    finish(figure, out)


def draw_startup(trace, label, out, corner="tt"):
    times, vref, vcore, done, current, cal_rise, done_rise = trace
    micro = [time * 1e6 for time in times]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True, height_ratios=[2, 1])
    upper.plot(micro, vref, label="VREF", linewidth=0.8)
    upper.plot(micro, vcore, label="VCORE", linewidth=0.8)
    upper.plot(micro, done, label="CAL_DONE", linewidth=0.8, color="tab:gray")
    for time, name in ((cal_rise, "CAL rises"), (done_rise, "CAL_DONE rises")):
        upper.axvline(time * 1e6, color="black", linewidth=0.5, linestyle="--")
        upper.text(time * 1e6 + 1, 1.55, name, fontsize=7)
    upper.set_ylabel("V")
    upper.set_ylim(-0.05, 1.9)
    upper.legend(loc="center right", fontsize=7)
    upper.set_title(f"Power-up and calibration, startup bench, {CORNERS[corner]}, {label}", fontsize=9)
    lower.plot(micro, [-value * 1e6 for value in current], linewidth=0.8, color="tab:purple")
    lower.set_ylabel("IDD (uA)")
    lower.set_ylim(0, 100)
    lower.set_xlabel("time from the start of the supply ramp (us)")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    finish(figure, out)


def draw_loop(curves, label, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    for corner, (frequencies, magnitude, phase, margin, crossover) in curves.items():
        upper.semilogx(frequencies, magnitude, color=COLOURS[corner], label=f"{CORNERS[corner]}, {margin:.1f} deg at {crossover / 1e3:.0f} kHz")
        lower.semilogx(frequencies, phase, color=COLOURS[corner])
    upper.axhline(0, color="black", linewidth=0.5)
    upper.set_ylabel("loop gain (dB)")
    upper.legend(fontsize=7)
    upper.set_title(f"Buffer loop gain, rated load, loop bench, {label}", fontsize=9)
    lower.axhline(-180, color="black", linewidth=0.5)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axis in (upper, lower):
        axis.grid(True, which="both", linewidth=0.3)
    finish(figure, out)


def draw_psrr(curves, label, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, (frequencies, curve) in curves.items():
        axis.semilogx(frequencies, curve, color=COLOURS[corner], label=CORNERS[corner])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title(f"PSRR of VREF, rated load, psrrac bench, {label}", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    finish(figure, out)


def draw_noise(curve, label, out, corner="tt"):
    frequencies, density = curve
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(frequencies, [value * 1e9 for value in density], color=COLOURS[corner])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density (nV/rtHz)")
    axis.set_title(f"VREF noise density, estimate from .noise, vrefnoise bench, {CORNERS[corner]}, {label}", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    finish(figure, out)


def draw_residuals(values, source, out):
    count, mean, sigma, largest = summary(values)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.hist(values, bins=min(50, max(10, count // 20)), color="tab:blue")
    axis.set_xlabel("residual offset after calibration (mV)")
    axis.set_ylabel("draws")
    axis.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axis.set_title(f"Residual offset, {source}, {count} draws", fontsize=9)
    axis.text(0.02, 0.95, f"mean {mean:.3f} mV\nsigma {sigma:.3f} mV\nlargest {largest:.3f} mV", transform=axis.transAxes,
              fontsize=7, verticalalignment="top")
    axis.grid(True, linewidth=0.3)
    finish(figure, out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", help="output folder of signoff sim with tc, loop, psrrac and vrefnoise at tt, slow and fast")
    parser.add_argument("--startup", help="output folder of signoff sim with startup at tt, if not the same")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--residuals", help="text file of residual offsets in mV, one a line")
    parser.add_argument("--residual-source", default="behavioural model", help="where the residual offsets come from, for the title")
    arguments = parser.parse_args()
    if not arguments.run and not arguments.residuals:
        parser.error("give a run folder, --residuals or both")
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    try:
        if arguments.run:
            run = pathlib.Path(arguments.run)

            # Draw the temperature sweep
            print(f"plot_datasheet: reading tc from {run}")
            label = common_label(bench_folder(run, "tc", corner) for corner in CORNERS)
            draw_tc(tc_curves(run), label, out / "datasheet_tc.png")

            # Draw the power-up at tt
            startup = pathlib.Path(arguments.startup) if arguments.startup else run
            print(f"plot_datasheet: reading startup at tt from {startup}")
            draw_startup(startup_trace(startup), netlist_label(bench_folder(startup, "startup", "tt")), out / "datasheet_startup.png")

            # Draw the loop gain
            print("plot_datasheet: reading loop")
            label = common_label(bench_folder(run, "loop", corner) for corner in CORNERS)
            draw_loop(loop_curves(run), label, out / "datasheet_loop.png")

            # Draw the supply rejection
            print("plot_datasheet: reading psrrac")
            label = common_label(bench_folder(run, "psrrac", corner) for corner in CORNERS)
            draw_psrr(psrr_curves(run), label, out / "datasheet_psrr.png")

            # Draw the output noise at tt
            print("plot_datasheet: reading vrefnoise at tt")
            draw_noise(noise_curve(run), netlist_label(bench_folder(run, "vrefnoise", "tt")), out / "datasheet_noise.png")

        # Draw the residual offsets
        if arguments.residuals:
            print(f"plot_datasheet: reading {arguments.residuals}")
            draw_residuals(read_residuals(arguments.residuals), arguments.residual_source, out / "datasheet_residual.png")
    except (MeasureError, OSError, ValueError, IndexError) as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main()
