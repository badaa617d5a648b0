"""VREF against supply at tt, both ranges.

    plot_supply.py LINE_RUNS OUT.png
"""

import plotting
from wrdata import DataError, range_runs, read_wrdata


def main(folder, target):
    runs = range_runs(folder, "line_curve.data", ranges=(0, 1))
    fig, axes = plotting.figure(rows=2, height=4.2)

    for axis, full_range in zip(axes, (0, 1)):
        data = read_wrdata(runs[full_range], ["v-sweep", "v(VREF)"])
        axis.plot(data["v-sweep"], [value * 1e3 for value in data["v(VREF)"]],
                  color=plotting.COLOURS[full_range])
        axis.set_ylabel("VREF (mV)")
        axis.set_title(plotting.RANGES[full_range])

    axes[-1].set_xlabel("VDD (V)")
    axes[-1].set_xlim(1.7, 3.6)
    plotting.save(fig, target, [folder])


if __name__ == "__main__":
    plotting.run(main, __doc__, (2,), DataError)
