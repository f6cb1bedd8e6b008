"""Model bench"""

import math
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import model  # noqa: E402
import modelfit  # noqa: E402
from figures import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


# Raw files

def test_sweep_is_read_by_name():
    vectors = modelfit.read_raw(CASES / "model_sweep_raw.txt")
    assert vectors["temp-sweep"] == [-40.0, 27.0, 85.0]
    assert vectors["v(xdut.vcore)"][1] == pytest.approx(0.47125050406)
    assert vectors["v(vref)"][2] == pytest.approx(0.90694762374)


def test_ac_values_are_complex():
    vectors = modelfit.read_raw(CASES / "model_ac_raw.txt")
    shift = vectors["v(fb)"][0] - vectors["v(vcore)"][0]
    assert shift.real == pytest.approx(-32289.43, rel=1e-6)
    assert vectors["v(vcore)"][0].imag == pytest.approx(-0.0496031, rel=1e-5)


@pytest.mark.parametrize("name, message", [
    ("model_sweep_garbled_raw.txt", "not a number"),
    ("model_sweep_truncated_raw.txt", "not 12 for 3 points"),
    ("model_sweep_misnumbered_raw.txt", "numbered 4"),
    ("model_missing_raw.txt", "missing"),
])
def test_bad_raw_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        modelfit.read_raw(CASES / name)


def test_raw_without_values_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_text("Title: x\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n")
    with pytest.raises(MeasureError, match="no values"):
        modelfit.read_raw(path)


def test_missing_vector_fails():
    with pytest.raises(MeasureError, match="no v\\(cmp\\)"):
        modelfit.vector(modelfit.read_raw(CASES / "model_sweep_raw.txt"), "v(cmp)")


# Fits

def test_cubic_is_recovered():
    xs = [-67 + 5 * index for index in range(26)]
    truth = [0.4712, 9.6e-6, 3.8e-7, -1.1e-9]
    ys = [modelfit.polynomial(truth, x) for x in xs]
    assert modelfit.polynomial_fit(xs, ys, 3) == pytest.approx(truth, rel=1e-6, abs=1e-15)


def test_fit_needs_enough_points():
    with pytest.raises(MeasureError, match="needs 3"):
        modelfit.polynomial_fit([1, 2], [1, 2], 2)
    with pytest.raises(MeasureError, match="singular"):
        modelfit.polynomial_fit([1, 1, 1], [1, 2, 3], 1)


def held_offsets(step, vos, half, codes=(0, 16, 32, 48, 63)):
    return list(codes), [vos + step * (code - 31.5 + half / 2) for code in codes]


def test_dac_fit_recovers_step_and_offset():
    codes, offsets = held_offsets(0.58e-3, 0.11e-3, 0.53)
    step, vos = modelfit.dac_fit(codes, offsets, 0.53)
    assert step == pytest.approx(0.58e-3)
    assert vos == pytest.approx(0.11e-3, abs=1e-12)


def test_dac_fit_sees_half_the_step():
    codes, offsets = held_offsets(0.29e-3, 0.0, 0.53)
    assert modelfit.dac_fit(codes, offsets, 0.53)[0] == pytest.approx(0.29e-3)


def test_dac_fit_refuses_a_falling_transfer():
    codes, offsets = held_offsets(-0.58e-3, 0.0, 0.53)
    with pytest.raises(MeasureError, match="wrong way"):
        modelfit.dac_fit(codes, offsets, 0.53)


def attenuations(selects, middle=0.522, segment=0.002):
    return [middle - segment * (select - 32) for select in selects]


def test_divider_line_recovers_ratio_and_segment():
    ratio, segment = modelfit.divider_line([16, 48], attenuations([16, 48]), 32)
    assert ratio == pytest.approx(1 / 0.522)
    assert segment == pytest.approx(0.002)
    assert modelfit.divider_line([48, 16], attenuations([48, 16]), 32) == pytest.approx((1 / 0.522, 0.002))


def test_divider_line_sees_a_doubled_segment():
    assert modelfit.divider_line([16, 48], attenuations([16, 48], segment=0.004), 32)[1] == pytest.approx(0.004)


