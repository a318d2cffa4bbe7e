"""`make keeper-ntp`: the input-gated (noise-tolerant precharge, NTP) keeper at schematic level,
measured with the benches of char/keeper.py and the same bounds. Writes reports/keeper_ntp.md and
reports/keeper_ntp.csv.

Topology (thesis Fig. 5-2; Harris et al. 2003): every hvt keeper device of cdl/<cell>.cdl is
removed and each dynamic node D gets a static pull-up of pfet_01v8_hvt (L 0.15, W swept) from
VPWR: the series/parallel dual of D's nfet pull-down, gated by the same rails (NETWORKS). It
conducts exactly when the pull-down does not: in the null state (every rail low) and in every
valid code that leaves D high, so D is held statically, and it is off in every code that
discharges D, so nothing fights the pull-down once the inputs have risen (only during their
ramp). The dual is checked against the CDL's pull-down by switch-level evaluation
(check_network) before anything is simulated. No gate of the keeper is an output rail: the
output carries only the next stage, the inputs carry one more pfet gate each.

Measurements (char/keeper.py methods unchanged): ss_100C_1v60 evaluate delay (worst code, input
50 % -> output 50 %, 5 fF), inputs 100 ps after CLK and, for the domino gates, 1 ns after CLK
(the conditional keeper's weak point); ff_n40C_1v95 DC NM (unity-gain VIL); the ff glitch spec
of char/noise.py (0.8 V, 1 ns, quiet rail < 10 % VDD) and the keeper sweep's largest 100 ps
glitch; supply charge per cycle at tt (the proofs' protocol). Bounds as reports/keeper.md:
delay <= 1.10 x keeperless at ss, NM >= the kit inv_1's VIL at ff.
"""
import argparse
import concurrent.futures as cf
import csv
import itertools
import multiprocessing as mp
import os
import time

import numpy as np

from . import family_bench as F
from . import keeper as K
from . import keeper_cond as C
from .spice import ROOT

REPORT = os.path.join(ROOT, "reports", "keeper_ntp.md")
CSV = os.path.join(ROOT, "reports", "keeper_ntp.csv")
HVT = "sky130_fd_pr__pfet_01v8_hvt"
W_SWEEP = [0.42, 0.55, 0.7]      # um; 0.42 is the placer's minimum device width
L_NTP = 0.15                      # longer L is slower here (keeper.md model note: L 0.3-0.5 bins)
LATE = 1e-9
SETUP_CORNER = "ss_100C_1v60"   # the converter's A setup (char/converter.py bench), middle
SETUP_LOAD = 5e-15              # of the kit flop's constraint grid, 5 fF per rail


def S(*a):
    return ("s",) + a


def P(*a):
    return ("p",) + a


# Pull-up network per dynamic node: the dual of the node's pull-down in cdl/ (gates = its rails).
NETWORKS = {
    "and2": {"D_T": P("A_T", "B_T"), "D_F": S("A_F", "B_F")},
    "or2": {"D_T": S("A_T", "B_T"), "D_F": P("A_F", "B_F")},
    "a21o": {"D_T": S("B1_T", P("A1_T", "A2_T")), "D_F": P("B1_F", S("A1_F", "A2_F"))},
    "o21a": {"D_T": P("B1_T", S("A1_T", "A2_T")), "D_F": S("B1_F", P("A1_F", "A2_F"))},
    "xor2": {"D_T": S(P("A_T", "B_F"), P("A_F", "B_T")), "D_F": S(P("A_T", "B_T"), P("A_F", "B_F"))},
    "mux2": {"D_T": S(P("S_F", "A0_T"), P("S_T", "A1_T")),
             "D_F": S(P("S_F", "A0_F"), P("S_T", "A1_F"))},
    "maj3": {"D_T": P(S("A_T", "B_T"), S("C_T", P("A_T", "B_T"))),
             "D_F": P(S("A_F", "B_F"), S("C_F", P("A_F", "B_F")))},
    # xor3: the dual of C_F.(B_F.A_T + B_T.A_F) + C_T.(B_T.A_T + B_F.A_F), 10 devices per node
    "xor3": {"D_T": S(P("C_F", S(P("B_F", "A_T"), P("B_T", "A_F"))),
                      P("C_T", S(P("B_T", "A_T"), P("B_F", "A_F")))),
             "D_F": S(P("C_T", S(P("B_F", "A_T"), P("B_T", "A_F"))),
                      P("C_F", S(P("B_T", "A_T"), P("B_F", "A_F"))))},
    "s2dr": {"D_T": "AP", "D_F": "AN"},
    # latch: Y_T pulls down through Y_F.D_T or Q_T (the hold branch): dual (Y_F + D_T).Q_T
    "latch": {"Y_T": S(P("Y_F", "D_T"), "Q_T"), "Y_F": S(P("Y_T", "D_F"), "Q_F")},
}


