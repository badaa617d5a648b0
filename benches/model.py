#!/usr/bin/env python3
"""Fits lepcurve_model to the core and buffer blocks at one corner and compares it with the whole circuit."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402

# rhigh units of R1, R2 and R3 in the ptat, ctat and outleg cells
R3_R1 = 30 / 14
R3_R2 = 30 / 40

VDD_START = 1.6
SETTLE_BAND = 0.01
LINE_TEMP = 26.5
SUPPLY_TOP = 3.6
SUPPLY_BOTTOM = 1.7
SUPPLY_STEP = 0.1
RAMP = 10e-6
# the tap settles to 0.1% only some 150 us after the ramp at ss, -40 C, 1.7 V,
# and the filter follows it with some 80 us
RAMP_STOP = 300e-6
START_MATCH = 1e-3
# PD is released 50 us after the ramp, as in the modes bench. The blocks wake in
# some 55 us at ss, -40 C, well inside the 240 us that follow.
WAKE_RELEASE = 60e-6
WAKE_STOP = 300e-6
PD_EDGE = 10e-9
LEAST_CURRENT_UA = 1.0
TIMEOUT_S = 1800

# Block temperatures lie between the check points, so the check is made where
# nothing was fitted. Both sweeps start at 26.5 C, where a plain op holds.
BLOCK_SWEEPS = {"cold": (26.5, -37.5, -16.0), "hot": (26.5, 122.5, 16.0)}
WHOLE_SWEEPS = {"cold": (27.0, -40.0, -13.4), "mid": (27.0, 85.0, 14.5), "hot": (27.0, 125.0, 14.0)}

BLOCK_COLUMNS = ("supply", "temp", "tap_full", "tap_half", "vptat", "vctat",
                 "out_half", "in_half", "out_full", "in_full", "current")
BLOCK_VECTORS = ("v(supply)", "v(temp_probe)", "v(tap_full)", "v(tap_half)", "v(xcore.xptat_s2)",
                 "v(xcore.xctat_vr2)", "v(out_half)", "v(in_half)", "v(out_full)", "v(in_full)",
                 "i(vsupply)")
WHOLE_COLUMNS = ("supply", "temp", "vref_half", "vref_full", "current_half", "current_full")
WHOLE_VECTORS = ("v(supply)", "v(temp_probe)", "v(vref_half)", "v(vref_full)", "i(vmeter_half)",
                 "i(vmeter_full)")
RAMP_COLUMNS = ("vdd", "block_half", "block_full", "vref_half", "vref_full", "current")
RAMP_VECTORS = ("v(block_vdd)", "v(out_half)", "v(out_full)", "v(vref_half)", "v(vref_full)",
                "i(vsupply)")
WAKE_COLUMNS = ("pd_h", "block_half", "block_full", "current")
WAKE_VECTORS = ("v(pd_h)", "v(out_half)", "v(out_full)", "i(vsupply)")


# core and one buffer per range on the core's taps, on the ramped supply block_vdd
SUPPLIED_BLOCKS = ("Xcore block_vdd 0 pbias_c tap_full tap_half pd_h pd_n core",
                   "Xbuffer_half block_vdd 0 tap_half out_half out_half pbias_c pd_h pd_n buffer",
                   "Xbuffer_full block_vdd 0 tap_full out_full out_full pbias_c pd_h pd_n buffer",
                   "Cload_half out_half 0 10p",
                   "Cload_full out_full 0 10p")


class BenchError(Exception):
    pass


def header_lines(header, netlist, levels):
    return [f".include {header}", f".include {netlist}", f".include {levels}", ""]


def sweep_command(vdd_bottom, sweep):
    start, stop, step = sweep
    return f"dc vsupply {SUPPLY_TOP} {vdd_bottom} -{SUPPLY_STEP} temp {start} {stop} {step}"


def blocks_deck(includes):
    """Core with its taps free, and one buffer per range on a fixed input; the core biases both."""
    lines = ["lepcurve model fit: core and buffer blocks against temperature and supply", *includes,
             "Vsupply supply 0 {vdd}",
             "Rsupply supply VDD 1",
             "Rpd_h pd_h 0 1k",
             "Rpd_n pd_n VDD 1k",
             "Xcore VDD 0 pbias_c tap_full tap_half pd_h pd_n core",
             "Vhalf in_half 0 0.3",
             "Vfull in_full 0 0.6",
             "Xbuffer_half VDD 0 in_half out_half out_half pbias_c pd_h pd_n buffer",
             "Xbuffer_full VDD 0 in_full out_full out_full pbias_c pd_h pd_n buffer",
             "Cload_half out_half 0 10p",
             "Cload_full out_full 0 10p",
             "Btemp temp_probe 0 v=temper",
             "", ".control", "save " + " ".join(BLOCK_VECTORS)]
    for name, sweep in BLOCK_SWEEPS.items():
        lines += [sweep_command(SUPPLY_BOTTOM, sweep),
                  f"wrdata blocks_{name}.txt " + " ".join(BLOCK_VECTORS)]
    return lines + [".endc", ".end"]


def whole_deck(includes, vdd):
    """Both ranges of the whole circuit, walked from 3.6 V to the corner's supply at each temperature."""
    lines = ["lepcurve model check: whole circuit at -40, 27, 85 and 125 C", *includes,
             "Vsupply supply 0 {vdd}",
             "Vdigital digital_supply 0 {vddd}"]
    for name, level in (("half", "0"), ("full", "supply")):
        lines += [f"Vmeter_{name} supply vdd_{name} 0",
                  f"Rsupply_{name} vdd_{name} VDD_{name} 1",
                  f"Rrange_{name} {level} RANGE_{name} 1k",
                  f"Rdigital_{name} digital_supply VDDD_{name} 1",
                  f"Rpd_{name} 0 PD_{name} 1k",
                  f"X{name} VDD_{name} 0 VDDD_{name} RANGE_{name} PD_{name} vref_{name} lepcurve",
                  f"Cload_{name} vref_{name} 0 10p"]
    lines += ["Btemp temp_probe 0 v=temper", "", ".control", "save " + " ".join(WHOLE_VECTORS)]
    bottom = min(SUPPLY_TOP, vdd)
    for name, sweep in WHOLE_SWEEPS.items():
        lines += [sweep_command(bottom, sweep) if bottom < SUPPLY_TOP
                  else f"dc vsupply {SUPPLY_TOP} {SUPPLY_TOP} 0.1 temp {' '.join(map(str, sweep))}",
                  f"wrdata whole_{name}.txt " + " ".join(WHOLE_VECTORS)]
    return lines + [".endc", ".end"]


