#!/usr/bin/env python3
"""Largest |VGS|, |VGD| and |VDS| of every MOS device in lepcurve, from a supply ramp."""

import csv
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
KIT_PASSIVES = {"rhigh", "rppd", "rsil", "cap_cmim", "cap_rfcmim"}
GROUND = {"0", "gnd"}
TOP = "lepcurve"
TOP_INSTANCE = "xdut"
TOP_NETS = ("vdd", "0", "vddd", "range", "pd", "vref")
RANGE_INVERTERS = ("xmux.xmp1", "xmux.xmn1", "xmux.xmp2", "xmux.xmn2")
PAIRS = {"vgs": ("gate", "source"), "vgd": ("gate", "drain"), "vds": ("drain", "source")}
MAX_DEPTH = 20
RAMP = 10e-6
STOP = 300e-6
STEP = 0.1e-6
SETTLE_WINDOW = 50e-6
SETTLE_BAND = 0.01


class StressError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str


# netlist reading

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$\s", raw + " ", maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_tokens(line):
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"(?:[^\s{'\"]|\{[^}]*\}|'[^']*'|\"[^\"]*\")+", line)


def positional(tokens):
    return [token for token in tokens if "=" not in token and token.lower() != "params:"]


def read_subcircuits(text, source="netlist"):
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise StressError(f"{source}: a .subckt inside .subckt {current}")
            names = positional(split_tokens(line))
            if len(names) < 2:
                raise StressError(f"{source}: .subckt without a name: {line!r}")
            current = names[1].lower()
            if current in subcircuits:
                raise StressError(f"{source}: subcircuit {current} defined twice")
            subcircuits[current] = ([port.lower() for port in names[2:]], [])
        elif keyword == ".ends":
            if current is None:
                raise StressError(f"{source}: .ends without .subckt")
            current = None
        elif current is not None:
            subcircuits[current][1].append(line)
    if current is not None:
        raise StressError(f"{source}: subcircuit {current} has no .ends")
    return subcircuits


# flattening

def flatten(subcircuits, top=TOP, nets=TOP_NETS, prefix=TOP_INSTANCE):
    if top not in subcircuits:
        raise StressError(f"subcircuit {top} is not in the netlist")
    ports, _ = subcircuits[top]
    if len(ports) != len(nets):
        raise StressError(f"{top} has {len(ports)} ports, the bench connects {len(nets)}")
    devices = []
    expand(subcircuits, top, dict(zip(ports, nets)), prefix, "", devices, 0)
    if not devices:
        raise StressError(f"no MOS device under {top}")
    return devices


def expand(subcircuits, name, portmap, prefix, path, devices, depth):
    if depth > MAX_DEPTH:
        raise StressError(f"subcircuits nest deeper than {MAX_DEPTH} levels at {path}")

    def node(net):
        net = net.lower()
        if net in GROUND:
            return "0"
        return portmap.get(net) or f"{prefix}.{net}"

    for line in subcircuits[name][1]:
        tokens = split_tokens(line)
        instance = tokens[0].lower()
        kind = instance[0]
        if kind == ".":
            continue
        words = positional(tokens)
        if kind == "x":
            model = words[-1].lower()
            terminals = words[1:-1]
            if model in MOS_MODELS:
                add_device(devices, path + instance, model, terminals, node)
            elif model in subcircuits:
                ports = subcircuits[model][0]
                if len(terminals) != len(ports):
                    raise StressError(f"{path}{instance} gives {len(terminals)} nets to {model}, "
                                      f"which has {len(ports)} ports")
                inner = {port: node(net) for port, net in zip(ports, terminals)}
                expand(subcircuits, model, inner, f"{prefix}.{instance}", f"{path}{instance}.",
                       devices, depth + 1)
            elif model not in KIT_PASSIVES:
                raise StressError(f"{path}{instance} is an instance of {model}, "
                                  "which is neither in the netlist nor a known kit device")
        elif kind == "m":
            if len(words) < 6 or words[5].lower() not in MOS_MODELS:
                raise StressError(f"{path}{instance} is a MOS device of no known model: {line!r}")
            add_device(devices, path + instance, words[5].lower(), words[1:5], node)