def conducts(net, high):
    """Switch level: does the pfet network `net` conduct with the nets in `high` high?"""
    if isinstance(net, str):
        return net not in high
    parts = [conducts(a, high) for a in net[1:]]
    return all(parts) if net[0] == "s" else any(parts)


def pulldown_conducts(cell, node, high):
    """Switch level: is `node` connected to VGND through the CDL's nfets whose gates are high?"""
    adj = {}
    for n, d, g, s, b, m, w, l_ in F.devices(cell):
        if "nfet" in m and (g in high or g == "CLK"):
            adj.setdefault(d, set()).add(s)
            adj.setdefault(s, set()).add(d)
    seen, todo = {node}, [node]
    while todo:
        for x in adj.get(todo.pop(), ()):
            if x not in seen:
                seen.add(x)
                todo.append(x)
    return "VGND" in seen


def check_network(cell):
    """[problems]: over every partial code (each input 0, 1 or null) the keeper network and the
    pull-down never conduct together; over the null state and every valid code exactly one does.
    Domino gates only (the converter's and latch's gates are internal nets)."""
    if F.kind(cell) != "domino":
        return []
    ins = F.CELLS[F.base(cell)]["ins"]
    bad = []
    for vals in itertools.product((0, 1, None), repeat=len(ins)):
        high = {f"{p}_{'T' if v else 'F'}" for p, v in zip(ins, vals) if v is not None}
        full = all(v is not None for v in vals) or all(v is None for v in vals)
        for d, net in NETWORKS[F.base(cell)].items():
            k, pd = conducts(net, high), pulldown_conducts(cell, d, high)
            if (k and pd) or (full and not (k or pd)):
                bad.append(f"{d} at {dict(zip(ins, vals))}: keeper {k}, pull-down {pd}")
    return bad


def devices_of(net, top, bot, w, out, tag):
    """Append the pfet lines of `net` between `top` and `bot` to `out`."""
    if isinstance(net, str):
        out.append(f"XKN{len(out)}_{tag} {top} {net} {bot} VPB {HVT} w={w:g} l={L_NTP:g}")
        return
    if net[0] == "p":
        for a in net[1:]:
            devices_of(a, top, bot, w, out, tag)
        return
    nodes = [top] + [f"KN{len(out)}_{k}_{tag}" for k in range(len(net) - 2)] + [bot]
    for k, a in enumerate(net[1:]):
        devices_of(a, nodes[k], nodes[k + 1], w, out, tag)


def count(net):
    return 1 if isinstance(net, str) else sum(count(a) for a in net[1:])


def netlist(cell, w):
    """The NTP variant of cdl/<cell>.cdl (every hvt keeper device replaced); returns its path."""
    out = [f"* NTP keepers: dual pull-up networks, {HVT} W {w:g} L {L_NTP:g}"]
    for d, net in NETWORKS[F.base(cell)].items():
        devices_of(net, d, "VPWR", w, out, d)
    return C.rekeep(cell, out, f"ntp_w{w:g}", f"NTP keeper W {w:g}", "char/keeper_ntp.py")


