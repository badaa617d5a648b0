"""Extracted core with the curvature device M7 removed, as subcircuit core_without_m7.

    python3 scripts/extracted_without_m7.py build/extracted/core.spice OUT.spice
"""

import sys
from pathlib import Path

# M7 in cells/outleg.sch: drain tap_full, gate vg_tap, source and bulk VSS
GATE = "vg_tap"
CHANNEL = {"tap_full", "VSS"}
BULK = "VSS"
MODEL = "sg13_hv_nmos"


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def is_m7(line):
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] != MODEL:
        return False
    drain, gate, source, bulk = fields[1:5]
    return gate == GATE and {drain, source} == CHANNEL and bulk == BULK


def without_m7(text):
    lines = join_continuations(text.splitlines())
    if not any(line.split()[:2] == [".subckt", "core"] for line in lines if line.strip()):
        raise ValueError("no .subckt core in the extracted netlist")

    matches = [index for index, line in enumerate(lines) if is_m7(line)]
    if len(matches) != 1:
        raise ValueError(f"expected exactly one {MODEL} with gate {GATE}, channel tap_full to VSS "
                         f"and bulk VSS, found {len(matches)}")

    kept = []
    for index, line in enumerate(lines):
        if index == matches[0]:
            continue
        fields = line.split()
        if fields[:2] == [".subckt", "core"]:
            line = line.replace(".subckt core ", ".subckt core_without_m7 ", 1)
        elif fields[:2] == [".ends", "core"]:
            line = ".ends core_without_m7"
        kept.append(line)
    return "\n".join(kept) + "\n", lines[matches[0]]


def main(source, target):
    try:
        netlist, removed = without_m7(Path(source).read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"{source}: {error}")
    header = f"* generated from {source} by scripts/extracted_without_m7.py: M7 ({removed.split()[0]}) removed\n"
    Path(target).write_text(header + netlist)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    main(*sys.argv[1:])
