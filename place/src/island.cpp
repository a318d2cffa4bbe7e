#include "skedl/island.hpp"

#include <algorithm>

#include "skedl/error.hpp"
#include "skedl/rules.hpp"

namespace skedl::place {
using namespace plan;

namespace {
// The nmos row's vertical plan (place.cpp keeps its constants private; the same values are
// re-derived here from the rule table and checked on first use).
constexpr Coord kCut = 170;        // licon.1
constexpr Coord kNLiconY0 = 360;   // kNBottom + 125 (>= licon.5c, same as the axis row)
constexpr Coord kLiExt = 80;       // li.5
constexpr Coord kEndcap = 130;     // poly.8
constexpr Coord kRailLi = 85;      // VGND li1 rail half width (draw_frame)

void check() {
  const Rules& r = rules();
  auto need = [](bool ok, const char* what) {
    if (!ok) throw GeometryError(std::string("island plan violates ") + what);
  };
  need(kCut == r.nm("licon.1@ndc"), "licon.1");
  need(kNLiconY0 - kNBottom >= r.nm("licon.5c@ndc"), "licon.5c");
  need(kLiExt >= r.nm("li.5@diffc"), "li.5");
  need(kEndcap >= r.nm("poly.8"), "poly.8");
}
}  // namespace

Coord island_contact_x(const Island& isl, int region) {
  const int n = int(isl.gates.size());
  if (region == 0) return isl.start_contact_x;
  if (region == n) return isl.end_contact_x;
  if (region < int(isl.contact_x.size()) && isl.contact_x[size_t(region)] != 0)
    return isl.contact_x[size_t(region)];
  return (Half::col_x(isl.gates[size_t(region - 1)].col) + Half::col_x(isl.gates[size_t(region)].col)) / 2;
}

void nmos_island(Half& h, const Island& isl, const std::vector<int>& rails) {
  check();
  const int n = int(isl.gates.size());
  if (n == 0 || isl.start_contact_x == 0 || isl.end_contact_x == 0)
    throw GeometryError("island: needs gates and both end contacts");
  const Rules& r = rules();
  const Coord enc = r.nm("licon.5a@ndc");     // diff around the contact (x)
  const Coord gap_g = r.nm("licon.11@std");   // contact to gate (the stricter of std/sc)
  const Coord gap = r.nm("poly.4");
  auto gx0 = [&](int i) { return Half::col_x(isl.gates[size_t(i)].col) - isl.gates[size_t(i)].l / 2; };
  auto gx1 = [&](int i) { return Half::col_x(isl.gates[size_t(i)].col) + isl.gates[size_t(i)].l / 2; };
  auto rx0 = [&](int k) { return k == 0 ? isl.start_contact_x - kCut / 2 - enc : gx1(k - 1); };
  auto rx1 = [&](int k) { return k == n ? isl.end_contact_x + kCut / 2 + enc : gx0(k); };
  for (int i = 0; i < n; ++i) {
    const Gate& g = isl.gates[size_t(i)];
    if (g.w < r.nm("diff/tap.2@sc")) throw GeometryError("island: gate too narrow");
    const Coord y0 = kNBottom, y1 = kNBottom + g.w;
    Coord x0 = rx0(i), x1 = rx1(i + 1);
    if (i > 0 && isl.gates[size_t(i - 1)].w < g.w) x0 = gx1(i - 1) + gap;
    if (i + 1 < n && isl.gates[size_t(i + 1)].w < g.w) x1 = gx0(i + 1) - gap;
    h.rect("diff", x0, y0, x1, y1);
    h.rect("poly", gx0(i), y0 - kEndcap, gx1(i), y1 + kEndcap);
  }
  for (int k = 0; k <= n; ++k) {
    const Coord cx = island_contact_x(isl, k);
    const Coord lo = k == 0 ? rx0(0) + enc : rx0(k) + gap_g;
    const Coord hi = k == n ? rx1(n) - enc : rx1(k) - gap_g;
    if (cx - kCut / 2 < lo || cx + kCut / 2 > hi) throw GeometryError("island: contact outside its region");
    h.rect("licon1", cx - kCut / 2, kNLiconY0, cx + kCut / 2, kNLiconY0 + kCut);
    const bool rail = std::find(rails.begin(), rails.end(), k) != rails.end();
    h.li(cx - kCut / 2, rail ? -kRailLi : kNLiconY0 - kLiExt, cx + kCut / 2, kNLiconY0 + kCut + kLiExt);
  }
}

}  // namespace skedl::place
