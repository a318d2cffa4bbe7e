// skedl_dr__maj3_1: dual-rail precharged MAJ3 (self-dual). Schematic: cdl/skedl_dr__maj3_1.cdl.
//
// CIRCUIT CHANGED, LAYOUT NOT REDRAWN: cdl/skedl_dr__maj3_1.cdl now has one precharged foot per
// rail (FOOT_T/FOOT_F, 2 nfet fingers 0.52 + pfet 0.42); this layout still draws six floating feet
// and does not match it (cells/pending/README.md has the plan). State of this drawing:
// (2026-12-16, cells/pending: not registered): 29 sites. DRC 0 in every context (row,
// row_MX, self_MY), abut 0, LVS "match uniquely", X_T/X_F and D_T/D_F wiring capacitance equal
// (exact mirror), input pins router-accessible (below). After extraction: 65/65 vectors,
// ff glitch spec met, but NED 11.45 % at tt (spec 10 %; the CDL itself gives 7.5 % without
// junction capacitance). Cause is in the circuit: (1) a FOOT node whose bottom device is on
// while CLK is low charges to VDD-Vt and keeps that charge across a code change, so the charge
// per cycle depends on the previous code (as in the held a21o); (2) a mixed code discharges
// 4 CT nodes (3 through their bottom inputs + the CT under a top device that is on, on the
// firing rail), 000/111 discharge 3. Schematic sensitivity at tt: +0.5 fF on every FOOT ->
// 11.6 %, +0.4 fF on every CT -> 9.4 %, +0.8 fF -> 11.1 %. Feet here are already at minimum
// diffusion (F2 120 nm over); shortening the CT diffusions further cost more on D1/feet than
// it saved (tried: 11.7 %). Hence the circuit change above.
//
// Right half = f rail (D_F, X_F, CF1..3, FOOT_4..6), left half = its exact mirror (t rail).
// The rails share only CLK and the supplies, so the mirror is exact (no crossings).
//
// nmos (x from the axis, nm): VGND(0) | CLK 240 | F | B 600 | CT1 1000 | A 1215 | D 1430 | B 1760
//   | CT2 2160 | C 2440 | F | CLK 2920 | VGND 3135 | CLK 3350 | F | A 3710 | CT3 4110 | C 4325
//   | D 4540 ||  VGND 5890 | inv(D) 6185 | X 6400
// pmos: VPWR(0) | CLK 240 | CT1 455 || VPWR 1730 | CLK 1945 | CT2 2160 || VPWR 3135 | CLK 3350 |
//   CT3 3565 || VPWR 4590 | CLK 4805 (PPT) | D 5020 | keeper 5315, 5675 (hvt, series) | VPWR 5890
//   | inv 6185 | X 6400
// Columns 240 and 3350 are one poly from the nmos foot to the pmos precharge (PP1, PP3).
// CLK: one poly bar in pad row B from -4880 to 4880 (all CLK gates, licon pad on the axis =
// CLK pin); no CLK metal, so the met1 lines stay free for the inputs.
// Inputs: every input pad in row A. li verticals CT1/CT2/CT3 (nmos -> pmos, jogged at pmos
// contact height to minimum CT pmos diffusions) sit li.3 (170) from the pads on both sides.
// met1: Ln = D (D1, D2 -> D vertical 5020), L1 = A (1340..3770), L2 = B (660..1820) and
// C (2500..4450), Lp = keeper gate pad -> X. L3 unused.
// Router access (block/README.md, issue 6): each input pin has an li1 grid point whose landing
// (mcon + met1 0.29 x 0.23) keeps met1.2 (0.14) from every internal met1 (half coords):
//   B at (460, 0.85): Ln starts at 1285, L1 at 1195 (>= 460 + 145 + 140); L2 0.155 above;
//   A at (1380, 1.87) and C at (2760, 1.87): only L1/L2 pass below (top 1.35 <= 1.87 - 0.115
//   - 0.14), no L3/Lp there, no pmos li stub within li.3 of the pin's extension to 1.955;
//   CLK at (0, 1.53): L2 starts 515 from the axis.
#include "cells.hpp"
#include "skedl/place.hpp"
#include "skedl/xchain.hpp"

