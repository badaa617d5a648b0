"""Add the layers that Magic leaves out of its rhigh resistors to a GDS file.

Magic writes each rhigh segment without nSD (7/0) and without EXTBlock
(111/0). The kit's own rhigh PCell draws nSD on the same box as pSD (14/0)
and EXTBlock on that box widened by 20 nm to each side, over the SalBlock.
Both are added here, in each cell that Magic's generator made for rhigh.

    python scripts/rhigh_layers.py IN.gds OUT.gds
"""

import sys

import klayout.db as db

PSD, NSD, EXTBLOCK, POLYRES = (14, 0), (7, 0), (111, 0), (128, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    psd, nsd, extblock, polyres = (layout.layer(*pair) for pair in (PSD, NSD, EXTBLOCK, POLYRES))
    grow = int(round(0.02 / layout.dbu))
    fixed = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh") or cell.shapes(polyres).is_empty():
            continue
        implant = db.Region(cell.shapes(psd))
        if implant.is_empty():
            raise SystemExit(f"{cell.name}: an rhigh cell without pSD")
        cell.shapes(nsd).insert(implant)
        cell.shapes(extblock).insert(implant.sized(grow, 0))
        fixed += 1
    if not fixed:
        raise SystemExit(f"{source}: no rhigh cell found")
    layout.write(target)
    print(f"{target}: nSD and EXTBlock added to {fixed} rhigh cell(s)")


if __name__ == "__main__":
    main(*sys.argv[1:])