def test_divider_line_refuses_a_reversed_tap():
    with pytest.raises(MeasureError, match="reversed"):
        modelfit.divider_line([16, 48], attenuations([16, 48], segment=-0.002), 32)
    with pytest.raises(MeasureError, match="between 0 and 1"):
        modelfit.divider_line([16, 48], attenuations([16, 48], middle=1.2), 32)


def test_unit_currents():
    unit, half = modelfit.unit_currents(1.0e-6, 1.0e-6 + 63 * 16e-9, 1.0e-6, 1.0e-6 - 0.53 * 16e-9)
    assert unit == pytest.approx(16e-9)
    assert half == pytest.approx(0.53)


def test_unit_currents_refuse_swapped_codes_or_half():
    with pytest.raises(MeasureError, match="does not rise"):
        modelfit.unit_currents(1.0e-6 + 63 * 16e-9, 1.0e-6, 1.0e-6, 0.99e-6)
    with pytest.raises(MeasureError, match="against the code"):
        modelfit.unit_currents(1.0e-6, 1.0e-6 + 63 * 16e-9, 1.0e-6, 1.0e-6 + 8e-9)


def test_calibration_gain():
    assert modelfit.calibration_gain(-1.0e8, -3.2e4) == pytest.approx(3125)
    with pytest.raises(MeasureError, match="no gain"):
        modelfit.calibration_gain(1.0e8, -3.2e4)
    with pytest.raises(MeasureError, match="does not move"):
        modelfit.calibration_gain(1.0e8, 0.0)


# Search

def sar(level):
    """The search against a comparator that is high below level."""
    code = 0
    for bit in reversed(range(modelfit.BITS)):
        trial = modelfit.sar_trial(code, bit)
        code = modelfit.sar_keep(trial, bit, trial < level)
    return code


@pytest.mark.parametrize("level, found", [(0.5, 0), (1.0, 0), (31.2, 31), (32.0, 31), (32.01, 32), (63.5, 63), (99, 63)])
def test_search_finds_the_last_code_below_balance(level, found):
    assert sar(level) == found


DRAWN = [500 / (293 - select) for select in range(64)]


@pytest.mark.parametrize("vref, select", [(0.93, 23), (0.87, 41), (500 / 261 * 0.9 * 261 / 500, 32), (2.0, 0), (0.5, 63)])
def test_nearest_select(vref, select):
    assert modelfit.nearest_select(vref, DRAWN, 32, 0.9) == select


def test_nearest_select_takes_the_lower_code_on_a_tie():
    assert modelfit.nearest_select(2.0, [1.0, 2.0, 3.0], 1, 1.5) == 0
    assert modelfit.nearest_select(2.0, [1.0, 2.0, 3.0], 1, 2.5) == 1


def test_nearest_select_refuses_a_negative_level():
    with pytest.raises(MeasureError, match="positive"):
        modelfit.nearest_select(-0.9, DRAWN, 32, 0.9)


def test_crossing_either_way():
    xs = [step * 0.1 for step in range(-5, 6)]
    assert modelfit.crossing(xs, [3 * (x - 0.23) for x in xs]) == pytest.approx(0.23)
    assert modelfit.crossing(xs, [-(x + 0.17) for x in xs]) == pytest.approx(-0.17)


def test_crossing_must_happen_once():
    xs = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(MeasureError, match="0 times"):
        modelfit.crossing(xs, [1.0, 2.0, 3.0, 4.0])
    with pytest.raises(MeasureError, match="2 times"):
        modelfit.crossing(xs, [-1.0, 1.0, -1.0, -2.0])
    with pytest.raises(MeasureError, match="as many"):
        modelfit.crossing(xs, [-1.0, 1.0])


def test_logic_level():
    assert modelfit.logic_high(1.2, 1.8)
    assert not modelfit.logic_high(0.6, 1.8)
    with pytest.raises(MeasureError, match="outside the rails"):
        modelfit.logic_high(2.5, 1.8)


# Statistics

def test_sigma_and_worst():
    assert modelfit.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    assert modelfit.worst([0.1, -0.3, 0.2]) == (1, -0.3)
    assert modelfit.worst([0.2, 0.3, -0.1]) == (1, 0.3)
    with pytest.raises(MeasureError):
        modelfit.sigma([1.0])
    with pytest.raises(MeasureError):
        modelfit.worst([])


