// skedl_dr__xor2_1: dual-rail precharged XOR2 / XNOR2 (fully connected differential pull-down).
// Schematic: cdl/skedl_dr__xor2_1.cdl. Right half = f rail (D_F, X_F), left half = t rail.
//
// Symmetry: the mirror maps D_T <-> D_F, X_T <-> X_F, A_T <-> A_F and N1 <-> N2 and keeps B_T,
// B_F, CLK (X(!A, B) = !X(A, B)). Every device pairs with its mirror image, but N1 and N2 both
// reach both halves and swap under the mirror, so they must cross on the axis: that crossing
// (met1 lines L1/L2 over |x| < 1.17 um, transposed) is the only departure from an exact mirror.
//
//  nmos (x from axis, nm):  VGND(0) | CLK 240 | FOOT | A 640 | N 1020 | B_F 1610 | D 1970 | B_T 2185
//                           | N' 2400      || VGND 2920 | inv 3135 | X 3350
//  pmos:                    VPWR(0) | CLK 240 | N 1020  || VPWR 1540 | CLK 1755 | D 1970 | keeper
//                           2265, 2625 (series) | VPWR 2840 | inv 3135 | X 3350
//  right half: N = N2 (A_F device, PP2), N' = N1; left half: N = N1 (A_T, PP1), N' = N2.
//  CLK: the c1 columns (feet + PP1/PP2) and the PPT/PPF gates joined by one poly bar in pad row B.
//  li verticals: N (nmos-pmos), D (nmos-pmos), X; N' reaches Tn; a li twist at +-340 per N.
//  met1: Tn N' -> twist; L1 N1 across; L2 N2 across, D -> inverter pad; L3 B_F across,
//  keeper -> X; Tp B_T across.
#include "cells.hpp"
#include "skedl/place.hpp"
#include "skedl/xchain.hpp"