def add_device(devices, name, model, terminals, node):
    if len(terminals) != 4:
        raise StressError(f"{name} ({model}) has {len(terminals)} terminals, not 4")
    devices.append(Device(name, model, *(node(net) for net in terminals)))


# waveforms

def read_raw(path):
    """Reads an ASCII rawfile of one real plot; returns {vector name: values}."""
    lines = Path(path).read_text().splitlines()
    try:
        variables = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise StressError(f"{path} is not an ASCII rawfile: {error}")
    names = [lines[names_at + k].split()[1].lower() for k in range(variables)]
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in names]
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (variables + 1):
        raise StressError(f"{path} holds {len(numbers)} numbers, expected {points * (variables + 1)}")
    table = {name: [] for name in names}
    for row in range(points):
        start = row * (variables + 1) + 1
        for k, name in enumerate(names):
            table[name].append(float(numbers[start + k]))
    return table


def device_stress(device, waves):
    """Largest and last |VGS|, |VGD| and |VDS| of one device over the waveforms."""
    length = len(waves["time"])

    def wave(node):
        if node == "0":
            return [0.0] * length
        if node not in waves:
            raise StressError(f"no waveform for node {node} of {device.name}")
        return waves[node]

    figures = {}
    for pair, (plus, minus) in PAIRS.items():
        difference = [abs(a - b) for a, b in zip(wave(getattr(device, plus)), wave(getattr(device, minus)))]
        figures[pair] = (max(difference), difference[-1])
    return figures


def worst(values):
    """The first (name, value) of the largest value."""
    if not values:
        raise StressError("no device to pick the worst from")
    best = values[0]
    for item in values[1:]:
        if item[1] > best[1]:
            best = item
    return best


def summarize(stresses, excluded=()):
    """Worst device and value for each pair, over the ramp and at the settled end."""
    chosen = [(name, figures) for name, figures in stresses if name not in excluded]
    summary = {}
    for pair in PAIRS:
        summary["ramp", pair] = worst([(name, figures[pair][0]) for name, figures in chosen])
        summary["settled", pair] = worst([(name, figures[pair][1]) for name, figures in chosen])
    return summary


# deck

def write_deck(folder, header, netlist, levels, devices):
    nodes = sorted({getattr(device, terminal) for device in devices
                    for terminal in ("drain", "gate", "source")} - {"0"})
    lines = ["lepcurve stress: device voltages from a supply ramp",
             f".include {header}",
             f".include {netlist}",
             *levels,
             f"Vsupply supply 0 pwl(0 0 {RAMP:g} {{vdd}})",
             "Rsupply supply VDD 1",
             f"Vrange range_drive 0 pwl(0 0 {RAMP:g} {{full_range*vdd}})",
             "Rrange range_drive RANGE 1k",
             f"Vdigital digital_supply 0 pwl(0 0 {RAMP:g} {{vddd}})",
             "Rdigital digital_supply VDDD 1",
             "Vpd pd_drive 0 0",
             "Rpd pd_drive PD 1k",
             f"{TOP_INSTANCE} VDD 0 VDDD RANGE PD VREF {TOP}",
             "Cload VREF 0 10p",
             ".save i(Vsupply) v(VREF)",
             *(f".save v({node})" for node in nodes),
             ".control",
             f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
             "set filetype=ascii",
             "write stress.raw",
             ".endc",
             ".end"]
    (folder / "stress.sp").write_text("\n".join(lines) + "\n")
    return nodes


def write_spiceinit(folder):
    # a command bench gets no .spiceinit from signoff, so the kit's OSDI models are loaded here
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi '{path}'" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def level_lines_from_text(text, netlist_cells):
    """The levels' own subcircuits, less any that the netlist supplies."""
    kept = []
    keep = True
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            keep = words[1].lower() not in netlist_cells
        if keep and words[0].lower() not in (".include", ".lib", ".end"):
            kept.append(line)
        if words[0].lower() == ".ends":
            keep = True
    return kept


