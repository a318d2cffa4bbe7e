"""Skedl dual-rail family: cell definitions, netlist variants and a cycle bench on Session.

A cell is its hand-written CDL (cdl/<cell>.cdl). For simulation the CDL is copied to
build/char/skedl/ with junctions estimated by the kit rule (char.kit.add_junctions, the same
rule used for the kit cells we compare against) and, for sweeps, with the keeper length or the
output-inverter widths substituted. A DRBench drives one cell at one corner with one ngspice
Session: VPWR and VPB on one source `vdd`, VGND/VNB on ground, one PWL source per input pin and
for CLK, an equal capacitor on every output.

Cycle convention (domino cells): each cycle is precharge (CLK low, inputs low) then evaluate
(CLK high; the input rails of the code rise T_IN after CLK starts rising and fall T_FALL after CLK
starts falling). The charge of a cycle is taken from CLK rise to the next CLK rise: the evaluate
of its code plus the precharge that follows.
"""
import itertools
import os
import re

import numpy as np

from . import kit
from . import measure as M
from .spice import ROOT, Session

CDL_DIR = os.path.join(ROOT, "cdl")
BUILD = os.path.join(ROOT, "build", "char", "skedl")
SUPPLY = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
CORNER_COND = {"tt": ("tt", 25.0, 1.80), "ss": ("ss", 100.0, 1.60), "ff": ("ff", -40.0, 1.95)}
LOAD = 5e-15       # F on every output
RAMP = 50e-12      # s, full ramp of CLK and inputs
T_IN = 100e-12     # s, inputs rise this long after CLK starts rising
T_FALL = 50e-12    # s, inputs fall this long after CLK starts falling


def _maj(a, b, c):
    return (a and b) or (b and c) or (c and a)


# name: inputs (kit base names, kit order), outputs {name: function of {input: 0/1}}, kind.
CELLS = {
    "and2": dict(ins=["A", "B"], outs={"X": lambda v: v["A"] and v["B"]}),
    "or2": dict(ins=["A", "B"], outs={"X": lambda v: v["A"] or v["B"]}),
    "a21o": dict(ins=["A1", "A2", "B1"], outs={"X": lambda v: (v["A1"] and v["A2"]) or v["B1"]}),
    "o21a": dict(ins=["A1", "A2", "B1"], outs={"X": lambda v: (v["A1"] or v["A2"]) and v["B1"]}),
    "xor2": dict(ins=["A", "B"], outs={"X": lambda v: v["A"] != v["B"]}),
    "mux2": dict(ins=["A0", "A1", "S"], outs={"X": lambda v: v["A1"] if v["S"] else v["A0"]}),
    "maj3": dict(ins=["A", "B", "C"], outs={"X": lambda v: _maj(v["A"], v["B"], v["C"])}),
    "xor3": dict(ins=["A", "B", "C"], outs={"X": lambda v: (v["A"] + v["B"] + v["C"]) % 2 == 1}),
    "s2dr": dict(ins=["A"], outs={"X": lambda v: v["A"]}, kind="s2dr"),
    "latch": dict(ins=["D"], outs={"Q": lambda v: v["D"]}, kind="latch"),
    "cnor": dict(ins=["A"], outs={"Y": None}, kind="cnor"),
    "clkbuf": dict(ins=["A"], outs={"X": None}, kind="clkbuf"),
}
DOMINO = [c for c, d in CELLS.items() if d.get("kind", "domino") == "domino"]
DYNAMIC = DOMINO + ["s2dr", "latch"]  # cells with dynamic nodes and keepers


def kind(cell):
    return CELLS[base(cell)].get("kind", "domino")


def base(cell):
    """'skedl_dr__and2_1' or 'and2_1' or 'and2' or 'wddl_and2' -> 'and2'."""
    c = cell.replace("skedl_dr__", "").replace("wddl_", "")
    return re.sub(r"_\d$", "", c)


def full(cell, drive=1):
    return f"skedl_dr__{base(cell)}_{drive}"


def cdl_path(cell):
    if cell.startswith("wddl_"):  # WDDL references built from kit cells (char/family.py)
        return os.path.join(BUILD, f"{cell}.cdl")
    return os.path.join(CDL_DIR, f"{cell}.cdl")


