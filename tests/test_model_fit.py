import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import fit  # noqa: E402
import model as bench  # noqa: E402

TEMPS = np.arange(-37.5, 123.0, 16.0)

# a plausible corner: 0.6 V full tap with a 1 mV M7 term at 125 C
KNOWN = {"vdd_fit": 3.3, "r3_r1": 30 / 14, "r3_r2": 0.75,
         "ptat_slope": 1.8e-4, "ptat_offset": -1e-4, "ptat_curve": 2e-9,
         "vg0": 0.73, "vg_ref": 0.613, "vg_eta": -3.0, "vg_curve": 1e-8,
         "mirror_gain": 1.0007, "m7_ref": 1.0e-4, "m7_scale": 40.0,
         "half_ratio": 0.5, "core_line": 1.5e-3,
         "offset_half": 2e-4, "offset_half_slope": 1e-6, "offset_half_curve": 0.0, "buffer_line_half": 1e-4,
         "offset_full": -3e-4, "offset_full_slope": -2e-6, "offset_full_curve": 1e-9, "buffer_line_full": -1e-4,
         "vdd_start": 1.6, "startup_delay_ns": 20000.0, "wake_delay_ns": 30000.0}


def synthetic_blocks(c, temps=TEMPS, supplies=(3.6, 3.3, 2.5, 1.7)):
    """A block sweep that the model's own equations produce, as the bench's columns."""
    rows = {name: [] for name in ("supply", "temp", "tap_full", "tap_half", "vptat", "vctat",
                                  "out_half", "in_half", "out_full", "in_full")}
    for temp in temps:
        for supply in supplies:
            full = fit.at(fit.full_tap_volts(c, temp, supply))
            rows["supply"].append(supply)
            rows["temp"].append(temp)
            rows["tap_full"].append(full)
            rows["tap_half"].append(c["half_ratio"] * full)
            rows["vptat"].append(fit.at(fit.ptat_volts(c, temp)))
            rows["vctat"].append(fit.at(fit.ctat_volts(c, temp)))
            for name, level in (("half", 0.3), ("full", 0.6)):
                rows[f"in_{name}"].append(level)
                rows[f"out_{name}"].append(level + fit.at(fit.offset_volts(c, name, temp))
                                           + c[f"buffer_line_{name}"] * (supply - c["vdd_fit"]))
    return {name: np.array(values) for name, values in rows.items()}


# known answers

def test_ptat_of_vt_ln8_is_recovered():
    volts = fit.BOLTZMANN_OVER_Q * fit.kelvin(TEMPS) * np.log(8)
    c = fit.fit_ptat(TEMPS, volts)
    assert c["ptat_slope"] == pytest.approx(fit.BOLTZMANN_OVER_Q * np.log(8), rel=1e-9)
    assert abs(c["ptat_offset"]) < 1e-12


def test_ctat_curvature_and_sign_are_recovered():
    c = fit.fit_ctat(TEMPS, fit.ctat_volts(KNOWN, TEMPS))
    assert c["vg0"] == pytest.approx(0.73, abs=1e-9)
    assert c["vg_ref"] == pytest.approx(0.613, abs=1e-9)
    assert c["vg_eta"] == pytest.approx(-3.0, rel=1e-6)


def test_whole_fit_reproduces_the_known_corner():
    c = fit.fit_all(synthetic_blocks(KNOWN), 3.3, 26.5, KNOWN["r3_r1"], KNOWN["r3_r2"])
    assert c["mirror_gain"] == pytest.approx(KNOWN["mirror_gain"], rel=1e-6)
    assert c["m7_ref"] == pytest.approx(KNOWN["m7_ref"], rel=0.02)
    assert c["m7_scale"] == pytest.approx(KNOWN["m7_scale"], rel=0.02)
    assert c["half_ratio"] == pytest.approx(0.5, rel=1e-9)
    assert c["core_line"] == pytest.approx(1.5e-3, rel=1e-6)
    assert c["buffer_line_full"] == pytest.approx(-1e-4, rel=1e-6)
    assert c["offset_half"] == pytest.approx(2e-4, rel=1e-6)
    assert c["fit_residue_v"] < 2e-6
    for temp in fit.CHECK_TEMPS:
        for full in (False, True):
            assert fit.model_vref(c, temp, 3.3, full) == pytest.approx(
                fit.model_vref(KNOWN, temp, 3.3, full), abs=5e-6)


