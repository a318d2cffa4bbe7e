#include "skedl/cell.hpp"

#include <algorithm>
#include <functional>
#include <set>

#include "skedl/error.hpp"

namespace skedl {

Point Transform::apply(Point p) const {
  Point q;
  switch (orient) {
    case Orient::R0: q = {p.x, p.y}; break;
    case Orient::R90: q = {-p.y, p.x}; break;
    case Orient::R180: q = {-p.x, -p.y}; break;
    case Orient::R270: q = {p.y, -p.x}; break;
    case Orient::MX: q = {p.x, -p.y}; break;
    case Orient::MY: q = {-p.x, p.y}; break;
    case Orient::MXR90: q = {p.y, p.x}; break;
    case Orient::MYR90: q = {-p.y, -p.x}; break;
  }
  return {q.x + offset.x, q.y + offset.y};
}

Rect Transform::apply(const Rect& r) const {
  Point a = apply(Point{r.x0, r.y0}), b = apply(Point{r.x1, r.y1});
  return {std::min(a.x, b.x), std::min(a.y, b.y), std::max(a.x, b.x), std::max(a.y, b.y)};
}

void Transform::matrix(int& a, int& b, int& d, int& e) const {
  // x' = a x + b y, y' = d x + e y: the images of the unit vectors.
  Transform t{orient, {0, 0}};
  Point ex = t.apply(Point{1, 0}), ey = t.apply(Point{0, 1});
  a = ex.x; d = ex.y; b = ey.x; e = ey.y;
}

bool Transform::gds_reflect() const {
  return orient == Orient::MX || orient == Orient::MY || orient == Orient::MXR90 ||
         orient == Orient::MYR90;
}

int Transform::gds_angle() const {
  switch (orient) {
    case Orient::R0: case Orient::MX: return 0;
    case Orient::R90: case Orient::MXR90: return 90;
    case Orient::R180: case Orient::MY: return 180;
    case Orient::R270: case Orient::MYR90: return 270;
  }
  return 0;
}

// Pin and label text sits at the rectangle's centre, which must be on the grid too.
static void check_centre(const Rect& r, const std::string& what) {
  if (((r.x0 + r.x1) / 2) % kGrid || ((r.y0 + r.y1) / 2) % kGrid || (r.x0 + r.x1) % 2 || (r.y0 + r.y1) % 2)
    throw GeometryError(what + ": text centre off the 5 nm grid");
}

static std::string rect_str(const Rect& r) {
  return "(" + std::to_string(r.x0) + ", " + std::to_string(r.y0) + ", " + std::to_string(r.x1) +
         ", " + std::to_string(r.y1) + ")";
}

void Cell::add_rect(Layer l, const Rect& r) {
  const std::string what = name_ + " " + info(l).name + " rect " + rect_str(r);
  if (r.empty()) throw GeometryError(what + ": zero or negative area");
  Polygon p = Polygon::from_rect(r);
  check_on_grid(p, what);
  shapes_[l].push_back(std::move(p));
}

void Cell::add_polygon(Layer l, const Polygon& p) {
  const std::string what = name_ + " " + info(l).name + " polygon";
  if (p.pts.size() < 3 || p.area() == 0) throw GeometryError(what + ": zero area");
  check_on_grid(p, what);
  shapes_[l].push_back(p);
}

void Cell::add_region(Layer l, const Region& r) {
  for (const Polygon& p : r.polygons()) add_polygon(l, p);
}

void Cell::add_pin(const Pin& p) {
  const LayerInfo& li = info(p.layer);
  const std::string what = name_ + " pin " + p.name;
  if (p.name.empty()) throw GeometryError(name_ + ": pin without a name");
  if (!li.pin.valid()) throw GeometryError(what + ": layer " + li.name + " carries no pins");
  if (p.rect.empty()) throw GeometryError(what + ": zero-area pin shape");
  check_on_grid(Polygon::from_rect(p.rect), what);
  check_centre(p.rect, what);
  pins_.push_back(p);
}

void Cell::add_label(const Label& l) {
  const std::string what = name_ + " label " + l.text;
  if (l.text.empty()) throw GeometryError(name_ + ": label without text");
  if (!info(l.layer).label.valid() || info(l.layer).magic.empty())
    throw GeometryError(what + ": layer " + info(l.layer).name + " carries no labels");
  check_on_grid(Polygon::from_rect(l.rect), what);
  check_centre(l.rect, what);
  labels_.push_back(l);
}

void Cell::add_instance(const Cell& c, const std::string& inst_name, Transform xf) {
  if (&c == this) throw GeometryError(name_ + ": cell instantiates itself");
  if (xf.offset.x % kGrid || xf.offset.y % kGrid)
    throw GeometryError(name_ + " instance " + inst_name + ": offset off the 5 nm grid");
  insts_.push_back({&c, inst_name, xf});
}

void Cell::set_boundary(const Rect& r) {
  if (r.empty()) throw GeometryError(name_ + ": empty boundary");
  check_on_grid(Polygon::from_rect(r), name_ + " boundary");
  boundary_ = r;
}

Region Cell::region(Layer l) const {
  Region r;
  auto it = shapes_.find(l);
  if (it != shapes_.end())
    for (const Polygon& p : it->second) r.add(p);
  return r;
}

Rect Cell::bbox() const {
  bool any = false;
  Rect b;
  auto grow = [&](const Rect& r) {
    if (!any) { b = r; any = true; return; }
    b = {std::min(b.x0, r.x0), std::min(b.y0, r.y0), std::max(b.x1, r.x1), std::max(b.y1, r.y1)};
  };
  for (const auto& [l, polys] : shapes_)
    for (const Polygon& p : polys) grow(p.bbox());
  for (const Pin& p : pins_) grow(p.rect);
  for (const Instance& i : insts_) grow(i.xf.apply(i.cell->bbox()));
  if (boundary_) grow(*boundary_);
  return b;
}

Cell& Library::new_cell(const std::string& name) {
  if (name.empty()) throw GeometryError("library " + name_ + ": cell without a name");
  if (find(name)) throw GeometryError("library " + name_ + ": duplicate cell name '" + name + "'");
  cells_.push_back(std::make_unique<Cell>(name));
  return *cells_.back();
}

const Cell* Library::find(const std::string& name) const {
  for (const auto& c : cells_)
    if (c->name() == name) return c.get();
  return nullptr;
}

std::vector<const Cell*> Library::bottom_up() const {
  std::vector<const Cell*> order;
  std::set<const Cell*> done, active;
  std::function<void(const Cell*)> visit = [&](const Cell* c) {
    if (done.count(c)) return;
    if (active.count(c)) throw GeometryError("library " + name_ + ": instance cycle through " + c->name());
    if (find(c->name()) != c)
      throw GeometryError("library " + name_ + ": instance of cell '" + c->name() + "' not in the library");
    active.insert(c);
    for (const Instance& i : c->instances()) visit(i.cell);
    active.erase(c);
    done.insert(c);
    order.push_back(c);
  };
  for (const auto& c : cells_) visit(c.get());
  return order;
}

}  // namespace skedl
