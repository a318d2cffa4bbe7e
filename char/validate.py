"""`make char-validate`: kit nand2_1 / xor2_1 characterized here beside the kit Liberty.

Writes reports/char_validation.md and .csv together, only after every run succeeded.
"""
import argparse
import csv
import io
import itertools
import os
import platform
import re
import shutil
import subprocess
import tempfile
import time

import numpy as np

from . import kit
from . import measure as M
from .cell import CellBench, arcs
from .spice import ROOT

CELLS = {  # cell: (output, function)
    "nand2_1": ("Y", lambda v: not (v["A"] and v["B"])),
    "xor2_1": ("X", lambda v: bool(v["A"]) != bool(v["B"])),
}
POINTS = [(0, 0), (0, 6), (6, 0), (6, 6), (3, 3), (1, 4), (4, 1)]  # (slew idx, load idx)
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CHARGE_LOAD, CHARGE_RAMP = 5e-15, 50e-12
BUILD = os.path.join(ROOT, "build", "char", "kit")


def write_all(files):
    """Write {path: text} all-or-nothing: temps first, renames last, temps removed on error."""
    tmps = []
    try:
        for path, text in files.items():
            tmp = f"{path}.tmp{os.getpid()}"
            tmps.append(tmp)
            with open(tmp, "w") as fh:
                fh.write(text)
        for (path, _), tmp in zip(files.items(), tmps):
            os.replace(tmp, path)
    finally:
        for tmp in tmps:
            if os.path.exists(tmp):
                os.remove(tmp)


def timing_rows(cell, points=POINTS):
    """CSV rows: ours (estimated junctions), ours without junctions, kit Liberty."""
    out, func = CELLS[cell]
    lib = kit.liberty_cell(cell)
    benches = {j: CellBench(kit.cell_netlist(cell, BUILD, junctions=j), cell, out)
               for j in (True, False)}
    rows = []
    for pin, sense, side in arcs(benches[True].inputs, func):
        ref = next(t for t in lib["timing"] if t["related_pin"] == pin and t["sense"] == sense)
        for i, j in points:
            i1, i2, _ = ref["tables"]["cell_rise"]
            slew, load = i1[i] * 1e-9, i2[j] * 1e-12
            got = {jn: b.timing_point(pin, side, slew, load) for jn, b in benches.items()}
            for kind in KINDS:
                kit_v = ref["tables"][kind][2][i, j]
                ours, raw = got[True][kind] * 1e9, got[False][kind] * 1e9
                rows.append(dict(cell=cell, pin=pin, sense=sense,
                                 side=_side(side),
                                 i=i, j=j, slew_ns=i1[i], load_pf=i2[j], kind=kind,
                                 ours_ns=f"{ours:.6g}", nojunc_ns=f"{raw:.6g}",
                                 kit_ns=f"{kit_v:.6g}",
                                 diff_pct=f"{100 * (ours - kit_v) / kit_v:.2f}"))
    return rows


def charge_rows(cell):
    """Supply charge for every ordered pair of distinct input codes (fixed load and ramp)."""
    out, func = CELLS[cell]
    b = CellBench(kit.cell_netlist(cell, BUILD), cell, out)
    codes = list(itertools.product((0, 1), repeat=len(b.inputs)))
    rows = []
    for c0, c1 in itertools.permutations(codes, 2):
        q, q_in = b.transition_charge(c0, c1, CHARGE_RAMP, CHARGE_LOAD)
        f0, f1 = func(dict(zip(b.inputs, c0))), func(dict(zip(b.inputs, c1)))
        rows.append(dict(cell=cell, code0="".join(map(str, c0)), code1="".join(map(str, c1)),
                         flips=sum(a != b_ for a, b_ in zip(c0, c1)),
                         out=f"{int(f0)}->{int(f1)}", q_vpwr_fC=q * 1e15, q_inputs_fC=q_in * 1e15))
    return rows, b


def static_rows(cell, b):
    out, func = CELLS[cell]
    lib = kit.liberty_cell(cell)
    leak = []
    raw = CellBench(kit.cell_netlist(cell, BUILD, junctions=False), cell, out)
    for code in itertools.product((0, 1), repeat=len(b.inputs)):
        when = "&".join(("" if v else "!") + p for p, v in zip(b.inputs, code))
        leak.append((when, b.leakage(code) * 1e9, raw.leakage(code) * 1e9,
                     lib["leakage"].get(when)))
    caps, nm = [], []
    first = {}
    for pin, sense, side in arcs(b.inputs, func):  # one inverting side code per input pin
        if sense == "negative_unate":
            first.setdefault(pin, side)
    for pin, side in first.items():
        r, f = b.pin_cap(pin, side)
        caps.append((pin, _side(side), r * 1e15, f * 1e15, lib["cap"][pin] * 1e3))
        nm.append((pin, _side(side), b.dc_transfer(pin, side)))
    return leak, caps, nm


