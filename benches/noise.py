"""Noise figures at VREF from the spectra that benches/noise.sp writes."""
import math
import os
import sys
from pathlib import Path

SPECTRA = "noise_spectra.raw"
SPOT_HZ = 1e3
LOW_BAND = (0.1, 10.0)
WIDE_BAND = (10.0, 100e3)
CONTRIBUTOR_BAND = WIDE_BAND
# Gaussian noise stays inside +-3.3 sigma for 99.9% of the time, the usual
# reading of 0.1 to 10 Hz peak to peak.
CREST = 6.6
TOP = 3


class NoiseError(Exception):
    pass


def read_raw(path):
    """ASCII raw file of one real plot: names and one row of values per point."""
    text = Path(path).read_text()
    lines = text.split("\n")
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise NoiseError(f"{path}: not an ASCII raw file ({error})")

    names = []
    for line in lines[start:start + count]:
        fields = line.strip("\t ").split("\t")
        if len(fields) < 2:
            raise NoiseError(f"{path}: bad variable line {line!r}")
        name = fields[1].strip()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name.lower())

    numbers = []
    for line in lines[values_at:]:
        if line.strip():
            try:
                numbers.append(float(line.split()[-1]))
            except ValueError:
                raise NoiseError(f"{path}: bad value line {line!r}")
    if count == 0 or points < 2 or len(numbers) != count * points:
        raise NoiseError(f"{path}: {len(numbers)} values for {count} variables at {points} points")

    rows = [numbers[k * count:(k + 1) * count] for k in range(points)]
    return names, rows


def segment_power(f1, p1, f2, p2, low, high):
    """Integral of a power density over [low, high] inside [f1, f2], on the
    straight log-log line through both ends (ngspice's own rule)."""
    if p1 <= 0 or p2 <= 0:
        return 0.5 * (p1 + p2) * (high - low)
    slope = math.log(p2 / p1) / math.log(f2 / f1)
    scale = p1 / f1 ** slope
    if abs(slope + 1) < 1e-9:
        return scale * math.log(high / low)
    return scale * (high ** (slope + 1) - low ** (slope + 1)) / (slope + 1)


def band_power(freqs, power, low, high):
    if not (freqs[0] <= low * (1 + 1e-9) and freqs[-1] >= high * (1 - 1e-9) and low < high):
        raise NoiseError(f"band {low:g} to {high:g} Hz is not inside the sweep "
                         f"({freqs[0]:g} to {freqs[-1]:g} Hz)")
    total = 0.0
    for k in range(len(freqs) - 1):
        a, b = max(freqs[k], low), min(freqs[k + 1], high)
        if a < b:
            total += segment_power(freqs[k], power[k], freqs[k + 1], power[k + 1], a, b)
    return total


def density_at(freqs, density, frequency):
    for k in range(len(freqs) - 1):
        f1, f2 = freqs[k], freqs[k + 1]
        if f1 * (1 - 1e-9) <= frequency <= f2 * (1 + 1e-9):
            d1, d2 = density[k], density[k + 1]
            if d1 <= 0 or d2 <= 0:
                return d1 + (d2 - d1) * (frequency - f1) / (f2 - f1)
            share = math.log(frequency / f1) / math.log(f2 / f1)
            return math.exp(math.log(d1) + share * math.log(d2 / d1))
    raise NoiseError(f"{frequency:g} Hz is not inside the sweep ({freqs[0]:g} to {freqs[-1]:g} Hz)")


# netlist

