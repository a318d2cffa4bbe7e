# cells/pending: layouts drawn but not in the library yet

CMake builds only cells/*.cpp; a description here is kept for the next session and is not
registered, each with a named reason.

## kclk-keeper.patch: the library-level keeper clock (issue 5), parked 2026-12-16

`git apply cells/pending/kclk-keeper.patch` on main (source only: run `make lef/skedl_dr.lef lib
verilog proofs kclk-window keeper-cond keeper-ntp keeper family foot-study` after it, ~1 h on 8
cores; the committed LEF, Liberty, Verilog and reports are main's). It
gives every domino cell but xor3 and the converter the conditional keeper of
reports/keeper_cond.md with its clock from outside: pin KCLK_B (CLK inverted and delayed), the
keeper device at the node gated by KCLK_B, the one at VPWR by the output.

What it holds, all measured with it applied (2026-12-16):
- CDL + layout: and2/or2 (also one shared precharged foot, as a21o: 14 -> 18 sites, _2 16 -> 20),
  a21o/o21a (+2 sites), xor2 (+2), mux2, maj3 (same width), latch (+2). Every cell DRC 0 in
  the row contexts, LVS match, abutment and the 21 x 21 x 4 pairs clean, pin access in four
  orientations; D and X t/f balance <= 0.97 % / 0.50 %.
- Keeper sizing (schematic, make keeper): every node of those cells meets both bounds (ss
  delay 1.04-1.06 x keeperless, NM 0.97-1.06 V at ff), where the stack-2 keeper of main costs
  1.18-1.30 x. Only xor3 and s2dr stay without overlap.
- Proofs (extracted, reference keeper clock tt 340 / ss 530 / ff 235 ps): every vector at tt,
  ss and ff; tt NED and2_1 6.30 %, or2_1 6.14 %, a21o_1 6.94 %, max 6.94 %; the ff glitch spec
  also with the glitch starting at CLK's rise; ss worst rise 0.84-0.89 x of KCLK_B tied low.
- Keeper-clock window (char/kclk_window.py, new): the ff glitch spec holds only while KCLK_B
  falls at most 350 ps after CLK (and2_1, or2_1, a21o_1, o21a_1), 500 ps (their _2), 700 ps
  (xor2, mux2, maj3), the whole evaluate (latch); every ss vector passes for any delay.
- Test and bench fixes in the patch that main also needs: char/proofs_run.py measured 16 of the
  17 ordered code pairs of a 4-code cell (the de Bruijn order's last pair had no charge; on
  main's cells the missing pair changes no NED: and2_1 9.57 % either way); char/proofs.py runs
  cells in a process pool (25 min -> 7 min on 4 processes); char/domino.py measures input
  capacitance in evaluate after a precharge (the DC start failed to converge for xor3 with a
  null pair); char/family.py counts the keeper clock's charge (1.07 fC per cycle).

Why it is not in the library: the S-box block (make block) with it fails four checks:
1. the keeper clock (kit clkdlybuf4s50_1 + clkinv_1 off clk_p; CTS builds its tree and clones
   the inverter per sink) falls 0.76 ns after CLK at ff at xor2_2 (window 0.70; and 0.35 for
   the _1 gates) and 2.05 ns at ss (1.90): the block's keeper clock is too late, the glitch
   spec is not met in the block (tests/block test_keeper_clock_falls_inside_every_cells_window);
2. setup at ss: -0.087 ns (u35, a latch path);
3. Magic full DRC of the final GDS: 23 x met3.6 (met3 minimum area) in the routes;
4. with the KCLK_B xor3_1 (skedl_dr__xor3_1_kclk.cpp in the patch; clean alone, NED 3.91 %)
   detailed routing ends with 4-5 met1 spacing violations at its C_F and B_F landings in three
   runs (`make block` as configured, and with OR_SEED=7 or PLACE_DENSITY=0.32 given to the
   flow by hand), so the patch keeps the stack-2 xor3_1.
Next: a keeper clock per logic stage with a short delay (ff 235-350 ps after the cell's CLK),
built from the cells' own clock tree leaf rather than the root; then the setup and met3 faults.

## Earlier entries

None is pending besides the patch above. The last ones that left:

- skedl_dr__a21o_1 / skedl_dr__o21a_1: after the shared precharged foot (NED 15.5 -> 6.5 / 5.7 %
  after extraction) and router access on every pin (keeper wire on U2); landings and clearances
  in cells/skedl_dr__a21o_1.cpp.
- Full adder: two cells, skedl_dr__xor3_1 (SUM) + skedl_dr__maj3_1 (COUT). A one-cell fa
  (about 60 sites) cannot pass Magic's latch-up rules LU.2/LU.3 in the mirrored-pair context
  (cells wider than ~32 sites; our cells contain no taps), so its CDLs were removed. The xor3
  header records its floorplan.
