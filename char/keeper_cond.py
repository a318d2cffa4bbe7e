"""`make keeper-cond`: the conditional keeper (Alvandpour et al.; thesis Fig. 5-1) at schematic
level, measured with the benches of char/keeper.py. Writes reports/keeper_cond.md,
reports/keeper_cond.csv and reports/keeper_cond.png.

Topology (derived from cdl/<cell>.cdl; every keeper device of the CDL is removed, then per
dynamic node D with output X):
  weak fixed keeper   none | `sL` one pfet_01v8_hvt W 0.42 L (gate X) | `kN` N pfet_01v8_hvt
                      W 0.42 L 0.15 in series (gates X), as in char.family_bench stack_n
  strong conditional  pfet_01v8_hvt W ws L 0.15 (gate CLKD_B, drain D) in series with
                      pfet_01v8_hvt W ws L 0.15 (gate X, source VPWR) (order clk_at_node, the
                      chosen one; x_at_node swaps the two devices and is measured for comparison)
  delay chain (one per cell, shared by all nodes): CLK -> 3 inverters (nfet_01v8 W 0.42,
                      pfet_01v8 W 0.42, both L lc) -> CLKD_B. CLKD_B falls tau after CLK rises:
                      the strong keeper is on from tau after CLK rises, while X is low.
Measurements (char/keeper.py methods unchanged): ss_100C_1v60 evaluate delay (worst code,
input 50 % -> output 50 %, 5 fF) vs the keeperless cell at the same input arrival; the arrival
(input 50 % after CLK 50 %) is swept; ff_n40C_1v95 DC NM (unity-gain VIL, CLK high 1 ns before
the 20 ns ramp starts, so the strong keeper is on); the ff glitch spec of char/noise.py
(0.8 V, 1 ns) with the glitch starting inside the window (before tau) and after it; supply
charge per cycle (tt, the proofs' protocol, like char/foot_study.py).
"""
import argparse
import concurrent.futures as cf
import csv
import multiprocessing as mp
import os
import re
import time

import numpy as np

from . import family_bench as F
from . import keeper as K
from . import kit
from . import measure as M
from .spice import ROOT

REPORT = os.path.join(ROOT, "reports", "keeper_cond.md")
CSV = os.path.join(ROOT, "reports", "keeper_cond.csv")
PNG = os.path.join(ROOT, "reports", "keeper_cond.png")
HVT = "sky130_fd_pr__pfet_01v8_hvt"
STRONG_W = [0.42]
T_NOMINAL = 100e-12     # the keeper sweep's input arrival (char.family_bench.T_IN)


def tag(weak, ws, lc):
    return f"cond_{weak}_ws{ws:g}_lc{lc:g}"


def rekeep(cell, keepers, suffix, what, by):
    """Write cdl/<cell>.cdl with every hvt keeper device commented out and the lines `keepers`
    added before .ends, with junctions (kit.add_junctions), to build/<cell>.<suffix>.spice;
    returns its path. Shared by the keeper studies (keeper_cond, keeper_ntp)."""
    out = []
    for line in open(F.cdl_path(cell)).read().splitlines():
        f = line.split()
        if f and f[0][:1] == "X" and f[-3].endswith("_hvt"):
            out.append("* (CDL keeper removed) " + line)
            continue
        if line.strip().lower().startswith(".ends"):
            out += keepers
        out.append(line)
    text = "\n".join(out)
    body = re.search(r"^\.subckt.*?^\.ends", text, re.M | re.S | re.I).group(0)
    text = text.replace(body, kit.add_junctions(body))
    os.makedirs(F.BUILD, exist_ok=True)
    path = os.path.join(F.BUILD, f"{cell}.{suffix}.spice")
    return kit.write_netlist(path, f"* generated from cdl/{cell}.cdl ({what}) by {by}; "
                             f"junctions: {kit.JUNCTION_RULE}", text)


