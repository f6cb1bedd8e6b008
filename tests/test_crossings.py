"""Crossing record"""

import pathlib
import subprocess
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


def test_rows_over_samples_hold_no_figure_of_a_crossing():
    specs = [{"name": "supply", "figure": "startup.idd_ua"},
             {"name": "supply_mismatch", "figure": "startup.idd_ua", "samples": 16},
             {"name": "residual", "figure": "startup.vos_res_mv", "samples": 16}]
    held = crossings.rows_of_figures(specs)
    assert [spec["name"] for spec in held["startup.idd_ua"]] == ["supply"]
    assert "startup.vos_res_mv" not in held


def test_missing_configuration_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.load_config(CASES / "no_such_config.toml")


def test_record_lists_misses_failures_and_moves(tmp_path):
    _, added = crossings.own_corners(CASES / "crossings_config.toml")
    specs = crossings.load_config(CASES / "crossings_config.toml")["specs"]
    record = tmp_path / "crossings.md"
    missed, broken, far, unreached = crossings.write_record(record, "2000-01-01", "crossings.toml", BENCHES, added, crossing_results(), specs)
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


TRIM_CORNER = "fs_85_1v6_rclow"
TRIM_BENCHES = ["tc", "loop", "trim", "psrr"]


def trim_specs():
    return crossings.load_config(CASES / "crossings_rows.toml")["specs"]


def test_variants_come_from_the_rows_at_settings():
    specs = trim_specs()
    assert crossings.variants(specs, "tc") == [{"vtrim": 0}, {"vtrim": 63}]
    assert crossings.variants(specs, "loop") == [{"vdd": 1.6}, {"vtrim": 0}, {"vtrim": 63}]
    assert crossings.variants(specs, "corestart") == [{"ramp": 1e-5}, {"ramp": 1e-3}]
    assert crossings.variants(specs, "trim") == []
    assert crossings.variants(specs, "startup") == []


def test_figures_at_trim_codes_are_read_as_their_own_cases():
    figures, failures, rows, missing = crossings.parse_output((CASES / "crossings_trim_output.txt").read_text())
    assert figures[("tc", TRIM_CORNER, "")]["vref_27c_v"] == 0.95
    assert figures[("tc", TRIM_CORNER, "vtrim=0")]["vref_27c_v"] == 0.85
    assert figures[("loop", TRIM_CORNER, "vtrim=63")]["pm_deg"] == 61.9
    assert figures[("trim", TRIM_CORNER, "")]["reversals"] == 0
    assert not failures and not missing


def test_a_trim_code_that_printed_nothing_is_a_failure():
    specs = [spec for spec in trim_specs() if spec["figure"].split(".")[0] in ("tc", "loop")]
    _, failures, _, missing = crossings.read_corner((CASES / "crossings_trim_output.txt").read_text(), TRIM_CORNER, TRIM_BENCHES, specs)
    assert set(failures) == {("tc", TRIM_CORNER, "vtrim=63"), ("loop", TRIM_CORNER, "vdd=1.6"), ("psrr", TRIM_CORNER, "")}
    assert "at these settings" in failures[("tc", TRIM_CORNER, "vtrim=63")]
    assert "nothing for this bench" in failures[("psrr", TRIM_CORNER, "")]


def test_a_bench_missing_from_the_configuration_is_a_failed_run(tmp_path):
    text = "SIGNOFF ERROR: there is no bench trim; there are: loop, tc\n" + (CASES / "crossings_output.txt").read_text()
    results = crossing_results()
    results[CORNER] = crossings.read_corner(text.replace("SIGNOFF ERROR: there is no bench coreloop; there are: startup, tc, psrr, loop, dac, corestart, overdrive\n", ""),
                                            CORNER, BENCHES + ["trim"])
    for name in crossings.REFERENCES:
        results[name][3]["trim"] = "SIGNOFF ERROR: there is no bench trim; there are: loop, tc"
    _, added = crossings.own_corners(CASES / "crossings_config.toml")
    _, broken, _, _ = crossings.write_record(tmp_path / "crossings.md", "2000-01-01", "crossings.toml", BENCHES + ["trim"], added, results, trim_specs())
    assert "trim at ss_m40_2v0: the bench is not in the configuration" in broken
    assert "trim at tt: the bench is not in the configuration" in broken
    assert "Not run, which fails this case: `SIGNOFF ERROR: there is no bench trim" in (tmp_path / "crossings.md").read_text()


