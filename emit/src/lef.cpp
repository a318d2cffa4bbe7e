#include "skedl/lef.hpp"

#include <cstdio>
#include <functional>
#include <map>
#include <numeric>
#include <sstream>

#include "skedl/error.hpp"
#include "skedl/io.hpp"

namespace skedl {
namespace {

// Connected pieces of every conducting layer, joined by contacts (union-find).
struct Nets {
  struct Piece {
    std::string layer;  // li1, met1, poly, sd (source/drain diffusion)
    Region shape;
    int64_t gate_area = 0;  // poly pieces: area over diffusion
  };
  std::vector<Piece> pieces;
  std::vector<size_t> parent;

  size_t find(size_t i) { return parent[i] == i ? i : parent[i] = find(parent[i]); }
  void join(size_t a, size_t b) { parent[find(a)] = find(b); }

  explicit Nets(const Cell& c) {
    auto R = [&](const char* n) { return c.region(layer(n)); };
    const Region diff = R("diff"), poly = R("poly");
    auto add = [&](const std::string& name, const Region& r) {
      for (const Polygon& p : r.polygons()) pieces.push_back({name, Region(p), 0});
    };
    add("li1", R("li1"));
    add("met1", R("met1"));
    add("poly", poly);
    add("sd", diff - poly);
    for (Piece& p : pieces)
      if (p.layer == "poly") p.gate_area = (p.shape & diff).area();
    parent.resize(pieces.size());
    std::iota(parent.begin(), parent.end(), 0);
    // Cuts join the pieces they touch on either side.
    auto connect = [&](const Region& cuts, const std::string& a, const std::string& b1,
                       const std::string& b2) {
      for (const Polygon& cut : cuts.polygons()) {
        Region k(cut);
        std::vector<size_t> hit;
        for (size_t i = 0; i < pieces.size(); ++i) {
          const std::string& l = pieces[i].layer;
          if ((l == a || l == b1 || l == b2) && !(pieces[i].shape & k).empty()) hit.push_back(i);
        }
        for (size_t i = 1; i < hit.size(); ++i) join(hit[0], hit[i]);
      }
    };
    connect(R("licon1"), "li1", "poly", "sd");
    connect(R("mcon"), "li1", "met1", "met1");
  }

  // The piece of `layer` under a pin rectangle.
  size_t piece_at(const std::string& l, const Rect& r) {
    for (size_t i = 0; i < pieces.size(); ++i)
      if (pieces[i].layer == l && !(pieces[i].shape & Region(r)).empty()) return i;
    throw GeometryError("pin at (" + std::to_string(r.x0) + ", " + std::to_string(r.y0) +
                        ") has no " + l + " under it");
  }
};

std::string um(Coord v) {
  char b[32];
  std::snprintf(b, sizeof b, "%.3f", v / 1000.0);
  return b;
}

void rects(std::ostringstream& o, const std::string& layer, const std::vector<Rect>& rs, const char* ind) {
  if (rs.empty()) return;
  o << ind << "LAYER " << layer << " ;\n";
  for (const Rect& r : rs)
    o << ind << "  RECT " << um(r.x0) << " " << um(r.y0) << " " << um(r.x1) << " " << um(r.y1) << " ;\n";
}

const char* dir_word(PinDir d) { return d == PinDir::Input ? "INPUT" : d == PinDir::Output ? "OUTPUT" : "INOUT"; }
const char* use_word(PinUse u) {
  return u == PinUse::Clock ? "CLOCK" : u == PinUse::Power ? "POWER" : u == PinUse::Ground ? "GROUND" : "SIGNAL";
}

}  // namespace

PinAntenna pin_antenna(const Cell& c, const Pin& p) {
  Nets nets(c);
  size_t root = nets.find(nets.piece_at(info(p.layer).name, p.rect));
  PinAntenna a;
  for (size_t i = 0; i < nets.pieces.size(); ++i) {
    if (nets.find(i) != root) continue;
    a.gate_area_um2 += nets.pieces[i].gate_area * 1e-6;
    if (nets.pieces[i].layer == "sd") a.diff_area_um2 += nets.pieces[i].shape.area() * 1e-6;
  }
  return a;
}

std::string lef_macro(const Cell& c) {
  if (!c.boundary()) throw GeometryError(c.name() + ": LEF needs the cell boundary");
  const Rect b = *c.boundary();
  Nets nets(c);
  std::ostringstream o;
  o << "MACRO " << c.name() << "\n  CLASS CORE ;\n  FOREIGN " << c.name() << " ;\n  ORIGIN "
    << um(-b.x0) << " " << um(-b.y0) << " ;\n  SIZE " << um(b.width()) << " BY " << um(b.height())
    << " ;\n  SYMMETRY X Y R90 ;\n  SITE unithd ;\n";
  std::vector<bool> used(nets.pieces.size(), false);  // li1/met1 pieces drawn as pin ports
  std::map<std::string, std::vector<const Pin*>> by_name;
  for (const Pin& p : c.pins()) by_name[p.name].push_back(&p);
  for (const auto& [name, pins] : by_name) {
    const Pin& p = *pins.front();
    o << "  PIN " << name << "\n    DIRECTION " << dir_word(p.dir) << " ;\n    USE " << use_word(p.use) << " ;\n";
    if (p.abutment) o << "    SHAPE ABUTMENT ;\n";
    const std::string lname = info(p.layer).name;
    std::vector<Rect> port;
    if (lname == "li1" || lname == "met1") {
      // The port is the whole connected shape on the pin's layer (as the kit's LEF gives it).
      const PinAntenna a = pin_antenna(c, p);
      if (p.use == PinUse::Signal || p.use == PinUse::Clock) {
        if (a.gate_area_um2 > 0) o << "    ANTENNAGATEAREA " << std::fixed << a.gate_area_um2 << " ;\n";
        if (a.diff_area_um2 > 0) o << "    ANTENNADIFFAREA " << std::fixed << a.diff_area_um2 << " ;\n";
        o.unsetf(std::ios::fixed);
      }
      for (const Pin* q : pins) {
        size_t i = nets.piece_at(lname, q->rect);
        used[i] = true;
        for (const Rect& r : nets.pieces[i].shape.rects()) port.push_back(r);
      }
    } else if (lname == "nwell") {
      port = c.region(p.layer).rects();  // VPB: the cell's whole n-well, as in the kit
    } else {
      for (const Pin* q : pins) port.push_back(q->rect);
    }
    o << "    PORT\n";
    rects(o, lname, port, "      ");
    o << "    END\n  END " << name << "\n";
  }
  o << "  OBS\n";
  for (const char* l : {"li1", "met1"}) {
    Region obs;
    for (size_t i = 0; i < nets.pieces.size(); ++i)
      if (nets.pieces[i].layer == l && !used[i]) obs = obs | nets.pieces[i].shape;
    rects(o, l, obs.rects(), "    ");
  }
  o << "  END\nEND " << c.name() << "\n";
  return o.str();
}

void write_lef(const Library& lib, const std::string& path) {
  std::string s = "VERSION 5.7 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"[]\" ;\n";
  for (const auto& c : lib.cells()) s += lef_macro(*c);
  s += "END LIBRARY\n";
  write_file_atomic(path, s);
}

}  // namespace skedl
