#!/usr/bin/env python3
"""Datasheet curve figures from ngspice data."""

import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from figures import BOLTZMANN, MeasureError, folder, integrated_noise, pairs, read_number, read_table, report  # noqa: E402

PSRR_POINTS = {"psrr_1hz_db": 1.0, "psrr_1khz_db": 1e3, "psrr_100khz_db": 1e5, "psrr_1mhz_db": 1e6}
NOISE_BANDS = {"noise_0p1_10hz_uv_rms": (0.1, 10.0), "noise_10hz_100khz_uv_rms": (10.0, 1e5)}
BREAKDOWN_HZ = 1e3

# A kit resistor appears in the breakdown as the body and head elements of its subcircuit
RESISTOR = re.compile(r"^onoise_r\.(.+)\.(rbody|rhead)$")
PART = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rs|rg)|_1overf|_thermal)$")
BLOCKS = {"core": ".xcore.", "divider": ".xdivider."}


def log_value_at(frequencies, values, frequency):
    """A value at one frequency, interpolated linearly in log frequency."""
    for index in range(1, len(frequencies)):
        low, high = frequencies[index - 1], frequencies[index]
        if low * (1 - 1e-9) <= frequency <= high * (1 + 1e-9):
            share = math.log(frequency / low) / math.log(high / low) if high > low else 0.0
            share = min(max(share, 0.0), 1.0)
            return values[index - 1] + (values[index] - values[index - 1]) * share
    raise MeasureError(f"{frequency:g} Hz lies outside the sweep")


def psrr_curve(rows):
    """Frequencies and PSRR in dB from wrdata rows of the complex output and supply."""
    frequencies, curve = [], []
    for row in rows:
        output = abs(complex(row[1], row[2]))
        supply = abs(complex(row[4], row[5]))
        if supply == 0:
            raise MeasureError(f"the supply carries no AC at {row[0]:g} Hz")
        if output == 0:
            raise MeasureError(f"VREF does not move at all at {row[0]:g} Hz, so the supply ripple did not reach the circuit")
        frequencies.append(row[0])
        curve.append(20 * math.log10(supply / output))
    if any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise MeasureError("the frequencies are not in rising order")
    return frequencies, curve


def least(frequencies, values):
    """The smallest value and the frequency where it lies."""
    index = min(range(len(values)), key=values.__getitem__)
    return values[index], frequencies[index]


def read_raw(path):
    """Names and points of an ngspice ASCII raw file of real vectors."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    text = path.read_text()
    if "\nValues:\n" not in text:
        raise MeasureError(f"{path} has no Values section")
    head, body = text.split("\nValues:\n", 1)
    fields = {}
    lines = head.splitlines()
    for line in lines:
        if ":" in line and not line.startswith("\t"):
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path} holds complex vectors")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path} does not state its variables and points") from None
    start = lines.index("Variables:") + 1 if "Variables:" in lines else None
    names = [line.split()[1] for line in lines[start:start + count] if len(line.split()) >= 2] if start else []
    if len(names) != count:
        raise MeasureError(f"{path} lists {len(names)} variables, not {count}")
    words = body.split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path} holds {len(words)} values, not {points} points of {count}")
    table = []
    for point in range(points):
        chunk = words[point * (count + 1):(point + 1) * (count + 1)]
        try:
            values = [float(word) for word in chunk[1:]]
        except ValueError:
            raise MeasureError(f"{path}: point {point} holds a value that is not a number") from None
        if int(chunk[0]) != point or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}: point {point} is out of order or not finite")
        table.append(dict(zip(names, values)))
    return table


def resistor_shares(point):
    """Noise density at the output from the kit resistors of each block, and the total."""
    if "onoise_spectrum" not in point:
        raise MeasureError("the breakdown holds no onoise_spectrum")
    contributions = {name: value for name, value in point.items() if name.startswith("onoise") and name != "onoise_spectrum" and not PART.search(name)}
    total = point["onoise_spectrum"]
    summed = math.sqrt(sum(value ** 2 for value in contributions.values()))
    if total <= 0 or abs(summed - total) > 0.02 * total:
        raise MeasureError(f"the devices' shares add up to {summed:.4g} and the spectrum is {total:.4g}, so the breakdown was misread")
    blocks = {}
    for block, marker in BLOCKS.items():
        power = sum(value ** 2 for name, value in contributions.items() if RESISTOR.match(name) and marker in name)
        blocks[block] = math.sqrt(power)
    resistors = math.sqrt(sum(value ** 2 for name, value in contributions.items() if RESISTOR.match(name)))
    return blocks, resistors, total


# Benches

def psrrac(place):
    frequencies, curve = psrr_curve(read_table(place / "psrrac.txt", 6))
    for name, frequency in PSRR_POINTS.items():
        report(name, log_value_at(frequencies, curve, frequency))
    worst, where = least(frequencies, curve)
    report("psrr_min_db", worst)
    report("psrr_min_hz", where)


def vrefnoise(place):
    frequencies, density = pairs(read_table(place / "vrefnoise.txt", 2))
    for name, (low, high) in NOISE_BANDS.items():
        report(name, integrated_noise(frequencies, density, low, high) * 1e6)
    report("density_1khz_nv", log_value_at(frequencies, density, 1e3) * 1e9)

    # Compare the resistor unit with 4kTR
    _, unit_output, unit_input = pairs(read_table(place / "vrefnoise_unit.txt", 4))
    if unit_input[0] <= 0:
        raise MeasureError("the resistor unit found no transfer")
    ohms = unit_output[0] / unit_input[0]
    thermal = math.sqrt(4 * BOLTZMANN * read_number(place / "vrefnoise_kelvin.txt") * ohms)
    ratio = unit_output[0] / thermal
    if not 0.9 <= ratio <= 1.1:
        raise MeasureError(f"the res_high_po unit makes {ratio:.3g} times its thermal noise in .noise")
    report("unit_res_nv", unit_output[0] * 1e9)
    report("res_noise_ratio", ratio)

    # Read the resistor shares at the output
    points = read_raw(place / "vrefnoise_breakdown.raw")
    point = next((entry for entry in points if abs(entry.get("frequency", 0) - BREAKDOWN_HZ) <= 1e-6 * BREAKDOWN_HZ), None)
    if point is None:
        raise MeasureError(f"the breakdown holds no point at {BREAKDOWN_HZ:g} Hz")
    blocks, resistors, total = resistor_shares(point)

    # The core's R4 and the divider each carry many units into VREF, so either block below one unit is silent
    for block, value in blocks.items():
        if value < unit_output[0]:
            raise MeasureError(f"the {block}'s resistors give {value * 1e9:.3g} nV/rtHz at VREF, less than one unit alone, so they are silent in .noise")
        report(f"res_{block}_nv", value * 1e9)
    report("res_share", (resistors / total) ** 2)


BENCHES = {"psrrac": psrrac, "vrefnoise": vrefnoise}


def main():
    if len(sys.argv) < 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: plotdata.py {{{'|'.join(BENCHES)}}} [run folder]")
    try:
        BENCHES[sys.argv[1]](folder())
    except (MeasureError, OSError, ValueError, IndexError, KeyError) as error:
        sys.exit(f"plotdata: {sys.argv[1]}: {error}")


if __name__ == "__main__":
    main()
