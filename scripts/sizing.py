#!/usr/bin/env python3
"""Hand sizing of the lepcurve core and buffer."""

import math
import sys
import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
DEFAULT_INPUT = Path(__file__).with_name("sizing.toml")


class SizingError(Exception):
    pass


# device equations

def thermal_voltage(temp_k):
    return BOLTZMANN * temp_k / CHARGE


# Paper: "A 16.28 ppm/C Temperature Coefficient, 0.5V Low-Voltage CMOS Voltage
# Reference with Curvature Compensation", Section II.A (PTAT) and II.B (UICM).

def ptat_voltage(temp_k, np):
    # The paper's V(R1) carries the slope factor n. Ours has none, because M2's bulk is at
    # VSS and in weak inversion its source voltage against the bulk acts through vT alone.
    if np <= 1:
        raise SizingError(f"Np must be greater than 1, got {np}")
    return thermal_voltage(temp_k) * math.log(np)


def uicm_f(inversion):
    if inversion <= 0:
        raise SizingError(f"inversion level must be positive, got {inversion}")
    root = math.sqrt(1 + inversion)
    return root - 2 + math.log(root - 1)


def gate_voltage(vth0, slope_factor, temp_k, inversion):
    return vth0 + slope_factor * thermal_voltage(temp_k) * uicm_f(inversion)


def gm_over_id(slope_factor, temp_k, inversion=0.0):
    return 2 / (slope_factor * thermal_voltage(temp_k) * (1 + math.sqrt(1 + inversion)))


def box_tc(temps, values, nominal):
    if len(temps) != len(values) or len(temps) < 2:
        raise SizingError("box TC needs at least two temperatures, one value each")
    span = max(temps) - min(temps)
    if span <= 0 or nominal == 0:
        raise SizingError("box TC needs a temperature span and a nonzero nominal")
    return (max(values) - min(values)) / (abs(nominal) * span) * 1e6


def solve_weights(ptat, ptat_slope, ctat, ctat_slope, target):
    """PTAT and CTAT weights for the target at zero slope."""
    det = ptat * ctat_slope - ctat * ptat_slope
    if det == 0:
        raise SizingError("PTAT and CTAT terms are parallel, no zero-slope solution")
    ptat_weight = target * ctat_slope / det
    ctat_weight = -target * ptat_slope / det
    if ptat_weight <= 0 or ctat_weight <= 0:
        raise SizingError(
            f"no positive weights give {target} V at zero slope "
            f"(PTAT {ptat_weight:.4g}, CTAT {ctat_weight:.4g})")
    return ptat_weight, ctat_weight


def lagrange(xs, ys, x):
    total = 0.0
    for i, (xi, yi) in enumerate(zip(xs, ys)):
        weight = 1.0
        for j, xj in enumerate(xs):
            if j != i:
                weight *= (x - xj) / (xi - xj)
        total += weight * yi
    return total


# input

def _value(config, path, minimum=None, above=None, integer=False):
    node = config
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise SizingError(f"missing key {path}")
        node = node[key]
    values = node if isinstance(node, list) else [node]
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizingError(f"{path} must be a number, got {value!r}")
        if integer and value != int(value):
            raise SizingError(f"{path} must be a whole number, got {value}")
        if above is not None and value <= above:
            raise SizingError(f"{path} must be greater than {above}, got {value}")
        if minimum is not None and value < minimum:
            raise SizingError(f"{path} must be at least {minimum}, got {value}")
    return node


@dataclass
class Inputs:
    tnom: float
    tmin: float
    tmax: float
    unit_ohm: float
    tc1: float
    tc2: float
    nmos_temps: list
    vth0: list
    slope_factor: list
    isq: list
    pmos_slope_factor: float
    np: float
    r1_units: int
    r3_units: int
    tap_half_units: int
    target: float
    tolerance: float
    alpha_m: float
    inversion: float
    max_mirror_units: int
    max_r2_units: int
    tail_units: float
    gbw: float
    load: float
    pole_ratio: float
    stage2_inversion: float

    def resistance(self, units, temp_c):
        delta = temp_c - self.tnom
        return units * self.unit_ohm * (1 + self.tc1 * delta + self.tc2 * delta * delta)

    def nmos(self, temp_c):
        """Vth0, n and I_sq at temp_c. I_sq goes as T^2 times the mobility law of the table."""
        temp_k = temp_c + KELVIN
        log_mobility = [math.log(i / (t + KELVIN) ** 2) for t, i in zip(self.nmos_temps, self.isq)]
        return (lagrange(self.nmos_temps, self.vth0, temp_c),
                lagrange(self.nmos_temps, self.slope_factor, temp_c),
                temp_k ** 2 * math.exp(lagrange(self.nmos_temps, log_mobility, temp_c)))


