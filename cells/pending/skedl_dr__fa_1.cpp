// skedl_dr__fa_1 -- SUM-core PROTOTYPE ONLY (cells/pending, not registered): the axis chain of
// the shared XOR3 tree and its six axis crossings (plan in cells/pending/README.md, fa entry).
// Not the full cell: no A_F island, no SUM/COUT output stages, no COUT network; LVS cannot match.
// Right half = f rail, left = mirror (t rail). Half coordinates, nm from the axis.
//  nmos: NX(0) | B_T 340 | NB 790 | B_F 1130 | NY 1470 | CIN_F 1810 | DS_F 2150 | CIN_T 2490 | NX' 2830
//  pmos: NY axis region (licons +-1470) | CLK 1685 (XPP10/XPP10B) | VPWR 1900
//  met1: Ln NX' return (-2830..2830), L1 B_T (-1130..340) + NB exit (right, from 790),
//        L2 CIN_T (-1810..2490), L3 CIN_F (-2490..1810), Lp B_F (-340..1130) + NA exit (left).
//  Line-end spacing on one line: mcon centres >= 430 (met1.5 60 + 85 + met1.2 140 + 85 + 60).
#include "cells.hpp"
#include "skedl/place.hpp"
#include "skedl/xchain.hpp"

namespace skedl::cells {
using namespace place;
using namespace place::plan;
using namespace place::x;

namespace {
constexpr Coord kWn = 520, kWpreN = 420;
constexpr Coord kNone = XRegion::kNone;
constexpr Coord kBt = 340, kNB = 790, kBf = 1130, kNY = 1470, kCf = 1810, kDS = 2150, kCt = 2490,
                kNXo = 2830;
constexpr Coord kPyg = 1685, kPyv = 1900;
constexpr Coord kW = 14 * kSite;

void build(Library& lib) {
  Cell& c = lib.new_cell("skedl_dr__fa_1");
  const Coord axis = kW / 2;
  Half right(c, axis, +1), left(c, axis, -1);
  const XChain n_sum{{{kBt, kWn}, {kBf, kWn}, {kCf, kWn}, {kCt, kWn}},
                     {{0}, {kNB}, {kNY}, {kDS}, {kNXo}}, true};
  const XChain p_ny{{{kPyg, kWpreN}}, {{kNY}, {kPyv, true}}, true};
  const Coord p_pre_bot = kPTop - kWpreN;
  for (Half* h : {&right, &left}) {
    nmos_chain(*h, n_sum);
    pmos_chain(*h, p_ny);
    for (Coord g : {kBt, kBf, kCf, kCt}) pad(*h, g, kRowA);
    poly_v(*h, kPyg, 150, pad_y1(kRowB), p_pre_bot);
    h->rect("poly", 0, pad_y0(kRowB), kPyg + 75, pad_y1(kRowB));
    h->li(kNY - 85, stub_y0(true), kNY + 85, stub_y1(false));  // NY vertical
    // CIN pads up to their lines.
    h->li(kCf - 85, pad_y0(kRowA), kCf + 85, 1780);
    h->li(kCt - 85, pad_y0(kRowA), kCt + 85, 1780);
  }
  // Right-only / left-only geometry of the transposed lines (right coordinates).
  // B_T: L1 from left -1130 to right 340 (pads extended down to the mcon).
  for (Coord x : {-kBf, kBt}) right.li(x - 85, 780, x + 85, pad_y1(kRowA));
  line(right, kL1, -kBf, kBt, {-kBf, kBt});
  // B_F: Lp from left -340 to right 1130 (li climbs through the pmos level).
  for (Coord x : {-kBt, kBf}) right.li(x - 85, pad_y0(kRowA), x + 85, 2310);
  line(right, kLp, -kBt, kBf, {-kBt, kBf});
  line(right, kL2, -kCf, kCt, {-kCf, kCt});  // CIN_T
  line(right, kL3, -kCt, kCf, {-kCt, kCf});  // CIN_F
  line(right, kLn, -kNXo, kNXo, {-kNXo, 0, kNXo});  // NX' return
  // NB exit (right) on L1, NA exit (left) on Lp.
  right.li(kNB - 85, stub_y0(true), kNB + 85, 950);
  line(right, kL1, kNB, 3000, {kNB});
  left.li(kNB - 85, stub_y0(true), kNB + 85, 2310);
  line(left, kLp, kNB, 3000, {kNB});
  // CLK pad on the axis.
  right.rect("licon1", -85, 1560, 85, 1730);
  right.li(-85, pad_y0(kRowB), 85, pad_y1(kRowB));
  draw_frame(c, kW, {});
}
const Register reg({"skedl_dr__fa_1", [](Library& lib, const Faults&) { build(lib); }, {}});
}  // namespace
}  // namespace skedl::cells
