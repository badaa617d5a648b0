"""Known-answer tests of the measurement code in the bench decks, run on stand-ins."""
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DEFAULTS = dict(vdd=3.3, vddd=1.2, full_range=1, cload="10p", slope_ppm=0, bow=0, t_vertex=27, line_pct=0,
                r1_pct=0, hot_off=0, level=1, tau="5u", start=0, on=1, sign=1,
                supply_gain=0.01, range_gain=0, tap_gain=0.005, pole_hz=1e9, ramp_shift=0)


def run_bench(tmp_path, bench, standin, top="lepcurve", deck=None, **params):
    """Runs benches/BENCH.sp, or DECK, with the stand-in in place of the circuit; returns figures and log."""
    values = dict(DEFAULTS, **params)
    lines = Path(deck or ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith((".include spice/", ".include build/"))]
    circuit = (CASES / standin).read_text().replace(".subckt lepcurve ", f".subckt {top} ")
    deck = [lines[0], ".param " + " ".join(f"{k}={v}" for k, v in values.items()), circuit, *body]
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    log = result.stdout + result.stderr
    figures = {name: float(number) for name, number in
               re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", log, re.M)}
    return figures, log


def derive_tc_without_m7(folder, tc_text=None):
    """Makes build/derived/tc_without_m7.sp in FOLDER from benches/tc.sp, or from TC_TEXT in its place."""
    (folder / "benches").mkdir(parents=True)
    (folder / "benches" / "tc.sp").write_text(tc_text or (ROOT / "benches" / "tc.sp").read_text())
    result = subprocess.run(["make", "--no-print-directory", "-f", str(ROOT / "Makefile"), "-C", str(folder),
                             "build/derived/tc_without_m7.sp"], capture_output=True, text=True, timeout=60)
    return result, folder / "build" / "derived" / "tc_without_m7.sp"


def box_ppm(values, v27):
    return (max(values) - min(values)) / v27 / 165 * 1e6


# tc

def test_tc_linear_slope(tmp_path):
    figures, _ = run_bench(tmp_path, "tc", "standin_tc_line.sp", slope_ppm=50)
    assert figures["tc_ppm"] == pytest.approx(50, abs=0.1)


def test_tc_negative_slope_reads_positive(tmp_path):
    figures, _ = run_bench(tmp_path, "tc", "standin_tc_line.sp", slope_ppm=-50)
    assert figures["tc_ppm"] == pytest.approx(50, abs=0.1)


# The stand-in's VREF at 25 C is 1% below its value at 27 C, so reading the wrong point fails.
# tc_without_m7 is the deck that make derives from tc.sp.
@pytest.mark.parametrize("bench, top", [("tc", "lepcurve"), ("tc_without_m7", "lepcurve_without_m7")])
def test_tc_takes_27c_exactly(tmp_path, bench, top):
    deck = None
    if bench == "tc_without_m7":
        result, deck = derive_tc_without_m7(tmp_path / "make")
        assert result.returncode == 0, result.stdout + result.stderr
    slope = 5000e-6
    curve = [0.6 * (1 + slope * (t - 27)) for t in range(-40, 126, 5)]
    figures, _ = run_bench(tmp_path, bench, "standin_tc_line.sp", top=top, deck=deck, slope_ppm=slope * 1e6)
    assert figures["vref_27c_v"] == pytest.approx(0.6, rel=1e-5)
    assert figures["tc_ppm"] == pytest.approx(box_ppm(curve, 0.6), rel=1e-4)


@pytest.mark.parametrize("vertex", [-40, 125])
def test_tc_parabola_either_end(tmp_path, vertex):
    bow = 1e-5
    temps = range(-40, 126, 5)
    curve = [0.6 + bow * (t - vertex) ** 2 for t in temps]
    figures, _ = run_bench(tmp_path, "tc", "standin_tc_line.sp", bow=bow, t_vertex=vertex)
    assert figures["tc_ppm"] == pytest.approx(box_ppm(curve, 0.6 + bow * (27 - vertex) ** 2), rel=1e-3)


def test_tc_without_core_current_gives_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, "tc", "standin_tc_line.sp", slope_ppm=50, hot_off=1)
    assert "tc_ppm" not in figures
    assert "no valid sweep" in log


# A sweep that lands 1 mV away from the settled ramp is another state, and gives no figure.
def test_tc_sweep_off_the_ramp_gives_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, "tc", "standin_tc_line.sp", slope_ppm=50, ramp_shift=1e-3)
    assert "tc_ppm" not in figures
    assert "no valid sweep" in log


