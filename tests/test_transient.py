"""Known-answer tests of benches/transient.py on written waveforms."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "transient.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import transient  # noqa: E402

US = 1e-6


def supply_at(t, points):
    """Piecewise-linear source through (time, value) points."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1
    return points[-1][1]


def waveform(points, kicks, level=0.6, stop=250 * US, step=0.05 * US):
    """VREF at LEVEL, plus from each time s a kick a*exp(-(t-s)/tau) and a level
    shift. KICKS holds (s, amplitude, tau, shift). The kicks start half a
    microsecond into their edge, so the waveform is flat up to each edge."""
    rows = []
    for k in range(int(round(stop / step)) + 1):
        t = k * step
        value = level
        for start, amplitude, tau, shift in kicks:
            if t >= start:
                value += shift + amplitude * math.exp(-(t - start) / tau)
        rows.append((t, supply_at(t, points), value))
    return rows


def write(path, rows, names=("v(supply)", "v(vref)", "v(xdut.tap_full)")):
    lines = [" ".join(("time",) + names[:len(rows[0]) - 1])]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run(tmp_path, bench):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT), bench], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    figures = {name: float(number) for name, number in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.M)}
    return result, figures


STEP = [(0, 0), (10 * US, 3.3), (150 * US, 3.3), (151 * US, 3.0), (200 * US, 3.0), (201 * US, 3.3),
        (250 * US, 3.3)]


def with_tap(rows, tap_kicks=()):
    """Adds a tap column at 0.6 V with its own kicks."""
    out = []
    for t, supply, vref in rows:
        tap = 0.6 + sum(a * math.exp(-(t - s) / tau) for s, a, tau in tap_kicks if t >= s)
        out.append((t, supply, vref, tap))
    return out


# step: 4 mV and 6 mV kicks, either order

LAG = 0.5 * US


@pytest.mark.parametrize("first, second", [((-4e-3, 3 * US), (6e-3, 2 * US)),
                                           ((6e-3, 2 * US), (-4e-3, 3 * US))])
def test_step_worst_edge_either_order(tmp_path, first, second):
    kicks = [(150 * US + LAG, first[0], first[1], 0.0), (200 * US + LAG, second[0], second[1], 0.0)]
    write(tmp_path / "transient.data", with_tap(waveform(STEP, kicks)))
    result, figures = run(tmp_path, "step")
    assert result.returncode == 0, result.stdout
    assert figures["step_dev_pct"] == pytest.approx(1.0, rel=2e-3)
    slow = LAG + 3 * US * math.log(4e-3 / 0.6e-3)
    assert figures["step_recover_us"] == pytest.approx(slow / US, rel=2e-3)


def test_step_deviation_from_the_level_before_each_edge(tmp_path):
    # the first edge moves VREF to 0.606 V for good; the second edge's kick of
    # 3 mV is taken from 0.606 V, not from the 0.6 V before the first edge
    kicks = [(150 * US + LAG, 0.0, 1 * US, 6e-3), (200 * US + LAG, -3e-3, 1 * US, 0.0)]
    write(tmp_path / "transient.data", with_tap(waveform(STEP, kicks)))
    _, figures = run(tmp_path, "step")
    assert figures["step_dev_pct"] == pytest.approx(1.0, rel=2e-3)


# swing: deviation only from 2 us after each edge, recovery into 1%

SWING = [(0, 0), (10 * US, 3.6), (150 * US, 3.6), (151 * US, 1.7), (250 * US, 1.7), (251 * US, 3.6),
         (350 * US, 3.6)]


def test_swing_figures(tmp_path):
    kicks = [(150 * US + LAG, -0.2, 1 * US, 0.0), (250 * US + LAG, 0.06, 4 * US, 0.0)]
    rows = waveform(SWING, kicks, stop=350 * US)
    write(tmp_path / "transient.data", with_tap(rows, [(150 * US + LAG, -0.3, 1 * US)]))
    result, figures = run(tmp_path, "swing")
    assert result.returncode == 0, result.stdout
    # 2 us after each edge the first kick has decayed to 0.2 e^-1.5 and the second to 0.06 e^-0.375
    assert figures["swing_dev_pct"] == pytest.approx(0.2 * math.exp(-1.5) / 0.6 * 100, rel=2e-3)
    recover = LAG + max(1 * US * math.log(0.2 / 6e-3), 4 * US * math.log(0.06 / 6e-3))
    assert figures["swing_recover_us"] == pytest.approx(recover / US, rel=2e-3)
    assert figures["tap_least_pct"] == pytest.approx(50, abs=0.1)


