"""Known-answer tests of benches/noise.py and the worst-case search in benches/psrr.sp."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

from test_benches import CASES, ROOT, run_bench

sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
LOAD = 10e-12


def post(folder):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py"), str(folder)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, number = line.partition(" = ")
        if number:
            figures[name.strip()] = float(number)
    return result.returncode, figures, result.stdout


def white_rc(resistance, low, high):
    """Output power of a resistor's thermal noise behind the bench's load, low to high."""
    density = 4 * BOLTZMANN * KELVIN * resistance
    pole = 1 / (2 * math.pi * resistance * LOAD)
    return density * pole * (math.atan(high / pole) - math.atan(low / pole))


# integration

def test_band_power_one_over_f():
    freqs, power = [1.0, 10.0, 100.0], [1.0, 0.1, 0.01]
    assert noise.band_power(freqs, power, 1, 100) == pytest.approx(math.log(100), rel=1e-9)
    assert noise.band_power(freqs, power, 2, 50) == pytest.approx(math.log(25), rel=1e-9)


def test_band_power_white():
    assert noise.band_power([1.0, 10.0, 100.0], [4.0] * 3, 5, 80) == pytest.approx(300, rel=1e-9)


def test_band_outside_sweep_fails():
    with pytest.raises(noise.NoiseError):
        noise.band_power([1.0, 10.0, 100.0], [1.0] * 3, 0.1, 10)


def test_density_at_interpolates_on_log_axes():
    assert noise.density_at([1.0, 100.0], [1.0, 0.01], 10) == pytest.approx(0.1, rel=1e-9)


# whole bench on a stand-in

RESISTORS = dict(r_top=200e3, r_mid=500e3, r_bottom=800e3)


@pytest.fixture(scope="module")
def standin_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    run_bench(folder, "noise", "standin_noise.sp", **RESISTORS)
    return post(folder)


def test_noise_known_figures(standin_run):
    code, figures, _ = standin_run
    total = sum(RESISTORS.values())
    pole = 1 / (2 * math.pi * total * LOAD)
    spot = math.sqrt(4 * BOLTZMANN * KELVIN * total / (1 + (1e3 / pole) ** 2))
    assert code == 0
    assert figures["spot_1k_nv"] == pytest.approx(spot * 1e9, rel=2e-3)
    assert figures["pp_0p1_10_uv"] == pytest.approx(6.6 * math.sqrt(white_rc(total, 0.1, 10)) * 1e6, rel=2e-3)
    assert figures["rms_10_100k_uv"] == pytest.approx(math.sqrt(white_rc(total, 10, 100e3)) * 1e6, rel=2e-3)


def test_noise_contributors_and_rhigh_share(standin_run):
    _, figures, log = standin_run
    total = sum(RESISTORS.values())
    assert figures["rhigh_share_pct"] == pytest.approx(100 * RESISTORS["r_mid"] / total, abs=0.05)
    ranked = [line.split()[1] for line in log.splitlines() if line.startswith("  ")]
    assert ranked == ["xdut.rbottom", "xdut.xmid", "xdut.rtop"]


# the largest resistor moved from the bottom to the top of the string
def test_noise_contributors_other_order(tmp_path):
    run_bench(tmp_path, "noise", "standin_noise.sp", r_top=800e3, r_mid=500e3, r_bottom=200e3)
    code, _, log = post(tmp_path)
    ranked = [line.split()[1] for line in log.splitlines() if line.startswith("  ")]
    assert code == 0
    assert ranked == ["xdut.rtop", "xdut.xmid", "xdut.rbottom"]


def test_noise_dead_core_gives_no_figures(tmp_path):
    _, log = run_bench(tmp_path, "noise", "standin_noise.sp", on=1e-6, **RESISTORS)
    code, figures, _ = post(tmp_path)
    assert "core carries no current" in log
    assert code != 0 and not figures


@pytest.mark.parametrize("case", ["noise_garbled.raw", "noise_negative.raw"])
def test_noise_bad_spectra_fail(tmp_path, case):
    (tmp_path / noise.SPECTRA).write_text((CASES / case).read_text())
    (tmp_path / "run.sp").write_text("title\n.end\n")
    code, figures, _ = post(tmp_path)
    assert code != 0 and not figures


# worst supply rejection over 10 Hz to 10 MHz

def tank_gain(frequency, tank_hz, supply_gain=0.01):
    omega = 2 * math.pi * frequency
    inductance = 1 / ((2 * math.pi * tank_hz) ** 2 * 1e-9)
    tank = 1 / (1 / 10e3 + 1 / (1j * omega * inductance) + 1j * omega * 1e-9)
    return supply_gain * abs(tank / (10e3 + tank))


# Below the range the gain falls over the whole sweep, above it the gain rises,
# so the worst point is each end in turn.
@pytest.mark.parametrize("tank_hz", [1e5, 0.5, 1e8])
def test_psrr_worst_point(tmp_path, tank_hz):
    grid = [10 * 10 ** (k / 20) for k in range(121)]
    worst = max(grid, key=lambda f: tank_gain(f, tank_hz))
    figures, _ = run_bench(tmp_path, "psrr", "standin_psrr_tank.sp", tank_hz=tank_hz)
    assert figures["psrr_worst_hz"] == pytest.approx(worst, rel=1e-6)
    assert figures["psrr_worst_db"] == pytest.approx(-20 * math.log10(tank_gain(worst, tank_hz)), abs=0.01)


def test_psrr_worst_peak_value(tmp_path):
    figures, _ = run_bench(tmp_path, "psrr", "standin_psrr_tank.sp", tank_hz=1e5)
    assert figures["psrr_worst_hz"] == pytest.approx(1e5, rel=1e-6)
    assert figures["psrr_worst_db"] == pytest.approx(-20 * math.log10(0.01 / 2), abs=0.01)