namespace skedl::cells {
using namespace place;
using namespace place::plan;
using namespace place::x;

namespace {
// Device sizes from cdl/skedl_dr__xor2_1.cdl (nm).
constexpr Coord kWn = 520;       // XNF1/2, XNAT/F, XNB1..4
constexpr Coord kWinvN = 420;    // XNIT/F
constexpr Coord kWpreN = 420;    // XPP1/2 (N1/N2 precharge)
constexpr Coord kWpre = 520;     // XPPT/F
constexpr Coord kWkeep = 420;    // XPKT/F, XPKT2/F2 (hvt, in series, l 0.15)
constexpr Coord kWinvP = 520;    // XPIT/F
constexpr Coord kNone = XRegion::kNone;

// Columns (nm from the axis). Spacings: licon.11 55 between contact and gate, li.3 170
// between li verticals/pads, poly.2 210 between pads, diff/tap.3 270 between diffusions,
// hvtp.4 360 between the keeper channel and other pfet channels (Magic sky130A.tech).
constexpr Coord kClk = 240, kA = 640, kN = 1020, kBf = 1610, kD = 1970, kBt = 2185, kNo = 2400;
constexpr Coord kVgnd2 = 2920, kInv = 3135, kX = 3350;
constexpr Coord kVpwr1 = 1540, kPpf = 1755, kK1 = 2265, kK2 = 2625, kVpwr2 = 2840;
constexpr Coord kTwist = 340;      // li twist verticals: 170 from the CLK-side VGND stub and A pad
constexpr Coord kPadA = 680, kPadBt = 2310, kPadKeep = 2650, kPadInv = 3010, kPadClk = 230;
constexpr Coord kW = 16 * kSite;

void build(Library& lib) {
  Cell& c = lib.new_cell("skedl_dr__xor2_1");
  const Coord axis = kW / 2;
  Half right(c, axis, +1), left(c, axis, -1);

  const XChain n_main{{{kClk, kWn}, {kA, kWn}, {kBf, kWn}, {kBt, kWn}},
                      {{0, true}, {kNone}, {kN}, {kD}, {kNo}}, true};
  const XChain n_out{{{kInv, kWinvN}}, {{kVgnd2, true}, {kX}}, false};
  const XChain p_pre{{{kClk, kWpreN}}, {{0, true}, {kN}}, true};
  // Keeper stack D - K1 - KS (uncontacted, poly.2 210) - K2 - VPWR.
  const XChain p_out{{{kPpf, kWpre}, {kK1, kWkeep}, {kK2, kWkeep}, {kInv, kWinvP}},
                     {{kVpwr1, true}, {kD}, {kNone}, {kVpwr2, true}, {kX}}, false};
  const Coord n_top = kNBottom + kWn, n_inv_top = kNBottom + kWinvN;
  const Coord p_pre_bot = kPTop - kWpreN, p_bot = kPTop - kWpre, p_keep_bot = kPTop - kWkeep;

  for (Half* h : {&right, &left}) {
    nmos_chain(*h, n_main);
    nmos_chain(*h, n_out);
    pmos_chain(*h, p_pre);
    pmos_chain(*h, p_out);
    // CLK: c1 column nmos foot -> pmos PP; poly bar in pad row B to the PPF gate, licon pads.
    poly_v(*h, kClk, 150, n_top, p_pre_bot);
    h->rect("poly", 0, pad_y0(kRowB), kPpf + 75, pad_y1(kRowB));
    poly_v(*h, kPpf, 150, pad_y1(kRowB), p_bot);
    pad(*h, kPadClk, kRowB, true);
    h->li(0, 1560, kPadClk + 165, 1900);  // CLK li bar over both pads, up to the y = 1.87 grid
    // Inputs: pads in row A.
    poly_v(*h, kA, 150, n_top, pad_y0(kRowA));
    pad(*h, kPadA, kRowA);
    poly_v(*h, kBf, 150, n_top, pad_y0(kRowA));
    pad(*h, kBf, kRowA);
    h->li(kBf - 85, pad_y0(kRowA), kBf + 85, 1810);  // B_F up to line L3
    poly_v(*h, kBt, 150, n_top, pad_y0(kRowA));
    pad(*h, kPadBt, kRowA);
    h->rect("poly", kBt - 75, pad_y0(kRowA), kPadBt, pad_y1(kRowA));  // pad over the whole gate (poly.1a)
    h->li(kPadBt - 85, pad_y0(kRowA), kPadBt + 85, 2340);  // B_T up to line Tp
    h->li(kPadBt - 85, 1030, kPadBt + 305, pad_y1(kRowA));  // B_T pin over the x grid
    // Keeper gates (both X): joined under the pmos diffusion (poly.4 130 > 75), pad in row B.
    h->rect("poly", kK1 - 75, p_keep_bot - 130 - 150, kK2 + 75, p_keep_bot - 130);  // 150 tall (poly.1a)
    pad(*h, kPadKeep, kRowB);
    // Inverter column (nmos + pmos gate, net D), pad in row A reaching line L2.
    poly_v(*h, kInv, 150, n_inv_top, p_bot);
    pad(*h, kPadInv, kRowA);
    h->li(kPadInv - 85, pad_y0(kRowA), kPadInv + 85, 1320);
    // li verticals: N (nmos-pmos), D (nmos-pmos), X; X pin over the grid; twist for N'.
    h->li(kN - 85, stub_y0(true), kN + 85, stub_y1(false));
    h->li(kD - 85, stub_y0(true), kD + 85, stub_y1(false));
    h->li(kX - 85, stub_y0(true), kX + 85, stub_y1(false));
    h->li(kX - 85, 1030, kX + 185, pad_y1(kRowA));
    h->li(kTwist - 85, 330, kTwist + 85, 1320);
    // met1: N' on Tn to the twist; D to the inverter pad on L2; keeper to X on L3.
    line(*h, kLn, kTwist, kNo, {kTwist, kNo});
    line(*h, kL2, kD, kPadInv, {kD, kPadInv});
    line(*h, kL3, kPadKeep, kX, {kPadKeep, kX});
  }
  // Lines across the axis (drawn once, right-half coordinates).
  line(right, kL1, -kN, kTwist, {-kN, kTwist});    // N1: left N, right twist (right N')
  line(right, kL2, -kTwist, kN, {-kTwist, kN});    // N2: left twist (left N'), right N
  line(right, kL3, -kBf, kBf, {-kBf, kBf});        // B_F
  line(right, kLp, -kPadBt, kPadBt, {-kPadBt, kPadBt});  // B_T

  c.add_label({"D_T", layer("li1"), left.abs(kD - 85, 1480, kD + 85, 1650)});
  c.add_label({"D_F", layer("li1"), right.abs(kD - 85, 1480, kD + 85, 1650)});

  draw_frame(c, kW, {{kK1 - 75, kK2 + 75}});

  auto pin = [&](const std::string& n, const Rect& r, PinDir d, PinUse u = PinUse::Signal) {
    c.add_pin({n, layer("li1"), r, d, u, false});
  };
  pin("A_T", left.abs(kPadA - 85, pad_y0(kRowA), kPadA + 85, pad_y1(kRowA)), PinDir::Input);
  pin("A_F", right.abs(kPadA - 85, pad_y0(kRowA), kPadA + 85, pad_y1(kRowA)), PinDir::Input);
  pin("B_F", right.abs(kBf - 85, pad_y0(kRowA), kBf + 85, pad_y1(kRowA)), PinDir::Input);
  pin("B_T", right.abs(kPadBt + 135, 1030, kPadBt + 305, pad_y1(kRowA)), PinDir::Input);
  pin("CLK", right.abs(kPadClk - 165, 1560, kPadClk + 165, 1900), PinDir::Input, PinUse::Clock);
  pin("X_T", left.abs(kX + 15, 1030, kX + 185, pad_y1(kRowA)), PinDir::Output);
  pin("X_F", right.abs(kX + 15, 1030, kX + 185, pad_y1(kRowA)), PinDir::Output);
  c.add_pin({"VGND", layer("met1"), {0, -240, kW, 240}, PinDir::InOut, PinUse::Ground, true});
  c.add_pin({"VNB", layer("pwell"), {145, -85, 315, 85}, PinDir::InOut, PinUse::Ground, false});
  c.add_pin({"VPB", layer("nwell"), {145, 2635, 315, 2805}, PinDir::InOut, PinUse::Power, false});
  c.add_pin({"VPWR", layer("met1"), {0, 2480, kW, 2960}, PinDir::InOut, PinUse::Power, true});
}

const Register reg({"skedl_dr__xor2_1", [](Library& lib, const Faults&) { build(lib); }, {}});
}  // namespace
}  // namespace skedl::cells
