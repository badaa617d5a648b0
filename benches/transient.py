#!/usr/bin/env python3
"""Deviation and recovery of VREF after the edges of a supply or control transient."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts" / "datasheet"))
from wrdata import DataError, read_wrdata  # noqa: E402

# a source moving faster than this is on an edge (plateaus are flat)
SLEW = 1e3
# VREF before an edge and after it settles, averaged over this long
SETTLE_SPAN = 2e-6
SMALL_BAND = 1e-3
LARGE_BAND = 1e-2
BLIND = 2e-6
OFF_LEVEL = 10e-3
# currents are averaged over the last part of a plateau, after its nodes have settled
CURRENT_SHARE = 0.4
MODE_CASES = ("held", "pulse", "range", "vddd")


class TransientError(Exception):
    pass


@dataclass
class Edge:
    start: float
    stop: float
    before: float
    after: float


def edges(time, drive):
    """Edges of a piecewise-linear source, in order, from its flat plateaus."""
    found = []
    moving = False
    for k in range(1, len(time)):
        span = time[k] - time[k - 1]
        if span <= 0:
            raise TransientError(f"time does not increase at sample {k}")
        fast = abs(drive[k] - drive[k - 1]) / span > SLEW
        if fast and not moving:
            start, before = time[k - 1], drive[k - 1]
        if moving and not fast:
            found.append(Edge(start, time[k - 1], before, drive[k - 1]))
        moving = fast
    if moving:
        raise TransientError("the record ends on an edge")
    return found


def mean(time, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule."""
    total = span = 0.0
    for k in range(1, len(time)):
        left, right = max(time[k - 1], start), min(time[k], stop)
        if right <= left:
            continue
        slope = (values[k] - values[k - 1]) / (time[k] - time[k - 1])
        at_left = values[k - 1] + slope * (left - time[k - 1])
        at_right = values[k - 1] + slope * (right - time[k - 1])
        total += (at_left + at_right) / 2 * (right - left)
        span += right - left
    if span < 0.99 * (stop - start):
        raise TransientError(f"no samples from {start * 1e6:.3g} to {stop * 1e6:.3g} us")
    return total / span


def recovery(time, values, start, stop, final, band):
    """Time from START until VALUES stay within BAND (relative) of FINAL, up to STOP.
    The return into the band is interpolated between the last sample outside and the next."""
    limit = band * abs(final)
    last = None
    for k in range(len(time)):
        if start <= time[k] <= stop and abs(values[k] - final) > limit:
            last = k
    if last is None:
        return 0.0
    if last + 1 >= len(time) or time[last + 1] > stop:
        return stop - start
    outside, inside = abs(values[last] - final), abs(values[last + 1] - final)
    fraction = (outside - limit) / (outside - inside)
    return time[last] + fraction * (time[last + 1] - time[last]) - start


def extreme(time, values, start, stop, reference):
    """Largest |VALUES / REFERENCE - 1| over [start, stop]."""
    inside = [abs(v / reference - 1) for t, v in zip(time, values) if start <= t <= stop]
    if not inside:
        raise TransientError(f"no samples from {start * 1e6:.3g} to {stop * 1e6:.3g} us")
    return max(inside)


def windows(time, drive, count, ramp=True):
    """The edges of DRIVE, after its ramp up with the supply where it has one,
    each with the time until the next edge."""
    found = edges(time, drive)[1 if ramp else 0:]
    if len(found) != count:
        raise TransientError(f"expected {count} edges{' after the ramp' if ramp else ''}, found {len(found)}")
    ends = [edge.start for edge in found[1:]] + [time[-1]]
    return list(zip(found, ends))


def falling_below(time, values, start, stop, level):
    """Time from START until VALUES stay below LEVEL, up to STOP."""
    last = None
    for k in range(len(time)):
        if start <= time[k] <= stop and values[k] >= level:
            last = k
    if last is None:
        return 0.0
    if last + 1 >= len(time) or time[last + 1] > stop:
        raise TransientError(f"never below {level * 1e3:.3g} mV by {stop * 1e6:.3g} us")
    above, below = values[last] - level, values[last + 1] - level
    return time[last] + above / (above - below) * (time[last + 1] - time[last]) - start


def step_figures(columns):
    """A small supply step: largest deviation from the level before each edge, and
    recovery into 0.1% of the level that follows it."""
    time, vref = columns["time"], columns["v(vref)"]
    deviation = recover = 0.0
    for edge, end in windows(time, columns["v(supply)"], 2):
        before = mean(time, vref, edge.start - SETTLE_SPAN, edge.start)
        after = mean(time, vref, end - SETTLE_SPAN, end)
        deviation = max(deviation, extreme(time, vref, edge.start, end, before))
        recover = max(recover, recovery(time, vref, edge.start, end, after, SMALL_BAND))
    return {"step_dev_pct": deviation * 100, "step_recover_us": recover * 1e6}