def logical_lines(path, seen, title=False):
    path = Path(path).resolve()
    if path in seen or not path.is_file():
        return []
    seen.add(path)
    lines = []
    text = path.read_text(errors="replace").splitlines()
    for raw in text[1:] if title else text:
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        lowered = line.lower()
        if lowered.startswith(".include"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            lines.extend(logical_lines(path.parent / target, seen))
            continue
        lines.append(lowered)
    return lines


def read_netlist(deck):
    """Subcircuit definitions and top-level instances: {type: [(name, nodes, type)]}."""
    definitions = {None: []}
    current = None
    for line in logical_lines(deck, set(), title=True):
        tokens = line.split()
        if tokens[0] == ".subckt":
            current = tokens[1]
            definitions[current] = []
        elif tokens[0] == ".ends":
            current = None
        elif tokens[0].startswith("x"):
            words = [t for t in tokens[1:] if "=" not in t and t != "params:"]
            if words:
                definitions.setdefault(current, []).append((tokens[0], words[:-1], words[-1]))
    return definitions


def leaf_instances(definitions):
    """Every instance of a kit device, or of a subcircuit holding no other, by its path."""
    leaves = {}

    def walk(prefix, cell, depth):
        for name, nodes, kind in definitions.get(cell, []):
            path = f"{prefix}{name}"
            inner = definitions.get(kind)
            if inner and depth < 20:
                walk(path + ".", kind, depth + 1)
            else:
                leaves[path] = (kind, nodes)

    walk("", None, 0)
    return leaves


def device_of(element, leaves):
    """Leaf instance that holds a noise element such as n.xdut.xcore.x3.nsg13_hv_nmos."""
    parts = element.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    for end in range(1, len(parts)):
        path = ".".join(parts[:end])
        if path in leaves:
            return path
    return ".".join(parts)


# figures

def element_columns(names):
    """Columns of the noise elements: onoise_ names that do not extend another
    (onoise_r1 holds onoise_r1_thermal and onoise_r1_1overf)."""
    sources = {n[len("onoise_"):]: k for k, n in enumerate(names)
               if n.startswith("onoise_") and n != "onoise_spectrum"}
    elements = {}
    for name, column in sources.items():
        stem = name
        covered = False
        while "_" in stem:
            stem = stem.rsplit("_", 1)[0]
            if stem in sources:
                covered = True
                break
        if not covered:
            elements[name] = column
    return elements


def noise_figures(folder):
    folder = Path(folder)
    spectra = folder / SPECTRA
    if not spectra.is_file():
        raise NoiseError(f"no {SPECTRA} in {folder}, so the deck ran no noise analysis")
    names, rows = read_raw(spectra)
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in names:
            raise NoiseError(f"{spectra}: no {needed} vector")
    freqs = [row[names.index("frequency")] for row in rows]
    if any(b <= a for a, b in zip(freqs, freqs[1:])) or freqs[0] <= 0:
        raise NoiseError(f"{spectra}: frequencies do not rise")

    # A source with negative power (the kit's PSP in a fully-on switch, in
    # some cases) reads as nan or below zero, and the total is then wrong.
    bad = [name for k, name in enumerate(names) if name != "frequency"
           and any(not row[k] >= 0 for row in rows)]
    if bad:
        raise NoiseError("negative or nan noise in " + ", ".join(bad[:8]))

    output = [row[names.index("onoise_spectrum")] for row in rows]
    output_power = [d * d for d in output]
    figures = {
        "spot_1k_nv": density_at(freqs, output, SPOT_HZ) * 1e9,
        "rms_low_uv": math.sqrt(band_power(freqs, output_power, *LOW_BAND)) * 1e6,
        "rms_10_100k_uv": math.sqrt(band_power(freqs, output_power, *WIDE_BAND)) * 1e6,
    }
    figures["pp_0p1_10_uv"] = CREST * figures["rms_low_uv"]

    elements = element_columns(names)
    for k, row in enumerate(rows):
        parts = sum(row[column] ** 2 for column in elements.values())
        if not math.isclose(parts, output_power[k], rel_tol=1e-3):
            raise NoiseError(f"the elements' noise does not add up to the output at {freqs[k]:g} Hz")

    leaves = leaf_instances(read_netlist(folder / "run.sp"))
    devices = {}
    for element, column in elements.items():
        power = band_power(freqs, [row[column] ** 2 for row in rows], *CONTRIBUTOR_BAND)
        device = device_of(element, leaves)
        devices[device] = devices.get(device, 0.0) + power
    total = sum(devices.values())
    if total <= 0:
        raise NoiseError("no output noise in the contributor band")
    shares = {device: 100 * power / total for device, power in devices.items()}
    figures["rhigh_share_pct"] = sum(share for device, share in shares.items()
                                     if leaves.get(device, ("",))[0] == "rhigh")
    ranking = sorted(shares.items(), key=lambda item: (-item[1], item[0]))[:TOP]
    top = [(device, leaves.get(device, ("", [])), share) for device, share in ranking]
    return figures, top


def hertz(frequency):
    return f"{frequency / 1e3:g} kHz" if frequency >= 1e3 else f"{frequency:g} Hz"


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures, top = noise_figures(folder)
    except (NoiseError, OSError) as error:
        print(f"noise: {error}")
        return 1

    low, high = LOW_BAND
    print(f"spot_1k_nv = {figures['spot_1k_nv']:.5g}")
    print(f"pp_0p1_10_uv = {figures['pp_0p1_10_uv']:.5g}")
    print(f"pp_0p1_10_uv is {CREST} times the rms from {hertz(low)} to {hertz(high)}, "
          f"{figures['rms_low_uv']:.4g} uV")
    print(f"rms_10_100k_uv = {figures['rms_10_100k_uv']:.5g}")
    print(f"rhigh_share_pct = {figures['rhigh_share_pct']:.4g}")
    low, high = CONTRIBUTOR_BAND
    print(f"largest contributors, share of the output noise power from {hertz(low)} to {hertz(high)}:")
    for rank, (device, (kind, nodes), share) in enumerate(top, 1):
        what = f" {kind} (nets {' '.join(nodes)})" if kind else ""
        print(f"  {rank}. {device}{what} {share:.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
