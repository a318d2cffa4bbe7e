"""Dual-rail vector runs on one cell: every valid input code, every ordered pair of codes
with a precharge between them, in one transient per cell and corner.

Cycle k (period T): precharge (CLK low) for T/2, evaluate (CLK high) for T/2. The input rails
of code k rise `setup` before CLK rises and fall `hold` after CLK falls, so each evaluate sees
valid, monotonic inputs and every precharge sees all inputs low, as in a domino pipeline.
The sequence of codes is a de Bruijn cycle: each ordered pair (previous, current) occurs once.
"""
import itertools

import numpy as np

from . import measure as M
from .cell import subckt_ports
from .spice import Session

SUPPLY = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


def pair_sequence(n):
    """Indices 0..n-1 in an order where every ordered pair (i, j) appears once as neighbours
    (de Bruijn sequence B(n, 2), plus its first element again): n*n + 1 entries."""
    a = [0] * (2 * n)
    seq = []

    def db(t, p):
        if t > 2:
            if 2 % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, n):
                a[t] = j
                db(t + 1, t)

    db(1, 1)
    return seq + seq[:1]


class DualRailRun:
    """One cell, one corner: all codes in pair order, results per cycle."""

    def __init__(self, netlist, cell, inputs, outputs, func, corner="tt", vdd=1.8, temp=25.0,
                 load=5e-15, period=4e-9, edge=50e-12, setup=200e-12, hold=100e-12):
        name, ports = subckt_ports(netlist, cell)
        self.cell, self.inputs, self.outputs, self.func = cell, inputs, outputs, func
        self.vdd, self.period, self.edge, self.setup, self.hold = vdd, period, edge, setup, hold
        self.rails_in = [f"{b}_{r}" for b in inputs for r in "TF"]
        rails_out = [f"{b}_{r}" for b in outputs for r in "TF"]
        missing = set(self.rails_in + rails_out + ["CLK"]) - set(ports)
        if missing:
            raise ValueError(f"{cell}: ports {sorted(missing)} missing from {netlist}")
        nodes = " ".join(SUPPLY.get(p, p.lower()) for p in ports)
        self.ckt = [f".include {netlist}", f"xdut {nodes} {name}", f"vdd vpwr 0 {vdd}"]
        self.ckt += [f"c{p.lower()} {p.lower()} 0 {load}" for p in rails_out]  # equal load per rail
        self.corner, self.temp = corner, temp
        # Short runs (noise) alter the PWL sources of this session; a whole code sequence is
        # too long for one `alter` line and gets a circuit of its own (run()).
        src = [f"v{p.lower()} {p.lower()} 0 PWL(0 0)" for p in self.rails_in + ["CLK"]]
        self.session = Session(corner, "\n".join(self.ckt + src), cell=cell, temp=temp)
        self.codes = list(itertools.product((0, 1), repeat=len(inputs)))

    def outputs_of(self, code):
        want = self.func(*code)
        return want if isinstance(want, tuple) else (want,)

    def waves(self, seq):
        """PWL points for CLK and every input rail over the code sequence `seq`."""
        T, e, vdd = self.period, self.edge, self.vdd
        clk, rails = [(0.0, 0.0)], {p: [(0.0, 0.0)] for p in self.rails_in}
        for k, ci in enumerate(seq):
            t_ev = k * T + T / 2  # CLK rises
            clk += [(t_ev, 0.0), (t_ev + e, vdd), (t_ev + T / 2, vdd), (t_ev + T / 2 + e, 0.0)]
            for b, bit in zip(self.inputs, self.codes[ci]):
                p = f"{b}_{'T' if bit else 'F'}"  # the rail that carries this bit
                t_up, t_dn = t_ev - self.setup, t_ev + T / 2 + e + self.hold
                rails[p] += [(t_up, 0.0), (t_up + e, vdd), (t_dn, vdd), (t_dn + e, 0.0)]
        return {"vclk": clk, **{f"v{p.lower()}": w for p, w in rails.items()}}

    def run(self, seq=None):
        """Simulate; returns one dict per cycle with rail checks, delays and supply charge."""
        seq = seq if seq is not None else pair_sequence(len(self.codes))
        T, vdd = self.period, self.vdd
        out_rails = [f"{b}_{r}" for b in self.outputs for r in "TF"]
        src = []
        for name, pts in self.waves(seq).items():  # PWL written into the netlist, 4 points a line
            lines = [" ".join(f"{t:.6g} {v:.6g}" for t, v in pts[i:i + 4]) for i in range(0, len(pts), 4)]
            src += [f"{name} {name[1:]} 0 PWL("] + [f"+ {l}" for l in lines] + ["+ )"]
        run = Session(self.corner, "\n".join(self.ckt + src), cell=self.cell, temp=self.temp)
        try:
            w = run.run_tran(len(seq) * T + T / 2, self.edge / 10, ["clk", "i(vdd)"] +
                             [p.lower() for p in out_rails], vector=f"{len(seq)} codes", tmax=self.edge / 5)
        finally:
            run.close()
        t = w["time"]
        at = lambda node, x: float(np.interp(x, t, w[node.lower()]))
        cycles = []
        for k, ci in enumerate(seq):
            t_ev = k * T + T / 2
            c = {"k": k, "code": self.codes[ci], "prev": self.codes[seq[k - 1]] if k else None,
                 "ok": True, "why": []}
            for b, bit in zip(self.outputs, self.outputs_of(self.codes[ci])):
                fire, quiet = f"{b}_{'T' if bit else 'F'}", f"{b}_{'F' if bit else 'T'}"
                t_end = t_ev + T / 2 - 50e-12                     # end of evaluate
                t_pre = t_ev + T - self.setup - 50e-12            # end of the next precharge
                v_f, v_q = at(fire, t_end), at(quiet, t_end)
                if not (v_f > 0.9 * vdd and v_q < 0.1 * vdd):
                    c["ok"] = False
                    c["why"].append(f"evaluate {fire}={v_f:.2f} {quiet}={v_q:.2f}")
                v_pre = max(at(fire, t_pre), at(quiet, t_pre))
                if not v_pre < 0.1 * vdd:  # the run ends T/2 after the last evaluate
                    c["ok"] = False
                    c["why"].append(f"precharge max rail {v_pre:.2f}")
                c[f"{b}_rail"] = fire
                try:
                    c[f"{b}_rise"] = M.delay50(t, w["clk"], w[fire.lower()], vdd, "rise", "rise", after=t_ev - 1e-12)
                    c[f"{b}_fall"] = M.delay50(t, w["clk"], w[fire.lower()], vdd, "fall", "fall", after=t_end)
                except M.MeasureError as err:
                    c["ok"] = False
                    c["why"].append(str(err))
            # Supply charge drawn by code k: its evaluate plus the precharge that follows it; the
            # last code too (its precharge is simulated), or its pair (seq[-2], seq[-1]) of the
            # de Bruijn order would be the one ordered pair never measured.
            t0 = t_ev - self.setup - 50e-12
            c["charge"] = M.charge(t, w["i(vdd)"], t0, t0 + T)
            cycles.append(c)
        return cycles


