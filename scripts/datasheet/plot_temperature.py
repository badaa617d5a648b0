"""VREF against temperature at tt, with and without M7, on the extracted core.

    plot_temperature.py TC_RUNS WITHOUT_M7_RUNS OUT.png
"""

import plotting
from wrdata import DataError, range_runs, read_wrdata


def main(with_m7, without_m7, target):
    curves = {"with M7": range_runs(with_m7, "tc_curve.data", ranges=(0, 1)),
              "without M7": range_runs(without_m7, "tc_curve.data", ranges=(0, 1))}
    fig, axes = plotting.figure(rows=2, height=4.2)

    for axis, full_range in zip(axes, (0, 1)):
        for label, style in (("with M7", "-"), ("without M7", "--")):
            runs = curves[label]
            data = read_wrdata(runs[full_range], ["temperature", "vref"])
            axis.plot(data["temperature"], [value * 1e3 for value in data["vref"]], style,
                      color=plotting.COLOURS[full_range], label=label)
        axis.set_ylabel("VREF (mV)")
        axis.set_title(plotting.RANGES[full_range])
        axis.legend(loc="lower center")

    axes[-1].set_xlabel("temperature (C)")
    axes[-1].set_xlim(-40, 125)
    plotting.save(fig, target, [with_m7, without_m7])


if __name__ == "__main__":
    plotting.run(main, __doc__, (3,), DataError)
