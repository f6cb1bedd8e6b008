"""Model fits and figures"""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from figures import MeasureError  # noqa: E402

# Trim DAC
BITS = 6
UNITS = 2 ** BITS - 1
CENTRE = UNITS / 2


def read_raw(path):
    """Vectors of an ASCII raw file from ngspice's write, by lower-case name.

    Complex values come back as complex numbers. One plot a file.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    header, names = {}, []
    for number, line in enumerate(lines):
        if line.startswith("Values:"):
            body = lines[number + 1:]
            break
        if line.startswith("Variables:"):
            continue
        if line.startswith("\t") and header.get("no. variables"):
            words = line.split()
            if len(words) < 3 or words[0] != str(len(names)):
                raise MeasureError(f"{path}:{number + 1} is not a variable line: {line.strip()[:60]}")
            names.append(words[1].lower())
            continue
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()
    else:
        raise MeasureError(f"{path} holds no values")
    complex_values = "complex" in header.get("flags", "")
    try:
        count, points = int(header["no. variables"]), int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path} has no count of variables or points") from None
    if count != len(names) or count == 0:
        raise MeasureError(f"{path} lists {len(names)} variables, not {count}")

    words = " ".join(body).split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path} holds {len(words)} words, not {points * (count + 1)} for {points} points")
    vectors = {name: [] for name in names}
    for point in range(points):
        start = point * (count + 1)
        if words[start] != str(point):
            raise MeasureError(f"{path}: point {point} is numbered {words[start]}")
        for name, word in zip(names, words[start + 1:start + count + 1]):
            try:
                if complex_values:
                    real, imaginary = word.split(",")
                    value = complex(float(real), float(imaginary))
                else:
                    value = float(word)
            except ValueError:
                raise MeasureError(f"{path}: {name} at point {point} is not a number: {word[:40]}") from None
            if not math.isfinite(abs(value)):
                raise MeasureError(f"{path}: {name} at point {point} is not finite")
            vectors[name].append(value)
    return vectors


def vector(vectors, name, path="the run"):
    try:
        return vectors[name.lower()]
    except KeyError:
        raise MeasureError(f"{path} holds no {name}") from None


def polynomial_fit(xs, ys, degree):
    """Least-squares polynomial, coefficients from the constant up."""
    if len(xs) != len(ys) or len(xs) < degree + 1:
        raise MeasureError(f"a fit of degree {degree} needs {degree + 1} or more points")
    size = degree + 1
    matrix = [[sum(x ** (row + column) for x in xs) for column in range(size)] for row in range(size)]
    right = [sum(y * x ** row for x, y in zip(xs, ys)) for row in range(size)]

    # Solve by elimination with partial pivoting
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < 1e-300:
            raise MeasureError("the fit is singular, so the points do not span the variable")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        right[column], right[pivot] = right[pivot], right[column]
        for row in range(column + 1, size):
            share = matrix[row][column] / matrix[column][column]
            for index in range(column, size):
                matrix[row][index] -= share * matrix[column][index]
            right[row] -= share * right[column]
    coefficients = [0.0] * size
    for row in reversed(range(size)):
        known = sum(matrix[row][index] * coefficients[index] for index in range(row + 1, size))
        coefficients[row] = (right[row] - known) / matrix[row][row]
    return coefficients


def polynomial(coefficients, x):
    return sum(coefficient * x ** power for power, coefficient in enumerate(coefficients))


def dac_fit(codes, offsets, half):
    """Step and systematic offset from the closed-loop offset FB - VCORE at held codes.

    The held level of code k is (k - 31.5 + half/2) steps, so the systematic offset is the
    offset of the line at the DAC's exact centre.
    """
    intercept, step = polynomial_fit(codes, offsets, 1)
    if step <= 0:
        raise MeasureError("the offset does not rise with the code, so the DAC is steered the wrong way")
    return step, intercept + step * (CENTRE - half / 2)


def divider_line(selects, attenuations, centre):
    """VREF over FB at the centre code, and the fall of FB over VREF a select code, from FB over OUT at two or more codes."""
    intercept, slope = polynomial_fit(selects, attenuations, 1)
    if slope >= 0:
        raise MeasureError("FB over OUT does not fall as the select code rises, so the tap order is reversed")
    middle = intercept + slope * centre
    if not 0 < middle < 1:
        raise MeasureError(f"FB over OUT at the centre code is {middle:.4g}, not between 0 and 1")
    return 1 / middle, -slope


def nearest_select(vref, ratios, centre, target):
    """The select code whose VREF lies nearest the target, from VREF at the centre code and VREF over FB at every code.

    On a tie the lower code is chosen.
    """
    if vref <= 0 or min(ratios) <= 0:
        raise MeasureError("the trim needs a positive VREF and positive ratios")
    levels = [vref * ratio / ratios[centre] for ratio in ratios]
    return min(range(len(levels)), key=lambda code: (abs(levels[code] - target), code))


def crossing(xs, ys):
    """The x at which y crosses zero by linear interpolation, which must happen exactly once."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasureError("a crossing needs two or more points, as many x as y")
    found = [index for index in range(len(ys) - 1) if (ys[index] < 0) != (ys[index + 1] < 0)]
    if len(found) != 1:
        raise MeasureError(f"the curve crosses zero {len(found)} times, not once")
    index = found[0]
    share = ys[index] / (ys[index] - ys[index + 1])
    return xs[index] + share * (xs[index + 1] - xs[index])


