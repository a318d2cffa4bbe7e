// Diffusion islands: a second transistor chain in a half, separated from the axis row by a
// diffusion break. place.cpp's Row always starts at the shared axis region; a pull-down whose
// graph has no Euler path from the axis (e.g. the f rail of an AO21/OA21: the node under the
// top device has three devices on it) needs a second chain. An island is drawn with the same
// vertical plan as Half::nmos_row (same diffusion bottom, contact row, li1 stubs, endcaps), so
// Half::columns can join its gates to their pads: pass a Row whose gates list the island's
// gates too (columns() only reads col/w/l).
#pragma once
#include <vector>

#include "skedl/place.hpp"

namespace skedl::place {

struct Island {
  Coord start_contact_x = 0;      // licon centre of the first region (inner end), half coords
  std::vector<Gate> gates;        // inner to outer; gates[i] lies between regions i and i+1
  std::vector<Coord> contact_x;   // licon centre per middle region; 0 = midpoint of its gates
  Coord end_contact_x = 0;        // licon centre of the last region (outer end)
};

// Draws an nmos island in half h; regions listed in `rail_regions` get a li1 stub to VGND.
// Throws GeometryError if a contact leaves its region or violates licon.11 to a gate.
void nmos_island(Half& h, const Island& isl, const std::vector<int>& rail_regions);

// Region contact x (half coords) of an island region.
Coord island_contact_x(const Island& isl, int region);

}  // namespace skedl::place
