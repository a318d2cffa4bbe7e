// skedl_dr__xor3_1 -- dual-rail precharged XOR3 = the SUM half of the full adder (the carry is
// skedl_dr__maj3_1). Drawn by h_fa3 as the SUM block of the one-cell FA, split out by h_xor3: a
// one-cell FA (SUM 32 sites + COUT) cannot pass the self-mirrored DRC context (LU.2/LU.3, 15 um
// to a tap; cells carry no taps, 32 sites = 14.72 um is the widest that passes; see
// cells/pending/README.md, fa entry). Pins renamed from the FA (CIN -> C, SUM -> X, DS -> D).
// Checked against cdl/skedl_dr__xor3_1.cdl: DRC 0 (row, row_MX, self_MY_left/right), abut 0,
// LVS "Circuits match uniquely", extracted X 0.07 %, D 0.01 %, 65/65 at tt/ss/ff, NED
// 4.46/4.34/4.62 %, ff glitch spec met. Inputs (not balance-tested): A 0.09 %, B 23 %, C 6.2 %.
// Right half = f rail, left = mirror (t rail). Half coordinates, nm from the axis (32 sites).
//  nmos: NX(0) | B_T 340 | NB 790 | B_F 1130 | NY 1470 | C_F 1810 | D_F 2330 | C_T 2670 | NX' 3010
//        || VGND 3530 | CLK 3745 | FOOT 3960 | A_F 4175 | NB'' 4390 || VGND 6640 | inv 6855 | X 7070
//  pmos: NY axis region (+-1470) | CLK 1685 | VPWR 1900 | CLK 2215 (PPS, 0.52: poly.7 250 on its
//        VPWR side beyond the 0.42 step) | DS 2430 (li jog from the nmos DS vertical at 2330)
//        || NX' 3100 (li jog from 3010) | CLK 3315 | VPWR 3530 | CLK 3745 (through, XPF) | FOOT 3960
//        || VPWR 4740 | CLK 4955 | NB 5170 || DS'' 5690 | K1 5985 | KS | K2 6345 | VPWR 6560 | inv 6855 | X 7070
//  CLK: one poly bar in pad row B from the axis to 5030 (every CLK gate); licon pads at 0 and +-3450.
//  met1: Ln NX' return (-3010..3010), L1 B_T (-1130..340) + NB (right, 790..5170) + DS_T (left,
//        1850..5690), L2 C_T (-1810..2670), L3 C_F (-2670..1810), Lp B_F (-340..1130) + NA
//        (left, 790..5170) + DS_F (right, 2330..5690). DS_T's L1 starts 480 inward of DS: Lp runs
//        140 from the VPWR rail, so equal lengths gave DS 6.4 %; the extension gives 0.01 %.
//  Keeper gates -> X on li in row B (no met1). Inverter pad row A at 6600, li from DS''.
//  Line-end spacing on one line: mcon centres >= 430 (met1.5 60 + 85 + met1.2 140 + 85 + 60).
// Router access (grid x = 0.23 + 0.46k um, y = 0.17 + 0.34k um; landing mcon + met1 0.29 x 0.23
// keeps met1.2 0.14 from every internal met1), half coords: A at (4830, 1.53): L2/L3 end by 2815,
// L1/Lp pass 0.27 below/0.465 above the landing; CLK at (3450, 1.53): L2/L3 absent beyond 2815;
// X at (7130, 1.19): no met1 beyond 5835. B_T, B_F, C_T, C_F: NO landing (OPEN): their li lies
// where all five lines run (|x| < 2815); met1-free grid points exist only at y 1.53 for
// 3100 < |x| < 5835, at y 2.21 x 1610 (right, Lp gap), and in the output stage, and none of them
// can be reached in li (NX', FOOT, NB'', NB/NA, DS'' verticals; pmos stubs). See the README.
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
                kVgo = 6640, kPadInv = 6600, kPadKeep = 6165, kDSt = 1850;
constexpr Coord kClkPin = 3450;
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
    h->li(kCf - 85, pad_y0(kRowA), kCf + 85, 1780);
    h->li(kCt - 85, pad_y0(kRowA), kCt + 85, 1780);
    // A island: A pad right of NB'' (poly jog in row A), NB'' climbs to Lp, NB vertical.
    pad(*h, kPadA, kRowA);
    h->rect("poly", kIa - 75, pad_y0(kRowA), kPadA, pad_y1(kRowA));
    poly_v(*h, kIa, 150, n_top, pad_y0(kRowA));
    h->li(kInb - 85, stub_y0(true), kInb + 85, 2310);
    h->li(kPbNB - 85, 780, kPbNB + 85, stub_y1(false));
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
  for (Coord x : {-kBf, kBt}) right.li(x - 85, 780, x + 85, pad_y1(kRowA));
  line(right, kL1, -kBf, kBt, {-kBf, kBt});  // B_T
  for (Coord x : {-kBt, kBf}) right.li(x - 85, pad_y0(kRowA), x + 85, 2310);
  line(right, kLp, -kBt, kBf, {-kBt, kBf});  // B_F
  line(right, kL2, -kCf, kCt, {-kCf, kCt});  // CIN_T
  line(right, kL3, -kCt, kCf, {-kCt, kCf});  // CIN_F
  line(right, kLn, -kNXo, kNXo, {-kNXo, 0, kNXo});  // NX' return
  // NB (right, L1) and NA (left, Lp) to the island; DS_F (right, Lp), DS_T (left, L1) outward.
  right.li(kNB - 85, stub_y0(true), kNB + 85, 950);
  line(right, kL1, kNB, kPbNB, {kNB, kInb, kPbNB});
  left.li(kNB - 85, stub_y0(true), kNB + 85, 2310);
  line(left, kLp, kNB, kPbNB, {kNB, kInb, kPbNB});
  line(right, kLp, kDS, kDSo, {kDS, kDSo});
  line(left, kL1, kDSt, kDSo, {kDS, kDSo});  // starts inward of DS (met1.2 to B_T): balances Lp next to the VPWR rail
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
  pin("B_T", right.abs(kBt - 85, 780, kBt + 85, pad_y1(kRowA)), PinDir::Input);
  pin("B_F", right.abs(kBf - 85, pad_y0(kRowA), kBf + 85, pad_y1(kRowA)), PinDir::Input);
  pin("C_T", right.abs(kCt - 85, pad_y0(kRowA), kCt + 85, pad_y1(kRowA)), PinDir::Input);
  pin("C_F", right.abs(kCf - 85, pad_y0(kRowA), kCf + 85, pad_y1(kRowA)), PinDir::Input);
  pin("CLK", right.abs(kClkPin - 85, 1445, kClkPin + 85, pad_y1(kRowB) + 5), PinDir::Input, PinUse::Clock);
  c.add_pin({"VGND", layer("met1"), {0, -240, kW, 240}, PinDir::InOut, PinUse::Ground, true});
  c.add_pin({"VNB", layer("pwell"), {145, -85, 315, 85}, PinDir::InOut, PinUse::Ground, false});
  c.add_pin({"VPB", layer("nwell"), {145, 2635, 315, 2805}, PinDir::InOut, PinUse::Power, false});
  c.add_pin({"VPWR", layer("met1"), {0, 2480, kW, 2960}, PinDir::InOut, PinUse::Power, true});
}
const Register reg({"skedl_dr__xor3_1", [](Library& lib, const Faults&) { build(lib); }, {}});
}  // namespace
}  // namespace skedl::cells
