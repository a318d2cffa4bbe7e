// skedl_dr__cnor_2: completion NOR of one dual-rail pair, drive 2 (static): Y = !(A_T | A_F).
// Schematic: cdl/skedl_dr__cnor_2.cdl: every device of cnor_1 as two parallel fingers, the
// pull-up's inner nodes P1, P2 shared by both fingers. Static cell: one plain row (Half with
// sign +1, axis at x = 0: half coordinates are cell coordinates), no mirror. 9 sites.
//
// The pull-up graph (VPWR, P1, Y, P2; every node of degree 4) is one Euler circuit:
//   gate x          515   945  1375  1805  2235  2665  3095  3640
//   pmos    VPWR | T | P1 | F | Y | F | P1 | T | VPWR | F | P2 | T | Y | T | P2 | F | VPWR
//   nmos                        Y | F | VGND | T | Y | F | VGND | T | Y
//   region  r0     r1     r2     r3     r4     r5     r6     r7     r8   (contacts below)
// (T = gate A_T, F = A_F): PT1/PT1B VPWR-P1, PF1/PF1B P1-Y, PF2/PF2B VPWR-P2, PT2/PT2B P2-Y;
// the nfets sit under the four middle columns. A_T and A_F each drive 2 nfets, 2 outer and
// 2 inner pfets, as in cnor_1.
// Wires: Y by full-height li1 stripes at r2 and r6 (pmos and nmos contacts in one) and met1 Tn
// over the nmos Y contacts r2, r4, r6. P1 (r1, r3) and P2 (r5, r7) on met1 Tp, over the Y
// stubs. The gate pairs beside a stripe (F at r2, T at r6) are one poly bridge under the
// stripe with one pad jogged away from it (li.3 170 to the stripe: pad centre 340 from it);
// r7 is 115 wider than the other regions so that g8's poly keeps poly.2 from the T bridge's
// jogged pad. A_F pads (row A) on a met1 line at the pad licon height (LA, mcon over licon),
// A_T pads (row B) on met1 TB.
// Router access (grid x = 0.23 + 0.46k, y = 0.17 + 0.34k um): A_T = li1 from the g1 pad out to
// x = 0.145..0.315 and down to 0.40 um: grid points (0.23, 0.51 / 0.85) have no met1 within
// met1.2 of a 0.29 x 0.23 um landing (LA starts at 0.675 um, TB is 1.53 um up, no Tn there).
// A_F = g8's pad li1 down to 0.40 um with a foot to x = 3.365 um: (3.45, 0.51) lies 0.28 um
// right of Tn's end and 0.295 um below LA. Y = a li1 tab from the r2 stripe left to x = 0.605
// um at y 0.40..0.62 um: (0.69, 0.51) lies 0.18 um left of Tn's end, 0.295 um below LA.
#include "cells.hpp"
#include "skedl/place.hpp"
#include "skedl/strip.hpp"

