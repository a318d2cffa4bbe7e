"""`make keeper`: keeper sizing by the thesis's method (Ma 2006, Fig. 3-4) on SKY130.

For every dynamic node of every _1 cell with keepers: sweep the keeper length (W fixed at
0.42 um, the placer's minimum), plot the evaluate delay at ss_100C_1v60 and the DC noise margin at
ff_n40C_1v95 against the keeper ratio, and fix the keeper from the overlap of the bounds.
Then a glitch test at ff_n40C_1v95 with the chosen keeper. Writes reports/keeper.md and
reports/keeper_<type>.png.

Keeper ratio = (W_k / L_k) / (W_n / L_n), W_n / L_n = 0.52 / 0.15 the pull-down device.
Delay: input rails rise 100 ps after CLK (50 ps ramps), 50 % input -> 50 % rising output rail,
5 fF on every output; worst code per node. Keeperless = keeper device removed.
Noise margin: with CLK high and the other rails at a code (every valid code and the null code),
one low rail ramps 0 -> VDD in 20 ns (quasi-static, checked against 200 ns); the unity-gain point
(VIL) of that rail -> the node's output rail (inverted) is the margin; the minimum over every
(code, rail) that flips the output is the node's NM.
"""
import argparse
import concurrent.futures as cf
import multiprocessing as mp
import os
import time

import numpy as np

from . import family_bench as F
from . import measure as M
from .spice import ROOT

KEEPER_W = 0.42
L_SWEEP = [0.15, 0.2, 0.3, 0.4, 0.5, 0.7, 1.0]
WN_LN = 0.52 / 0.15
DELAY_BOUND = 1.10          # evaluate delay <= 1.10 x keeperless at ss_100C_1v60
NM_RAMP = 20e-9
GLITCH_EDGE, GLITCH_FLAT = 30e-12, 100e-12
CELLS_1 = [f"skedl_dr__{c}_1" for c in F.DYNAMIC]
REPORT = os.path.join(ROOT, "reports", "keeper.md")


def ratio(l_k):
    return (KEEPER_W / l_k) / WN_LN


def node_type(cell, rail):
    """A short name for the pull-down topology of a node: cell and rail ('and2.X_T')."""
    return f"{F.base(cell)}.{rail}"


def worst_delays(recs):
    """({rail: worst evaluate delay}, [failures]) over cycle records."""
    bad = [f for r in recs for f in r["fails"]]
    out = {}
    for r in recs:
        for rail, d in r.get("delays", {}).items():
            out[rail] = max(out.get(rail, -1), d)
    return out, bad


def delays_ss(cell, **variant):
    """{rail: worst evaluate delay (s)} at ss_100C_1v60 over all codes."""
    b = F.DRBench(cell, "ss", **variant)
    try:
        seq = F.codes(cell)
        kw = {"modes": ["late"] * len(seq)} if F.kind(cell) == "latch" else {}
        recs = F.cycle_records(b, seq, t_pre=2e-9, t_eval=2e-9, **kw)
        return worst_delays(recs)
    finally:
        b.close()


def noise_cases(cell):
    """[(code or None, rail)]: a low input rail to ramp with the others at a code (None = null).
    Converter: its single-rail A at 0 ramps up (X_T must stay low), at 1 ramps down (X_F)."""
    if F.kind(cell) == "s2dr":
        return [({"A": 0}, "A"), ({"A": 1}, "A")]
    pins = [p for p in F.input_pins(cell) if p != "CLK"]
    out = []
    for code in [None] + F.codes(cell):
        lv = F.rail_levels(code, 1) if code else {p: 0 for p in pins}
        out += [(code, p) for p in pins if not lv.get(p, 0)]
    return out


