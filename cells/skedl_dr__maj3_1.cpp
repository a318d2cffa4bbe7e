// skedl_dr__maj3_1: dual-rail precharged MAJ3 (self-dual). Schematic: cdl/skedl_dr__maj3_1.cdl
// (one precharged CLK foot per rail: FOOT_T/FOOT_F, two nfet fingers 0.52 + pfet 0.42).
//
// Right half = f rail (D_F, X_F, CF1..3, FOOT_F), left half = its exact mirror (t rail).
// The rails share only CLK and the supplies, so the mirror is exact (no crossings).
//
// One nmos chain per half, an Euler path of the pull-down (FOOT appears 3 times, D twice):
//   FOOT | CLK | VGND | CLK | FOOT | C | CT2 | B | D | C | CT3 | A | FOOT | B | CT1 | A | D
// nmos (x from the axis, nm): FOOT 260 | CLK 475 | VGND 690 | CLK 905 | FOOT 1120 | C 1505 |
//   CT2 1720 | B 1935 | D 2400 | C 2865 | CT3 3080 | A 3295 | FOOT 3660 | B 4025 | CT1 4240 |
//   A 4455 | D 5150  ||  VGND 6020 | inv(D) 6315 | X 6530
// pmos: FOOT 260 | CLK 475 | VPWR 690  ||  CT2 1720 | CLK 1935 | VPWR 2150 | CLK 2365 | CT3 2580
//   ||  CT1 4240 | CLK 4455 | VPWR 4670 | CLK 4935 (PPT) | D 5150 | keeper 5445, 5805 (hvt,
//   series) | VPWR 6020 | inv 6315 | X 6530 (PPT 265 from the CT1 gate: poly.7 250 on the
//   0.52 diffusion step)
// Column 475 is one poly from the nmos CLK finger to the FOOT precharge (li vertical at 260);
// CT3 reaches its precharge by an li jog at pmos contact height (3080 -> 2580).
// CLK: one poly bar in pad row B from -5010 to 5010 (all CLK gates); CLK licon pads at +-920.
// Input pads in row A at C 1380, B 2060, C 2740, A 3420, B 3900, A 4580; li verticals CT2,
// D(2400, to L3 only), CT3, CT1, D(5150) sit li.3 (170) from the pads (centres 340 apart);
// neighbouring row-A pads 480 apart (poly.2 210 between 270 pads).
// met1: Ln = FOOT (mcons on the three FOOT contacts, no verticals), L1 = B (2060..3900),
// L2 = C (1380..2740) and A (3420..4580), L3 = D (2400 -> 5150), Lp = keeper gate pad -> X.
// Router access (block/README.md, issue 6): each input pin has an li1 grid point whose landing
// (mcon + met1 0.29 x 0.23) keeps met1.2 (0.14) from every internal met1 (half coords):
//   CLK at (920, 1.53): L2 (C) starts at 1235, 170 from the landing (1065); L3 absent;
//   C at (1380, 1.87): L3 starts at 2255, no Lp, L2 top 1.35 <= 1.87 - 0.115 - 0.14 (0.405);
//     li from the C pad to 1.955; no pmos stub within li.3 in x (VPWR 775, CT2 1635);
//   B at (3680, 2.21): L3 top 1.81 <= 2.21 - 0.115 - 0.14; no Lp; VPWR rail 2.48 - 2.325
//     = 0.155; li from the B pad (3900) to 2.30, widened to 3595 above 2.04 (A pad li ends
//     1.35); pmos stubs CT3 jog (3165) and CT1 (4155) li.3 away;
//   A at (4600, 0.85): Ln ends at 3805, L1 at 4045 (4455 - 140 = 4315 >= 4045), L2 0.155
//     above; li from the A pad down to 0.765 (nmos stubs CT1 4325 / D 5065 li.3 away in x).
//   X at (6440, 1.19) as before (li widened to 6355).
// Measured (2026-12, extraction): 31 sites; DRC 0 (row, row_MX, self_MY), abut 0, LVS match;
// X/D t-f mismatch 0.00 %; 65/65 vectors at tt/ss/ff; NED 5.23 % tt, 5.53 % ss, 4.75 % ff;
// ff glitch spec met.
// build_maj3_layout(drive = 2) draws skedl_dr__maj3_2 (32 sites, second inverter finger, pins
// re-planned for the shifted grid; cells/skedl_dr__maj3_2.cpp); drive = 1 is exactly this cell.
#include "maj3.hpp"
#include "skedl/error.hpp"
#include "skedl/place.hpp"
#include "skedl/xchain.hpp"

