#include "skedl/geom.hpp"

#include <algorithm>
#include <cstdlib>

#include "skedl/error.hpp"

namespace skedl {

Polygon Polygon::from_rect(const Rect& r) {
  return Polygon{{{r.x0, r.y0}, {r.x1, r.y0}, {r.x1, r.y1}, {r.x0, r.y1}}};
}

int64_t Polygon::area2() const {
  int64_t s = 0;
  for (size_t i = 0, n = pts.size(); i < n; ++i) {
    const Point& a = pts[i];
    const Point& b = pts[(i + 1) % n];
    s += int64_t(a.x) * b.y - int64_t(b.x) * a.y;
  }
  return s;
}

int64_t Polygon::area() const { return std::llabs(area2()) / 2; }

Rect Polygon::bbox() const {
  Rect r{pts.at(0).x, pts.at(0).y, pts.at(0).x, pts.at(0).y};
  for (const Point& p : pts) {
    r.x0 = std::min(r.x0, p.x);
    r.y0 = std::min(r.y0, p.y);
    r.x1 = std::max(r.x1, p.x);
    r.y1 = std::max(r.y1, p.y);
  }
  return r;
}

bool Polygon::is_manhattan() const {
  for (size_t i = 0, n = pts.size(); i < n; ++i) {
    const Point& a = pts[i];
    const Point& b = pts[(i + 1) % n];
    if (a.x != b.x && a.y != b.y) return false;
  }
  return true;
}

bool Polygon::is_rect() const {
  return pts.size() == 4 && is_manhattan() && area() == bbox().area();
}

void check_on_grid(const Polygon& p, const std::string& what) {
  for (const Point& q : p.pts)
    if (q.x % kGrid != 0 || q.y % kGrid != 0)
      throw GeometryError(what + ": point (" + std::to_string(q.x) + ", " + std::to_string(q.y) +
                          ") nm is off the " + std::to_string(kGrid) + " nm manufacturing grid");
}

}  // namespace skedl