def level_lines(paths, netlist_cells):
    return [line for path in paths for line in level_lines_from_text(Path(path).read_text(), netlist_cells)]


def simulate(folder):
    result = subprocess.run(["ngspice", "-b", "stress.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=3600)
    log = result.stdout + result.stderr
    (folder / "stress.log").write_text(log)
    failed = [line for line in log.splitlines()
              if re.match(r"\s*error\b", line, re.I) or "timestep too small" in line.lower()
              or "aborted" in line.lower()]
    if result.returncode != 0 or failed:
        raise StressError(f"ngspice failed (exit {result.returncode}): " + "; ".join(failed[:3]))
    if not (folder / "stress.raw").exists():
        raise StressError("ngspice wrote no stress.raw")


def check_run(waves, nodes):
    missing = [node for node in nodes if node not in waves]
    if missing:
        raise StressError(f"{len(missing)} nodes missing from the waveforms, first {missing[0]}")
    if waves["time"][-1] < 0.999 * STOP:
        raise StressError(f"the transient stopped at {waves['time'][-1]:.3g} s")
    current = -waves["i(vsupply)"][-1] * 1e6
    if current < 1:
        raise StressError(f"core carries no current: idd {current:.3g} uA")
    return current


def settling(waves):
    """Span of VREF over the last window, against the band around its final value."""
    tail = [value for time, value in zip(waves["time"], waves["vref"]) if time >= STOP - SETTLE_WINDOW]
    return max(tail) - min(tail), SETTLE_BAND * abs(tail[-1])


def main(argv):
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        if "SIGNOFF_FULL_RANGE" not in os.environ:
            raise StressError("full_range is not set (give it in the row's at or in --at)")
        for path in (header, netlist, *map(Path, argv)):
            if not path.is_file():
                raise StressError(f"missing file {path}")

        cells = read_subcircuits(netlist.read_text(), str(netlist))
        levels = level_lines(argv, cells)
        subcircuits = dict(cells)
        for name, body in read_subcircuits("\n".join(levels), "levels").items():
            subcircuits.setdefault(name, body)
        devices = flatten(subcircuits)
        names = {device.name for device in devices}
        missing = [name for name in RANGE_INVERTERS if name not in names]
        if missing:
            raise StressError(f"RANGE inverter devices not found: {', '.join(missing)}")

        nodes = write_deck(folder, header.resolve(), netlist.resolve(), levels, devices)
        write_spiceinit(folder)
        simulate(folder)
        waves = read_raw(folder / "stress.raw")
        current = check_run(waves, nodes)
    except (StressError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    stresses = [(device.name, device_stress(device, waves)) for device in devices]
    with open(folder / "devices.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["device", "model", *(f"{when}_{pair}_v" for when in ("ramp", "settled")
                                              for pair in PAIRS)])
        for device, (_, figures) in zip(devices, stresses):
            writer.writerow([device.name, device.model,
                             *(f"{figures[pair][k]:.4f}" for k in (0, 1) for pair in PAIRS)])

    # An unsettled run still gives its ramp figures, but none at the end, and fails.
    span, band = settling(waves)
    settled = span <= band
    print(f"devices = {len(devices)}")
    print(f"idd_ua = {current:.4f}")
    for group, summary in (("", summarize(stresses)),
                           ("analog_", summarize(stresses, RANGE_INVERTERS))):
        for (when, pair), (name, value) in summary.items():
            if when == "ramp" or settled:
                print(f"{group}{when}_{pair}_max_v = {value:.4f}")
                print(f"worst {group.replace('_', ' ')}{when} {pair}: {name}")
    if not settled:
        print(f"stress: VREF moves by {span * 1e3:.1f} mV over the last {SETTLE_WINDOW * 1e6:g} us, "
              f"more than {band * 1e3:.1f} mV, so the end is not settled", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
