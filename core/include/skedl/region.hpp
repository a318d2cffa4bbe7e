// A Manhattan region: a set of rectangles/polygons with Boolean operations and sizing,
// built on Boost.Polygon's polygon_90_set. Touching and overlapping shapes merge.
#pragma once
#include <cstdint>
#include <vector>

#include <boost/polygon/polygon.hpp>

#include "skedl/geom.hpp"

namespace skedl {

class Region {
 public:
  using Set = boost::polygon::polygon_90_set_data<Coord>;

  Region() = default;
  explicit Region(const Rect& r) { add(r); }
  explicit Region(const Polygon& p) { add(p); }

  Region& add(const Rect& r);
  Region& add(const Polygon& p);  // throws GeometryError if not Manhattan

  Region operator|(const Region& o) const;  // or
  Region operator&(const Region& o) const;  // and
  Region operator-(const Region& o) const;  // not
  Region operator^(const Region& o) const;  // xor

  Region grown(Coord d) const;             // Minkowski grow by a d x d square (d >= 0)
  Region shrunk(Coord d) const;            // erosion by a d x d square (d >= 0)
  Region grown(Coord dx, Coord dy) const;  // anisotropic grow

  int64_t area() const;  // nm^2
  bool empty() const;
  // Disjoint rectangles covering the region, horizontal slicing, sorted.
  std::vector<Rect> rects() const;
  // Polygons with no holes: a hole is cut open with a keyhole, as GDS needs. Sorted.
  std::vector<Polygon> polygons() const;
  // Number of holes over all connected pieces (for tests and checks).
  size_t hole_count() const;
  size_t piece_count() const;

 private:
  Set set_;
};

}  // namespace skedl
