#!/usr/bin/env python3
"""Codes of the staged trimmed core, one supply ramp a code: the level code's steps, or with
the argument tc, the slope that each TC code adds between -40 and 125 C."""

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("build/core/core.spice", "build/xschem/outleg_trim.spice", "spice/core_trim.spice")
BITS = (("h", 8), ("f", 8), ("t", 4))
STOP = "150u"
TIMEOUT_S = 900
# a step must be positive and at most 0.15% of the level at code 0
STEP_LIMIT_PCT = 0.15
TC_CODES = (-8, 0, 7)
TC_TEMPS = (-40.0, 27.0, 125.0)


class BenchError(Exception):
    pass


def probe_codes():
    """Code 0, both ends, and both sides of every coarse transition."""
    codes = [0, -128, 127]
    for coarse in range(15):
        last = coarse * 16 + 15 - 128
        codes += [code for code in (last, last + 1) if code not in codes]
    return codes


def deck(header, code, full, vdd, tc=0, temp=None):
    tap = "tap_full" if full else "tap_half"
    ramp = lambda level: f"pwl(0 0 10u {level})" if level else "0"
    codes = {"h": 0, "f": 0, "t": tc, "f" if full else "h": code}
    lines = ["trimmed core: one code from a supply ramp", f".include {header}",
             *([f".temp {temp:g}"] if temp is not None else []),
             *(f".include {ROOT / cell}" for cell in CELLS),
             "Vsupply supply 0 pwl(0 0 10u {vdd})", "Rsupply supply VDD 1",
             "Rpd_h pd_h 0 1k", "Rpd_n pd_n VDD 1k",
             f"Vrange_p range_p_drive 0 {ramp(vdd if full else 0)}", "Rrange_p range_p_drive range_p 1k",
             f"Vrange_n range_n_drive 0 {ramp(0 if full else vdd)}", "Rrange_n range_n_drive range_n 1k"]
    bits = []
    for field, width in BITS:
        word = codes[field] & ((1 << width) - 1)
        for i in range(width):
            one = (word >> i) & 1
            for name, level in ((f"{field}{i}", one), (f"{field}{i}_n", 1 - one)):
                lines += [f"V{name} {name}_drive 0 {ramp(vdd if level else 0)}", f"R{name} {name}_drive {name} 1k"]
                bits.append(name)
    lines += ["Xdut VDD 0 pbias_c tap_full tap_half pd_h pd_n range_p range_n " + " ".join(bits) + " core_trim",
              "Ctap_full tap_full 0 5f", "Ctap_half tap_half 0 5f",
              "XMload nload pbias_c VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1",
              "XMdiode nload nload 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1",
              f".save v({tap}) v(xdut.xoutleg.ic) i(Vsupply)", ".control", f"tran 0.5u {STOP} 0 0.1u",
              "let last = length(time)-1", f"let tap_v = v({tap})[last]", "let root_v = v(xdut.xoutleg.ic)[last]",
              "let idd_ua = -i(Vsupply)[last]*1e6",
              'echo "tap_v = $&tap_v"', 'echo "root_v = $&root_v"', 'echo "idd_ua = $&idd_ua"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, header, code, full, vdd, tc=0, temp=None):
    """The tap, root and supply current of one ramp, or None where ngspice stopped."""
    name = f"{'full' if full else 'half'}_{code:+d}" + (f"_tc{tc:+d}_{temp:g}C" if temp is not None else "")
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text(deck(header, code, full, vdd, tc, temp))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True, timeout=TIMEOUT_S)
    log = result.stdout + result.stderr
    (run / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"timestep too small|aborted|no convergence", log, re.I):
        return None
    found = dict(re.findall(r"^(tap_v|root_v|idd_ua) = (\S+)$", log, re.M))
    if len(found) != 3:
        raise BenchError(f"{run}: the run printed {sorted(found)} of tap_v, root_v and idd_ua")
    return {name: float(value) for name, value in found.items()}


def steps(levels):
    """Figures from {code: tap voltage}: the ends and every measured step, in % of code 0.

    A fine step is a run of 15 codes inside one coarse segment divided by 15; a
    transition is the step from the last code of a segment to the first of the next."""
    if 0 not in levels:
        raise BenchError("no level at code 0")
    zero = levels[0]
    if not zero > 0:
        raise BenchError(f"the level at code 0 is {zero} V")
    figures = {"untrimmed_v": zero}
    if -128 in levels:
        figures["lowest_pct"] = (levels[-128] / zero - 1) * 100
    if 127 in levels:
        figures["highest_pct"] = (levels[127] / zero - 1) * 100
    fine = [(levels[first + 15] - levels[first]) / 15 / zero * 100
            for first in range(-128, 128, 16) if first in levels and first + 15 in levels]
    transitions = [(levels[last + 1] - levels[last]) / zero * 100
                   for last in range(-113, 112, 16) if last in levels and last + 1 in levels]
    measured = fine + transitions
    if not measured:
        raise BenchError("no pair of codes gives a step")
    figures["step_min_pct"] = min(measured)
    figures["step_max_pct"] = max(measured)
    figures["transitions"] = len(transitions)
    return figures


