#include "skedl/testcells.hpp"

#include <algorithm>
#include <sstream>
#include <vector>

namespace skedl {

void build_test_library(Library& lib) {
  // A 3-site inverter, drawn by hand in nm (not DRC-clean by intent: it exercises the writers).
  Cell& inv = lib.new_cell("skedl_test_inv");
  auto rect = [&](const char* l, Coord x0, Coord y0, Coord x1, Coord y1) {
    inv.add_rect(l, {x0, y0, x1, y1});
  };
  const Coord W = 1380, H = 2720;
  rect("nwell", -190, 1305, W + 190, 2910);
  rect("diff", 340, 235, 1010, 885);     // n diffusion, W = 0.65
  rect("diff", 340, 1485, 1010, 2485);   // p diffusion, W = 1.00
  rect("poly", 600, 105, 750, 2615);     // gate, L = 0.15
  rect("poly", 300, 1045, 750, 1275);    // contact pad
  rect("licon1", 320, 1075, 490, 1245);  // poly contact
  for (Coord y : {475, 1900})            // diffusion contacts
    for (Coord x : {380, 800}) rect("licon1", x, y, x + 170, y + 170);
  rect("npc", 220, 975, 590, 1345);  // licon + 100 on every side
  rect("nsdm", 0, -190, W, 1015);
  rect("psdm", 0, 1355, W, 2910);
  rect("hvtp", 0, 1305, W, H);
  rect("areaid.standardc", 0, 0, W, H);
  rect("li1", 0, -85, W, 85);             // rails
  rect("li1", 0, H - 85, W, H + 85);
  rect("li1", 340, 0, 590, 885);          // source n to VGND
  rect("li1", 340, 1485, 590, H);         // source p to VPWR
  rect("li1", 280, 1045, 520, 1275);      // input A
  rect("li1", 780, 400, 1000, 2100);      // output Y
  rect("met1", 0, -240, W, 240);
  rect("met1", 0, H - 240, W, H + 240);
  for (Coord x = 115; x < W; x += 460) {  // rail mcons, one per site
    rect("mcon", x, -85, x + 170, 85);
    rect("mcon", x, H - 85, x + 170, H + 85);
  }
  rect("mcon", 805, 1250, 975, 1420);     // output up to met1 and met2
  rect("met1", 760, 1200, 1340, 1480);
  rect("via", 1120, 1270, 1270, 1420);
  rect("met2", 1040, 1180, 1340, 2100);
  // A met2 ring: a polygon with a hole, written to GDS as keyholed polygons.
  inv.add_region(layer("met2"), Region(Rect{100, 1400, 700, 2000}) - Region(Rect{250, 1550, 550, 1850}));
  inv.add_pin({"A", layer("li1"), {300, 1075, 470, 1245}, PinDir::Input, PinUse::Signal, false});
  inv.add_pin({"Y", layer("li1"), {800, 1700, 970, 1870}, PinDir::Output, PinUse::Signal, false});
  inv.add_pin({"VGND", layer("met1"), {0, -240, W, 240}, PinDir::InOut, PinUse::Ground, true});
  inv.add_pin({"VPWR", layer("met1"), {0, H - 240, W, H + 240}, PinDir::InOut, PinUse::Power, true});
  inv.add_pin({"VPB", layer("nwell"), {145, H - 85, 315, H + 85}, PinDir::InOut, PinUse::Power, false});
  inv.add_pin({"VNB", layer("pwell"), {145, -85, 315, 85}, PinDir::InOut, PinUse::Ground, false});
  inv.add_label({"YNET", layer("li1"), {800, 500, 970, 670}});  // a net name without a port
  inv.set_boundary({0, 0, W, H});
  inv.set_property("LEFclass", "CORE");
  inv.set_property("LEFsite", "unithd");
  inv.set_property("LEFsymmetry", "X Y R90");

  Cell& top = lib.new_cell("skedl_test_top");
  const Orient all[] = {Orient::R0, Orient::R90, Orient::R180, Orient::R270,
                        Orient::MX, Orient::MY,  Orient::MXR90, Orient::MYR90};
  for (int i = 0; i < 8; ++i)
    top.add_instance(inv, "x" + std::to_string(i), {all[i], {5000 * (i % 4), 6000 * (i / 4)}});
  top.add_rect("met2", {-3000, -3000, 20000, -2500});
}

std::string dump_shapes(const Library& lib) {
  std::vector<std::string> lines;
  for (const auto& c : lib.cells()) {
    for (const auto& [l, polys] : c->shapes())
      for (const Polygon& p : polys) {
        // Rotate the ring to start at its smallest point so readers may reorder freely.
        auto start = std::min_element(p.pts.begin(), p.pts.end()) - p.pts.begin();
        std::ostringstream o;
        o << "shape " << c->name() << " " << info(l).drawing.layer << " " << info(l).drawing.datatype;
        for (size_t k = 0; k < p.pts.size(); ++k) {
          const Point& q = p.pts[(start + k) % p.pts.size()];
          o << " " << q.x << " " << q.y;
        }
        lines.push_back(o.str());
      }
    auto rect_line = [&](GdsLD ld, const Rect& r) {
      std::ostringstream o;
      o << "shape " << c->name() << " " << ld.layer << " " << ld.datatype << " " << r.x0 << " "
        << r.y0 << " " << r.x1 << " " << r.y0 << " " << r.x1 << " " << r.y1 << " " << r.x0 << " " << r.y1;
      lines.push_back(o.str());
    };
    if (c->boundary()) rect_line(info(layer("prBoundary")).drawing, *c->boundary());
    for (const Pin& p : c->pins()) {
      const LayerInfo& li = info(p.layer);
      rect_line(li.pin, p.rect);
      std::ostringstream t;
      t << "text " << c->name() << " " << li.label.layer << " " << li.label.datatype << " "
        << (p.rect.x0 + p.rect.x1) / 2 << " " << (p.rect.y0 + p.rect.y1) / 2 << " " << p.name;
      lines.push_back(t.str());
    }
    for (const Label& l : c->labels()) {
      const LayerInfo& li = info(l.layer);
      std::ostringstream t;
      t << "text " << c->name() << " " << li.label.layer << " " << li.label.datatype << " "
        << (l.rect.x0 + l.rect.x1) / 2 << " " << (l.rect.y0 + l.rect.y1) / 2 << " " << l.text;
      lines.push_back(t.str());
    }
    for (const Instance& i : c->instances()) {
      std::ostringstream o;
      o << "ref " << c->name() << " " << i.cell->name() << " " << i.xf.offset.x << " "
        << i.xf.offset.y << " " << (i.xf.gds_reflect() ? 1 : 0) << " " << i.xf.gds_angle();
      lines.push_back(o.str());
    }
  }
  std::sort(lines.begin(), lines.end());
  std::string s;
  for (const auto& l : lines) s += l + "\n";
  return s;
}

}  // namespace skedl
