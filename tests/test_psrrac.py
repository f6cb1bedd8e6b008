"""Supply rejection over frequency"""

import math
import pathlib
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import figures  # noqa: E402
import plotdata  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SCRIPT = pathlib.Path(plotdata.__file__)


def log_frequencies(low=1.0, high=1e7, per_decade=20):
    count = int(round(math.log10(high / low) * per_decade))
    return [low * 10 ** (k / per_decade) for k in range(count + 1)]


def write_psrrac(place, response, supply=1.0):
    with open(place / "psrrac.txt", "w") as table:
        for frequency in log_frequencies():
            output = response(frequency)
            table.write(f"{frequency:.9e} {output.real:.9e} {output.imag:.9e} {frequency:.9e} {supply:.9e} 0\n")


def figures_of(capsys, place):
    plotdata.psrrac(place)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_flat_rejection(tmp_path, capsys):
    write_psrrac(tmp_path, lambda frequency: 0.01 + 0j)
    values = figures_of(capsys, tmp_path)
    for name in plotdata.PSRR_POINTS:
        assert values[name] == pytest.approx(40.0, abs=1e-6)


def test_rejection_falls_above_a_zero(tmp_path, capsys):
    write_psrrac(tmp_path, lambda frequency: 1e-3 * (1 + 1j * frequency / 1e3))
    values = figures_of(capsys, tmp_path)
    assert values["psrr_1hz_db"] == pytest.approx(60.0, abs=0.01)
    assert values["psrr_1khz_db"] == pytest.approx(60 - 10 * math.log10(2), abs=0.01)
    assert values["psrr_100khz_db"] == pytest.approx(60 - 10 * math.log10(1 + 1e4), abs=0.01)
    assert values["psrr_min_hz"] == pytest.approx(1e7)


def test_rejection_is_relative_to_the_supply(tmp_path, capsys):
    write_psrrac(tmp_path, lambda frequency: 0.02 + 0j, supply=2.0)
    assert figures_of(capsys, tmp_path)["psrr_1khz_db"] == pytest.approx(40.0, abs=1e-6)


def test_least_rejection_in_either_place(tmp_path, capsys):
    def dip(centre):
        return lambda frequency: 1e-3 + 0.5 * math.exp(-math.log10(frequency / centre) ** 2 / 0.01) + 0j

    write_psrrac(tmp_path, dip(10 ** 5.5))
    values = figures_of(capsys, tmp_path)
    assert values["psrr_min_hz"] == pytest.approx(10 ** 5.5, rel=1e-6)
    assert values["psrr_min_db"] == pytest.approx(-20 * math.log10(0.501), abs=0.01)
    write_psrrac(tmp_path, dip(10))
    values = figures_of(capsys, tmp_path)
    assert values["psrr_min_hz"] == pytest.approx(10, rel=1e-6)


def test_interpolation_in_log_frequency():
    assert plotdata.log_value_at([100, 1000], [0.0, 10.0], math.sqrt(1e5)) == pytest.approx(5.0)
    with pytest.raises(figures.MeasureError):
        plotdata.log_value_at([100, 1000], [0.0, 10.0], 2e3)


def test_a_dead_supply_or_output_fails(tmp_path):
    write_psrrac(tmp_path, lambda frequency: 0.01 + 0j, supply=0.0)
    with pytest.raises(figures.MeasureError, match="supply"):
        plotdata.psrrac(tmp_path)
    write_psrrac(tmp_path, lambda frequency: 0j)
    with pytest.raises(figures.MeasureError, match="VREF"):
        plotdata.psrrac(tmp_path)


def test_a_sweep_that_misses_a_point_fails(tmp_path):
    with open(tmp_path / "psrrac.txt", "w") as table:
        for frequency in log_frequencies(10, 1e4):
            table.write(f"{frequency:.9e} 0.01 0 {frequency:.9e} 1 0\n")
    with pytest.raises(figures.MeasureError, match="outside"):
        plotdata.psrrac(tmp_path)


def test_missing_or_garbled_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "psrrac", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in done.stderr
    shutil.copy(CASES / "garbled_wrdata.txt", tmp_path / "psrrac.txt")
    done = subprocess.run([sys.executable, str(SCRIPT), "psrrac", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "columns" in done.stderr


def test_command_prints_its_figures(tmp_path):
    write_psrrac(tmp_path, lambda frequency: 0.01 + 0j)
    done = subprocess.run([sys.executable, str(SCRIPT), "psrrac", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0
    assert "psrr_1khz_db = 40" in done.stdout
