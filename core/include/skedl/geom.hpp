// Points, rectangles and polygons in integer database units (1 dbu = 1 nm).
#pragma once
#include <cstdint>
#include <string>
#include <vector>

namespace skedl {

using Coord = int32_t;             // nm; a 2.72 um cell and a 1 mm block both fit easily
constexpr Coord kDbuPerUm = 1000;  // database units per micron
constexpr Coord kGrid = 5;         // sky130 manufacturing grid, nm (x.2 in the rule deck)

struct Point {
  Coord x = 0, y = 0;
  bool operator==(const Point& o) const { return x == o.x && y == o.y; }
  bool operator!=(const Point& o) const { return !(*this == o); }
  bool operator<(const Point& o) const { return x != o.x ? x < o.x : y < o.y; }
};

// Axis-aligned rectangle, x0 < x1 and y0 < y1 once validated.
struct Rect {
  Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;
  Coord width() const { return x1 - x0; }
  Coord height() const { return y1 - y0; }
  int64_t area() const { return int64_t(width()) * height(); }
  bool empty() const { return x1 <= x0 || y1 <= y0; }
  bool operator==(const Rect& o) const {
    return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1;
  }
  bool operator<(const Rect& o) const {
    if (x0 != o.x0) return x0 < o.x0;
    if (y0 != o.y0) return y0 < o.y0;
    if (x1 != o.x1) return x1 < o.x1;
    return y1 < o.y1;
  }
};

// Simple polygon (no holes), vertices in order, closing edge implied.
struct Polygon {
  std::vector<Point> pts;
  static Polygon from_rect(const Rect& r);
  int64_t area2() const;         // twice the signed area
  int64_t area() const;          // absolute area
  Rect bbox() const;
  bool is_rect() const;          // 4 vertices, axis-aligned
  bool is_manhattan() const;
};

// Throws GeometryError unless every coordinate is on the 5 nm grid; `what` names the shape.
void check_on_grid(const Polygon& p, const std::string& what);

}  // namespace skedl
