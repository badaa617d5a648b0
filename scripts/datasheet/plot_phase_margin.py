"""Buffer phase margin against load capacitance at tt, both ranges.

    plot_phase_margin.py STABILITY_RUNS OUT.png
"""

from pathlib import Path

import plotting
from values import ValuesError, picofarads, read_values, select


def main(folder, target):
    values = read_values(Path(folder) / "spec" / "values.csv")
    runs = list(Path(folder).glob("spec/stability/tt_*"))
    fig, axes = plotting.figure(height=2.8)
    axis = axes[0]

    for full_range in (0, 1):
        points = sorted((picofarads(value.settings["cload"]), value.value)
                        for value in select(values, "phase_margin", {"full_range": full_range}, corner="tt")
                        if "cload" in value.settings)
        # a run whose margin was not found leaves no value, and no gap may hide it
        expected = [run for run in runs if f"full_range_{full_range}" in run.name]
        if len(points) < 2 or len(points) != len(expected):
            raise ValuesError(f"{folder}: {len(points)} margins of the {plotting.RANGES[full_range]} "
                              f"from {len(expected)} runs")
        axis.plot([load for load, _ in points], [margin for _, margin in points], "o-", markersize=3,
                  color=plotting.COLOURS[full_range], label=plotting.RANGES[full_range])

    axis.axhline(45, color="0.4", linewidth=0.8, linestyle=":", label="limit, 45 deg")
    axis.set_xlabel("load capacitance (pF)")
    axis.set_ylabel("phase margin (deg)")
    axis.set_xlim(0, 21)
    axis.legend()
    plotting.save(fig, target, [folder])


if __name__ == "__main__":
    plotting.run(main, __doc__, (2,), ValuesError)