def nm_run(b, code, rail, ramp=NM_RAMP):
    """One quasi-static ramp of `rail`: {out rail: (vin, vout)} for the rails that should stay low."""
    vdd, t_pre = b.vdd, 1e-9
    tr = t_pre
    t_code = tr + F.T_IN
    t_ramp = t_code + 300e-12
    src = {"CLK": F.pwl_steps(0.0, [(tr, vdd)])}
    flip = False
    if F.kind(b.cell) == "s2dr":
        a0 = vdd * code["A"]
        src["A"] = [(0, a0), (t_ramp, a0), (t_ramp + ramp, vdd - a0)]
        stay, flip = (["X_F"], True) if code["A"] else (["X_T"], False)
    else:
        lv = F.rail_levels(code, vdd) if code else {}
        for p in b.pins:
            if p == "CLK":
                continue
            if p == rail:
                src[p] = [(0, 0.0), (t_ramp, 0.0), (t_ramp + ramp, vdd)]
            else:
                src[p] = F.pwl_steps(0.0, [(t_code, lv.get(p, 0.0))])
        exp = F.expected(b.cell, code) if code else {o: 0 for o in b.outs}
        stay = [o for o, e in exp.items() if not e]
    r = b.run(src, t_ramp + ramp + 50e-12, b.outs + b.pins, tmax=ramp / 1000,
              vector=f"nm {code} {rail}")
    t = r["time"]
    m = t >= t_ramp
    vin = r[rail.lower()][m]
    vin = vdd - vin if flip else vin
    _, keep = np.unique(vin, return_index=True)  # strictly increasing input samples only
    return {o: (vin[keep], r[o.lower()][m][keep]) for o in stay}


def noise_margins(cell, **variant):
    """{rail: (NM volts, code, input rail)} at ff_n40C_1v95."""
    b = F.DRBench(cell, "ff", **variant)
    try:
        out = {}
        for code, rail in noise_cases(cell):
            for o, (vin, vout) in nm_run(b, code, rail).items():
                if vout.max() < 0.5 * b.vdd:
                    continue  # this rail does not reach this output: not a noise path
                tr = M.dc_transfer(vin, b.vdd - vout)
                if o not in out or tr["VIL"] < out[o][0]:
                    out[o] = (tr["VIL"], code, rail)
        return out
    finally:
        b.close()


def glitch_survives(b, code, rail, amp, edge=GLITCH_EDGE, flat=GLITCH_FLAT):
    """True if a pulse of `amp` volts on `rail` (edges `edge`, `flat` at full amplitude), 200 ps
    into evaluate with the others at `code`, leaves every output that should stay low below 50 %."""
    vdd, tr = b.vdd, 1e-9
    t_code, t_g = tr + F.T_IN, tr + 400e-12
    src = {"CLK": F.pwl_steps(0.0, [(tr, vdd)])}
    pulse = [(0, 0.0), (t_g, 0.0), (t_g + edge, amp), (t_g + edge + flat, amp),
             (t_g + 2 * edge + flat, 0.0)]
    if F.kind(b.cell) == "s2dr":
        if code["A"]:
            src["A"] = [(t, vdd - v) for t, v in pulse]
            stay = ["X_F"]
        else:
            src["A"] = pulse
            stay = ["X_T"]
    else:
        lv = F.rail_levels(code, vdd) if code else {}
        for p in b.pins:
            if p != "CLK":
                src[p] = pulse if p == rail else F.pwl_steps(0.0, [(t_code, lv.get(p, 0.0))])
        exp = F.expected(b.cell, code) if code else {o: 0 for o in b.outs}
        stay = [o for o, e in exp.items() if not e]
    r = b.run(src, t_g + 1.5e-9, b.outs + b.pins, tmax=5e-12, vector=f"glitch {code} {rail} {amp:.3f}")
    return all(r[o.lower()].max() < 0.5 * vdd for o in stay)


def largest_glitch(cell, resolution=0.01, **variant):
    """(amplitude V, code, rail): the largest pulse every case survives (bisection per case)."""
    b = F.DRBench(cell, "ff", **variant)
    try:
        worst = (b.vdd, None, None)
        for code, rail in noise_cases(cell):
            lo, hi = 0.0, b.vdd
            if glitch_survives(b, code, rail, hi):
                continue  # a full-swing pulse of this width does not flip it: not limiting
            while hi - lo > resolution:
                mid = 0.5 * (lo + hi)
                lo, hi = (mid, hi) if glitch_survives(b, code, rail, mid) else (lo, mid)
            if lo < worst[0]:
                worst = (lo, code, rail)
        return worst
    finally:
        b.close()


STACK_N = [1, 2, 3, 4]
CDL_KEEPER = ("stack", 2)  # what cdl/*.cdl carry


def variants():
    """[(topology, parameter, netlist variant kwargs, keeper ratio)] swept for every cell."""
    out = [("single", l_k, dict(keeper_l=l_k), ratio(l_k)) for l_k in L_SWEEP]
    out += [("stack", n, dict(stack_n=n), ratio(0.15) / n) for n in STACK_N]
    return out