def test_m7_term_subtracts_and_grows_when_hot():
    hot = fit.at(fit.full_tap_volts(KNOWN, 125.0, 3.3))
    without = fit.at(fit.full_tap_volts({**KNOWN, "m7_ref": 0.0}, 125.0, 3.3))
    assert without - hot == pytest.approx(1e-4 * np.exp(98 / 40), rel=1e-9)
    assert fit.at(fit.m7_volts(KNOWN, 125.0)) > 10 * fit.at(fit.m7_volts(KNOWN, -40.0))


def test_half_range_is_half_the_tap_plus_its_own_offset():
    full = fit.at(fit.full_tap_volts(KNOWN, 27.0, 3.3))
    half = fit.at(fit.model_vref(KNOWN, 27.0, 3.3, False))
    assert half == pytest.approx(0.5 * full + 2e-4 + 1e-6 * 0.0, abs=1e-9)


def test_startup_delay_of_a_known_settling():
    time = np.linspace(0, 100e-6, 10001)
    vdd = np.minimum(time / 10e-6, 1.0) * 3.3
    vref = np.where(time < 20e-6, 0.0, 0.6 * (1 - np.exp(-(time - 20e-6) / 5e-6)))
    # 1.6 V at 4.85 us, within 1 % from 20 us + 5 us ln(100)
    expected = 20e-6 + 5e-6 * np.log(100) - 1.6 / 3.3 * 10e-6
    assert fit.startup_delay(time, vdd, vref, 1.6, 0.01) == pytest.approx(expected, abs=2e-8)


def test_largest_error_picks_the_worst_in_either_order():
    circuit = {("half", 27.0): 0.3, ("full", 27.0): 0.6}
    error, where = fit.largest_error({("half", 27.0): 0.3002, ("full", 27.0): 0.6001}, circuit)
    assert (error, where) == (pytest.approx(2e-4), ("half", 27.0))
    error, where = fit.largest_error({("half", 27.0): 0.3001, ("full", 27.0): 0.6002}, circuit)
    assert (error, where) == (pytest.approx(2e-4), ("full", 27.0))
    assert fit.largest_error({("half", 27.0): 0.2998, ("full", 27.0): 0.6}, circuit)[0] == pytest.approx(2e-4)


# missing or garbled input

def test_missing_column_fails():
    blocks = synthetic_blocks(KNOWN)
    del blocks["vctat"]
    with pytest.raises(fit.FitError, match="vctat"):
        fit.fit_all(blocks, 3.3, 26.5, 1, 1)


def test_not_a_number_fails():
    blocks = synthetic_blocks(KNOWN)
    blocks["tap_full"][5] = np.nan
    with pytest.raises(fit.FitError, match="not a number"):
        fit.fit_all(blocks, 3.3, 26.5, 1, 1)


def test_fit_supply_off_the_sweep_fails():
    with pytest.raises(fit.FitError, match="temperatures at the fit supply"):
        fit.fit_all(synthetic_blocks(KNOWN), 3.0, 26.5, 1, 1)


def test_too_few_temperatures_fail():
    with pytest.raises(fit.FitError):
        fit.fit_all(synthetic_blocks(KNOWN, temps=TEMPS[:3]), 3.3, 26.5, 1, 1)


