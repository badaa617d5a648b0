"""Coefficients of lepcurve_model from block simulations, and the model's error against the whole circuit."""

import math

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5
T_REF = 300.15
KELVIN = 273.15
M7_SCALES = np.geomspace(5.0, 400.0, 801)
RANGES = ("half", "full")


class FitError(Exception):
    pass


def at(value):
    """One value of an evaluation at a single temperature."""
    return float(np.ravel(value)[0])


def kelvin(temp_c):
    return np.asarray(temp_c, dtype=float) + KELVIN


def checked(name, values, length=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise FitError(f"{name}: no values")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{name}: a value is not a number")
    if length is not None and values.size != length:
        raise FitError(f"{name}: {values.size} values against {length} temperatures")
    return values


def least_squares(basis, values, name):
    if basis.shape[0] < basis.shape[1] + 2:
        raise FitError(f"{name}: {basis.shape[0]} points for {basis.shape[1]} coefficients")
    coefficients, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        raise FitError(f"{name}: the points do not fix {basis.shape[1]} coefficients")
    return coefficients


# PTAT voltage across R1: slope * T + offset + curve * (T - Tref)^2

def ptat_basis(temp_c):
    t = kelvin(temp_c)
    return np.column_stack([t, np.ones_like(t), (t - T_REF) ** 2])


def fit_ptat(temp_c, volts):
    temp_c = checked("ptat temperatures", temp_c)
    volts = checked("ptat voltages", volts, temp_c.size)
    slope, offset, curve = least_squares(ptat_basis(temp_c), volts, "ptat")
    return {"ptat_slope": slope, "ptat_offset": offset, "ptat_curve": curve}


def ptat_volts(c, temp_c):
    return ptat_basis(temp_c) @ [c["ptat_slope"], c["ptat_offset"], c["ptat_curve"]]


# CTAT voltage across R2, the gate voltage VG of M0:
# VG0 (1 - T/Tref) + VGref T/Tref - eta vT ln(T/Tref) + curve * (T - Tref)^2

def ctat_basis(temp_c):
    t = kelvin(temp_c)
    ratio = t / T_REF
    return np.column_stack([1 - ratio, ratio, -BOLTZMANN_OVER_Q * t * np.log(ratio), (t - T_REF) ** 2])


def fit_ctat(temp_c, volts):
    temp_c = checked("ctat temperatures", temp_c)
    volts = checked("ctat voltages", volts, temp_c.size)
    vg0, vg_ref, eta, curve = least_squares(ctat_basis(temp_c), volts, "ctat")
    return {"vg0": vg0, "vg_ref": vg_ref, "vg_eta": eta, "vg_curve": curve}


def ctat_volts(c, temp_c):
    return ctat_basis(temp_c) @ [c["vg0"], c["vg_ref"], c["vg_eta"], c["vg_curve"]]


# full tap of R3: mirror_gain (R3/R1 Vptat + R3/R2 Vctat) - M7's current through R3,
# which grows as exp((T - Tref) / scale)

def tap_terms(c, temp_c):
    return c["r3_r1"] * ptat_volts(c, temp_c) + c["r3_r2"] * ctat_volts(c, temp_c)


def m7_volts(c, temp_c):
    return c["m7_ref"] * np.exp((kelvin(temp_c) - T_REF) / c["m7_scale"])


def fit_tap(c, temp_c, volts):
    """Mirror gain and the M7 term; the scale is searched, the two amplitudes solved."""
    temp_c = checked("tap temperatures", temp_c)
    volts = checked("tap voltages", volts, temp_c.size)
    terms = tap_terms(c, temp_c)
    rise = kelvin(temp_c) - T_REF
    best = None
    for scale in M7_SCALES:
        basis = np.column_stack([terms, -np.exp(rise / scale)])
        gain, m7_ref = least_squares(basis, volts, "tap")
        worst = np.max(np.abs(basis @ [gain, m7_ref] - volts))
        if best is None or worst < best[0]:
            best = (worst, gain, m7_ref, scale)
    return {"mirror_gain": best[1], "m7_ref": best[2], "m7_scale": best[3]}


def full_tap_volts(c, temp_c, vdd):
    return (c["mirror_gain"] * tap_terms(c, temp_c) - m7_volts(c, temp_c)
            + c["core_line"] * (vdd - c["vdd_fit"]))


# buffer offset, VREF - vin, for each range: offset + slope (T - Tref) + curve (T - Tref)^2

def fit_offset(temp_c, offset_volts, name):
    temp_c = checked(f"{name} temperatures", temp_c)
    offset_volts = checked(f"{name} offsets", offset_volts, temp_c.size)
    rise = kelvin(temp_c) - T_REF
    basis = np.column_stack([np.ones_like(rise), rise, rise ** 2])
    return least_squares(basis, offset_volts, name)


def offset_volts(c, name, temp_c):
    rise = kelvin(temp_c) - T_REF
    return c[f"offset_{name}"] + c[f"offset_{name}_slope"] * rise + c[f"offset_{name}_curve"] * rise ** 2


def fit_line(supply, volts, name):
    """Slope against the supply, least squares over the sweep."""
    supply = checked(f"{name} supplies", supply)
    volts = checked(f"{name} voltages", volts, supply.size)
    if np.ptp(supply) < 0.5:
        raise FitError(f"{name}: the supply spans only {np.ptp(supply):.3g} V")
    slope, _ = least_squares(np.column_stack([supply, np.ones_like(supply)]), volts, name)
    return slope


def model_vref(c, temp_c, vdd, full_range):
    """VREF of lepcurve_model with every trim code at 0, the same equations as model/lepcurve_model.sv."""
    name = "full" if full_range else "half"
    share = 1.0 if full_range else c["half_ratio"]
    return (share * full_tap_volts(c, temp_c, vdd) + offset_volts(c, name, temp_c)
            + c[f"buffer_line_{name}"] * (vdd - c["vdd_fit"]))


def fit_all(blocks, vdd_fit, line_temp_c, r3_r1, r3_r2):
    """Every coefficient from the block sweeps.

    blocks maps a column name to an array over the sweep points; the columns are
    supply, temp, tap_full, tap_half, vptat, vctat, out_half, in_half, out_full, in_full.
    """
    needed = ("supply", "temp", "tap_full", "tap_half", "vptat", "vctat",
              "out_half", "in_half", "out_full", "in_full")
    missing = [name for name in needed if name not in blocks]
    if missing:
        raise FitError("block sweep lacks " + ", ".join(missing))
    data = {name: checked(name, blocks[name]) for name in needed}
    size = data["supply"].size
    if any(values.size != size for values in data.values()):
        raise FitError("block sweep columns differ in length")

    at_fit = np.abs(data["supply"] - vdd_fit) < 1e-4
    temps, first = np.unique(np.round(data["temp"][at_fit], 3), return_index=True)
    if temps.size < 6:
        raise FitError(f"only {temps.size} temperatures at the fit supply {vdd_fit} V")
    rows = np.flatnonzero(at_fit)[first]

    c = {"vdd_fit": vdd_fit, "r3_r1": r3_r1, "r3_r2": r3_r2}
    c.update(fit_ptat(temps, data["vptat"][rows]))
    c.update(fit_ctat(temps, data["vctat"][rows]))
    c.update(fit_tap(c, temps, data["tap_full"][rows]))
    c["half_ratio"] = float(np.mean(data["tap_half"][rows] / data["tap_full"][rows]))
    for name in RANGES:
        offsets = data[f"out_{name}"][rows] - data[f"in_{name}"][rows]
        level, slope, curve = fit_offset(temps, offsets, f"offset_{name}")
        c.update({f"offset_{name}": level, f"offset_{name}_slope": slope, f"offset_{name}_curve": curve})

    at_line = np.abs(data["temp"] - line_temp_c) < 1e-3
    if np.count_nonzero(at_line) < 3:
        raise FitError(f"no supply sweep at {line_temp_c} C for the line coefficients")
    supply = data["supply"][at_line]
    c["core_line"] = fit_line(supply, data["tap_full"][at_line], "core line")
    for name in RANGES:
        offsets = data[f"out_{name}"][at_line] - data[f"in_{name}"][at_line]
        c[f"buffer_line_{name}"] = fit_line(supply, offsets, f"buffer line {name}")

    c["fit_residue_v"] = float(np.max(np.abs(
        full_tap_volts(c, temps, vdd_fit) - data["tap_full"][rows])))
    return c


def settled_from(time, vref, band, since, hold):
    """First time after which vref stays within band of its final value. It must hold there
    for at least the last share hold of the transient after since."""
    final = vref[-1]
    if final <= 0:
        raise FitError(f"VREF ends at {final:.4g} V")
    outside = np.flatnonzero((time >= since) & (np.abs(vref - final) > band * abs(final)))
    settled = time[outside[-1] + 1] if outside.size else since
    if time[-1] - settled < hold * (time[-1] - since):
        raise FitError("VREF is still moving at the end of the transient")
    return settled


def startup_delay(time, vdd, vref, start_level, band, hold=0.2):
    """Time from the supply's rise through start_level until vref stays within band of its final value.
    VREF must hold there for at least the last share hold of the transient."""
    time = checked("time", time)
    vdd = checked("supply", vdd, time.size)
    vref = checked("vref", vref, time.size)
    above = np.flatnonzero(vdd >= start_level)
    if above.size == 0:
        raise FitError(f"the supply never reaches {start_level} V")
    rise = time[above[0]]
    return max(settled_from(time, vref, band, time[0], hold) - rise, 0.0)


def wake_delay(time, pd_high, vref, band, hold=0.2, off_share=0.1):
    """Time from the last fall of pd_high through half its peak until vref stays within band of
    its final value, held for the last share hold of the time after the fall. VREF must have been
    below off_share of its final value when PD fell, or the blocks were never powered down."""
    time = checked("time", time)
    pd_high = checked("pd", pd_high, time.size)
    vref = checked("vref", vref, time.size)
    level = 0.5 * np.max(pd_high)
    if level <= 0:
        raise FitError("PD never rises")
    high = np.flatnonzero(pd_high >= level)
    last = high[-1]
    if last == time.size - 1:
        raise FitError("PD is still high at the end of the transient")
    share = (pd_high[last] - level) / (pd_high[last] - pd_high[last + 1])
    release = time[last] + share * (time[last + 1] - time[last])
    if vref[-1] > 0 and vref[last] > off_share * vref[-1]:
        raise FitError(f"VREF is {vref[last]:.4g} V while PD is high")
    return settled_from(time, vref, band, release, hold) - release


def largest_error(model, circuit):
    """The largest |model - circuit| over matching keys, and its key."""
    if not circuit:
        raise FitError("no circuit values to compare")
    missing = sorted(set(circuit) - set(model))
    if missing:
        raise FitError(f"the model gave no value at {missing[0]}")
    worst = None
    for key in sorted(circuit):
        error = abs(model[key] - circuit[key])
        if not math.isfinite(error):
            raise FitError(f"a value at {key} is not a number")
        if worst is None or error > worst[0]:
            worst = (error, key)
    return worst


# the model's parameters, in the order of lepcurve_model
PARAMETERS = ("vdd_fit", "r3_r1", "r3_r2", "ptat_slope", "ptat_offset", "ptat_curve",
              "vg0", "vg_ref", "vg_eta", "vg_curve", "mirror_gain", "m7_ref", "m7_scale",
              "half_ratio", "core_line", "offset_half", "offset_half_slope", "offset_half_curve",
              "buffer_line_half", "offset_full", "offset_full_slope", "offset_full_curve",
              "buffer_line_full", "vdd_start", "startup_delay_ns", "wake_delay_ns")
CHECK_TEMPS = (-40.0, 27.0, 85.0, 125.0)


def coefficients_header(c, corner, vdd, source):
    """The include file of lepcurve_model_tb: parameters, and the fitted VREF at the check points."""
    missing = [name for name in PARAMETERS if name not in c]
    if missing:
        raise FitError("no coefficient " + ", ".join(missing))
    values = []
    for name in PARAMETERS:
        value = float(c[name])
        if not math.isfinite(value):
            raise FitError(f"coefficient {name} is not a number")
        values.append(f".{name.upper()}({value:.12e})")
    expected = [f"`define LEPCURVE_EXPECTED_{name.upper()}_{k} "
                f"{at(model_vref(c, temp, vdd, name == 'full')):.12e}"
                for name in RANGES for k, temp in enumerate(CHECK_TEMPS)]
    lines = [f"// generated by {source} from the block fits at corner {corner}",
             f'`define LEPCURVE_CORNER "{corner}"',
             f"`define LEPCURVE_VDD {vdd:.6f}",
             f"`define LEPCURVE_STARTUP_NS {float(c['startup_delay_ns']):.3f}",
             f"`define LEPCURVE_WAKE_NS {float(c['wake_delay_ns']):.3f}",
             "`define LEPCURVE_COEFFICIENTS \\",
             ",\\\n".join(f"    {value}" for value in values),
             *expected]
    return "\n".join(lines) + "\n"
