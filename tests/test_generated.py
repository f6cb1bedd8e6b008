"""Generated netlists"""

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_dac_netlist_is_the_generator_output(tmp_path):
    output = tmp_path / "iglrefcal_dac.spice"
    subprocess.run([sys.executable, str(ROOT / "tools" / "gen_dac.py"), "--output", str(output)], check=True)
    assert output.read_text() == (ROOT / "netlist" / "iglrefcal_dac.spice").read_text()


def test_divider_netlist_is_the_generator_output(tmp_path):
    output = tmp_path / "iglrefcal_divider.spice"
    subprocess.run([sys.executable, str(ROOT / "tools" / "gen_divider.py"), "--output", str(output)], check=True)
    assert output.read_text() == (ROOT / "netlist" / "iglrefcal_divider.spice").read_text()
