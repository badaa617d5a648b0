"""Known-answer tests of the stress bench's flattening and worst-device picking, on stand-ins."""
import csv
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "stress.py"

spec = importlib.util.spec_from_file_location("stress", SCRIPT)
stress = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stress)

# Stand-in MOS devices are resistors, so any node voltage the netlist sets is what the bench reads.
HEADER = """* stand-in header
.param vdd=3.0
.param vddd=1.2
.param full_range=1
.subckt sg13_hv_nmos d g s b w=1u l=1u
Rds d s 1g
Rgs g s 1g
.ends
.subckt sg13_hv_pmos d g s b w=1u l=1u
Rds d s 1g
Rgs g s 1g
.ends
"""

# At VDD = 3 V:
#   xma              VGS 1.8, VGD 1.2, VDS 0.6
#   xcore.xinner.xmb VGS 2.1, VGD 0.6, VDS 2.7
#   xmc              VGS and VDS 2.4 during the hold, 0.3 at the end
#   xmux.xmp1        VGS 3.0, VGD 0,   VDS 3.0 (a RANGE inverter device)
STANDIN = """* stand-in lepcurve
.subckt lepcurve VDD VSS VDDD RANGE PD VREF
Rload VDD VSS 300k
Rref VREF VSS 1meg
Eref VREF VSS VDD VSS 0.2
Eg g VSS VDD VSS 0.7
Es s VSS VDD VSS 0.1
Ed d VSS VDD VSS 0.3
XMA d g s VSS sg13_hv_nmos w=1u l=1u
Vp p VSS pwl(0 0 10u 2.4 50u 2.4 60u 0.3)
XMC p p VSS VSS sg13_hv_nmos w=1u l=1u
Xmux VDD VSS RANGE mux
Xcore VDD VSS core
.ends lepcurve

.subckt mux VDD VSS RANGE
XMP1 VSS VSS VDD VDD sg13_hv_pmos w=1u l=4u
XMN1 RANGE RANGE RANGE VSS sg13_hv_nmos w=1u l=4u
XMP2 VDD VDD VDD VDD sg13_hv_pmos w=1u l=2u
XMN2 VSS VSS VSS VSS sg13_hv_nmos w=1u l=1u
.ends mux

.subckt core VDD VSS
Xinner VDD VSS inner
.ends core

.subckt inner top bottom
En n bottom top bottom 0.2
Es s bottom top bottom 0.9
XMB bottom n s top sg13_hv_pmos w=1u l=1u
.ends inner
"""


def run_bench(tmp_path, netlist=STANDIN, levels=(), full_range="1"):
    (tmp_path / "header.spice").write_text(HEADER)
    if netlist is not None:
        (tmp_path / "cells.spice").write_text(netlist)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    if full_range is not None:
        env["SIGNOFF_FULL_RANGE"] = full_range
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, levels)], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=300)
    figures = {name: float(number) for name, number in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.M)}
    worst = dict(re.findall(r"^worst (.+): (\S+)$", result.stdout, re.M))
    return result, figures, worst


# whole bench through ngspice

def test_known_device_voltages(tmp_path):
    result, figures, worst = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    with open(tmp_path / "devices.csv") as table:
        rows = {row["device"]: row for row in csv.DictReader(table)}
    assert float(rows["xma"]["settled_vgs_v"]) == pytest.approx(1.8, abs=2e-3)
    assert float(rows["xma"]["settled_vgd_v"]) == pytest.approx(1.2, abs=2e-3)
    assert float(rows["xma"]["settled_vds_v"]) == pytest.approx(0.6, abs=2e-3)
    assert figures["devices"] == 7


def test_worst_over_all_and_analog_devices(tmp_path):
    _, figures, worst = run_bench(tmp_path)
    expected = {"ramp vgs": ("xmux.xmp1", 3.0), "ramp vgd": ("xma", 1.2), "ramp vds": ("xmux.xmp1", 3.0),
                "analog ramp vgs": ("xmc", 2.4), "analog ramp vgd": ("xma", 1.2),
                "analog ramp vds": ("xcore.xinner.xmb", 2.7),
                "analog settled vgs": ("xcore.xinner.xmb", 2.1),
                "analog settled vds": ("xcore.xinner.xmb", 2.7)}
    for key, (device, value) in expected.items():
        assert worst[key] == device, key
        assert figures[key.replace(" ", "_") + "_max_v"] == pytest.approx(value, abs=2e-3), key


def test_nested_device_reads_its_own_nets(tmp_path):
    run_bench(tmp_path)
    with open(tmp_path / "devices.csv") as table:
        row = next(row for row in csv.DictReader(table) if row["device"] == "xcore.xinner.xmb")
    assert [float(row[f"settled_{pair}_v"]) for pair in ("vgs", "vgd", "vds")] == \
        pytest.approx([2.1, 0.6, 2.7], abs=2e-3)


def test_dead_circuit_fails(tmp_path):
    result, figures, _ = run_bench(tmp_path, STANDIN.replace("Rload VDD VSS 300k", "Rload VDD VSS 1t"))
    assert result.returncode != 0
    assert "no current" in result.stderr and not figures


def test_unsettled_output_gives_ramp_figures_and_fails(tmp_path):
    moving = "Vref VREF VSS pwl(0 0 10u 0.6 260u 0.6 300u 0.5)"
    result, figures, _ = run_bench(tmp_path, STANDIN.replace("Eref VREF VSS VDD VSS 0.2", moving))
    assert result.returncode != 0 and "not settled" in result.stderr
    assert figures["ramp_vgs_max_v"] == pytest.approx(3.0, abs=2e-3)
    assert not [name for name in figures if "settled" in name]