def test_vref_spread():
    spread = modelfit.vref_spread(2.0, 0.45, 5e-3, 0.2e-3, 100e-6)
    assert spread == pytest.approx(math.sqrt(10e-3 ** 2 + 0.4e-3 ** 2 + 45e-6 ** 2))
    with pytest.raises(MeasureError):
        modelfit.vref_spread(2.0, 0.45, -5e-3, 0.2e-3, 100e-6)


def test_centred_codes():
    codes = [30, 30, 31, 31, 32, 32, 33, 33, 34, 34, 35]
    residuals = [-0.2, 0.25, -0.1, 0.3, -0.27, 0.05, -0.01, 0.2, -0.2, 0.1, 0.9]
    assert modelfit.centred_codes(codes, residuals) == (pytest.approx(0.3), [])
    residuals[4] = 0.01
    assert modelfit.centred_codes(codes, residuals)[1] == [32]


def test_centred_codes_need_every_code():
    with pytest.raises(MeasureError, match="never found code 33"):
        modelfit.centred_codes([30, 31, 32, 34], [0.1, -0.1, 0.1, -0.1])


def test_largest_difference_either_way():
    temps = [-40.0, 27.0, 85.0]
    assert modelfit.largest_difference(temps, [0.9, 0.9, 0.9], temps, [0.9, 0.9012, 0.8995]) == pytest.approx(1.2e-3)
    assert modelfit.largest_difference(temps, [0.9, 0.9012, 0.8995], temps, [0.9, 0.9, 0.9]) == pytest.approx(1.2e-3)
    with pytest.raises(MeasureError, match="do not share"):
        modelfit.largest_difference(temps, [0.9] * 3, [-40.0, 30.0, 85.0], [0.9] * 3)


# Comparisons

def check_values(offsets):
    return {check: [0.9 + offsets.get(check, 0.0) * (index == 2) for index in range(len(model.CHECK_TEMPS))]
            for check in model.CHECKS}


def test_checks_are_grouped_by_dac_and_select():
    transistors = check_values({})
    assert model.compare_checks(check_values({(8, 32): 0.4e-3, (32, 63): -0.7e-3}), transistors) == \
        pytest.approx((0.4e-3, 0.7e-3))
    assert model.compare_checks(check_values({(56, 32): -0.9e-3, (32, 0): 0.2e-3}), transistors) == \
        pytest.approx((0.9e-3, 0.2e-3))
    assert model.compare_checks(transistors, check_values({(24, 32): 0.3e-3, (40, 32): -0.5e-3})) == \
        pytest.approx((0.5e-3, 0.0))


def test_compared_codes_stay_out_of_the_fit():
    assert not set(model.CHECK_CODES + (model.MIDSCALE,)) & set(model.CODES)
    assert not set(model.CHECK_SELECTS + (model.MIDSCALE,)) & set(model.DIVIDER_CODES)
    compared = set(range(model.SWEEP[0], model.SWEEP[1] + 1, model.SWEEP[2]))
    assert len(model.FIT_TEMPS) < len(compared) / 4


def test_bias_levels_lie_midway():
    codes = {(16, 27.0): {"v(vref)": 0.88, "v(xdut.dacp)": 0.60}, (48, 27.0): {"v(vref)": 0.92, "v(xdut.dacp)": 0.64}}
    assert model.bias_levels(codes, 27.0) == pytest.approx({"v(vref)": 0.90, "v(xdut.dacp)": 0.62})


def test_nominal_ratio():
    assert model.nominal_ratio(32) == pytest.approx(500 / 261)
    assert model.nominal_ratio(0) < 500 / 261 < model.nominal_ratio(63)


# Model card

def test_card_is_read_back(tmp_path):
    parameters = dict(PARAMETERS, segment0=2.1e-3, vcore1=-1.25e-5)
    path = tmp_path / "card.txt"
    path.write_text(model.model_card(parameters))
    assert model.read_card(path) == pytest.approx(parameters, rel=1e-9)


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "model line"),
    (".model iglrefcal_fit iglrefcal\n+ tref=300.15 vcore0=0.4x7\n", "not a parameter"),
    (".model iglrefcal_fit iglrefcal\ntref=300.15\n", "continuation"),
    (".model iglrefcal_fit iglrefcal\n+ tref=300.15 vcore0=0.47\n", "lacks ratio0"),
])
def test_bad_card_fails(tmp_path, text, message):
    path = tmp_path / "card.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        model.read_card(path)


