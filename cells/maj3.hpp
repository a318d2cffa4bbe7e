// The MAJ3 layout (skedl_dr__maj3_1.cpp); drive = 2 (skedl_dr__maj3_2.cpp) gives each rail's
// output inverter a second finger (nfet and pfet) sharing the X contact, its source on the rail
// at the outer end; the half grows by one site. drive = 1 draws exactly the _1 geometry.
#pragma once
#include <string>

#include "cells.hpp"

namespace skedl::cells {
void build_maj3_layout(Library& lib, const std::string& name, int drive);
}
