"""`make foot-study`: does precharging the CLK foot make supply charge per cycle data-independent?
Schematic level (cdl/*.cdl, no layout), tt_025C_1v80, the proofs' protocol (char/proofs_run.py:
every ordered pair of codes with a precharge between, inputs rise 200 ps before CLK rises and
fall 100 ps after CLK falls, 5 fF per output rail). Writes reports/foot_study.md and .csv.

Variants, derived from each hand-written CDL by rewriting its CLK feet (nfet, gate CLK, source
VGND); nothing else changes, and the report says which variant the CDL itself is:
  floating  every foot precharge device removed: feet float in precharge
  pre       every foot node gets one pfet_01v8 W 0.42 L 0.15 (gate CLK, source VPWR)
  shared    all feet of the cell merged into one nfet W 1.04, precharged by one pfet W 0.42

Why: a foot whose branch input is high while CLK is low is charged from the precharging dynamic
node to VDD - Vt and keeps that charge into the next code (the cause of the held a21o/o21a/maj3,
cells/pending/README.md). A precharged foot is charged every precharge and discharged every
evaluate (its CLK nfet is on whatever the data), so its charge is the same each cycle.
"""
import argparse
import concurrent.futures as cf
import csv
import os
import re
import tempfile
import time

import numpy as np

from . import measure as M
from .functions import FUNCTIONS
from .proofs import LOAD
from .proofs_run import DualRailRun
from .spice import ROOT

VARIANTS = ("floating", "pre", "shared")
PFET = "sky130_fd_pr__pfet_01v8 w=0.42 l=0.15"


def feet(text):
    """Names of the CLK feet: drain nodes of nfets with gate CLK and source VGND."""
    out = []
    for line in text.splitlines():
        f = line.split()
        if line.startswith("X") and len(f) > 5 and "nfet" in f[5] and f[2:4] == ["CLK", "VGND"]:
            out.append(f[1])
    if not out:
        raise ValueError("no CLK foot (nfet gate CLK, source VGND) in the netlist")
    return out


def foot_precharges(text, names):
    """Lines of pfets that already precharge one of the feet `names` (gate CLK, source VPWR)."""
    return [l for l in text.splitlines(True) if l.startswith("X") and len(l.split()) > 5 and
            "pfet" in l.split()[5] and l.split()[1] in names and l.split()[2:4] == ["CLK", "VPWR"]]


def floating_feet(text):
    """Feet with no precharge device (the ones the `pre` variant precharges)."""
    names = feet(text)
    done = {l.split()[1] for l in foot_precharges(text, names)}
    return [n for n in names if n not in done]


def variant(text, kind):
    """The CDL text of one variant (see the module doc)."""
    names = feet(text)
    drop = set(foot_precharges(text, names))
    bare = "".join(l for l in text.splitlines(True) if l not in drop)
    if kind == "floating":
        return bare
    if kind == "pre":
        add = "".join(f"XPFOOT{i} {n} CLK VPWR VPB {PFET}\n"
                      for i, n in enumerate(dict.fromkeys(names)))
        return bare.replace(".ends", add + ".ends", 1)
    if kind == "shared":
        keep = [l for l in text.splitlines(True) if l not in drop and
                not (l.startswith("X") and l.split()[1] in names and l.split()[2:4] == ["CLK", "VGND"])]
        body = "".join(keep)
        for n in names:
            body = re.sub(rf"(?<![\w]){re.escape(n)}(?![\w])", "FOOT", body)
        add = (f"XNFOOT FOOT CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.04 l=0.15\n"
               f"XPFOOT FOOT CLK VPWR VPB {PFET}\n")
        return body.replace(".ends", add + ".ends", 1)
    raise ValueError(f"unknown variant {kind!r}")


def cells():
    """Domino cells at drive 1 with a CDL (the converter and latch run other protocols)."""
    return sorted(c for c in FUNCTIONS if c.endswith("_1") and
                  os.path.exists(os.path.join(ROOT, "cdl", f"{c}.cdl")))


