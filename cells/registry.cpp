#include <algorithm>

#include "cells.hpp"

namespace skedl::cells {

static std::vector<CellDef>& table() {
  static std::vector<CellDef> t;
  return t;
}

Register::Register(CellDef d) { table().push_back(std::move(d)); }

const std::vector<CellDef>& all() {
  auto& t = table();
  std::sort(t.begin(), t.end(), [](const CellDef& a, const CellDef& b) { return a.name < b.name; });
  return t;
}

}  // namespace skedl::cells
