"""10 table points of the committed Liberty files (fixed seed) re-run with the driver on the
extracted netlists: each within 2 % of the committed value. Every cell of the library gets at
least one point (one drawn per cell first, the rest drawn from all points). Converter cells
(char/converter.py) also get one point of each timing type (CLK rise and fall arcs, setup and
hold constraints) drawn with the same seed, and latch cells (char/latch.py) one setup_falling
point each: a constraint point re-runs the whole bisection."""
import pathlib
import random

import pytest

from char import converter as C
from char import dualrail as D
from char import latch as L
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


def converter_points(seed):
    """One point per (converter cell, timing type), drawn from every corner."""
    rng, groups = random.Random(seed), {}
    for p in all_points():
        if C.is_converter(p[1]):
            groups.setdefault((p[1], p[2]["timing_type"]), []).append(p)
    return [rng.choice(groups[k]) for k in sorted(groups)]


CONV_POINTS = converter_points(SEED)


def latch_points(seed):
    """One setup_falling point per latch cell, drawn from every corner."""
    rng, groups = random.Random(seed), {}
    for p in all_points():
        if L.is_latch(p[1]) and p[2]["timing_type"] == L.TIMING_TYPE:
            groups.setdefault(p[1], []).append(p)
    return [rng.choice(groups[k]) for k in sorted(groups)]


LATCH_POINTS = latch_points(SEED)


def rerun_converter(b, text_loads, g, name, slew, load):
    """Value (ns) of a converter table point re-run: CLK arcs as one transient, constraints by
    the bisection of char/converter.py (index_1 CLK slew, index_2 A slew; the smallest load of
    the delay grid, as `make lib` uses)."""
    if name.endswith("_constraint"):
        a_new = 1 if name.startswith("rise") else 0
        return b.constraint(g["timing_type"], a_new, slew * 1e-9, load * 1e-9,
                            text_loads[0] * 1e-12) * 1e9
    code = (g["vector"][C.spec(b.cell)[0]],)
    return b.clock_point(g["pin"], code, slew * 1e-9, load * 1e-12)[name] * 1e9


def conv_bench(cell, corner):
    key = (cell, corner)
    if key not in _benches:
        _benches[key] = C.ConverterBench(str(BUILD / "pex" / f"{cell}.spice"), cell, corner)
    return _benches[key]


def delay_loads(corner, cell):
    lib = [l for l in LIBS if corner in l][0]
    g = [g for g in timing_groups(pathlib.Path(lib).read_text(), cell)
         if g["timing_type"] == "rising_edge"][0]
    return g["tables"]["cell_rise"][1]


@pytest.mark.parametrize("corner,cell,g,name,i,j,slew,load,value", CONV_POINTS,
                         ids=[f"{p[0]}-{p[1]}-{p[2]['timing_type']}-{p[2]['pin']}-{p[3]}-{p[4]}{p[5]}"
                              for p in CONV_POINTS])
def test_converter_point_reproduces(corner, cell, g, name, i, j, slew, load, value):
    got = rerun_converter(conv_bench(cell, corner), delay_loads(corner, cell), g, name, slew, load)
    assert got == pytest.approx(value, rel=REL)


def test_converter_points_cover_every_type():
    for cell in {p[1] for p in all_points() if C.is_converter(p[1])}:
        assert sorted(t for c, t in {(p[1], p[2]["timing_type"]) for p in CONV_POINTS}
                      if c == cell) == ["falling_edge", "hold_falling", "rising_edge",
                                        "setup_rising"]


def rerun_latch_setup(corner, cell, g, slew, load):
    """A latch setup_falling point (ns): index_1 CLK slew, index_2 D slew, the smallest load
    of the delay grid (as `make lib` uses)."""
    b = bench(cell, corner)
    return b.setup(g["pin"], slew * 1e-9, load * 1e-9, delay_loads(corner, cell)[0] * 1e-12) * 1e9


@pytest.mark.parametrize("corner,cell,g,name,i,j,slew,load,value", LATCH_POINTS,
                         ids=[f"{p[0]}-{p[1]}-{p[2]['pin']}-{p[4]}{p[5]}" for p in LATCH_POINTS])
def test_latch_setup_point_reproduces(corner, cell, g, name, i, j, slew, load, value):
    assert rerun_latch_setup(corner, cell, g, slew, load) == pytest.approx(value, rel=REL)


def bench(cell, corner):
    key = (cell, corner)
    netlist = str(BUILD / "pex" / f"{cell}.spice")
    if key not in _benches:
        _benches[key] = (S.StaticBench(netlist, cell, corner) if S.is_static(cell) else
                         L.LatchBench(netlist, cell, corner) if L.is_latch(cell) else
                         DominoBench(netlist, cell, corner))
    return _benches[key]


@pytest.mark.parametrize("corner,cell,g,name,i,j,slew,load,value", POINTS,
                         ids=[f"{p[0]}-{p[1]}-{p[2]['related_pin']}-{p[2]['pin']}-{p[3]}-{p[4]}{p[5]}"
                              for p in POINTS])
def test_point_reproduces(corner, cell, g, name, i, j, slew, load, value):
    if C.is_converter(cell):
        got = rerun_converter(conv_bench(cell, corner), delay_loads(corner, cell), g, name,
                              slew, load)
        assert got == pytest.approx(value, rel=REL)
        return
    if L.is_latch(cell) and name.endswith("_constraint"):
        assert rerun_latch_setup(corner, cell, g, slew, load) == pytest.approx(value, rel=REL)
        return
    b = bench(cell, corner)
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