namespace skedl::cells {
using namespace place;
using namespace place::plan;
using namespace place::x;

namespace {
// Device sizes from cdl/skedl_dr__maj3_1.cdl (nm).
constexpr Coord kWn = 520;       // XNAT1.., XNF1..6 (branch devices and feet)
constexpr Coord kWinvN = 420;    // XNIT/F
constexpr Coord kWpreN = 420;    // XPP1..6 (CT precharge)
constexpr Coord kWpre = 520;     // XPPT/F
constexpr Coord kWkeep = 420;    // XPKT/F, XPKT2/F2 (hvt, series, l 0.15)
constexpr Coord kWinvP = 520;    // XPIT/F
constexpr Coord kNone = XRegion::kNone;

// nmos gates. Pitches: 215 gate-to-contact (l/2 75 + licon.11 55 + licon/2 85), 360 over an
// uncontacted region (poly.2 210 + l 150); pads: poly.2 210 to a neighbouring through column,
// li.3 170 between pad li and li verticals (centres 340 apart), row-A pads 480 apart.
constexpr Coord kG1 = 240, kG2 = 600, kG3 = 1215, kG4 = 1760, kG5 = 2440, kG6 = 2920, kG7 = 3350,
                kG8 = 3710, kG9 = 4325;
constexpr Coord kCT1 = 1000, kD1 = 1430, kCT2 = 2160, kVg = 3135, kCT3 = 4110, kD2 = 4540;
constexpr Coord kP2 = 660, kP3 = 1340, kP4 = 1820, kP5 = 2500, kP8 = 3770, kP9 = 4450;  // row-A pads
// Output stage: inverter nmos, pmos PPT / keeper / inverter chain.
constexpr Coord kVgInv = 5890, kInv = 6185, kX = 6400;
constexpr Coord kVpP3 = 4590, kPpt = 4805, kDp = 5020, kK1 = 5315, kK2 = 5675, kVpP3b = 5890;
// CT pmos contacts next to their precharge gates (215, minimum diffusion: the CT junction
// capacitance sets the NED, see the header); li jogs at pmos contact height join the verticals.
// PP2 has its own gate (1945) on the CLK bar, VPWR at 1730, so CT2 keeps its pmos contact at
// 2160 and the C pin landing above 2.5-2.85 um stays li.3 clear of pmos stubs.
constexpr Coord kCT1p = kG1 + 215, kCT3p = kG7 + 215, kPP2 = 1945, kVp2 = 1730;
constexpr Coord kPadInv = 5800;   // inverter pad, jogged left of X (li.3)
constexpr Coord kPadKeep = 5495;  // keeper pad between the fingers
constexpr Coord kClkEnd = 4880;   // CLK poly bar end (PPT gate edge); keeper bar at 5240 (poly.2)
constexpr Coord kW = 29 * kSite;

void build(Library& lib) {
  Cell& c = lib.new_cell("skedl_dr__maj3_1");
  const Coord axis = kW / 2;
  Half right(c, axis, +1), left(c, axis, -1);

  const XChain n_main{{{kG1, kWn}, {kG2, kWn}, {kG3, kWn}, {kG4, kWn}, {kG5, kWn}, {kG6, kWn},
                       {kG7, kWn}, {kG8, kWn}, {kG9, kWn}},
                      {{0, true}, {kNone}, {kCT1}, {kD1}, {kCT2}, {kNone}, {kVg, true}, {kNone},
                       {kCT3}, {kD2}},
                      true};
  const XChain n_inv{{{kInv, kWinvN}}, {{kVgInv, true}, {kX}}, false};
  const XChain p_1{{{kG1, kWpreN}}, {{0, true}, {kCT1p}}, true};
  const XChain p_2{{{kPP2, kWpreN}}, {{kVp2, true}, {kCT2}}, false};
  const XChain p_2b{{{kG7, kWpreN}}, {{kVg, true}, {kCT3p}}, false};
  const XChain p_3{{{kPpt, kWpre}, {kK1, kWkeep}, {kK2, kWkeep}, {kInv, kWinvP}},
                   {{kVpP3, true}, {kDp}, {kNone}, {kVpP3b, true}, {kX}}, false};
  const Coord n_top = kNBottom + kWn, n_inv_top = kNBottom + kWinvN;
  const Coord p_pre_bot = kPTop - kWpreN, p_bot = kPTop - kWpre, p_keep_bot = kPTop - kWkeep;

  for (Half* h : {&right, &left}) {
    nmos_chain(*h, n_main);
    nmos_chain(*h, n_inv);
    pmos_chain(*h, p_1);
    pmos_chain(*h, p_2);
    pmos_chain(*h, p_2b);
    pmos_chain(*h, p_3);
    // CLK: through columns (foot + precharge), PPT gate, one poly bar in pad row B.
    for (Coord x : {kG1, kG7}) poly_v(*h, x, 150, n_top, p_pre_bot);
    poly_v(*h, kG6, 150, n_top, pad_y1(kRowB));       // foot only
    poly_v(*h, kPP2, 150, pad_y1(kRowB), p_pre_bot);  // PP2
    poly_v(*h, kPpt, 150, pad_y1(kRowB), p_bot);
    h->rect("poly", 0, pad_y0(kRowB), kClkEnd, pad_y1(kRowB));
    // Input pads (row A), gate poly already reaches the pad row (poly.8 endcap).
    for (Coord p : {kP2, kP3, kP4, kP5, kP8, kP9}) pad(*h, p, kRowA);
    for (auto [g, p] : {std::pair{kG2, kP2}, {kG3, kP3}, {kG4, kP4}, {kG5, kP5}, {kG8, kP8}, {kG9, kP9}})
      h->rect("poly", std::min(g, p) - 75, pad_y0(kRowA) - 20, std::max(g, p) + 75, pad_y0(kRowA) + 150);
    // li verticals CT1..CT3 (nmos contact -> pmos contact).
    for (Coord x : {kCT1, kCT2, kCT3}) h->li(x - 85, stub_y0(true), x + 85, stub_y1(false));
    h->li(kCT1p - 85, stub_y0(false), kCT1 + 85, stub_y1(false));
    h->li(kCT3p - 85, stub_y0(false), kCT3 + 85, stub_y1(false));
    // A (L1): pads 1340, 3770, li down to 0.78 (li.3 170 above the nmos stubs).
    for (Coord p : {kP3, kP8}) h->li(p - 85, 780, p + 85, pad_y1(kRowA));
    line(*h, kL1, kP3, kP8, {kP3, kP8});
    // B, C (L2): pads up to the line.
    for (Coord p : {kP2, kP4, kP5, kP9}) h->li(p - 85, pad_y0(kRowA), p + 85, 1320);
    line(*h, kL2, kP2, kP4, {kP2, kP4});
    line(*h, kL2, kP5, kP9, {kP5, kP9});
    // Pin extensions to the router landing points (see header).
    h->li(375, 765, kP2 + 85, pad_y1(kRowA) + 5);          // B: (460, 0.85)
    h->li(kP5 - 85, pad_y0(kRowA), kP5 + 85, 1955);    // C: up to (2760, 1.87)
    h->li(kP5 - 85, 1705, 2845, 1955);
    h->li(kP3 - 85, pad_y0(kRowA), kP3 + 85, 1955);    // A: up to (1380, 1.87)
    h->li(kP3 - 85, 1705, 1465, 1955);
    // D: Ln from D1, D2 to the D vertical (pmos D contact), then to the inverter pad.
    line(*h, kLn, kD1, kDp, {kD1, kD2, kDp});
    h->li(kDp - 85, 330, kDp + 85, stub_y1(false));
    h->li(kDp - 85, pad_y0(kRowA), kPadInv + 85, pad_y0(kRowA) + 170);
    pad(*h, kPadInv, kRowA);
    h->rect("poly", kPadInv - 135, pad_y0(kRowA), kInv + 75, pad_y1(kRowA));
    poly_v(*h, kInv, 150, n_inv_top, p_bot);
    // Keeper gates (X): bar in row B under both fingers, pad, li up to Lp, Lp to X.
    h->rect("poly", kK1 - 75, pad_y0(kRowB), kK2 + 75, pad_y1(kRowB));
    poly_v(*h, kK1, 150, pad_y1(kRowB), p_keep_bot);
    poly_v(*h, kK2, 150, pad_y1(kRowB), p_keep_bot);
    pad(*h, kPadKeep, kRowB);
    h->li(kPadKeep - 85, pad_y0(kRowB), kPadKeep + 85, 2310);
    line(*h, kLp, kPadKeep, kX, {kPadKeep, kX});
    // X vertical and pin (grid x 6440).
    h->li(kX - 85, stub_y0(true), kX + 85, stub_y1(false));
    h->li(kX - 85, pad_y0(kRowA), kX + 125, pad_y1(kRowA));
  }
  // CLK licon pad on the axis (inside the bar: licon.8), li down to the 1.53 grid point.
  right.rect("licon1", -85, 1560, 85, 1730);
  right.li(-85, 1445, 85, pad_y1(kRowB) + 5);

  c.add_label({"D_T", layer("li1"), left.abs(kDp - 85, 1480, kDp + 85, 1650)});
  c.add_label({"D_F", layer("li1"), right.abs(kDp - 85, 1480, kDp + 85, 1650)});

  draw_frame(c, kW, {{kK1 - 75, kK2 + 75}});

  auto pin = [&](const std::string& n, const Rect& r, PinDir d, PinUse u = PinUse::Signal) {
    c.add_pin({n, layer("li1"), r, d, u, false});
  };
  for (auto [h, s] : {std::pair{&left, std::string("_T")}, {&right, std::string("_F")}}) {
    pin("A" + s, h->abs(kP3 - 85, 1705, 1465, 1955), PinDir::Input);
    pin("B" + s, h->abs(375, 765, kP2 + 85, pad_y1(kRowA) + 5), PinDir::Input);
    pin("C" + s, h->abs(kP5 - 85, 1705, 2845, 1955), PinDir::Input);
    pin("X" + s, h->abs(kX - 85, pad_y0(kRowA), kX + 125, pad_y1(kRowA)), PinDir::Output);
  }
  pin("CLK", right.abs(-85, 1445, 85, pad_y1(kRowB) + 5), PinDir::Input, PinUse::Clock);
  c.add_pin({"VGND", layer("met1"), {0, -240, kW, 240}, PinDir::InOut, PinUse::Ground, true});
  c.add_pin({"VNB", layer("pwell"), {145, -85, 315, 85}, PinDir::InOut, PinUse::Ground, false});
  c.add_pin({"VPB", layer("nwell"), {145, 2635, 315, 2805}, PinDir::InOut, PinUse::Power, false});
  c.add_pin({"VPWR", layer("met1"), {0, 2480, kW, 2960}, PinDir::InOut, PinUse::Power, true});
}

const Register reg({"skedl_dr__maj3_1", [](Library& lib, const Faults&) { build(lib); }, {}});
}  // namespace
}  // namespace skedl::cells
