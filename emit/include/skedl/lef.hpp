// LEF views written from the same cell geometry as the GDS (kit conventions of
// sky130_fd_sc_hd: CLASS CORE, SITE unithd, SYMMETRY X Y R90, li1 signal pins, met1 rails
// with SHAPE ABUTMENT, VPB on nwell, VNB on pwell, OBS for all other li1 and met1).
#pragma once
#include <string>

#include "skedl/cell.hpp"

namespace skedl {

// Electrical nets of a cell traced through its own geometry: diff split by poly into
// gates and source/drain pieces, licon joins poly/diff to li1, mcon li1 to met1.
struct PinAntenna {
  double gate_area_um2 = 0;  // ANTENNAGATEAREA: gate (poly over diff) area on the pin's net
  double diff_area_um2 = 0;  // ANTENNADIFFAREA: source/drain diffusion area on the net
};
PinAntenna pin_antenna(const Cell& c, const Pin& p);

std::string lef_macro(const Cell& c);
void write_lef(const Library& lib, const std::string& path);  // atomic, all cells

}  // namespace skedl