@pytest.mark.parametrize("vdd", [1.7, 3.6])
def test_tc_at_either_supply_end(tmp_path, vdd):
    figures, _ = run_bench(tmp_path, "tc", "standin_tc_line.sp", vdd=vdd, slope_ppm=50, line_pct=1)
    level = 0.6 * (1 + 0.01 * (vdd - 1.7))
    assert figures["vref_27c_v"] == pytest.approx(level, rel=1e-5)
    assert figures["tc_ppm"] == pytest.approx(50 * 0.6 / level, rel=1e-3)


# line

@pytest.mark.parametrize("slope", [1, -1])
def test_line_known_slope(tmp_path, slope):
    figures, _ = run_bench(tmp_path, "line", "standin_tc_line.sp", line_pct=slope)
    assert figures["line_pct_per_v"] == pytest.approx(1.0, abs=0.005)


def test_line_vr1_change(tmp_path):
    figures, _ = run_bench(tmp_path, "line", "standin_tc_line.sp", r1_pct=-0.2)
    assert figures["vr1_change_pct"] == pytest.approx(0.2 * 1.9, abs=0.002)


# psrr

def test_psrr_known_gain_at_10k(tmp_path):
    figures, _ = run_bench(tmp_path, "psrr", "standin_psrr.sp", pole_hz=1e4)
    assert figures["psrr_10k_db"] == pytest.approx(40 + 10 * math.log10(2), abs=0.02)
    assert figures["psrr_tap_full_10k_db"] == pytest.approx(-20 * math.log10(0.005), abs=0.02)


# RANGE high is the supply, so its share of the ripple reaches VREF in the 0.6 V range only
@pytest.mark.parametrize("full_range, gain", [(1, 0.03), (0, 0.01)])
def test_psrr_range_follows_supply(tmp_path, full_range, gain):
    figures, _ = run_bench(tmp_path, "psrr", "standin_psrr.sp", full_range=full_range, range_gain=0.02)
    assert figures["psrr_10k_db"] == pytest.approx(-20 * math.log10(gain), abs=0.02)


def test_psrr_dead_core_gives_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, "psrr", "standin_psrr.sp", on=1e-6)
    assert "psrr_10k_db" not in figures
    assert "core carries no current" in log


# function

@pytest.mark.parametrize("level, full_range, error", [(0.95, 1, -5.0), (1.05, 1, 5.0), (0.5, 0, 0.0)])
def test_function_error(tmp_path, level, full_range, error):
    figures, _ = run_bench(tmp_path, "function", "standin_tc_line.sp", level=level, full_range=full_range)
    assert figures["vref_error_pct"] == pytest.approx(error, abs=0.01)


# startup

@pytest.mark.parametrize("start, expected", [(0, 5 * math.log(100)), (1.5, 5 * math.log(50))])
def test_startup_settling(tmp_path, start, expected):
    figures, _ = run_bench(tmp_path, "startup", "standin_step.sp", start=start)
    assert figures["settle_us"] == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("start, expected", [(0, 0.0), (1.5, 50.0), (2.2, 120.0)])
def test_startup_overshoot(tmp_path, start, expected):
    figures, _ = run_bench(tmp_path, "startup", "standin_step.sp", start=start)
    assert figures["overshoot_pct"] == pytest.approx(expected, abs=0.5)
    assert figures["peak_vref_v"] == pytest.approx(0.6 * (1 + expected / 100), abs=0.003)


def test_startup_dead_core_gives_no_figure(tmp_path):
    figures, log = run_bench(tmp_path, "startup", "standin_step.sp", on=1e-6)
    assert "settle_us" not in figures
    assert "overshoot_pct" not in figures
    assert "core carries no current" in log


# stability

def two_pole(a0=1e4):
    gain = lambda f: a0 / math.sqrt((1 + (f / 100) ** 2) * (1 + (f / 1e6) ** 2))
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gain(middle) > 1 else (low, middle)
    margin = 180 - math.degrees(math.atan(low / 100) + math.atan(low / 1e6))
    return low, margin, 20 * math.log10(gain(1e4))


def test_stability_known_loop(tmp_path):
    ugf, margin, gain_10k = two_pole()
    figures, _ = run_bench(tmp_path, "stability", "standin_loop.sp")
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=0.02)
    assert figures["gain_10k_db"] == pytest.approx(gain_10k, abs=0.2)


def test_stability_positive_feedback_gives_no_margin(tmp_path):
    figures, _ = run_bench(tmp_path, "stability", "standin_loop.sp", sign=-1)
    assert "pm_deg" not in figures


