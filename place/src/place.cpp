#include "skedl/place.hpp"

#include <algorithm>

#include "skedl/error.hpp"
#include "skedl/rules.hpp"

namespace skedl::place {
using namespace plan;

// ---- Vertical plan (nm). Each number is checked against the rule table in check_plan(). ----
namespace {
constexpr Coord kCut = 170;                       // licon.1, mcon.1
constexpr Coord kNLiconY0 = 360;                  // nmos diff contacts: 125 above kNBottom
constexpr Coord kPLiconY1 = 2360;                 // pmos diff contacts: 125 below kPTop
constexpr Coord kLiExt = 80;                      // li.5: li over licon, one direction
constexpr Coord kPadY0[2] = {950, 1560};          // pad licon bottom, rows A and B
constexpr Coord kPadPolyHalfW = 135;              // licon 170 + 2 x licon.8 (50)
constexpr Coord kEndcap = 130;                    // poly.8
constexpr Coord kMconY0[4] = {410, 1190, 1560, 2140};  // mcon bottom per track (TA above pad row A
                                                       // so the router can land on row-A pins)
constexpr Coord kMet1Enc = 30, kMet1EncDir = 60;  // met1.4, met1.5
constexpr Coord kRailLi = 85, kRailMet1 = 240;    // li1 and met1 rail half widths (kit)
constexpr Coord kNMaxW = 520, kPMaxW = 520;       // widest devices the plan fits

void check_plan() {
  static bool done = false;
  if (done) return;
  const Rules& r = rules();
  auto need = [](bool ok, const char* what) {
    if (!ok) throw GeometryError(std::string("placer plan violates ") + what);
  };
  need(kCut == r.nm("licon.1@pc") && kCut == r.nm("mcon.1"), "licon.1/mcon.1 (cut size)");
  need(kNLiconY0 - kNBottom >= r.nm("licon.5c@ndc"), "licon.5c (diff around contact)");
  need(kPTop - kPLiconY1 >= r.nm("licon.5c@pdc"), "licon.5c (diff around contact)");
  need(kLiExt >= r.nm("li.5@diffc") && kLiExt >= r.nm("li.5@pc"), "li.5");
  need(kPadPolyHalfW - kCut / 2 >= r.nm("licon.8"), "licon.8");
  need((kPadY0[kRowA] - kLiExt) - (kNLiconY0 + kCut + kLiExt) >= r.nm("li.3"), "li.3 (stub to pad A)");
  need(kPadY0[kRowB] - kLiExt - (kPadY0[kRowA] + kCut + kLiExt) >= r.nm("li.3"), "li.3 (pad A to pad B)");
  need(kPadY0[kRowB] - kLiExt - (kPadY0[kRowA] + kCut + kLiExt) >= r.nm("poly.2"), "poly.2 (pad A to B)");
  need(kPadY0[kRowA] - (kNBottom + kNMaxW) >= r.nm("licon.14"), "licon.14 (pad A to ndiff)");
  need((kPTop - kPMaxW) - (kPadY0[kRowB] + kCut) >= r.nm("licon.9+psdm.5a"), "licon.9 (pad B to pdiff)");
  need(kPadY0[kRowA] - kLiExt - (kNBottom + kNMaxW) >= r.nm("poly.4"), "poly.4 (pad to ndiff)");
  need(kColPitch - 2 * kPadPolyHalfW >= r.nm("poly.2"), "poly.2 (adjacent pads)");
  need(kColPitch - 2 * (kCut / 2) >= r.nm("li.3"), "li.3 (adjacent pad li)");
  need(kMconY0[kTn] - kMet1Enc - kRailMet1 >= r.nm("met1.2"), "met1.2 (track to VGND rail)");
  need(kHeight - kRailMet1 - (kMconY0[kTp] + kCut + kMet1Enc) >= r.nm("met1.2"), "met1.2 (track to VPWR rail)");
  for (int t = 0; t < 3; ++t)
    need(kMconY0[t + 1] - kMconY0[t] - kCut - 2 * kMet1Enc >= r.nm("met1.2"), "met1.2 (tracks)");
  done = true;
}

Coord pad_y0(PadRow row) { return kPadY0[row] - kLiExt; }
Coord pad_y1(PadRow row) { return kPadY0[row] + kCut + kLiExt; }
}  // namespace

Rect Half::abs(Coord x0, Coord y0, Coord x1, Coord y1) const {
  Coord a = axis_ + sign_ * x0, b = axis_ + sign_ * x1;
  return {std::min(a, b), y0, std::max(a, b), y1};
}

void Half::rect(const std::string& layer, Coord x0, Coord y0, Coord x1, Coord y1) {
  cell_.add_rect(layer, abs(x0, y0, x1, y1));
}

Coord Half::contact_x(const Row& row, int region) const {
  const int n = int(row.gates.size());
  if (region == n) return row.end_contact_x;
  if (region < int(row.contact_x.size()) && row.contact_x[size_t(region)] != 0)
    return row.contact_x[size_t(region)];
  if (region == 0) return 0;
  return (row.gates[size_t(region - 1)].centre() + row.gates[size_t(region)].centre()) / 2;
}

void Half::row(const Row& row, bool nmos, const std::vector<int>& rails) {
  check_plan();
  const int n = int(row.gates.size());
  if (n == 0 || row.end_contact_x == 0) throw GeometryError("placer: row without gates or end contact");
  const Coord enc = rules().nm(nmos ? "licon.5a@ndc" : "licon.5a@pdc");
  // Region x extents: from the previous gate's edge to the next gate's edge.
  auto gate_x0 = [&](int i) { return row.gates[size_t(i)].centre() - row.gates[size_t(i)].l / 2; };
  auto gate_x1 = [&](int i) { return row.gates[size_t(i)].centre() + row.gates[size_t(i)].l / 2; };
  auto region_x0 = [&](int r) { return r == 0 ? -gate_x0(0) : gate_x1(r - 1); };
  auto region_x1 = [&](int r) { return r == n ? row.end_contact_x + kCut / 2 + enc : gate_x0(r); };
  const Coord max_w = nmos ? kNMaxW : kPMaxW;
  for (int i = 0; i < n; ++i) {
    const Gate& g = row.gates[size_t(i)];
    if (g.w > max_w || g.w < rules().nm("diff/tap.2@sc"))
      throw GeometryError("placer: gate width " + std::to_string(g.w) + " outside the plan");
    const Coord y0 = nmos ? kNBottom : kPTop - g.w, y1 = nmos ? kNBottom + g.w : kPTop;
    // The diffusion of gate i spans its two regions; next to a narrower neighbour gate it
    // stops poly.4 short of that gate's poly, which runs on past the narrower diffusion.
    const Coord gap = rules().nm("poly.4");
    Coord x0 = region_x0(i), x1 = region_x1(i + 1);
    if (i > 0 && row.gates[size_t(i - 1)].w < g.w) x0 = gate_x1(i - 1) + gap;
    if (i + 1 < n && row.gates[size_t(i + 1)].w < g.w) x1 = gate_x0(i + 1) - gap;
    rect("diff", x0, y0, x1, y1);
    rect("poly", gate_x0(i), y0 - kEndcap, gate_x1(i), y1 + kEndcap);
  }
  const Coord ly0 = nmos ? kNLiconY0 : kPLiconY1 - kCut;
  for (int r = 0; r <= n; ++r) {
    const Coord cx = contact_x(row, r);
    if (cx == kNoLicon) continue;  // series-stack inner node: diffusion only
    if (cx - kCut / 2 < region_x0(r) || cx + kCut / 2 > region_x1(r))
      throw GeometryError("placer: contact outside its diffusion region");
    if (std::find(row.open.begin(), row.open.end(), r) == row.open.end())
      rect("licon1", cx - kCut / 2, ly0, cx + kCut / 2, ly0 + kCut);
    const bool rail = std::find(rails.begin(), rails.end(), r) != rails.end();
    Coord sy0 = ly0 - kLiExt, sy1 = ly0 + kCut + kLiExt;
    if (rail && nmos) sy0 = -kRailLi;
    if (rail && !nmos) sy1 = kHeight + kRailLi;
    li(cx - kCut / 2, sy0, cx + kCut / 2, sy1);
  }
}

void Half::nmos_row(const Row& r, const std::vector<int>& rails) { row(r, true, rails); }
void Half::pmos_row(const Row& r, const std::vector<int>& rails) { row(r, false, rails); }

Rect Half::pad_li(int col, PadRow r) const {
  const Coord x = col_x(col);
  return {x - kCut / 2, pad_y0(r), x + kCut / 2, pad_y1(r)};
}

void Half::columns(const Row& n, const Row& p, const std::vector<Column>& cols) {
  auto find = [](const Row& row, int col) -> const Gate* {
    for (const Gate& g : row.gates)
      if (g.col == col) return &g;
    return nullptr;
  };
  for (const Column& c : cols) {
    const Gate* gn = find(n, c.col);
    const Gate* gp = find(p, c.col);
    const Coord x = col_x(c.col);
    auto pad = [&](PadRow row, Coord half_w) {
      rect("poly", x - half_w, pad_y0(row), x + half_w, pad_y1(row));
      rect("licon1", x - kCut / 2, kPadY0[row], x + kCut / 2, kPadY0[row] + kCut);
      li(x - kCut / 2, pad_y0(row), x + kCut / 2, pad_y1(row));
    };
    if (gn && gp && !c.split) {  // one net: continuous poly, one pad
      rect("poly", x - gn->l / 2, kNBottom + gn->w, x + gn->l / 2, kPTop - gp->w);
      pad(c.pad_n, std::max(kPadPolyHalfW, gn->l / 2));
      continue;
    }
    if (gn) {
      rect("poly", x - gn->l / 2, kNBottom + gn->w, x + gn->l / 2, pad_y0(c.pad_n));
      pad(c.pad_n, std::max(kPadPolyHalfW, gn->l / 2));
    }
    if (gp) {
      rect("poly", x - gp->l / 2, pad_y1(c.pad_p), x + gp->l / 2, kPTop - gp->w);
      pad(c.pad_p, std::max(kPadPolyHalfW, gp->l / 2));
    }
    if (!gn && !gp) throw GeometryError("placer: column " + std::to_string(c.col) + " has no gate");
  }
}

Coord Half::track_mcon_y0(Track t) { return kMconY0[t]; }

void Half::mcon(Coord xc, Track t) { rect("mcon", xc - kCut / 2, kMconY0[t], xc + kCut / 2, kMconY0[t] + kCut); }

void Half::met1(Coord x0, Coord x1, Track t) {
  if (x1 < x0) std::swap(x0, x1);
  rect("met1", x0 - kCut / 2 - kMet1EncDir, kMconY0[t] - kMet1Enc, x1 + kCut / 2 + kMet1EncDir,
       kMconY0[t] + kCut + kMet1Enc);
}

void draw_frame(Cell& c, Coord w, const std::vector<std::pair<Coord, Coord>>& hvt_x) {
  check_plan();
  if (w % kSite) throw GeometryError(c.name() + ": width not a multiple of the 460 nm site");
  const Coord H = kHeight;
  // Wells and implants at the kit's edges (sky130_fd_sc_hd__inv_1 and peers): nwell from
  // 1.305 um and 0.19 um past the cell sides, nsdm up to 1.015 um. psdm starts 0.11 um above
  // the pad-B poly contacts (licon.9 + psdm.5a = 0.235 um to pdiff, of which psdm.5a = 0.125).
  c.add_rect("nwell", {-190, 1305, w + 190, H + 190});
  c.add_rect("nsdm", {0, -190, w, 1015});
  c.add_rect("psdm", {0, kPTop - kPMaxW - 125, w, H + 190});
  c.add_rect("npc", {0, kPadY0[kRowA] - 100, w, kPadY0[kRowB] + kCut + 100});  // licon + 0.1 um
  const Coord axis = w / 2;
  for (auto [x0, x1] : hvt_x)
    for (int s : {-1, 1}) {
      Coord a = axis + s * (x0 - 180), b = axis + s * (x1 + 180);  // hvtp over the gate + 0.18 um
      c.add_rect("hvtp", {std::min(a, b), 1250, std::max(a, b), H});
    }
  c.add_rect("areaid.standardc", {0, 0, w, H});
  // Rails: li1 0.17 um and met1 0.48 um centred on y = 0 and y = H, an mcon per site.
  c.add_rect("li1", {0, -kRailLi, w, kRailLi});
  c.add_rect("li1", {0, H - kRailLi, w, H + kRailLi});
  c.add_rect("met1", {0, -kRailMet1, w, kRailMet1});
  c.add_rect("met1", {0, H - kRailMet1, w, H + kRailMet1});
  for (Coord x = kSite / 2; x < w; x += kSite) {
    c.add_rect("mcon", {x - kCut / 2, -kRailLi, x + kCut / 2, kRailLi});
    c.add_rect("mcon", {x - kCut / 2, H - kRailLi, x + kCut / 2, H + kRailLi});
  }
  c.set_boundary({0, 0, w, H});
  c.set_property("LEFclass", "CORE");
  c.set_property("LEFsite", "unithd");
  c.set_property("LEFsymmetry", "X Y R90");
}

void add_supply_pins(Cell& c, Coord w) {
  c.add_pin({"VGND", layer("met1"), {0, -kRailMet1, w, kRailMet1}, PinDir::InOut, PinUse::Ground, true});
  c.add_pin({"VNB", layer("pwell"), {145, -85, 315, 85}, PinDir::InOut, PinUse::Ground, false});
  c.add_pin({"VPB", layer("nwell"), {145, kHeight - 85, 315, kHeight + 85}, PinDir::InOut, PinUse::Power, false});
  c.add_pin({"VPWR", layer("met1"), {0, kHeight - kRailMet1, w, kHeight + kRailMet1}, PinDir::InOut,
             PinUse::Power, true});
}

}  // namespace skedl::place