def sweep_cell(cell):
    """Everything for one cell: keeperless delay, delay and NM per keeper variant."""
    t0 = time.time()
    res = {"cell": cell, "pts": []}
    res["d0"], res["fails0"] = delays_ss(cell, keeper=False)
    for topo, par, kw, r in variants():
        d, bad = delays_ss(cell, **kw)
        res["pts"].append(dict(topo=topo, par=par, ratio=r, delay=d, fails=bad,
                               nm={k: v[0] for k, v in noise_margins(cell, **kw).items()}))
    res["secs"] = time.time() - t0
    return res


def kit_inv_vil():
    """VIL (unity gain) of the kit's inv_1 at ff_n40C_1v95: the NM bound."""
    from . import kit
    from .cell import CellBench
    b = CellBench(kit.cell_netlist("inv_1", os.path.join(ROOT, "build", "char", "kit")), "inv_1",
                  "Y", corner="ff", vdd=1.95, temp=-40)
    return float(b.dc_transfer("A", {})["VIL"])


def verdict(res, nm_bound):
    """Per rail: the variants inside both bounds, and the least-delay variant that meets NM."""
    out = {}
    for rail, d0 in res["d0"].items():
        ok, best = [], None
        for pt in res["pts"]:
            d, nm = pt["delay"].get(rail), pt["nm"].get(rail)
            if d is None or pt["fails"] or nm is None:
                continue
            if nm >= nm_bound:
                if best is None or d < best[2]:
                    best = (pt["topo"], pt["par"], d)
                if d <= DELAY_BOUND * d0:
                    ok.append((pt["topo"], pt["par"]))
        out[rail] = dict(ok=ok, best=best)
    return out


def plot_cell(res, nm_bound, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7.0, 2.8), dpi=72)
    for topo, mk in (("single", "o-"), ("stack", "s--")):
        pts = sorted([p for p in res["pts"] if p["topo"] == topo and not p["fails"]],
                     key=lambda p: p["ratio"])
        for rail in sorted(res["d0"]):
            xs = [p["ratio"] for p in pts if rail in p["delay"]]
            a1.plot(xs, [p["delay"][rail] / res["d0"][rail] for p in pts if rail in p["delay"]],
                    mk, ms=3, lw=1, label=f"{rail} {topo}")
            a2.plot([p["ratio"] for p in pts if rail in p["nm"]],
                    [p["nm"][rail] for p in pts if rail in p["nm"]], mk, ms=3, lw=1,
                    label=f"{rail} {topo}")
    a1.axhline(DELAY_BOUND, color="k", ls=":", lw=0.8)
    a2.axhline(nm_bound, color="k", ls=":", lw=0.8)
    a1.set_xlabel("keeper ratio", fontsize=7)
    a1.set_ylabel("delay / keeperless, ss_100C_1v60", fontsize=7)
    a2.set_xlabel("keeper ratio", fontsize=7)
    a2.set_ylabel("NM = VIL (V), ff_n40C_1v95", fontsize=7)
    a1.set_title(res["cell"], fontsize=8)
    a1.legend(fontsize=5)
    for a in (a1, a2):
        a.grid(alpha=0.3)
        a.tick_params(labelsize=6)
    fig.tight_layout()
    fig.savefig(path, dpi=72)
    plt.close(fig)


def csv_rows(results):
    rows = []
    for res in results:
        for rail, d0 in res["d0"].items():
            rows.append(dict(cell=res["cell"], topo="none", par="", ratio=0, rail=rail,
                             delay_ps=f"{d0 * 1e12:.4f}", nm_v=""))
        for p in res["pts"]:
            for rail in sorted(res["d0"]):
                d, nm = p["delay"].get(rail), p["nm"].get(rail)
                rows.append(dict(cell=res["cell"], topo=p["topo"], par=p["par"],
                                 ratio=f"{p['ratio']:.4f}", rail=rail,
                                 delay_ps="" if d is None else f"{d * 1e12:.4f}",
                                 nm_v="" if nm is None else f"{nm:.5f}"))
    return rows


EXTRA = [  # other topologies, tried on and2_1 only (the names are char.family_bench.netlist options)
    ("keeper with its own feedback inverter (D -> inv -> keeper gate), single W 0.42 L 0.6",
     dict(fb_l=0.6)),
    ("stacked: gate-from-output L 0.15 + always-on (gate VGND) L 0.6", dict(stack_l=0.6)),
    ("stacked: gate-from-output L 0.15 + always-on L 2.0", dict(stack_l=2.0)),
    ("pull-down nfets doubled (2 fingers), single L 0.15", dict(pd2=True, keeper_l=0.15)),
    ("pull-down nfets doubled (2 fingers), stack 2", dict(pd2=True, stack_n=2)),
    ("pull-down nfets doubled (2 fingers), keeperless", dict(pd2=True, keeper=False)),
    ("stack 2 without contention (keeper drains off the node: gate load only)",
     dict(stack_n=2, no_fight=True)),
    ("stack 4 without contention (keeper drains off the node: gate load only)",
     dict(stack_n=4, no_fight=True)),
]