def test_missing_card_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        model.read_card(tmp_path / "card.txt")


# Bench set-up

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include models.spice
.option seed=1 
.temp 27
"""


def test_mismatch_header():
    text = model.mismatch_header(HEADER)
    assert ".param MC_MM_SWITCH=1" in text.splitlines()
    assert ".param MC_PR_SWITCH=0" in text.splitlines()
    assert "seed" not in text


def test_mismatch_header_needs_its_lines():
    with pytest.raises(MeasureError, match="no single"):
        model.mismatch_header(HEADER.replace(".option seed=1 \n", ""))


def test_place_needs_the_environment():
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        model.Place({"SIGNOFF_DIR": "x", "SIGNOFF_NETLIST": "y", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"})
    with pytest.raises(MeasureError, match="numbers"):
        model.Place({"SIGNOFF_DIR": "x", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "y", "SIGNOFF_TEMP": "hot", "SIGNOFF_VDD": "1.8"})


# Compiled model

PARAMETERS = {"tref": 300.15, "vcore0": 0.47, "ratio0": 23 / 12, "segment0": 0.002, "vos0": 0.0, "step0": 0.5e-3,
              "half": 0.5, "trip0": 0.75, "gain0": 1e7}


class Folder:
    def __init__(self, folder):
        self.folder = folder
        self.vdd = 1.8
        self.temp = 27.0


def tap(select, ratio=23 / 12, segment=0.002):
    return 1 / (1 / ratio - segment * (select - 32))


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    place = Folder(folder)
    return place, model.compile_model(place)


def test_closed_loop_levels(compiled):
    place, osdi = compiled
    residuals = model.held(place, osdi, PARAMETERS, [0.3e-3, 0.3e-3], [31, 32], 27, "closed")
    assert residuals[0][0] == pytest.approx(-(0.3e-3 - 0.125e-3), abs=1e-9)
    assert residuals[1][0] == pytest.approx(-(0.3e-3 + 0.375e-3), abs=1e-9)


def test_vref_over_temperature(compiled):
    place, osdi = compiled
    parameters = dict(PARAMETERS, vcore1=1e-5)
    temps, volts = model.model_vref(place, osdi, parameters)
    assert temps[0] == -40 and temps[-1] == 85
    assert volts[0] == pytest.approx(23 / 12 * (0.47 - 67e-5 + 0.375e-3), abs=1e-9)
    assert volts[-1] == pytest.approx(23 / 12 * (0.47 + 58e-5 + 0.375e-3), abs=1e-9)


def test_search_on_the_model(compiled):
    place, osdi = compiled
    offsets = [0.3e-3, -0.3e-3, 20e-3]
    codes = model.search(place, osdi, PARAMETERS, offsets, 27, "known")
    assert codes == [31, 32, 0]
    residuals = model.held(place, osdi, PARAMETERS, offsets[:2], codes[:2], 27, "known_held")
    assert [values[0] for values in residuals] == pytest.approx([-0.175e-3, -0.075e-3], abs=1e-9)


def test_trip_point_moves_the_decision(compiled):
    place, osdi = compiled
    # With 1000 V/V and the trip 0.2 V below balance the decision moves down by 0.2 mV, so code 31 is found
    parameters = dict(PARAMETERS, gain0=1000.0, trip0=23 / 12 * 0.47 - 0.2)
    assert model.search(place, osdi, parameters, [-0.3e-3], 27, "trip") == [31]


def test_broken_deck_fails(compiled):
    place, _ = compiled
    with pytest.raises(MeasureError, match="ngspice failed"):
        model.ngspice(place, "broken", "* broken\nr1 a 0 1k\n.control\nop\nwrite x.raw v(nothing)\n.endc\n.end\n")


def test_source_compiles_alone(tmp_path):
    run = subprocess.run(["openvaf", str(model.SOURCE), "-o", str(tmp_path / "alone.osdi")], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


def test_silent_write_failure_fails(compiled):
    place, _ = compiled
    names = " ".join(f"v(n{index})" for index in range(20000))
    with pytest.raises(MeasureError, match="too many args"):
        model.ngspice(place, "long", f"* long write\nr1 n0 0 1k\nv1 n0 0 1\n.control\nop\nwrite long.raw {names}\n.endc\n.end\n")


def test_stale_raw_is_removed(compiled):
    place, _ = compiled
    (place.folder / "stale.raw").write_text("old")
    model.ngspice(place, "stale", "* stale\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    assert not (place.folder / "stale.raw").exists()


def test_vref_against_the_select_code(compiled):
    place, osdi = compiled
    ratios = model.select_ratios(place, osdi, PARAMETERS, 27)
    assert ratios == pytest.approx([tap(select) for select in range(64)], rel=1e-9)
    assert ratios[0] / ratios[32] == pytest.approx((12 / 23) / (12 / 23 + 0.064))


def test_select_codes_at_the_macro_level(compiled):
    place, osdi = compiled
    values = model.model_check(place, osdi, dict(PARAMETERS, segment1=1e-6))
    fb = 0.47 + 0.375e-3
    assert values[32, 0][0] == pytest.approx(fb * tap(0, segment=0.002 - 67e-6), abs=1e-9)
    assert values[32, 63][-1] == pytest.approx(fb * tap(63, segment=0.002 + 58e-6), abs=1e-9)
    assert values[8, 32][3] == pytest.approx(23 / 12 * (0.47 + 0.5e-3 * (8 - 31.25)), abs=1e-9)
    assert values[56, 32][3] == pytest.approx(23 / 12 * (0.47 + 0.5e-3 * (56 - 31.25)), abs=1e-9)


def test_core_and_ratio_errors_move_vref_alone(compiled):
    place, osdi = compiled
    units = [model.Unit(31, 0.3e-3), model.Unit(31, 0.3e-3, 40, 2e-3, 1e-3)]
    plain, moved = model.closed_loop(place, osdi, PARAMETERS, units, 27, "errors")
    fb = 0.47 + 0.3e-3 - 0.125e-3
    assert plain["vref"][0] == pytest.approx(fb * 23 / 12, abs=1e-9)
    assert moved["vref"][0] == pytest.approx((fb + 2e-3) * tap(40) * 1.001, abs=1e-9)
    assert moved["vcore"][0] - moved["fb"][0] == pytest.approx(plain["vcore"][0] - plain["fb"][0], abs=1e-12)


def test_decision_of_the_model(compiled):
    place, osdi = compiled
    # 1000 V/V and a trip 0.2 V below balance put the decision about 0.2 mV below, less the tanh's bend
    trip = 23 / 12 * 0.47 - 0.2
    parameters = dict(PARAMETERS, gain0=1000.0, trip0=trip)
    vin = 0.0
    for _ in range(5):
        balance = 23 / 12 * (0.47 + vin)
        vin = balance / 1000.0 * math.atanh((trip - balance) / balance)
    expected = vin - 0.5e-3 * (32 - 31.5 - 0.25)
    assert model.decision(place, osdi, parameters) == pytest.approx(expected, abs=2e-8)


def test_one_point_trim(compiled):
    place, osdi = compiled
    parameters = dict(PARAMETERS, vcore0=0.46)
    draws, found = [0.0, -0.4e-3, 0.7e-3], [31, 32, 30]
    every, changes, at_reference, over, selects = model.trim(place, osdi, parameters, draws, found, 0.0, 0.0)
    for draw, code, select, value in zip(draws, found, selects, at_reference):
        fb = 0.46 + draw + 0.5e-3 * (code - 31.25)
        best = min(range(64), key=lambda candidate: abs(fb * tap(candidate) - 0.9))
        assert select == best
        assert value == pytest.approx(fb * tap(best), abs=1e-9)
    assert selects[0] == 37
    assert over == pytest.approx(at_reference + [value for value in at_reference for _ in range(11)], abs=1e-9)
    assert changes == pytest.approx([0.0] * 33, abs=1e-12)
    assert every[:3] == pytest.approx([0.125e-3, 0.025e-3, -0.075e-3], abs=1e-9)
