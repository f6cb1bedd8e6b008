"""Lines and command line shared by the netlist generators"""

import argparse
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def nfet(name, drain, gate, source, device, size, reason=None):
    """One single-finger nfet with its junction areas, body on VSS."""
    width, length = size
    junction = 0.29 * width
    perimeter = 2 * (width + 0.29)
    line = (f"{name} {drain} {gate} {source} VSS {device} w={width:g} l={length:g} "
            f"ad={junction:.3f} as={junction:.3f} pd={perimeter:.2f} ps={perimeter:.2f}")
    return line + (f" $ {reason}" if reason else "")


def run(tool, description, default_name, netlist):
    """Write the netlist to netlist/<default_name> or to --output, and report its device count."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "netlist" / default_name)
    arguments = parser.parse_args()

    text = netlist()
    arguments.output.write_text(text)
    devices = sum(1 for line in text.split("\n") if line.startswith("x"))
    print(f"{tool}: wrote {devices} devices to {arguments.output}")