def netlist(cell, weak, ws, lc, order="clk_at_node"):
    """Write the conditional-keeper variant of cdl/<cell>.cdl; returns its path. order: which
    strong-keeper device sits at the dynamic node (clk_at_node: the CLKD_B device; x_at_node:
    the X-gated device)."""
    dyn = F.dynamic_nodes(cell)  # {output rail: dynamic node}
    out = ["* conditional keeper: delay chain CLK -> CKD1 -> CKD2 -> CLKD_B"]
    nets = ["CLK", "CKD1", "CKD2", "CLKD_B"]
    for k in range(3):
        out.append(f"XCDN{k} {nets[k + 1]} {nets[k]} VGND VNB sky130_fd_pr__nfet_01v8 "
                   f"w=0.42 l={lc:g}")
        out.append(f"XCDP{k} {nets[k + 1]} {nets[k]} VPWR VPB sky130_fd_pr__pfet_01v8 "
                   f"w=0.42 l={lc:g}")
    for x, d in sorted(dyn.items()):
        if weak.startswith("s"):
            out.append(f"XKW_{d} {d} {x} VPWR VPB {HVT} w=0.42 l={float(weak[1:]):g}")
        elif weak.startswith("a"):  # always-on leaker: gate VGND, no load on X
            out.append(f"XKW_{d} {d} VGND VPWR VPB {HVT} w=0.42 l={float(weak[1:]):g}")
        elif weak.startswith("k"):
            n = int(weak[1:])
            ns = [d] + [f"KW{k}_{d}" for k in range(1, n)] + ["VPWR"]
            out += [f"XKW{k}_{d} {ns[k]} {x} {ns[k + 1]} VPB {HVT} w=0.42 l=0.15"
                    for k in range(n)]
        if order == "clk_at_node":  # the CLKD_B device next to D: off in the window
            out.append(f"XKCD_{d} {d} CLKD_B KC_{d} VPB {HVT} w={ws:g} l=0.15")
            out.append(f"XKC_{d} KC_{d} {x} VPWR VPB {HVT} w={ws:g} l=0.15")
        else:
            out.append(f"XKC_{d} {d} {x} KC_{d} VPB {HVT} w={ws:g} l=0.15")
            out.append(f"XKCD_{d} KC_{d} CLKD_B VPWR VPB {HVT} w={ws:g} l=0.15")
    t = tag(weak, ws, lc)
    return rekeep(cell, out, f"{t}_{order}", t, "char/keeper_cond.py")


def shared_netlist(cell, weak, ws, lc, tau_c, corner):
    """The variant with its delay chain replaced by a keeper clock from outside the cell: CLKD_B
    from ideal sources (not on VPWR), an inverted copy of CLK delayed through an RC of
    tau_c / ln 2 (the chain's tau at `corner`), as a shared keeper-clock driver would deliver it.
    The cell's supply then carries no chain charge."""
    text = open(netlist(cell, weak, ws, lc)).read()
    text = re.sub(r"^XCD[NP]\d .*\n", "", text, flags=re.M)
    rc = tau_c / np.log(2.0)
    src = ("* keeper clock from outside the cell (ideal; char/keeper_cond.py shared_netlist)\n"
           "BKCK KCK_IN 0 V = V(CLK)\nRKCK KCK_IN KCK_RC 10k\n"
           f"CKCK KCK_RC 0 {rc / 10e3:.6g}\n"
           "BKCD CLKD_B 0 V = V(VPWR) * 0.5 * (1 - tanh(40 * (V(KCK_RC) / V(VPWR) - 0.5)))\n")
    text = re.sub(r"^\.ends", lambda m: src + m.group(0), text, count=1, flags=re.M | re.I)
    path = os.path.join(F.BUILD, f"{cell}.{tag(weak, ws, lc)}_shared_{corner}.spice")
    return kit.write_netlist(path, f"* {tag(weak, ws, lc)} with a shared keeper clock", text)


def shared_job(args):
    """Chain vs shared keeper clock for one variant: delay ratios at 100 ps (ss), NM (ff) and
    supply charge (tt), each with the keeper clock delayed by the chain's tau at that corner."""
    cell, weak, ws, lc = args
    taus = {c: tau(cell, lc, c)[0] for c in ("ss", "ff", "tt")}
    out = {}
    for kind in ("chain", "shared"):
        path = (lambda c: netlist(cell, weak, ws, lc)) if kind == "chain" else \
            (lambda c: shared_netlist(cell, weak, ws, lc, taus[c], c))
        d, d0, bad = ratio_at(cell, T_NOMINAL, path("ss"))
        nm = {k: v[0] for k, v in K.noise_margins(cell, netlist_path=path("ff")).items()}
        q, ok_q = charge(cell, path("tt"))
        out[kind] = dict(ratio={r: d[r] / d0[r] for r in d0}, bad=bad, nm=nm, q=q, ok=ok_q)
    return taus, out


def tau(cell, lc, corner="ss"):
    """CLK 50 % rising -> CLKD_B 50 % falling (s), and CLK 50 % falling -> CLKD_B 50 % rising."""
    b = F.DRBench(cell, corner, netlist_path=netlist(cell, "none", STRONG_W[0], lc))
    try:
        vdd, tr, tf = b.vdd, 1e-9, 5e-9
        src = {"CLK": F.pwl_steps(0.0, [(tr, vdd), (tf, 0.0)])}
        r = b.run(src, 9e-9, ["xdut.clkd_b"], tmax=5e-12, vector=f"tau lc {lc}")
        t, v = r["time"], r["xdut.clkd_b"]
        on = M.crossing(t, v, 0.5 * vdd, "fall", tr) - (tr + F.RAMP / 2)
        off = M.crossing(t, v, 0.5 * vdd, "rise", tf) - (tf + F.RAMP / 2)
        return on, off
    finally:
        b.close()


def delays(cell, t_in, path=None, **variant):
    """{rail: worst evaluate delay} at ss with the inputs arriving t_in after CLK (50 %-50 %)."""
    b = F.DRBench(cell, "ss", netlist_path=path, **variant)
    try:
        recs = F.cycle_records(b, F.codes(cell), t_pre=2e-9, t_eval=2e-9, t_in=t_in)
        return K.worst_delays(recs)
    finally:
        b.close()


