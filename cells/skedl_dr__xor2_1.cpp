// skedl_dr__xor2_1: dual-rail precharged XOR2 / XNOR2 (fully connected differential pull-down).
// Schematic: cdl/skedl_dr__xor2_1.cdl. Right half = f rail (D_F, X_F), left half = t rail.
//
// Symmetry: the mirror maps D_T <-> D_F, X_T <-> X_F, A_T <-> A_F and N1 <-> N2 and keeps B_T,
// B_F, CLK (X(!A, B) = !X(A, B)). Every device pairs with its mirror image, but N1 and N2 both
// reach both halves and swap under the mirror, so their met1 lines must cross: N1 on Ln, N2 on
// L1 with a step down to Ln at its left end (the only departure from an exact mirror).
//
//  nmos (x from axis, nm):  VGND(0) | CLK 240 | FOOT | A 640 | N 1030 | B_F 1610 | D 1970 | B_T 2185
//                           | N' 2400      || VGND 2920 | inv 3135 | X 3350
//  pmos:                    VPWR(0) | CLK 240 | N 1020  || VPWR 1540 | CLK 1755 | D 1970 | keeper
//                           2265, 2625 (series) | VPWR 2840 | inv 3135 | X 3350
//  right half: N = N2 (A_F device, PP2), N' = N1; left half: N = N1 (A_T, PP1), N' = N2.
//  CLK: the c1 columns (feet + PP1/PP2) and the PPT/PPF gates joined by one poly bar in pad row B.
//  li verticals: N (nmos-pmos), D (nmos-pmos), X; keeper pad -> X in pad row B.
//  met1: Ln N1 across (left N to right N'); L1 N2 across (right N to x = -1.46 um, step to Ln,
//  on to the left N'); L2 D -> inverter pad; U1 B_F across; U2 B_T across.
//  Router access: each input pin's li1 covers a grid (or half-grid) column at a y where a via
//  landing keeps met1.2 to every line: y = 1.36 um (kPinLandingY, between L1 and U1) for A_T,
//  A_F, CLK (x = +-0.23 um) and B_F (x = 1.38 um, left of L2's start), y = 1.70 um for B_T
//  (between L2 and U2); X_T/X_F land at y = 1.19 um past L2's end.
//  build_xor2_layout(drive = 2) draws skedl_dr__xor2_2 (18 sites, second inverter finger);
//  drive = 1 is exactly this cell.
#include "xor2.hpp"
#include "skedl/error.hpp"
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
// kNn: the nmos N contact sits li.3 right of the A pin li (grid column 0.69 um); the pmos N
// contact kNp cannot follow (diff/tap.3 to the VPWR region at kVpwr1).
constexpr Coord kClk = 240, kA = 640, kNn = 1030, kNp = 1020, kBf = 1610, kD = 1970, kBt = 2185, kNo = 2400;
constexpr Coord kVgnd2 = 2920, kInv = 3135, kX = 3350;
constexpr Coord kVpwr1 = 1540, kPpf = 1755, kK1 = 2265, kK2 = 2625, kVpwr2 = 2840;
constexpr Coord kPadA = 690, kPadBt = 2310, kPadKeep = 2650, kPadInv = 3010, kPadClk = 230;
constexpr Coord kPinBf = 1380;    // B_F landing column (half-grid), li.3 right of the N vertical
constexpr Coord kBtLandY = 1700;  // B_T landing (met1 half-track): L2 below, U2 (B_T) above
constexpr Coord kStep = 1460;  // N2's step L1 -> Ln: met1.2 right of N1's Ln end (-kNn)
// Drive 2 (xor2_2): the output inverter's second finger at kX2 = kX + 215 (l/2 75 + licon.11 55
// + licon/2 85: kX becomes the shared middle contact), its rail contact at kEnd2 = kX2 + 215,
// diffusion end kEnd2 + 85 + licon.5a 40 = 3905, 235 from the half's edge at 18 sites
// (diff/tap.3 270 between abutted cells needs 135). Its poly joins the first finger's gate
// in pad row A (under the X li1, no licon there).
constexpr Coord kX2 = kX + 215, kEnd2 = kX2 + 215;
}  // namespace

