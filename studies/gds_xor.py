"""XOR of two builds of one drawn cell, layer by layer (KLayout's Region).

    $PYTHON_EXE studies/gds_xor.py A.gds B.gds CELL

Flattens CELL in both files and prints, for every layer/datatype that
either holds, the number of shapes and the area (um2) of A xor B; exits
non-zero when any layer differs. Used to show that a change of a layout
script leaves a cell's geometry where it was (design-notes 34).
"""
import sys

import klayout.db as kdb


def layers_xor(path_a, path_b, cell):
    """{(layer, datatype): (shapes, area um2)} of A xor B, flattened."""
    regions, layouts = [], []   # a Region read this way keeps its layout
    for path in (path_a, path_b):
        ly = kdb.Layout()
        layouts.append(ly)
        ly.read(path)
        top = ly.cell(cell)
        if top is None:
            raise SystemExit("%s: no cell %s" % (path, cell))
        regs = {}
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            regs[(info.layer, info.datatype)] = (
                kdb.Region(top.begin_shapes_rec(li)), ly.dbu)
        regions.append(regs)
    out = {}
    for key in sorted(set(regions[0]) | set(regions[1])):
        ra, dbu = regions[0].get(key, (kdb.Region(), None))
        rb, dbu_b = regions[1].get(key, (kdb.Region(), None))
        x = ra ^ rb
        scale = (dbu or dbu_b) ** 2
        out[key] = (x.count(), x.area() * scale)
    return out


def main():
    a, b, cell = sys.argv[1:4]
    diff = 0
    for (layer, dt), (n, area) in layers_xor(a, b, cell).items():
        print("%3d/%-3d xor shapes %d area %.6f um2" % (layer, dt, n, area))
        diff += n
    print("xor: %s" % ("empty on every layer" if diff == 0 else
                       "%d shapes differ" % diff))
    sys.exit(1 if diff else 0)


if __name__ == "__main__":
    main()
