// Diffusion strips: a transistor row segment that need not start on the cell's axis. The
// placer's Row always begins with the region shared on the axis; a Strip lists its regions
// explicitly (licon centre per region, half coords) so a half may hold several strips with
// diffusion breaks between them, or a static cell may be drawn as a plain row (Half with
// sign +1 and the axis at x = 0). Gates sit on the placer's columns, so Half::columns() draws
// their poly and pads exactly as for a Row (use gates_row()).
#pragma once
#include <vector>

#include "skedl/place.hpp"

namespace skedl::place {

constexpr Coord kNoContact = -1000000;  // a region without licon (internal stack node)

struct Strip {
  std::vector<Gate> gates;        // outward order, increasing column
  std::vector<Coord> contact_x;   // gates.size() + 1 licon centres (half coords) or kNoContact;
                                  // both end regions must be contacted
  std::vector<Coord> gate_x;      // optional gate centres (half coords) off the column grid;
                                  // empty: Half::col_x(gate.col)
};

// A gate column at an arbitrary x (half coords): poly from the nmos / pmos gate (either may be
// null) to its pad, licon and li1 pad, like Half::columns(). A column whose two gates are one
// net (split = false) gets one pad in row pad_n and continuous poly.
void pad_column(Half& h, Coord x, const Gate* n, const Gate* p, plan::PadRow pad_n,
                plan::PadRow pad_p = plan::kRowB, bool split = false);
// li1 of the pad of a column at x (half coords).
Rect pad_li_at(Coord x, plan::PadRow r);

// Draws diffusion, gate poly, licons and li1 stubs (regions in `rail_regions` run into the
// VGND / VPWR li1 rail). Throws GeometryError when a rule listed in strip.cpp is violated.
void strip(Half& h, const Strip& s, bool nmos, const std::vector<int>& rail_regions);

// A Row carrying only the gates, for Half::columns() (which reads gates only).
Row gates_row(std::vector<Gate> gates);

// Centre y of the diffusion licons of a row (nmos / pmos), for wiring.
Coord strip_licon_y0(bool nmos);

}  // namespace skedl::place
