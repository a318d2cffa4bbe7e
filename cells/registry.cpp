#include "cells.hpp"

namespace skedl::cells {

const std::vector<CellDef>& all() {
  static const std::vector<CellDef> defs = {
      {"skedl_dr__and2_1", build_and2_1, {"poly_spacing", "swap_pins", "xt_metal", "keeper_drain_open", "keeper_off"}},
  };
  return defs;
}

}  // namespace skedl::cells
