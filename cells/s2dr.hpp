// The s2dr converter layout (skedl_dr__s2dr_1.cpp); drive = 2 (skedl_dr__s2dr_2.cpp) gives each
// rail's output inverter a second finger sharing the X contact, the half one site wider.
// drive = 1 draws exactly the _1 geometry.
#pragma once
#include <string>

#include "cells.hpp"

namespace skedl::cells {
void build_s2dr_layout(Library& lib, const std::string& name, int drive);
}
