// Free-position transistor chains for cells whose gate columns cannot sit on the placer's
// fixed 480 nm grid (place.hpp): gates, contacts and poly pads at explicit x (half coords,
// nm from the axis, outward positive), drawn through a place::Half so the mirror half is
// the same geometry. Vertical plan (row y, pad rows, met1 lines) as in place.cpp; every
// number is checked against tech/sky130_rules.csv in xchain.cpp (check_xplan).
#pragma once
#include <vector>

#include "skedl/place.hpp"

namespace skedl::place::x {

// A chain of devices in one diffusion, from inner (small x) to outer. regions.size() ==
// gates.size() + 1; region i lies between gates i-1 and i.
struct XGate {
  Coord x;           // centre
  Coord w;           // channel width
  Coord l = 150;     // channel length
};
struct XRegion {
  Coord contact = kNone;  // licon centre, or kNone (uncontacted)
  bool rail = false;      // li stub into the VGND/VPWR rail
  static constexpr Coord kNone = -1000000;
};
struct XChain {
  std::vector<XGate> gates;
  std::vector<XRegion> regions;
  bool axis = false;  // region 0 straddles the axis (shared with the mirror half)
};

// met1 lines (mcon bottom y); Tn/Tp as place.cpp, L1..L3 between them, 140 nm apart (met1.2).
// U1, U2: upper lines that replace L3/Lp where pins need router access. With Ln and L1 below
// and U1, U2 above, y = 1.36 um (a met1 half-track) stays clear, so a router's li1-met1 via
// landing on a pin there keeps met1.2 to all four lines over the pin column (L2 only away
// from pin columns).
enum Line { kLn, kL1, kL2, kL3, kLp, kU1, kU2 };
constexpr Coord kPinLandingY = 1360;  // centre of that clear band (cell coordinates, nm)
Coord line_mcon_y0(Line l);

void nmos_chain(Half& h, const XChain& c);
void pmos_chain(Half& h, const XChain& c);
// Gate poly above/below a chain's diffusion is drawn by the chain (gate + poly.8 endcap);
// these extend it: vertical poly of width w centred at x between y0 and y1.
void poly_v(Half& h, Coord x, Coord w, Coord y0, Coord y1);
// Poly pad (licon + li) centred at x in pad row r; hli = li.5 taken horizontally (li 170 tall,
// 330 wide) instead of vertically. Returns the li rect (half coords, x0 < x1 as drawn at +1).
Rect pad(Half& h, Coord x, plan::PadRow r, bool hli = false);
Coord pad_y0(plan::PadRow r);  // poly pad bottom
Coord pad_y1(plan::PadRow r);  // poly pad top
// A met1 line segment on line l from x0 to x1 with an mcon at each x in `mcons`.
void line(Half& h, Line l, Coord x0, Coord x1, const std::vector<Coord>& mcons);
// Diffusion contact li stub y range (nmos / pmos).
Coord stub_y0(bool nmos);
Coord stub_y1(bool nmos);

}  // namespace skedl::place::x
