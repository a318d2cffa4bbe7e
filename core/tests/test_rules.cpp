// The rule table loads and answers by kit rule name.
#define BOOST_TEST_MODULE rules
#include <boost/test/included/unit_test.hpp>

#include "skedl/error.hpp"
#include "skedl/rules.hpp"

using namespace skedl;

BOOST_AUTO_TEST_CASE(known_values) {
  const Rules& r = rules();
  BOOST_TEST(r.size() > 50u);
  BOOST_TEST(r.nm("poly.1a") == 150);  // poly width
  BOOST_TEST(r.nm("li.1") == 170);
  BOOST_TEST(r.nm("met1.1") == 140);
  BOOST_TEST(r.nm("licon.1@pc") == 170);
  BOOST_TEST(r.get("met1.6").value == 83000);  // nm^2
  BOOST_CHECK_THROW(r.nm("met1.6"), GeometryError);
  BOOST_CHECK_THROW(r.nm("poly.99"), GeometryError);
  BOOST_CHECK_THROW(Rules::load("/nonexistent/rules.csv"), GeometryError);
}
