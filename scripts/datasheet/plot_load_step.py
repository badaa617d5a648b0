"""VREF during the load steps at tt, both ranges, from the loadstep bench's data.

    plot_load_step.py LOADSTEP_RUNS DATA_FILE OUT.png [START_US]

DATA_FILE is the name that the bench gives wrdata, with columns time and v(VREF).
Changes are taken from VREF at START_US (default 290), just before the source step.
"""

from pathlib import Path

import plotting
from wrdata import DataError, range_runs, read_wrdata


def main(folder, name, target, start_us="290"):
    runs = range_runs(folder, name, ranges=(0, 1))
    start = float(start_us) * 1e-6
    traces = {}
    for full_range in (0, 1):
        data = read_wrdata(runs[full_range], ["time", "v(VREF)"])
        shown = [(time, vref) for time, vref in zip(data["time"], data["v(VREF)"]) if time >= start]
        if len(shown) < 2:
            raise DataError(f"{runs[full_range]}: no data after {start_us} us")
        before = shown[0][1]
        traces[full_range] = [(time * 1e6, (vref - before) * 1e3) for time, vref in shown]

    # benches/loadstep.sp sources 10 uA from 300 us and sinks it from 400 us
    fig, axes = plotting.figure(rows=2, height=4.2, sharex=False)
    for axis, (title, step) in zip(axes, (("10 uA sourced for 2 us", 300.0), ("10 uA sunk for 2 us", 400.0))):
        for full_range, trace in traces.items():
            window = [(time, change) for time, change in trace if step - 2 <= time <= step + 10]
            if len(window) < 2:
                raise DataError(f"no data around the step at {step:g} us")
            axis.plot([time for time, _ in window], [change for _, change in window],
                      color=plotting.COLOURS[full_range], label=plotting.RANGES[full_range])
        axis.set_title(title)
        axis.set_ylabel("VREF change (mV)")
        axis.set_xlim(step - 2, step + 10)
    axes[0].legend()
    axes[-1].set_xlabel("time (us)")
    plotting.save(fig, target, [Path(folder) / "spec" / "*" / "*" / name])


if __name__ == "__main__":
    plotting.run(main, __doc__, (3, 4), DataError)
