#!/usr/bin/env python3
"""Trim search figures"""

import sys

from figures import MeasureError, folder, pairs, read_number, read_table, report, value_at

TARGET_V = 0.9
TRIM_TEMP = 27.0
SWEEP = (-40.0, 85.0)
CODES = 64
AGREEMENT_V = 1e-4


def tried_codes(codes, values):
    """The codes that a search tried, with their values, each code once and every value rising with the code."""
    table = {}
    for code, value in zip(codes, values):
        whole = round(code)
        if abs(code - whole) > 1e-6 or not 0 <= whole < CODES:
            raise MeasureError(f"{code:g} is not a code from 0 to {CODES - 1}")
        if whole in table and abs(table[whole] - value) > AGREEMENT_V:
            raise MeasureError(f"code {whole} was tried twice with {table[whole]:.6g} and {value:.6g}")
        table[whole] = value
    ordered = sorted(table)
    for low, high in zip(ordered, ordered[1:]):
        if table[high] < table[low]:
            raise MeasureError(f"the value falls from code {low} to code {high}, so a binary search cannot hold")
    return table


def nearest_code(table, target):
    """The tried code whose value is nearest target, once the codes on both sides of target were tried."""
    if not table:
        raise MeasureError("no code was tried")
    below = [code for code, value in table.items() if value <= target]
    if not below:
        if 0 not in table:
            raise MeasureError("every tried code lies above the target, and code 0 was not tried")
        return 0
    low = max(below)
    if low == CODES - 1:
        return low
    if low + 1 not in table:
        raise MeasureError(f"code {low} lies below the target, and code {low + 1} above it was not tried")
    return min((low, low + 1), key=lambda code: (abs(table[code] - target), code))


def worst_deviation_pct(temperatures, volts, target=TARGET_V, span=SWEEP):
    """Largest distance of the sweep from target, in percent of target, over a sweep that spans the range."""
    if min(temperatures) > span[0] + 1e-6 or max(temperatures) < span[1] - 1e-6:
        raise MeasureError(f"the sweep does not span {span[0]:g} to {span[1]:g} C")
    return max(abs(volt - target) for volt in volts) / target * 100


def trimsearch(place):
    dac = tried_codes(*pairs(read_table(place / "trimsearch_dac.txt", 2)))
    trim = tried_codes(*pairs(read_table(place / "trimsearch_trim.txt", 2)))
    dac_code = nearest_code(dac, 0.0)
    trim_code = nearest_code(trim, TARGET_V)

    # Check that the deck held the codes found here
    for name, found in (("trimsearch_dac_code.txt", dac_code), ("trimsearch_trim_code.txt", trim_code)):
        held = read_number(place / name)
        if held != found:
            raise MeasureError(f"the deck held code {held:g} ({name}), while its tries put the nearest at {found}")
    if 32 not in trim:
        raise MeasureError("VTRIM 100000 was not tried, so the untrimmed VREF is unknown")

    # Check the sweep against the trimmed point
    temperatures, volts = pairs(read_table(place / "trimsearch_tc.txt", 2))
    at_trim = value_at(temperatures, volts, TRIM_TEMP)
    if abs(at_trim - trim[trim_code]) > AGREEMENT_V:
        raise MeasureError(f"the sweep gives {at_trim:.6g} V at {TRIM_TEMP:g} C, and the trim search {trim[trim_code]:.6g} V")

    report("dac_code", dac_code)
    report("offset_residual_mv", -dac[dac_code] * 1e3)
    report("vtrim_code", trim_code)
    report("vref_untrimmed_v", trim[32])
    report("vref_trimmed_v", trim[trim_code])
    report("trim_error_mv", (trim[trim_code] - TARGET_V) * 1e3)
    report("drift_pct", worst_deviation_pct(temperatures, volts))


def main():
    try:
        trimsearch(folder())
    except (MeasureError, OSError, ValueError, IndexError) as error:
        sys.exit(f"trimsearch: {error}")


if __name__ == "__main__":
    main()
