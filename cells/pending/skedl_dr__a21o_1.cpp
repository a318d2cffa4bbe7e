// skedl_dr__a21o_1: dual-rail precharged AO21 (AOI21 with the output rails swapped).
// Schematic: cdl/skedl_dr__a21o_1.cdl. Right half = f rail, left half = its mirror, t rail.
//
//   column            c1   c2    c3    c4    c5  | c6   c7   c8
//   nmos (t)  VGND CLK T1 A2_T N1 A1_T D_T B1_T T2 CLK VGND ........... D_T X_T
//   nmos (f)  VGND CLK F1 A1_F N2 A2_F F2 CLK VGND | N2 B1_F D_F dmy VGND D_F X_F
//   pmos      VPWR CLK D  keeper stack(X) VPWR .................................. D X
// The t pull-down (A1-A2 series || B1, a CLK foot each) is one chain from the axis. The f
// pull-down has three devices on N2 (B1_F above A1_F || A2_F), so no single chain from the
// axis holds it: A1_F/A2_F and their feet stay in the axis chain, B1_F, the dummy (gate VGND)
// and the inverter sit on an island (place/island.hpp) after a diffusion break at c5. N2 is
// joined on met1 over the nmos row. D_T and D_F each see two gate edges and one contacted
// diffusion between two 0.52 um gates; the inverter, keeper, precharge device and every wire
// of X are identical per rail (the t half carries the f half's dummy-tie li1 on its own VGND
// stub, and the f half the t half's CLK wire to c5, so X_T and X_F see the same neighbours).
// D_T has to run along the nmos track from 1440 to the shared D vertical at x = 2880 (the t
// side's CLK track to its c5 foot blocks a vertical nearer); D_F lands at the vertical, so it
// gets the same wiring capacitance from two extensions: its pad-B track runs on toward the
// axis (kDfTb) and its nmos-track pad outward (kDfExt), values set by extraction
// (D 0.0 %, X 0.2 % after extraction).
// The same layout with every rail renamed t <-> f is the OA21 (De Morgan), see o21a_1.
#include "a21o.hpp"
#include "skedl/island.hpp"
#include "skedl/place.hpp"

