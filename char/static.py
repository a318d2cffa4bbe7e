"""Static (ordinary CMOS) cells of char/functions.py OTHER: bench, characterization and Liberty
text, used by `make lib` (char/liberty.py) next to the domino cells.

Pins are those of the cell's function (single-rail, or raw rails as for the completion NOR);
there is no CLK. Arcs: one per (input, unateness) from the function (char/cell.py `arcs`), the
other inputs at the first code that sensitizes it; each table point is one transient with the
input rising then falling (both output edges), on the extracted netlist, as the kit tables are.
Internal energy per output edge = supply (VPWR + VPB) energy of that edge - C*V^2/2, the same
convention as the domino cells. Leakage: a DC operating point per input code (every code:
a static cell has no invalid codes). Pin capacitance: charge of the pin's source over each edge,
maximum over the codes of the other inputs.
"""
import itertools

import numpy as np

from .libtext import cached_bench, pg_pins
from . import measure as M
from .cell import CellBench, arcs
from .domino import CORNERS
from .functions import OTHER
from .spice import SpiceError

KIND = "static"


def is_static(cell):
    return cell in OTHER and OTHER[cell][0] == KIND


def spec(cell):
    """(inputs, outputs, function) of a static cell."""
    _, ins, outs, func = OTHER[cell]
    return ins, outs, func


def value(cell, output, levels):
    """Output value (0/1) for {input: 0/1}."""
    ins, outs, func = spec(cell)
    return int(func(*(levels[p] for p in ins))[outs.index(output)])


def codes(cell):
    return list(itertools.product((0, 1), repeat=len(spec(cell)[0])))


def cell_arcs(cell, output):
    """[(pin, sense, side {input: 0/1})] of `output`: one per (input, unateness)."""
    return arcs(list(spec(cell)[0]), lambda lv: value(cell, output, lv))


def liberty_function(cell, output):
    """Sum of minterms, reduced where one input does not matter (small cells: exact)."""
    ins = spec(cell)[0]
    terms = {c for c in codes(cell) if value(cell, output, dict(zip(ins, c)))}
    terms = {tuple(c) for c in terms}
    changed = True
    while changed:  # merge pairs differing in one literal (Quine-McCluskey, no cover step)
        changed, new, used = False, set(), set()
        for a, b in itertools.combinations(sorted(terms, key=str), 2):
            d = [k for k in range(len(ins)) if a[k] != b[k]]
            if len(d) == 1 and None not in (a[d[0]], b[d[0]]):
                new.add(a[:d[0]] + (None,) + a[d[0] + 1:])
                used |= {a, b}
                changed = True
        terms = (terms - used) | new
    if not terms:
        return "0"
    lits = ["&".join(p if v else f"!{p}" for p, v in zip(ins, t) if v is not None) or "1"
            for t in sorted(terms, key=str)]
    return " | ".join(f"({x})" if len(lits) > 1 else x for x in lits)


def when(cell, code):
    return "&".join(p if v else f"!{p}" for p, v in zip(spec(cell)[0], code))


