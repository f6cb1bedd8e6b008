"""Comparator noise figures"""

import math
import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import figures  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
REFERRED = 33.5e3
TRANSIMPEDANCE = 1e8
POLE = 200e3
CURRENT = 1.3e-12
KELVIN = 300.0
OHMS = 34.4e3


def log_frequencies(low=1.0, high=1e9, per_decade=20):
    count = int(round(math.log10(high / low) * per_decade))
    return [low * 10 ** (k / per_decade) for k in range(count + 1)]


def test_white_noise_integrates_to_its_band():
    frequencies = log_frequencies(1, 1e6)
    rms = figures.integrated_noise(frequencies, [10e-9] * len(frequencies), 1, 1e6)
    assert rms == pytest.approx(10e-9 * math.sqrt(1e6 - 1), rel=2e-3)


def test_one_pole_noise_integrates_to_its_noise_bandwidth():
    frequencies = log_frequencies()
    densities = [1e-6 / math.sqrt(1 + (frequency / 1e3) ** 2) for frequency in frequencies]
    rms = figures.integrated_noise(frequencies, densities, 1, 1e9)
    assert rms == pytest.approx(1e-6 * math.sqrt(1e3 * math.pi / 2), rel=5e-3)


def test_integration_refuses_a_short_or_negative_spectrum():
    frequencies = log_frequencies(10, 1e6)
    with pytest.raises(figures.MeasureError, match="span"):
        figures.integrated_noise(frequencies, [1e-9] * len(frequencies), 1, 1e6)
    densities = [1e-9] * len(frequencies)
    densities[3] = -1e-9
    with pytest.raises(figures.MeasureError, match="negative"):
        figures.integrated_noise(frequencies, densities, 10, 1e6)


def write_noise(place, held=5e-9, resistor_share=1.0):
    with open(place / "noise_referral.txt", "w") as table:
        for frequency in (1.0, 1.26, 1.58):
            table.write(f"{frequency:.6e} {-REFERRED:.9e} 1e-3\n")
    with open(place / "noise_spectrum.txt", "w") as table:
        for frequency in log_frequencies():
            gain = TRANSIMPEDANCE / math.sqrt(1 + (frequency / POLE) ** 2)
            table.write(f"{frequency:.9e} {CURRENT * gain:.9e} {frequency:.9e} {CURRENT:.9e}\n")
    density = resistor_share * math.sqrt(4 * figures.BOLTZMANN * KELVIN * OHMS)
    with open(place / "noise_resistor.txt", "w") as table:
        for frequency in (10.0, 100.0, 1000.0):
            table.write(f"{frequency:.6e} {density:.9e} {frequency:.6e} {density / OHMS:.9e}\n")
    (place / "noise_held.txt").write_text(f"{held:g}\n")
    (place / "noise_trip.txt").write_text("0.797\n")
    (place / "noise_kelvin.txt").write_text(f"{KELVIN:g}\n")


def figures_of(capsys, place):
    figures.noise(place)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_noise_of_a_one_pole_comparator(tmp_path, capsys):
    write_noise(tmp_path)
    values = figures_of(capsys, tmp_path)
    gain = TRANSIMPEDANCE / REFERRED
    assert values["a_cal_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert values["noise_uv_rms"] == pytest.approx(CURRENT * REFERRED * math.sqrt(POLE * math.pi / 2) * 1e6, rel=5e-3)
    above = POLE * (math.pi / 2 - math.atan(1e4 / POLE))
    assert values["noise_10k_uv_rms"] == pytest.approx(CURRENT * REFERRED * math.sqrt(above) * 1e6, rel=5e-3)
    assert values["bandwidth_khz"] == pytest.approx(POLE / 1e3, rel=0.02)
    assert values["density_100k_nv"] == pytest.approx(CURRENT * REFERRED * 1e9, rel=1e-3)
    assert values["referred_kohm"] == pytest.approx(33.5, rel=1e-6)
    assert values["res_noise_ratio"] == pytest.approx(1.0, rel=1e-4)


def test_a_quiet_resistor_shows(tmp_path, capsys):
    write_noise(tmp_path, resistor_share=0.5)
    assert figures_of(capsys, tmp_path)["res_noise_ratio"] == pytest.approx(0.5, rel=1e-4)


def test_an_unheld_comparator_fails(tmp_path):
    write_noise(tmp_path, held=-1.43)
    with pytest.raises(figures.MeasureError, match="servo"):
        figures.noise(tmp_path)


def test_missing_or_garbled_spectrum_fails(tmp_path):
    write_noise(tmp_path)
    (tmp_path / "noise_spectrum.txt").unlink()
    with pytest.raises(figures.MeasureError, match="missing"):
        figures.noise(tmp_path)
    write_noise(tmp_path)
    shutil.copy(CASES / "garbled_wrdata.txt", tmp_path / "noise_spectrum.txt")
    with pytest.raises(figures.MeasureError):
        figures.noise(tmp_path)
