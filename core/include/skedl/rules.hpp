// The sky130 rule table (tech/sky130_rules.csv, transcribed from sky130A.tech and checked
// against it by tests/test_rules.py). Code asks for rules by their kit name: rules().nm("poly.2").
#pragma once
#include <map>
#include <string>

#include "skedl/geom.hpp"

namespace skedl {

struct Rule {
  std::string name, kind, layer, other;
  int64_t value = 0;  // nm (nm^2 for kind "area")
  int tech_line = 0;
};

class Rules {
 public:
  static Rules load(const std::string& csv_path);  // throws GeometryError on a bad file
  const Rule& get(const std::string& name) const;  // throws GeometryError for unknown names
  Coord nm(const std::string& name) const;         // a length rule, in nm
  size_t size() const { return rules_.size(); }

 private:
  std::map<std::string, Rule> rules_;
};

// The project's table: $RULES_CSV if set, else tech/sky130_rules.csv of this source tree.
const Rules& rules();

}  // namespace skedl