def ramp_deck(includes):
    """The 10 us supply ramp: core and buffers as blocks for the start-up delay, and the whole
    circuit, whose settled VREF must match the sweep at the corner's temperature."""
    lines = ["lepcurve model fit: start-up of the blocks and of the whole circuit", *includes,
             "Vsupply supply 0 pwl(0 0 10u {vdd})",
             "Rsupply supply block_vdd 1",
             "Vdigital digital_supply 0 pwl(0 0 10u {vddd})",
             "Rpd_h pd_h 0 1k",
             "Rpd_n pd_n block_vdd 1k",
             *SUPPLIED_BLOCKS]
    for name, level in (("half", "0"), ("full", "supply")):
        lines += [f"Rsupply_{name} supply VDD_{name} 1",
                  f"Rrange_{name} {level} RANGE_{name} 1k",
                  f"Rdigital_{name} digital_supply VDDD_{name} 1",
                  f"Rpd_{name} 0 PD_{name} 1k",
                  f"X{name} VDD_{name} 0 VDDD_{name} RANGE_{name} PD_{name} vref_{name} lepcurve",
                  f"Cwhole_{name} vref_{name} 0 10p"]
    lines += ["", ".control", "save " + " ".join(RAMP_VECTORS),
              f"tran 0.2u {RAMP_STOP * 1e6:g}u 0 0.1u",
              "wrdata ramp.txt " + " ".join(RAMP_VECTORS), ".endc", ".end"]
    return lines