namespace skedl::cells {
using namespace place;
using namespace place::plan;

namespace {
// Device sizes from cdl/skedl_dr__a21o_1.cdl (nm).
constexpr Coord kWn = 520;        // pull-down stacks, CLK feet, dummy
constexpr Coord kWnInv = 420;     // XNIT/XNIF
constexpr Coord kWpPre = 520;     // XPPT/XPPF
constexpr Coord kWpKeep = 420, kLpKeep = 150;  // XPKT/XPKF + XPKT2/XPKF2 (hvt), in series
constexpr Coord kKeeper0 = 1020, kKeeper1 = 1380;  // keeper stack gate centres, as the AND2
constexpr Coord kWpInv = 520;     // XPIT/XPIF
constexpr Coord kL = 150;

constexpr int kSites = 18;
// Inner end of the chain-1 break and outer ends: contact centre = gate centre +- (l/2 +
// licon.11 55 + licon 85) = 215. Chain-1 (f) ends at c4 + 215 = 1895, diffusion to 2020;
// the island starts at c6 - 215 = 2425, diffusion from 2300: 280 >= diff/tap.3 (270).
constexpr Coord kChainEnd = 1680 + 215;
constexpr Coord kIslandStart = 2640 - 215;
// X contact: c8 + 230; its li1 stripe (3745..3915) covers the routing-grid point x = 3910 (half
// coords, axis at a site boundary +- 230) and jogs out to 3855 past the inverter's pad B
// (li.3 170 from 3685); diffusion ends at 3955, 185 from the cell edge (diff/tap.3 270 to a
// mirrored neighbour).
constexpr Coord kX = 3830;
constexpr Coord kDv = 2880;       // D vertical (met1), right of the t side's CLK track end
constexpr Coord kPinY0 = 780;     // input pins reach down to 0.78 um: li.3 (170) above the
                                  // nmos contact stubs (top 610)
constexpr Coord kDfTb = 1000;     // D_F's pad-B track past the axis: its met1 ends 150 from
                                  // D_T's (met1.2 140)
constexpr Coord kDfExt = 230;     // D_F's nmos-track extension outward (extraction-tuned)
}  // namespace

void build_a21o_layout(Library& lib, const std::string& name, bool dual) {
  Cell& c = lib.new_cell(name);
  auto n = [dual](std::string s) {
    if (dual && s.size() > 2 && s[s.size() - 2] == '_') s.back() = s.back() == 'T' ? 'F' : 'T';
    return s;
  };
  const Coord W = kSites * kSite, axis = W / 2;
  // t (left): VGND c1 CLK T1 c2 A2 N1 c3 A1 D c4 B1 T2 c5 CLK VGND ... c8 inv X.
  const Row nrow_t{{{1, kWn, kL}, {2, kWn, kL}, {3, kWn, kL}, {4, kWn, kL}, {5, kWn, kL}, {8, kWnInv, kL}},
                   {0, 0, 0, 0, 0, 3360}, kX, {}};
  // f (right): VGND c1 CLK F1 c2 A1 N2 c3 A2 F2 c4 CLK VGND | N2 c6 B1 D c7 dmy VGND c8 inv X.
  const Row nrow_f{{{1, kWn, kL}, {2, kWn, kL}, {3, kWn, kL}, {4, kWn, kL}}, {}, kChainEnd, {}};
  const Island isl_f{kIslandStart, {{6, kWn, kL}, {7, kWn, kL}, {8, kWnInv, kL}}, {}, kX};
  Row cols_f = nrow_f;  // every f nmos gate, for the poly columns
  cols_f.gates.insert(cols_f.gates.end(), isl_f.gates.begin(), isl_f.gates.end());
  // pmos: precharge (c1), keeper = two pfet_01v8_hvt in series at x = 1020 and 1380 nm (as the
  // AND2: reports/keeper.md), their inner node uncontacted; output inverter (c8).
  const Row prow{{{1, kWpPre, kL},
                  {0, kWpKeep, kLpKeep, true, kKeeper0},
                  {0, kWpKeep, kLpKeep, true, kKeeper1},
                  {8, kWpInv, kL}},
                 {0, 720, kNoLicon, 1680}, kX, {}};
  const std::vector<Column> cols_t = {{1, kRowA}, {2, kRowA}, {3, kRowA}, {4, kRowA},
                                      {5, kRowA}, {8, kRowB}};
  const std::vector<Column> cols_fc = {{1, kRowA}, {2, kRowA}, {3, kRowA}, {4, kRowA},
                                       {6, kRowA}, {7, kRowA}, {8, kRowB}};

  Half right(c, axis, +1), left(c, axis, -1);
  left.nmos_row(nrow_t, {0, 5});
  left.columns(nrow_t, prow, cols_t);
  right.nmos_row(nrow_f, {0, 4});
  nmos_island(right, isl_f, {2});
  right.columns(cols_f, prow, cols_fc);
  for (Half* h : {&right, &left}) {
    h->pmos_row(prow, {0, 3});
    // D: nmos track -> vertical at kDv -> pad-B track -> pmos stub (720) and inverter pad (c8).
    h->rect("met1", kDv - 115, 380, kDv + 115, 1760);
    h->met1(720, 3600, kTB);
    h->li(635, 1480, 805, 2440);
    h->mcon(720, kTB);
    h->mcon(3600, kTB);
    // Keeper stack: one poly pad in row B under both fingers (licon.8 around the licon at
    // 1200), the fingers rise from it to the pmos row (poly.2 between them), as the AND2.
    const Coord k0 = kKeeper0 - kLpKeep / 2, k1 = kKeeper1 + kLpKeep / 2;
    h->rect("poly", k0, 1480, k1, 1810);
    h->rect("poly", k0, 1810, k0 + kLpKeep, 2485 - kWpKeep);
    h->rect("poly", k1 - kLpKeep, 1810, k1, 2485 - kWpKeep);
    h->rect("licon1", 1115, 1560, 1285, 1730);
    // Keeper gates from X: the pad's li1 up to Tp, Tp to the X stripe.
    h->li(1115, 1480, 1285, 2340);
    h->mcon(1200, kTp);
    h->met1(1200, kX, kTp);
    h->mcon(kX, kTp);
    // X: nmos drain to pmos drain, jogging outward past the inverter's pad B (li.3).
    h->li(kX - 85, 280, kX + 85, 1310);
    h->li(kX + 25, 1150, kX + 195, 2140);
    h->li(kX - 85, 1980, kX + 85, 2440);
  }
  // D landings: D_T in region 3 of the t chain (1440), D_F in island region 1 (2880).
  left.mcon(1440, kTn);
  left.met1(1440, kDv, kTn);
  right.mcon(kDv, kTn);
  right.met1(kDv, kDv + kDfExt, kTn);
  right.met1(720 - kDfTb, 720, kTB);
  // N2 (f): chain-1 region 2 (960) to the island's first region, on the nmos track.
  right.mcon(960, kTn);
  right.mcon(kIslandStart, kTn);
  right.met1(960, kIslandStart, kTn);
  // f dummy (c7) gate to VGND through the island's region-2 stub (3360).
  // The same li1 on the t half's region-5 stub (3360, VGND) keeps X_T's surroundings equal.
  for (Half* h : {&right, &left}) {
    h->li(3035, 870, 3445, 1040);
    h->li(3275, 280, 3445, 1040);
  }
  // CLK: poly and li1 bar joining both c1 pads on the axis; met1 TA to the other foot.
  // Track TA lies above pad row A: each CLK pad reaches it with a li1 stub (li over the mcon
  // by 30 nm, as the AND2). The bar goes down to kPinY0 like the input pins.
  const Coord ta_top = Half::track_mcon_y0(kTA) + 170 + 30;
  right.rect("poly", -375, 870, 375, 1200);
  right.li(-325, kPinY0, 325, 1200);
  right.li(-85, 1200, 85, ta_top);
  right.mcon(0, kTA);
  left.met1(0, 2160, kTA);
  left.li(2075, 1200, 2245, ta_top);
  left.mcon(2160, kTA);
  right.met1(0, 2160, kTA);
  right.li(1595, 1200, 1765, ta_top);
  right.mcon(1680, kTA);
  // The same CLK wire and c5 stub on the f half (no foot there): X and D see the same CLK.
  right.li(2075, 870, 2245, ta_top);
  right.mcon(2160, kTA);
  c.add_label({n("D_T"), layer("li1"), left.abs(635, 1480, 805, 1650)});
  c.add_label({n("D_F"), layer("li1"), right.abs(635, 1480, 805, 1650)});
  // B1_F's pad (c6) reaches out to the routing-grid point x = 2530.
  right.li(2445, kPinY0, 2725, 1200);

  draw_frame(c, W, {{kKeeper0 - kLpKeep / 2, kKeeper1 + kLpKeep / 2}});

  auto pin = [&](const std::string& pname, const Rect& r, PinDir d, PinUse u = PinUse::Signal) {
    c.add_pin({n(pname), layer("li1"), r, d, u, false});
  };
  // Input pins: the row-A pad li1, extended down to kPinY0 so the router lands an mcon and
  // met1 between track Tn and track TA (as the AND2).
  auto padpin = [&](Half& h, int col) {
    Rect p = h.pad_li(col, kRowA);
    h.li(p.x0, kPinY0, p.x1, p.y0);
    return h.abs(p.x0, kPinY0, p.x1, p.y1);
  };
  pin("A1_T", padpin(left, 3), PinDir::Input);
  pin("A2_T", padpin(left, 2), PinDir::Input);
  pin("B1_T", padpin(left, 4), PinDir::Input);
  pin("A1_F", padpin(right, 2), PinDir::Input);
  pin("A2_F", padpin(right, 3), PinDir::Input);
  pin("B1_F", right.abs(2445, kPinY0, 2725, 1200), PinDir::Input);
  pin("CLK", right.abs(-325, kPinY0, 325, 1200), PinDir::Input, PinUse::Clock);
  pin("X_T", left.abs(kX - 85, 870, kX + 85, 1310), PinDir::Output);
  pin("X_F", right.abs(kX - 85, 870, kX + 85, 1310), PinDir::Output);
  c.add_pin({"VGND", layer("met1"), {0, -240, W, 240}, PinDir::InOut, PinUse::Ground, true});
  c.add_pin({"VNB", layer("pwell"), {145, -85, 315, 85}, PinDir::InOut, PinUse::Ground, false});
  c.add_pin({"VPB", layer("nwell"), {145, 2635, 315, 2805}, PinDir::InOut, PinUse::Power, false});
  c.add_pin({"VPWR", layer("met1"), {0, 2480, W, 2960}, PinDir::InOut, PinUse::Power, true});
}

namespace {
const Register reg({"skedl_dr__a21o_1",
                    [](Library& lib, const Faults&) { build_a21o_layout(lib, "skedl_dr__a21o_1", false); },
                    {}});
}  // namespace
}  // namespace skedl::cells