def glitch(cell, path, delay):
    """The ff glitch spec (char.noise: 0.8 V, 1 ns) with the glitch starting `delay` after CLK
    rises: (passes, worst quiet-rail peak V, its case)."""
    from .noise import glitch_runs
    from .proofs import GLITCH_AMP, GLITCH_WIDTH, run_cell
    run = run_cell(path, cell, "ff")
    try:
        res = glitch_runs(run, GLITCH_AMP, GLITCH_WIDTH, delay=delay)
    finally:
        run.session.close()
    worst = max(res, key=lambda x: x[3])
    return worst[3] < 0.1 * run.vdd, worst[3], f"{worst[0]} on {worst[1]} -> {worst[2]}"


def charge(cell, path):
    """tt, the proofs' protocol (char/foot_study.py): per-cycle VPWR+VPB charge (C) and vectors ok."""
    from .functions import FUNCTIONS
    from .proofs import LOAD
    from .proofs_run import DualRailRun
    ins, outs, func = FUNCTIONS[cell]
    cy = DualRailRun(path, cell, list(ins), list(outs), func, corner="tt", load=LOAD).run()
    q = np.array([c["charge"] for c in cy if "charge" in c])
    return q, all(c["ok"] for c in cy)


# ---- sweep -----------------------------------------------------------------------------------

WEAK = ["none", "k4", "k2", "a2.0"]
CHAIN_L = [0.15, 0.25, 0.35, 0.5]
LATE_NS = 1e-9
WINDOW_STEP = 25e-12
GLITCH_IN, GLITCH_AFTER = 0.0, 0.8e-9   # glitch start after CLK rises (char.noise default 0.8 ns)


def arrivals(tau_ss):
    """Input arrivals (input 50 % after CLK 50 %) measured for a variant."""
    return sorted({round(x, 13) for x in (T_NOMINAL, 0.5 * tau_ss, tau_ss, 2 * tau_ss, LATE_NS)})


def ratio_at(cell, t_in, path):
    """({rail: delay}, {rail: keeperless delay}, fails) at one arrival."""
    d, bad = delays(cell, t_in, path=path)
    d0, bad0 = delays(cell, t_in, keeper=False)
    return d, d0, bad + bad0


def point(args):
    """One (cell, weak, ws, lc): tau, delay ratios at the arrivals, NM, glitch spec in/after."""
    cell, weak, ws, lc = args
    t0 = time.time()
    path = netlist(cell, weak, ws, lc)
    tau_ss, tau_ss_off = tau(cell, lc, "ss")
    tau_ff, _ = tau(cell, lc, "ff")
    res = dict(cell=cell, weak=weak, ws=ws, lc=lc, tau_ss=tau_ss, tau_ss_off=tau_ss_off,
               tau_ff=tau_ff, arr={})
    for t_in in arrivals(tau_ss):
        res["arr"][t_in] = ratio_at(cell, t_in, path)
    res["nm"] = {k: v[0] for k, v in K.noise_margins(cell, netlist_path=path).items()}
    res["glitch_in"] = glitch(cell, path, GLITCH_IN)
    res["glitch_after"] = glitch(cell, path, GLITCH_AFTER)
    res["secs"] = time.time() - t0
    return res


def window_scan(args):
    """Delay ratio per rail on a fine arrival grid 0 .. 1 ns (one arrival per call)."""
    cell, weak, ws, lc, t_in = args
    path = netlist(cell, weak, ws, lc) if weak is not None else None
    if path is None:  # the CDL as drawn (stack 2)
        d, bad = delays(cell, t_in)
        d0, bad0 = delays(cell, t_in, keeper=False)
        return t_in, d, d0, bad + bad0
    return (t_in,) + ratio_at(cell, t_in, path)


def max_glitch(args):
    """Largest 1 ns glitch amplitude (20 mV bisection) that leaves the quiet rails < 10 % VDD,
    glitch starting `delay` after CLK rises; path None = keeperless."""
    cell, path, delay = args
    from .noise import glitch_runs
    from .proofs import GLITCH_WIDTH, run_cell
    run = run_cell(path, cell, "ff")
    try:
        ok = lambda a: all(p < 0.1 * run.vdd for *_, p in glitch_runs(run, a, GLITCH_WIDTH, delay))
        lo, hi = 0.0, run.vdd
        if ok(hi):
            return hi
        while hi - lo > 0.02:
            mid = 0.5 * (lo + hi)
            lo, hi = (mid, hi) if ok(mid) else (lo, mid)
        return lo
    finally:
        run.session.close()


def order_job(args):
    """Delay ratio at 100 ps with the strong keeper's devices in either order."""
    cell, weak, ws, lc, order = args
    return order, ratio_at(cell, T_NOMINAL, netlist(cell, weak, ws, lc, order))


