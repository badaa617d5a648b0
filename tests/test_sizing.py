import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "sizing.py"
DEFAULT = ROOT / "scripts" / "sizing.toml"
CASES = ROOT / "tests" / "cases"
REFERENCE = CASES / "sizing_reference.toml"

spec = importlib.util.spec_from_file_location("sizing", SCRIPT)
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=60)


def write_variant(tmp_path, old, new):
    text = REFERENCE.read_text()
    assert old in text
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# PTAT

def test_ptat_voltage_is_vt_ln8_without_slope_factor():
    assert sizing.ptat_voltage(300.15, 8) == pytest.approx(53.8e-3, abs=0.1e-3)
    assert sizing.ptat_voltage(300.15, 8) == pytest.approx(0.0537846, abs=1e-6)


def test_ptat_voltage_scales_with_temperature():
    assert sizing.ptat_voltage(398.15, 8) / sizing.ptat_voltage(233.15, 8) == pytest.approx(398.15 / 233.15)


# UICM

def test_uicm_hand_points():
    assert sizing.uicm_f(3) == pytest.approx(0, abs=1e-12)
    assert sizing.uicm_f(8) == pytest.approx(1 + math.log(2))
    assert sizing.gate_voltage(0.6, 1.35, 300.15, 3) == pytest.approx(0.6)
    vt = 1.380649e-23 * 300.15 / 1.602176634e-19
    assert sizing.gate_voltage(0.6, 1.35, 300.15, 8) == pytest.approx(0.6 + 1.35 * vt * (1 + math.log(2)))


def test_gate_voltage_rises_with_inversion():
    levels = [0.01, 0.1, 1, 3, 8, 30, 100]
    voltages = [sizing.gate_voltage(0.6, 1.35, 300.15, i) for i in levels]
    assert all(b > a for a, b in zip(voltages, voltages[1:]))
    assert voltages[0] < 0.6 < voltages[-1]


def test_weak_inversion_gm_over_id():
    vt = 1.380649e-23 * 300.15 / 1.602176634e-19
    assert sizing.gm_over_id(1.5, 300.15) == pytest.approx(1 / (1.5 * vt))
    assert sizing.gm_over_id(1.5, 300.15, 3) == pytest.approx(2 / (3 * 1.5 * vt))


# box TC

TEMPS = list(range(-40, 126))


def test_box_tc_of_a_line_either_slope():
    rising = [0.6 + 1e-4 * (t - 27) for t in TEMPS]
    falling = [0.6 - 1e-4 * (t - 27) for t in TEMPS]
    assert sizing.box_tc(TEMPS, rising, 0.6) == pytest.approx(1e-4 / 0.6 * 1e6)
    assert sizing.box_tc(TEMPS, falling, 0.6) == pytest.approx(1e-4 / 0.6 * 1e6)


def test_box_tc_of_a_parabola_both_orders():
    bowl = [0.6 + 1e-6 * (t - 27) ** 2 for t in TEMPS]
    expected = 1e-6 * 98 ** 2 / (0.6 * 165) * 1e6
    assert sizing.box_tc(TEMPS, bowl, 0.6) == pytest.approx(expected)
    assert sizing.box_tc(TEMPS[::-1], bowl[::-1], 0.6) == pytest.approx(expected)
    dome = [0.6 - 1e-6 * (t - 27) ** 2 for t in TEMPS]
    assert sizing.box_tc(TEMPS, dome, 0.6) == pytest.approx(expected)


def test_box_tc_rejects_bad_curves():
    with pytest.raises(sizing.SizingError):
        sizing.box_tc([27], [0.6], 0.6)
    with pytest.raises(sizing.SizingError):
        sizing.box_tc([-40, 125], [0.6], 0.6)


# weights

def test_weights_by_hand():
    ptat_weight, ctat_weight = sizing.solve_weights(0.05, 1.5e-4, 0.6, -1e-3, 0.6)
    assert ctat_weight == pytest.approx(0.6 / (0.6 + 1e-3 * 0.05 / 1.5e-4))
    assert ptat_weight == pytest.approx(ctat_weight * 1e-3 / 1.5e-4)
    assert ptat_weight * 0.05 + ctat_weight * 0.6 == pytest.approx(0.6)
    assert ptat_weight * 1.5e-4 - ctat_weight * 1e-3 == pytest.approx(0, abs=1e-12)