def skew(cycles, output):
    """Mean rise delay of the t rail minus that of the f rail over the cycles (s)."""
    r = {s: [c[f"{output}_rise"] for c in cycles
             if c.get(f"{output}_rail") == f"{output}_{s}" and f"{output}_rise" in c] for s in "TF"}
    return float(np.mean(r["T"]) - np.mean(r["F"]))


def static_charges(netlist, cell, inputs, output, corner="tt", vdd=1.8, temp=25.0, load=5e-15,
                   period=4e-9, edge=50e-12):
    """A single-rail static cell measured like the dual-rail ones: the same code sequence
    (every ordered pair of input codes), inputs change once per cycle, supply charge per cycle.
    Returns [(previous code, code, charge)]."""
    name, ports = subckt_ports(netlist, cell)
    nodes = " ".join(SUPPLY.get(p, p.lower()) for p in ports)
    ckt = [f".include {netlist}", f"xdut {nodes} {name}", f"vdd vpwr 0 {vdd}",
           f"c{output.lower()} {output.lower()} 0 {load}"]
    ckt += [f"v{p.lower()} {p.lower()} 0 PWL(0 0)" for p in inputs]
    s = Session(corner, "\n".join(ckt), cell=cell, temp=temp)
    codes = list(itertools.product((0, 1), repeat=len(inputs)))
    seq = pair_sequence(len(codes))
    src = {f"v{p.lower()}": [(0.0, vdd * codes[seq[0]][i])] for i, p in enumerate(inputs)}
    for k in range(1, len(seq)):
        for i, p in enumerate(inputs):
            v0, v1 = vdd * codes[seq[k - 1]][i], vdd * codes[seq[k]][i]
            src[f"v{p.lower()}"] += [(k * period, v0), (k * period + edge, v1)]
    w = s.run_tran(len(seq) * period, edge / 10, ["i(vdd)"], sources=src, vector="pairs", tmax=edge / 5)
    return [(codes[seq[k - 1]], codes[seq[k]],
             M.charge(w["time"], w["i(vdd)"], k * period - 50e-12, (k + 1) * period - 50e-12))
            for k in range(1, len(seq))]  # every ordered pair, the last one too
