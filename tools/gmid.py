#!/usr/bin/env python3
"""gm/ID tables of the kit's core devices."""

import argparse
import os
import pathlib
import subprocess
import sys

DEVICES = {
    "nfet_01v8": 1,
    "pfet_01v8": -1,
    "pfet_01v8_lvt": -1,
}
LENGTHS = [0.5, 1, 2, 4, 8]
WIDTH = 10.0
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ff_hot": ("ff", 85)}
QUANTITIES = ["gm", "id", "gds", "cgg"]


def device_lines(device, sign):
    lines = []
    for index, length in enumerate(LENGTHS):
        junction = 0.29 * WIDTH
        perimeter = 2 * (WIDTH + 0.29)
        lines.append(f"vd{index} d{index} 0 {sign * 0.9}")
        lines.append(f"xm{index} d{index} g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} "
                     f"ad={junction:.3f} as={junction:.3f} pd={perimeter:.2f} ps={perimeter:.2f}")
    return lines


def deck(device, sign, process, temp, output):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    probes = [f"@m.xm{index}.msky130_fd_pr__{device}[{name}]" for index in range(len(LENGTHS)) for name in QUANTITIES]
    sweep = "0 1.8 0.01" if sign > 0 else "0 -1.8 -0.01"
    return "\n".join([
        f"* gm/ID sweep of {device} at {process} {temp} C",
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
        f".temp {temp}",
        "vg g 0 0",
        *device_lines(device, sign),
        ".control",
        "save " + " ".join(probes),
        f"dc vg {sweep}",
        f"wrdata {output} " + " ".join(probes),
        ".endc",
        ".end",
    ]) + "\n"


def read_table(path):
    rows = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(LENGTHS) * len(QUANTITIES):
            raise SystemExit(f"gmid: unexpected row in {path}: {line[:80]}")
        rows.append([float(word) for word in words])
    if not rows:
        raise SystemExit(f"gmid: {path} holds no data")
    return rows


def tabulate(rows, sign):
    table = []
    for row in rows:
        vgs = abs(row[0])
        for index, length in enumerate(LENGTHS):
            base = 2 * len(QUANTITIES) * index
            gm, current, gds, cgg = (abs(row[base + 2 * k + 1]) for k in range(len(QUANTITIES)))
            if current <= 0:
                continue
            table.append((length, vgs, current / WIDTH, gm / current, gm / gds if gds > 0 else float("inf"),
                          cgg / WIDTH, gm / (2 * 3.141592653589793 * cgg) if cgg > 0 else 0.0))
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    for corner, (process, temp) in CORNERS.items():
        for device, sign in DEVICES.items():
            name = f"{device}_{corner}"
            print(f"gmid: sweeping {device} at {process}, {temp} C", flush=True)
            (folder / f"{name}.sp").write_text(deck(device, sign, process, temp, f"{name}.raw.txt"))
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
            (folder / f"{name}.log").write_text(done.stdout + done.stderr)
            if done.returncode != 0 or "error" in done.stdout.lower():
                sys.exit(f"gmid: ngspice failed on {name}, see {folder / (name + '.log')}")

            # Write one table a device and corner
            table = tabulate(read_table(folder / f"{name}.raw.txt"), sign)
            with open(folder / f"{name}.csv", "w") as handle:
                handle.write("l_um,vgs_v,id_per_w_a_um,gm_id_per_v,gm_gds,cgg_per_w_f_um,ft_hz\n")
                for entry in table:
                    handle.write(",".join(f"{value:.6g}" for value in entry) + "\n")
    print(f"gmid: tables written to {folder}")


if __name__ == "__main__":
    main()