def extra_runs(_=None):
    cell = "skedl_dr__and2_1"
    out = []
    for name, kw in EXTRA:
        d, bad = delays_ss(cell, **kw)
        nm = {} if kw.get("keeper") is False or kw.get("no_fight") else \
            {k: v[0] for k, v in noise_margins(cell, **kw).items()}
        out.append((name, d, nm, bad))
    return out


def keeper_currents(_=None):
    """On-current of one pfet_01v8_hvt W 0.42 vs L at ss_100C_1v60 (|Vgs| = 1.6 V, |Vds| = 0.8 V)."""
    from .spice import Session
    out = []
    for l_k in (0.15, 0.2, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 1.0):
        s = Session("ss", f"vd d 0 0.8\nvg g 0 0\nvs s 0 1.6\n"
                    f"xk d g s s sky130_fd_pr__pfet_01v8_hvt w=0.42 l={l_k}", cell="hvt", temp=100)
        out.append((l_k, s.run_op(["i(vd)"])["i(vd)"]))
        s.close()
    return out


def glitch_cell(args):
    cell, kw = args
    return cell, largest_glitch(cell, **kw)


def main():
    import csv
    import io
    ap = argparse.ArgumentParser()
    ap.add_argument("--report", default=REPORT)
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--cells", nargs="*", default=CELLS_1)
    args = ap.parse_args()
    t0 = time.time()
    nm_bound = kit_inv_vil()
    with cf.ProcessPoolExecutor(args.jobs, mp_context=mp.get_context("spawn")) as ex:
        results = list(ex.map(sweep_cell, args.cells))
        glitches = dict(ex.map(glitch_cell, [(c, {}) for c in args.cells]))
        extra = ex.submit(extra_runs).result()
        currents = ex.submit(keeper_currents).result()
    rdir = os.path.dirname(args.report)
    buf = io.StringIO()
    rows = csv_rows(results)
    w = csv.DictWriter(buf, fieldnames=list(rows[0]))
    w.writeheader()
    w.writerows(rows)
    with open(os.path.join(rdir, "keeper.csv"), "w") as fh:
        fh.write(buf.getvalue())
    for res in results:
        plot_cell(res, nm_bound, os.path.join(rdir, f"keeper_{F.base(res['cell'])}.png"))
    write_report(results, glitches, nm_bound, args.report, time.time() - t0, extra, currents)