def _side(side):
    return " ".join(f"{k}={v}" for k, v in side.items())


def _stats(vals):
    v = np.array(vals)
    return f"{np.mean(v):+.1f} | {np.min(v):+.1f} | {np.max(v):+.1f}"


def report(trows, crows, statics, elapsed, junc=None):
    L = ["# Characterization driver validation (issue 4)", "",
         "Regenerate: `make char-validate` (runs `python -m char.validate`); every number below "
         "comes from that run. Raw points: `reports/char_validation.csv`.", "",
         f"Host: {platform.machine()}, ngspice via libngspice (one session per cell/variant), "
         f"corner tt (build/models/tt.spice), 25 C, VPWR = VPB = 1.80 V. Run time {elapsed:.0f} s.",
         "", "## Set-up", "",
         "- DUT: the kit netlist `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, copied "
         "into `build/char/kit/<cell>.spice` with estimated junctions (kit files untouched).",
         f"- Junction estimate: {kit.JUNCTION_RULE} The two lengths are those of the kit's hd "
         "layouts (contacted end diffusion, diffusion between two gates); the table at the end "
         "sets the rule's drain/source areas per net beside a Magic extraction of the kit's "
         "own layout. Column `no junc` is the kit netlist as published (no ad/as/pd/ps).",
         "- Stimulus: full-swing linear ramp of length slew/0.6 (the kit index is the 20-80 % "
         "time); delay 50 %-50 %, transition 20-80 %; other inputs at the first sensitizing "
         "code; load a capacitor on the output. tran max step ramp/20 clipped to [2, 10] ps, reltol 1e-4.",
         "- Reference: `sky130_fd_sc_hd__tt_025C_1v80.lib`, same (slew, load) index points "
         f"{POINTS} as (index_1, index_2).", "",
         "## Timing: ours vs kit Liberty", "",
         "Difference (ours - kit)/kit in %, over all arcs and points: mean | min | max.", "",
         "| cell | table | n | mean | min | max | no junc: mean | min | max |",
         "|---|---|---|---|---|---|---|---|---|"]
    for cell in CELLS:
        for kind in KINDS:
            rs = [r for r in trows if r["cell"] == cell and r["kind"] == kind]
            d = [float(r["diff_pct"]) for r in rs]
            d0 = [100 * (float(r["nojunc_ns"]) - float(r["kit_ns"])) / float(r["kit_ns"])
                  for r in rs]
            L.append(f"| {cell} | {kind} | {len(rs)} | {_stats(d)} | {_stats(d0)} |")
    L += ["", "### Reading the differences", "",
          "Mean (ours - kit)/kit in % by load: light = load index 0-1, heavy = 4-6; delays and "
          "transitions pooled per output edge. `no junc` is the same without junction areas.", "",
          "| cell | output edge | light, ours | light, no junc | heavy, ours | heavy, no junc |",
          "|---|---|---|---|---|---|"]
    for cell in CELLS:
        for edge in ("rise", "fall"):
            cols = []
            for js in ((0, 1), (4, 5, 6)):
                rs = [r for r in trows if r["cell"] == cell and edge in r["kind"]
                      and r["j"] in js]
                for key in ("ours_ns", "nojunc_ns"):
                    cols.append(np.mean([100 * (float(r[key]) - float(r["kit_ns"]))
                                         / float(r["kit_ns"]) for r in rs]))
            L.append(f"| {cell} | {edge} | " + " | ".join(f"{c:+.1f}" for c in cols) + " |")
    L += ["",
          "- Heavy loads measure drive strength, where parasitics hardly matter (both columns "
          "agree): the continuous sky130 models give the hvt pfets less current than the model "
          "set behind the kit tables, so output rises are slower; nfet-driven falls agree more "
          "closely. This is the model set, not the driver.",
          "- Light loads measure the cell's own capacitance. The kit netlist has no junctions "
          "and no wiring; our junction estimate closes part of the gap (compare the columns), "
          "the rest is wire and coupling capacitance of the real layout (the kit tables come "
          "from extracted cells) and, for xor2_1, its internal node and output diffusion, "
          "which the rule counts as narrow shared diffusion while the layout has wider "
          "contacted regions. Hence xor2_1 stays fast at light loads.",
          "- The large relative errors at (slew 1.5 ns, load 0.0005 pF) are small absolute "
          "ones on a tiny delay: with a 2.5 ns input ramp, the output crosses 50 % when the "
          "input is at the gate's switching threshold VM (DC table below), not at VDD/2. A VM "
          "below VDD/2 from the weaker pfets moves falling outputs earlier and can make the "
          "50 %-50 % delay negative; a few tens of mV in VM are tens of ps here.",
          "", "Per point (ns), slew index i / load index j:", "",
          "| cell | arc | side | i,j | slew ns | load pF | table | ours | no junc | kit | diff % |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in trows:
        L.append(f"| {r['cell']} | {r['pin']} {r['sense'].split('_')[0]} | {r['side']} | "
                 f"{r['i']},{r['j']} | {r['slew_ns']:.4g} | {r['load_pf']:.4g} | {r['kind']} | "
                 f"{float(r['ours_ns']):.4f} | {float(r['nojunc_ns']):.4f} | "
                 f"{float(r['kit_ns']):.4f} | {r['diff_pct']} |")
    L += ["", "## Supply charge per input transition", "",
          f"Load {CHARGE_LOAD * 1e15:.0f} fF, input ramps {CHARGE_RAMP * 1e12:.0f} ps (full "
          "swing), every ordered pair of distinct input codes, each started from the DC "
          "operating point of the first code.",
          "Accounting rule: Q = -integral of the current of the one source that feeds VPWR and "
          "VPB (the n-well is tied to VPWR in a row), from the start of the input edge to the "
          "end of the settle window (leakage in that window included). Charge delivered by the "
          "input sources is not counted in Q (it belongs to the driving stage); it is listed "
          "apart as `Q inputs`. Gate-drain coupling returns charge into VPWR on some edges, so "
          "Q can be negative.", "",
          "| cell | code AB | -> | flips | out | Q VPWR fC | Q inputs fC |",
          "|---|---|---|---|---|---|---|"]
    for r in crows:
        L.append(f"| {r['cell']} | {r['code0']} | {r['code1']} | {r['flips']} | {r['out']} | "
                 f"{r['q_vpwr_fC']:.3f} | {r['q_inputs_fC']:.3f} |")
    L += ["", "NED = (max-min)/max, NSD = sigma/mean (population sigma) of Q VPWR:", "",
          "| cell | set | n | min fC | max fC | mean fC | NED | NSD |", "|---|---|---|---|---|---|---|---|"]
    for cell in CELLS:
        rs = [r for r in crows if r["cell"] == cell]
        for name, sub in (("all transitions", rs),
                          ("output switches", [r for r in rs if r["out"][0] != r["out"][-1]]),
                          ("single-input flips", [r for r in rs if r["flips"] == 1])):
            q = [r["q_vpwr_fC"] for r in sub]
            L.append(f"| {cell} | {name} | {len(q)} | {min(q):.2f} | {max(q):.2f} | "
                     f"{np.mean(q):.2f} | {M.ned(q):.2f} | {M.nsd(q):.2f} |")
    L += ["", "Q VPWR of a static cell depends on the code pair: an output rise charges the load "
          "and the cell from VPWR, an output fall or a non-switching flip draws little or even "
          "returns charge (gate coupling), so min < 0 and NED > 1, and NSD is large because "
          "the mean is small. Each transition starts from the DC state of its first code; in "
          "a running circuit internal stack nodes also remember earlier codes.",
          "", "## Static measures", "", "Leakage power from VPWR+VPB (pW) per input state vs the "
          "kit's leakage_power (given in nW, shown in pW):", "",
          "| cell | when | ours pW | no junc pW | kit pW |", "|---|---|---|---|---|"]
    for cell, (leak, caps, nm) in statics.items():
        for when, ours, raw, ref in leak:
            L.append(f"| {cell} | {when} | {ours * 1e3:.2f} | {raw * 1e3:.2f} | "
                     f"{ref * 1e3:.2f} |")
    L += ["", "Leakage is a few pW either way: subthreshold and junction currents of these "
          "models at 25 C differ from those behind the kit tables, and the estimated "
          "junctions add diode leakage (compare the two columns). Not used for timing."]
    L += ["", "Input capacitance from the input source's charge over a 50 ps edge / VDD "
          "(load 5 fF, Miller charge included) vs the kit pin `capacitance`:", "",
          "| cell | pin | side | rise fF | fall fF | kit fF |", "|---|---|---|---|---|---|"]
    for cell, (leak, caps, nm) in statics.items():
        for pin, side, r, f, ref in caps:
            L.append(f"| {cell} | {pin} | {side} | {r:.3f} | {f:.3f} | {ref:.3f} |")
    L += ["", "DC transfer (2 mV steps) and unity-gain noise margins (no kit reference):", "",
          "| cell | pin | side | VIL | VIH | VOL | VOH | NML | NMH | VM |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for cell, (leak, caps, nm) in statics.items():
        for pin, side, d in nm:
            L.append(f"| {cell} | {pin} | {side} | " + " | ".join(
                f"{d[k]:.3f}" for k in ("VIL", "VIH", "VOL", "VOH", "NML", "NMH", "VM")) + " |")
    L += ["", "## Junction estimate vs the kit layout", ""]
    if not junc:
        L.append("`magic` not found: comparison skipped.")
    else:
        L += ["Total drain+source area per net and device type (um^2): the rule vs Magic "
              "`ext2spice` of the kit's .mag (libs.ref/sky130_fd_sc_hd/mag).", "",
              "| cell | net | type | rule | layout |", "|---|---|---|---|---|"]
        for cell, rows in junc.items():
            for (net, typ), (a, b) in sorted(rows.items()):
                L.append(f"| {cell} | {net} | {typ} | {a:.4f} | {b:.4f} |")
            ra, la = sum(a for a, _ in rows.values()), sum(b for _, b in rows.values())
            L.append(f"| {cell} | all | | {ra:.4f} | {la:.4f} |")
    return "\n".join(L) + "\n"


def _areas(subckt):
    """{(net, n/p): total ad+as} of X...fet lines carrying ad=/as=."""
    out = {}
    for line in subckt.splitlines():
        f = line.split()
        if not (f and f[0][:1].upper() == "X" and "fet" in line):
            continue
        typ = "p" if "pfet" in line else "n"
        for net, key in ((f[1], "ad"), (f[3], "as")):
            v = float(re.search(rf"\b{key}=(\S+)", line).group(1))
            out[(net, typ)] = out.get((net, typ), 0.0) + v
    return out


def junction_check(cells):
    """Rule areas vs Magic extraction of the kit layout, if magic is installed."""
    magic = shutil.which("magic")
    if not magic:
        return {}
    rc = os.path.join(kit.PDK, "libs.tech", "magic", "sky130A.magicrc")
    res = {}
    with tempfile.TemporaryDirectory() as d:
        for cell in cells:
            name = f"{kit.LIB}__{cell}"
            tcl = os.path.join(d, "x.tcl")
            open(tcl, "w").write("\n".join([
                f"addpath {os.path.join(kit.PDK, 'libs.ref', kit.LIB, 'mag')}", f"load {name}",
                "extract do local", "extract all", "ext2spice lvs", f"ext2spice -o {cell}.spice",
                "quit -noprompt", ""]))
            subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", rc, tcl], cwd=d,
                           check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
                           timeout=120)
            lay = _areas(open(os.path.join(d, f"{cell}.spice")).read())
            rule = _areas(kit.add_junctions(kit.kit_subckt(cell)))
            res[cell] = {k: (rule.get(k, 0.0), lay.get(k, 0.0)) for k in set(rule) | set(lay)}
    return res


def run(report_path, csv_path, cells=tuple(CELLS)):
    t = time.time()
    trows, crows, statics = [], [], {}
    for cell in cells:
        trows += timing_rows(cell)
        cr, b = charge_rows(cell)
        crows += cr
        statics[cell] = static_rows(cell, b)
    buf = io.StringIO()
    w = csv.DictWriter(buf, fieldnames=list(trows[0]))
    w.writeheader()
    w.writerows(trows)
    junc = junction_check(cells)
    text = report(trows, crows, statics, time.time() - t, junc)
    write_all({csv_path: buf.getvalue(), report_path: text})
    return trows, crows, statics


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--report", default="reports/char_validation.md")
    ap.add_argument("--csv", default="reports/char_validation.csv")
    a = ap.parse_args()
    trows, crows, statics = run(a.report, a.csv)
    # Summary on stdout (the report has the details).
    for cell in CELLS:
        for kind in KINDS:
            d = [float(r["diff_pct"]) for r in trows if r["cell"] == cell and r["kind"] == kind]
            print(f"{cell:8s} {kind:16s} ours-kit %: mean {np.mean(d):+6.1f} "
                  f"min {min(d):+6.1f} max {max(d):+6.1f}")
        q = [r["q_vpwr_fC"] for r in crows if r["cell"] == cell]
        print(f"{cell:8s} supply charge fC {min(q):.2f}..{max(q):.2f}  "
              f"NED {M.ned(q):.2f}  NSD {M.nsd(q):.2f}")
    print(f"wrote {a.report} {a.csv}")


if __name__ == "__main__":
    main()
