// Magic .mag writer, following the kit's own .mag files (libs.ref/sky130_fd_sc_hd/mag):
// `magscale 1 2` (1 unit = 5 nm), one `<< type >>` section per Magic type, labels as
// flabel + port lines, properties as `string KEY VALUE`.
//
// Magic stores devices and contacts, not masks, so drawn layers are mapped with Booleans:
//   diff & nsdm -> ndiff, diff & poly -> (sc)nmos, licon & diff -> ndiffc, tap & psdm ->
//   psubdiff, licon & poly -> polycont, mcon -> viali, via -> via1 (tile = cut + 55 nm, the
//   border of the via1 `squares-grid 55 150 170` output rule of sky130A.tech).
// Layers Magic regenerates (nsdm, psdm, npc, hvtp, lvtn, areaid.standardc) are also written
// as MASKHINTS_* so Magic's GDS keeps our drawn extents.
#include <filesystem>
#include <set>
#include <sstream>

#include "skedl/error.hpp"
#include "skedl/io.hpp"

namespace skedl {
namespace {

constexpr Coord kMagUnit = 5;    // nm per .mag unit at magscale 1 2
constexpr Coord kLiconCut = 170;  // licon.1: CONT squares-grid 0 170 170
constexpr Coord kMconCut = 170;   // mcon.1: MCON squares-grid 0 170 190
constexpr Coord kViaCut = 150;    // via.1a: VIA1 squares-grid 55 150 170
constexpr Coord kViaBorder = 55;
// Fixed timestamp (2000-01-01) for parent and child alike: reproducible files and no
// timestamp-mismatch warnings in Magic.
constexpr long kTimestamp = 946684800;

struct Section {
  std::string type;
  Region region;
};

// Every connected piece of `cuts` must be one square cut of `size` nm.
void check_cuts(const Region& cuts, Coord size, const std::string& what) {
  for (const Polygon& p : cuts.polygons()) {
    Rect b = p.bbox();
    if (!p.is_rect() || b.width() != size || b.height() != size)
      throw GeometryError(what + " cut at (" + std::to_string(b.x0) + ", " + std::to_string(b.y0) +
                          ") is not a " + std::to_string(size) + " nm square");
  }
}

void require_inside(const Region& inner, const Region& outer, const std::string& what) {
  Region out = inner - outer;
  if (!out.empty()) {
    Rect b = out.rects().front();
    throw GeometryError(what + " at (" + std::to_string(b.x0) + ", " + std::to_string(b.y0) + ")");
  }
}

std::string coords(const Rect& r) {
  return std::to_string(r.x0 / kMagUnit) + " " + std::to_string(r.y0 / kMagUnit) + " " +
         std::to_string(r.x1 / kMagUnit) + " " + std::to_string(r.y1 / kMagUnit);
}

// Zero-size rectangle at r's centre (a label with area becomes a shape in Magic's GDS).
Rect center(const Rect& r) {
  const Coord x = (r.x0 + r.x1) / 2, y = (r.y0 + r.y1) / 2;
  return {x, y, x, y};
}

std::string port_words(const Pin& p) {
  std::string use = p.use == PinUse::Power    ? "power"
                    : p.use == PinUse::Ground ? "ground"
                    : p.use == PinUse::Clock  ? "clock"
                                              : "signal";
  std::string dir = p.dir == PinDir::Input ? "input" : p.dir == PinDir::Output ? "output" : "bidirectional";
  return "nsew " + use + " " + dir + (p.abutment ? " abutment" : "");
}

std::vector<Section> magic_sections(const Cell& c) {
  const std::string& n = c.name();
  auto R = [&](const char* name) { return c.region(layer(name)); };
  const Region diff = R("diff"), tap = R("tap"), poly = R("poly"), licon = R("licon1"),
               li = R("li1"), mcon = R("mcon"), met1 = R("met1"), via = R("via"), met2 = R("met2"),
               nsdm = R("nsdm"), psdm = R("psdm"), hvtp = R("hvtp"), lvtn = R("lvtn"),
               nwell = R("nwell");
  const bool sc = !R("areaid.standardc").empty();  // std-cell device forms scnmos/scpmos...

  const Region active = diff | tap;
  require_inside(active - (nsdm | psdm), Region(), n + ": diff/tap without nsdm or psdm");
  require_inside(active & nsdm & psdm, Region(), n + ": diff/tap under both nsdm and psdm");
  require_inside(diff & tap, Region(), n + ": diff overlaps tap");
  require_inside(tap & poly, Region(), n + ": poly over tap");
  check_cuts(licon, kLiconCut, n + ": licon1");
  check_cuts(mcon, kMconCut, n + ": mcon");
  check_cuts(via, kViaCut, n + ": via");
  require_inside(licon, active | poly, n + ": licon1 on neither diff, tap nor poly");
  require_inside(licon & diff & poly, Region(), n + ": licon1 on a gate");
  require_inside(licon, li, n + ": licon1 not covered by li1");
  require_inside(mcon, li & met1, n + ": mcon not covered by li1 and met1");
  const Region via_tile = via.grown(kViaBorder);
  require_inside(via_tile, met1 & met2, n + ": via without 55 nm met1/met2 enclosure");

  const std::string pre = sc ? "sc" : "";
  const Region ndiff = diff & nsdm, pdiff = diff & psdm;
  const Region ngate = ndiff & poly, pgate = pdiff & poly;
  // Pins on pwell exist only as labels in the kit; Magic needs a pwell tile under them.
  Region pwell_pins;
  for (const Pin& p : c.pins())
    if (info(p.layer).name == "pwell") pwell_pins.add(p.rect);
  std::vector<Section> s = {
      {"nwell", nwell},
      {"pwell", pwell_pins},
      {pre + "nmos", ngate - lvtn},
      {"nmoslvt", ngate & lvtn},
      {pre + "pmos", pgate - hvtp},
      {pre + "pmoshvt", pgate & hvtp},
      {"ndiff", ndiff - poly - licon},
      {"pdiff", pdiff - poly - licon},
      {"ndiffc", licon & ndiff},
      {"pdiffc", licon & pdiff},
      {"psubdiff", (tap & psdm) - licon},
      {"nsubdiff", (tap & nsdm) - licon},
      {"psubdiffcont", licon & tap & psdm},
      {"nsubdiffcont", licon & tap & nsdm},
      {"poly", poly - diff - licon},
      {"polycont", (licon & poly) - diff},
      {"locali", li - licon - mcon},
      {"viali", mcon},
      {"metal1", met1 - mcon - via_tile},
      {"via1", via_tile},
      {"metal2", met2 - via_tile},
  };
  return s;
}

}  // namespace

std::string mag_text(const Cell& c) {
  std::ostringstream o;
  o << "magic\ntech sky130A\nmagscale 1 2\ntimestamp " << kTimestamp << "\n";
  for (const Section& s : magic_sections(c)) {
    if (s.region.empty()) continue;
    o << "<< " << s.type << " >>\n";
    for (const Rect& r : s.region.rects()) o << "rect " << coords(r) << "\n";
  }
  for (const Instance& i : c.instances()) {
    int a, b, d, e;
    i.xf.matrix(a, b, d, e);
    o << "use " << i.cell->name() << " " << i.name << "\ntimestamp " << kTimestamp << "\n"
      << "transform " << a << " " << b << " " << i.xf.offset.x / kMagUnit << " " << d << " " << e
      << " " << i.xf.offset.y / kMagUnit << "\n"
      << "box " << coords(i.cell->bbox()) << "\n";
  }
  if (!c.pins().empty() || !c.labels().empty()) {
    o << "<< labels >>\n";
    for (const Label& l : c.labels())  // a point label: Magic writes it as GDS text
      o << "rlabel " << info(l.layer).magic << " s " << coords(center(l.rect)) << " 0 " << l.text << "\n";
    std::vector<std::string> ports;  // port number = order of first appearance, from 1
    for (const Pin& p : c.pins()) {
      size_t k = 0;
      while (k < ports.size() && ports[k] != p.name) ++k;
      if (k == ports.size()) ports.push_back(p.name);
      const std::string& type = info(p.layer).magic;
      if (type.empty()) throw GeometryError(c.name() + " pin " + p.name + ": no Magic label layer");
      o << "flabel " << type << " s " << coords(p.rect) << " 0 FreeSans 200 0 0 0 " << p.name
        << "\nport " << k + 1 << " " << port_words(p) << "\n";
    }
  }
  o << "<< properties >>\n";
  if (c.boundary()) o << "string FIXED_BBOX " << coords(*c.boundary()) << "\n";
  for (const auto& [k, v] : c.properties()) o << "string " << k << " " << v << "\n";
  for (const LayerInfo& li : layer_table()) {
    if (li.mask_hint.empty()) continue;
    Region r = c.region(layer(li.name));
    if (r.empty()) continue;
    o << "string MASKHINTS_" << li.mask_hint;
    for (const Rect& q : r.rects()) o << " " << coords(q);
    o << "\n";
  }
  o << "<< end >>\n";
  return o.str();
}

void write_mag(const Library& lib, const std::string& dir) {
  if (!std::filesystem::is_directory(dir))
    throw GeometryError("cannot write .mag files: '" + dir + "' is not a directory");
  // Build every text first: a layout error aborts before any file is written.
  std::vector<std::pair<std::string, std::string>> files;
  for (const Cell* c : lib.bottom_up()) files.emplace_back(dir + "/" + c->name() + ".mag", mag_text(*c));
  for (const auto& [path, text] : files) write_file_atomic(path, text);
}

}  // namespace skedl
