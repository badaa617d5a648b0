"""PSRR at VREF against frequency at tt, both ranges.

    plot_psrr.py PSRR_RUNS OUT.png
"""

import plotting
from wrdata import DataError, range_runs, read_wrdata


def main(folder, target):
    runs = range_runs(folder, "psrr_curve.data", ranges=(0, 1))
    fig, axes = plotting.figure(height=2.8)
    axis = axes[0]

    for full_range in (0, 1):
        data = read_wrdata(runs[full_range], ["frequency", "psrr_db"])
        axis.semilogx(data["frequency"], data["psrr_db"], color=plotting.COLOURS[full_range],
                      label=plotting.RANGES[full_range])

    axis.set_xlim(10, 10e6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.legend()
    plotting.save(fig, target, [folder])


if __name__ == "__main__":
    plotting.run(main, __doc__, (2,), DataError)
