"""Cell benches on top of Session: timing points, supply charge, leakage, pin cap, DC transfer.

A CellBench wires one standard cell (ports as in its .subckt: VPWR/VPB on one supply source
`vdd`, VGND/VNB on ground, one PWL source `v<pin>` per input, a capacitor `cl` on the output)
and keeps one ngspice circuit for every vector run on it.
"""
import concurrent.futures as cf
import itertools
import multiprocessing as mp
import re

import numpy as np

from . import measure as M
from .spice import Session, SpiceError

SUPPLY = {"VPWR": "vpwr", "VPB": "vpwr", "KAPWR": "vpwr", "VGND": "0", "VNB": "0"}


def subckt_ports(path, cell):
    for line in open(path):
        f = line.split()
        if len(f) > 1 and f[0].lower() == ".subckt" and f[1].endswith(cell):
            return f[1], f[2:]
    raise KeyError(f"{cell} not in {path}")


class CellBench:
    """One cell at one corner. inputs/output are pin names; everything else is a supply pin."""

    def __init__(self, netlist, cell, output, corner="tt", vdd=1.8, temp=25.0, load=5e-15):
        name, ports = subckt_ports(netlist, cell)
        self.cell, self.output, self.vdd = cell, output, vdd
        self.inputs = [p for p in ports if p not in SUPPLY and p != output]
        nodes = " ".join(SUPPLY.get(p, p.lower()) for p in ports)
        ckt = [f".include {netlist}", f"xdut {nodes} {name}", f"vdd vpwr 0 {vdd}",
               f"cl {output.lower()} 0 {load}"]
        ckt += [f"v{p.lower()} {p.lower()} 0 PWL(0 0)" for p in self.inputs]
        self.s = Session(corner, "\n".join(ckt), cell=cell, temp=temp)
        self.corner = corner

    def levels(self, code):
        """{source: volts} for a dict or tuple of input logic values."""
        if not isinstance(code, dict):
            code = dict(zip(self.inputs, code))
        return {f"v{p.lower()}": self.vdd * bool(code[p]) for p in self.inputs}

    def edge(self, code0, code1, t0, ramp):
        """PWL sources for a switch from code0 to code1 with full ramps starting at t0."""
        l0, l1 = self.levels(code0), self.levels(code1)
        return {k: [(0, l0[k]), (t0, l0[k]), (t0 + ramp, l1[k])] for k in l0}

    def settle_time(self, ramp, load):
        # Generous window per edge; measure() checks the output really settled in it.
        return ramp + 0.5e-9 + 60e3 * load

    def tmax(self, ramp):
        # ramp/20 resolves fast edges; below 2 ps nothing measured moves by > 0.4 %.
        return float(np.clip(ramp / 20, 2e-12, 10e-12))

    # ---- timing -------------------------------------------------------------------------
    def timing_point(self, pin, side, slew, load, vector=None):
        """One Liberty point of arc pin->output with the other inputs at `side` (dict).

        slew is the 20-80 % input transition (kit index); the ramp is slew/0.6 end to end.
        Input rises at t0 then falls at t0+W. Returns {cell_rise, cell_fall, rise_transition,
        fall_transition} in seconds, named by the output edge.
        """
        ramp = slew / 0.6
        vector = vector or f"{pin}->{self.output} slew={slew:.4g} load={load:.4g}"
        w = self.settle_time(ramp, load)
        for _ in range(4):  # widen the window until the output settles within it
            res = self._timing_once(pin, side, ramp, load, w, vector)
            if res is not None:
                return res
            w *= 2
        raise SpiceError("output did not switch and settle (window widened 3x)", self.cell,
                         self.corner, vector)

    def _timing_once(self, pin, side, ramp, load, w, vector):
        t0 = 50e-12
        lo, hi = dict(side, **{pin: 0}), dict(side, **{pin: 1})
        src = {k: v[:2] + [(t0 + ramp, v[2][1]), (t0 + w, v[2][1]), (t0 + w + ramp, v[0][1])]
               for k, v in self.edge(lo, hi, t0, ramp).items()}
        r = self.s.run_tran(t0 + 2 * w, self.tmax(ramp), [pin.lower(), self.output.lower()],
                            sources=src, caps={"cl": load}, vector=vector)
        t, vin, vout = r["time"], r[pin.lower()], r[self.output.lower()]
        res = {}
        for k, (a, b) in enumerate(((0.0, t0 + w), (t0 + w, t[-1]))):
            m = (t >= a) & (t <= b)
            tw, vo = t[m], vout[m]
            settled = min(abs(vo[-1]), abs(vo[-1] - self.vdd)) < 0.02 * self.vdd
            if not settled or abs(vo[-1] - vo[0]) < 0.9 * self.vdd:
                return None
            od = M.direction_of(vo)
            try:
                res[f"cell_{od}"] = M.delay50(tw, vin[m], vo, self.vdd,
                                              "rise" if k == 0 else "fall", od, tw[0])
                res[f"{od}_transition"] = M.slew(tw, vo, self.vdd, od, after=tw[0])
            except M.MeasureError as e:
                raise SpiceError(f"measure failed: {e}", self.cell, self.corner, vector)
        return res

    # ---- supply charge --------------------------------------------------------------------
    def transition_charge(self, code0, code1, ramp=50e-12, load=5e-15, t0=100e-12):
        """Charge (C) from the VPWR/VPB source, and from the input sources, for code0->code1.

        Starts from the DC operating point at code0; integrates from t0 to t0 + settle window.
        """
        w = self.settle_time(ramp, load)
        vector = f"{code0}->{code1} load={load:.3g}"
        nodes = ["i(vdd)"] + [f"i(v{p.lower()})" for p in self.inputs]
        r = self.s.run_tran(t0 + w, self.tmax(ramp), nodes, sources=self.edge(code0, code1, t0, ramp),
                            caps={"cl": load}, vector=vector)
        t = r["time"]
        q_in = sum(M.charge(t, r[f"i(v{p.lower()})"], t0, t[-1]) for p in self.inputs)
        return M.charge(t, r["i(vdd)"], t0, t[-1]), q_in

    # ---- static ---------------------------------------------------------------------------
    def leakage(self, code):
        """Static power (W) drawn from VPWR/VPB at input code."""
        r = self.s.run_op(["i(vdd)"], sources=self.levels(code), vector=f"leak {code}")
        return M.leakage(r["i(vdd)"], self.vdd)

    def pin_cap(self, pin, side, slew=50e-12, load=5e-15):
        """(rise, fall) input capacitance of `pin` from its source's charge over each edge."""
        ramp = slew / 0.6
        w, t0 = self.settle_time(ramp, load), 50e-12
        lo, hi = dict(side, **{pin: 0}), dict(side, **{pin: 1})
        src = {k: v[:2] + [(t0 + ramp, v[2][1]), (t0 + w, v[2][1]), (t0 + w + ramp, v[0][1])]
               for k, v in self.edge(lo, hi, t0, ramp).items()}
        r = self.s.run_tran(t0 + 2 * w, self.tmax(ramp), [f"i(v{pin.lower()})"], sources=src,
                            caps={"cl": load}, vector=f"pincap {pin}")
        t, i = r["time"], r[f"i(v{pin.lower()})"]
        return (M.pin_cap(t, i, self.vdd, 0.0, t0 + w),
                M.pin_cap(t, i, -self.vdd, t0 + w, t[-1]))

    def dc_transfer(self, pin, side, step=2e-3):
        """DC transfer output vs `pin` (others at `side`); returns measure.dc_transfer dict."""
        src = f"v{pin.lower()}"
        lv = self.levels(dict(side, **{pin: 0}))
        # a DC sweep needs a DC value on the swept source; PWL(0 v) is its DC value
        r = self.s.run_dc(src, 0.0, self.vdd, step, [self.output.lower()], sources=lv,
                          vector=f"dc {pin}")
        vout = r[self.output.lower()]
        return M.dc_transfer(r["sweep"], vout if vout[0] > vout[-1] else self.vdd - vout)