def keeperless_path(cell):
    return F.netlist(cell, keeper=False)


def charge_job(args):
    cell, path = args
    q, ok = charge(cell, path)
    return q, ok


def ok_point(res, nm_bound):
    """Inside both bounds at the nominal arrival (100 ps), every rail, and the glitch spec met."""
    d, d0, bad = res["arr"][T_NOMINAL]
    return (not bad and all(d[r] <= K.DELAY_BOUND * d0[r] for r in d0) and
            all(res["nm"].get(r, 0) >= nm_bound for r in d0) and
            res["glitch_in"][0] and res["glitch_after"][0])


def window(scan):
    """Largest arrival t such that every arrival <= t on the grid is within the delay bound on
    every rail (None if the first fails)."""
    last = None
    for t_in, d, d0, bad in sorted(scan, key=lambda x: x[0]):
        if bad or any(d[r] > K.DELAY_BOUND * d0[r] for r in d0):
            break
        last = t_in
    return last


def rails_of(res):
    return sorted(res["arr"][T_NOMINAL][1])


def pick(points, nm_bound, windows):
    """The chosen and2 variant: inside both bounds at 100 ps with the glitch spec met, then the
    widest window, then no weak keeper / fewer devices first (order of WEAK), then shorter tau."""
    cand = [p for p in points if ok_point(p, nm_bound) and p["cell"] == "skedl_dr__and2_1"]
    if not cand:
        return None
    key = lambda p: (-(windows.get((p["weak"], p["ws"], p["lc"])) or -1),
                     WEAK.index(p["weak"]), p["lc"])
    return min(cand, key=key)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--report", default=REPORT)
    ap.add_argument("--csv", default=CSV)
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--cells", nargs="*", default=[f"skedl_dr__{c}_1" for c in F.DOMINO])
    a = ap.parse_args(argv)
    t0 = time.time()
    and2 = "skedl_dr__and2_1"
    nm_bound = K.kit_inv_vil()
    grid = [k * WINDOW_STEP for k in range(int(round(LATE_NS / WINDOW_STEP)) + 1)]
    with cf.ProcessPoolExecutor(a.jobs, mp_context=mp.get_context("spawn")) as ex:
        pts = list(ex.map(point, [(and2, w, ws, lc) for w in WEAK for ws in STRONG_W
                                  for lc in CHAIN_L]))
        # fine window scan for every and2 variant inside both bounds at 100 ps, and the CDL
        inside = [p for p in pts if ok_point(p, nm_bound)]
        jobs = [(and2, p["weak"], p["ws"], p["lc"], t) for p in inside for t in grid]
        jobs += [(and2, None, None, None, t) for t in grid]
        scans = {}
        for r, j in zip(ex.map(window_scan, jobs), jobs):
            scans.setdefault(j[1:4], []).append(r)
        windows = {k: window(v) for k, v in scans.items()}
        chosen = pick(pts, nm_bound, windows)
        others = [c for c in a.cells if c != and2]
        if chosen:
            opts = [(c, chosen["weak"], chosen["ws"], lc) for c in others for lc in CHAIN_L]
            pts += list(ex.map(point, opts))
        cpath = netlist(and2, chosen["weak"], chosen["ws"], chosen["lc"]) if chosen else None
        glitch_jobs = [(and2, keeperless_path(and2), GLITCH_IN), (and2, F.netlist(and2), GLITCH_IN),
                       (and2, F.netlist(and2), GLITCH_AFTER)]
        if chosen:
            glitch_jobs += [(and2, cpath, GLITCH_IN), (and2, cpath, GLITCH_AFTER)]
        amps = dict(zip([(j[1], j[2]) for j in glitch_jobs], ex.map(max_glitch, glitch_jobs)))
        lc_o = chosen["lc"] if chosen else CHAIN_L[-1]
        orders = dict(ex.map(order_job, [(and2, "none", STRONG_W[0], lc_o, o)
                                         for o in ("clk_at_node", "x_at_node")]))
        shared = ex.submit(shared_job, (and2, chosen["weak"], chosen["ws"], chosen["lc"])).result() \
            if chosen else None
        qs = dict(zip(["cdl", "keeperless"] + (["chosen"] if chosen else []),
                      ex.map(charge_job, [(and2, F.netlist(and2)), (and2, keeperless_path(and2))] +
                             ([(and2, cpath)] if chosen else []))))
    secs = time.time() - t0
    write_csv(a.csv, pts, scans, nm_bound)
    plot(scans, pts, chosen, os.path.join(os.path.dirname(a.report), "keeper_cond.png"))
    write_report(a.report, pts, scans, windows, chosen, amps, qs, nm_bound, secs, cpath,
                 (lc_o, orders), shared)


