"""Crossing record"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORNER = "ss_m40_2v0"
BENCHES = ["loop", "tc", "dac", "corestart", "coreloop"]


def crossing_results():
    text = (CASES / "crossings_output.txt").read_text()
    reference = {
        ("loop", ""): {"pm_deg": 68.0, "crossover_hz": 3.0e5, "a0_db": 69.0},
        ("loop", "vdd=1.6"): {"pm_deg": 67.0, "crossover_hz": 3.1e5, "a0_db": 68.0},
        ("tc", ""): {"vcore_min": 0.469, "vref_min": 0.8996, "vref_max": 0.9025, "tc_ppm": 26.0, "vref_27c_v": 0.8997},
        ("dac", ""): {"trim_range_mv": 18.4},
        ("corestart", "ramp=1e-05"): {"start_us": 5.0, "vcore_v": 0.469},
        ("corestart", "ramp=0.001"): {"start_us": 0.0, "vcore_v": 0.469},
    }
    results = {CORNER: crossings.read_corner(text, CORNER, BENCHES)}
    names = [spec["name"] for spec in crossings.load_config(CASES / "crossings_rows.toml")["specs"]]
    rows = [{"row": name, "status": "met on the schematic", "verdict": "met", "limit": "", "text": ""} for name in names]
    for offset, name in enumerate(crossings.REFERENCES):
        figures = {(bench, name, settings): {key: value * (1 + 0.01 * offset) for key, value in values.items()}
                   for (bench, settings), values in reference.items()}
        results[name] = (figures, {}, rows, {"coreloop": "SIGNOFF ERROR: there is no bench coreloop"})
    return results


def test_figures_failures_rows_and_missing_benches_are_read():
    figures, failures, rows, missing = crossings.parse_output((CASES / "crossings_output.txt").read_text())
    assert figures[("loop", CORNER, "")]["pm_deg"] == 52.5
    assert figures[("loop", CORNER, "vdd=1.6")]["a0_db"] == 58.5
    assert figures[("corestart", CORNER, "ramp=1e-05")]["start_us"] == pytest.approx(5.7125)
    assert list(failures) == [("dac", CORNER, "")]
    assert "dac.txt is missing" in failures[("dac", CORNER, "")]
    assert list(missing) == ["coreloop"]
    verdicts = {row["row"]: (row["verdict"], row["limit"]) for row in rows}
    assert verdicts["phase_margin"] == ("missed", "at least 55")
    assert verdicts["temperature_coefficient"] == ("met", "at most 220")
    assert verdicts["trim_range"][0] == "not measured"


def test_garbled_output_fails():
    with pytest.raises(crossings.CrossingError, match="unparsed line"):
        crossings.parse_output((CASES / "crossings_garbled.txt").read_text())
    with pytest.raises(crossings.CrossingError, match="not a number"):
        crossings.parse_output((CASES / "crossings_bad_number.txt").read_text())


def test_unreadable_output_fails_every_bench_of_the_corner():
    _, failures, _, _ = crossings.read_corner((CASES / "crossings_garbled.txt").read_text(), CORNER, ["loop", "tc"])
    assert set(failures) == {("loop", CORNER, ""), ("tc", CORNER, "")}


def test_a_silent_bench_is_a_failure():
    _, failures, _, _ = crossings.read_corner("tc ss_m40_2v0: tc_ppm=26\n", CORNER, ["tc", "psrr"])
    assert list(failures) == [("psrr", CORNER, "")]


def test_moved_far_counts_spreads_outside_the_range():
    assert crossings.moved_far(8.0, [1.0, 2.0, 3.0]) == (2.5, True)
    assert crossings.moved_far(6.0, [1.0, 2.0, 3.0]) == (1.5, False)
    assert crossings.moved_far(-4.0, [3.0, 1.0, 2.0]) == (2.5, True)
    assert crossings.moved_far(2.5, [3.0, 1.0, 2.0]) == (0.0, False)
    assert crossings.moved_far(1.0, [1.0, 1.0, 1.0]) == (0.0, False)
    assert crossings.moved_far(1.1, [1.0, 1.0, 1.0]) == (None, True)


def test_moved_far_ignores_the_order_of_the_corners():
    for order in ([1.0, 2.0, 3.0], [3.0, 2.0, 1.0], [2.0, 3.0, 1.0]):
        assert crossings.moved_far(7.5, order)[1] is True
        assert crossings.moved_far(6.5, order)[1] is False


def test_moved_far_needs_corner_values():
    with pytest.raises(crossings.CrossingError):
        crossings.moved_far(1.0, [])


def test_rows_follow_their_own_settings():
    low_supply = {"at": {"vdd": 1.6}}
    ramps = {"at": {"ramp": [1e-5, 1e-3]}}
    assert crossings.settings_match(low_supply, "vdd=1.6")
    assert not crossings.settings_match(low_supply, "")
    assert not crossings.settings_match({}, "vdd=1.6")
    assert crossings.settings_match(ramps, "ramp=0.001")
    assert not crossings.settings_match(ramps, "ramp=0.002")


def test_configuration_rows_come_through_the_include():
    path, added = crossings.own_corners(CASES / "crossings_config.toml")
    assert [corner["name"] for corner in added] == [CORNER]
    specs = crossings.load_config(path)["specs"]
    assert {spec["name"] for spec in specs} >= {"phase_margin", "core_startup"}


def test_missing_configuration_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.load_config(CASES / "no_such_config.toml")


def test_record_lists_misses_failures_and_moves(tmp_path):
    _, added = crossings.own_corners(CASES / "crossings_config.toml")
    specs = crossings.load_config(CASES / "crossings_config.toml")["specs"]
    record = tmp_path / "crossings.md"
    missed, broken, far = crossings.write_record(record, "2000-01-01", "crossings.toml", BENCHES, added, crossing_results(), specs)
    text = record.read_text()
    assert any(entry.startswith("phase_margin at ss_m40_2v0: missed") for entry in missed)
    assert any(entry.startswith("open_loop_gain_low_supply at ss_m40_2v0: missed") for entry in missed)
    assert not any(entry.startswith("temperature_coefficient_goal") for entry in missed)
    assert any("trim_range" in entry for entry in missed)
    assert any(entry.startswith("coreloop at ss_m40_2v0") for entry in broken)
    assert any(entry.startswith("coreloop at tt") for entry in broken)
    assert any(entry.startswith("dac ss_m40_2v0") for entry in broken)
    assert any(entry.startswith("loop.pm_deg at") for entry in far)
    assert any(entry.startswith("loop.a0_db (vdd=1.6) at") for entry in far)
    assert not any(entry.startswith("tc.tc_ppm") for entry in far)
    assert "| pm_deg | 52.5 | 68 | 68.68 | 69.36 | phase_margin, at least 55: missed on the schematic |" in text
    assert "open_loop_gain_low_supply, at least 60: missed on the schematic" in text
    assert "| a0_db | 69.03 | 69 | 69.69 | 70.38 | open_loop_gain, at least 60: met on the schematic | no |" in text


def test_netlists_come_from_the_closing_line():
    text = (CASES / "crossings_output.txt").read_text()
    assert crossings.netlists_of(text) == ["Schematic of iglrefcal_core, iglrefcal_amp"]