namespace skedl::cells {
using namespace place;
using namespace place::plan;

namespace {
// Device sizes from cdl/skedl_dr__cnor_2.cdl (nm).
constexpr Coord kWN = 420, kWP = 520;
// x plan: contacts and gates 215 apart (licon 85 + licon.11 55 + 75) from r0 = 300 (its
// diffusion 300 - 85 - licon.5a 40 = 175 from the edge; diff/tap.3 270 across an abutment needs
// 135); r7 widened: g8 - 75 >= (g7 + 125 + 135) + poly.2 210 => g8 = g7 + 545.
constexpr Coord kA = 300;
constexpr Coord kR[9] = {kA, kA + 430, kA + 860, kA + 1290, kA + 1720, kA + 2150, kA + 2580, kA + 3065, kA + 3555};
constexpr Coord kG[9] = {0, kA + 215, kA + 645, kA + 1075, kA + 1505, kA + 1935, kA + 2365, kA + 2795, kA + 3340};
constexpr Coord kPadF = kG[2] - 125, kPadT = kG[7] + 125;  // jogged pads of the bridges
constexpr Coord kLAmcon = 950;                              // row-A pad licon bottom (place.cpp plan)

void build(Library& lib, const Faults&) {
  Cell& c = lib.new_cell("skedl_dr__cnor_2");
  const Coord W = 9 * kSite;
  Half h(c, 0, +1);
  const Gate n{0, kWN}, p{0, kWP};
  strip(h, {{p, p, p, p, p, p, p, p}, {kR[0], kR[1], kR[2], kR[3], kR[4], kR[5], kR[6], kR[7], kR[8]},
            {kG[1], kG[2], kG[3], kG[4], kG[5], kG[6], kG[7], kG[8]}},
        false, {0, 4, 8});
  strip(h, {{n, n, n, n}, {kR[2], kR[3], kR[4], kR[5], kR[6]}, {kG[3], kG[4], kG[5], kG[6]}}, true, {1, 3});
  const Rect pa = pad_li_at(0, kRowA), pb = pad_li_at(0, kRowB);  // y ranges of the pad rows
  // Columns with their own pad: g1 (T, pmos only, row B), g4 (T, row B), g5 (F, row A), g8
  // (F, pmos only, row A: its poly rises through row B, 210 from the T bridge's pad).
  pad_column(h, kG[1], nullptr, &p, kRowB, kRowB);
  pad_column(h, kG[4], &n, &p, kRowB);
  pad_column(h, kG[5], &n, &p, kRowA);
  pad_column(h, kG[8], nullptr, &p, kRowA, kRowA);
  // Continuous poly of g3 and g6 (nmos to pmos); g2 from the F bridge up, g7 from the T bridge.
  for (Coord g : {kG[3], kG[6]}) h.rect("poly", g - 75, kNBottom + kWN, g + 75, kPTop - kWP);
  h.rect("poly", kG[2] - 75, pa.y0, kG[2] + 75, kPTop - kWP);
  h.rect("poly", kG[7] - 75, pb.y0, kG[7] + 75, kPTop - kWP);
  // Bridges (pad rows; poly.2 220 to the neighbouring columns g1 / g4 and g5 / g8) and pads.
  h.rect("poly", kPadF - 135, pa.y0, kG[3] + 75, pa.y1);
  h.rect("poly", kG[6] - 75, pb.y0, kPadT + 135, pb.y1);
  for (auto [x, r] : {std::pair{kPadF, pa}, {kPadT, pb}}) {
    h.rect("licon1", x - 85, r.y0 + 80, x + 85, r.y1 - 80);
    h.li(x - 85, r.y0, x + 85, r.y1);
  }
  // Y: stripes at r2, r6; Tn over the nmos Y contacts r2, r4, r6.
  for (Coord x : {kR[2], kR[6]}) h.li(x - 85, 280, x + 85, 2440);
  for (Coord x : {kR[2], kR[4], kR[6]}) h.mcon(x, kTn);
  h.met1(kR[2], kR[6], kTn);
  // P1, P2 on Tp.
  for (Coord x : {kR[1], kR[3], kR[5], kR[7]}) h.mcon(x, kTp);
  h.met1(kR[1], kR[3], kTp);
  h.met1(kR[5], kR[7], kTp);
  // A_F: met1 LA at the row-A pad licons (mcon over licon; met1.4 30 / met1.5 60 enclosure),
  // 310 above Tn and 380 below TB (met1.2 140).
  for (Coord x : {kPadF, kG[5], kG[8]}) h.rect("mcon", x - 85, kLAmcon, x + 85, kLAmcon + 170);
  h.rect("met1", kPadF - 145, kLAmcon - 30, kG[8] + 145, kLAmcon + 170 + 30);
  // A_T: met1 TB over the row-B pads.
  for (Coord x : {kG[1], kG[4], kPadT}) h.mcon(x, kTB);
  h.met1(kG[1], kPadT, kTB);
  // Pin li1 (router access, header): A_T out of g1's pad, A_F below g8's pad, Y tab.
  h.li(145, pb.y0, kG[1] + 85, pb.y1);
  h.li(145, 400, 315, pb.y1);  // li.3: 290 to the Y tab, 300 below the r0 VPWR stub
  h.li(kG[8] - 85, 400, kG[8] + 85, pa.y1);
  h.li(3365, 400, kG[8] + 85, 620);  // 400 from the r6 stripe
  h.li(605, 400, kR[2] + 85, 620);   // 250 below the F pad's li1

  draw_frame(c, W, {});
  c.add_pin({"A_T", layer("li1"), {145, 400, 315, pb.y1}, PinDir::Input, PinUse::Signal, false});
  c.add_pin({"A_F", layer("li1"), {3365, 400, kG[8] + 85, 620}, PinDir::Input, PinUse::Signal, false});
  c.add_pin({"Y", layer("li1"), {605, 400, kR[2] + 85, 620}, PinDir::Output, PinUse::Signal, false});
  add_supply_pins(c, W);
}

const Register reg({"skedl_dr__cnor_2", build, {}});
}  // namespace
}  // namespace skedl::cells
