// Registry of the library's cells. Each cell is one C++ description (cells/<name>.cpp):
// topology as transistor rows and columns, widths, and track assignment for the placer.
// A description registers itself with a static Register object; CMake compiles every
// cells/*.cpp, so adding a cell is adding one file (plus its cdl/<name>.cdl).
#pragma once
#include <functional>
#include <set>
#include <string>
#include <vector>

#include "skedl/cell.hpp"

namespace skedl::cells {

// Planted faults for the checks' own tests; never set in `make cells`.
struct Faults {
  std::set<std::string> on;
  bool has(const std::string& f) const { return on.count(f) != 0; }
};

struct CellDef {
  std::string name;
  std::function<void(Library&, const Faults&)> build;
  std::vector<std::string> faults;  // fault switches this description honours
};

// All registered cells, sorted by name.
const std::vector<CellDef>& all();

struct Register {
  explicit Register(CellDef d);
};

}  // namespace skedl::cells