def test_a_vref_that_never_settles_fails():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(fit.FitError, match="still moving"):
        fit.startup_delay(time, np.full_like(time, 3.3), 0.6 * time / 100e-6 + 0.01, 1.6, 0.01)
    with pytest.raises(fit.FitError, match="never reaches"):
        fit.startup_delay(time, np.full_like(time, 1.0), np.full_like(time, 0.6), 1.6, 0.01)


def test_model_missing_a_point_fails():
    with pytest.raises(fit.FitError, match="no value"):
        fit.largest_error({("half", 27.0): 0.3}, {("half", 27.0): 0.3, ("full", 27.0): 0.6})
    with pytest.raises(fit.FitError):
        fit.largest_error({}, {})


def test_header_needs_every_coefficient():
    broken = dict(KNOWN)
    del broken["m7_scale"]
    with pytest.raises(fit.FitError, match="m7_scale"):
        fit.coefficients_header(broken, "tt", 3.3, "test")
    with pytest.raises(fit.FitError, match="not a number"):
        fit.coefficients_header({**KNOWN, "vg0": float("nan")}, "tt", 3.3, "test")


# wake-up delay after PD falls

def pd_release(time, release=60e-6, edge=10e-9):
    return np.interp(time, [0, 10e-6, release, release + edge, 1.0], [0, 3.3, 3.3, 0, 0])


def test_wake_delay_of_a_known_settling():
    time = np.union1d(np.linspace(0, 300e-6, 30001), [60e-6, 60.01e-6])
    vref = np.where(time < 70e-6, 0.0, 0.6 * (1 - np.exp(-(time - 70e-6) / 5e-6)))
    # released at 60.005 us, within 1 % from 70 us + 5 us ln(100)
    expected = 70e-6 + 5e-6 * np.log(100) - 60.005e-6
    assert fit.wake_delay(time, pd_release(time), vref, 0.01) == pytest.approx(expected, abs=2e-8)


def test_longest_wake_from_a_file_in_both_orders():
    wake = bench.read_wrdata(CASES / "model_wake.data", bench.WAKE_COLUMNS, scale="time")
    # the half output settles at 100 us, the full one at 80 us, after the release at 60.005 us
    assert bench.longest_wake(wake) == pytest.approx(39.995e-6, abs=1e-12)
    swapped = {**wake, "block_half": wake["block_full"], "block_full": wake["block_half"]}
    assert bench.longest_wake(swapped) == pytest.approx(39.995e-6, abs=1e-12)


def test_a_wake_that_never_settles_fails():
    time = np.linspace(0, 300e-6, 3001)
    drifting = np.where(time < 70e-6, 0.0, 0.3 + 0.3 * (time - 70e-6) / 230e-6)
    with pytest.raises(fit.FitError, match="still moving"):
        fit.wake_delay(time, pd_release(time), drifting, 0.01)
    with pytest.raises(fit.FitError, match="ends at"):
        fit.wake_delay(time, pd_release(time), np.zeros_like(time), 0.01)


def test_a_wake_without_power_down_or_release_fails():
    time = np.linspace(0, 300e-6, 3001)
    running = np.full_like(time, 0.6)
    with pytest.raises(fit.FitError, match="while PD is high"):
        fit.wake_delay(time, pd_release(time), running, 0.01)
    with pytest.raises(fit.FitError, match="still high"):
        fit.wake_delay(time, np.full_like(time, 3.3), running, 0.01)
    with pytest.raises(fit.FitError, match="never rises"):
        fit.wake_delay(time, np.zeros_like(time), running, 0.01)


def test_a_wake_with_no_core_current_or_a_garbled_file_fails():
    wake = bench.read_wrdata(CASES / "model_wake.data", bench.WAKE_COLUMNS, scale="time")
    wake["current"] = np.zeros_like(wake["current"])
    with pytest.raises(bench.BenchError, match="no current"):
        bench.longest_wake(wake)
    with pytest.raises(bench.BenchError, match="model_wake_garbled"):
        bench.read_wrdata(CASES / "model_wake_garbled.data", bench.WAKE_COLUMNS, scale="time")
    with pytest.raises(bench.BenchError, match="columns"):
        bench.read_wrdata(CASES / "model_wake.data", (*bench.WAKE_COLUMNS, "vref"), scale="time")