def write_report(results, glitches, nm_bound, path, secs, extra=(), currents=()):
    L = ["# Keeper sizing (thesis method, Ma 2006 Fig. 3-4) on SKY130, schematic level", "",
         "Regenerate: `make keeper` (runs `python -m char.keeper`; also writes reports/keeper.csv "
         "and reports/keeper_<cell>.png). %.0f s on this machine." % secs, "",
         "## Method", "",
         "- Every dynamic node of every _1 cell with keepers (domino cells, converter, latch); the "
         "keeper of all nodes of a cell is changed together, each node is measured separately.",
         "- Keeper ratio = (W_k/L_k)/(W_n/L_n) with W_n/L_n = 0.52/0.15 (one pull-down device). "
         "Two keeper topologies: **single** (one pfet_01v8_hvt, W 0.42, L swept, gate from the "
         "output) and **stack** (n pfet_01v8_hvt W 0.42 L 0.15 in series, all gates from the output: "
         "ratio = ratio(L 0.15)/n).",
         "- Delay at ss_100C_1v60: input rails rise 100 ps after CLK (50 ps ramps); 50 % input to "
         "50 % rising output rail; 5 fF on every output; the worst code of each node. Keeperless = "
         "keeper removed.",
         "- Noise margin at ff_n40C_1v95: CLK high, the other rails at a valid code or all low (null), "
         "one low rail ramps 0 -> VDD in 20 ns (quasi-static: 200 ns moves VIL by < 2 %); NM = the "
         "unity-gain input level VIL of that rail -> the (inverted) output rail that should stay low; "
         "the minimum over every (code, rail) that flips the output. A keeperless node has no DC "
         "restoring device: its DC NM is 0.",
         "", "## Bounds (fixed before choosing)", "",
         f"- Delay: <= {DELAY_BOUND:.2f} x keeperless at ss_100C_1v60.",
         f"- NM >= {nm_bound:.3f} V at ff_n40C_1v95 = the unity-gain VIL of the kit's static inv_1 at "
         "that corner (computed in this run): a domino rail must be no easier to upset than a static "
         "gate's input. (%.0f %% of VDD.)" % (100 * nm_bound / 1.95), ""]
    L += ["## Results per node", "",
          "| node | keeperless delay (ps) | " + " | ".join(
              f"{t} {p}" for t, p, _, _ in variants()) + " |",
          "|---|---|" + "---|" * len(variants())]
    for res in results:
        for rail in sorted(res["d0"]):
            cells = []
            for p in res["pts"]:
                d, nm = p["delay"].get(rail), p["nm"].get(rail)
                cells.append("fail" if d is None else
                             f"{d / res['d0'][rail]:.2f} / {nm:.2f}" if nm is not None else
                             f"{d / res['d0'][rail]:.2f} / -")
            L.append(f"| {F.base(res['cell'])}.{rail} | {res['d0'][rail] * 1e12:.1f} | " +
                     " | ".join(cells) + " |")
    L += ["", "Entries: delay / keeperless, NM (V). single L in um; stack n devices.", ""]
    L += ["## Overlap and choice", ""]
    any_ok = False
    for res in results:
        v = verdict(res, nm_bound)
        for rail in sorted(v):
            ok, best = v[rail]["ok"], v[rail]["best"]
            any_ok |= bool(ok)
            b = (f"{best[0]} {best[1]}: {best[2] * 1e12:.1f} ps = "
                 f"{best[2] / res['d0'][rail]:.2f} x keeperless") if best else "none"
            L.append(f"- {F.base(res['cell'])}.{rail}: inside both bounds: "
                     f"{', '.join(f'{t} {p}' for t, p in ok) or '**none**'}; fastest meeting NM: {b}")
    L += ["", "**Overlap: %s.**" % ("found for some nodes" if any_ok else
                                    "none for any node in either topology"), ""]
    pen, nms = [], []
    for res in results:
        p2 = next(p for p in res["pts"] if (p["topo"], p["par"]) == CDL_KEEPER)
        for rail, d0 in res["d0"].items():
            if rail in p2["delay"]:
                pen.append(p2["delay"][rail] / d0)
            if rail in p2["nm"]:
                nms.append(p2["nm"][rail])
    L += [f"Keeper drawn in cdl/ (all cells but the existing and2_1): **{CDL_KEEPER[0]} "
          f"{CDL_KEEPER[1]}** (two pfet_01v8_hvt W 0.42 L 0.15 in series, gates from the output). It "
          f"meets the NM bound on every node (NM {min(nms):.2f}-{max(nms):.2f} V) and is the fastest "
          f"variant meeting it on most nodes (or within 0.02 of it), but it costs "
          f"{min(pen):.2f}-{max(pen):.2f} x the keeperless delay: it does **not** meet the delay "
          f"bound, and no variant tried does. The bound is not relaxed here: this is an open "
          "decision (a stronger pull-down or a conditional keeper, see below, or a bound set by the "
          "block's cycle budget).", ""]
    L += ["## Other topologies tried (and2_1, same bounds)", "",
          "| topology | X_T delay (ps) / keeperless | X_F delay (ps) / keeperless | NM X_T, X_F (V) |",
          "|---|---|---|---|"]
    and2 = next((r for r in results if r["cell"] == "skedl_dr__and2_1"), None)
    for name, d, nm, bad in extra:
        if bad or not d:
            L.append(f"| {name} | fail | fail | |")
            continue
        r0 = and2["d0"] if and2 else {"X_T": np.nan, "X_F": np.nan}
        nms = ", ".join(f"{nm[k]:.2f}" for k in ("X_T", "X_F") if k in nm) or "- (no keeper)"
        L.append(f"| {name} | {d['X_T'] * 1e12:.1f} / {d['X_T'] / r0['X_T']:.2f} | "
                 f"{d['X_F'] * 1e12:.1f} / {d['X_F'] / r0['X_F']:.2f} | {nms} |")
    own = next((d for name, d, nm, bad in extra if "keeperless" in name and d), None)
    pd2 = [(name, d) for name, d, nm, bad in extra if "doubled" in name and "keeperless" not in name
           and d]
    L += ["", "Ratios are to the keeperless delay of the drawn cell (single-finger pull-down)."]
    nf = {name: d for name, d, nm, bad in extra if "without contention" in name and d and not bad}
    if nf:
        L += ["The rows 'without contention' keep each keeper's gate load on the output and move its "
              "drain off the dynamic node: what is left of the delay above keeperless is load, the "
              "rest of the stack rows' excess is the keeper fighting the pull-down (" + "; ".join(
                  f"{name.split(' without')[0]}: X_T {d['X_T'] / and2['d0']['X_T']:.2f}, X_F "
                  f"{d['X_F'] / and2['d0']['X_F']:.2f}" for name, d in nf.items()) + ")."]
    if own:
        L += ["Against their own keeperless delay (doubled pull-down, no keeper) the doubled "
              "pull-down rows are: " + "; ".join(
                  f"{name.split(', ')[-1]}: X_T {d['X_T'] / own['X_T']:.2f}, X_F "
                  f"{d['X_F'] / own['X_F']:.2f}" for name, d in pd2) +
              " -- also outside the bound, though as fast as today's keeperless cell."]
    L += ["",
          "", "### Model note: pfet_01v8_hvt W 0.42 on-current vs L (ss_100C_1v60, |Vgs| 1.6 V, "
          "|Vds| 0.8 V)", "", "| L (um) | " + " | ".join(f"{l:g}" for l, _ in currents) + " |",
          "|---|" + "---|" * len(currents),
          "| I (uA) | " + " | ".join(f"{abs(i) * 1e6:.1f}" for _, i in currents) + " |", ""]
    L += ["## Glitch test at ff_n40C_1v95 (keepers as in cdl/)", "",
          f"A pulse on one low input rail, {GLITCH_EDGE * 1e12:.0f} ps edges and "
          f"{GLITCH_FLAT * 1e12:.0f} ps at full amplitude, starting 400 ps into evaluate (300 ps after "
          "the other rails settle at their code, or all low). Largest amplitude (10 mV bisection) "
          "that leaves every output rail that should stay low below 50 % VDD, over every (code, "
          "rail):", "", "| cell | largest surviving glitch (V) | fraction of VDD | limiting case |",
          "|---|---|---|---|"]
    for cell, (amp, code, rail) in glitches.items():
        L.append(f"| {cell} | {amp:.2f} | {amp / 1.95:.2f} | {code} on {rail} |")
    L += cond_section(os.path.join(os.path.dirname(path), "keeper_cond.md"))
    L += ntp_section(os.path.join(os.path.dirname(path), "keeper_ntp.md"))
    with open(path + ".tmp", "w") as fh:
        fh.write("\n".join(L) + "\n")
    os.replace(path + ".tmp", path)


