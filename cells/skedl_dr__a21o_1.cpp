// skedl_dr__a21o_1: dual-rail precharged AO21 (AOI21 with the output rails swapped).
// Schematic: cdl/skedl_dr__a21o_1.cdl. Right half = f rail, left half = its mirror, t rail.
// Every branch of both rails ends on ONE foot node FOOT (two CLK nfet fingers, one per half,
// and two FOOT precharge pfets W 0.42, one per half): FOOT is charged every precharge and
// discharged every evaluate, so no foot carries charge from one code to the next.
//
// nmos chain from the axis (half coords, nm), the same geometry in both halves up to FOOT':
//   VGND(0) | CLK 240 | FOOT 455 | g2 795 | N 1010 | g3 1400 | D 1615 | g4 1830 | FOOT' 2295
//   | [f only: g5 2635 | N2' 2850]   ||  VGND 3370 | inv 3585 | X 3800
//   t: g2 A2_T, N = N1 (contacted, no wire), g3 A1_T, g4 B1_T.
//   f: g2 A1_F, N = N2, g3 B1_F, g4 dummy (gate VGND, li to the rail; D_F-FOOT), g5 A2_F,
//   N2' joined to N2 on met1 Ln (f only).
//   So D_T and D_F each sit between two 0.52 gates at 215 nm, one contacted region.
// pmos: VPWR(0) | CLK 240 (FOOT precharge, same poly column as the CLK finger) | FOOT 455
//   ||  VPWR 1185 | CLK 1400 (PP) | D 1615 | keeper 1910, 2270 (hvt, series; hvtp.4 510 from
//   PP) | VPWR 2485  ||  VPWR 3370 | inv 3585 | X 3800.
//   PP (VPWR 1185 | PP | D) is drawn by hand, the keeper stack D | K1 | K2 | VPWR by pmos_chain:
//   the VPWR 1185 contact's li takes li.5 (80) sideways (li 1020..1350 at the licon, 2190..2360)
//   so no li hangs below y 2190 there (the g3 landing li below keeps li.3).
// li verticals: FOOT 455 (nmos -> pmos), D 1615 (nmos -> pmos), X 3800; FOOT' 2295 up to L1.
// Row-A pads 795 / 1275 / 1955 (/ 2635 f): 340 from every li vertical (li.3 170 + 170), 480
// apart (poly.2); g3's pad left of its gate (poly jog in row A) keeps D tight at 215.
// CLK: poly bar in pad row B from -1475 to 1475 (CLK column 240 and both PP gates), licon
// pad on the axis. Keeper: poly bar at y 1840..1990 (poly.1 150; poly.4 75 below the keeper
// pdiff at 2065), above every landing li, from K1 to its row-B pad at 2990 (li.3 170 from the
// inverter's VPWR stub at 3285 and from the A2_F landing li).
// met1: Ln = N2 (f, 865 .. 2995), L1 = FOOT (-2440 .. 2440, mcons at +-455, +-2295), L2 = D ->
// inverter pad 3460 (1470 .. 3605), U2 = keeper pad 2990 -> X (2845 .. 3945, y 2015..2245).
// L3, Lp, U1 unused: nothing in met1 between y 1.35 (L2 top) and 2.015 (U2), or over the
// pull-down below L2 except Ln/L1 (tops 0.61 / 0.98).
// Router access (half coords; landing = mcon + met1 0.29 x 0.23, met1.2 = 140 to every
// internal met1; li.3 170 from every other li). 18 sites put the axis on a half-grid column
// (cell x 4.14 um), so x = 460 k (half coords) are half-grid and 230 + 460 k grid columns:
//   g2 (A2_T / A1_F) at (920, 1.36): pad li widened to 1005 and raised to 1.445; met1
//     1.245..1.475 is 265 above L1 and 405 left of L2's start (1470).
//   g3 (A1_T / B1_F) at (1150, 1.87): pad li up to 1.955, jog to 1065; met1 1.755..1.985 is
//     280 above g2's landing and 175 left of L2's start (1295 + 175 = 1470); U2 starts at
//     2845. The PP VPWR li starts at 2190 (235 above the landing li).
//   g4 (B1_T; the f half's dummy pad li, VGND, gets the same li) at (2070, 1.70): li 1985..2155
//     at 1.615..1.785, pad li up to it (170 from the D vertical); met1 1.585..1.815 keeps 235
//     from L2 and 200 from U2.
//   g5 (A2_F, f only) at (2530, 1.70): li 2445..2720 at 1.615..1.785, 185 from the keeper pad
//     li. The t half carries the same li tied to the VGND rail (X_T sees what X_F sees).
//   X at (3910, 0.85): X li widened to 3995 at 0.765..0.935 (145 from the cell edge); met1
//     3765..4055 is 160 right of L2's end (3605), 1.02 below U2.
//   CLK at (0, 1.53) on the axis pad li (1.445..1.815); met1 1.415..1.645, nothing near.
// LEF pins are those landing li rects. Proven by OpenROAD pin_access (4 instances R0/MY/MX/
// R180: 36/36 pins with access points) and `make route-trial` (every registered cell, 0
// detailed-route violations, every a21o/o21a pin routed).
// Balance: D_T's L2 runs on past its mcon toward the axis (kDtExt, set by extraction: the f
// half's N2 line over D_F adds to D_F; 145 of the 215 lie inside L2's own end cap).
// Measured (2026-12-16, extraction): 18 sites; DRC 0 (row, row_MX, self_MY), abut 0, LVS
// match; D_T/D_F 0.05 %, X 0.13 %; 65/65 vectors at tt/ss/ff; NED 6.50 / 6.01 / 6.65 %
// (tt/ss/ff; o21a 5.72 / 5.05 / 6.09 %); ff glitch spec met.
// The same layout with every rail renamed t <-> f is the OA21 (De Morgan), see o21a_1.
// drive = 2 (a21o_2, o21a_2): second output-inverter finger at kX2, 20 sites, X landing at
// (3910, 1.19); see cells/skedl_dr__a21o_2.cpp. drive = 1 draws exactly the geometry above.
#include "a21o.hpp"
#include "skedl/error.hpp"
#include "skedl/place.hpp"
#include "skedl/xchain.hpp"

