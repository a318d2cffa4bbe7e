"""Writes reports/and2.md: area of skedl_dr__and2_1 against the kit's and2_1 and a WDDL AND2
(and2_1 on the t rail + or2_1 on the f rail), and the extracted capacitance balance of its
output rails and dynamic nodes.

usage: python -m verify.report_and2 BUILD_DIR OUT.md
"""
import pathlib
import re
import sys

from verify.drc import cell_width
from verify.magic import PDK_ROOT, PDK
from verify.parasitics import mismatch, wiring_caps

CELL = "skedl_dr__and2_1"
KIT_LEF = PDK_ROOT / PDK / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
HEIGHT = 2.72


def kit_size(cell):
    m = re.search(rf"MACRO {cell}\n.*?SIZE ([0-9.]+) BY ([0-9.]+)", KIT_LEF.read_text(), re.S)
    return float(m.group(1)), float(m.group(2))


def device_terms(spice_path):
    """Per net: drain/source junction area (um^2), perimeter (um) and gate area (um^2) of the
    transistors that touch it, from the extracted X cards."""
    terms = {}
    for line in open(spice_path):
        if not line.startswith("X"):
            continue
        tok = line.split()
        d, g, s = tok[1:4]
        p = dict(t.split("=") for t in tok if "=" in t)
        w, l = float(p["w"]), float(p["l"])
        for net, a, per in ((d, p.get("ad", "0"), p.get("pd", "0")), (s, p.get("as", "0"), p.get("ps", "0"))):
            t = terms.setdefault(net, [0.0, 0.0, 0.0])
            t[0] += float(a)
            t[1] += float(per)
        terms.setdefault(g, [0.0, 0.0, 0.0])[2] += w * l
    return terms


def main(build, out):
    build = pathlib.Path(build)
    spice = build / "pex" / f"{CELL}.spice"
    w = cell_width(build / "gds" / f"{CELL}.gds", CELL) / 1000.0
    ours = w * HEIGHT
    and2 = kit_size("sky130_fd_sc_hd__and2_1")
    or2 = kit_size("sky130_fd_sc_hd__or2_1")
    n_dev = sum(1 for line in open(spice) if line.startswith("X"))
    c = wiring_caps(spice)
    dev = device_terms(spice)
    rows = []
    for t, f in (("X_T", "X_F"), ("D_T", "D_F")):
        rows.append(f"| {t} / {f} wiring (fF) | {c[t] * 1e15:.3f} | {c[f] * 1e15:.3f} | "
                    f"{100 * mismatch(c[t], c[f]):.2f} % |")
        for k, name in ((0, "junction area (um^2)"), (1, "junction perimeter (um)"), (2, "gate area on net (um^2)")):
            a, b = dev.get(t, [0] * 3)[k], dev.get(f, [0] * 3)[k]
            mm = f"{100 * mismatch(a, b):.2f} %" if max(a, b) > 0 else "-"
            rows.append(f"| {t} / {f} {name} | {a:.4f} | {b:.4f} | {mm} |")
    text = f"""# skedl_dr__and2_1: area and extracted balance

Regenerate: `make reports/and2.md` (builds the cell, extracts it with Magic, writes this file).

## Area
| cell | width (um) | sites | area (um^2) | vs ours |
|---|---|---|---|---|
| {CELL} | {w:.2f} | {round(w / 0.46)} | {ours:.3f} | 1.00 |
| sky130_fd_sc_hd__and2_1 (static, one rail) | {and2[0]:.2f} | {round(and2[0] / 0.46)} | {and2[0] * and2[1]:.3f} | {and2[0] * and2[1] / ours:.2f} |
| WDDL AND2: and2_1 (t) + or2_1 (f) | {and2[0] + or2[0]:.2f} | {round((and2[0] + or2[0]) / 0.46)} | {(and2[0] + or2[0]) * HEIGHT:.3f} | {(and2[0] + or2[0]) * HEIGHT / ours:.2f} |

The dual-rail cell holds {n_dev} transistors (extracted): both rails with their CLK feet,
precharge devices, keepers and output inverters, and one dummy nfet.

## Capacitance after extraction (Magic, `ext2spice cthresh 0`)
Wiring is the sum of all extracted capacitors on the net (to substrate and coupling). The
device terms are the extracted junction areas/perimeters (ad+as, pd+ps) and the gate area of
the transistors on each net; the models turn them into capacitance.

| quantity | t | f | mismatch |
|---|---|---|---|
{chr(10).join(rows)}

## How the rails are balanced
- **Mirror.** The f rail is drawn as the right half and the t rail is its mirror image about the
  cell's vertical centreline (place/): same transistor rows, columns, contacts and wires; only
  net names differ. CLK, VGND and VPWR sit on the axis. X_T and X_F are mirror images.
- **Dynamic nodes.** The t pull-down is a series stack (A_T, B_T), the f pull-down two parallel
  branches (A_F, B_F), each with its own CLK foot. In the shared row D_F is the diffusion
  between A_F and B_F (two gate edges); D_T is the diffusion between A_T and a dummy nfet
  (gate at VGND, source at VGND) that gives D_T the same two gate edges and the same contacted
  diffusion. The junction and gate terms above are therefore equal by construction.
- **Wires.** D_T and D_F leave their nmos contacts on li1 and rise between the input pads
  (li.3 to both) to the same met1 track (pad row B), which joins the pmos D contact and the
  output-inverter pad; the gates c2..c4 are equally spaced so both D regions have the same
  diffusion. No met1 runs over the nmos row, so the router lands on the input pins cleanly.
  The CLK met1 that feeds the f rail's second foot is drawn on the t side too (same shape, no
  contact at the far end), so both dynamic nodes see the same CLK coupling.
- What remains is the wiring difference shown above ({100 * mismatch(c['D_T'], c['D_F']):.1f} % on the dynamic nodes,
  {100 * mismatch(c['X_T'], c['X_F']):.1f} % on the outputs).
"""
    pathlib.Path(out).write_text(text)


if __name__ == "__main__":
    main(*sys.argv[1:3])