# broken records

def test_missing_record_fails(tmp_path):
    result, figures = run(tmp_path, "step")
    assert result.returncode != 0 and "transient:" in result.stdout and not figures


def test_garbled_record_fails(tmp_path):
    (tmp_path / "transient.data").write_text((CASES / "wrdata_short_row.data").read_text())
    result, figures = run(tmp_path, "step")
    assert result.returncode != 0 and not figures


def test_missing_edge_fails(tmp_path):
    flat = [(0, 0), (10 * US, 3.3), (250 * US, 3.3)]
    write(tmp_path / "transient.data", with_tap(waveform(flat, [])))
    result, figures = run(tmp_path, "step")
    assert result.returncode != 0 and "expected 2 edges" in result.stdout and not figures


def test_record_ending_on_an_edge_fails():
    time = [0.0, 1 * US, 2 * US, 3 * US]
    with pytest.raises(transient.TransientError, match="ends on an edge"):
        transient.edges(time, [0.0, 0.0, 1.0, 2.0])


def test_unknown_bench_is_refused(tmp_path):
    result, figures = run(tmp_path, "nokit")
    assert result.returncode == 2 and not figures


# power-down: VREF falls with tau 1 us after PD rises, and comes back 5 us
# after PD falls with tau 10 us

PD = [(0, 0), (150 * US, 0), (150.01 * US, 1.2), (300 * US, 1.2), (300.01 * US, 0), (450 * US, 0)]


def pd_vref(t):
    if t < 150 * US:
        return 0.6
    if t < 305 * US:
        return 0.6 * math.exp(-(t - 150 * US) / US) if t < 300 * US else 0.0
    return 0.6 * (1 - math.exp(-(t - 305 * US) / (10 * US)))


def pd_record(path, stop, standby, digital=-1e-12):
    rows = []
    for k in range(int(round(stop / (0.05 * US))) + 1):
        t = k * 0.05 * US
        supply = -standby if 150.01 * US <= t <= 300 * US else -15e-6
        rows.append((t, supply_at(t, PD), pd_vref(t), supply, digital))
    write(path, rows, ("v(pd_drive)", "v(vref)", "i(vsupply)", "i(vdigital)"))


def test_powerdown_figures(tmp_path):
    pd_record(tmp_path / "transient.data", 450 * US, 3e-9)
    pd_record(tmp_path / "leakage.data", 250 * US, 2e-9)
    result, figures = run(tmp_path, "powerdown")
    assert result.returncode == 0, result.stdout
    assert figures["pd_off_us"] == pytest.approx(math.log(0.6 / 0.01), rel=1e-3)
    assert figures["wake_up_us"] == pytest.approx(5 + 10 * math.log(100), rel=1e-3)
    assert figures["pd_current_own_na"] == pytest.approx(3.0, rel=1e-6)
    assert figures["pd_current_na"] == pytest.approx(2.0, rel=1e-6)
    assert figures["pd_vddd_current_na"] == pytest.approx(1e-3, rel=1e-6)
    assert figures["run_current_ua"] == pytest.approx(15.0, rel=1e-6)


def test_powerdown_without_leakage_record_fails(tmp_path):
    pd_record(tmp_path / "transient.data", 450 * US, 3e-9)
    result, figures = run(tmp_path, "powerdown")
    assert result.returncode != 0 and "leakage.data" in result.stdout and not figures


