"""10 table points of the committed Liberty files (fixed seed) re-run with the driver on the
extracted netlists: each within 2 % of the committed value. Every cell of the library gets at
least one point (one drawn per cell first, the rest drawn from all points)."""
import pathlib
import random

import pytest

from char import dualrail as D
from char.domino import DominoBench
from char import static as S
from char.libread import cells, timing_groups
from libpaths import BUILD, LIBS

N_POINTS, SEED, REL = 10, 7, 0.02


def all_points():
    pts = []
    for lib in LIBS:
        text = pathlib.Path(lib).read_text()
        corner = pathlib.Path(lib).stem.split("__", 1)[1]
        for cell in cells(text):
            for g in timing_groups(text, cell):
                for name, (i1, i2, vals) in g["tables"].items():
                    pts += [(corner, cell, g, name, i, j, i1[i], i2[j], vals[i, j])
                            for i in range(len(i1)) for j in range(len(i2))]
    return pts


def draw(points, n, seed):
    rng = random.Random(seed)
    by_cell = {}
    for p in points:
        by_cell.setdefault(p[1], []).append(p)
    chosen = [rng.choice(by_cell[c]) for c in sorted(by_cell)]
    rest = [p for p in points if p not in chosen]
    return chosen + rng.sample(rest, max(0, n - len(chosen)))


POINTS = draw(all_points(), N_POINTS, SEED)
_benches = {}


@pytest.mark.parametrize("corner,cell,g,name,i,j,slew,load,value", POINTS,
                         ids=[f"{p[0]}-{p[1]}-{p[2]['related_pin']}-{p[2]['pin']}-{p[3]}-{p[4]}{p[5]}"
                              for p in POINTS])
def test_point_reproduces(corner, cell, g, name, i, j, slew, load, value):
    key = (cell, corner)
    netlist = str(BUILD / "pex" / f"{cell}.spice")
    if key not in _benches:
        _benches[key] = (S.StaticBench(netlist, cell, corner) if S.is_static(cell) else
                         DominoBench(netlist, cell, corner))
    b = _benches[key]
    if S.is_static(cell):
        side = {p: v for p, v in g["vector"].items()}
        got = b.point(g["related_pin"], side, slew * 1e-9, load * 1e-12)
        assert got[name] * 1e9 == pytest.approx(value, rel=REL)
        return
    code = tuple(g["vector"][n] for n in D.spec(cell)[0])
    if g["related_pin"] == D.CLK:
        got = b.clock_point(g["pin"], code, slew * 1e-9, load * 1e-12)
    else:
        got = b.data_point(g["related_pin"], g["pin"], code, slew * 1e-9, load * 1e-12)
    assert got[name] * 1e9 == pytest.approx(value, rel=REL)