class StaticBench(CellBench):
    """A static cell at a Liberty corner (extracted netlist; VPWR+VPB on the source `vdd`)."""

    def __init__(self, netlist, cell, corner="tt_025C_1v80"):
        model, vdd, temp = CORNERS[corner]
        outs = spec(cell)[1]
        if len(outs) != 1:
            raise ValueError(f"{cell}: static bench handles one output, not {outs}")
        super().__init__(netlist, cell, outs[0], model, vdd, temp)
        self.corner = corner
        if sorted(self.inputs) != sorted(spec(cell)[0]):
            raise ValueError(f"{cell}: netlist inputs {self.inputs} != function inputs "
                             f"{spec(cell)[0]}")

    def point(self, pin, side, slew, load):
        """One table point of pin -> output: the input rises then falls (others at `side`).

        Returns cell_rise/cell_fall/rise_transition/fall_transition (named by the output edge)
        and the supply energy (J) of each output edge: e_rise, e_fall.
        """
        ramp = slew / 0.6
        vector = f"{pin}->{self.output} side={side} slew={slew:.4g} load={load:.4g}"
        w, t0 = self.settle_time(ramp, load), 50e-12
        for _ in range(4):  # widen the window until the output settles within it
            lo, hi = dict(side, **{pin: 0}), dict(side, **{pin: 1})
            src = {k: v[:2] + [(t0 + ramp, v[2][1]), (t0 + w, v[2][1]), (t0 + w + ramp, v[0][1])]
                   for k, v in self.edge(lo, hi, t0, ramp).items()}
            # stop on a 10 ps grid: ngspice can fail on a last step a hair before an odd stop time
            tstop = float(np.ceil((t0 + 2 * w) / 10e-12) * 10e-12)
            r = self.s.run_tran(tstop, self.tmax(ramp),
                                [pin.lower(), self.output.lower(), "i(vdd)"],
                                sources=src, caps={"cl": load}, vector=vector)
            t, vin, vout, i = r["time"], r[pin.lower()], r[self.output.lower()], r["i(vdd)"]
            res = {}
            for k, (a, b) in enumerate(((0.0, t0 + w), (t0 + w, t[-1]))):
                m = (t >= a) & (t <= b)
                vo = vout[m]
                settled = min(abs(vo[-1]), abs(vo[-1] - self.vdd)) < 0.02 * self.vdd
                if not settled or abs(vo[-1] - vo[0]) < 0.9 * self.vdd:
                    break
                od = M.direction_of(vo)
                try:
                    res[f"cell_{od}"] = M.delay50(t[m], vin[m], vo, self.vdd,
                                                  "rise" if k == 0 else "fall", od, a)
                    res[f"{od}_transition"] = M.slew(t[m], vo, self.vdd, od, after=a)
                except M.MeasureError as e:
                    raise SpiceError(f"measure failed: {e}", self.cell, self.corner, vector)
                res[f"e_{od}"] = M.charge(t, i, max(a, t[0]), b) * self.vdd
            if len(res) == 6:
                return res
            w *= 2
        raise SpiceError("output did not switch and settle (window widened 3x)", self.cell,
                         self.corner, vector)

    def output_at(self, code):
        """Output level (V) at a DC operating point of the input code (tuple in input order)."""
        r = self.s.run_op([self.output.lower()], sources=self.levels(dict(zip(spec(self.cell)[0],
                                                                              code))),
                          vector=f"op {code}")
        return r[self.output.lower()]

    def leakage_checked(self, code):
        """Leakage (W) at `code`, after checking the output sits at the function's value."""
        lv = dict(zip(spec(self.cell)[0], code))
        vector = f"leak {code}"
        r = self.s.run_op(["i(vdd)", self.output.lower()], sources=self.levels(lv), vector=vector)
        want = value(self.cell, self.output, lv) * self.vdd
        if abs(r[self.output.lower()] - want) > 0.02 * self.vdd:
            raise SpiceError(f"{self.output} = {r[self.output.lower()]:.3f} V, expected {want}",
                             self.cell, self.corner, vector)
        return M.leakage(r["i(vdd)"], self.vdd)


# ---- tasks (worker processes; one bench per circuit) ---------------------------------------
def bench(netlist, cell, corner):
    return cached_bench(StaticBench, netlist, cell, corner)


def run_task(task):
    kind, netlist, cell, corner, a = task
    b = bench(netlist, cell, corner)
    if kind == "row":        # a = (pin, side, slew, [loads])
        return [b.point(a[0], a[1], a[2], c) for c in a[3]]
    if kind == "leak":       # a = [codes]
        return [b.leakage_checked(c) for c in a]
    if kind == "pincap":     # a = (pin, [side codes]) -> max over them of (rise, fall)
        caps = [b.pin_cap(a[0], side) for side in a[1]]
        return tuple(max(c[k] for c in caps) for k in (0, 1))
    raise ValueError(kind)


def tasks(cell, netlist, corner, slews, loads):
    """[(key, task)] for one cell at one corner (slews ns, loads pF)."""
    out = []
    ins, outs, _ = spec(cell)
    for o in outs:
        for pin, sense, side in cell_arcs(cell, o):
            for i, s in enumerate(slews):
                out.append((("row", o, pin, sense, i),
                            ("row", netlist, cell, corner,
                             (pin, side, s * 1e-9, [x * 1e-12 for x in loads]))))
    out.append((("leak",), ("leak", netlist, cell, corner, codes(cell))))
    for pin in ins:
        others = [p for p in ins if p != pin]
        sides = [dict(zip(others, c)) for c in itertools.product((0, 1), repeat=len(others))]
        out.append((("pincap", pin), ("pincap", netlist, cell, corner, (pin, sides))))
    return out


