// skedl_dr__xor3_1 -- dual-rail precharged XOR3 = the SUM half of the full adder (the carry is
// skedl_dr__maj3_1). Drawn by h_fa3 as the SUM block of the one-cell FA, split out by h_xor3: a
// one-cell FA (SUM 32 sites + COUT) cannot pass the self-mirrored DRC context (LU.2/LU.3, 15 um
// to a tap; cells carry no taps, 32 sites = 14.72 um is the widest that passes; see
// cells/pending/README.md, fa entry). Pins renamed from the FA (CIN -> C, SUM -> X, DS -> D).
// Checked against cdl/skedl_dr__xor3_1.cdl (h_xor3b, after the pin-access re-plan below): Magic
// DRC 0 (row, row_MX, self_MY_left/right), abut 0, LVS "Circuits match uniquely", extracted
// X_T/X_F 0.69 %, D_T/D_F 0.19 %, 65/65 vectors at tt/ss/ff, NED 4.33/4.19/4.80 %, ff glitch
// spec met. Inputs are not balance-tested (wiring: B 56 %, C 22 %, A 1.5 %).
// Right half = f rail, left = mirror (t rail). Half coordinates, nm from the axis (32 sites).
//  nmos: NX(0) | B_T 340 | NB 790 | B_F 1130 | NY 1470 | C_F 1810 | D_F 2330 | C_T 2670 | NX' 3010
//        || VGND 3530 | CLK 3745 | FOOT 3960 | A_F 4175 | NB'' 4390 || VGND 6640 | inv 6855 | X 7070
//  pmos: NY axis region (+-1470) | CLK 1685 | VPWR 1900 | CLK 2215 (PPS, 0.52: poly.7 250 on its
//        VPWR side beyond the 0.42 step) | DS 2430 (li jog from the nmos DS vertical at 2330)
//        || NX' 3100 (li jog from 3010) | CLK 3315 | VPWR 3530 | CLK 3745 (through, XPF) | FOOT 3960
//        || VPWR 4740 | CLK 4955 | NB 5170 || DS'' 5690 | K1 5985 | KS | K2 6345 | VPWR 6560 | inv 6855 | X 7070
//  CLK: one poly bar in pad row B from the axis to 5030 (every CLK gate); licon pads at 0 and +-3450.
//  Tracks (xchain: Ln/L1/L2 mcon y 410/780/1150, U1 1675, Lp 2140; right coordinates):
//   Ln  NX' return (-3010..3010); B_T left part (-3415..-5780, after its drop, see pins).
//   L1  B_T (-3415..340, mcons -1130, 340); NB (right, 790..5170); DS_T (left, 3785..5690).
//   L2  C_T (-1810..2670); DS_T (left, 2330..3785, C_T's track beyond its end, step to L1 at
//       3785 where B_T has left L1: jog met1 at 3670..3900 is 140 from B_T's jog at 3300..3530).
//   U1  C_F (-5290..1810, mcons -5290, -2670, 1810); U1 instead of L3 keeps y 1.36 clear (with
//       L2 absent) under it, which the A_T and C_F landings use; C pads climb to 1875 (U1 top).
//   Lp  NA (left, 790..5170); DS_F (right, metal from kDSfS, mcons 2330, 5690): DS_T runs on
//       L2 (under U1, over B_T's L1) then L1, so DS_F's Lp starts inward of DS: 0.19 %.
//   li  B_F crosses in li at the pmos level (y 2110..2310, x -425..1215 over the uncontacted NY
//       axis diffusion; li.3 170 to the NY pmos contacts at +-1470 and to NA's climb at -790):
//       the fifth track is free in the middle, so B_F has a landing there.
//  Keeper gates -> X on li in row B (no met1). Inverter pad row A at 6600, li from DS''.
//  Line-end spacing on one line: mcon centres >= 430 (met1.5 60 + 85 + met1.2 140 + 85 + 60).
// Router access (landing = mcon inside the pin li + met1 0.29 x 0.23 at met1.2 0.14 from every
// internal met1; a landing at y needs these tracks absent near it: 1.70 U1/L3, 1.36 L2 (+L3),
// 1.02/1.19 L1+L2, 0.51/0.68 Ln+L1, 2.21 Lp). Landings, half coords (cell x, y in um):
//   A_T/A_F (4830, 1.36; right also 1.53): L2 and L3 absent there, U1 (left) 170 above.
//   CLK (right 3450, 1.53): L2/L3/U1 absent beyond 2815 on the right.
//   X (7130, 1.19 and others): no met1 beyond 5835.
//   B_F (-230 / +230 / +690, 2.21 = cell 7.13 / 7.59 / 8.05): on the li crossing; Lp absent
//       between NA's end (-645) and DS_F's start.
//   B_T (left 6210, 0.51 = cell 1.15): B_T leaves L1 for Ln at 3415 (Ln free past NX' end,
//       3300 - 3155 >= met1.2) and ends on an li strip (5695..6295, y 400..610, li.3 170 below
//       DS'' and the inverter pad) 430 past its mcon at 5780; L1 absent past DS_T's end (5835).
//   C_F (left 5290, 1.36 = cell 2.07): li column 1245..1875 at kQ (NA's pfet contact li on the
//       left is only the pmos stub, 235 above); L2 absent (DS_T stepped to L1 at 3785).
//   C_T (right 2670, 1.70 = cell 10.03): its pad column climbs to 1875; U1 (C_F) ends at 1810
//       (metal 1955, 570 from the landing), L3 unused. x is the pin's centre, not a grid column.
//   Proven with OpenROAD (ORFS sky130hd, block/config.mk with a temporary Liberty entry): ten
//   instances in N, FS, FN and S, pin access "stdCellPinNoAp = 0", detailed route 0
//   violations; the router's vias sat at the landings above (C_T at 1.70 and 1.79).
#include "cells.hpp"
#include "skedl/place.hpp"
#include "skedl/xchain.hpp"