def test_weights_need_a_falling_ctat_term():
    with pytest.raises(sizing.SizingError, match="no positive weights"):
        sizing.solve_weights(0.05, 1.5e-4, 0.6, 1e-3, 0.6)


# default design

def test_reference_design_meets_its_own_conditions():
    inputs = sizing.read_inputs(REFERENCE)
    core = sizing.size_core(inputs)
    assert core["vnom"] == pytest.approx(0.6, rel=inputs.tolerance)
    assert abs(core["slope"]) < 2e-6
    assert core["ptat_gain"] * core["ptat0"] + core["ctat_gain"] * core["ctat0"] == pytest.approx(0.6)
    assert core["iptat"] == pytest.approx(0.0537846 / (8 * 13.27e3), rel=1e-3)
    assert 0 < core["box"] < 80


def test_buffer_by_hand():
    inputs = sizing.read_inputs(REFERENCE)
    buffer = sizing.size_buffer(inputs, 1e-6)
    vt = 1.380649e-23 * 300.15 / 1.602176634e-19
    gm1 = inputs.tail_units * 1e-6 / 2 / (inputs.pmos_slope_factor * vt)
    assert buffer["gm1"] == pytest.approx(gm1)
    assert buffer["miller"] == pytest.approx(gm1 / (2 * math.pi * inputs.gbw))
    assert buffer["gm2"] == pytest.approx(2 * 2 * math.pi * 1e6 * 20e-12)


def test_design_input_gives_the_schematic_m0():
    # ctat.sch draws M0 at W/L = 1u/4u, and ptat.sch draws R1 as 14 units
    inputs = sizing.read_inputs(DEFAULT)
    core = sizing.size_core(inputs)
    assert core["m0_ratio"] == pytest.approx(0.25, rel=0.01)
    assert core["iptat"] == pytest.approx(0.0537846 / (14 * 18.36e3), rel=1e-3)


def test_command_line_prints_the_table():
    result = run()
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].split() == ["name", "value", "unit"]
    assert any(line.startswith("box TC, whole units") and line.endswith("ppm/C") for line in lines)
    assert run(DEFAULT).stdout == result.stdout


# bad input

@pytest.mark.parametrize("old, new, message", [
    ("np = 8\n", "np = 1\n", "core.np"),
    ("np = 8\n", "np = 0.5\n", "core.np"),
    ("unit_ohm = 13.27e3\n", "unit_ohm = -13.27e3\n", "rhigh.unit_ohm"),
    ("unit_ohm = 13.27e3\n", "unit_ohm = 0\n", "rhigh.unit_ohm"),
    ("r1_units = 8\n", "r1_units = 0\n", "core.r1_units"),
    ("np = 8\n", "", "missing key core.np"),
    ("[pmos]\n", "[pmos_device]\n", "missing key pmos.slope_factor"),
    ("gbw = 1e6\n", 'gbw = "1 MHz"\n', "buffer.gbw"),
])
def test_impossible_input_fails(tmp_path, old, new, message):
    path = write_variant(tmp_path, old, new)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_inputs(path)
    result = run(path)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_ptat_voltage_rejects_np_of_one():
    with pytest.raises(sizing.SizingError, match="Np"):
        sizing.ptat_voltage(300.15, 1)


def test_garbled_file_fails():
    path = CASES / "sizing_garbled.toml"
    with pytest.raises(sizing.SizingError, match="not valid TOML"):
        sizing.read_inputs(path)
    result = run(path)
    assert result.returncode != 0
    assert "not valid TOML" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.toml")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_nmos_table_is_reproduced_at_its_points():
    inputs = sizing.read_inputs(DEFAULT)
    for temp, vth0, slope_factor, isq in zip(inputs.nmos_temps, inputs.vth0, inputs.slope_factor, inputs.isq):
        assert inputs.nmos(temp) == pytest.approx((vth0, slope_factor, isq))
    low, high = inputs.nmos(-40)[0], inputs.nmos(125)[0]
    assert high < inputs.nmos(27)[0] < low


def test_usage_error_on_two_arguments():
    result = run(DEFAULT, DEFAULT)
    assert result.returncode == 2
    assert "usage" in result.stderr
