#include "skedl/strip.hpp"

#include <algorithm>

#include "skedl/error.hpp"
#include "skedl/rules.hpp"

namespace skedl::place {
using namespace plan;

namespace {
// The same vertical numbers as place.cpp's plan (checked there too); re-checked here.
constexpr Coord kCut = 170;              // licon.1
constexpr Coord kContactInset = 125;     // licon to diffusion top/bottom: >= licon.5c
constexpr Coord kLiExt = 80;             // li.5
constexpr Coord kEndcap = 130;           // poly.8
constexpr Coord kRailLi = 85;            // li1 rail half width (kit)
constexpr Coord kPadY0[2] = {950, 1560}; // pad licon bottoms, rows A and B (place.cpp's plan)
constexpr Coord kPadPolyHalfW = 135;     // licon 170 + 2 x licon.8 (50)

void check_consts() {
  const Rules& r = rules();
  auto need = [](bool ok, const char* what) {
    if (!ok) throw GeometryError(std::string("strip constants violate ") + what);
  };
  need(kCut == r.nm("licon.1@ndc") && kCut == r.nm("licon.1@pdc"), "licon.1");
  need(kContactInset >= r.nm("licon.5c@ndc") && kContactInset >= r.nm("licon.5c@pdc"), "licon.5c");
  need(kLiExt >= r.nm("li.5@diffc"), "li.5");
  need(kEndcap >= r.nm("poly.8"), "poly.8");
  need(kPadPolyHalfW - kCut / 2 >= r.nm("licon.8"), "licon.8");
  need(kLiExt >= r.nm("li.5@pc"), "li.5");
}
}  // namespace

Coord strip_licon_y0(bool nmos) { return nmos ? kNBottom + kContactInset : kPTop - kContactInset - kCut; }

Row gates_row(std::vector<Gate> gates) { return Row{std::move(gates), {}, 1, {}}; }

void strip(Half& h, const Strip& s, bool nmos, const std::vector<int>& rails) {
  check_consts();
  const Rules& r = rules();
  const int n = int(s.gates.size());
  if (n == 0 || int(s.contact_x.size()) != n + 1 || s.contact_x.front() == kNoContact ||
      s.contact_x.back() == kNoContact)
    throw GeometryError("strip: needs gates and a contact at both ends");
  const Coord enc = r.nm(nmos ? "licon.5a@ndc" : "licon.5a@pdc");
  const Coord l11 = r.nm("licon.11@std"), p7 = r.nm(nmos ? "poly.7@nfet" : "poly.7@pfet");
  const Coord p4 = r.nm("poly.4");
  if (!s.gate_x.empty() && int(s.gate_x.size()) != n) throw GeometryError("strip: gate_x size");
  auto gx = [&](int i) { return s.gate_x.empty() ? Half::col_x(s.gates[size_t(i)].col) : s.gate_x[size_t(i)]; };
  auto gx0 = [&](int i) { return gx(i) - s.gates[size_t(i)].l / 2; };
  auto gx1 = [&](int i) { return gx(i) + s.gates[size_t(i)].l / 2; };
  const Coord end0 = s.contact_x[0] - kCut / 2 - enc, end1 = s.contact_x[size_t(n)] + kCut / 2 + enc;
  if (gx0(0) - end0 < p7 || end1 - gx1(n - 1) < p7) throw GeometryError("strip: poly.7 (diffusion past gate)");
  for (int i = 0; i < n; ++i) {
    const Gate& g = s.gates[size_t(i)];
    if (g.w < r.nm("diff/tap.2@std") || g.w > 520) throw GeometryError("strip: gate width outside the plan");
    if (i + 1 < n && gx0(i + 1) - gx1(i) < 2 * l11 + kCut && s.contact_x[size_t(i + 1)] != kNoContact)
      throw GeometryError("strip: no room for a contact between gates (licon.11)");
    const Coord y0 = nmos ? kNBottom : kPTop - g.w, y1 = nmos ? kNBottom + g.w : kPTop;
    Coord x0 = i == 0 ? end0 : gx1(i - 1), x1 = i + 1 == n ? end1 : gx0(i + 1);
    if (i > 0 && s.gates[size_t(i - 1)].w < g.w) x0 = gx1(i - 1) + p4;  // poly.4 to narrower gate poly
    if (i + 1 < n && s.gates[size_t(i + 1)].w < g.w) x1 = gx0(i + 1) - p4;
    h.rect("diff", x0, y0, x1, y1);
    h.rect("poly", gx0(i), y0 - kEndcap, gx1(i), y1 + kEndcap);
  }
  const Coord ly0 = strip_licon_y0(nmos);
  for (int k = 0; k <= n; ++k) {
    const Coord cx = s.contact_x[size_t(k)];
    if (cx == kNoContact) continue;
    if ((k > 0 && cx - kCut / 2 - gx1(k - 1) < l11) || (k < n && gx0(k) - (cx + kCut / 2) < l11))
      throw GeometryError("strip: licon.11 (contact to gate)");
    h.rect("licon1", cx - kCut / 2, ly0, cx + kCut / 2, ly0 + kCut);
    const bool rail = std::find(rails.begin(), rails.end(), k) != rails.end();
    Coord sy0 = ly0 - kLiExt, sy1 = ly0 + kCut + kLiExt;
    if (rail && nmos) sy0 = -kRailLi;
    if (rail && !nmos) sy1 = kHeight + kRailLi;
    h.li(cx - kCut / 2, sy0, cx + kCut / 2, sy1);
  }
}

Rect pad_li_at(Coord x, PadRow row) {
  return {x - kCut / 2, kPadY0[row] - kLiExt, x + kCut / 2, kPadY0[row] + kCut + kLiExt};
}

void pad_column(Half& h, Coord x, const Gate* gn, const Gate* gp, PadRow pad_n, PadRow pad_p, bool split) {
  check_consts();
  auto pad = [&](PadRow row, Coord half_w) {
    const Rect li = pad_li_at(x, row);
    h.rect("poly", x - half_w, li.y0, x + half_w, li.y1);
    h.rect("licon1", x - kCut / 2, kPadY0[row], x + kCut / 2, kPadY0[row] + kCut);
    h.li(li.x0, li.y0, li.x1, li.y1);
  };
  if (gn && gp && !split) {
    h.rect("poly", x - gn->l / 2, kNBottom + gn->w, x + gn->l / 2, kPTop - gp->w);
    if (gp->l != gn->l) throw GeometryError("pad_column: one-net column with two gate lengths");
    pad(pad_n, std::max(kPadPolyHalfW, gn->l / 2));
    return;
  }
  if (gn && gp && pad_n == pad_p) throw GeometryError("pad_column: split column needs two pad rows");
  if (gn) {
    h.rect("poly", x - gn->l / 2, kNBottom + gn->w, x + gn->l / 2, pad_li_at(x, pad_n).y0);
    pad(pad_n, std::max(kPadPolyHalfW, gn->l / 2));
  }
  if (gp) {
    h.rect("poly", x - gp->l / 2, pad_li_at(x, pad_p).y1, x + gp->l / 2, kPTop - gp->w);
    pad(pad_p, std::max(kPadPolyHalfW, gp->l / 2));
  }
  if (!gn && !gp) throw GeometryError("pad_column: no gate");
}

}  // namespace skedl::place
