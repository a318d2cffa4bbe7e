// skedl_dr__clkbuf_2: precharge clock driver, drive 2 (static, X = A, two inverters).
// Schematic: cdl/skedl_dr__clkbuf_2.cdl. Static cell: one plain row (Half with sign +1 and the
// axis at x = 0, so half coordinates are cell coordinates), no mirror. 7 sites.
//
//   gate x           720     1395     1825     2255     2685
//   nmos    AN(380) | A | VGND | AN | X(1610) | AN | VGND(2040)
//   pmos    AN      | A | VPWR | AN | X       | AN | VPWR | AN | X(2470) | AN | VPWR(2900)
// Output stage: N2/N2B (two nmos fingers) and P2/P2B/P3/P3B (four pmos fingers), all of the _1
// widths, every pair sharing its X or rail contact. The four AN gates are one poly bar in pad
// row B with its licon at 2040 (between the fingers, over no li1 but its own); AN reaches it
// from the li1 stripe at the left end on met1 TB. X: a full-height li1 stripe at 1610 (nmos
// and pmos middle contacts), met1 Tp to the second pmos X contact at 2470.
// Router access: A = the c1 pad li1 (row A) extended down to 0.78 um over grid column
// x = 0.69 um: grid points y = 0.85 / 1.19 um, no met1 of the cell below TB (1.53 um) there.
// X = the stripe on grid column x = 1.61 um: grid points y = 0.51 .. 1.19 um are 0.225 um or
// more below TB's met1 (met1.2 0.14 plus the router's half pad), and Tp starts at 2.11 um.
#include "cells.hpp"
#include "skedl/place.hpp"
#include "skedl/strip.hpp"

namespace skedl::cells {
using namespace place;
using namespace place::plan;

namespace {
// Device sizes from cdl/skedl_dr__clkbuf_2.cdl (nm).
constexpr Coord kWN1 = 420, kWP1 = 520;              // input inverter
constexpr Coord kWN2 = 520, kWP2 = 520;              // output fingers (N2, N2B; P2, P2B, P3, P3B)
// x plan. AN stripe 380 and A gate 720 / VGND 960 as in clkbuf_1 (li.3 170 from the AN stripe
// to the A pad). Then gates 430 apart (150 + 2 x licon.11 55 + licon 170) around every
// contact, with X at 1610 on the li1 grid: g2 = 1610 - 215; the pmos end contact 2900 leaves
// its diffusion (2900 + 85 + licon.5a 40 = 3025) 195 from the edge (diff/tap.3 270 between
// abutted cells needs 135).
constexpr Coord kAN = 380, kGA = 720, kRail1 = 960, kX = 1610, kRail2 = 2040, kX2 = 2470, kRail3 = 2900;
constexpr Coord kG2 = kX - 215, kG3 = kX + 215, kG4 = kX2 - 215, kG5 = kX2 + 215;

void build(Library& lib, const Faults&) {
  Cell& c = lib.new_cell("skedl_dr__clkbuf_2");
  const Coord W = 7 * kSite;
  Half h(c, 0, +1);
  const Gate nA{0, kWN1}, pA{0, kWP1}, nO{0, kWN2}, pO{0, kWP2};
  strip(h, {{nA, nO, nO}, {kAN, kRail1, kX, kRail2}, {kGA, kG2, kG3}}, true, {1, 3});
  strip(h, {{pA, pO, pO, pO, pO}, {kAN, kRail1, kX, kRail2, kX2, kRail3}, {kGA, kG2, kG3, kG4, kG5}},
        false, {1, 3, 5});
  pad_column(h, kGA, &nA, &pA, kRowA);
  // AN gates: g2, g3 from the nmos to the pmos row, g4, g5 from the bar up; the bar in pad row
  // B (poly.2 to A's poly: 1320 - 795 = 525), licon at kRail2 (licon.8 enclosure 50 in y, 80 li).
  const Rect pb = pad_li_at(kRail2, kRowB);
  for (Coord g : {kG2, kG3}) h.rect("poly", g - 75, kNBottom + kWN2, g + 75, kPTop - kWP2);
  for (Coord g : {kG4, kG5}) h.rect("poly", g - 75, pb.y0, g + 75, kPTop - kWP2);
  h.rect("poly", kG2 - 75, pb.y0, kG5 + 75, pb.y1);
  h.rect("licon1", kRail2 - 85, pb.y0 + 80, kRail2 + 85, pb.y1 - 80);
  h.li(pb.x0, pb.y0, pb.x1, pb.y1);  // 300 below the pmos rail stub at 2040 (li.3)
  // AN: stripe over both AN contacts, met1 TB to the bar's pad.
  h.li(kAN - 85, 280, kAN + 85, 2440);
  h.mcon(kAN, kTB);
  h.mcon(kRail2, kTB);
  h.met1(kAN, kRail2, kTB);
  // A pin: the pad's li1 down to 0.78 um (li.3 170 above the VGND stub's 0.61 um).
  h.li(kGA - 85, 780, kGA + 85, 1200);
  // X: stripe (li.3 260 to the rail stubs at 960 / 2040 and the bar pad), Tp to X2.
  h.li(kX - 85, 280, kX + 85, 2440);
  h.mcon(kX, kTp);
  h.mcon(kX2, kTp);
  h.met1(kX, kX2, kTp);

  draw_frame(c, W, {});
  c.add_pin({"A", layer("li1"), {kGA - 85, 780, kGA + 85, 1200}, PinDir::Input, PinUse::Signal, false});
  c.add_pin({"X", layer("li1"), {kX - 85, 280, kX + 85, 2440}, PinDir::Output, PinUse::Signal, false});
  add_supply_pins(c, W);
}

const Register reg({"skedl_dr__clkbuf_2", build, {}});
}  // namespace
}  // namespace skedl::cells