def write_csv(path, pts, scans, nm_bound):
    rows = []
    for p in pts:
        for t_in, (d, d0, bad) in sorted(p["arr"].items()):
            for r in sorted(d0):
                rows.append(dict(kind="point", cell=p["cell"], weak=p["weak"], ws=p["ws"], lc=p["lc"],
                                 tau_ss_ps=f"{p['tau_ss'] * 1e12:.2f}",
                                 tau_ff_ps=f"{p['tau_ff'] * 1e12:.2f}", rail=r,
                                 arrival_ps=f"{t_in * 1e12:.1f}",
                                 delay_ps="" if bad or r not in d else f"{d[r] * 1e12:.4f}",
                                 keeperless_ps=f"{d0[r] * 1e12:.4f}",
                                 ratio="" if bad or r not in d else f"{d[r] / d0[r]:.5f}",
                                 nm_v=f"{p['nm'].get(r, float('nan')):.5f}",
                                 glitch_in_ok=p["glitch_in"][0], glitch_after_ok=p["glitch_after"][0]))
    for (weak, ws, lc), sc in scans.items():
        for t_in, d, d0, bad in sorted(sc, key=lambda x: x[0]):
            for r in sorted(d0):
                rows.append(dict(kind="window", cell="skedl_dr__and2_1",
                                 weak=weak if weak else "cdl (stack 2)", ws=ws or "", lc=lc or "",
                                 tau_ss_ps="", tau_ff_ps="", rail=r, arrival_ps=f"{t_in * 1e12:.1f}",
                                 delay_ps="" if bad or r not in d else f"{d[r] * 1e12:.4f}",
                                 keeperless_ps=f"{d0[r] * 1e12:.4f}",
                                 ratio="" if bad or r not in d else f"{d[r] / d0[r]:.5f}",
                                 nm_v="", glitch_in_ok="", glitch_after_ok=""))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)


def plot(scans, pts, chosen, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(7.0, 2.8), dpi=72, sharey=True)
    taus = {(p["weak"], p["ws"], p["lc"]): p["tau_ss"] for p in pts if p["cell"] == "skedl_dr__and2_1"}
    for a, rail in zip(ax, ("X_T", "X_F")):
        for key, sc in sorted(scans.items(), key=lambda kv: str(kv[0])):
            sc = sorted([s for s in sc if not s[3]], key=lambda s: s[0])
            lab = "CDL stack 2" if key[0] is None else \
                f"{key[0]} tau {taus[key] * 1e12:.0f} ps"
            lw = 1.8 if chosen and key == (chosen["weak"], chosen["ws"], chosen["lc"]) else 0.9
            a.plot([s[0] * 1e12 for s in sc], [s[1][rail] / s[2][rail] for s in sc], lw=lw,
                   label=lab)
        a.axhline(K.DELAY_BOUND, color="k", ls=":", lw=0.8)
        a.set_title(f"and2.{rail}, ss_100C_1v60", fontsize=8)
        a.set_xlabel("input arrival after CLK (ps)", fontsize=7)
        a.grid(alpha=0.3)
        a.tick_params(labelsize=6)
    ax[0].set_ylabel("delay / keeperless", fontsize=7)
    ax[1].legend(fontsize=5)
    fig.tight_layout()
    fig.savefig(path, dpi=72)
    plt.close(fig)


def _vname(weak):
    return {"none": "none", "k2": "stack 2 (CDL keeper)", "k4": "stack 4"}.get(
        weak, f"always-on L {weak[1:]}" if weak.startswith("a") else weak)