def ports(cell):
    for line in open(cdl_path(cell)):
        f = line.split()
        if f and f[0].lower() == ".subckt":
            return f[2:]
    raise KeyError(cell)


def devices(cell):
    """[(name, d, g, s, b, model, w, l)] of the CDL."""
    out = []
    for line in open(cdl_path(cell)):
        f = line.split()
        if f and f[0][:1] == "X":
            w = float(re.search(r"\bw=(\S+)", line).group(1))
            l_ = float(re.search(r"\bl=(\S+)", line).group(1))
            out.append((f[0], f[1], f[2], f[3], f[4], f[5], w, l_))
    return out


def output_rails(cell):
    """Output pins of the cell in port order (X_T, X_F, ... or Y / X)."""
    outs = CELLS[base(cell)]["outs"]
    return [p for p in ports(cell) if re.sub(r"_[TF]$", "", p) in outs and p not in ("A",)]


def input_pins(cell):
    return [p for p in ports(cell) if p not in SUPPLY and p not in output_rails(cell)]


def dynamic_nodes(cell):
    """{output rail: dynamic node} from the keeper devices (hvt pfet: drain = node, gate = out)."""
    return {g: d for n, d, g, s, b, m, w, l_ in devices(cell)
            if m.endswith("_hvt") and not d.startswith("KS_")}


def inverter_devices(cell):
    """Names of output-inverter devices: drain on an output rail, gate on its dynamic node."""
    dyn = dynamic_nodes(cell)
    return [n for n, d, g, s, b, m, w, l_ in devices(cell)
            if d in dyn and g == dyn[d] and not m.endswith("_hvt")]


def total_width(cell):
    return sum(w for *_, w, l_ in devices(cell))


