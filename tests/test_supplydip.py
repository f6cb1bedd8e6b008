"""Supply dip figure"""

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import figures  # noqa: E402


def write_dip(place, tau=2e-6, final=0.47, restart=True, late=None):
    """VCORE settled, pulled to zero by a dip from 20 to 41 us, and back with time constant tau."""
    start, back = 20e-6, 41e-6
    with open(place / "supplydip.txt", "w") as table:
        for step in range(1201):
            time = step * 0.1e-6
            if time < start:
                volt = final
            elif time < back:
                volt = 0.0
            else:
                volt = final * (1 - math.exp(-(time - back) / tau)) if restart else 0.01 * final
            if late and late[0] <= time <= late[1]:
                volt += 0.05
            supply = 0.0 if start <= time < back else 1.8
            table.write(f"{time:.6e} {volt:.9e} {time:.6e} {supply:.6e}\n")
    (place / "return.txt").write_text(f"{back:g}\n")
    (place / "dip.txt").write_text(f"{start:g}\n")


def figures_of(capsys, place):
    figures.supplydip(place)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_return_time_of_an_exponential(tmp_path, capsys):
    write_dip(tmp_path)
    values = figures_of(capsys, tmp_path)
    assert values["return_us"] == pytest.approx(2 * math.log(100), abs=0.15)
    assert values["vcore_v"] == pytest.approx(0.47, rel=1e-3)
    assert values["vcore_dip_v"] == pytest.approx(0.0, abs=1e-9)


def test_return_time_sees_a_late_excursion(tmp_path, capsys):
    write_dip(tmp_path, late=(80e-6, 81e-6))
    assert figures_of(capsys, tmp_path)["return_us"] == pytest.approx(40.0, abs=0.15)


def test_a_core_that_stays_off_fails(tmp_path):
    write_dip(tmp_path, restart=False)
    with pytest.raises(figures.MeasureError, match="did not restart"):
        figures.supplydip(tmp_path)


def test_missing_return_time_fails(tmp_path):
    write_dip(tmp_path)
    (tmp_path / "return.txt").unlink()
    with pytest.raises(figures.MeasureError, match="missing"):
        figures.supplydip(tmp_path)
