"""Core VGS loop bench"""

import cmath
import math
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import coreloop  # noqa: E402
from figures import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def device_lines(text, name="iglrefcal_core_probed"):
    return [line for line in coreloop.subcircuit(text, name)[1:-1]]


def test_schematic_core_moves_xm5_alone():
    text, moved = coreloop.probed_netlist((ROOT / "netlist" / "iglrefcal_core.spice").read_text())
    assert moved == 1
    lines = device_lines(text)
    assert coreloop.subcircuit(text, "iglrefcal_core_probed")[0].split()[-2:] == ["vgs_node", "loop_gate"]
    assert [line.split()[:5] for line in lines if "loop_gate" in line.split()] == [["xm5", "follower_gate", "loop_gate", "VSS", "VSS"]]
    assert any(line.startswith("xm6 ctat_gate follower_gate vgs_node") for line in lines)
    assert any(line.startswith("xr3_01 vgs_node") for line in lines)


def test_extracted_fingers_are_moved_either_way_round():
    text, moved = coreloop.probed_netlist((CASES / "core_extracted_fingers.spice").read_text())
    assert moved == 2
    lines = device_lines(text)
    moved_lines = [line.split()[:5] for line in lines if "loop_gate" in line.split()]
    assert moved_lines == [["X1", "follower_gate", "loop_gate", "VSS", "VSS"], ["X2", "VSS", "loop_gate", "follower_gate", "VSS"]]
    assert any(line.endswith("ad=1.16 as=1.16 pd=8.58 ps=8.58") and line.startswith("X2") for line in lines)
    assert "Cw1 VSS vgs_node 4.02e-15" in lines
    assert any(line.startswith("xm5 OUT DACP VSS") for line in coreloop.subcircuit(text, "iglrefcal_amp"))
    assert "iglrefcal_core " not in text.replace("iglrefcal_core_probed", "")


def test_missing_follower_device_fails():
    text = (CASES / "core_extracted_fingers.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith(("X1 ", "X2 ", "+ ad=1.16")))
    with pytest.raises(MeasureError, match="no device"):
        coreloop.probed_netlist(text)


def test_missing_core_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        coreloop.probed_netlist(".subckt other a b\nr1 a b 1k\n.ends other\n")


def two_pole(frequency, dc_gain, first, second, sign=1):
    return sign * dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def write_injections(place, forward, output=2e3, load=50e3):
    """Both injections of a loop whose driver has output resistance and whose driven side has a load."""
    frequencies = [10 ** (k / 20) for k in range(0, 181)]
    with open(place / "coreloop_voltage.txt", "w") as voltage, open(place / "coreloop_current.txt", "w") as current:
        for frequency in frequencies:
            gain = forward(frequency)
            y = 1 / (1 + gain + output / load)
            values = [y - 1, y, y / load]
            voltage.write(" ".join(f"{frequency:.9e} {value.real:.9e} {value.imag:.9e}" for value in values) + "\n")
            y = 1 / (1 / load + (gain + 1) / output)
            ix = -(gain + 1) * y / output
            values = [y, y, ix, ix + 1]
            current.write(" ".join(f"{frequency:.9e} {value.real:.9e} {value.imag:.9e}" for value in values) + "\n")
    return frequencies


def expected_margin(loop):
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop(low))), low


def test_loop_figures_of_a_two_pole_loop(tmp_path):
    load, output = 50e3, 2e3
    forward = lambda frequency: two_pole(frequency, 200, 1e3, 2e5)
    write_injections(tmp_path, forward, output, load)
    margin, crossover, dc_gain = coreloop.loop_figures(tmp_path)
    share = load / (load + output)
    want_margin, want_crossover = expected_margin(lambda frequency: forward(frequency) * share)
    assert margin == pytest.approx(want_margin, abs=0.5)
    assert crossover == pytest.approx(want_crossover, rel=0.02)
    assert dc_gain == pytest.approx(20 * math.log10(200 * share), abs=0.05)
    assert 30 < margin < 70


def test_loop_figures_see_a_lower_margin_with_a_lower_second_pole(tmp_path):
    write_injections(tmp_path, lambda frequency: two_pole(frequency, 200, 1e3, 3e5))
    low, _, _ = coreloop.loop_figures(tmp_path)
    write_injections(tmp_path, lambda frequency: two_pole(frequency, 200, 1e3, 3e6))
    high, _, _ = coreloop.loop_figures(tmp_path)
    assert low < high - 20


def test_positive_feedback_fails(tmp_path):
    write_injections(tmp_path, lambda frequency: two_pole(frequency, 200, 1e3, 3e6, sign=-1))
    with pytest.raises(MeasureError, match="not positive"):
        coreloop.loop_figures(tmp_path)


def test_missing_or_garbled_injection_fails(tmp_path):
    write_injections(tmp_path, lambda frequency: two_pole(frequency, 200, 1e3, 3e6))
    (tmp_path / "coreloop_current.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        coreloop.loop_figures(tmp_path)
    write_injections(tmp_path, lambda frequency: two_pole(frequency, 200, 1e3, 3e6))
    with open(tmp_path / "coreloop_voltage.txt", "a") as voltage:
        voltage.write("1e9 nan\n")
    with pytest.raises(MeasureError):
        coreloop.loop_figures(tmp_path)


def test_command_fails_without_its_netlist(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "absent.spice"))
    run = subprocess.run([sys.executable, str(ROOT / "bench" / "coreloop.py")], env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "pm_deg" not in run.stdout
