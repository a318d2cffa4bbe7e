"""Claims of the library shown on extracted netlists (issue 8): every vector at tt/ss/ff,
rail delays and t/f skew, supply charge per cycle against the spec, fast-corner input-glitch
noise; the kit's static nand2_1/xor2_1 measured the same way for comparison.

usage: python -m char.proofs --pex build/pex --report reports/proofs.md --csv reports/proofs.csv
"""
import argparse
import csv
import os
import pathlib
import sys
import time

import numpy as np

from . import measure as M
from .functions import FUNCTIONS, OTHER
from .kit import cell_netlist
from .noise import survives
from .proofs_run import DualRailRun, skew, static_charges

# The specs (README.md states the same numbers; tests/proofs asserts them).
SPEC_NED = 0.10            # supply charge per cycle: (max - min) / max over all ordered code pairs
LOAD = 5e-15               # equal load on every output rail (F)
GLITCH_AMP = 0.8           # V: input glitch at ff_n40C_1v95 that must not fire the wrong rail
GLITCH_WIDTH = 1e-9        # s, at half height
CORNERS = {"tt": ("tt", 1.80, 25.0), "ss": ("ss", 1.60, 100.0), "ff": ("ff", 1.95, -40.0)}
KIT = [("sky130_fd_sc_hd__nand2_1", ["A", "B"], "Y"), ("sky130_fd_sc_hd__xor2_1", ["A", "B"], "X")]


def dual_rail_cells():
    """Cells the dual-rail proofs apply to: the domino gates and the latches (Q = D)."""
    return sorted(list(FUNCTIONS) + [c for c, v in OTHER.items() if v[0] == "latch"])


def spec(cell):
    if cell in FUNCTIONS:
        return FUNCTIONS[cell]
    kind, ins, outs, func = OTHER[cell]
    if kind != "latch":
        raise KeyError(f"{cell}: not a dual-rail domino cell or latch")
    return ins, outs, func


def run_cell(netlist, cell, corner="tt"):
    ins, outs, func = spec(cell)
    model, vdd, temp = CORNERS[corner]
    return DualRailRun(str(netlist), cell, list(ins), list(outs), func, corner=model, vdd=vdd,
                       temp=temp, load=LOAD)