namespace skedl::cells {
using namespace place;
using namespace place::plan;
using namespace place::x;

namespace {
constexpr Coord kWn = 520, kWpreN = 420, kWpre = 520, kWkeep = 420, kWinvN = 420, kWinvP = 520;
constexpr Coord kNone = XRegion::kNone;
// SUM tree (axis chain).
constexpr Coord kBt = 340, kNB = 790, kBf = 1130, kNY = 1470, kCf = 1810, kDS = 2330, kCt = 2670,
                kNXo = 3010;
constexpr Coord kPyg = 1685, kPyv = 1900, kPps = 2215, kDSp = 2430;
// A island (nmos) and its pfets.
constexpr Coord kIv = 3530, kIclk = 3745, kIfoot = 3960, kIa = 4175, kInb = 4390, kPadA = 4730;
constexpr Coord kNXp = 3100, kPnx = 3315;
constexpr Coord kPbV = 4740, kPbG = 4955, kPbNB = 5170;
// SUM output stage.
constexpr Coord kDSo = 5690, kK1 = 5985, kK2 = 6345, kVpo = 6560, kInv = 6855, kX = 7070,
                kVgo = 6640, kPadInv = 6600, kPadKeep = 6165;
constexpr Coord kClkPin = 3450;
// Pin access (left half only, half coords; see the header): C_F's pin column kQ, B_T's drop to
// Ln (kBtDrop), its Ln mcon kBtM and landing kBtLand on the strip, DS_T's step L2 -> L1 (kDsDrop).
constexpr Coord kDSfS = 1640;  // DS_F Lp metal starts here (inward of DS): balances DS_T (L2 + L1)
constexpr Coord kQ = 5290, kBtDrop = 3415, kBtM = 5780, kBtLand = 6210, kDsDrop = 3785;
constexpr Coord kW = 32 * kSite;

void build(Library& lib) {
  Cell& c = lib.new_cell("skedl_dr__xor3_1");
  const Coord axis = kW / 2;
  Half right(c, axis, +1), left(c, axis, -1);
  const XChain n_sum{{{kBt, kWn}, {kBf, kWn}, {kCf, kWn}, {kCt, kWn}},
                     {{0}, {kNB}, {kNY}, {kDS}, {kNXo}}, true};
  const XChain p_ny{{{kPyg, kWpreN}, {kPps, kWpre}}, {{kNY}, {kPyv, true}, {kDSp}}, true};
  const XChain n_isl{{{kIclk, kWn}, {kIa, kWn}}, {{kIv, true}, {kIfoot}, {kInb}}, false};
  const XChain p_isl{{{kPnx, kWpreN}, {kIclk, kWpreN}}, {{kNXp}, {kIv, true}, {kIfoot}}, false};
  const XChain p_nb{{{kPbG, kWpreN}}, {{kPbV, true}, {kPbNB}}, false};
  const XChain n_out{{{kInv, kWinvN}}, {{kVgo, true}, {kX}}, false};
  const XChain p_out{{{kK1, kWkeep}, {kK2, kWkeep}, {kInv, kWinvP}},
                     {{kDSo}, {kNone}, {kVpo, true}, {kX}}, false};
  const Coord n_top = kNBottom + kWn, n_inv_top = kNBottom + kWinvN;
  const Coord p_pre_bot = kPTop - kWpreN, p_bot = kPTop - kWpre, p_keep_bot = kPTop - kWkeep;
  for (Half* h : {&right, &left}) {
    nmos_chain(*h, n_sum);
    pmos_chain(*h, p_ny);
    nmos_chain(*h, n_isl);
    pmos_chain(*h, p_isl);
    pmos_chain(*h, p_nb);
    nmos_chain(*h, n_out);
    pmos_chain(*h, p_out);
    for (Coord g : {kBt, kBf, kCf, kCt}) pad(*h, g, kRowA);
    // CLK: bar in row B, pmos-only gates down to it, the island foot column through.
    h->rect("poly", 0, pad_y0(kRowB), kPbG + 75, pad_y1(kRowB));
    for (Coord g : {kPyg, kPnx, kPbG}) poly_v(*h, g, 150, pad_y1(kRowB), p_pre_bot);
    poly_v(*h, kPps, 150, pad_y1(kRowB), p_bot);
    poly_v(*h, kIclk, 150, n_top, p_pre_bot);
    // li verticals: NY, DS, NX' (jog to its pmos contact), FOOT.
    h->li(kNY - 85, stub_y0(true), kNY + 85, stub_y1(false));
    h->li(kDS - 85, stub_y0(true), kDS + 85, stub_y1(false));
    h->li(kDS - 85, stub_y0(false), kDSp + 85, stub_y1(false));  // jog to the PPS drain
    h->li(kNXo - 85, stub_y0(true), kNXo + 85, stub_y1(false));
    h->li(kNXo - 85, stub_y0(false), kNXp + 85, stub_y1(false));
    h->li(kIfoot - 85, stub_y0(true), kIfoot + 85, stub_y1(false));
    // CIN pads up to their lines.
    h->li(kCf - 85, pad_y0(kRowA), kCf + 85, 1875);
    h->li(kCt - 85, pad_y0(kRowA), kCt + 85, 1875);
    // A island: A pad right of NB'' (poly jog in row A), NB'' climbs to Lp, NB vertical.
    pad(*h, kPadA, kRowA);
    h->rect("poly", kIa - 75, pad_y0(kRowA), kPadA, pad_y1(kRowA));
    poly_v(*h, kIa, 150, n_top, pad_y0(kRowA));
    h->li(kInb - 85, stub_y0(true), kInb + 85, 2310);
    // Output stage: DS'' vertical, inverter pad (row A) and column, keeper pad (row B) -> SUM.
    h->li(kDSo - 85, 780, kDSo + 85, stub_y1(false));
    pad(*h, kPadInv, kRowA);
    h->li(kDSo - 85, pad_y0(kRowA), kPadInv + 85, pad_y0(kRowA) + 170);
    h->rect("poly", kPadInv, pad_y0(kRowA), kInv + 75, pad_y1(kRowA));
    poly_v(*h, kInv, 150, n_inv_top, p_bot);
    h->rect("poly", kK1 - 75, pad_y0(kRowB), kK2 + 75, pad_y1(kRowB));
    poly_v(*h, kK1, 150, pad_y1(kRowB), p_keep_bot);
    poly_v(*h, kK2, 150, pad_y1(kRowB), p_keep_bot);
    pad(*h, kPadKeep, kRowB);
    h->li(kPadKeep - 85, pad_y1(kRowB) - 170, kX + 85, pad_y1(kRowB));
    h->li(kX - 85, stub_y0(true), kX + 85, stub_y1(false));
  }
  // Transposed lines (right coordinates).
  right.li(kPbNB - 85, 780, kPbNB + 85, stub_y1(false));  // NB pfet contact down to L1 (left: NA on Lp)
  for (Coord x : {-kBf, kBt}) right.li(x - 85, 780, x + 85, pad_y1(kRowA));
  line(right, kL1, -(kBtDrop - 30), kBt, {-kBf, kBt});  // B_T, on to the left drop
  left.rect("met1", kBtDrop - 115, 380, kBtDrop + 115, 980);  // B_T: L1 -> Ln
  line(left, kLn, kBtDrop + 30, kBtM, {kBtM});
  left.li(kBtM - 85, 400, kBtLand + 85, 610);  // B_T pin strip (below the output stage)
  // B_F crosses in li at the pmos level (uncontacted NY axis diffusion): frees Lp in the middle.
  for (Coord x : {-kBt, kBf}) right.li(x - 85, pad_y0(kRowA), x + 85, 2310);
  right.li(-kBt - 85, 2110, kBf + 85, 2310);
  line(right, kL2, -kCf, kCt, {-kCf, kCt});  // C_T
  line(right, kU1, -kQ, kCf, {-kQ, -kCt, kCf});  // C_F, out to its pin column kQ (left)
  left.li(kQ - 85, 1245, kQ + 85, 1875);
  line(right, kLn, -kNXo, kNXo, {-kNXo, 0, kNXo});  // NX' return
  // NB (right, L1) and NA (left, Lp) to the island; DS_F (right, Lp), DS_T (left, L1) outward.
  right.li(kNB - 85, stub_y0(true), kNB + 85, 950);
  line(right, kL1, kNB, kPbNB, {kNB, kInb, kPbNB});
  left.li(kNB - 85, stub_y0(true), kNB + 85, 2310);
  line(left, kLp, kNB, kPbNB, {kNB, kInb, kPbNB});
  line(right, kLp, kDSfS, kDSo, {kDS, kDSo});  // DS_F, extended inward (balance, see header)
  line(left, kL2, kDS, kDsDrop - 30, {kDS});  // DS_T: L2 (C_T's track), step to L1, on to DS''
  left.rect("met1", kDsDrop - 115, 750, kDsDrop + 115, 1350);
  line(left, kL1, kDsDrop + 30, kDSo, {kDSo});
  // Second CLK pad on the bar (both halves), right one = CLK pin landing (3450, 1.53).
  for (Half* h : {&right, &left}) {
    h->rect("licon1", kClkPin - 85, 1560, kClkPin + 85, 1730);
    h->li(kClkPin - 85, 1445, kClkPin + 85, pad_y1(kRowB) + 5);
    // A pin: pad li up to the (4830, 1.53) landing; SUM pin over x 7130.
    h->li(kPadA - 85, pad_y0(kRowA), kPadA + 185, 1620);
    h->li(kX - 85, 1030, kX + 145, 1280);
  }
  // CLK pad on the axis.
  right.rect("licon1", -85, 1560, 85, 1730);
  right.li(-85, pad_y0(kRowB), 85, pad_y1(kRowB));

  c.add_label({"D_T", layer("li1"), left.abs(kDS - 85, 1480, kDS + 85, 1650)});
  c.add_label({"D_F", layer("li1"), right.abs(kDS - 85, 1480, kDS + 85, 1650)});
  draw_frame(c, kW, {{kK1 - 75, kK2 + 75}});
  auto pin = [&](const std::string& n, const Rect& r, PinDir d, PinUse u = PinUse::Signal) {
    c.add_pin({n, layer("li1"), r, d, u, false});
  };
  for (auto [h, s] : {std::pair{&left, std::string("_T")}, {&right, std::string("_F")}}) {
    pin("A" + s, h->abs(kPadA - 85, pad_y0(kRowA), kPadA + 185, 1620), PinDir::Input);
    pin("X" + s, h->abs(kX - 85, 1030, kX + 145, 1280), PinDir::Output);
  }
  pin("B_T", left.abs(kBtM - 85, 400, kBtLand + 85, 610), PinDir::Input);
  pin("B_F", right.abs(-kBt - 85, 2110, kBf + 85, 2310), PinDir::Input);
  pin("C_T", right.abs(kCt - 85, 1445, kCt + 85, 1875), PinDir::Input);
  pin("C_F", left.abs(kQ - 85, 1245, kQ + 85, 1875), PinDir::Input);
  pin("CLK", right.abs(kClkPin - 85, 1445, kClkPin + 85, pad_y1(kRowB) + 5), PinDir::Input, PinUse::Clock);
  add_supply_pins(c, kW);
}
const Register reg({"skedl_dr__xor3_1", [](Library& lib, const Faults&) { build(lib); }, {}});
}  // namespace
}  // namespace skedl::cells
