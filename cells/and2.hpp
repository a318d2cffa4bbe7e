// The AND2 layout (skedl_dr__and2_1.cpp); with dual = true every rail name is swapped t <-> f,
// which makes it the OR2 (skedl_dr__or2_1.cpp): X = A | B <=> !X = !A & !B.
// drive = 2 (and2_2, or2_2): the output inverter gets a second finger (nfet and pfet) sharing
// the X contact, its source on the rail at the outer end; the half grows by one site.
// drive = 1 draws exactly the _1 geometry.
#pragma once
#include <string>

#include "cells.hpp"

namespace skedl::cells {
void build_and2_layout(Library& lib, const std::string& name, const Faults& f, bool dual,
                       int drive = 1);
}