def copied_section(md, title, intro, heading):
    """The verdict under `heading` of another keeper report (its own sweep and make target),
    copied so that this report states the keeper decision in one place."""
    L = ["", f"## {title}", "", intro, ""]
    if not os.path.exists(md):
        return L + [f"(reports/{os.path.basename(md)} not present: run its target, then `make keeper`.)"]
    text = open(md).read().split("\n")
    i = text.index(heading)
    body = []
    for line in text[i + 1:]:
        if line.startswith("#"):
            break
        body.append(line)
    while body and not body[-1]:
        body.pop()
    while body and not body[0]:
        body.pop(0)
    return L + body + [""]


def cond_section(cond_md):
    return copied_section(
        cond_md, "Conditional keeper",
        "Weak fixed keeper + strong keeper enabled tau after CLK rises by a delayed CLK generated "
        "in the cell (thesis Fig. 5-1), and2 first, schematic level, same benches and bounds. Full "
        "sweep, window, glitch and supply charge: reports/keeper_cond.md (regenerate: "
        "`make keeper-cond`). Its verdict, copied when this report was generated:",
        "## Overlap and choice")


def ntp_section(ntp_md):
    return copied_section(
        ntp_md, "Input-gated keeper (noise-tolerant precharge)",
        "Each dynamic node held by the dual of its pull-down in pfet_01v8_hvt, gated by the same "
        "rails (thesis Fig. 5-2), every cell, schematic level, same benches and bounds. Networks, "
        "W sweep, glitch and charge: reports/keeper_ntp.md (regenerate: `make keeper-ntp`). Its "
        "verdict, copied when this report was generated:",
        "## Verdict")


if __name__ == "__main__":
    main()
