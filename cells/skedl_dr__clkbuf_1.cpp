// skedl_dr__clkbuf_1: precharge clock driver, drive 1 (static, X = A, two inverters).
// Schematic: cdl/skedl_dr__clkbuf_1.cdl. Static cell: one plain row (Half with sign +1 and the
// axis at x = 0, so half coordinates are cell coordinates), no mirror.
//
//   column        c2        c3         c4
//   nmos    AN |  A  | VGND |  AN | X
//   pmos    AN |  A  | VPWR |  AN | X |  AN | VPWR      (P2 || P3, the split output pfet)
// AN: li1 stripe at the left end, li1 bar in pad row B joining the c3 and c4 pads.
// X:  the middle pmos region and the nmos end region (contact on grid column 1.61 um), joined
//     by a met1 strap around the right of the cell (li1 cannot pass between the c3 and c4 pads:
//     480 pitch - pad 170 leaves 310 < li.1 + 2 x li.3), clear of the pin's grid landing.
#include "cells.hpp"
#include "skedl/place.hpp"
#include "skedl/strip.hpp"

namespace skedl::cells {
using namespace place;
using namespace place::plan;

namespace {
// Device sizes from cdl/skedl_dr__clkbuf_1.cdl (nm).
constexpr Coord kWN1 = 420, kWP1 = 520;   // input inverter
constexpr Coord kWN2 = 520, kWP2 = 520, kWP3 = 520;  // output inverter (P2 || P3)

void build(Library& lib, const Faults&) {
  Cell& c = lib.new_cell("skedl_dr__clkbuf_1");
  const Coord W = 5 * kSite;
  Half h(c, 0, +1);
  // Region contacts: 380 keeps the AN stripe li.3 (170) from the c2 pad (635); 960 between
  // c2 and c3; nmos end 1610 (X, on the li1 grid column), pmos 1440 between c3 and c4; the pmos
  // end 1900 = c4 edge 1755 + licon.11 55 + 85 (+5).
  const Strip n{{{2, kWN1}, {3, kWN2}}, {380, 960, 1610}, {}};
  const Strip p{{{2, kWP1}, {3, kWP2}, {4, kWP3}}, {380, 960, 1440, 1900}, {}};
  strip(h, n, true, {1});
  strip(h, p, false, {1, 3});
  h.columns(gates_row(n.gates), gates_row(p.gates), {{2, kRowA}, {3, kRowB}, {4, kRowA, kRowB}});
  // AN: stripe over both AN contacts, bar in pad row B to the c3 and c4 pads.
  h.li(295, 280, 465, 2440);
  h.li(295, 1480, 1765, 1810);
  // X: the nmos end contact sits on the li1 grid column x = 1.61 um; its stub rises to 1.31 um
  // (li.3 below the row-B bar) so the grid point (1.61, 1.19) is on it. The met1 strap to the
  // pmos X contact (1440) keeps clear of that landing: Tn from the nmos contact right to a
  // vertical bar at 1.90..2.13 um (met1.2: 145 from a landing's met1), Tp back to 1440.
  h.li(1525, 280, 1695, 1310);
  h.mcon(1610, kTn);
  h.mcon(1440, kTp);
  const Coord bx0 = 1900, bx1 = 2130;
  h.rect("met1", 1610 - 85 - 60, Half::track_mcon_y0(kTn) - 30, bx1, Half::track_mcon_y0(kTn) + 170 + 30);
  h.rect("met1", bx0, Half::track_mcon_y0(kTn) - 30, bx1, Half::track_mcon_y0(kTp) + 170 + 30);
  h.rect("met1", 1440 - 85 - 60, Half::track_mcon_y0(kTp) - 30, bx1, Half::track_mcon_y0(kTp) + 170 + 30);

  draw_frame(c, W, {});
  Rect a = h.pad_li(2, kRowA);
  c.add_pin({"A", layer("li1"), a, PinDir::Input, PinUse::Signal, false});
  c.add_pin({"X", layer("li1"), {1525, 280, 1695, 1310}, PinDir::Output, PinUse::Signal, false});
  add_supply_pins(c, W);
}

const Register reg({"skedl_dr__clkbuf_1", build, {}});
}  // namespace
}  // namespace skedl::cells