# bench input reading

def test_wrdata_with_a_column_short_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("3.6 3.6 3.6 27\n3.5 3.5 3.5 27\n")
    assert bench.read_wrdata(path, ("supply", "temp"))["temp"].tolist() == [27, 27]
    with pytest.raises(bench.BenchError, match="columns"):
        bench.read_wrdata(path, ("supply", "temp", "vref"))
    path.write_text("3.6 3.6 3.6\n")
    with pytest.raises(bench.BenchError):
        bench.read_wrdata(path, ("supply", "temp"))
    with pytest.raises(bench.BenchError, match="wrote no"):
        bench.read_wrdata(tmp_path / "absent.txt", ("supply",))


def whole_sweep(current=12e-6):
    temps = [27.0, -40.0, 85.0, 125.0]
    return {"supply": np.array([3.3] * 4), "temp": np.array(temps),
            "vref_half": np.array([0.3, 0.299, 0.301, 0.302]), "vref_full": np.array([0.6, 0.598, 0.602, 0.604]),
            "current_half": np.full(4, current), "current_full": np.full(4, current)}


def test_whole_values_at_the_check_points():
    values = bench.whole_values(whole_sweep(), 3.3)
    assert values[("full", -40.0)] == 0.598
    assert values[("half", 125.0)] == 0.302
    with pytest.raises(bench.BenchError, match="no point"):
        bench.whole_values(whole_sweep(), 1.7)
    with pytest.raises(bench.BenchError, match="carries"):
        bench.whole_values(whole_sweep(current=0.1e-6), 3.3)


def test_start_check_compares_the_ramp_with_the_sweep():
    circuit = bench.whole_values(whole_sweep(), 3.3)
    ramp = {"current": np.array([-13e-6]), "vref_half": np.array([0.3]), "vref_full": np.array([0.6])}
    bench.check_start(ramp, circuit, 27.0)
    with pytest.raises(bench.BenchError, match="ramp settles"):
        bench.check_start({**ramp, "vref_full": np.array([0.61])}, circuit, 27.0)
    with pytest.raises(bench.BenchError, match="not a check temperature"):
        bench.check_start(ramp, circuit, 0.0)


# the model itself, in both simulators, against the fit's equations

def model_testbench(tmp_path, simulator):
    (tmp_path / "lepcurve_coefficients.svh").write_text(fit.coefficients_header(KNOWN, "test", 3.3, "test"))
    sources = [str(ROOT / "model" / "lepcurve_model.sv"), str(ROOT / "model" / "lepcurve_model_tb.sv")]
    if simulator == "icarus":
        subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(tmp_path / "tb.vvp"), *sources],
                       check=True, capture_output=True, text=True)
        return subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True)
    subprocess.run(["verilator", "--binary", "--timing", "-Wall", "-I" + str(tmp_path), "--Mdir",
                    str(tmp_path / "obj"), "--top-module", "lepcurve_model_tb", "-o", "tb", *sources],
                   check=True, capture_output=True, text=True)
    return subprocess.run([str(tmp_path / "obj" / "tb")], capture_output=True, text=True)


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_model_matches_its_equations(tmp_path, simulator):
    if shutil.which("iverilog" if simulator == "icarus" else "verilator") is None:
        pytest.fail(f"{simulator} is not installed")
    result = model_testbench(tmp_path, simulator)
    assert "lepcurve_model_tb: PASS (test)" in result.stdout, result.stdout + result.stderr
    printed = [line for line in result.stdout.splitlines() if line.startswith("vref range=full temp=125.0")]
    assert float(printed[0].split("value=")[1]) == pytest.approx(
        fit.at(fit.model_vref(KNOWN, 125.0, 3.3, True)), abs=1e-8)