def tc_slopes(levels):
    """Figures from {(tc code, temperature): tap voltage}: the box slope from -40 to 125 C at
    each code, in ppm/C of the tap at code 0 and 27 C, and the step between the end codes."""
    low, middle, high = TC_TEMPS
    missing = [(code, temp) for code in TC_CODES for temp in TC_TEMPS if (code, temp) not in levels]
    if missing:
        raise BenchError(f"no level at {missing}")
    zero = levels[(0, middle)]
    if not zero > 0:
        raise BenchError(f"the level at code 0 and {middle:g} C is {zero} V")
    slope = {code: (levels[(code, high)] - levels[(code, low)]) / (high - low) / zero * 1e6 for code in TC_CODES}
    first, last = TC_CODES[0], TC_CODES[-1]
    return {"slope_low_ppm": slope[first], "slope_zero_ppm": slope[0], "slope_high_ppm": slope[last],
            "tc_step_ppm": (slope[last] - slope[first]) / (last - first)}


def transition(levels):
    """The fine step below code 0 and the coarse transition into it, in % of code 0, from
    the levels at codes -16, -1 and 0."""
    if any(code not in levels for code in (-16, -1, 0)):
        raise BenchError(f"levels at codes {sorted(levels)}, where -16, -1 and 0 are needed")
    zero = levels[0]
    if not zero > 0:
        raise BenchError(f"the level at code 0 is {zero} V")
    return {"fine_pct": (levels[-1] - levels[-16]) / 15 / zero * 100,
            "transition_pct": (levels[0] - levels[-1]) / zero * 100}


def level_figures(runs):
    figures = steps({code: result["tap_v"] for (code, _, _), result in runs.items()})
    if (0, 0, None) in runs:
        figures["root_v"] = runs[(0, 0, None)]["root_v"]
        figures["idd_ua"] = runs[(0, 0, None)]["idd_ua"]
    return figures


# each mode: the ramps of one range as (level code, TC code, temperature), and its figures
MODES = {
    "levels": ([(code, 0, None) for code in probe_codes()], level_figures),
    "tc": ([(0, tc, temp) for tc in TC_CODES for temp in TC_TEMPS],
           lambda runs: tc_slopes({(tc, temp): result["tap_v"] for (_, tc, temp), result in runs.items()})),
    "transition": ([(code, 0, None) for code in (-16, -1, 0)],
                   lambda runs: transition({code: result["tap_v"] for (code, _, _), result in runs.items()})),
}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
        for path in (header, *(ROOT / cell for cell in CELLS)):
            if not path.is_file():
                raise BenchError(f"missing file {path}")
        jobs = int(os.environ.get("TRIM_JOBS", "4"))
        if len(sys.argv) > 2 or (sys.argv[1:] and sys.argv[1] not in MODES):
            raise BenchError(f"unknown arguments {sys.argv[1:]}, modes are {sorted(MODES)}")
        ramps, figures_of = MODES[sys.argv[1] if sys.argv[1:] else "levels"]
        work = [(full, ramp) for full in (0, 1) for ramp in ramps]
        with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
            results = list(pool.map(lambda item: simulate(folder, header, item[1][0], item[0], vdd, *item[1][1:]),
                                    work))
    except (BenchError, OSError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"trim_codes: {error}", file=sys.stderr)
        return 1

    status = 0
    for full, name in ((0, "half"), (1, "full")):
        runs = {ramp: result for (run_full, ramp), result in zip(work, results)
                if run_full == full and result is not None}
        try:
            figures = figures_of(runs)
        except BenchError as error:
            print(f"trim_codes: {name} range: {error}", file=sys.stderr)
            status = 1
            continue
        for key, value in figures.items():
            print(f"{name}_{key} = {value:.6g}")
    stopped = sum(result is None for result in results)
    print(f"stopped_runs = {stopped}")
    # a ramp that stopped in the solver is a failed run, whatever the others gave
    return 1 if stopped or status else 0


if __name__ == "__main__":
    sys.exit(main())