def swing_figures(columns):
    """The full supply swing: deviation from 2 us after each edge, recovery into 1%,
    and the lowest tap against its settled level, which stays far from zero while
    the core keeps its operating point."""
    time, vref, tap = columns["time"], columns["v(vref)"], columns["v(xdut.tap_full)"]
    deviation = recover = 0.0
    least = float("inf")
    for edge, end in windows(time, columns["v(supply)"], 2):
        after = mean(time, vref, end - SETTLE_SPAN, end)
        settled_tap = mean(time, tap, end - SETTLE_SPAN, end)
        deviation = max(deviation, extreme(time, vref, edge.start + BLIND, end, after))
        recover = max(recover, recovery(time, vref, edge.start, end, after, LARGE_BAND))
        least = min(least, min(v for t, v in zip(time, tap) if edge.start <= t <= end) / settled_tap)
    return {"swing_dev_pct": deviation * 100, "swing_recover_us": recover * 1e6,
            "tap_least_pct": least * 100}


def powerdown_figures(columns, leakage):
    """PD raised while running and released: VREF below 10 mV, VREF back within
    1%, and the supply currents at the end of the power-down plateau, at the
    corner's temperature and, from a second record cut before PD falls, at 27 C."""
    time, vref = columns["time"], columns["v(vref)"]
    (enter, released), (leave, end) = windows(time, columns["v(pd_drive)"], 2, ramp=False)
    if enter.after < enter.before or leave.after > leave.before:
        raise TransientError("PD does not rise and then fall")
    final = mean(time, vref, end - SETTLE_SPAN, end)
    (cool_enter, cool_end), = windows(leakage["time"], leakage["v(pd_drive)"], 1, ramp=False)
    if cool_enter.after < cool_enter.before:
        raise TransientError("PD does not rise in the 27 C record")
    running = 0.6 * enter.start
    return {"pd_off_us": falling_below(time, vref, enter.start, released, OFF_LEVEL) * 1e6,
            "wake_up_us": recovery(time, vref, leave.start, end, final, LARGE_BAND) * 1e6,
            "pd_current_own_na": plateau_current(columns, "i(vsupply)", enter.stop, leave.start) * 1e9,
            "pd_current_na": plateau_current(leakage, "i(vsupply)", cool_enter.stop, cool_end) * 1e9,
            "pd_vddd_current_na": max(abs(plateau_current(leakage, "i(vdigital)", running, cool_enter.start)),
                                      abs(plateau_current(leakage, "i(vdigital)", cool_enter.stop,
                                                          cool_end))) * 1e9,
            "run_current_ua": plateau_current(columns, "i(vsupply)", running, enter.start) * 1e6}


def plateau_current(columns, name, start, stop):
    """Current out of a source into the circuit, averaged over the last part of a plateau."""
    return -mean(columns["time"], columns[name], stop - CURRENT_SHARE * (stop - start), stop)


def modes_figures(columns):
    """Each release of PD: after the ramp with PD high, after a short pulse, after
    a range change in power-down, and with VDDD removed while PD is high. The
    time back within 1% of the level that follows, and the highest VREF over it."""
    time, vref = columns["time"], columns["v(vref)"]
    releases = [(edge, end) for edge, end in windows(time, columns["v(pd_drive)"], 7)
                if edge.after < edge.before]
    if len(releases) != len(MODE_CASES):
        raise TransientError(f"expected {len(MODE_CASES)} releases of PD, found {len(releases)}")
    figures = {}
    peak = 0.0
    for case, (edge, end) in zip(MODE_CASES, releases):
        final = mean(time, vref, end - SETTLE_SPAN, end)
        figures[f"{case}_recover_us"] = recovery(time, vref, edge.start, end, final, LARGE_BAND) * 1e6
        peak = max(peak, max(v for t, v in zip(time, vref) if edge.start <= t <= end) / final - 1)
    figures["modes_peak_pct"] = peak * 100
    return figures


# each bench: its figures, the vectors that its deck writes, and its records
BENCHES = {
    "step": (step_figures, ("v(supply)", "v(vref)"), ("transient.data",)),
    "swing": (swing_figures, ("v(supply)", "v(vref)", "v(xdut.tap_full)"), ("transient.data",)),
    "powerdown": (powerdown_figures, ("v(pd_drive)", "v(vref)", "i(vsupply)", "i(vdigital)"),
                  ("transient.data", "leakage.data")),
    "modes": (modes_figures, ("v(pd_drive)", "v(vref)"), ("transient.data",)),
}


def read_record(path, names):
    columns = read_wrdata(path, ("time",) + names)
    return {name.lower(): values for name, values in columns.items()}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: transient.py {'|'.join(BENCHES)}")
        return 2
    figures, names, records = BENCHES[argv[1]]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(*(read_record(folder / record, names) for record in records))
    except (DataError, TransientError) as error:
        print(f"transient: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
