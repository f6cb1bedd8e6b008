#!/usr/bin/env python3
"""Start-up plot for the datasheet."""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import figures  # noqa: E402

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the startup bench, holding startup.txt")
    parser.add_argument("--out", default="doc/startup_tt.png")
    parser.add_argument("--title", default="startup bench, tt, 1.8 V, 27 C")
    arguments = parser.parse_args()

    # Read the bench's own data
    print(f"plot_startup: reading {arguments.run}/startup.txt")
    times, vref, vcore, fb, done, current = figures.pairs(figures.read_table(pathlib.Path(arguments.run) / "startup.txt", 10))
    micro = [time * 1e6 for time in times]

    # Draw output, core, done and supply current
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(7, 6.5), sharex=True, height_ratios=[2, 1, 1])
    upper.plot(micro, vref, label="VREF", linewidth=0.8)
    upper.plot(micro, vcore, label="VCORE", linewidth=0.8)
    upper.plot(micro, [level * max(vref) / max(done) for level in done], label="CAL_DONE (scaled)", linewidth=0.8)
    upper.set_ylabel("V")
    upper.legend(loc="upper right", fontsize=8)
    upper.set_title(arguments.title)
    residual = [(core - feedback) * 1e3 for core, feedback in zip(vcore, fb)]
    middle.plot(micro, residual, linewidth=0.8, color="tab:red")
    middle.set_ylim(-20, 20)
    middle.set_ylabel("VCORE - FB (mV)")
    lower.plot(micro, [-value * 1e6 for value in current], linewidth=0.8, color="tab:gray")
    lower.set_ylabel("IDD (uA)")
    lower.set_ylim(0, 100)
    lower.set_xlabel("time (us)")
    for axis in (upper, middle, lower):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=90)
    print(f"plot_startup: wrote {arguments.out}")


if __name__ == "__main__":
    main()