def converter_setup(path, cell):
    """Worst A -> CLK setup (s) of a converter netlist at SETUP_CORNER over both A edges, and
    the CLK -> rail delay with A settled long before (the bench's reference), worst edge."""
    from . import converter as CV
    cs, as_ = CV.kit_constraint_index(SETUP_CORNER)
    c, a = cs[len(cs) // 2] * 1e-9, as_[len(as_) // 2] * 1e-9
    b = CV.ConverterBench(path, cell, SETUP_CORNER)
    setup = max(b.constraint("setup_rising", v, c, a, SETUP_LOAD) for v in (0, 1))
    ref = max(b._constraint_run("setup_rising", v, c, a, c / 0.6 + a / 0.6 + 1e-9, SETUP_LOAD)
              for v in (0, 1))
    return setup, ref


def ratios(d, d0):
    return {r: d[r] / d0[r] for r in d0 if r in d}


def point(args):
    """One (cell, W): delay ratios (100 ps, and 1 ns for domino gates), NM, glitches, charge."""
    cell, w = args
    t0 = time.time()
    path = netlist(cell, w)
    (d, bad), (d0, bad0) = K.delays_ss(cell, netlist_path=path), K.delays_ss(cell, keeper=False)
    res = dict(cell=cell, w=w, d=d, d0=d0, fails=bad + bad0, late=None, charge=None,
               spec=None)
    if F.kind(cell) == "domino":
        dl, dl0, badl = C.ratio_at(cell, LATE, path)
        res["late"] = (dl, dl0)
        res["fails"] += badl
    res["nm"] = {k: v[0] for k, v in K.noise_margins(cell, netlist_path=path).items()}
    res["glitch100"] = K.largest_glitch(cell, netlist_path=path)[0]
    if F.kind(cell) in ("domino", "latch"):
        res["spec"] = C.glitch(cell, path, C.GLITCH_AFTER)
    if F.kind(cell) == "domino":
        q, ok = C.charge(cell, path)
        res["charge"] = (q.min(), q.max(), q.mean(), ok)
    res["setup"] = converter_setup(path, cell) if F.kind(cell) == "s2dr" else None
    res["secs"] = time.time() - t0
    return res


def reference(cell):
    """The CDL as drawn: delay ratio at 100 ps and charge, for comparison."""
    (d, bad), (d0, _) = K.delays_ss(cell), K.delays_ss(cell, keeper=False)
    q = setup = None
    if F.kind(cell) == "domino":
        qq, ok = C.charge(cell, F.netlist(cell))
        q = (qq.min(), qq.max(), qq.mean(), ok)
    if F.kind(cell) == "s2dr":
        setup = converter_setup(F.netlist(cell), cell)
    return cell, ratios(d, d0), q, setup


def ok(p, nm_bound):
    r = ratios(p["d"], p["d0"])
    late = ratios(*p["late"]) if p["late"] else {}
    return (not p["fails"] and all(v <= K.DELAY_BOUND for v in list(r.values()) + list(late.values()))
            and all(p["nm"].get(k, 0) >= nm_bound for k in p["d0"])
            and (p["spec"] is None or p["spec"][0]))


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--report", default=REPORT)
    ap.add_argument("--csv", default=CSV)
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--cells", nargs="*", default=K.CELLS_1)
    a = ap.parse_args(argv)
    t0 = time.time()
    problems = {c: check_network(c) for c in a.cells}
    if any(problems.values()):
        raise SystemExit("keeper_ntp: network is not the pull-down's dual:\n" +
                         "\n".join(f"{c}: {p}" for c, ps in problems.items() for p in ps))
    nm_bound = K.kit_inv_vil()
    with cf.ProcessPoolExecutor(a.jobs, mp_context=mp.get_context("spawn")) as ex:
        pts = list(ex.map(point, [(c, w) for c in a.cells for w in W_SWEEP]))
        refs = {c: (r, q, su) for c, r, q, su in ex.map(reference, a.cells)}
    write_csv(a.csv, pts)
    write_report(a.report, pts, refs, nm_bound, time.time() - t0)


def write_csv(path, pts):
    rows = []
    for p in pts:
        r, late = ratios(p["d"], p["d0"]), ratios(*p["late"]) if p["late"] else {}
        for rail in sorted(p["d0"]):
            rows.append(dict(cell=p["cell"], w=p["w"], rail=rail,
                             delay_ps=f"{p['d'][rail] * 1e12:.4f}" if rail in p["d"] else "",
                             keeperless_ps=f"{p['d0'][rail] * 1e12:.4f}",
                             ratio=f"{r[rail]:.5f}" if rail in r else "",
                             ratio_late=f"{late[rail]:.5f}" if rail in late else "",
                             nm_v=f"{p['nm'].get(rail, float('nan')):.5f}",
                             glitch100_v=f"{p['glitch100']:.3f}",
                             spec_ok="" if p["spec"] is None else p["spec"][0],
                             q_mean_fc="" if p["charge"] is None else f"{p['charge'][2] * 1e15:.3f}"))
    with open(path, "w", newline="") as fh:
        wr = csv.DictWriter(fh, fieldnames=list(rows[0]))
        wr.writeheader()
        wr.writerows(rows)


def _r(x):
    return " / ".join(f"{x[k]:.3f}" for k in sorted(x))


def write_report(path, pts, refs, nm_bound, secs):
    L = ["# Input-gated keeper (noise-tolerant precharge; thesis Fig. 5-2), schematic level", "",
         f"Regenerate: `make keeper-ntp` (runs `python -m char.keeper_ntp`; also writes "
         f"reports/keeper_ntp.csv). {secs:.0f} s on this machine.", "",
         "## Topology", "",
         "Every pfet_01v8_hvt keeper device of cdl/<cell>.cdl is removed; each dynamic node gets a "
         f"static pull-up of pfet_01v8_hvt (L {L_NTP:g}, W swept) from VPWR: the series/parallel "
         "dual of its nfet pull-down, gated by the same rails. It conducts exactly when the "
         "pull-down does not (checked by switch-level evaluation against the CDL over every "
         "partial code before simulating): D is held statically in the null state and in every "
         "code that leaves it high, and nothing fights the pull-down once the inputs have risen. "
         "No keeper gate is an output rail; each input rail carries one more pfet gate per "
         "device it drives.", "",
         "| cell | node | network (s = series, p = parallel; gates) | devices |",
         "|---|---|---|---|"]
    for c in sorted({p["cell"] for p in pts}, key=lambda c: K.CELLS_1.index(c) if c in K.CELLS_1 else 99):
        for d, net in NETWORKS[F.base(c)].items():
            L.append(f"| {F.base(c)} | {d} | `{fmt(net)}` | {count(net)} |")
    L += ["", "## Method and bounds", "",
          "char/keeper.py benches unchanged: delay at ss_100C_1v60 (worst code, 5 fF, inputs "
          "100 ps after CLK; domino gates also 1 ns after CLK), DC NM at ff_n40C_1v95, "
          f"bounds delay <= {K.DELAY_BOUND:.2f} x keeperless and NM >= {nm_bound:.3f} V (kit "
          "inv_1 VIL at ff, computed in this run). Glitch: the spec of char/noise.py (0.8 V, "
          "1 ns, quiet rail < 10 % VDD at ff; domino gates and latch) and the largest 100 ps "
          "pulse of the keeper sweep. Charge (domino gates): tt, the proofs' protocol, every "
          "ordered pair of codes.", "",
          "## Results", "",
          "| cell | W (um) | delay / keeperless at 100 ps (rails) | at 1 ns | NM (V) | 0.8 V 1 ns glitch | largest 100 ps glitch (V) | Q/cycle mean (fC) | both bounds |",
          "|---|---|---|---|---|---|---|---|---|"]
    for p in pts:
        late = _r(ratios(*p["late"])) if p["late"] else "-"
        spec = "-" if p["spec"] is None else ("pass" if p["spec"][0] else "**fail**")
        q = "-" if p["charge"] is None else f"{p['charge'][2] * 1e15:.2f}"
        L.append(f"| {F.base(p['cell'])} | {p['w']:g} | {_r(ratios(p['d'], p['d0']))} | {late} | "
                 f"{_r(p['nm'])} | {spec} | {p['glitch100']:.2f} | {q} | "
                 f"{'**yes**' if ok(p, nm_bound) else 'no'} |")
    L += ["", "Rails in alphabetical order (X_F / X_T, Q_F / Q_T).", "",
          "## Against the keeper in cdl/ (as drawn)", "",
          "| cell | cdl delay / keeperless at 100 ps | cdl Q/cycle mean (fC) | NTP W 0.42 Q/cycle mean (fC) |",
          "|---|---|---|---|"]
    for c, (r, q, _) in refs.items():
        p = next(x for x in pts if x["cell"] == c and x["w"] == W_SWEEP[0])
        qn = "-" if p["charge"] is None else f"{p['charge'][2] * 1e15:.2f}"
        L.append(f"| {F.base(c)} | {_r(r)} | {'-' if q is None else f'{q[2] * 1e15:.2f}'} | {qn} |")
    conv = [(c, refs[c][2]) for c in refs if refs[c][2]]
    if conv:
        L += ["", f"## Converter: A setup ({SETUP_CORNER}, char/converter.py bench)", "",
              "The keeper of the rail that must stay quiet is gated by the converter's own input "
              "buffer (AP, AN) instead of the output: while A is still switching near the CLK "
              "edge it is off. Setup = the smallest A -> CLK time (50 % - 50 %) that still fires "
              "the new rail within 10 % of its settled delay with the other rail quiet, worst A "
              "edge, middle of the kit flop's constraint grid, 5 fF per rail; latency = setup + "
              "that CLK -> rail delay.", "",
              "| cell | keeper | A setup (ps) | CLK -> rail (ps) | latency (ps) |", "|---|---|---|---|---|"]
        for c, (su, ref) in conv:
            L.append(f"| {F.base(c)} | cdl (as drawn) | {su * 1e12:.0f} | {ref * 1e12:.0f} | {(su + ref) * 1e12:.0f} |")
            for p in (x for x in pts if x["cell"] == c):
                su2, ref2 = p["setup"]
                L.append(f"| {F.base(c)} | NTP W {p['w']:g} | {su2 * 1e12:.0f} | {ref2 * 1e12:.0f} | "
                         f"{(su2 + ref2) * 1e12:.0f} |")
    L += ["", "## Verdict", ""]
    for c in refs:
        good = [p for p in pts if p["cell"] == c and ok(p, nm_bound)]
        if good:
            p = min(good, key=lambda x: x["w"])
            L.append(f"- {F.base(c)}: **overlap**; NTP at W {p['w']:g} (the narrowest inside both "
                     f"bounds): delay {_r(ratios(p['d'], p['d0']))} x keeperless, NM {_r(p['nm'])} V.")
            if p["setup"] and refs[c][2] and sum(p["setup"]) > sum(refs[c][2]):
                L[-1] += (f" But its A setup grows {refs[c][2][0] * 1e12:.0f} -> {p['setup'][0] * 1e12:.0f} ps "
                          f"and the latency setup + CLK -> rail {sum(refs[c][2]) * 1e12:.0f} -> "
                          f"{sum(p['setup']) * 1e12:.0f} ps: slower as a converter, not adopted.")
        else:
            best = min((p for p in pts if p["cell"] == c),
                       key=lambda x: max(ratios(x["d"], x["d0"]).values()))
            L.append(f"- {F.base(c)}: **no overlap**; fastest NTP (W {best['w']:g}) costs "
                     f"{_r(ratios(best['d'], best['d0']))} x keeperless (NM {_r(best['nm'])} V)"
                     + ("; it fails the 0.8 V / 1 ns glitch spec" if best["spec"] and not best["spec"][0]
                        else "") + ".")
    with open(path, "w") as fh:
        fh.write("\n".join(L) + "\n")


def fmt(net):
    if isinstance(net, str):
        return net
    return f"{net[0]}(" + ", ".join(fmt(a) for a in net[1:]) + ")"


if __name__ == "__main__":
    main()