def run(cell, kind):
    """One cell, one variant: dict with vector pass, charge range, NED, worst rise delay."""
    text = open(os.path.join(ROOT, "cdl", f"{cell}.cdl")).read()
    ins, outs, func = FUNCTIONS[cell]
    with tempfile.TemporaryDirectory() as tmp:
        path = os.path.join(tmp, f"{cell}.cdl")
        with open(path, "w") as fh:
            fh.write(variant(text, kind))
        cy = DualRailRun(path, cell, list(ins), list(outs), func, corner="tt", load=LOAD).run()
    q = np.array([c["charge"] for c in cy if "charge" in c])
    rise = max(v for c in cy for k, v in c.items() if k.endswith("_rise"))
    return dict(cell=cell, variant=kind, feet=len(set(feet(text))), floating=len(set(floating_feet(text))), ok=all(c["ok"] for c in cy),
                vectors=len(cy), q_min=q.min(), q_max=q.max(), ned=M.ned(q), rise=rise)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--report", default=os.path.join(ROOT, "reports", "foot_study.md"))
    ap.add_argument("--csv", default=os.path.join(ROOT, "reports", "foot_study.csv"))
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    jobs = [(c, v) for c in cells() for v in VARIANTS]
    with cf.ProcessPoolExecutor(a.jobs) as ex:
        res = list(ex.map(run, *zip(*jobs)))
    secs = time.monotonic() - t0
    with open(a.csv, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["cell", "variant", "foot_nodes", "floating_in_cdl", "vectors_ok", "q_min_fC", "q_max_fC", "ned_pct", "rise_max_ps"])
        for r in res:
            w.writerow([r["cell"], r["variant"], r["feet"], r["floating"], r["ok"], f"{r['q_min']*1e15:.3f}",
                        f"{r['q_max']*1e15:.3f}", f"{r['ned']*100:.2f}", f"{r['rise']*1e12:.1f}"])
    by = {(r["cell"], r["variant"]): r for r in res}
    L = ["# Precharged CLK foot: supply charge per cycle at schematic level", "",
         "Regenerate: `make foot-study` (char/foot_study.py; " f"{len(res)} runs, {secs:.0f} s).", "",
         "tt_025C_1v80, the proofs' protocol on the hand-written CDL (no layout, no wiring): every",
         "ordered pair of codes with a precharge between, 5 fF per output rail; charge = VPWR+VPB",
         "per cycle; NED = (max - min) / max. Variants rewrite only the CLK feet: `floating` with no",
         "foot precharge, `pre` one pfet_01v8 W 0.42 per foot node, `shared` one W 1.04 foot for",
         "the whole cell, precharged. Column CDL: which of them cdl/ is. Rise = worst",
         "CLK-to-output 50 % delay.", "",
         "| cell | CDL | foot nodes | NED floating | NED pre | NED shared | Q floating fC | Q pre fC | "
         "Q shared fC | rise floating / pre / shared ps | vectors |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in cells():
        d, p, s = (by[(c, v)] for v in VARIANTS)
        q = lambda r: f"{r['q_min']*1e15:.2f}-{r['q_max']*1e15:.2f}"
        ok = "all pass" if all(r["ok"] for r in (d, p, s)) else "FAIL"
        cdl = "floating" if d["floating"] == d["feet"] else "pre" if d["floating"] == 0 else "mixed"
        L.append(f"| {c} | {cdl} | {d['feet']} | {d['ned']*100:.2f} % | {p['ned']*100:.2f} % | "
                 f"{s['ned']*100:.2f} % | {q(d)} | {q(p)} | {q(s)} | "
                 f"{d['rise']*1e12:.0f} / {p['rise']*1e12:.0f} / {s['rise']*1e12:.0f} | {ok} |")
    L += ["", "Reading: a floating foot is charged from the dynamic node whenever its branch input is",
          "high while CLK is low, and keeps that charge into the next code; a precharged foot is",
          "charged every precharge and discharged every evaluate, whatever the data, so only the",
          "stack nodes above it still depend on the data. Extraction adds the wiring of those",
          "nodes: compare the extracted NED in reports/proofs.md."]
    with open(a.report, "w") as fh:
        fh.write("\n".join(L) + "\n")
    bad = [r for r in res if not r["ok"]]
    if bad:
        raise SystemExit(f"functional failures: {[(r['cell'], r['variant']) for r in bad]}")


if __name__ == "__main__":
    main()
