// Boolean and sizing results against hand-computed areas (nm^2).
#define BOOST_TEST_MODULE region
#include <boost/test/included/unit_test.hpp>

#include "skedl/error.hpp"
#include "skedl/region.hpp"

using namespace skedl;

static Region R(Coord x0, Coord y0, Coord x1, Coord y1) { return Region(Rect{x0, y0, x1, y1}); }

BOOST_AUTO_TEST_CASE(single_rect) { BOOST_TEST(R(0, 0, 100, 200).area() == 20000); }

BOOST_AUTO_TEST_CASE(overlap_or_and_not_xor) {
  Region a = R(0, 0, 100, 100), b = R(50, 50, 150, 150);
  BOOST_TEST((a | b).area() == 17500);  // 10000 + 10000 - 2500
  BOOST_TEST((a & b).area() == 2500);
  BOOST_TEST((a - b).area() == 7500);
  BOOST_TEST((a ^ b).area() == 15000);
  BOOST_TEST((a ^ a).empty());
}

BOOST_AUTO_TEST_CASE(touching_edges_merge) {
  Region u = R(0, 0, 100, 100) | R(100, 0, 200, 100);
  BOOST_TEST(u.area() == 20000);
  BOOST_TEST(u.piece_count() == 1u);
  BOOST_TEST(u.rects().size() == 1u);
  BOOST_TEST((u.rects()[0] == Rect{0, 0, 200, 100}));
  BOOST_TEST((R(0, 0, 100, 100) & R(100, 0, 200, 100)).empty());  // shared edge has no area
}

BOOST_AUTO_TEST_CASE(corner_touch) {
  Region u = R(0, 0, 100, 100) | R(100, 100, 200, 200);
  BOOST_TEST(u.area() == 20000);
  BOOST_TEST((R(0, 0, 100, 100) & R(100, 100, 200, 200)).empty());
}

BOOST_AUTO_TEST_CASE(hole_and_keyhole) {
  Region ring = R(0, 0, 300, 300) - R(100, 100, 200, 200);
  BOOST_TEST(ring.area() == 80000);
  BOOST_TEST(ring.hole_count() == 1u);
  BOOST_TEST(ring.piece_count() == 1u);
  int64_t a = 0;
  Region rebuilt;
  for (const Polygon& p : ring.polygons()) {  // keyholed, hole-free polygons
    a += p.area();
    rebuilt.add(p);
  }
  BOOST_TEST(a == 80000);
  BOOST_TEST((rebuilt ^ ring).empty());
  BOOST_TEST((ring | R(100, 100, 200, 200)).hole_count() == 0u);  // filling along the hole edge
  BOOST_TEST((ring | R(100, 100, 200, 200)).area() == 90000);
}

BOOST_AUTO_TEST_CASE(grow_shrink_rect) {
  BOOST_TEST(R(0, 0, 100, 100).grown(10).area() == 14400);
  BOOST_TEST(R(0, 0, 100, 100).shrunk(10).area() == 6400);
  BOOST_TEST(R(0, 0, 100, 100).shrunk(60).empty());
  BOOST_TEST(R(0, 0, 100, 100).grown(10, 0).area() == 12000);
}

BOOST_AUTO_TEST_CASE(grow_l_shape) {
  // A + P*d + 4*d^2 for a rectilinear polygon grown by a d-square: 30000 + 800*10 + 400.
  Region l = R(0, 0, 200, 100) | R(0, 100, 100, 200);
  BOOST_TEST(l.area() == 30000);
  BOOST_TEST(l.grown(10).area() == 38400);
  // Shrink: the inner corner stays, the arms thin: (180x80) + (80x100) = 14400 + 8000.
  BOOST_TEST(l.shrunk(10).area() == 22400);
}

BOOST_AUTO_TEST_CASE(ring_sizing) {
  Region ring = R(0, 0, 300, 300) - R(100, 100, 200, 200);
  BOOST_TEST(ring.shrunk(10).area() == 280 * 280 - 120 * 120);
  Region closed = ring.grown(50);  // the 100 nm hole closes
  BOOST_TEST(closed.area() == 400 * 400);
  BOOST_TEST(closed.hole_count() == 0u);
}

BOOST_AUTO_TEST_CASE(polygon_input) {
  Polygon l{{{0, 0}, {200, 0}, {200, 100}, {100, 100}, {100, 200}, {0, 200}}};
  BOOST_TEST(l.area() == 30000);
  BOOST_TEST(Region(l).area() == 30000);
  Polygon tri{{{0, 0}, {100, 0}, {0, 100}}};
  BOOST_CHECK_THROW(Region{tri}, GeometryError);
}

BOOST_AUTO_TEST_CASE(not_leaves_two_pieces) {
  Region cut = R(0, 0, 300, 100) - R(100, 0, 200, 100);
  BOOST_TEST(cut.area() == 20000);
  BOOST_TEST(cut.piece_count() == 2u);
}