def arcs(inputs, func):
    """Liberty-style arcs [(pin, sense, side)] of a combinational function func(dict)->bool:
    one per (pin, unateness), side inputs at the first code that sensitizes it."""
    out, seen = [], set()
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        for vals in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, vals))
            f0, f1 = func(dict(side, **{pin: 0})), func(dict(side, **{pin: 1}))
            if f0 == f1:
                continue
            sense = "positive_unate" if f1 else "negative_unate"
            if (pin, sense) not in seen:
                seen.add((pin, sense))
                out.append((pin, sense, side))
    return out


# ---- full tables in parallel processes (one Session per worker) -----------------------------
_benches = {}


def _row(args):
    netlist, cell, output, corner, pin, side, slew, loads = args
    key = (netlist, cell, corner)
    if key not in _benches:
        _benches[key] = CellBench(netlist, cell, output, corner)
    b = _benches[key]
    return [b.timing_point(pin, side, slew, c) for c in loads]


def tables(netlist, cell, output, func, slews, loads, corner="tt", jobs=1):
    """7x7 (len(slews) x len(loads)) tables for every arc; one task per (arc, slew row).

    Returns {(pin, sense): {cell_rise: array, ...}} in seconds.
    """
    inputs = [p for p in subckt_ports(netlist, cell)[1] if p not in SUPPLY and p != output]
    arc_list = arcs(inputs, func)
    tasks = [(netlist, cell, output, corner, pin, side, s, list(loads))
             for pin, _, side in arc_list for s in slews]
    if jobs > 1:
        with cf.ProcessPoolExecutor(jobs, mp_context=mp.get_context("spawn")) as ex:
            rows = list(ex.map(_row, tasks))
    else:
        rows = [_row(t) for t in tasks]
    out, k = {}, 0
    for pin, sense, _ in arc_list:
        tab = {}
        for i in range(len(slews)):
            for j, pt in enumerate(rows[k + i]):
                for name, v in pt.items():
                    tab.setdefault(name, np.zeros((len(slews), len(loads))))[i, j] = v
        out[(pin, sense)] = tab
        k += len(slews)
    return out
