# skedl_dr__and2_1: area and extracted balance

Regenerate: `make reports/and2.md` (builds the cell, extracts it with Magic, writes this file).

## Area
| cell | width (um) | sites | area (um^2) | vs ours |
|---|---|---|---|---|
| skedl_dr__and2_1 | 6.44 | 14 | 17.517 | 1.00 |
| sky130_fd_sc_hd__and2_1 (static, one rail) | 2.30 | 5 | 6.256 | 0.36 |
| WDDL AND2: and2_1 (t) + or2_1 (f) | 4.60 | 10 | 12.512 | 0.71 |

The dual-rail cell holds 18 transistors (extracted): both rails with their CLK feet,
precharge devices, keepers and output inverters, and one dummy nfet.

## Capacitance after extraction (Magic, `ext2spice cthresh 0`)
Wiring is the sum of all extracted capacitors on the net (to substrate and coupling). The
device terms are the extracted junction areas/perimeters (ad+as, pd+ps) and the gate area of
the transistors on each net; the models turn them into capacitance.

| quantity | t | f | mismatch |
|---|---|---|---|
| X_T / X_F wiring (fF) | 0.980 | 0.974 | 0.65 % |
| X_T / X_F junction area (um^2) | 0.2491 | 0.2491 | 0.00 % |
| X_T / X_F junction perimeter (um) | 2.9400 | 2.9400 | 0.00 % |
| X_T / X_F gate area on net (um^2) | 0.1260 | 0.1260 | 0.00 % |
| D_T / D_F wiring (fF) | 1.237 | 1.217 | 1.63 % |
| D_T / D_F junction area (um^2) | 0.8141 | 0.8141 | 0.00 % |
| D_T / D_F junction perimeter (um) | 5.2400 | 5.2400 | 0.00 % |
| D_T / D_F gate area on net (um^2) | 0.1410 | 0.1410 | 0.00 % |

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
- What remains is the wiring difference shown above (1.6 % on the dynamic nodes,
  0.6 % on the outputs).
