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


def windows(time, drive, count):
    """The edges after the supply's own ramp, each with the time until the next one."""
    found = edges(time, drive)[1:]
    if len(found) != count:
        raise TransientError(f"expected {count} edges after the ramp, found {len(found)}")
    ends = [edge.start for edge in found[1:]] + [time[-1]]
    return list(zip(found, ends))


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


BENCHES = {
    "step": (step_figures, ("v(supply)", "v(vref)")),
    "swing": (swing_figures, ("v(supply)", "v(vref)", "v(xdut.tap_full)")),
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: transient.py {'|'.join(BENCHES)}")
        return 2
    figures, names = BENCHES[argv[1]]
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "transient.data"
    try:
        columns = read_wrdata(path, ("time",) + names)
        columns = {name.lower(): values for name, values in columns.items()}
        result = figures(columns)
    except (DataError, TransientError) as error:
        print(f"transient: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
