# block/: the dual-rail S-box block (issue 9)

- `gen_sbox.py`: maps the PRESENT S-box with Yosys/ABC onto AND/OR/XOR/MUX/AOI3/OAI3 and their
  complements, checks the mapped gates against the S-box table, and writes a structural netlist
  of Skedl cells: s2dr converters on x and k, xor2 key addition, the S-box gates (a complement is
  free in dual rail: the wires are exchanged), dual-rail latches on the outputs, cnor completion
  per output pair into a kit or4 (done_n low once every pair is valid), clkbuf on CLK, and a checksum (fa, maj3, a21o, o21a) so that
  every cell type appears.
- `config.mk`, `constraint.sdc`, `keep_pairs.tcl`, `pre_cts.tcl`: the ORFS set-up (fixed 80 um
  die, netlist as synthesized, internal t/f nets dont_touch, clock nets released for CTS).

Status (2026-12-16): the netlist needs cells that are not in the library yet (s2dr, mux2, maj3,
fa, latch and the pending ones), so `make block` cannot run to the end. A flow trial on a small
netlist of AND2/OR2 cells and kit buffers passes floorplan, placement, CTS, global and detailed
routing with 0 route DRC violations, after the AND2/OR2 were redrawn so that no internal met1
lies within met1.2 of the router's landing on an input pin (the first version left 18 met1
spacing violations there: its dynamic-node track ran under the row-A input pins).

`make route-trial` runs the same flow on a netlist with one instance of every registered library cell
(block/gen_route_trial.py, every output loaded so that every pin is routed).
On 2026-12-16 the first trial stopped in global routing with DRT-0073 (no access point) on
xor2_1/A_F, clkbuf_1/X, s2dr_1/CLK and cnor_1/Y. clkbuf, cnor and s2dr were redrawn (pin li1 on a
grid point with no internal met1 within met1.2 of the landing). The xor2 had no access on any
input (A_T, A_F, B_T, B_F, CLK; the flow reports only the first): five met1 lines passed over
its pin columns. Its wiring was re-planned (cells/skedl_dr__xor2_1.cpp, issue 6): N1 and N2
cross on Ln and L1, B_F and B_T on two new upper lines U1/U2 (place/xchain), so y = 1.36 um
stays clear over the A, CLK and B_F pins; B_T lands at y = 1.70 um, and the keeper reaches X in
li1. The trial now routes every cell (with the committed lib/*.lib): detailed routing ends with
0 violations (5_route_drc.rpt empty); `make route-trial` took 1 min 52 s and 1 min 22 s wall in
two runs on 8 cores.