def wake_deck(includes):
    """Core and buffers as in the ramp, powered down through it and released later."""
    release = f"{WAKE_RELEASE * 1e6:g}u"
    edge = f"{(WAKE_RELEASE + PD_EDGE) * 1e6:g}u"
    lines = ["lepcurve model fit: wake-up of the blocks after power-down", *includes,
             "Vsupply supply 0 pwl(0 0 10u {vdd})",
             "Rsupply supply block_vdd 1",
             f"Vpd_h pd_h_drive 0 pwl(0 0 10u {{vdd}} {release} {{vdd}} {edge} 0)",
             "Rpd_h pd_h_drive pd_h 1k",
             f"Vpd_n pd_n_drive 0 pwl(0 0 {release} 0 {edge} {{vdd}})",
             "Rpd_n pd_n_drive pd_n 1k",
             *SUPPLIED_BLOCKS]
    lines += ["", ".control", "save " + " ".join(WAKE_VECTORS),
              f"tran 0.2u {WAKE_STOP * 1e6:g}u 0 0.1u",
              "wrdata wake.txt " + " ".join(WAKE_VECTORS), ".endc", ".end"]
    return lines


def simulate(folder, deck, lines):
    (folder / deck).write_text("\n".join(lines) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{deck}: ngspice ran past {TIMEOUT_S} s") from error
    log = result.stdout + result.stderr
    (folder / deck.replace(".sp", ".log")).write_text(log)
    failed = [line.strip() for line in log.splitlines()
              if re.match(r"\s*error\b", line, re.I) or "timestep too small" in line.lower()
              or "aborted" in line.lower() or "no convergence" in line.lower()]
    if result.returncode != 0 or failed:
        raise BenchError(f"{deck}: ngspice failed (exit {result.returncode}) " + "; ".join(failed[:3]))


def read_wrdata(path, columns, scale=None):
    """wrdata writes a scale and a value column for every vector."""
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from error
    if table.shape[1] != 2 * len(columns) or table.shape[0] == 0:
        raise BenchError(f"{path.name}: {table.shape[1]} columns for {len(columns)} vectors")
    data = {name: table[:, 2 * k + 1] for k, name in enumerate(columns)}
    if scale:
        data[scale] = table[:, 0]
    return data


def joined(parts):
    return {name: np.concatenate([part[name] for part in parts]) for name in parts[0]}


def whole_values(whole, vdd):
    """VREF of each range at the check temperatures and the corner's supply."""
    values = {}
    for temp in fit.CHECK_TEMPS:
        rows = np.flatnonzero((np.abs(whole["temp"] - temp) < 1e-3) & (np.abs(whole["supply"] - vdd) < 1e-4))
        if rows.size == 0:
            raise BenchError(f"the whole-circuit sweep has no point at {temp} C and {vdd} V")
        for name in fit.RANGES:
            current = whole[f"current_{name}"][rows] * 1e6
            if np.min(current) < LEAST_CURRENT_UA:
                raise BenchError(f"{name} range carries {np.min(current):.3g} uA at {temp} C")
            value = whole[f"vref_{name}"][rows]
            if np.ptp(value) > 1e-6:
                raise BenchError(f"the sweeps disagree at {temp} C, {name} range: {value}")
            values[(name, temp)] = float(value[0])
    return values


def check_start(ramp, circuit, corner_temp):
    """The sweep's state must be the one that the ramp reaches at the corner's temperature."""
    if corner_temp not in fit.CHECK_TEMPS:
        raise BenchError(f"the corner's temperature {corner_temp} C is not a check temperature")
    if -ramp["current"][-1] * 1e6 < LEAST_CURRENT_UA:
        raise BenchError("no current after the supply ramp")
    for name in fit.RANGES:
        settled = ramp[f"vref_{name}"][-1]
        swept = circuit[(name, corner_temp)]
        if abs(settled / swept - 1) > START_MATCH:
            raise BenchError(f"{name} range: the ramp settles at {settled:.6f} V, the sweep holds {swept:.6f} V")


def longest_wake(wake):
    """The wake-up delay of the slower buffer output, in seconds."""
    if -wake["current"][-1] * 1e6 < LEAST_CURRENT_UA:
        raise BenchError("no current after PD was released")
    return max(fit.wake_delay(wake["time"], wake["pd_h"], wake[f"block_{name}"], SETTLE_BAND)
               for name in fit.RANGES)


def run_model(folder, sources, corner):
    """The self-checking testbench in Icarus, with the coefficients just fitted; its VREF lines are read."""
    binary = folder / "lepcurve_model.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary), *sources],
                                 capture_output=True, text=True, timeout=TIMEOUT_S)
    if compile_run.returncode != 0:
        raise BenchError("iverilog: " + (compile_run.stderr or compile_run.stdout).strip()[:400])
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or f"lepcurve_model_tb: PASS ({corner})" not in result.stdout:
        failures = [line for line in result.stdout.splitlines() if "FAIL" in line]
        raise BenchError("lepcurve_model_tb failed: " + "; ".join(failures[:3]))
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"vref range=(half|full) temp=(-?[\d.]+) value=(-?[\d.eE+-]+)", line.strip())
        if match:
            values[(match[1], float(match[2]))] = float(match[3])
    if len(values) != 2 * len(fit.CHECK_TEMPS):
        raise BenchError(f"lepcurve_model_tb printed {len(values)} VREF values")
    return values


