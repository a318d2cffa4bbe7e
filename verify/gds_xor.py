"""XOR two GDS files layer by layer (gdstk): prints differing layers, exits 1 if any differ.

usage: python verify/gds_xor.py A.gds B.gds CELL [--layers L/D,L/D ...]
"""
import sys

import gdstk


def flat_layers(path, cell):
    lib = gdstk.read_gds(path, unit=1e-9)  # 1 nm database unit
    cells = {c.name: c for c in lib.cells}
    if cell not in cells:
        raise SystemExit(f"{path}: no cell {cell}")
    flat = cells[cell].copy(cell + "_flat").flatten()
    out = {}
    for p in flat.polygons:
        out.setdefault((p.layer, p.datatype), []).append(p)
    return out, flat.labels


def xor_layers(a_path, b_path, cell, only=None):
    """{(layer, datatype): xor area in um^2} for every layer present in either file."""
    a, _ = flat_layers(a_path, cell)
    b, _ = flat_layers(b_path, cell)
    diff = {}
    for key in sorted(set(a) | set(b)):
        if only and key not in only:
            continue
        x = gdstk.boolean(a.get(key, []), b.get(key, []), "xor", layer=key[0], datatype=key[1])
        area = sum(p.area() for p in x) * 1e-6  # nm^2 -> um^2
        if area > 0:
            diff[key] = area
    return diff


if __name__ == "__main__":
    a, b, cell = sys.argv[1:4]
    only = None
    if len(sys.argv) > 5 and sys.argv[4] == "--layers":
        only = {tuple(map(int, s.split("/"))) for s in sys.argv[5].split(",")}
    d = xor_layers(a, b, cell, only)
    for (l, dt), area in d.items():
        print(f"{l}/{dt}: xor area {area:.6f} um^2")
    sys.exit(1 if d else 0)
