"""Output noise of VREF"""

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
KELVIN = 300.15
OHMS = 34.4e3

# The breakdown case holds a core body of 300 nV, a core head of 40 nV, a divider unit of 120 nV,
# a transistor of 600 nV and the load of 5 nV, each per root hertz at VREF and 1 kHz.
CORE_NV = math.hypot(300, 40)
DIVIDER_NV = 120.0
TOTAL_NV = math.sqrt(300 ** 2 + 40 ** 2 + 120 ** 2 + 600 ** 2 + 5 ** 2)


def log_frequencies(low=0.1, high=1e7, per_decade=20):
    count = int(round(math.log10(high / low) * per_decade))
    return [low * 10 ** (k / per_decade) for k in range(count + 1)]


def write_noise(place, density=lambda frequency: 1e-6, unit_share=1.0, breakdown="datasheet_breakdown.txt"):
    with open(place / "vrefnoise.txt", "w") as table:
        for frequency in log_frequencies():
            table.write(f"{frequency:.9e} {density(frequency):.9e}\n")
    thermal = unit_share * math.sqrt(4 * figures.BOLTZMANN * KELVIN * OHMS)
    with open(place / "vrefnoise_unit.txt", "w") as table:
        for frequency in (10.0, 100.0, 1000.0):
            table.write(f"{frequency:.6e} {thermal:.9e} {frequency:.6e} {thermal / OHMS:.9e}\n")
    (place / "vrefnoise_kelvin.txt").write_text(f"{KELVIN:g}\n")
    shutil.copy(CASES / breakdown, place / "vrefnoise_breakdown.raw")


def figures_of(capsys, place):
    plotdata.vrefnoise(place)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_white_noise_in_each_band(tmp_path, capsys):
    write_noise(tmp_path)
    values = figures_of(capsys, tmp_path)
    assert values["noise_0p1_10hz_uv_rms"] == pytest.approx(math.sqrt(9.9), rel=2e-3)
    assert values["noise_10hz_100khz_uv_rms"] == pytest.approx(math.sqrt(1e5 - 10), rel=2e-3)
    assert values["density_1khz_nv"] == pytest.approx(1000, rel=1e-5)


def test_flicker_noise_in_each_band(tmp_path, capsys):
    write_noise(tmp_path, density=lambda frequency: 1e-6 / math.sqrt(frequency))
    values = figures_of(capsys, tmp_path)
    assert values["noise_0p1_10hz_uv_rms"] == pytest.approx(math.sqrt(math.log(100)), rel=2e-3)
    assert values["noise_10hz_100khz_uv_rms"] == pytest.approx(math.sqrt(math.log(1e4)), rel=2e-3)
    assert values["density_1khz_nv"] == pytest.approx(1000 / math.sqrt(1000), rel=1e-3)


def test_resistor_shares_at_the_output(tmp_path, capsys):
    write_noise(tmp_path)
    values = figures_of(capsys, tmp_path)
    assert values["res_core_nv"] == pytest.approx(CORE_NV, rel=1e-5)
    assert values["res_divider_nv"] == pytest.approx(DIVIDER_NV, rel=1e-5)
    assert values["res_share"] == pytest.approx((CORE_NV ** 2 + DIVIDER_NV ** 2) / TOTAL_NV ** 2, rel=1e-5)
    assert values["res_noise_ratio"] == pytest.approx(1.0, rel=1e-5)
    assert values["unit_res_nv"] == pytest.approx(math.sqrt(4 * figures.BOLTZMANN * KELVIN * OHMS) * 1e9, rel=1e-5)


def test_a_quiet_resistor_unit_fails(tmp_path):
    write_noise(tmp_path, unit_share=0.5)
    with pytest.raises(figures.MeasureError, match="thermal noise"):
        plotdata.vrefnoise(tmp_path)


def silence(place, marker):
    """Zero every resistor of one block in the breakdown and rebalance the total."""
    points = plotdata.read_raw(place / "vrefnoise_breakdown.raw")
    text = (place / "vrefnoise_breakdown.raw").read_text()
    head, body = text.split("\nValues:\n")
    names = [line.split()[1] for line in head.splitlines() if line.startswith("\t")]
    values = [points[0][name] for name in names]
    for index, name in enumerate(names):
        if name.startswith("onoise_r") and marker in name:
            values[index] = 0.0
    kept = [value for name, value in zip(names, values) if name.startswith("onoise") and name != "onoise_spectrum" and not plotdata.PART.search(name)]
    values[names.index("onoise_spectrum")] = math.sqrt(sum(value ** 2 for value in kept))
    lines = [f" 0\t{values[0]:.15e}"] + [f"\t{value:.15e}" for value in values[1:]]
    (place / "vrefnoise_breakdown.raw").write_text(head + "\nValues:\n" + "\n".join(lines) + "\n")


@pytest.mark.parametrize("marker, block", [(".xcore.", "core"), (".xdivider.", "divider")])
def test_silent_resistors_fail(tmp_path, marker, block):
    write_noise(tmp_path)
    silence(tmp_path, marker)
    with pytest.raises(figures.MeasureError, match=f"{block}'s resistors .* silent"):
        plotdata.vrefnoise(tmp_path)


def test_a_misread_breakdown_fails(tmp_path):
    write_noise(tmp_path)
    raw = tmp_path / "vrefnoise_breakdown.raw"
    raw.write_text(raw.read_text().replace("6.000000000000000e-07", "9.000000000000000e-07"))
    with pytest.raises(figures.MeasureError, match="misread"):
        plotdata.vrefnoise(tmp_path)


def test_read_raw_of_the_case():
    points = plotdata.read_raw(CASES / "datasheet_breakdown.txt")
    assert len(points) == 1
    assert points[0]["frequency"] == 1000.0
    assert points[0]["onoise_r.xdut.xdivider.xrtop1.rbody"] == pytest.approx(120e-9)


def test_short_or_missing_breakdown_fails(tmp_path):
    write_noise(tmp_path, breakdown="datasheet_breakdown_short.txt")
    with pytest.raises(figures.MeasureError, match="values"):
        plotdata.vrefnoise(tmp_path)
    (tmp_path / "vrefnoise_breakdown.raw").unlink()
    with pytest.raises(figures.MeasureError, match="missing"):
        plotdata.vrefnoise(tmp_path)


def test_missing_or_garbled_spectrum_fails(tmp_path):
    write_noise(tmp_path)
    (tmp_path / "vrefnoise.txt").unlink()
    done = subprocess.run([sys.executable, str(SCRIPT), "vrefnoise", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in done.stderr
    shutil.copy(CASES / "garbled_wrdata.txt", tmp_path / "vrefnoise.txt")
    done = subprocess.run([sys.executable, str(SCRIPT), "vrefnoise", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0


def test_a_spectrum_short_of_the_band_fails(tmp_path):
    write_noise(tmp_path)
    with open(tmp_path / "vrefnoise.txt", "w") as table:
        for frequency in log_frequencies(1.0, 1e7):
            table.write(f"{frequency:.9e} 1e-6\n")
    with pytest.raises(figures.MeasureError, match="span"):
        plotdata.vrefnoise(tmp_path)