def unit_currents(bottom, top, held, search):
    """Unit current and the half-size source over one unit, from the current that the DAC draws from DACP.

    bottom and top are taken at codes 0 and 63, held and search at code 0 with CAL low and high.
    A higher code draws more from DACP, and so must the half-size source once CAL falls.
    """
    unit = (top - bottom) / UNITS
    if unit <= 0:
        raise MeasureError("the current drawn from DACP does not rise with the code")
    half = (held - search) / unit
    if half <= 0:
        raise MeasureError("the half-size source is steered against the code when CAL falls")
    if half >= 1:
        raise MeasureError(f"the half-size source carries {half:.3g} units, not less than one")
    return unit, half


def calibration_gain(out_shift, input_shift):
    """Gain from the effective input to OUT, from the shifts that one injected current makes.

    input_shift is the closed-loop shift of FB - VCORE, out_shift that of OUT in calibration.
    """
    if input_shift == 0:
        raise MeasureError("the injected current does not move the closed-loop input")
    gain = out_shift / input_shift
    if gain <= 1:
        raise MeasureError(f"OUT moves {gain:.3g} times the input in calibration, so the comparator has no gain")
    return gain


def sar_trial(code, bit):
    return code | 1 << bit


def sar_keep(trial, bit, compare_high):
    """The code after a trial: the bit stays while CMP is high, which means OUT is below the trip point."""
    return trial if compare_high else trial & ~(1 << bit)


def logic_high(volts, supply):
    if not 0 < supply:
        raise MeasureError("the supply is not positive")
    if not -0.1 * supply <= volts <= 1.1 * supply:
        raise MeasureError(f"a logic output of {volts:g} V lies outside the rails of {supply:g} V")
    return volts > supply / 2


def sigma(values):
    if len(values) < 2:
        raise MeasureError("a standard deviation needs two or more values")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def worst(values):
    """Index and value of the largest magnitude."""
    if not values:
        raise MeasureError("there are no values to pick from")
    index = max(range(len(values)), key=lambda position: abs(values[position]))
    return index, values[index]


def vref_spread(ratio, fb, vcore_sigma, residual_sigma, ratio_sigma):
    """Standard deviation of VREF = ratio (VCORE - residual), the three parts independent."""
    if ratio <= 0 or fb <= 0 or min(vcore_sigma, residual_sigma, ratio_sigma) < 0:
        raise MeasureError("the spread needs a positive ratio and FB and no negative sigma")
    return math.sqrt((ratio * vcore_sigma) ** 2 + (ratio * residual_sigma) ** 2 + (fb * ratio_sigma) ** 2)


def centred_codes(codes, residuals, first=30, last=34):
    """Worst residual over the codes first to last, and those codes whose residuals keep one sign.

    A centred transfer puts residuals of both signs under every code.
    """
    if len(codes) != len(residuals):
        raise MeasureError("the sweep has as many codes as residuals")
    chosen = {code: [] for code in range(first, last + 1)}
    for code, residual in zip(codes, residuals):
        if code in chosen:
            chosen[code].append(residual)
    missing = [code for code, values in chosen.items() if not values]
    if missing:
        raise MeasureError(f"the sweep never found code {missing[0]}")
    one_signed = [code for code, values in chosen.items() if min(values) >= 0 or max(values) <= 0]
    worst_value = max(abs(value) for values in chosen.values() for value in values)
    return worst_value, one_signed


def largest_difference(temperatures, first, second_temperatures, second):
    """Largest magnitude of first minus second at the same temperatures."""
    if len(temperatures) != len(first) or len(second_temperatures) != len(second):
        raise MeasureError("a sweep has as many temperatures as values")
    if len(temperatures) < 2 or any(abs(a - b) > 1e-6 for a, b in zip(temperatures, second_temperatures)) \
            or len(temperatures) != len(second_temperatures):
        raise MeasureError("the two temperature sweeps do not share their points")
    return max(abs(a - b) for a, b in zip(first, second))