def assemble(cell, slews, loads, results):
    """Cell data from {key: result} of tasks(): same layout as the domino data where shared."""
    d = {"kind": KIND, "slews": slews, "loads": loads, "arcs": {}, "cap": {}}
    for o in spec(cell)[1]:
        for pin, sense, side in cell_arcs(cell, o):
            rows = [results[("row", o, pin, sense, i)] for i in range(len(slews))]
            tab = {n: np.array([[p[n] for p in row] for row in rows]) for n in rows[0][0]}
            d["arcs"][(pin, o)] = {"sense": sense, "side": side, "tables": tab}
    d["leak"] = dict(zip(codes(cell), results[("leak",)]))
    for pin in spec(cell)[0]:
        d["cap"][pin] = results[("pincap", pin)]
    return d


# ---- Liberty text ------------------------------------------------------------------------
def cell_text(cell, d, area, vdd, table, max_cap):
    """Liberty cell group (table/max_cap: the writers of char/liberty.py)."""
    s, l = d["slews"], d["loads"]
    ns, pf, pj, nw = 1e9, 1e12, 1e12, 1e9
    I = " " * 8
    ins, outs, _ = spec(cell)
    out = [f'    cell ("{cell}") {{', f"{I}area : {area:.4f};",
           f"{I}cell_leakage_power : {np.mean(list(d['leak'].values())) * nw:.7f};"]
    for code, v in sorted(d["leak"].items(), key=lambda kv: when(cell, kv[0])):
        out += [f"{I}leakage_power () {{", f'{I}    when : "{when(cell, code)}";',
                f"{I}    value : {v * nw:.7f};", f"{I}}}"]
    out += pg_pins(I)
    power_pins = [f'{I}    related_power_pin : "VPWR";', f'{I}    related_ground_pin : "VGND";']
    for pin in ins:
        rise, fall = d["cap"][pin]
        # the kit models its clock buffers' A as a plain data pin (clock : false), and so do we
        out += [f'{I}pin ("{pin}") {{', f'{I}    direction : "input";', f'{I}    clock : "false";',
                f"{I}    capacitance : {max(rise, fall) * pf:.7f};",
                f"{I}    rise_capacitance : {rise * pf:.7f};",
                f"{I}    fall_capacitance : {fall * pf:.7f};",
                f"{I}    max_transition : {s[-1]:.7f};"] + power_pins + [f"{I}}}"]
    half_cv2 = 0.5 * np.array(l)[None, :] * 1e-12 * vdd ** 2
    for o in outs:
        out += [f'{I}pin ("{o}") {{', f'{I}    direction : "output";',
                f'{I}    function : "{liberty_function(cell, o)}";',
                f"{I}    max_capacitance : {max_cap(d, o):.7f};",
                f"{I}    max_transition : {s[-1]:.7f};"] + power_pins
        for (pin, r), arc in d["arcs"].items():
            if r != o:
                continue
            tab, J = arc["tables"], I + "        "
            side = " ".join(f"{p}={v}" for p, v in arc["side"].items())
            out += [f"{I}    timing () {{", f"{I}        /* vector: {side} */",
                    f'{I}        related_pin : "{pin}";',
                    f'{I}        timing_sense : "{arc["sense"]}";',
                    f'{I}        timing_type : "combinational";']
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                out += table(name, "del_1_7_7", s, l, tab[name] * ns, J)
            out += [f"{I}    }}", f"{I}    internal_power () {{", f'{I}        related_pin : "{pin}";']
            for edge in ("rise", "fall"):
                out += table(f"{edge}_power", "power_outputs_1", s, l,
                             (tab[f"e_{edge}"] - half_cv2) * pj, J)
            out += [f"{I}    }}"]
        out.append(f"{I}}}")
    return out + ["    }"]