def test_stability_dead_core_gives_no_figures(tmp_path):
    figures, _ = run_bench(tmp_path, "stability", "standin_loop.sp", on=1e-6)
    assert "pm_deg" not in figures and "ugf_hz" not in figures


# a deck that cannot run

def test_garbled_standin_fails(tmp_path):
    figures, log = run_bench(tmp_path, "tc", "sizing_garbled.toml")
    assert "tc_ppm" not in figures


# ctat copy loop, where neither side of the break is low impedance

def test_ctat_loop_known_loop(tmp_path):
    ugf, margin, _ = two_pole(5e3)
    figures, _ = run_bench(tmp_path, "ctat_loop", "standin_ctat_loop.sp")
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=0.02)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(5e3), abs=0.1)


def test_ctat_loop_positive_feedback_gives_no_margin(tmp_path):
    figures, _ = run_bench(tmp_path, "ctat_loop", "standin_ctat_loop.sp", sign=-1)
    assert "pm_deg" not in figures


# loadstep

STEP = dict(rout=1, drift=0, kick1=0, kick2=0, kick3=0, kick4=0,
            tau1="0.1u", tau2="0.1u", tau3="0.1u", tau4="0.1u")


def loadstep(tmp_path, **params):
    return run_bench(tmp_path, "loadstep", "standin_loadstep.sp", **dict(STEP, **params))


def back_in_band_us(kick, tau, level=0.6):
    return tau * math.log(kick / (1e-3 * level))


# Behind 10 kOhm the 10 pF load settles with 0.1 us, and VREF stays out of the
# band for the whole pulse, so each leading edge counts until after the trailing one.
def test_loadstep_resistive_output(tmp_path):
    figures, _ = loadstep(tmp_path, rout="10k")
    assert figures["droop_mv"] == pytest.approx(100, abs=0.5)
    assert figures["rise_mv"] == pytest.approx(100, abs=0.5)
    assert figures["vref_min_v"] == pytest.approx(0.5, abs=0.5e-3)
    assert figures["recover_source_off_us"] == pytest.approx(back_in_band_us(0.1, 0.1), abs=0.03)
    assert figures["recover_source_on_us"] == pytest.approx(2 + back_in_band_us(0.1, 0.1), abs=0.03)
    assert figures["recover_us"] == pytest.approx(2 + back_in_band_us(0.1, 0.1), abs=0.03)


def test_loadstep_droop_and_rise_kept_apart(tmp_path):
    figures, _ = loadstep(tmp_path, kick1=0.05, kick3=0.02, tau1="1u", tau3="1u")
    assert figures["droop_mv"] == pytest.approx(50, abs=0.5)
    assert figures["rise_mv"] == pytest.approx(20, abs=0.5)
    assert figures["vref_min_v"] == pytest.approx(0.55, abs=0.5e-3)


# The trailing edge of each step kicks the other way, and can be the larger kick.
def test_loadstep_extremes_over_both_steps(tmp_path):
    figures, _ = loadstep(tmp_path, kick1=0.02, kick2=0.07, kick3=0.03, kick4=0.04, tau2="1u", tau4="1u")
    assert figures["rise_mv"] == pytest.approx(70, abs=0.5)
    assert figures["droop_mv"] == pytest.approx(40, abs=0.5)


@pytest.mark.parametrize("slow", ["tau2", "tau4"])
def test_loadstep_takes_the_slowest_edge(tmp_path, slow):
    figures, _ = loadstep(tmp_path, kick1=0.05, kick2=0.05, kick3=0.05, kick4=0.05, **{slow: "0.5u"})
    assert figures["recover_us"] == pytest.approx(back_in_band_us(0.05, 0.5), abs=0.03)
    fast = {"tau2": "recover_sink_off_us", "tau4": "recover_source_off_us"}[slow]
    assert figures[fast] == pytest.approx(back_in_band_us(0.05, 0.1), abs=0.03)


def test_loadstep_dead_core_gives_no_figure(tmp_path):
    figures, log = loadstep(tmp_path, rout="10k", on=1e-6)
    assert "recover_us" not in figures and "droop_mv" not in figures
    assert "core carries no current" in log


# 4 V/s moves VREF by 0.2 mV between 250 and 300 us, more than a quarter of the band
def test_loadstep_drifting_vref_gives_no_figure(tmp_path):
    figures, log = loadstep(tmp_path, rout="10k", drift=4)
    assert "recover_us" not in figures and "droop_mv" not in figures
    assert "no settled VREF" in log


def test_loadstep_garbled_standin_fails(tmp_path):
    figures, _ = run_bench(tmp_path, "loadstep", "sizing_garbled.toml")
    assert not figures