def netlist(cell, keeper_l=None, inv=None, junctions=True, tag=None, keeper=True, stack_l=None,
            stack_n=None, fb_l=None, pd2=False, no_fight=False):
    """Write the simulation copy of cdl/<cell>.cdl and return its path.

    keeper_l: replace l= of every pfet_01v8_hvt keeper (um). stack_l: replace every single
    keeper by a stacked keeper (the gate-from-output hvt device at W 0.42 L 0.15 next to the node,
    an always-on hvt device, gate VGND, W 0.42 L stack_l, next to VPWR). keeper=False removes the
    keepers. no_fight: every keeper device on a dynamic node gets its drain on a node of its
    own instead (its gate still loads the output, nothing fights the pull-down): separates the
    keeper's load from its contention. inv: (wn, wp) for the output inverter devices (every
    finger). Everything else is the CDL as written.
    """
    text = open(cdl_path(cell)).read()
    invs = set(inverter_devices(cell)) if inv else set()
    invs_all = set(inverter_devices(cell))
    lines = []
    sweep = keeper_l is not None or stack_n is not None or stack_l is not None or \
        fb_l is not None or not keeper
    for line in text.splitlines():
        f = line.split()
        if sweep and f and f[0][:1] == "X" and "_hvt" in line:
            # a keeper sweep starts from one keeper device per node (node, gate, VPWR)
            if f[1].startswith("KS_"):
                continue
            line = f"{f[0]} {f[1]} {f[2]} VPWR {' '.join(f[4:])}"
            f = line.split()
        if f and f[0][:1] == "X":
            if pd2 and "nfet" in line and f[0] not in invs_all:
                line = line + "\n" + re.sub(r"^(X\S+)", r"\1D", line)
            if not keeper and "_hvt" in line:
                line = "* (keeper removed) " + line
            elif fb_l is not None and "_hvt" in line and f[3] == "VPWR":
                kf = f"KF_{f[1]}"
                line = (f"{f[0]} {f[1]} {kf} VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l={fb_l:g}\n"
                        f"{f[0]}N {kf} {f[1]} VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                        f"{f[0]}P {kf} {f[1]} VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15")
            elif stack_n is not None and "_hvt" in line and f[3] == "VPWR":
                nets = [f[1]] + [f"KS{k}_{f[1]}" for k in range(1, stack_n)] + ["VPWR"]
                line = "\n".join(f"{f[0]}{'' if k == 0 else k} {nets[k]} {f[2]} {nets[k + 1]} VPB "
                                  f"sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15" for k in range(stack_n))
            elif stack_l is not None and "_hvt" in line and f[3] == "VPWR":
                mid = f"KS_{f[1]}"
                line = (f"{f[0]} {f[1]} {f[2]} {mid} VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
                        f"{f[0]}S {mid} VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l={stack_l:g}")
            elif keeper_l is not None and "_hvt" in line:
                line = re.sub(r"\bl=\S+", f"l={keeper_l:g}", line)
            if no_fight:
                line = "\n".join(re.sub(r"^(X\S*)\s+(D\S*_[TF]|Y_[TF])\s(.*_hvt)", r"\1 NF_\2 \3", x)
                                 for x in line.split("\n"))
            if f[0] in invs:
                w = inv[0] if "nfet" in line else inv[1]
                line = re.sub(r"\bw=\S+", f"w={w:g}", line)
        lines.append(line)
    text = "\n".join(lines)
    if junctions and not cell.startswith("wddl_"):
        body = re.search(r"^\.subckt.*?^\.ends", text, re.M | re.S | re.I).group(0)
        text = text.replace(body, kit.add_junctions(body))
    os.makedirs(BUILD, exist_ok=True)
    tag = tag or "_".join(x for x in (
        f"kl{keeper_l:g}" if keeper_l is not None else "", f"ks{stack_l:g}" if stack_l is not None else "",
        f"kn{stack_n}" if stack_n is not None else "", "pd2" if pd2 else "", f"kf{fb_l:g}" if fb_l is not None else "", f"wn{inv[0]:g}wp{inv[1]:g}" if inv else "",
        "" if junctions else "nojunc", "" if keeper else "nokeeper", "nofight" if no_fight else "") if x) or "cdl"
    path = os.path.join(BUILD, f"{cell}.{tag}.spice")
    return kit.write_netlist(path, f"* generated from cdl/{cell}.cdl ({tag}); junctions: "
                             f"{kit.JUNCTION_RULE if junctions else 'none'}", text)


def pwl_steps(v0, switches, ramp=RAMP):
    """PWL points from an initial level and [(t, level), ...] (each switch a full ramp)."""
    pts, cur = [(0.0, v0)], v0
    for t, v in sorted(switches):
        if v == cur:
            continue
        if t <= pts[-1][0]:
            raise ValueError(f"switch at {t} overlaps the previous ramp")
        pts += [(t, cur), (t + ramp, v)]
        cur = v
    return pts


class DRBench:
    """One Skedl cell (a netlist variant) at one corner in one ngspice Session."""

    def __init__(self, cell, corner="tt", load=LOAD, netlist_path=None, **variant):
        self.cell = cell
        model, self.temp, self.vdd = CORNER_COND[corner]
        self.corner = corner
        self.pins = input_pins(cell)
        self.outs = output_rails(cell)
        path = netlist_path or netlist(cell, **variant)
        nodes = " ".join(SUPPLY.get(p, p.lower()) for p in ports(cell))
        ckt = [f".include {path}", f"xdut {nodes} {cell}", f"vdd vpwr 0 {self.vdd}"]
        ckt += [f"c{o.lower()} {o.lower()} 0 {load}" for o in self.outs]
        ckt += [f"v{p.lower()} {p.lower()} 0 PWL(0 0)" for p in self.pins]
        self.s = Session(model, "\n".join(ckt), cell=cell, temp=self.temp)

    def run(self, sources, tstop, nodes, tmax=10e-12, vector="tran"):
        """sources: {pin: [(t, v)...]}; nodes: pin/node names (dut-internal as xdut.name)."""
        src = {f"v{p.lower()}": pts for p, pts in sources.items()}
        want = [n.lower() for n in nodes] + ["i(vdd)"] + (["i(vclk)"] if "CLK" in self.pins else [])
        return self.s.run_tran(tstop, tmax, want, sources=src, vector=vector, tmax=tmax)

    def close(self):
        self.s.close()


# ---- dual-rail stimulus ----------------------------------------------------------------------

def codes(cell):
    """Every valid input code of the cell as {base input: 0/1}."""
    ins = CELLS[base(cell)]["ins"]
    return [dict(zip(ins, v)) for v in itertools.product((0, 1), repeat=len(ins))]


def pair_sequence(n):
    """Indices 0..n-1 in an order where every ordered pair (p, c), p == c included, follows
    once: an Euler circuit of the complete digraph with loops (n*n + 1 entries)."""
    out_edges = {i: list(range(n)) for i in range(n)}
    stack, seq = [0], []
    while stack:
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            seq.append(stack.pop())
    return seq[::-1]


def rail_levels(code, vdd):
    """{pin_T: v, pin_F: v} for a dual-rail code."""
    out = {}
    for k, v in code.items():
        out[f"{k}_T"], out[f"{k}_F"] = vdd * bool(v), vdd * (not v)
    return out


def domino_cycles(bench, seq, t_pre=1e-9, t_eval=1e-9, t_in=T_IN):
    """Sources and cycle windows for a list of codes (dicts), one precharge+evaluate each.

    Returns (sources, windows, tstop); windows[k] = dict(t_clk_rise, t_in, t_clk_fall, t_end).
    """
    vdd, T = bench.vdd, t_pre + t_eval
    clk, ins, wins = [], {p: [] for p in bench.pins if p != "CLK"}, []
    for k, code in enumerate(seq):
        t0 = k * T
        tr, tf = t0 + t_pre, t0 + T
        clk += [(tr, vdd), (tf, 0.0)]
        lv = rail_levels(code, vdd)
        for p in ins:
            if lv[p]:
                ins[p] += [(tr + t_in, lv[p]), (tf + T_FALL, 0.0)]
        wins.append(dict(t_clk_rise=tr, t_in=tr + t_in, t_clk_fall=tf, t_end=tf + t_pre,
                         code=code))
    src = {"CLK": pwl_steps(0.0, clk)} if "CLK" in bench.pins else {}
    src.update({p: pwl_steps(0.0, sw) for p, sw in ins.items()})
    return src, wins, len(seq) * T + t_pre


def s2dr_cycles(bench, seq, t_pre=1e-9, t_eval=1e-9):
    """Converter: A set in the middle of precharge and held through evaluate."""
    vdd, T = bench.vdd, t_pre + t_eval
    clk, a, wins = [], [], []
    for k, code in enumerate(seq):
        t0 = k * T
        tr, tf = t0 + t_pre, t0 + T
        clk += [(tr, vdd), (tf, 0.0)]
        a.append((t0 + 0.3 * t_pre, vdd * code["A"]))
        wins.append(dict(t_clk_rise=tr, t_in=tr, t_clk_fall=tf, t_end=tf + t_pre, code=code))
    return {"CLK": pwl_steps(0.0, clk), "A": pwl_steps(0.0, a)}, wins, len(seq) * T + t_pre


def latch_cycles(bench, seq, modes, t_pre=1e-9, t_eval=1e-9):
    """Latch: per cycle a mode.
    early: the D rail rises in the latch's precharge and falls 300 ps into evaluate;
    late: it rises T_IN into evaluate (time borrow) and falls 300 ps later;
    reeval: late, then after it fell the *other* rail rises and stays until CLK falls
    (an input stage re-evaluating before the latch closes) -- Q must not change.
    """
    vdd, T = bench.vdd, t_pre + t_eval
    clk, ins, wins = [], {"D_T": [], "D_F": []}, []
    for k, (code, mode) in enumerate(zip(seq, modes)):
        t0 = k * T
        tr, tf = t0 + t_pre, t0 + T
        clk += [(tr, vdd), (tf, 0.0)]
        on, off = ("D_T", "D_F") if code["D"] else ("D_F", "D_T")
        t_up = t0 + 0.4 * t_pre if mode == "early" else tr + T_IN
        ins[on] += [(t_up, vdd), (tr + T_IN + 300e-12, 0.0)]
        if mode == "reeval":
            ins[off] += [(tr + T_IN + 500e-12, vdd), (tf + T_FALL, 0.0)]
        wins.append(dict(t_clk_rise=tr, t_in=max(t_up, tr), t_clk_fall=tf, t_end=tf + t_pre,
                         code=code, mode=mode))
    src = {"CLK": pwl_steps(0.0, clk)}
    src.update({p: pwl_steps(0.0, sw) for p, sw in ins.items()})
    return src, wins, len(seq) * T + t_pre


def cycles(bench, seq, **kw):
    k = kind(bench.cell)
    if k == "s2dr":
        return s2dr_cycles(bench, seq, **kw)
    if k == "latch":
        modes = kw.pop("modes", ["late"] * len(seq))
        return latch_cycles(bench, seq, modes, **kw)
    return domino_cycles(bench, seq, **kw)


def expected(cell, code):
    """{output rail: 0/1} in evaluate for a code."""
    out = {}
    for o, f in CELLS[base(cell)]["outs"].items():
        v = bool(f(code))
        out[f"{o}_T"], out[f"{o}_F"] = int(v), int(not v)
    return out


def at(t, v, when):
    return float(np.interp(when, t, v))


def cycle_checks(cell, r, wins, vdd, lo=0.1, hi=0.9):
    """Functional checks of every cycle; returns a list of failure strings (empty = pass).

    Evaluate: the expected rail of every output pair ends above hi*VDD, the other rail never
    exceeds lo*VDD during the whole cycle. Precharge: both rails below lo*VDD at its end.
    """
    t, bad = r["time"], []
    for k, w in enumerate(wins):
        exp = expected(cell, w["code"])
        m = (t >= w["t_clk_rise"]) & (t <= w["t_end"])
        for rail, e in exp.items():
            v = r[rail.lower()]
            end_eval = at(t, v, w["t_clk_fall"])
            end_pre = at(t, v, w["t_end"] - 1e-12)
            if e and end_eval < hi * vdd:
                bad.append(f"cycle {k} {w['code']}: {rail} {end_eval:.3f} V at end of evaluate")
            if not e and v[m].max() > lo * vdd:
                bad.append(f"cycle {k} {w['code']}: {rail} (should stay low) reached "
                           f"{v[m].max():.3f} V")
            if end_pre > lo * vdd:
                bad.append(f"cycle {k} {w['code']}: {rail} {end_pre:.3f} V at end of precharge")
    return bad


def eval_delays(cell, r, wins, vdd):
    """[(code, rail, delay)] input (or CLK for the converter) 50 % -> rising output rail 50 %."""
    t, out = r["time"], []
    for w in wins:
        for rail, e in expected(cell, w["code"]).items():
            if not e:
                continue
            v = r[rail.lower()]
            t50 = M.crossing(t, v, 0.5 * vdd, "rise", w["t_clk_rise"])
            t_ref = w["t_in"] + RAMP / 2
            out.append((w["code"], rail, t50 - t_ref))
    return out


def precharge_delays(cell, r, wins, vdd):
    """[(code, rail, delay)] CLK fall 50 % -> falling output rail 50 %."""
    t, out = r["time"], []
    for w in wins:
        for rail, e in expected(cell, w["code"]).items():
            if e:
                v = r[rail.lower()]
                out.append((w["code"], rail, M.crossing(t, v, 0.5 * vdd, "fall", w["t_clk_fall"])
                            - (w["t_clk_fall"] + RAMP / 2)))
    return out


def cycle_charges(r, wins, source="i(vdd)"):
    """Charge from VPWR+VPB (or another source) per cycle window [CLK rise, next CLK rise) (C)."""
    t = r["time"]
    if source not in r:
        return [0.0] * len(wins)
    # The CLK source: the charge it delivers while CLK rises and is high (a driver pays that
    # from VPWR; on the falling edge it only sinks charge to ground).
    end = "t_clk_fall" if source == "i(vclk)" else "t_end"
    return [M.charge(t, r[source], w["t_clk_rise"], w[end]) for w in wins]


def run_chunks(bench, seq, chunk=10, t_pre=1e-9, t_eval=1e-9, **kw):
    """Run a code sequence as transients of at most `chunk` measured cycles each (ngspice's
    command line limits the PWL length). Every chunk starts from the DC operating point in
    precharge and repeats the previous code first as a lead-in cycle, so every measured cycle
    has its true predecessor. Yields (result, windows, first measured window index)."""
    modes = kw.pop("modes", None)
    k = 0
    while k < len(seq):
        lead = [seq[k - 1]] if k else [seq[0]]
        part = lead + seq[k:k + chunk]
        extra = {}
        if modes is not None:
            extra["modes"] = [modes[k - 1] if k else modes[0]] + modes[k:k + chunk]
        src, wins, tstop = cycles(bench, part, t_pre=t_pre, t_eval=t_eval, **extra, **kw)
        nodes = bench.outs + bench.pins
        r = bench.run(src, tstop + 50e-12, nodes, vector=f"cycles {k}..{k + len(part) - 2}")
        yield r, wins, 1
        k += chunk


def all_pairs(cell):
    """Codes in an order that holds every ordered pair (predecessor, code) once."""
    cs = codes(cell)
    return [cs[i] for i in pair_sequence(len(cs))]


def cycle_records(bench, seq, **kw):
    """Per measured cycle: dict(prev, code, charge, delays {rail: s}, fails [str])."""
    out, prev = [], None
    for r, wins, first in run_chunks(bench, seq, **kw):
        q = cycle_charges(r, wins)
        qc = cycle_charges(r, wins, "i(vclk)")
        fails = cycle_checks(bench.cell, r, wins, bench.vdd) if kind(bench.cell) != "cnor" else []
        for j in range(first, len(wins)):
            w = wins[j]
            sub = [f for f in fails if f.startswith(f"cycle {j} ")]
            rec = dict(prev=wins[j - 1]["code"], code=w["code"], charge=q[j], clk_charge=qc[j],
                       fails=sub,
                       mode=w.get("mode"))
            if not sub:
                rec["delays"] = {rail: d for _, rail, d in eval_delays(bench.cell, r, [w], bench.vdd)}
                rec["pre_delays"] = {rail: d for _, rail, d in
                                     precharge_delays(bench.cell, r, [w], bench.vdd)}
            out.append(rec)
    return out


def static_checks(cell, r, wins, vdd, lo=0.1, hi=0.9):
    """Completion NOR: Y high at the end of every null phase, low at the end of every valid
    code. Clock driver: X follows A (the cycle's CLK waveform is applied to A)."""
    t, bad = r["time"], []
    for k, w in enumerate(wins):
        if kind(cell) == "cnor":
            y = r["y"]
            if at(t, y, w["t_clk_fall"]) > lo * vdd:
                bad.append(f"cycle {k} {w['code']}: Y {at(t, y, w['t_clk_fall']):.3f} V after a valid code")
            if at(t, y, w["t_end"] - 1e-12) < hi * vdd:
                bad.append(f"cycle {k}: Y {at(t, y, w['t_end'] - 1e-12):.3f} V at the end of null")
        else:
            x = r["x"]
            if at(t, x, w["t_clk_fall"]) < hi * vdd or at(t, x, w["t_end"] - 1e-12) > lo * vdd:
                bad.append(f"cycle {k}: X does not follow A")
    return bad


def functional(cell, corner="tt"):
    """Every check of the functional test for one cell in one Session; returns failures."""
    b = DRBench(cell, corner)
    try:
        k = kind(cell)
        if k in ("cnor", "clkbuf"):
            seq = [{"A": 1}, {"A": 0}, {"A": 1}, {"A": 1}, {"A": 0}, {"A": 0}]
            if k == "cnor":
                src, wins, tstop = domino_cycles(b, seq)
            else:  # A is a clock: high in the "evaluate" half of each cycle
                T, vdd = 2e-9, b.vdd
                wins = [dict(t_clk_fall=(j + 1) * T, t_end=(j + 1.5) * T) for j in range(len(seq))]
                src = {"A": pwl_steps(0.0, [(j * T + 1e-9, vdd) for j in range(len(seq))] +
                                      [((j + 1) * T, 0.0) for j in range(len(seq))])}
                tstop = (len(seq) + 0.5) * T
            r = b.run(src, tstop + 50e-12, b.outs + b.pins, vector="static sequence")
            return static_checks(cell, r, wins, b.vdd)
        seq = all_pairs(cell)
        kw = {}
        if k == "latch":
            seq = seq * 3
            kw["modes"] = ["early"] * (len(seq) // 3) + ["late"] * (len(seq) // 3) + \
                          ["reeval"] * (len(seq) // 3)
        recs = cycle_records(b, seq, **kw)
        return [f for r in recs for f in r["fails"]]
    finally:
        b.close()
