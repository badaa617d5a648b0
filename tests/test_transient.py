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
