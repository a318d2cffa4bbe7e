// Cells, instances, orientations and the input checks.
#define BOOST_TEST_MODULE cell
#include <boost/test/included/unit_test.hpp>

#include "skedl/cell.hpp"
#include "skedl/error.hpp"

using namespace skedl;

BOOST_AUTO_TEST_CASE(orientations) {
  const Point p{3, 1};
  struct { Orient o; Point q; } cases[] = {
      {Orient::R0, {3, 1}},   {Orient::R90, {-1, 3}},  {Orient::R180, {-3, -1}},
      {Orient::R270, {1, -3}}, {Orient::MX, {3, -1}},   {Orient::MY, {-3, 1}},
      {Orient::MXR90, {1, 3}}, {Orient::MYR90, {-1, -3}}};
  for (auto& c : cases) {
    Transform t{c.o, {10, 20}};
    Point q = t.apply(p);
    BOOST_TEST(q.x == c.q.x + 10);
    BOOST_TEST(q.y == c.q.y + 20);
    int a, b, d, e;
    t.matrix(a, b, d, e);
    BOOST_TEST(a * p.x + b * p.y == c.q.x);
    BOOST_TEST(d * p.x + e * p.y == c.q.y);
    // GDS: reflect about x first, then rotate counter-clockwise by the angle.
    double rad = t.gds_angle() * 3.14159265358979 / 180;
    int ry = t.gds_reflect() ? -p.y : p.y;
    BOOST_TEST(std::lround(p.x * std::cos(rad) - ry * std::sin(rad)) == c.q.x);
    BOOST_TEST(std::lround(p.x * std::sin(rad) + ry * std::cos(rad)) == c.q.y);
  }
}

BOOST_AUTO_TEST_CASE(bbox_with_instances) {
  Library lib("t");
  Cell& a = lib.new_cell("a");
  a.add_rect("met1", {0, 0, 100, 50});
  Cell& top = lib.new_cell("top");
  top.add_instance(a, "i0", {Orient::R90, {1000, 0}});
  Rect b = top.bbox();
  BOOST_TEST((b == Rect{950, 0, 1000, 100}));
  BOOST_TEST(lib.bottom_up().front()->name() == "a");
}

BOOST_AUTO_TEST_CASE(bad_input_is_refused) {
  Library lib("t");
  Cell& c = lib.new_cell("c");
  BOOST_CHECK_THROW(c.add_rect("met1", {0, 0, 102, 50}), GeometryError);   // off grid
  BOOST_CHECK_THROW(c.add_rect("met1", {0, 0, 0, 50}), GeometryError);     // zero area
  BOOST_CHECK_THROW(c.add_rect("metal9", {0, 0, 10, 10}), GeometryError);  // unknown layer
  BOOST_CHECK_THROW(c.add_polygon(layer("met1"), Polygon{{{0, 0}, {10, 0}, {20, 0}}}), GeometryError);
  BOOST_CHECK_THROW(lib.new_cell("c"), GeometryError);                     // duplicate name
  BOOST_CHECK_THROW(c.add_pin({"A", layer("licon1"), {0, 0, 170, 170}}), GeometryError);
  BOOST_CHECK_THROW(c.add_instance(c, "self", {}), GeometryError);
  BOOST_CHECK_THROW(c.add_pin({"A", layer("li1"), {0, 0, 175, 170}}), GeometryError);  // centre 87.5
  BOOST_CHECK_THROW(c.add_label({"N", layer("licon1"), {0, 0, 170, 170}}), GeometryError);
  try {
    c.add_rect("met1", {0, 0, 102, 50});
  } catch (const GeometryError& e) {  // the message names cell, layer and point
    std::string m = e.what();
    BOOST_TEST(m.find("c met1") != std::string::npos);
    BOOST_TEST(m.find("(102, 0)") != std::string::npos);
  }
  BOOST_TEST(c.shapes().empty());
}

BOOST_AUTO_TEST_CASE(cycle_detected) {
  Library lib("t");
  Cell& a = lib.new_cell("a");
  Cell& b = lib.new_cell("b");
  a.add_instance(b, "i", {});
  b.add_instance(a, "j", {});
  BOOST_CHECK_THROW(lib.bottom_up(), GeometryError);
}
