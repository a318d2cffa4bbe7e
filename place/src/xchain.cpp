#include "skedl/xchain.hpp"

#include <algorithm>

#include "skedl/error.hpp"
#include "skedl/rules.hpp"

namespace skedl::place::x {
using namespace plan;

namespace {
// Same vertical plan as place.cpp (duplicated: its constants are file-local there).
constexpr Coord kCut = 170;                        // licon.1, mcon.1
constexpr Coord kNLiconY0 = 360;                   // nmos contacts: licon.5c above kNBottom
constexpr Coord kPLiconY1 = 2360;                  // pmos contacts: licon.5c below kPTop
constexpr Coord kLiExt = 80;                       // li.5
constexpr Coord kPadY0[2] = {950, 1560};           // pad licon bottom, rows A and B
constexpr Coord kPadPolyHalf = 135;                // licon 170 + 2 x licon.8 (50)
constexpr Coord kEndcap = 130;                     // poly.8
constexpr Coord kRailLi = 85;                      // li rail half width (kit)
constexpr Coord kEnc = 40;                         // licon.5a: diff around a contact
// met1 lines: Tn and Tp as place.cpp; L1..L3 at 140 nm (met1.2) steps of 230 nm lines
// (mcon 170 + 2 x met1.4 30), so that each can take an mcon anywhere. U1/U2 (upper lines of
// the pin-landing plan) follow them.
constexpr Coord kLineY0[7] = {410, 780, 1150, 1610, 2140, 1675, 2045};

void check_xplan() {
  static bool done = false;
  if (done) return;
  const Rules& r = rules();
  auto need = [](bool ok, const char* what) {
    if (!ok) throw GeometryError(std::string("xchain plan violates ") + what);
  };
  need(kCut == r.nm("licon.1@pc") && kCut == r.nm("mcon.1"), "licon.1/mcon.1");
  need(kEnc >= r.nm("licon.5a@ndc") && kEnc >= r.nm("licon.5a@pdc"), "licon.5a");
  need(kEndcap >= r.nm("poly.8"), "poly.8");
  need(kPadPolyHalf - kCut / 2 >= r.nm("licon.8"), "licon.8");
  const Coord m = r.nm("met1.4"), s = r.nm("met1.2");
  for (int i = 0; i + 1 < 5; ++i)
    need(kLineY0[i + 1] - kLineY0[i] - kCut - 2 * m >= s, "met1.2 (lines)");
  need(kLineY0[0] - m - 240 >= s, "met1.2 (Tn to VGND rail)");
  need(kHeight - 240 - (kLineY0[4] + kCut + m) >= s, "met1.2 (Tp to VPWR rail)");
  // Pin-landing plan: a via landing (mcon + met1.4 each side) centred at kPinLandingY keeps
  // met1.2 to L1 below and U1 above; U1, U2 and the VPWR rail keep met1.2.
  const Coord land_half = kCut / 2 + m;
  need(kPinLandingY - land_half - (kLineY0[kL1] + kCut + m) >= s, "met1.2 (L1 to pin landing)");
  need(kLineY0[kU1] - m - (kPinLandingY + land_half) >= s, "met1.2 (pin landing to U1)");
  need(kLineY0[kU2] - kLineY0[kU1] - kCut - 2 * m >= s, "met1.2 (U1 to U2)");
  need(kHeight - 240 - (kLineY0[kU2] + kCut + m) >= s, "met1.2 (U2 to VPWR rail)");
  done = true;
}

void chain(Half& h, const XChain& c, bool nmos) {
  check_xplan();
  const int n = int(c.gates.size());
  if (n == 0 || int(c.regions.size()) != n + 1) throw GeometryError("xchain: regions != gates + 1");
  auto gx0 = [&](int i) { return c.gates[size_t(i)].x - c.gates[size_t(i)].l / 2; };
  auto gx1 = [&](int i) { return c.gates[size_t(i)].x + c.gates[size_t(i)].l / 2; };
  auto rx0 = [&](int r) {
    if (r > 0) return gx1(r - 1);
    if (c.axis) return -gx0(0);
    return c.regions[0].contact - kCut / 2 - kEnc;
  };
  auto rx1 = [&](int r) {
    if (r < n) return gx0(r);
    return c.regions[size_t(n)].contact + kCut / 2 + kEnc;
  };
  if (!c.axis && c.regions[0].contact == XRegion::kNone) throw GeometryError("xchain: open inner end");
  if (c.regions[size_t(n)].contact == XRegion::kNone) throw GeometryError("xchain: open outer end");
  const Coord gap = rules().nm("poly.4");
  for (int i = 0; i < n; ++i) {
    const XGate& g = c.gates[size_t(i)];
    const Coord y0 = nmos ? kNBottom : kPTop - g.w, y1 = nmos ? kNBottom + g.w : kPTop;
    Coord x0 = rx0(i), x1 = rx1(i + 1);
    if (i > 0 && c.gates[size_t(i - 1)].w < g.w) x0 = gx1(i - 1) + gap;
    if (i + 1 < n && c.gates[size_t(i + 1)].w < g.w) x1 = gx0(i + 1) - gap;
    h.rect("diff", x0, y0, x1, y1);
    h.rect("poly", gx0(i), y0 - kEndcap, gx1(i), y1 + kEndcap);
  }
  const Coord ly0 = nmos ? kNLiconY0 : kPLiconY1 - kCut;
  const Coord c11 = rules().nm("licon.11@std");
  for (int r = 0; r <= n; ++r) {
    const XRegion& rg = c.regions[size_t(r)];
    if (rg.contact == XRegion::kNone) continue;
    const Coord cx = rg.contact;
    if ((r > 0 && cx - kCut / 2 - gx1(r - 1) < c11) || (r < n && gx0(r) - (cx + kCut / 2) < c11))
      throw GeometryError("xchain: contact too close to its gate (licon.11)");
    h.rect("licon1", cx - kCut / 2, ly0, cx + kCut / 2, ly0 + kCut);
    Coord sy0 = ly0 - kLiExt, sy1 = ly0 + kCut + kLiExt;
    if (rg.rail && nmos) sy0 = -kRailLi;
    if (rg.rail && !nmos) sy1 = kHeight + kRailLi;
    h.li(cx - kCut / 2, sy0, cx + kCut / 2, sy1);
  }
}
}  // namespace

Coord line_mcon_y0(Line l) { return kLineY0[l]; }
Coord stub_y0(bool nmos) { return nmos ? kNLiconY0 - kLiExt : kPLiconY1 - kCut - kLiExt; }
Coord stub_y1(bool nmos) { return nmos ? kNLiconY0 + kCut + kLiExt : kPLiconY1 + kLiExt; }
Coord pad_y0(PadRow r) { return kPadY0[r] - kLiExt; }
Coord pad_y1(PadRow r) { return kPadY0[r] + kCut + kLiExt; }

void nmos_chain(Half& h, const XChain& c) { chain(h, c, true); }
void pmos_chain(Half& h, const XChain& c) { chain(h, c, false); }

void poly_v(Half& h, Coord x, Coord w, Coord y0, Coord y1) { h.rect("poly", x - w / 2, y0, x + w / 2, y1); }

Rect pad(Half& h, Coord x, PadRow r, bool hli) {
  check_xplan();
  h.rect("poly", x - kPadPolyHalf, pad_y0(r), x + kPadPolyHalf, pad_y1(r));
  h.rect("licon1", x - kCut / 2, kPadY0[r], x + kCut / 2, kPadY0[r] + kCut);
  Rect li = hli ? Rect{x - kCut / 2 - kLiExt, kPadY0[r], x + kCut / 2 + kLiExt, kPadY0[r] + kCut}
                : Rect{x - kCut / 2, pad_y0(r), x + kCut / 2, pad_y1(r)};
  h.li(li.x0, li.y0, li.x1, li.y1);
  return li;
}

void line(Half& h, Line l, Coord x0, Coord x1, const std::vector<Coord>& mcons) {
  check_xplan();
  const Coord m4 = rules().nm("met1.4"), m5 = rules().nm("met1.5");
  if (x1 < x0) std::swap(x0, x1);
  h.rect("met1", x0 - kCut / 2 - m5, kLineY0[l] - m4, x1 + kCut / 2 + m5, kLineY0[l] + kCut + m4);
  for (Coord x : mcons) h.rect("mcon", x - kCut / 2, kLineY0[l], x + kCut / 2, kLineY0[l] + kCut);
}

}  // namespace skedl::place::x
