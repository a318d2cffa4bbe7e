#include "skedl/rules.hpp"

#include <cstdlib>
#include <fstream>
#include <vector>

#include "skedl/error.hpp"

namespace skedl {
namespace {

// One RFC 4180 record (quoted fields may hold commas and doubled quotes).
std::vector<std::string> split_csv(const std::string& line) {
  std::vector<std::string> f(1);
  bool q = false;
  for (size_t i = 0; i < line.size(); ++i) {
    char ch = line[i];
    if (q) {
      if (ch == '"' && i + 1 < line.size() && line[i + 1] == '"') { f.back() += '"'; ++i; }
      else if (ch == '"') q = false;
      else f.back() += ch;
    } else if (ch == '"') q = true;
    else if (ch == ',') f.emplace_back();
    else f.back() += ch;
  }
  return f;
}

}  // namespace

Rules Rules::load(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw GeometryError("cannot read rule table '" + path + "'");
  Rules r;
  std::string line;
  int n = 0;
  while (std::getline(in, line)) {
    if (++n == 1 || line.empty()) continue;  // header
    auto f = split_csv(line);
    if (f.size() != 7) throw GeometryError(path + ":" + std::to_string(n) + ": expected 7 fields");
    Rule rule{f[0], f[1], f[2], f[3], 0, 0};
    try {
      rule.value = std::stoll(f[4]);
      rule.tech_line = std::stoi(f[5]);
    } catch (const std::exception&) {
      throw GeometryError(path + ":" + std::to_string(n) + ": bad number");
    }
    if (!r.rules_.emplace(rule.name, rule).second)
      throw GeometryError(path + ":" + std::to_string(n) + ": duplicate rule " + rule.name);
  }
  return r;
}

const Rule& Rules::get(const std::string& name) const {
  auto it = rules_.find(name);
  if (it == rules_.end()) throw GeometryError("unknown design rule '" + name + "'");
  return it->second;
}

Coord Rules::nm(const std::string& name) const {
  const Rule& r = get(name);
  if (r.kind == "area") throw GeometryError("rule " + name + " is an area, not a length");
  return Coord(r.value);
}

const Rules& rules() {
  static const Rules r = [] {
    const char* env = std::getenv("RULES_CSV");
    return Rules::load(env && *env ? env : SKEDL_SOURCE_DIR "/tech/sky130_rules.csv");
  }();
  return r;
}

}  // namespace skedl