def vref_results(values):
    """Results with tc figures at 27 C: values maps a corner to (untrimmed, code 0, code 63), None for a case not printed."""
    results = {}
    for name, triple in values.items():
        figures = {}
        for settings, value in zip(("", "vtrim=0", "vtrim=63"), triple):
            if value is not None:
                figures[("tc", name, settings)] = {"tc_ppm": 30.0, "vref_27c_v": value}
        results[name] = (figures, {}, [], {})
    return results


def test_vref_at_27c_gives_the_distance_from_0v9_and_the_trim_reach():
    names = ["tt", "fs_85", "sf_m40", "ff_85"]
    processes = {"tt": "tt", "fs_85": "fs", "sf_m40": "sf", "ff_85": "ff"}
    results = vref_results({"tt": (0.9036, 0.805, 1.0254), "fs_85": (0.95, 0.85, 1.08), "sf_m40": (0.80, 0.72, 0.89), "ff_85": (0.88, None, None)})
    lines, spans, problems, unreached = crossings.vref_section(names, processes, results)
    assert "| fs_85 | fs | 0.95 | +50.0 | +5.56 | 0.85 | 1.08 | yes |" in lines
    assert "| sf_m40 | sf | 0.8 | -100.0 | -11.11 | 0.72 | 0.89 | no |" in lines
    assert "| ff_85 | ff | 0.88 | -20.0 | -2.22 | not run | not run | codes 0 and 63 not run |" in lines
    assert unreached == ["sf_m40: VREF at 27 C is 0.8 V, and codes 0 and 63 give 0.72 and 0.89 V"]
    assert not problems
    assert "0.9500 to 0.9500 V at fs" in spans and "0.8000 to 0.8000 V at sf" in spans


def test_trim_reach_ignores_the_order_of_the_end_codes():
    for ends in ((0.85, 1.08), (1.08, 0.85)):
        results = vref_results({"fs_85": (0.95, *ends)})
        assert crossings.vref_section(["fs_85"], {"fs_85": "fs"}, results)[3] == []
    for ends in ((0.91, 1.08), (1.08, 0.91)):
        results = vref_results({"fs_85": (0.95, *ends)})
        assert len(crossings.vref_section(["fs_85"], {"fs_85": "fs"}, results)[3]) == 1


def test_vref_at_27c_that_tc_did_not_print_fails():
    results = vref_results({"tt": (None, None, None)})
    results["tt"][0][("tc", "tt", "")] = {"tc_ppm": 30.0}
    lines, _, problems, _ = crossings.vref_section(["tt"], {"tt": "tt"}, results)
    assert problems == ["tc at tt printed no vref_27c_v"]
    assert "| tt | tt | unreadable | | | | | |" in lines
    lines, spans, problems, _ = crossings.vref_section(["tt"], {"tt": "tt"}, vref_results({"tt": (None, None, None)}))
    assert "| tt | tt | no value | | | | | |" in lines and spans == [] and problems == []


def test_record_has_the_vref_section(tmp_path):
    _, added = crossings.own_corners(CASES / "crossings_config.toml")
    results = crossing_results()
    missed, broken, far, unreached = crossings.write_record(tmp_path / "crossings.md", "2000-01-01", "crossings.toml", BENCHES, added, results,
                                                            trim_specs(), jobs=2)
    text = (tmp_path / "crossings.md").read_text()
    assert "## VREF at 27 C" in text
    assert "| ss_m40_2v0 | ss | 0.89972 | -0.3 | -0.03 | not run | not run | codes 0 and 63 not run |" in text
    assert "--samples 0 -j 2 --out" in text
    assert unreached == []


def test_an_unknown_crossing_is_refused(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "crossings.py"), "--corner", "nokit_m40_1v6", "--out", str(tmp_path),
                             "--record", str(tmp_path / "crossings.md"), "--reread"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "adds no corner nokit_m40_1v6" in result.stderr
    assert not (tmp_path / "crossings.md").exists()