def main(argv):
    try:
        if len(argv) != 3:
            raise BenchError("usage: model.py LEVELS MODEL TESTBENCH")
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
        levels, *sources = (Path(path).resolve() for path in argv)
        for path in (header, netlist, levels, *sources):
            if not path.is_file():
                raise BenchError(f"missing file {path}")
        supply_points = (SUPPLY_TOP - vdd) / SUPPLY_STEP
        if not SUPPLY_BOTTOM <= vdd <= SUPPLY_TOP or abs(supply_points - round(supply_points)) > 1e-6:
            raise BenchError(f"the corner's supply {vdd} V is off the sweep's {SUPPLY_STEP} V grid")
        includes = header_lines(header, netlist, levels)

        simulate(folder, "blocks.sp", blocks_deck(includes))
        simulate(folder, "whole.sp", whole_deck(includes, vdd))
        simulate(folder, "ramp.sp", ramp_deck(includes))
        simulate(folder, "wake.sp", wake_deck(includes))

        blocks = joined([read_wrdata(folder / f"blocks_{name}.txt", BLOCK_COLUMNS) for name in BLOCK_SWEEPS])
        if np.min(-blocks["current"]) * 1e6 < LEAST_CURRENT_UA:
            raise BenchError("the core block carries no current at some point of its sweep")
        whole = joined([read_wrdata(folder / f"whole_{name}.txt", WHOLE_COLUMNS) for name in WHOLE_SWEEPS])
        ramp = read_wrdata(folder / "ramp.txt", RAMP_COLUMNS, scale="time")
        wake = read_wrdata(folder / "wake.txt", WAKE_COLUMNS, scale="time")
        circuit = whole_values(whole, vdd)
        check_start(ramp, circuit, corner_temp)

        coefficients = fit.fit_all(blocks, vdd, LINE_TEMP, R3_R1, R3_R2)
        delays = [fit.startup_delay(ramp["time"], ramp["vdd"], ramp[f"block_{name}"], VDD_START, SETTLE_BAND)
                  for name in fit.RANGES]
        coefficients["vdd_start"] = VDD_START
        coefficients["startup_delay_ns"] = max(delays) * 1e9
        coefficients["wake_delay_ns"] = longest_wake(wake) * 1e9
        (folder / "lepcurve_coefficients.svh").write_text(
            fit.coefficients_header(coefficients, corner, vdd, "benches/model.py"))

        model = run_model(folder, sources, corner)
        error, (worst_range, worst_temp) = fit.largest_error(model, circuit)
    except (BenchError, fit.FitError, OSError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for (name, temp), value in sorted(circuit.items()):
        print(f"{name} range at {temp:g} C: circuit {value:.6f} V, model {model[(name, temp)]:.6f} V, "
              f"difference {(model[(name, temp)] - value) * 1e3:+.3f} mV")
    print(f"error_mv = {error * 1e3:.4f}")
    print(f"worst_full_range = {1 if worst_range == 'full' else 0}")
    print(f"worst_temp_c = {worst_temp:g}")
    print(f"fit_residue_mv = {coefficients['fit_residue_v'] * 1e3:.4f}")
    print(f"startup_us = {coefficients['startup_delay_ns'] / 1e3:.2f}")
    print(f"wake_delay_us = {coefficients['wake_delay_ns'] / 1e3:.2f}")
    print(f"m7_125c_mv = {fit.at(fit.m7_volts(coefficients, 125.0)) * 1e3:.4f}")
    print(f"mirror_gain = {coefficients['mirror_gain']:.6f}")
    for name in fit.RANGES:
        print(f"offset_{name}_27c_mv = {fit.at(fit.offset_volts(coefficients, name, 27.0)) * 1e3:.4f}")
        print(f"vref_{name}_27c_v = {model[(name, 27.0)]:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