def read_inputs(path):
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path} is not valid TOML: {error}") from error
    return parse_inputs(config)


def parse_inputs(config):
    inputs = Inputs(
        tnom=_value(config, "temperature.nominal"),
        tmin=_value(config, "temperature.min"),
        tmax=_value(config, "temperature.max"),
        unit_ohm=_value(config, "rhigh.unit_ohm", above=0),
        tc1=_value(config, "rhigh.tc1"),
        tc2=_value(config, "rhigh.tc2"),
        nmos_temps=_value(config, "nmos.temperature"),
        vth0=_value(config, "nmos.vth0", above=0),
        slope_factor=_value(config, "nmos.slope_factor", minimum=1),
        isq=_value(config, "nmos.isq", above=0),
        pmos_slope_factor=_value(config, "pmos.slope_factor", minimum=1),
        np=_value(config, "core.np", above=1),
        r1_units=int(_value(config, "core.r1_units", above=0, integer=True)),
        r3_units=int(_value(config, "core.r3_units", above=0, integer=True)),
        tap_half_units=int(_value(config, "core.tap_half_units", above=0, integer=True)),
        target=_value(config, "core.target", above=0),
        tolerance=_value(config, "core.tolerance", above=0),
        alpha_m=_value(config, "core.alpha_m", above=0),
        inversion=_value(config, "core.inversion", above=0),
        max_mirror_units=int(_value(config, "core.max_mirror_units", minimum=1, integer=True)),
        max_r2_units=int(_value(config, "core.max_r2_units", minimum=1, integer=True)),
        tail_units=_value(config, "buffer.tail_units", above=0),
        gbw=_value(config, "buffer.gbw", above=0),
        load=_value(config, "buffer.load", above=0),
        pole_ratio=_value(config, "buffer.pole_ratio", above=0),
        stage2_inversion=_value(config, "buffer.stage2_inversion", above=0),
    )

    if not inputs.tmin < inputs.tnom < inputs.tmax:
        raise SizingError("temperature.nominal must lie between temperature.min and temperature.max")
    tables = (inputs.nmos_temps, inputs.vth0, inputs.slope_factor, inputs.isq)
    if not all(isinstance(table, list) for table in tables) or len({len(table) for table in tables}) != 1:
        raise SizingError("nmos.temperature, vth0, slope_factor and isq must be lists of one length")
    if len(inputs.nmos_temps) < 3 or len(set(inputs.nmos_temps)) != len(inputs.nmos_temps):
        raise SizingError("nmos tables need at least three distinct temperatures")
    if inputs.tap_half_units >= inputs.r3_units:
        raise SizingError("core.tap_half_units must be below core.r3_units")
    for temp_c in (inputs.tmin, inputs.tnom, inputs.tmax):
        if inputs.resistance(1, temp_c) <= 0:
            raise SizingError(f"rhigh unit is not positive at {temp_c} C")
    return inputs


# core

def core_terms(inputs, temp_c, m0_ratio):
    """V(R1) and M0's gate voltage at temp_c for M0's W/L."""
    temp_k = temp_c + KELVIN
    ptat = ptat_voltage(temp_k, inputs.np)
    iptat = ptat / inputs.resistance(inputs.r1_units, temp_c)
    vth0, slope_factor, isq = inputs.nmos(temp_c)
    inversion = inputs.alpha_m * iptat / (isq * m0_ratio)
    return ptat, gate_voltage(vth0, slope_factor, temp_k, inversion), inversion


def mirror_ratios(limit):
    return sorted({Fraction(a, b) for a in range(1, limit + 1) for b in range(1, limit + 1)})


