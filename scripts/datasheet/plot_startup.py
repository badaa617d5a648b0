"""VREF after the 10 us supply ramp at tt, both ranges.

    plot_startup.py STARTUP_RUNS OUT.png
"""

import plotting
from wrdata import DataError, range_runs, read_wrdata


def main(folder, target):
    runs = range_runs(folder, "startup_curve.data", ranges=(0, 1))
    fig, axes = plotting.figure(height=2.8)
    axis = axes[0]

    end = 0.0
    for full_range in (0, 1):
        data = read_wrdata(runs[full_range], ["time", "v(VREF)"])
        time_us = [value * 1e6 for value in data["time"]]
        axis.plot(time_us, [value * 1e3 for value in data["v(VREF)"]],
                  color=plotting.COLOURS[full_range], label=plotting.RANGES[full_range])
        end = max(end, time_us[-1])

    axis.axvspan(0, 10, color="0.85", label="supply ramp")
    axis.set_xlim(0, min(end, 50))
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VREF (mV)")
    axis.legend(loc="lower right")
    plotting.save(fig, target, [folder])


if __name__ == "__main__":
    plotting.run(main, __doc__, (2,), DataError)
