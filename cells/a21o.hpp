// The AO21 layout (skedl_dr__a21o_1.cpp); with dual = true every rail name is swapped t <-> f,
// which makes it the OA21 (skedl_dr__o21a_1.cpp): X = (A1 | A2) & B1 <=> !X = (!A1 & !A2) | !B1.
#pragma once
#include <string>

#include "cells.hpp"

namespace skedl::cells {
// f: planted faults ("swap_a1_b1": the A1 and B1 pin names exchanged on both rails).
// drive = 2 (a21o_2, o21a_2): the output inverter gets a second finger (nfet and pfet) sharing
// the X contact, its source on the rail at the outer end; the half grows by one site.
// drive = 1 draws exactly the _1 geometry.
void build_a21o_layout(Library& lib, const std::string& name, bool dual, const Faults& f = {},
                       int drive = 1);
}