def test_powerdown_vref_that_stays_up_fails(tmp_path):
    rows = []
    for k in range(int(round(450 * US / (0.05 * US))) + 1):
        t = k * 0.05 * US
        rows.append((t, supply_at(t, PD), 0.6, -15e-6, 0.0))
    write(tmp_path / "transient.data", rows, ("v(pd_drive)", "v(vref)", "i(vsupply)", "i(vdigital)"))
    pd_record(tmp_path / "leakage.data", 250 * US, 2e-9)
    result, figures = run(tmp_path, "powerdown")
    assert result.returncode != 0 and "never below" in result.stdout and not figures


# mode changes: four releases of PD, each followed by VREF rising with its own
# time constant, and falling half a microsecond after PD rises again; the
# third carries a bump that takes it over its final value

MODES = [(0, 0), (10 * US, 1.2), (60 * US, 1.2), (60.01 * US, 0), (200 * US, 0), (200.01 * US, 1.2),
         (201 * US, 1.2), (201.01 * US, 0), (350 * US, 0), (350.01 * US, 1.2), (400 * US, 1.2),
         (400.01 * US, 0), (550 * US, 0), (550.01 * US, 1.2), (600 * US, 1.2), (601 * US, 0),
         (750 * US, 0)]
RELEASES = [(60 * US, 10 * US), (201 * US, 5 * US), (400 * US, 8 * US), (600 * US, 12 * US)]


def modes_vref(t, bumps=(0.0, 0.0, 0.3, 0.0)):
    value = 0.0
    for (start, tau), stop, bump in zip(RELEASES, [200.5 * US, 350.5 * US, 550.5 * US, 1], bumps):
        if start <= t < stop:
            value = 0.6 * (1 - math.exp(-(t - start) / tau))
            value += bump * (t - start) / (5 * US) * math.exp(1 - (t - start) / (5 * US))
    return value


def modes_record(path, bumps):
    rows = [(k * 0.05 * US, supply_at(k * 0.05 * US, MODES), modes_vref(k * 0.05 * US, bumps))
            for k in range(int(round(750 * US / (0.05 * US))) + 1)]
    write(path, rows, ("v(pd_drive)", "v(vref)"))


def test_modes_figures(tmp_path):
    modes_record(tmp_path / "transient.data", (0.0, 0.0, 0.3, 0.0))
    result, figures = run(tmp_path, "modes")
    assert result.returncode == 0, result.stdout
    for case, (start, tau) in zip(("held", "pulse", "vddd"), [RELEASES[0], RELEASES[1], RELEASES[3]]):
        assert figures[f"{case}_recover_us"] == pytest.approx(tau * math.log(100) / US, rel=2e-3), case
    # the third release, with its bump, worked out on a fine grid
    grid = [400 * US + k * 0.001 * US for k in range(150001)]
    outside = [t for t in grid if abs(modes_vref(t) - 0.6) > 0.006]
    assert figures["range_recover_us"] == pytest.approx((outside[-1] - 400 * US) / US, rel=2e-3)
    peak = max(modes_vref(t) for t in grid)
    assert figures["modes_peak_pct"] == pytest.approx((peak / 0.6 - 1) * 100, rel=2e-3)
    assert peak > 0.62


@pytest.mark.parametrize("bumps", [(0.5, 0.0, 0.4, 0.0), (0.4, 0.0, 0.5, 0.0)])
def test_modes_peak_is_the_highest_release(tmp_path, bumps):
    modes_record(tmp_path / "transient.data", bumps)
    _, figures = run(tmp_path, "modes")
    peaks = [max(modes_vref(start + k * 0.001 * US, bumps) for k in range(100001)) for start, _ in RELEASES]
    assert figures["modes_peak_pct"] == pytest.approx((max(peaks) / 0.6 - 1) * 100, rel=2e-3)


def test_modes_with_a_missing_release_fails(tmp_path):
    flat = [(0, 0), (10 * US, 1.2), (60 * US, 1.2), (60.01 * US, 0), (750 * US, 0)]
    rows = [(k * 0.05 * US, supply_at(k * 0.05 * US, flat), 0.6) for k in range(15001)]
    write(tmp_path / "transient.data", rows, ("v(pd_drive)", "v(vref)"))
    result, figures = run(tmp_path, "modes")
    assert result.returncode != 0 and "expected 7 edges" in result.stdout and not figures
