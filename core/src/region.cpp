#include "skedl/region.hpp"

#include <algorithm>

#include "skedl/error.hpp"

namespace skedl {
namespace bp = boost::polygon;
using namespace boost::polygon::operators;
using BRect = bp::rectangle_data<Coord>;
using BPoly = bp::polygon_90_data<Coord>;
using BPolyH = bp::polygon_90_with_holes_data<Coord>;

Region& Region::add(const Rect& r) {
  if (r.empty()) throw GeometryError("Region: empty rectangle");
  set_.insert(BRect(r.x0, r.y0, r.x1, r.y1));
  return *this;
}

Region& Region::add(const Polygon& p) {
  if (!p.is_manhattan()) throw GeometryError("Region: polygon is not Manhattan");
  std::vector<bp::point_data<Coord>> pts;
  for (const Point& q : p.pts) pts.emplace_back(q.x, q.y);
  BPoly poly;
  poly.set(pts.begin(), pts.end());
  set_.insert(poly);
  return *this;
}

Region Region::operator|(const Region& o) const {
  Region r;
  r.set_ = set_;
  r.set_ |= o.set_;
  return r;
}
Region Region::operator&(const Region& o) const {
  Region r;
  r.set_ = set_;
  r.set_ &= o.set_;
  return r;
}
Region Region::operator-(const Region& o) const {
  Region r;
  r.set_ = set_;
  r.set_ -= o.set_;
  return r;
}
Region Region::operator^(const Region& o) const {
  Region r;
  r.set_ = set_;
  r.set_ ^= o.set_;
  return r;
}

Region Region::grown(Coord d) const { return grown(d, d); }

Region Region::grown(Coord dx, Coord dy) const {
  if (dx < 0 || dy < 0) throw GeometryError("Region::grown: negative size");
  Region r;
  r.set_ = set_;
  r.set_.clean();
  bp::bloat(r.set_, dx, dx, dy, dy);
  return r;
}

Region Region::shrunk(Coord d) const {
  if (d < 0) throw GeometryError("Region::shrunk: negative size");
  Region r;
  r.set_ = set_;
  r.set_.clean();
  bp::shrink(r.set_, d);
  return r;
}

int64_t Region::area() const {
  int64_t a = 0;
  for (const Rect& r : rects()) a += r.area();
  return a;
}

bool Region::empty() const {
  Set s = set_;
  s.clean();
  return s.empty();
}

std::vector<Rect> Region::rects() const {
  std::vector<BRect> br;
  set_.get_rectangles(br);
  std::vector<Rect> out;
  out.reserve(br.size());
  for (const BRect& b : br)
    out.push_back({bp::xl(b), bp::yl(b), bp::xh(b), bp::yh(b)});
  std::sort(out.begin(), out.end());
  return out;
}

std::vector<Polygon> Region::polygons() const {
  std::vector<BPoly> bps;
  set_.get_polygons(bps);  // polygons without holes: Boost cuts holes open (keyholes)
  std::vector<Polygon> out;
  for (const BPoly& b : bps) {
    Polygon p;
    for (auto it = b.begin(); it != b.end(); ++it) p.pts.push_back({(*it).x(), (*it).y()});
    out.push_back(std::move(p));
  }
  std::sort(out.begin(), out.end(), [](const Polygon& a, const Polygon& b) {
    return std::lexicographical_compare(a.pts.begin(), a.pts.end(), b.pts.begin(), b.pts.end());
  });
  return out;
}

size_t Region::hole_count() const {
  std::vector<BPolyH> ps;
  set_.get(ps);
  size_t n = 0;
  for (const BPolyH& p : ps) n += p.size_holes();
  return n;
}

size_t Region::piece_count() const {
  std::vector<BPolyH> ps;
  set_.get(ps);
  return ps.size();
}

}  // namespace skedl