void build_xor2_layout(Library& lib, const std::string& name, int drive) {
  if (drive != 1 && drive != 2) throw GeometryError("xor2 layout: drive must be 1 or 2");
  const bool d2 = drive == 2;
  const Coord kW = (d2 ? 18 : 16) * kSite;
  Cell& c = lib.new_cell(name);
  const Coord axis = kW / 2;
  Half right(c, axis, +1), left(c, axis, -1);

  const XChain n_main{{{kClk, kWn}, {kA, kWn}, {kBf, kWn}, {kBt, kWn}},
                      {{0, true}, {kNone}, {kNn}, {kD}, {kNo}}, true};
  XChain n_out{{{kInv, kWinvN}}, {{kVgnd2, true}, {kX}}, false};
  const XChain p_pre{{{kClk, kWpreN}}, {{0, true}, {kNp}}, true};
  // Keeper stack D - K1 - KS (uncontacted, poly.2 210) - K2 - VPWR.
  XChain p_out{{{kPpf, kWpre}, {kK1, kWkeep}, {kK2, kWkeep}, {kInv, kWinvP}},
               {{kVpwr1, true}, {kD}, {kNone}, {kVpwr2, true}, {kX}}, false};
  if (d2) {  // second inverter finger: X shared in the middle, rail at the outer end
    n_out.gates.push_back({kX2, kWinvN});
    n_out.regions.push_back({kEnd2, true});
    p_out.gates.push_back({kX2, kWinvP});
    p_out.regions.push_back({kEnd2, true});
  }
  const Coord n_top = kNBottom + kWn, n_inv_top = kNBottom + kWinvN;
  const Coord p_pre_bot = kPTop - kWpreN, p_bot = kPTop - kWpre, p_keep_bot = kPTop - kWkeep;
  // li1 that a line's mcon lands on reaches the mcon top; pin li1 spans the landing band.
  auto mcon_top = [](Line l) { return line_mcon_y0(l) + 170; };
  const Coord land0 = kPinLandingY - 90, land1 = kPinLandingY + 90;  // (pin text centres on the 5 nm grid)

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
    h->li(0, 1560, kPadClk + 165, 1900);   // CLK li bar over both pads
    h->li(0, land0, kPadClk + 85, 1560);   // down over the landing band (columns +-0.23 um)
    // Inputs: pads in row A; li1 from each pad over the landing band.
    poly_v(*h, kA, 150, n_top, pad_y0(kRowA));
    pad(*h, kPadA, kRowA);
    h->li(kPadA - 85, pad_y1(kRowA), kPadA + 85, land1);
    poly_v(*h, kBf, 150, n_top, pad_y0(kRowA));
    pad(*h, kBf, kRowA);
    h->li(kBf - 85, pad_y0(kRowA), kBf + 85, mcon_top(kU1));  // B_F up to line U1
    h->li(kPinBf - 85, land0, kBf + 85, land1);                 // landing on the half-grid column
    poly_v(*h, kBt, 150, n_top, pad_y0(kRowA));
    pad(*h, kPadBt, kRowA);
    h->rect("poly", kBt - 75, pad_y0(kRowA), kPadBt, pad_y1(kRowA));  // pad over the whole gate (poly.1a)
    h->li(kPadBt - 85, pad_y0(kRowA), kPadBt + 85, mcon_top(kU2));  // B_T up to line U2
    // Keeper gates (both X): joined under the pmos diffusion (poly.4 130 > 75), pad in row B,
    // li1 across pad row B to the X vertical (above the inverter pad, li.3).
    h->rect("poly", kK1 - 75, p_keep_bot - 130 - 150, kK2 + 75, p_keep_bot - 130);  // 150 tall (poly.1a)
    pad(*h, kPadKeep, kRowB);
    h->li(kPadKeep - 85, 1560, kX, 1730);
    // Inverter column (nmos + pmos gate, net D), pad in row A reaching line L2.
    poly_v(*h, kInv, 150, n_inv_top, p_bot);
    pad(*h, kPadInv, kRowA);
    if (d2) {  // second finger: nmos to pmos, joined to the first finger's gate in row A
      poly_v(*h, kX2, 150, n_inv_top, p_bot);
      h->rect("poly", kInv, pad_y0(kRowA), kX2 + 75, pad_y1(kRowA));
    }
    h->li(kPadInv - 85, pad_y0(kRowA), kPadInv + 85, mcon_top(kL2));
    // li verticals: N (nmos-pmos), D (nmos-pmos), X; X pin over the grid.
    h->li(kNn - 85, stub_y0(true), kNn + 85, stub_y1(false));
    h->li(kD - 85, stub_y0(true), kD + 85, stub_y1(false));
    h->li(kX - 85, stub_y0(true), kX + 85, stub_y1(false));
    h->li(kX - 85, 1030, kX + 185, pad_y1(kRowA));
    // met1: D to the inverter pad on L2 (clear of the B_F landing at kPinBf).
    line(*h, kL2, kD, kPadInv, {kD, kPadInv});
  }
  // Lines across the axis (drawn once, right-half coordinates).
  line(right, kLn, -kNn, kNo, {-kNn, kNo});            // N1: left N, right N'
  line(right, kL1, -kStep, kNn, {kNn});                // N2: right N ...
  // ... step between the two lines' ends (line(): 145 = mcon/2 + met1.5, 30 = met1.4) ...
  right.rect("met1", -kStep - 145, line_mcon_y0(kLn) - 30, -kStep + 145, mcon_top(kL1) + 30);
  line(right, kLn, -kNo, -kStep, {-kNo});              // ... left N'
  line(right, kU1, -kBf, kBf, {-kBf, kBf});            // B_F
  line(right, kU2, -kPadBt, kPadBt, {-kPadBt, kPadBt});  // B_T

  c.add_label({"D_T", layer("li1"), left.abs(kD - 85, 1480, kD + 85, 1650)});
  c.add_label({"D_F", layer("li1"), right.abs(kD - 85, 1480, kD + 85, 1650)});

  draw_frame(c, kW, {{kK1 - 75, kK2 + 75}});

  auto pin = [&](const std::string& n, const Rect& r, PinDir d, PinUse u = PinUse::Signal) {
    c.add_pin({n, layer("li1"), r, d, u, false});
  };
  // Input pin labels over the landing band (the LEF port is the whole li1 piece).
  pin("A_T", left.abs(kPadA - 85, land0, kPadA + 85, land1), PinDir::Input);
  pin("A_F", right.abs(kPadA - 85, land0, kPadA + 85, land1), PinDir::Input);
  pin("B_F", right.abs(kPinBf - 85, land0, kPinBf + 85, land1), PinDir::Input);
  pin("B_T", right.abs(kPadBt - 85, kBtLandY - 85, kPadBt + 85, kBtLandY + 85), PinDir::Input);
  pin("CLK", right.abs(kPadClk - 85, land0, kPadClk + 85, land1), PinDir::Input, PinUse::Clock);
  pin("X_T", left.abs(kX + 15, 1030, kX + 185, pad_y1(kRowA)), PinDir::Output);
  pin("X_F", right.abs(kX + 15, 1030, kX + 185, pad_y1(kRowA)), PinDir::Output);
  add_supply_pins(c, kW);
}

namespace {
const Register reg({"skedl_dr__xor2_1",
                    [](Library& lib, const Faults&) { build_xor2_layout(lib, "skedl_dr__xor2_1", 1); }, {}});
}  // namespace
}  // namespace skedl::cells
