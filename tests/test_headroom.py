"""Core headroom record"""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import headroom_record  # noqa: E402
from figures import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
HEADING = "device vgs vth vds vdsat id\n"


def test_core_mosfets_are_read_from_the_schematic():
    names = headroom_record.core_mosfets(ROOT / "netlist" / "iglrefcal_core.spice")
    assert len(names) == 48
    assert {"xm5", "xm6", "xm2h", "xmkc", "xmzs", "xmqd", "xmqn", "xoff_sense", "xoff_sgate"} <= set(names)
    assert not any(name.startswith(("xcy", "xr")) for name in names)


def test_devices_sort_tightest_first_in_either_order(tmp_path):
    lines = ["xa nfet 0.6 0.5 0.300 0.050 1e-7", "xb pfet_lvt 0.7 0.6 0.120 0.070 2e-7"]
    for order in (lines, lines[::-1]):
        (tmp_path / "op.txt").write_text(HEADING + "\n".join(order) + "\n")
        devices = headroom_record.read_devices(tmp_path / "op.txt", ["xa", "xb"])
        rows = headroom_record.tightest_first(devices)
        assert [row[0] for row in rows] == ["xb", "xa"]
        assert rows[0][2] == pytest.approx(0.05)
        assert rows[1][3] == pytest.approx(0.1)


def test_a_missing_device_fails(tmp_path):
    (tmp_path / "op.txt").write_text(HEADING + "xa nfet 0.6 0.5 0.3 0.05 1e-7\n")
    with pytest.raises(MeasureError, match="lacks"):
        headroom_record.read_devices(tmp_path / "op.txt", ["xa", "xb"])


def test_a_garbled_or_absent_operating_point_fails(tmp_path):
    with pytest.raises(MeasureError):
        headroom_record.read_devices(CASES / "headroom_op_garbled.txt", ["xm1", "xm2a", "xm2b"])
    with pytest.raises(MeasureError, match="missing"):
        headroom_record.read_devices(tmp_path / "absent.txt", ["xm1"])


def exponential_sweep(rising):
    supplies = [1.2 + 0.8 * k / 800 for k in range(801)]
    supplies = supplies if rising else supplies[::-1]
    return supplies, [0.47 * (1 - math.exp(-(supply - 1.2) / 0.05)) for supply in supplies]


def test_entry_supply_of_a_known_sweep_either_way():
    for rising in (True, False):
        supplies, volts = exponential_sweep(rising)
        entry, final = headroom_record.entry_supply(supplies, volts)
        assert final == pytest.approx(0.47, rel=1e-6)
        assert entry == pytest.approx(1.2 + 0.05 * math.log(100), abs=2e-3)


def test_entry_supply_is_none_for_a_flat_sweep():
    supplies = [1.2 + 0.001 * k for k in range(801)]
    entry, _ = headroom_record.entry_supply(supplies, [0.47] * len(supplies))
    assert entry is None