def charges(cycles):
    return [c["charge"] for c in cycles if "charge" in c]


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--pex", required=True)
    ap.add_argument("--report", required=True)
    ap.add_argument("--csv", required=True)
    ap.add_argument("--kit-dir", default="build/char/kit")
    a = ap.parse_args(argv)
    t_start = time.monotonic()
    rows, lines, failed = [], [], []
    cells = [c for c in dual_rail_cells() if (pathlib.Path(a.pex) / f"{c}.spice").exists()]
    summary = ["| cell | corner | vectors ok | rise ps (min-max) | precharge fall ps (max) | "
               "t-f skew ps | Q/cycle fC (min-max) | NED | NSD |", "|---|---|---|---|---|---|---|---|---|"]
    noise = ["| cell | glitch survived at ff_n40C_1v95 (1 ns) | spec glitch passes |", "|---|---|---|"]
    for cell in cells:
        net = pathlib.Path(a.pex) / f"{cell}.spice"
        for corner in CORNERS:
            run = run_cell(net, cell, corner)
            cy = run.run()
            q = charges(cy)
            ok = sum(c["ok"] for c in cy)
            if ok != len(cy) or (corner == "tt" and M.ned(q) > SPEC_NED):
                failed.append(f"{cell} {corner}")
            outs = spec(cell)[1]
            rise = [c[f"{b}_rise"] for c in cy for b in outs if f"{b}_rise" in c]
            fall = [c[f"{b}_fall"] for c in cy for b in outs if f"{b}_fall" in c]
            sk = ", ".join(f"{skew(cy, b) * 1e12:+.1f}" for b in outs)
            summary.append(f"| {cell} | {corner} | {ok}/{len(cy)} | {min(rise) * 1e12:.1f}-{max(rise) * 1e12:.1f} | "
                           f"{max(fall) * 1e12:.1f} | {sk} | {min(q) * 1e15:.2f}-{max(q) * 1e15:.2f} | "
                           f"{100 * M.ned(q):.2f} % | {100 * M.nsd(q):.2f} % |")
            for c in cy:
                for b in outs:
                    rows.append([cell, corner, c["k"], "".join(map(str, c["prev"] or ())), "".join(map(str, c["code"])),
                                 c.get(f"{b}_rail", ""), f"{c.get(f'{b}_rise', float('nan')) * 1e12:.2f}",
                                 f"{c.get(f'{b}_fall', float('nan')) * 1e12:.2f}",
                                 f"{c.get('charge', float('nan')) * 1e15:.3f}", int(c["ok"]), ";".join(c["why"])])
            if corner == "ff":
                spec_ok = survives(run, GLITCH_AMP, GLITCH_WIDTH)
                best = max([amp for amp in np.arange(0.6, 1.35, 0.1) if survives(run, amp, GLITCH_WIDTH)], default=0)
                noise.append(f"| {cell} | {best:.1f} V | {'yes' if spec_ok else 'NO'} |")
                if not spec_ok:
                    failed.append(f"{cell} noise")
    kit = ["| kit cell | Q/cycle fC (min-max) | NED | NSD |", "|---|---|---|---|"]
    for cell, ins, out in KIT:
        q = [x[2] for x in static_charges(cell_netlist(cell, a.kit_dir), cell, ins, out, load=LOAD)]
        kit.append(f"| {cell} | {min(q) * 1e15:.2f}-{max(q) * 1e15:.2f} | {100 * M.ned(q):.1f} % | {100 * M.nsd(q):.1f} % |")
    text = f"""# Proofs after extraction

Regenerate: `make proofs` (runs `python -m char.proofs` on build/pex/*.spice); raw rows in
reports/proofs.csv. Run time {time.monotonic() - t_start:.0f} s.

Method: each cell's extracted netlist (Magic, capacitance) runs every valid dual-rail input
code in a de Bruijn order, so every ordered pair of codes occurs with a precharge between them
(period 4 ns, CLK low = precharge; input rails rise 200 ps before CLK rises and fall 100 ps
after it falls; 50 ps edges; {LOAD * 1e15:.0f} fF on every output rail). A vector passes when at
the end of evaluate exactly one rail of each output pair is above 90 % VDD (the right one) and
the other below 10 %, and at the end of the next precharge both are below 10 %. Rise delay: CLK
rise to the firing rail's rise, 50 %-50 %; fall: CLK fall to its fall. Supply charge per cycle:
the VPWR (+VPB, one source) charge over the evaluate of a code and the precharge after it;
input-source charge is not counted. Corners: tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

Specs: NED <= {100 * SPEC_NED:.0f} % at tt for every cell; an input glitch of {GLITCH_AMP} V,
{GLITCH_WIDTH * 1e9:.0f} ns wide, on any low input rail during evaluate at ff_n40C_1v95 leaves the
quiet output rail below 10 % VDD.

## Vectors, delays, charge
{chr(10).join(summary)}

## Input-glitch noise (ff_n40C_1v95)
{chr(10).join(noise)}

## The kit's static cells measured the same way (tt, same code pairs, same load)
{chr(10).join(kit)}

Static CMOS draws charge only when its output rises (negative values: charge returned to
VPWR through gate coupling), so its charge per cycle depends on the data. The dual-rail cells
charge one dynamic node and one output rail every cycle; the spread that remains (NED above)
comes from what differs between codes: internal stack nodes left charged or discharged, and
series versus parallel pull-downs discharging at different speeds (keeper and output-inverter
crowbar current last longer on the slower path).

Result: {'all checks pass' if not failed else 'FAILED: ' + ', '.join(failed)}
"""
    tmp = a.report + ".tmp"
    pathlib.Path(tmp).write_text(text)
    with open(a.csv + ".tmp", "w", newline="") as fh:
        wr = csv.writer(fh)
        wr.writerow(["cell", "corner", "cycle", "prev", "code", "rail", "rise_ps", "fall_ps", "charge_fC", "ok", "why"])
        wr.writerows(rows)
    os.replace(tmp, a.report)
    os.replace(a.csv + ".tmp", a.csv)
    print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