def test_simulation_error_fails(tmp_path):
    result, figures, _ = run_bench(tmp_path, STANDIN.replace("Rref VREF VSS 1meg", "Rref VREF VSS badvalue"))
    assert result.returncode != 0 and "ngspice failed" in result.stderr and not figures


def test_missing_netlist_fails(tmp_path):
    result, figures, _ = run_bench(tmp_path, netlist=None)
    assert result.returncode != 0 and "missing file" in result.stderr and not figures


def test_missing_full_range_fails(tmp_path):
    result, figures, _ = run_bench(tmp_path, full_range=None)
    assert result.returncode != 0 and "full_range" in result.stderr and not figures


@pytest.mark.parametrize("old, new, message", [
    (".ends lepcurve", "", "inside .subckt lepcurve"),
    ("Xcore VDD VSS core", "Xcore VDD VSS kore", "neither in the netlist"),
    ("XMA d g s VSS sg13_hv_nmos", "XMA d g sg13_hv_nmos", "2 terminals"),
    ("Xinner VDD VSS inner", "Xinner VDD inner", "1 nets to inner"),
    ("XMP1 VSS VSS VDD VDD", "XMP9 VSS VSS VDD VDD", "RANGE inverter devices not found"),
    (".subckt lepcurve VDD VSS VDDD RANGE PD VREF", ".subckt lepcurve VDD VSS VDDD RANGE PD", "5 ports"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    assert old in STANDIN
    result, figures, _ = run_bench(tmp_path, STANDIN.replace(old, new))
    assert result.returncode != 0 and message in result.stderr and not figures


def test_netlist_that_is_not_spice_fails(tmp_path):
    garbled = (ROOT / "tests" / "cases" / "sizing_garbled.toml").read_text()
    result, figures, _ = run_bench(tmp_path, garbled)
    assert result.returncode != 0 and "lepcurve is not in the netlist" in result.stderr and not figures


# flattening and picking without a simulator

TWO = """.subckt lepcurve VDD VSS VDDD RANGE PD VREF
{first}
{second}
.ends
"""
LOW = "XML a b VSS VSS sg13_hv_nmos"
HIGH = "XMH c d VSS VSS sg13_hv_nmos"


@pytest.mark.parametrize("first, second", [(LOW, HIGH), (HIGH, LOW)])
def test_worst_whichever_comes_first(first, second):
    devices = stress.flatten(stress.read_subcircuits(TWO.format(first=first, second=second)))
    time = [0.0, 1.0, 2.0]
    waves = {"time": time,
             "xdut.a": [0.0, 2.5, 0.2], "xdut.b": [1.0, 1.0, 1.0],
             "xdut.c": [0.0, 0.0, 0.0], "xdut.d": [0.5, 2.0, 1.5]}
    stresses = [(device.name, stress.device_stress(device, waves)) for device in devices]
    summary = stress.summarize(stresses)
    assert summary["ramp", "vgs"] == ("xmh", 2.0)
    assert summary["settled", "vgs"] == ("xmh", 1.5)
    assert summary["ramp", "vds"] == ("xml", 2.5)
    assert summary["settled", "vds"] == ("xml", 0.2)


def test_ramp_and_settled_pick_different_devices():
    stresses = [("early", {"vgs": (3.0, 0.1), "vgd": (0, 0), "vds": (0, 0)}),
                ("late", {"vgs": (2.0, 2.0), "vgd": (0, 0), "vds": (0, 0)})]
    summary = stress.summarize(stresses)
    assert summary["ramp", "vgs"] == ("early", 3.0)
    assert summary["settled", "vgs"] == ("late", 2.0)
    assert stress.summarize(stresses, ("early",))["ramp", "vgs"] == ("late", 2.0)


def test_nested_ports_map_to_parent_nets():
    devices = stress.flatten(stress.read_subcircuits(STANDIN))
    nested = next(device for device in devices if device.name == "xcore.xinner.xmb")
    assert (nested.drain, nested.gate, nested.source, nested.bulk) == \
        ("0", "xdut.xcore.xinner.n", "xdut.xcore.xinner.s", "vdd")


def test_netlist_cell_replaces_level_copy():
    level = ".subckt core VDD VSS\nXold VDD VSS VSS VSS sg13_hv_nmos\n.ends core\n.subckt top A\n.ends top\n"
    kept = stress.level_lines_from_text(level, {"core"})
    assert kept == [".subckt top A", ".ends top"]


def test_continuation_lines_and_comments():
    netlist = """.subckt lepcurve VDD VSS VDDD RANGE PD VREF
* a comment
XM1 a ; inline comment
+ b VSS
+ VSS sg13_hv_nmos w = 1u l=1u
.ends
"""
    device, = stress.flatten(stress.read_subcircuits(netlist))
    assert (device.name, device.drain, device.gate, device.source) == ("xm1", "xdut.a", "xdut.b", "0")


RAW = """Title: stand-in
Plotname: Transient Analysis
Flags: real
No. Variables: 2
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xdut.a)\tvoltage
Values:
 0\t0.0
\t1.5
 1\t1e-6
\t-2.5
"""


def test_rawfile_reads_by_node_name(tmp_path):
    (tmp_path / "run.raw").write_text(RAW)
    assert stress.read_raw(tmp_path / "run.raw") == {"time": [0.0, 1e-6], "xdut.a": [1.5, -2.5]}


def test_truncated_rawfile_fails(tmp_path):
    (tmp_path / "run.raw").write_text(RAW.rsplit("\n", 2)[0])
    with pytest.raises(stress.StressError):
        stress.read_raw(tmp_path / "run.raw")