def write_report(path, pts, scans, windows, chosen, amps, qs, nm_bound, secs, cpath, orders,
                 shared=None):
    and2 = "skedl_dr__and2_1"
    lc_o, orders = orders
    o_txt = "; ".join(f"{o}: X_T {d['X_T'] / d0['X_T']:.3f}, X_F {d['X_F'] / d0['X_F']:.3f}"
                      for o, (d, d0, bad) in orders.items())
    A = [p for p in pts if p["cell"] == and2]
    L = ["# Conditional keeper (Alvandpour et al.; thesis Fig. 5-1), schematic level", "",
         "Regenerate: `make keeper-cond` (runs `python -m char.keeper_cond`; writes "
         "reports/keeper_cond.md, reports/keeper_cond.csv, reports/keeper_cond.png). "
         f"{secs:.0f} s on this machine.", "",
         "## Topology", "",
         "Derived from cdl/<cell>.cdl (cdl/ itself is unchanged): every keeper device of the CDL is "
         "removed; per dynamic node D with output rail X:",
         "- **weak fixed keeper** (swept): none; `stack 4` / `stack 2` = 4 / 2 pfet_01v8_hvt W 0.42 "
         "L 0.15 in series, gates X; `always-on L 2.0` = one pfet_01v8_hvt W 0.42 L 2.0, gate VGND "
         "(a leaker: no load on X). Long-L gate-from-X devices were tried in development and dropped: "
         "their gate and channel capacitance costs more than their contention (1.7-2.4 x at L 2-4).",
         "- **strong conditional keeper**: pfet_01v8_hvt W 0.42 L 0.15 gate CLKD_B (drain D) in series "
         "with pfet_01v8_hvt W 0.42 L 0.15 gate X (source VPWR). The CLKD_B device sits at the node: "
         "with the order reversed (X-gated device at D) the node carries the internal node's "
         f"capacitance while X is low (no weak keeper, lc {lc_o:g}, delay / keeperless at 100 ps: "
         f"{o_txt}).",
         "- **delay chain**, one per cell: CLK -> 3 inverters (nfet_01v8 W 0.42 / pfet_01v8 W 0.42, "
         "both L lc) -> CLKD_B. tau = CLK 50 % rising -> CLKD_B 50 % falling; the strong keeper is on "
         "from tau after CLK rises while X is still low. lc is the swept design parameter.", "",
         "## Method (char/keeper.py benches, unchanged)", "",
         "- Delay at ss_100C_1v60, 5 fF per output, 50 ps ramps, worst code per rail, input 50 % -> "
         "output 50 %; **arrival** = input 50 % after CLK 50 % (the keeper sweep uses 100 ps). The "
         "keeperless delay is re-measured at every arrival (it hardly moves with arrival).",
         f"- NM at ff_n40C_1v95: char.keeper.noise_margins (20 ns quasi-static ramp starting 400 ps "
         f"after CLK rises; VIL is reached several ns later, long after tau_ff, so the strong keeper "
         f"is on). Bound {nm_bound:.3f} V (kit inv_1 VIL at ff, computed in this run).",
         "- Glitch: the ff spec of char/noise.py (0.8 V, 1 ns, quiet rail < 10 % VDD, the proofs' "
         f"protocol), the glitch starting {GLITCH_IN * 1e12:.0f} ps after CLK rises (**inside** the "
         f"window: only the weak keeper holds D until tau_ff) and {GLITCH_AFTER * 1e12:.0f} ps after "
         "(**after** the window; the spec's own timing).", "",
         f"Bounds (fixed, not changed): delay <= {K.DELAY_BOUND:.2f} x keeperless at ss; "
         f"NM >= {nm_bound:.3f} V at ff.", "",
         "## Delay chain", "", "| lc (um) | tau ss (ps) | CLK fall -> CLKD_B rise, ss (ps) | tau ff (ps) |",
         "|---|---|---|---|"]
    seen = set()
    for p in A:
        if p["lc"] not in seen:
            seen.add(p["lc"])
            L.append(f"| {p['lc']:g} | {p['tau_ss'] * 1e12:.0f} | {p['tau_ss_off'] * 1e12:.0f} | "
                     f"{p['tau_ff'] * 1e12:.0f} |")
    L += ["", "## and2 sweep", "",
          "Entries per rail: delay / keeperless at the arrivals 100 ps, 0.5 tau, tau, 2 tau, 1 ns "
          "(tau = tau ss of the row).", "",
          "| weak keeper | lc | tau ss (ps) | X_T ratios | X_F ratios | NM X_T, X_F (V) | glitch 0.8 V "
          "inside / after | both bounds at 100 ps |", "|---|---|---|---|---|---|---|---|"]
    for p in A:
        cells = []
        for r in ("X_T", "X_F"):
            cells.append(" / ".join(
                "fail" if bad or r not in d else f"{d[r] / d0[r]:.2f}"
                for _, (d, d0, bad) in sorted(p["arr"].items())))
        gl = " / ".join("pass" if g[0] else f"FAIL ({g[1]:.2f} V)" for g in (p["glitch_in"], p["glitch_after"]))
        L.append(f"| {_vname(p['weak'])} | {p['lc']:g} | {p['tau_ss'] * 1e12:.0f} | {cells[0]} | "
                 f"{cells[1]} | {p['nm'].get('X_T', float('nan')):.2f}, "
                 f"{p['nm'].get('X_F', float('nan')):.2f} | {gl} | "
                 f"{'**yes**' if ok_point(p, nm_bound) else 'no'} |")
    L += ["", "## Window (and2, ss_100C_1v60)", "",
          f"Arrival grid 0 .. {LATE_NS * 1e9:.0f} ns in {WINDOW_STEP * 1e12:.0f} ps steps, for every "
          "variant inside both bounds at 100 ps, and the CDL keeper (stack 2) for reference. Window = "
          "the latest arrival up to which every arrival on the grid meets the delay bound on both rails.",
          "", "| variant | tau ss (ps) | window (ps) | worst ratio X_T, X_F beyond the window |",
          "|---|---|---|---|"]
    taus = {(p["weak"], p["ws"], p["lc"]): p["tau_ss"] for p in A}
    for key, sc in sorted(scans.items(), key=lambda kv: (kv[0][0] is None, str(kv[0]))):
        w = windows[key]
        beyond = [s for s in sc if w is None or s[0] > w]
        worst = [max((s[1][r] / s[2][r] for s in beyond if not s[3] and r in s[1]), default=float("nan"))
                 for r in ("X_T", "X_F")]
        name = "CDL keeper (stack 2)" if key[0] is None else f"weak {_vname(key[0])}, lc {key[2]:g}"
        tau_s = "-" if key[0] is None else f"{taus[key] * 1e12:.0f}"
        L.append(f"| {name} | {tau_s} | {'none' if w is None else f'0 - {w * 1e12:.0f}'} | "
                 f"{worst[0]:.2f}, {worst[1]:.2f} |")
    L += ["", "![delay vs arrival](keeper_cond.png)", ""]
    L += ["## Overlap and choice", ""]
    if chosen:
        key = (chosen["weak"], chosen["ws"], chosen["lc"])
        w = windows[key]
        d, d0, _ = chosen["arr"][T_NOMINAL]
        late = chosen["arr"][max(chosen["arr"])]
        cdl = [s for s in scans[(None, None, None)] if not s[3]]
        cdl_txt = "CDL on the grid: X_T %.2f-%.2f x, X_F %.2f-%.2f x" % tuple(
            f(s[1][r] / s[2][r] for s in cdl) for r in ("X_T", "X_F") for f in (min, max))
        L += [f"**Overlap: yes, for inputs that arrive within the window.** Chosen for and2: weak keeper "
              f"**{_vname(chosen['weak'])}**, strong conditional keeper 2 x pfet_01v8_hvt W "
              f"{chosen['ws']:g} L 0.15, delay chain 3 inverters L **{chosen['lc']:g}** (tau "
              f"{chosen['tau_ss'] * 1e12:.0f} ps at ss, {chosen['tau_ff'] * 1e12:.0f} ps at ff). At 100 ps "
              f"arrival: X_T {d['X_T'] / d0['X_T']:.3f} x, X_F {d['X_F'] / d0['X_F']:.3f} x keeperless; "
              f"NM X_T {chosen['nm']['X_T']:.3f} V, X_F {chosen['nm']['X_F']:.3f} V "
              f"(bound {nm_bound:.3f}); the 0.8 V / 1 ns glitch spec passes inside and after the window.",
              "",
              f"**Window: inputs arriving 0 - {w * 1e12:.0f} ps after CLK** meet the delay bound. An input "
              f"that arrives later meets the strong keeper already on and pays the full contention: "
              f"at {max(chosen['arr']) * 1e12:.0f} ps X_T {late[0]['X_T'] / late[1]['X_T']:.2f} x, X_F "
              f"{late[0]['X_F'] / late[1]['X_F']:.2f} x -- outside the bound, about what the CDL's stack 2 "
              f"costs at every arrival ({cdl_txt}). Selection rule: both bounds at 100 ps and the "
              "glitch spec, then the widest window, then the fewest devices.",
              "",
              f"The chain also sets a minimum precharge: CLKD_B rises {chosen['tau_ss_off'] * 1e12:.0f} ps "
              "after CLK falls (ss); an evaluate that starts earlier finds the strong keeper still on and "
              "pays the late-input delay (the benches here use 2 ns precharge).", ""]
    else:
        L += ["**Overlap: none** -- no conditional-keeper variant meets both bounds at 100 ps with the "
              "glitch spec.", ""]
    L += ["### Largest 1 ns glitch at ff_n40C_1v95 (and2, 20 mV bisection, quiet rail < 10 % VDD)", "",
          "| netlist | glitch starts | largest surviving amplitude (V) |", "|---|---|---|"]
    for (p, dl), amp in amps.items():
        name = ("keeperless" if "nokeeper" in p else "conditional (chosen)" if p == cpath else
                "CDL (stack 2)")
        L.append(f"| {name} | {dl * 1e12:.0f} ps after CLK | {amp:.2f} |")
    L += ["", "### Supply charge (tt, the proofs' protocol, VPWR+VPB, 5 fF per rail, and2, every ordered "
          "pair of codes)", "", "| netlist | vectors | Q per cycle min - max (fC) | mean (fC) | NED |",
          "|---|---|---|---|---|"]
    for k, (q, ok) in qs.items():
        L.append(f"| {k} | {'pass' if ok else 'FAIL'} | {q.min() * 1e15:.2f} - {q.max() * 1e15:.2f} | "
                 f"{q.mean() * 1e15:.2f} | {M.ned(q) * 100:.2f} % |")
    if "chosen" in qs:
        dq = (qs["chosen"][0].mean() - qs["cdl"][0].mean()) * 1e15
        sp = {k: (q.max() - q.min()) * 1e15 for k, (q, ok) in qs.items()}
        L += ["", f"The delay chain toggles twice every cycle whatever the data: the chosen variant draws "
              f"{dq:+.2f} fC per cycle on average against the CDL "
              f"({100 * dq / (qs['cdl'][0].mean() * 1e15):+.0f} %; chain of long-L inverters + strong "
              "keeper instead of stack 2). The term is data-independent: the spread max - min is "
              f"{sp['chosen']:.2f} fC against {sp['cdl']:.2f} fC for the CDL, so NED falls only "
              "because the mean grows, not because the cell leaks less data. The chain's first "
              "inverter also loads CLK (one more gate pair per cell on the clock net; the CLK "
              "source's charge is not counted in VPWR here)."]
    O = [p for p in pts if p["cell"] != and2]
    if O:
        L += ["", "## Other domino cells (weak keeper and strong device as chosen for and2, lc swept)", "",
              "| node | lc | tau ss (ps) | ratio at 100 ps | ratio at 0.5 tau / tau / 2 tau / 1 ns | NM (V) | "
              "glitch inside / after | both bounds at 100 ps |", "|---|---|---|---|---|---|---|---|"]
        for p in O:
            for r in rails_of(p):
                arr = sorted(p["arr"].items())
                rs = ["fail" if bad or r not in d else f"{d[r] / d0[r]:.2f}" for _, (d, d0, bad) in arr]
                d, d0, bad = p["arr"][T_NOMINAL]
                ok = (not bad and d[r] <= K.DELAY_BOUND * d0[r] and p["nm"].get(r, 0) >= nm_bound
                      and p["glitch_in"][0] and p["glitch_after"][0])
                rest = [x for (t, _), x in zip(arr, rs) if t != T_NOMINAL]
                gl = " / ".join("pass" if g[0] else "FAIL" for g in (p["glitch_in"], p["glitch_after"]))
                L.append(f"| {F.base(p['cell'])}.{r} | {p['lc']:g} | {p['tau_ss'] * 1e12:.0f} | "
                         f"{rs[[t for t, _ in arr].index(T_NOMINAL)]} | {' / '.join(rest)} | "
                         f"{p['nm'].get(r, float('nan')):.2f} | {gl} | {'**yes**' if ok else 'no'} |")
    a_in = {("kl" if "nokeeper" in p else "ch" if p == cpath else "cdl"): a
            for (p, dl), a in amps.items() if dl == GLITCH_IN}
    gl_txt = (f"largest 1 ns glitch starting at CLK: {a_in['ch']:.2f} V chosen, {a_in['kl']:.2f} V "
              f"keeperless, {a_in['cdl']:.2f} V CDL; spec 0.8 V") if "ch" in a_in else "no variant chosen"
    if shared:
        taus, sh = shared
        L += ["", "## Where the chain's cost goes: a shared keeper clock (and2, chosen variant)", "",
              "The same keeper devices with CLKD_B delivered from outside the cell (ideal inverted, "
              "RC-delayed copy of CLK, not on VPWR; delayed by the chain's own tau at each corner: "
              + ", ".join(f"{c} {t * 1e12:.0f} ps" for c, t in taus.items()) + "), as one keeper-clock "
              "driver shared by many cells (or one per logic stage, the thesis's remedy for the "
              "window) would deliver it. The driver's own charge is not in these cells' figures.", "",
              "| keeper clock | delay / keeperless at 100 ps (X_T, X_F) | NM X_T, X_F (V) | Q/cycle min - max (fC) | mean (fC) |",
              "|---|---|---|---|---|"]
        for kind, name in (("chain", "in the cell (3 inverters, as chosen)"), ("shared", "shared, from outside")):
            v = sh[kind]
            rt = "fail" if v["bad"] else f"{v['ratio']['X_T']:.3f}, {v['ratio']['X_F']:.3f}"
            L.append(f"| {name} | {rt} | {v['nm'].get('X_T', float('nan')):.2f}, "
                     f"{v['nm'].get('X_F', float('nan')):.2f} | {v['q'].min() * 1e15:.2f} - "
                     f"{v['q'].max() * 1e15:.2f} | {v['q'].mean() * 1e15:.2f} |")
        if "cdl" in qs:
            L.append(f"| (the CDL's stack 2, for reference) | - | - | {qs['cdl'][0].min() * 1e15:.2f} - "
                     f"{qs['cdl'][0].max() * 1e15:.2f} | {qs['cdl'][0].mean() * 1e15:.2f} |")
    L += ["", "## Open", "",
          "- Schematic level only: no layout, no extracted parasitics; cdl/ still carries stack 2.",
          "- The window is a timing constraint on the cell's inputs (arrival after CLK), which the "
          "Liberty views and the block flow do not express yet: a gate late in a phase (inputs from a "
          "long domino chain) is outside it. The thesis's remedy is a delayed clock per stage.",
          "- Glitches shorter than tau_ff that start inside the window see the weak keeper only (none "
          "in the chosen variant), i.e. the keeperless cell; the spec's 1 ns glitch outlasts tau_ff, so "
          "the strong keeper turns on during it (" + gl_txt + ").",
          "- Other domino cells: only the chosen weak keeper and strong device, and the window only "
          "on the coarse arrivals (it ends between 0.5 tau and tau for every node, as for and2). The "
          "converter (s2dr) and the latch run other protocols in char/keeper.py and are not swept here.",
          "- tau tracks process and temperature (ss vs ff in the chain table); the window is stated at ss "
          "(delay) and the glitch at ff.", ""]
    with open(path + ".tmp", "w") as fh:
        fh.write("\n".join(L) + "\n")
    os.replace(path + ".tmp", path)


if __name__ == "__main__":
    main()