namespace skedl::cells {
using namespace place;
using namespace place::plan;
using namespace place::x;

namespace {
// Device sizes from cdl/skedl_dr__maj3_1.cdl (nm).
constexpr Coord kWn = 520;       // branch devices, CLK fingers XNFT/XNFT2 (XNFF/XNFF2)
constexpr Coord kWinvN = 420;    // XNIT/F
constexpr Coord kWpreN = 420;    // XPP1..6 (CT precharge), XPFT/F (FOOT precharge)
constexpr Coord kWpre = 520;     // XPPT/F
constexpr Coord kWkeep = 420;    // XPKT/F, XPKT2/F2 (hvt, series, l 0.15)
constexpr Coord kWinvP = 520;    // XPIT/F
constexpr Coord kNone = XRegion::kNone;

// nmos. Pitches: 215 gate-to-contact (l/2 75 + licon.11 55 + licon/2 85); li verticals and
// row-A pads 340 apart (li.3 170 + 170); row-A pads 480 apart (poly.2 210 + 270). The inner
// FOOT contact at 260: diffusion 135 from the axis (diff/tap.3 270 to the mirror).
constexpr Coord kF3 = 260, kClk1 = 475, kVg = 690, kClk2 = 905, kF2 = 1120;
constexpr Coord kGc1 = 1505, kCT2 = 1720, kGb1 = 1935, kD2 = 2400, kGc2 = 2865, kCT3 = 3080,
                kGa1 = 3295, kF1 = 3660, kGb2 = 4025, kCT1 = 4240, kGa2 = 4455, kD = 5150;
constexpr Coord kPc1 = 1380, kPb1 = 2060, kPc2 = 2740, kPa1 = 3420, kPb2 = 3900, kPa2 = 4580;
// Output stage (nmos VGND / inverter / X; pmos PPT, keeper stack, inverter).
constexpr Coord kVgInv = 6020, kInv = 6315, kX = 6530;
constexpr Coord kVpP3 = 4670, kPpt = 4935, kK1 = 5445, kK2 = 5805, kVpP3b = 6020;
// pmos precharge: CT2 | CLK | VPWR | CLK | CT3' (CT3 jogged from 3080 to 2580).
constexpr Coord kPg1 = 1935, kVp2 = 2150, kPg2 = 2365, kCT3p = 2580;
constexpr Coord kPadInv = 5930;   // inverter pad, jogged left of X (li.3)
constexpr Coord kPadKeep = 5625;  // keeper pad between the fingers
constexpr Coord kPadClk = 920;    // CLK licon pads in the bar (grid x 920 on the right)
constexpr Coord kClkEnd = kPpt + 75;  // CLK poly bar end (PPT gate edge); keeper bar at 5320 (poly.2)
// Drive 2 (maj3_2): the output inverter's second finger at kX2 = kX + 215 (l/2 75 + licon.11 55
// + licon/2 85: kX becomes the shared middle contact), its rail contact at kEnd2 = kX2 + 215,
// diffusion end kEnd2 + 85 + licon.5a 40 = 7085, 275 from the half's edge at 32 sites
// (diff/tap.3 270 between abutted cells needs 135).
constexpr Coord kX2 = kX + 215, kEnd2 = kX2 + 215;
// Drive 2 pin extensions (x ends, half coords): CLK li from 605 (full mcon at 690; li.3 260 to
// the FOOT vertical at 345), X li to 6755 (full mcon at 6670; 120 from the rail stub at 6875 in
// x but 495 above its top, li.3).
constexpr struct { Coord clk_x0 = 605, x_x1 = 6755; } kD2P;
}  // namespace

void build_maj3_layout(Library& lib, const std::string& name, int drive) {
  if (drive != 1 && drive != 2) throw GeometryError("maj3 layout: drive must be 1 or 2");
  const bool d2 = drive == 2;
  const Coord kW = (d2 ? 32 : 31) * kSite;
  Cell& c = lib.new_cell(name);
  const Coord axis = kW / 2;
  Half right(c, axis, +1), left(c, axis, -1);

  const XChain n_main{{{kClk1, kWn}, {kClk2, kWn}, {kGc1, kWn}, {kGb1, kWn}, {kGc2, kWn},
                       {kGa1, kWn}, {kGb2, kWn}, {kGa2, kWn}},
                      {{kF3}, {kVg, true}, {kF2}, {kCT2}, {kD2}, {kCT3}, {kF1}, {kCT1}, {kD}},
                      false};
  XChain n_inv{{{kInv, kWinvN}}, {{kVgInv, true}, {kX}}, false};
  const XChain p_foot{{{kClk1, kWpreN}}, {{kF3}, {kVg, true}}, false};
  const XChain p_ct{{{kPg1, kWpreN}, {kPg2, kWpreN}}, {{kCT2}, {kVp2, true}, {kCT3p}}, false};
  XChain p_out{{{kGa2, kWpreN}, {kPpt, kWpre}, {kK1, kWkeep}, {kK2, kWkeep}, {kInv, kWinvP}},
               {{kCT1}, {kVpP3, true}, {kD}, {kNone}, {kVpP3b, true}, {kX}}, false};
  if (d2) {  // second inverter finger: X shared in the middle, rail at the outer end
    n_inv.gates.push_back({kX2, kWinvN});
    n_inv.regions.push_back({kEnd2, true});
    p_out.gates.push_back({kX2, kWinvP});
    p_out.regions.push_back({kEnd2, true});
  }
  const Coord n_top = kNBottom + kWn, n_inv_top = kNBottom + kWinvN;
  const Coord p_pre_bot = kPTop - kWpreN, p_bot = kPTop - kWpre, p_keep_bot = kPTop - kWkeep;

  for (Half* h : {&right, &left}) {
    nmos_chain(*h, n_main);
    nmos_chain(*h, n_inv);
    pmos_chain(*h, p_foot);
    pmos_chain(*h, p_ct);
    pmos_chain(*h, p_out);
    // CLK: column 475 (finger + FOOT precharge), finger 905, precharge gates and PPT from the
    // poly bar in pad row B; licon pad in the bar.
    poly_v(*h, kClk1, 150, n_top, p_pre_bot);
    poly_v(*h, kClk2, 150, n_top, pad_y1(kRowB));
    for (Coord x : {kPg1, kPg2, kGa2}) poly_v(*h, x, 150, pad_y0(kRowB), p_pre_bot);
    poly_v(*h, kPpt, 150, pad_y0(kRowB), p_bot);
    h->rect("poly", 0, pad_y0(kRowB), kClkEnd, pad_y1(kRowB));
    h->rect("licon1", kPadClk - 85, 1560, kPadClk + 85, 1730);
    h->li(kPadClk - 85, 1445, kPadClk + 85, pad_y1(kRowB) + 5);
    // Input pads (row A); gate poly already reaches the pad row (poly.8 endcap).
    for (Coord p : {kPc1, kPb1, kPc2, kPa1, kPb2, kPa2}) pad(*h, p, kRowA);
    for (auto [g, p] : {std::pair{kGc1, kPc1}, {kGb1, kPb1}, {kGc2, kPc2}, {kGa1, kPa1},
                        {kGb2, kPb2}, {kGa2, kPa2}})
      h->rect("poly", std::min(g, p) - 75, pad_y0(kRowA) - 20, std::max(g, p) + 75, pad_y0(kRowA) + 150);
    // li verticals: FOOT (inner contact -> FOOT precharge), CT1..CT3 (nmos -> pmos), D (2400)
    // up to L3, D (5100) nmos -> pmos D contact.
    for (Coord x : {kF3, kCT2, kCT3, kCT1, kD}) h->li(x - 85, stub_y0(true), x + 85, stub_y1(false));
    h->li(kD2 - 85, stub_y0(true), kD2 + 85, line_mcon_y0(kL3) + 170 + 80);
    h->li(kCT3p - 85, stub_y0(false), kCT3 + 85, stub_y1(false));  // CT3 jog
    // FOOT on Ln: mcons on the three FOOT contacts.
    line(*h, kLn, kF3, kF1, {kF3, kF2, kF1});
    // B (L1): pads down to the line; C, A (L2): pads up to the line.
    for (Coord p : {kPb1, kPb2}) h->li(p - 85, 780, p + 85, pad_y1(kRowA));
    line(*h, kL1, kPb1, kPb2, {kPb1, kPb2});
    for (Coord p : {kPc1, kPc2, kPa1, kPa2}) h->li(p - 85, pad_y0(kRowA), p + 85, 1320);
    line(*h, kL2, kPc1, kPc2, {kPc1, kPc2});
    line(*h, kL2, kPa1, kPa2, {kPa1, kPa2});
    // D: L3 from the inner D contact to the D vertical; D vertical to the inverter pad.
    line(*h, kL3, kD2, kD, {kD2, kD});
    // Pin extensions to the router landing points (see header).
    h->li(kPc1 - 85, pad_y0(kRowA), kPc1 + 85, 1960);     // C: up to (1380, 1.87)
    h->li(kPb2 - 85, 780, kPb2 + 85, 2300);               // B: up to (3680, 2.21)
    h->li(3595, 2040, kPb2 + 85, 2300);
    h->li(kPa2 - 85, 765, 4685, pad_y1(kRowA) + 5);           // A: down to (4600, 0.85)
    h->li(kD - 85, pad_y0(kRowA), kPadInv + 85, pad_y0(kRowA) + 170);
    pad(*h, kPadInv, kRowA);
    h->rect("poly", kPadInv - 135, pad_y0(kRowA), kInv + 75, pad_y1(kRowA));
    poly_v(*h, kInv, 150, n_inv_top, p_bot);
    if (d2) {  // second finger: nmos to pmos, joined to the first finger's gate in row A
      poly_v(*h, kX2, 150, n_inv_top, p_bot);
      h->rect("poly", kInv, pad_y0(kRowA), kX2 + 75, pad_y1(kRowA));
    }
    // Keeper gates (X): bar in row B under both fingers, pad, li up to Lp, Lp to X.
    h->rect("poly", kK1 - 75, pad_y0(kRowB), kK2 + 75, pad_y1(kRowB));
    poly_v(*h, kK1, 150, pad_y1(kRowB), p_keep_bot);
    poly_v(*h, kK2, 150, pad_y1(kRowB), p_keep_bot);
    pad(*h, kPadKeep, kRowB);
    h->li(kPadKeep - 85, pad_y0(kRowB), kPadKeep + 85, 2310);
    line(*h, kLp, kPadKeep, kX, {kPadKeep, kX});
    // X vertical and pin (grid x 6440).
    h->li(kX - 85, stub_y0(true), kX + 85, stub_y1(false));
    h->li(kX - 175, pad_y0(kRowA), kX + 85, pad_y1(kRowA));
    if (d2) {  // router landings on the 32-site grid (half coords = 230 + 460 k; see maj3_2.cpp)
      h->li(kD2P.clk_x0, 1445, kPadClk + 85, 1615);              // CLK: left to (690, 1.53)
      h->li(kPc1 - 85, 1960, kPc1 + 85, 2295);                   // C: up to (1150, 2.21)
      h->li(1065, 2125, kPc1 + 85, 2295);
      h->li(3365, 2125, 3595, 2295);                             // B: left to (3450, 2.21)
      h->li(4685, 765, 4870, 935);                               // A: right to (4830, 0.85)
      h->li(kX + 85, 1105, kD2P.x_x1, 1275);                     // X: right to (6670, 1.19)
    }
  }

  c.add_label({"D_T", layer("li1"), left.abs(kD - 85, 1480, kD + 85, 1650)});
  c.add_label({"D_F", layer("li1"), right.abs(kD - 85, 1480, kD + 85, 1650)});

  draw_frame(c, kW, {{kK1 - 75, kK2 + 75}});

  auto pin = [&](const std::string& n, const Rect& r, PinDir d, PinUse u = PinUse::Signal) {
    c.add_pin({n, layer("li1"), r, d, u, false});
  };
  for (auto [h, s] : {std::pair{&left, std::string("_T")}, {&right, std::string("_F")}}) {
    if (d2) {  // labels on the drive-2 landings (see skedl_dr__maj3_2.cpp)
      pin("A" + s, h->abs(4700, 765, 4870, 935), PinDir::Input);
      pin("B" + s, h->abs(3365, 2125, 3535, 2295), PinDir::Input);
      pin("C" + s, h->abs(1065, 2125, kPc1 + 85, 2295), PinDir::Input);
      pin("X" + s, h->abs(6585, 1105, kD2P.x_x1, 1275), PinDir::Output);
      continue;
    }
    pin("A" + s, h->abs(kPa2 - 85, 765, 4685, pad_y1(kRowA) + 5), PinDir::Input);
    pin("B" + s, h->abs(3595, 2040, kPb2 + 85, 2300), PinDir::Input);
    pin("C" + s, h->abs(kPc1 - 85, pad_y0(kRowA), kPc1 + 85, 1960), PinDir::Input);
    pin("X" + s, h->abs(kX - 175, pad_y0(kRowA), kX + 85, pad_y1(kRowA)), PinDir::Output);
  }
  if (d2)
    pin("CLK", right.abs(kD2P.clk_x0, 1445, kPadClk + 85, 1615), PinDir::Input, PinUse::Clock);
  else
    pin("CLK", right.abs(kPadClk - 85, 1445, kPadClk + 85, pad_y1(kRowB) + 5), PinDir::Input, PinUse::Clock);
  add_supply_pins(c, kW);
}

namespace {
const Register reg({"skedl_dr__maj3_1",
                    [](Library& lib, const Faults&) { build_maj3_layout(lib, "skedl_dr__maj3_1", 1); }, {}});
}  // namespace
}  // namespace skedl::cells
