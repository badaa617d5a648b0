"""The step figures of benches/trim_codes.py on levels with known steps."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim_codes  # noqa: E402

STEP = 0.0014


def ideal(step=STEP, zero=0.3):
    return {code: zero * (1 + step * code) for code in trim_codes.probe_codes()}


def test_probe_codes_cover_every_transition():
    codes = trim_codes.probe_codes()
    assert codes[:3] == [0, -128, 127]
    assert len(set(codes)) == len(codes) == 32
    assert all(last in codes and last + 1 in codes for last in range(-113, 112, 16))


def test_ideal_levels():
    figures = trim_codes.steps(ideal())
    assert figures["untrimmed_v"] == pytest.approx(0.3)
    assert figures["lowest_pct"] == pytest.approx(-128 * STEP * 100)
    assert figures["highest_pct"] == pytest.approx(127 * STEP * 100)
    assert figures["step_min_pct"] == pytest.approx(STEP * 100)
    assert figures["step_max_pct"] == pytest.approx(STEP * 100)
    assert figures["transitions"] == 15


def test_a_falling_transition_is_negative():
    levels = ideal()
    # the fine steps of segment 3 run 10% short, so its last code stands below the
    # next segment's first by more, and the segment's own run is shorter
    for code in range(-80 + 1, -64):
        if code in levels:
            levels[code] = 0.3 * (1 + STEP * (-80 + (code + 80) * 2.2))
    figures = trim_codes.steps(levels)
    assert figures["step_min_pct"] == pytest.approx((0.3 * STEP * -64 - 0.3 * STEP * (-80 + 15 * 2.2)) / 0.3 * 100)
    assert figures["step_min_pct"] < 0
    assert figures["step_max_pct"] == pytest.approx(2.2 * STEP * 100)


@pytest.mark.parametrize("where", [-113, 95])
def test_the_largest_step_is_found_anywhere(where):
    levels = ideal()
    for code in levels:
        if code > where:
            levels[code] += 0.3 * 2 * STEP
    figures = trim_codes.steps(levels)
    zero = levels[0]
    assert figures["step_max_pct"] == pytest.approx(0.3 * 3 * STEP / zero * 100)
    assert figures["step_min_pct"] == pytest.approx(0.3 * STEP / zero * 100)


def test_a_negative_range_reads_as_negative():
    figures = trim_codes.steps(ideal(step=-STEP))
    assert figures["lowest_pct"] > 0 > figures["highest_pct"]
    assert figures["step_max_pct"] == pytest.approx(-STEP * 100)


def test_missing_code_zero_fails():
    levels = ideal()
    del levels[0]
    with pytest.raises(trim_codes.BenchError):
        trim_codes.steps(levels)


def test_a_dead_tap_fails():
    with pytest.raises(trim_codes.BenchError):
        trim_codes.steps({**ideal(), 0: 0.0})


def test_no_pair_fails():
    with pytest.raises(trim_codes.BenchError):
        trim_codes.steps({0: 0.3, 5: 0.31})


def tc_levels(slope_ppm, step_ppm, zero=0.6):
    """Levels whose slope is slope_ppm at code 0 and grows by step_ppm a code."""
    return {(code, temp): zero * (1 + (slope_ppm + step_ppm * code) * 1e-6 * (temp - 27.0) + 0.001 * code)
            for code in trim_codes.TC_CODES for temp in trim_codes.TC_TEMPS}


def test_tc_slopes_known_answer():
    figures = trim_codes.tc_slopes(tc_levels(12.0, 9.5))
    assert figures["slope_zero_ppm"] == pytest.approx(12.0)
    assert figures["slope_low_ppm"] == pytest.approx(12.0 - 8 * 9.5)
    assert figures["slope_high_ppm"] == pytest.approx(12.0 + 7 * 9.5)
    assert figures["tc_step_ppm"] == pytest.approx(9.5)


def test_tc_slopes_keep_their_sign():
    figures = trim_codes.tc_slopes(tc_levels(-30.0, -4.0))
    assert figures["slope_zero_ppm"] == pytest.approx(-30.0)
    assert figures["tc_step_ppm"] == pytest.approx(-4.0)


def test_tc_slopes_need_every_point():
    levels = tc_levels(0.0, 9.5)
    del levels[(7, 125.0)]
    with pytest.raises(trim_codes.BenchError):
        trim_codes.tc_slopes(levels)


def test_tc_slopes_need_a_live_tap():
    with pytest.raises(trim_codes.BenchError):
        trim_codes.tc_slopes({**tc_levels(0.0, 9.5), (0, 27.0): -0.1})


def test_transition_known_answer():
    levels = {-16: 0.3 * (1 - 16 * STEP), -1: 0.3 * (1 - STEP), 0: 0.3 * (1 + 0.5 * STEP)}
    figures = trim_codes.transition(levels)
    assert figures["fine_pct"] == pytest.approx(0.3 * STEP / levels[0] * 100)
    assert figures["transition_pct"] == pytest.approx(0.3 * 1.5 * STEP / levels[0] * 100)


def test_a_falling_transition_keeps_its_sign():
    levels = {-16: 0.3 * (1 - 16 * STEP), -1: 0.3 * (1 + STEP), 0: 0.3}
    assert trim_codes.transition(levels)["transition_pct"] == pytest.approx(-STEP * 100)


def test_transition_needs_its_codes():
    with pytest.raises(trim_codes.BenchError):
        trim_codes.transition({-1: 0.3, 0: 0.3})


def test_modes_ramp_what_their_figures_read():
    levels, _ = trim_codes.MODES["levels"]
    assert [code for code, _, _ in levels] == trim_codes.probe_codes()
    tc, _ = trim_codes.MODES["tc"]
    assert len(tc) == 9 and {temp for _, _, temp in tc} == set(trim_codes.TC_TEMPS)
    fake = {ramp: {"tap_v": 0.6 * (1 + 1e-5 * ramp[1] * (ramp[2] - 27.0)), "root_v": 1.0, "idd_ua": 4.0} for ramp in tc}
    assert trim_codes.MODES["tc"][1](fake)["tc_step_ppm"] == pytest.approx(10.0)


def test_main_without_its_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim_codes.main() == 1