def size_core(inputs):
    tnom = inputs.tnom
    iptat = ptat_voltage(tnom + KELVIN, inputs.np) / inputs.resistance(inputs.r1_units, tnom)
    isq = inputs.nmos(tnom)[2]
    m0_ratio = inputs.alpha_m * iptat / (inputs.inversion * isq)

    step = 0.5
    ptat0, ctat0, _ = core_terms(inputs, tnom, m0_ratio)
    ptat_hi, ctat_hi, _ = core_terms(inputs, tnom + step, m0_ratio)
    ptat_lo, ctat_lo, _ = core_terms(inputs, tnom - step, m0_ratio)
    ptat_slope = (ptat_hi - ptat_lo) / (2 * step)
    ctat_slope = (ctat_hi - ctat_lo) / (2 * step)
    ptat_gain, ctat_gain = solve_weights(ptat0, ptat_slope, ctat0, ctat_slope, inputs.target)

    count = int(round(inputs.tmax - inputs.tmin))
    temps = [inputs.tmin + (inputs.tmax - inputs.tmin) * k / count for k in range(count + 1)]
    terms = [core_terms(inputs, t, m0_ratio) for t in temps]
    ptat = [p for p, _, _ in terms]
    ctat = [g for _, g, _ in terms]

    # Whole units are judged by how far the curve bends away from the exact one over
    # temperature. The offset at nominal only has to stay within the tolerance, because
    # the tap trim takes it out while a slope error stays in the box.
    ratios = mirror_ratios(inputs.max_mirror_units)
    nominal = temps.index(min(temps, key=lambda t: abs(t - tnom)))
    fit = sum(p * g for p, g in zip(ptat, ctat)) / sum(g * g for g in ctat)
    best = None
    for alpha_p in ratios:
        gain_p = float(alpha_p) * inputs.r3_units / inputs.r1_units
        gain_c = ctat_gain - (gain_p - ptat_gain) * fit
        if gain_c <= 0:
            continue
        for alpha_c in ratios:
            exact_units = float(alpha_c) * inputs.r3_units / gain_c
            first = max(1, math.floor(exact_units) - 2)
            last = min(inputs.max_r2_units, math.ceil(exact_units) + 2)
            for r2_units in range(first, last + 1):
                weight_c = float(alpha_c) * inputs.r3_units / r2_units
                deviation = [(gain_p - ptat_gain) * p + (weight_c - ctat_gain) * g
                             for p, g in zip(ptat, ctat)]
                if abs(deviation[nominal]) > inputs.tolerance * inputs.target:
                    continue
                error = max(abs(d - deviation[nominal]) for d in deviation)
                # within a microvolt, take the least Ictat, then the fewest PMOS units
                size = (alpha_p.numerator + alpha_p.denominator
                        + alpha_c.numerator + alpha_c.denominator)
                key = (round(error, 6), -r2_units, size, abs(deviation[nominal]))
                if best is None or key < best[0]:
                    best = (key, alpha_p, alpha_c, r2_units)
    if best is None:
        raise SizingError("no whole-unit mirror ratios and R2 within the limits")
    _, alpha_p, alpha_c, r2_units = best

    gain_p = float(alpha_p) * inputs.r3_units / inputs.r1_units
    gain_c = float(alpha_c) * inputs.r3_units / r2_units
    exact = [ptat_gain * p + ctat_gain * g for p, g in zip(ptat, ctat)]
    output = [gain_p * p + gain_c * g for p, g in zip(ptat, ctat)]

    def vout(temp_c):
        p, g, _ = core_terms(inputs, temp_c, m0_ratio)
        return gain_p * p + gain_c * g

    r2 = inputs.resistance(r2_units, tnom)
    ictat = ctat0 / r2
    return {
        "temps": temps,
        "iptat": iptat,
        "m0_ratio": m0_ratio,
        "m0_current": inputs.alpha_m * iptat,
        "ptat0": ptat0,
        "ctat0": ctat0,
        "ctat_slope": ctat_slope,
        "ptat_gain": ptat_gain,
        "ctat_gain": ctat_gain,
        "alpha_p": alpha_p,
        "alpha_c": alpha_c,
        "r2_units": r2_units,
        "r2": r2,
        "ictat": ictat,
        "leg_current": float(alpha_p) * iptat + float(alpha_c) * ictat,
        "vnom": vout(tnom),
        "slope": (vout(tnom + step) - vout(tnom - step)) / (2 * step),
        "curvature": (vout(tnom + 10) + vout(tnom - 10) - 2 * vout(tnom)) / 100,
        "vmin_temp": output[0],
        "vmax_temp": output[-1],
        "inversion_range": (min(i for _, _, i in terms), max(i for _, _, i in terms)),
        "box_exact": box_tc(temps, exact, inputs.target),
        "box": box_tc(temps, output, vout(tnom)),
    }


# buffer