namespace skedl::cells {
using namespace place;
using namespace place::plan;
using namespace place::x;

namespace {
// Device sizes from cdl/skedl_dr__a21o_1.cdl (nm).
constexpr Coord kWn = 520;       // branch devices, dummy, CLK fingers XNFT/XNFF
constexpr Coord kWinvN = 420;    // XNIT/F
constexpr Coord kWpreN = 420;    // XPFT/F (FOOT precharge)
constexpr Coord kWpre = 520;     // XPPT/F
constexpr Coord kWkeep = 420;    // XPKT/F, XPKT2/F2 (hvt, series, l 0.15)
constexpr Coord kWinvP = 520;    // XPIT/F
constexpr Coord kNone = XRegion::kNone;

// nmos chain (half coords, nm from the axis).
constexpr Coord kClk = 240, kF1 = 455, kG2 = 795, kN = 1010, kG3 = 1400, kD = 1615, kG4 = 1830,
                kF2 = 2295, kG5 = 2635, kN2 = 2850;
constexpr Coord kP2 = 795, kP3 = 1275, kP4 = 1955, kP5 = 2635;  // row-A pads
// pmos: FOOT precharge on the axis chain; D chain VPWR | PP | D | keeper stack | VPWR.
constexpr Coord kVp1 = 1185, kPp = 1400, kK1 = 1910, kK2 = 2270, kVp2 = 2485;
// Output inverter.
constexpr Coord kVgInv = 3370, kInv = 3585, kX = 3800, kPadInv = 3460;
constexpr Coord kPadKeep = 2990;
constexpr Coord kLand2 = 920, kLand3 = 1150, kLand4 = 2070, kLand5 = 2530, kLandX = 3910;
constexpr Coord kKeepBarY0 = 1840;
constexpr Coord kClkEnd = kPp + 75;
constexpr int kSites = 18;
constexpr Coord kDtExt = 215;
// Drive 2 (a21o_2, o21a_2): the output inverter's second finger at kX2 = kX + 215 (l/2 75 +
// licon.11 55 + licon/2 85: kX becomes the shared middle contact), its rail contact at
// kEnd2 = kX2 + 215, diffusion end kEnd2 + 85 + licon.5a 40 = 4355, 245 from the half's edge
// at 20 sites (diff/tap.3 270 between abutted cells needs 135). 20 sites (even, as 18) keep
// the axis on a half-grid column, so every _1 landing stays on its grid point.
constexpr Coord kX2 = kX + 215, kEnd2 = kX2 + 215, kLandXy2 = 1190;
}  // namespace

void build_a21o_layout(Library& lib, const std::string& name, bool dual, const Faults& f,
                       int drive) {
  if (drive != 1 && drive != 2) throw GeometryError("a21o layout: drive must be 1 or 2");
  const bool d2 = drive == 2;
  Cell& c = lib.new_cell(name);
  auto n = [dual](std::string s) {
    if (dual && s.size() > 2 && s[s.size() - 2] == '_') s.back() = s.back() == 'T' ? 'F' : 'T';
    return s;
  };
  const Coord W = (d2 ? kSites + 2 : kSites) * kSite, axis = W / 2;
  Half right(c, axis, +1), left(c, axis, -1);

  const XChain n_t{{{kClk, kWn}, {kG2, kWn}, {kG3, kWn}, {kG4, kWn}},
                   {{0, true}, {kF1}, {kN}, {kD}, {kF2}}, true};
  const XChain n_f{{{kClk, kWn}, {kG2, kWn}, {kG3, kWn}, {kG4, kWn}, {kG5, kWn}},
                   {{0, true}, {kF1}, {kN}, {kD}, {kF2}, {kN2}}, true};
  XChain n_inv{{{kInv, kWinvN}}, {{kVgInv, true}, {kX}}, false};
  const XChain p_foot{{{kClk, kWpreN}}, {{0, true}, {kF1}}, true};
  // Keeper stack from D outward; PP (VPWR kVp1 | PP | D) is drawn by hand below so that its
  // VPWR contact's li can take li.5 sideways (no stub below the licon, see the g3 landing).
  const XChain p_d{{{kK1, kWkeep}, {kK2, kWkeep}}, {{kD}, {kNone}, {kVp2, true}}, false};
  XChain p_inv{{{kInv, kWinvP}}, {{kVgInv, true}, {kX}}, false};
  if (d2) {  // second inverter finger: X shared in the middle, rail at the outer end
    n_inv.gates.push_back({kX2, kWinvN});
    n_inv.regions.push_back({kEnd2, true});
    p_inv.gates.push_back({kX2, kWinvP});
    p_inv.regions.push_back({kEnd2, true});
  }
  const Coord n_top = kNBottom + kWn, n_inv_top = kNBottom + kWinvN;
  const Coord p_pre_bot = kPTop - kWpreN, p_bot = kPTop - kWpre, p_keep_bot = kPTop - kWkeep;

  nmos_chain(left, n_t);
  nmos_chain(right, n_f);
  for (Half* h : {&right, &left}) {
    nmos_chain(*h, n_inv);
    pmos_chain(*h, p_foot);
    pmos_chain(*h, p_d);
    // PP (what pmos_chain draws for a W 520 gate next to the W 420 keeper: diffusion from the
    // VPWR contact's licon.5a edge to poly.4 past the PP gate, poly.8 endcaps), with the VPWR
    // contact's li taking li.5 horizontally (1020..1350 at the licon's height) so that no li
    // stub hangs below y 2190: the g3 landing li (top 1955) keeps li.3 (170) from it.
    h->rect("diff", kVp1 - 125, p_bot, kPp + 75 + 285, kPTop);
    h->rect("poly", kPp - 75, p_bot - 130, kPp + 75, kPTop + 130);
    h->rect("licon1", kVp1 - 85, 2190, kVp1 + 85, 2360);
    h->li(kVp1 - 165, 2190, kVp1 + 165, 2360);
    h->li(kVp1 - 85, 2190, kVp1 + 85, kHeight + 85);
    pmos_chain(*h, p_inv);
    // CLK: through column (nmos finger + FOOT precharge), PP gate, poly bar in pad row B.
    poly_v(*h, kClk, 150, n_top, p_pre_bot);
    poly_v(*h, kPp, 150, pad_y0(kRowB), p_bot);
    h->rect("poly", 0, pad_y0(kRowB), kClkEnd, pad_y1(kRowB));
    // Input pads (row A).
    for (auto [g, p] : {std::pair{kG2, kP2}, {kG3, kP3}, {kG4, kP4}}) {
      pad(*h, p, kRowA);
      h->rect("poly", std::min(g, p) - 75, pad_y0(kRowA) - 20, std::max(g, p) + 75, pad_y0(kRowA) + 150);
    }
    // FOOT: full vertical at kF1 (nmos -> FOOT precharge), kF2 up to L1.
    h->li(kF1 - 85, stub_y0(true), kF1 + 85, stub_y1(false));
    h->li(kF2 - 85, stub_y0(true), kF2 + 85, line_mcon_y0(kL1) + 170 + 80);
    // D: full vertical nmos -> pmos, L2 to the inverter pad.
    h->li(kD - 85, stub_y0(true), kD + 85, stub_y1(false));
    line(*h, kL2, kD, kPadInv, {kD, kPadInv});
    pad(*h, kPadInv, kRowA);
    h->li(kPadInv - 85, pad_y0(kRowA), kPadInv + 85, line_mcon_y0(kL2) + 170 + 80);
    h->rect("poly", kPadInv - 135, pad_y0(kRowA), kInv + 75, pad_y1(kRowA));
    poly_v(*h, kInv, 150, n_inv_top, p_bot);
    if (d2) {  // second finger: nmos to pmos, joined to the pad poly in row A (under X's li)
      poly_v(*h, kX2, 150, n_inv_top, p_bot);
      h->rect("poly", kInv, pad_y0(kRowA), kX2 + 75, pad_y1(kRowA));
    }
    // Keeper: bar in row B under both fingers, pad, L3 to X.
    // The bar runs above the landing li (top 1785) at kKeepBarY0..+150 (poly.1), poly.4 (75)
    // below the keeper/VPWR pdiff (2065), so no pin li lies over the X poly (rail balance).
    h->rect("poly", kK1 - 75, kKeepBarY0, kPadKeep + 135, kKeepBarY0 + 150);
    poly_v(*h, kK1, 150, kKeepBarY0, p_keep_bot);
    poly_v(*h, kK2, 150, kKeepBarY0, p_keep_bot);
    pad(*h, kPadKeep, kRowB);
    h->rect("poly", kPadKeep - 135, pad_y1(kRowB), kPadKeep + 135, kKeepBarY0);
    h->li(kPadKeep - 85, pad_y0(kRowB), kPadKeep + 85, line_mcon_y0(kU2) + 170 + 80);
    line(*h, kU2, kPadKeep, kX, {kPadKeep, kX});
    // Pin landings (see header): g2 (920, 1.36), g3 (1150, 1.87), g4 (2070, 1.70), X (3910, 0.85).
    h->li(kP2 - 85, pad_y1(kRowA), kLand2 + 85, 1445);
    h->li(kP3 - 85, pad_y1(kRowA), kP3 + 85, 1955);
    h->li(kLand3 - 85, 1785, kP3 + 85, 1955);
    h->li(kP4 - 85, pad_y1(kRowA), kP4 + 85, 1785);
    h->li(kP4 - 85, 1615, kLand4 + 85, 1785);
    // X landing: (3910, 0.85); drive 2: (3910, 1.19), as at 0.85 the landing li would come
    // within li.3 (170) of the second finger's VGND stub (x 4145.., top 0.61).
    h->li(kX - 85, d2 ? kLandXy2 - 170 : 765, kLandX + 85, d2 ? kLandXy2 + 170 : 935);
    h->li(kX - 85, stub_y0(true), kX + 85, stub_y1(false));
  }
  // FOOT on L1 across the axis.
  line(right, kL1, -kF2, kF2, {-kF2, -kF1, kF1, kF2});
  // f only: A2_F column and N2 on Ln; the dummy (g4) gate li down to the VGND rail.
  pad(right, kP5, kRowA);
  right.li(kP5 - 85, pad_y1(kRowA), kP5 + 85, 1785);
  right.li(kLand5 - 85, 1615, kP5 + 85, 1785);
  // t: the same li in the left half, tied to the VGND rail (no g5 there): A2_F's landing li
  // couples to the keeper pad / bar (X_F); this gives X_T the same neighbour (rail balance).
  left.li(kLand5 - 85, 1615, kP5 + 85, 1785);
  left.li(kP5 - 85, -85, kP5 + 85, 1785);
  line(right, kLn, kN, kN2, {kN, kN2});
  // D_T's L2 runs on inward past its mcon (extraction-tuned, see header).
  left.rect("met1", kD - kDtExt, line_mcon_y0(kL2) - 30, kD, line_mcon_y0(kL2) + 200);
  right.li(kP4 - 85, -85, kP4 + 85, pad_y0(kRowA));
  // t: B1_T pad li down as far as the rail allows (same neighbourhood for D_T as D_F).
  left.li(kP4 - 85, 255, kP4 + 85, pad_y0(kRowA));
  // CLK licon pad on the axis.
  right.rect("licon1", -85, 1560, 85, 1730);
  right.li(-85, 1445, 85, pad_y1(kRowB) + 5);

  c.add_label({n("D_T"), layer("li1"), left.abs(kD - 85, 1480, kD + 85, 1650)});
  c.add_label({n("D_F"), layer("li1"), right.abs(kD - 85, 1480, kD + 85, 1650)});

  draw_frame(c, W, {{kK1 - 75, kK2 + 75}});

  const bool swap = f.has("swap_a1_b1");  // fault: A1 and B1 pin names exchanged (both rails)
  auto pin = [&](std::string pname, const Rect& r, PinDir d, PinUse u = PinUse::Signal) {
    if (swap && (pname.rfind("A1_", 0) == 0 || pname.rfind("B1_", 0) == 0))
      pname = (pname[0] == 'A' ? "B1_" : "A1_") + pname.substr(3);
    c.add_pin({n(pname), layer("li1"), r, d, u, false});
  };
  // Pin shapes: the landing li (the mcon's li) of each input.
  auto l2 = [&](Half& h) { return h.abs(kLand2 - 85, 1275, kLand2 + 85, 1445); };
  auto l3 = [&](Half& h) { return h.abs(kLand3 - 85, 1785, kLand3 + 85, 1955); };
  pin("A2_T", l2(left), PinDir::Input);
  pin("A1_T", l3(left), PinDir::Input);
  pin("B1_T", left.abs(kLand4 - 85, 1615, kLand4 + 85, 1785), PinDir::Input);
  pin("A1_F", l2(right), PinDir::Input);
  pin("B1_F", l3(right), PinDir::Input);
  pin("A2_F", right.abs(kLand5 - 85, 1615, kLand5 + 85, 1785), PinDir::Input);
  pin("CLK", right.abs(-85, 1445, 85, pad_y1(kRowB) + 5), PinDir::Input, PinUse::Clock);
  const Coord xy0 = d2 ? kLandXy2 - 170 : 765, xy1 = d2 ? kLandXy2 + 170 : 935;
  pin("X_T", left.abs(kX - 85, xy0, kLandX + 85, xy1), PinDir::Output);
  pin("X_F", right.abs(kX - 85, xy0, kLandX + 85, xy1), PinDir::Output);
  add_supply_pins(c, W);
}

namespace {
const Register reg({"skedl_dr__a21o_1",
                    [](Library& lib, const Faults& f) { build_a21o_layout(lib, "skedl_dr__a21o_1", false, f); },
                    {"swap_a1_b1"}});
}  // namespace
}  // namespace skedl::cells
