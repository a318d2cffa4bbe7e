# cells/pending: layouts drawn but not in the library yet

CMake builds only cells/*.cpp; a description here is kept for the next session and is not
registered. Each one waits for a named reason:

- skedl_dr__a21o_1 / skedl_dr__o21a_1 (+ a21o.hpp): MOVED to cells/ (h_a21o3, 2026-12-16),
  registered. Router access solved at 18 sites without the 19-site plan: the keeper -> X wire
  moved from L3 to U2 (keeper pad now at 2990 in row B, its poly bar raised to y 1840..1990),
  so no met1 lies between L2 (top 1.35) and U2 (bottom 2.015); PP is drawn by hand so its VPWR
  contact's li takes li.5 sideways (no stub below 2190). Landings (half coords): g2 (920, 1.36),
  g3 (1150, 1.87), g4/B1_T (2070, 1.70), g5/A2_F (2530, 1.70), X (3910, 0.85), CLK (0, 1.53);
  the t half carries a VGND-tied copy of A2_F's landing li (X balance). kDtExt 290 -> 215.
  Measured on extraction: DRC 0 (row, row_MX, self_MY), abut 0, LVS match, D 0.05 %, X 0.13 %,
  65/65 vectors tt/ss/ff, NED a21o 6.50 / 6.01 / 6.65 %, o21a 5.72 / 5.05 / 6.09 %, ff glitch
  met; OpenROAD pin_access 36/36 pins (R0/MY/MX/R180) and `make route-trial` 0 violations with
  every a21o/o21a pin routed (that run needed a temporary Liberty and SDC, kept out of the repo: the committed lib/*.lib lacks most cells and block/constraint.sdc's
  `get_ports {x[*] k[*]}` stops read_sdc on the trial netlist, whose only input is scalar x).
  History (h_a21o2): shared precharged FOOT circuit, schematic NED tt a21o 6.99 %, o21a 7.74 %.

- skedl_dr__fa_1 (split into xor3 + maj3, see h_xor3 at the end; earlier history: h_fa session 2026-12-16 ran out of time after the circuit
  and floorplan work below). Circuit settled at schematic level (cdl/skedl_dr__fa_1.cdl,
  _2.cdl updated consistently): every CLK foot precharged (XPF1..8, pfet W 0.42) and NX, NY
  precharged by two pfets each (XPP9B, XPP10B: NX/NY map to themselves under the mirror, so a
  mirrored layout draws one per half; LVS merges parallel devices). Proofs protocol, 5 fF,
  65/65 vectors at tt/ss/ff for both drives; NED _1 tt/ss/ff 1.81/2.05/1.23 %, _2 1.48/1.59/
  1.27 %. Why precharge: with equal wiring loads added to the old CDL (NX, NY 2 fF, NA, NB 1 fF,
  DS 3 fF, DC 2 fF, CT/CF 0.5 fF, feet 0.5 fF) NED rises 4.73 -> 7.65 % before any junction
  capacitance; with precharged feet 2.83 %.
  Floorplan findings for the drawing (right half = f rail, left = t):
  * The SUM tree is an exact mirror in devices: mirror maps NA <-> NB, DS_T <-> DS_F, XNSB1 <->
    XNSB3, XNSB2 <-> XNSB4, XNSC1 <-> XNSC2, XNSC3 <-> XNSC4, and NX, NY to themselves. So NA is
    left only, NB right only; only NX, NY and the inputs B_T, B_F, CIN_T, CIN_F (present in both
    halves) must cross the axis. Six crossings > 5 met1 lines (Ln, L1, L2, L3, Lp) unless NX and/or
    NY cross in diffusion: put NX on the nmos axis region (chain NX(0) | CIN_T | DS | CIN_F | NY |
    B_F | NB | B_T | NX', NX' back to the axis on Ln, symmetric line) and NX's two pfets on the
    pmos axis region; then B and CIN pairs take L1/L2 and L3/Lp as transposed pairs (xor2 style).
    NB needs a second region for XNSAF: chain NB'' | A_F | FOOT | CLK | VGND after a break, NB ->
    NB'' by an li jog at pmos-contact height over the B_T gate.
  * Per-half nets also shared with COUT (A, B, CIN of that rail) must continue outward to the
    COUT network; COUT (maj3 geometry, Half with a shifted axis) uses Ln (D), L1 (A), L2 (B, C),
    Lp (keeper -> X). Each output stage's inverter column blocks the row-B CLK poly bar, so order
    per half [SUM tree + PPT_S][COUT tree + PPT_C][COUT out][SUM out] with DS on one line over
    the COUT tree, or CLK on met1 over an inner SUM out stage. Either way every line is used over
    some span: pin landings (met1.2 from every internal met1) must be chosen where a line ends.
  * Contacted regions whose node needs a full li vertical (NX, DS, NY, NB, NB'', FOOT) at 680
    pitch with the input pad at the gate midway (li.3: centres 340 apart); pads whose li must
    reach L3/Lp pass the pmos contact row, so pmos contacts there need li jogs (maj3 style).
  Estimated width 48-52 sites. COUT part should take the foot-precharged maj3 layout, now in the library
  (cells/skedl_dr__maj3_1.cpp, 31 sites: one Euler-path nmos chain per half, FOOT on met1 Ln,
  D on L3).
  h_fa2 (2026-12-16, 120 min; floorplan of the SUM core, prototype below): the crossing/track budget
  of the SUM tree, checked on paper against the CDL device mapping and the xchain vertical plan
  (place/src/xchain.cpp: Ln/L1/L2/L3/Lp mcon y 410/780/1150/1610/2140, row-A pads 870-1200,
  row-B 1480-1810, nmos stubs 280-610, pmos stubs 2110-2440). Right half = f, left its mirror.
  * Chain (axis): NX(0) | B_T | NB | B_F | NY | CIN_F | DS_F | CIN_T | NX'  (left: NX | B_F | NA |
    B_T | NY | CIN_T | DS_T | CIN_F | NX' = XNSB1, XNSB2, XNSC3, XNSC1). This direction puts NB
    inner and DS outer; the other direction traps DS inside the CIN pair's lines.
  * All six crossings fit with the 5 lines only if NY crosses in the PMOS axis diffusion: one pmos
    region across the axis, licons at +-x_NY above the nmos NY contacts, li verticals nmos->pmos
    at +-x_NY; its two CLK gates are XPP10/XPP10B (VPWR beyond). NX crosses in the nmos axis
    region and needs no vertical: NX' returns on Ln (-x_NX'..+x_NX', mcons at 0 and +-x_NX' on
    the nmos stubs). Inputs: B_T line on L1 (left -x_BF .. right x_BT; pads extend down to 780),
    B_F on Lp (left -x_BT .. right x_BF: li climbs from the row-A pad to 2310 through the pmos
    level, so pmos contacts keep 340 centre distance from +x_BF and -x_BT, li.3), CIN_T on L2,
    CIN_F on L3 (climbs stop at 1780, 330 below the pmos stubs: pmos contacts may share their x).
    CLK: poly bar in row B across the axis, pad on the axis (NX has no li there).
  * Exits (all transposed; nets not balance-tested): NB on L1 right (free past the B_T end), NA on
    Lp left (li climb at -x_NB through the uncontacted NY pmos diffusion); B_F continues to COUT
    on Lp right, B_T on L1 left, CIN_F on L3 right, CIN_T on L2 left.
  * DS cannot leave on a line: at x_DS (right) Ln = NX', L1 = NB, L2 = CIN_T, L3 = CIN_F, Lp =
    B_F are all taken, and in general the inner node's exit takes the one B track that is free
    on its own side only, so any DS track is transposed (DS_T/DS_F balance, 2 %). Plan: DS
    vertical to a pmos contact right above DS (PPS pfet there). If DS must still travel to its
    keeper/inverter on lines, make it a transposed pair with equal lengths on each track (li jog
    at mid-length, as far out as both tracks are free: right L2 past x_CIN_T, left L3 past -x_CIN_T).
  * Numbers found: two collinear segments on one line need mcon centres >= 430 apart (met1.5 60
    + mcon/2 85 each side + met1.2 140), so NB's L1 mcon sits >= x_BT + 430 and li.3 from the
    B_F pad: e.g. B_T gate 340, NB contact 790, B_F gate 1130 (not the uniform 680 pitch). At a
    uniform 680 pitch (NY 1360, DS 2040, NX' 2720) the pmos row cannot hold NY|CLK|VPWR and
    VPWR|CLK|DS (VPWR at 1790 is 250 from DS 2040): spread the CIN gates (DS near 2220).
  * Checked in a prototype, cells/pending/skedl_dr__fa_1.cpp (SUM-core only, 14 sites, pins not
    drawn; registered only while testing): the chain above at B_T 340 | NB 790 | B_F 1130 | NY
    1470 | CIN_F 1810 | DS 2150 | CIN_T 2490 | NX' 2830, NY pmos axis region with XPP10/10B, all
    six crossings and the NA/NB exits. Magic DRC 0 in row, row_MX, self_MY_left/right; Magic
    extraction gives exactly the 8 tree nfets + 2 NY pfets with the CDL's connectivity (NX 4 devices
    incl. NX' via Ln, NY 4 nfets + the pmos axis region, NA/NB 2 each, DS_T/DS_F each a CIN_T and a
    CIN_F device to NX/NY as XNSC1..4, each input net on 2 gates). Still missing: everything else.
  * Still open (why the cell is not drawn): the SUM keeper and inverter gates need row-B pads, which
    end the CLK bar, so everything outward (NX' pfet, the A_F island XNSAF/XNF8/XPF8/XPP8, COUT)
    needs CLK on a line; over the SUM region every line is taken until x_NX' (Ln frees) and
    x_CIN_T (L2 frees, right). Candidate order per half: [SUM chain + NY pfet + PPS + NX' pfet
    under the CLK bar] [CLK pad at the bar end, li to Ln, CLK on Ln outward] [SUM keeper/inv]
    [A_F island] [COUT tree (own CLK bar from Ln)] [COUT out], DS to the keeper/inverter as a
    transposed L2/L3 pair; inputs to COUT arrive on different tracks left/right, so COUT's pad
    climbs must reach both tracks' heights (symmetric li, asymmetric mcon) to keep DC exact.
  h_fa3 (2026-12-16): ONE-CELL FA IS BLOCKED BY LATCH-UP SPACING; SUM block drawn complete.
  * Finding: the drc flow's self_MY contexts (tap | CELL | CELL mirrored | tap) fail LU.2/LU.3
    (diffusion within 15 um of a tap) for any cell wider than ~32 sites: the 33-site draft of
    this file failed exactly there (row/row_MX clean), 32 sites passes. Cells carry no taps by
    design, so the one-cell FA (SUM block alone 32 sites, + COUT ~25-29) cannot be clean. Split it.
  * cells/pending/skedl_dr__fa_1.cpp is now the complete SUM block (32 sites): the h_fa2 tree
    with DS at 2330 / CIN_T 2670 / NX' 3010 (room for the PPS pfet; a 0.52 pfet beside a 0.42 one
    in one chain needs 250 nm on that side, poly.7), NY pfets + PPS, NX' pfet (XPP9/9B) + foot
    pfet (XPF) + the A island (VGND | CLK | FOOT | A | NB'') under one through CLK column, NB/NA
    pfet (XPP8/7), output stage (keeper stack + inverter), one CLK poly bar from the axis to 5030
    (no CLK metal at all: every non-CLK poly column lies outward of the bar's end). Header lists
    every coordinate and track. Registered temporarily as skedl_dr__fa_1 and checked against the
    SUM part of cdl/skedl_dr__fa_1.cdl (the COUT lines removed, ports A_T A_F B_T B_F CIN_T CIN_F
    CLK SUM_T SUM_F VGND VNB VPB VPWR): Magic DRC 0 (row, row_MX, self_MY_left/right), abut 0,
    Netgen "match", extracted DS_T/DS_F 1.8537/1.8539 fF (0.01 %), SUM_T/SUM_F 0.07 %; after
    extraction (DualRailRun with ins A B CIN, outs SUM, 5 fF) 65/65 at tt/ss/ff, NED 4.46/4.34/
    4.62 %, ff glitch spec (0.8 V, 1 ns) met. Inputs not balanced (not tested): CIN 6.2 %, B 23 %.
  * DS leaves on transposed tracks (right DS_F on Lp, left DS_T on L1, both 2330 -> 5690): equal
    lengths gave 6.4 % (Lp runs 140 from the VPWR rail); DS_T's L1 starts at 1850 instead (met1.2
    from the B_T end) -> 0.01 %.
  * Pins: A_T/A_F (4830, 1.53), CLK (3450, 1.53, second licon pad on the bar), SUM (7130, 1.19)
    have router landings (checked with a script: mcon in pin li, met1 pad 0.14 from all met1).
    OPEN: B_T, B_F, CIN_T, CIN_F have none: their pads lie where all five lines run (|x| < 2815),
    and the free zones (y 1.53 needs L2+L3 absent: |x| >= 3100; y 2.21 needs Lp absent) are not
    reachable in li (NX' vertical 3010, NY/DS verticals, pmos stubs). Candidate: extend each CIN
    line outward (right L2 / left L3 are free beyond 2815+430) to an mcon + li pin stub in the
    3100-3400 gap between NX' and the island (one net per half per gap: CIN_T right, CIN_F left
    mirrored OK), and give B a pin stub at y 2.21 right of x 1275 (B_F, Lp free 1560-1900) after
    moving the NY pmos contact/VPWR, or route B on Ln beyond NX'. Not tried.
  * Split estimate: (1) skedl_dr__xor3_1 = this file renamed, CDL = the SUM part above (+ _2 with
    wider inverters), functions.py line ("A","B","CIN")->("X",) or keep SUM naming, B/CIN pin
    access (above), ~1-2 h. (2) skedl_dr__maj3_1 is the COUT half: its foot-precharge redraw
    (entry above) is the only work; the fa CDL's per-foot pfets (XPF1..6) differ from maj3's merged
    FOOT_T/FOOT_F, so adopt one of the two. (3) Drop skedl_dr__fa_1 (and _2) from cdl/ and
    char/functions.py, or define fa as a two-cell macro in the flow; A/B/CIN fan out to both cells
    at the router level (input capacitance of each rail doubles versus the shared-input one-cell).
  h_xor3 (2026-12-16): SPLIT DONE for SUM. The SUM block is now the library cell
  cells/skedl_dr__xor3_1.cpp (this directory's skedl_dr__fa_1.cpp moved/renamed: CIN -> C,
  SUM -> X, DS labels -> D_T/D_F), cdl/skedl_dr__xor3_1.cdl and _2.cdl (hand-written from the SUM
  part of the fa CDL; _2 = second inverter finger, no _2 layout yet, like maj3_2), char/functions.py
  entry. Measured on the extraction: DRC 0 (row, row_MX, self_MY_left/right), abut 0 (12 contexts),
  LVS "Circuits match uniquely", X 0.07 %, D 0.01 %, 65/65 tt/ss/ff, NED 4.46/4.34/4.62 %, ff glitch
  spec met; CDL function 0 failures for _1 and _2 (family_bench bench, xor3 patched in for the run).
  What remains:
  * h_xor3b (2026-12-16): ROUTER ACCESS DONE, cells/skedl_dr__xor3_1.cpp moved into cells/ (the
    library). Re-plan (full coordinates and landings in the cell header): B_F crosses in li at
    the pmos level over the uncontacted NY axis diffusion, which frees the fifth track in the
    middle (B_F lands at y 2.21 on it); C_F moves from L3 to U1 and runs out to an li pin column
    at left 5290 (lands 1.36, L2 absent there); C_T's pad lands at (right 2670, 1.70) now that
    nothing runs on L3/U1 past 1955; B_T drops from L1 to Ln past NX' (left 3415) and lands at
    y 0.51 on an li strip under the left output stage (6210); DS_T moves to L2 (C_T's track
    beyond its end) and steps to L1 at 3785; DS_F's Lp starts inward (1640) for balance. Measured:
    DRC 0 in all four contexts, abut 0, LVS match, X 0.69 %, D 0.19 %, 65/65 tt/ss/ff, NED
    4.33/4.19/4.80 %, ff glitch spec met. OpenROAD (ORFS, block/config.mk, a temporary Liberty
    entry): ten xor3 instances in N/FS/FN/S, stdCellPinNoAp 0, detailed route 0 violations.
    The history below is kept for reference.
  * (was) OPEN, B_T/B_F/C_T/C_F router access (not fixed). Met1-free landing grid points of the current
    drawing (half coords): y 1.53 for 3450 <= |x| <= 5750 (both halves), y 2.21 only at x +1610,
    y 0.51..1.87 only in the output stages (|x| >= 5750/6210). Inside |x| < 2815 every landing y needs
    two lines absent (1.53: L2+L3; 1.19: L1+L2; 0.85/0.51: Ln+L1; 1.87: L3+Lp; 2.21: Lp) and all five
    lines run there. B nets cannot leave the tree on metal (L1 blocked by NB right / DS_T left, Lp
    by DS_F right / NA left); C nets can leave on L2/L3 but the only met1-free points beyond
    (y 1.53) sit right above/below their own line and need a horizontal li jog of >= 430 nm
    (line-end to pad), which every li column in 3095..5835 blocks (NX' 3010, CLK pad 3450, FOOT 3960,
    NB'' 4390, A pad 4730, NB/NA 5170, DS'' 5690 at ~430 pitch). (1610, 2.21) lies in a 260 nm li gap
    (NY vertical 1470 / VPWR 1900; li.3 needs 510).
    Ideas checked on paper, none drawn: (a) a poly route from the C gate in row A to a licon pad in
    the 3265..3705 li pocket (x 3450, CLK pad moved to the other half): misses poly.2 to the island
    CLK column (3745) and li.3 to NX' by 25 nm; would need the island shifted ~30 nm outward, and
    gives one net per half while CLK then needs a new landing (e.g. a row-B pad at -5290 on an
    extended bar, after shortening the left NA vertical to 2110+, NA is on Lp there). (b) DS_F on
    L3 right / DS_T on L2 left (both free at |x| = 2330) frees Lp right and L1 left beyond 1275,
    but the freed grid points (y 2.21 right, 0.51/0.85 left) again have no li column, and A loses
    its y 1.53 landings (L2/L3 then carry DS). (c) internal met2 for the C lines. Likely needs a
    re-planned track assignment; the 32-site LU limit leaves no width to add.
  * Inputs unbalanced (not tested): B 23 %, C 6.2 %, A 0.09 %.
  * char/family_bench.py has no "xor3" entry, so tests/family/test_functional.py does not run the
    xor3 CDL (adding it touches char/family.py / keeper.py kit mappings and the family reports).
  * fa: cdl/skedl_dr__fa_{1,2}.cdl and the FUNCTIONS/family_bench fa entries are kept (the block
    generator block/gen_sbox.py and reports/family.md still use skedl_dr__fa_1); the fa is
    realised as maj3 + xor3 (verify/report_cells.py already counts it so). maj3's merged foot
    vs the fa CDL's per-foot pfets: still to be reconciled if fa stays as a schematic.