def size_buffer(inputs, ictat):
    temp_k = inputs.tnom + KELVIN
    tail = inputs.tail_units * ictat
    gm1 = tail / 2 / (inputs.pmos_slope_factor * thermal_voltage(temp_k))
    miller = gm1 / (2 * math.pi * inputs.gbw)
    gm2 = inputs.pole_ratio * 2 * math.pi * inputs.gbw * inputs.load
    _, slope_factor, isq = inputs.nmos(inputs.tnom)
    stage2 = gm2 / gm_over_id(slope_factor, temp_k, inputs.stage2_inversion)
    stage2_ratio = stage2 / (inputs.stage2_inversion * isq)
    return {"tail": tail, "gm1": gm1, "miller": miller, "gm2": gm2,
            "stage2": stage2, "stage2_ratio": stage2_ratio}


# report

def table(inputs, core, buffer):
    temp_k = inputs.tnom + KELVIN
    low, high = core["inversion_range"]
    return [
        ("vT at nominal", thermal_voltage(temp_k) * 1e3, "mV"),
        ("V(R1) = vT ln Np", core["ptat0"] * 1e3, "mV"),
        ("R1", f"{inputs.r1_units} units, {inputs.resistance(inputs.r1_units, inputs.tnom) / 1e3:.1f}", "kohm"),
        ("Iptat", core["iptat"] * 1e6, "uA"),
        ("M0 current (alpha_m Iptat)", core["m0_current"] * 1e6, "uA"),
        ("M0 inversion level i_f", inputs.inversion, ""),
        ("M0 i_f over temperature", f"{low:.3g} to {high:.3g}", ""),
        ("M0 W/L", core["m0_ratio"], ""),
        ("VG at nominal", core["ctat0"], "V"),
        ("dVG/dT at nominal", core["ctat_slope"] * 1e3, "mV/K"),
        ("exact PTAT gain alpha_p R3/R1", core["ptat_gain"], ""),
        ("exact CTAT gain alpha_c R3/R2", core["ctat_gain"], ""),
        ("alpha_p", f"{core['alpha_p'].numerator}/{core['alpha_p'].denominator}", "PMOS units"),
        ("alpha_c", f"{core['alpha_c'].numerator}/{core['alpha_c'].denominator}", "PMOS units"),
        ("R2", f"{core['r2_units']} units, {core['r2'] / 1e3:.1f}", "kohm"),
        ("Ictat", core["ictat"] * 1e6, "uA"),
        ("R3 current", core["leg_current"] * 1e6, "uA"),
        ("V(tap_full) at nominal", core["vnom"], "V"),
        ("V(tap_half) at nominal", core["vnom"] * inputs.tap_half_units / inputs.r3_units, "V"),
        ("slope at nominal", core["slope"] * 1e6, "uV/K"),
        ("curvature at nominal", core["curvature"] * 1e6, "uV/K^2"),
        (f"V(tap_full) at {inputs.tmin:g} C", core["vmin_temp"], "V"),
        (f"V(tap_full) at {inputs.tmax:g} C", core["vmax_temp"], "V"),
        ("box TC, exact weights", core["box_exact"], "ppm/C"),
        ("box TC, whole units", core["box"], "ppm/C"),
        ("buffer tail current", buffer["tail"] * 1e6, "uA"),
        ("gm1 per input device", buffer["gm1"] * 1e6, "uS"),
        ("Cc", buffer["miller"] * 1e12, "pF"),
        ("gm2 for the second pole", buffer["gm2"] * 1e6, "uS"),
        ("second-stage current", buffer["stage2"] * 1e6, "uA"),
        ("second-stage W/L", buffer["stage2_ratio"], ""),
    ]


def format_table(rows):
    cells = [(name, value if isinstance(value, str) else f"{value:.4g}", unit) for name, value, unit in rows]
    widths = [max(len(row[k]) for row in cells + [("name", "value", "unit")]) for k in range(3)]
    lines = [f"{'name':<{widths[0]}}  {'value':>{widths[1]}}  unit"]
    lines += [f"{name:<{widths[0]}}  {value:>{widths[1]}}  {unit}".rstrip() for name, value, unit in cells]
    return "\n".join(lines)


def main(argv):
    if len(argv) > 1:
        print("usage: sizing.py [input.toml]", file=sys.stderr)
        return 2
    path = Path(argv[0]) if argv else DEFAULT_INPUT
    try:
        inputs = read_inputs(path)
        core = size_core(inputs)
        buffer = size_buffer(inputs, core["ictat"])
    except SizingError as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1
    print(format_table(table(inputs, core, buffer)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
