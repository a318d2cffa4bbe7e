// Reference cells that exercise every writer feature (all layers Magic maps, pins on
// li1/met1/nwell/pwell, a polygon with a hole, instances in all 8 orientations).
// Used by the round-trip tests (GDS read-back, Magic .mag -> GDS XOR).
#pragma once
#include <string>

#include "skedl/cell.hpp"

namespace skedl {

void build_test_library(Library& lib);  // cells skedl_test_inv and skedl_test_top

// One line per flattened-by-cell shape and pin ("cell layer dt x y x y ..." / "text ..."),
// sorted: the expected content of the GDS, for an independent reader to compare with.
std::string dump_shapes(const Library& lib);

}  // namespace skedl
