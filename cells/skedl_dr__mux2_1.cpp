// skedl_dr__mux2_1: dual-rail precharged MUX2. Schematic: cdl/skedl_dr__mux2_1.cdl.
// Right half = f rail (D_F, X_F, N3, N4, A0_F, A1_F), left half = its exact mirror (t rail:
// D_T, X_T, N1, N2, A0_T, A1_T). The select rails S_F/S_T drive a gate in each half (the
// mirror maps S_F -> S_F, S_T -> S_T), so each is one met1 line across the axis; everything
// else stays in its half, no crossing.
//
// Measured (2026-12-16): 23 sites; DRC 0 (row, row_MX, self_MY), abut 0, LVS "match uniquely";
// extracted X_T/X_F and D_T/D_F wiring capacitance equal (exact mirror), S_T/S_F 0.46 %.
// After extraction: 65/65 vectors at tt/ss/ff, NED 3.73 % at tt (schematic 3.03 %), ff glitch
// spec met (survives 1.0 V, 1 ns). Feet float in precharge (reports/foot_study.md: precharged
// feet would give 0.00 % at schematic level); not needed for the 10 % spec.
//
// nmos (x from the axis, nm): VGND(0) | CLK 240 | FOOT | A0 600 (pad 660) | N 1000 | S_F 1340
//   | D 1680 | S_T 2020 | N' 2360 | A1 2700 | FOOT | CLK 3120 | VGND 3335 || VGND 4205 | inv 4420
//   | X 4635
// pmos: VPWR(0) | CLK 240 (PP) | N 1000 || N' 2360 | CLK 2575 (PP') | VPWR 2850 | CLK 3120 (PPF)
//   | D' 3335 | keeper 3630, 3990 (hvt, series) | VPWR 4205 | inv 4420 | X 4635
// (N = N3 on the right, N1 on the left; N' = N4 / N2.) Columns 240 (foot + PP) and 3120 (foot +
// PPF) are one poly from the nmos foot to the pmos gate; PP' comes down to the CLK bar.
// CLK: one poly bar in pad row B from -3195 to 3195, its licon pad on the axis = CLK pin; no
// CLK metal.
// li verticals: N (1000) and N' (2360) nmos -> pmos; D (1680) nmos -> line L2; D' (3335) pmos
// -> L2; X (4635) nmos -> pmos.
// met1: Ln = S_F (-1340 .. 1340), L1 = S_T (-2020 .. 2020), L2 = D (1680 -> D' 3335 -> inverter
// pad 4255), L3 = keeper pad 3810 -> X. Lp unused.
// Router access (block/README.md, issue 6): 23 sites, so the axis is on a grid column
// (x = 0.23 + 0.46 k um from the cell edge = multiples of 460 nm in half coords). Each signal
// pin has an li1 grid point whose landing (mcon + met1 0.29 x 0.23) keeps met1.2 (0.14) from
// every internal met1 (half coords, y in um):
//   A0 at (460, 1.87), S_F at (1380, 1.87) (right half), S_T at (1840, 1.87) (right half),
//   A1 at (2760, 1.87): landing met1 1.755-1.985; below it only Ln/L1 (top 0.98) and L2 (top
//   1.35, from x 1535 on), above it nothing (Lp unused, L3 from x 3665 on).
//   CLK at (0, 1.53): landing 1.415-1.645; Ln/L1 top 0.98, no L2/L3 within |x| < 1535.
//   X at (5060, 0.85): landing 0.735-0.965; L2 bottom 1.12 (0.155 above) and ends at x 4675,
//   L1 ends at 2165, L3 bottom 1.58.
// The pin extensions (li) are drawn in both halves so the mirror stays exact; the S_F/S_T pins
// are labelled on the right half only.
#include "mux2.hpp"
#include "skedl/error.hpp"
#include "skedl/place.hpp"
#include "skedl/xchain.hpp"

namespace skedl::cells {
using namespace place;
using namespace place::plan;
using namespace place::x;

namespace {
// Device sizes from cdl/skedl_dr__mux2_1.cdl (nm).
constexpr Coord kWn = 520;       // XNF1..4, XNA0T/F, XNA1T/F, XNS1..4
constexpr Coord kWinvN = 420;    // XNIT/F
constexpr Coord kWpreN = 420;    // XPP1..4 (N precharge)
constexpr Coord kWpre = 520;     // XPPT/F
constexpr Coord kWkeep = 420;    // XPKT/F, XPKT2/F2 (hvt, series, l 0.15)
constexpr Coord kWinvP = 520;    // XPIT/F
constexpr Coord kNone = XRegion::kNone;

// nmos gates. Pitches: 360 over an uncontacted foot (poly.2 210 + l 150); 340 from a pad
// centre to an li vertical (li 170 + li.3 170); 210 (poly.2) between a pad and a through
// column, so the A0 pad sits 60 outward of its gate (maj3 does the same).
constexpr Coord kClk1 = 240, kA0 = 600, kN = 1000, kSf = 1340, kD = 1680, kSt = 2020,
                kNo = 2360, kA1 = 2700, kClk2 = 3120, kVg = 3335;
constexpr Coord kPadA0 = 660;
// Output stage: inverter nmos chain; pmos PP' / PPF / keeper / inverter chain.
// PP' 2575 with N' straight above its nmos contact; VPWR 3100 so that its stub keeps li.3 (170)
// from the A1 landing li (right edge 2845); PPF 3315 (licon.11 55 to VPWR), its own poly down
// to the CLK bar (the nmos foot column 3120 stops at the bar). K1: hvtp.4 (360) from the PPF
// channel (3315 + 75 + 360 + 75). Inverter 510 past K2: poly.7 (250) for the wider inverter
// diffusion beyond the keeper's (75 + 75 poly.4 gap + 250 + 75 + 35, as xor2).
constexpr Coord kVpInv = 4400, kVgInv = 4480, kInv = 4695, kX = 4910;
constexpr Coord kPp2 = 2575, kVp2 = 3100, kPpf = 3315, kDp = 3530, kK1 = 3825, kK2 = 4185;
constexpr Coord kPadInv = 4530;   // inverter pad, jogged inward of X (li.3 to the X li)
constexpr Coord kPadKeep = 4005;  // keeper pad between the fingers (row B)
constexpr Coord kClkEnd = kPpf + 75;
// Drive 2 (mux2_2): the output inverter's second finger at kX2 = kX + 215 (l/2 75 + licon.11 55
// + licon/2 85: kX becomes the shared middle contact), its rail contact at kEnd2 = kX2 + 215,
// diffusion end kEnd2 + 85 + licon.5a 40 = 5465, 285 from the half's edge at 25 sites
// (diff/tap.3 270 between abutted cells needs 135). Its poly joins the first finger's pad poly
// in pad row A (under the X li1).
constexpr Coord kX2 = kX + 215, kEnd2 = kX2 + 215;
}  // namespace

void build_mux2_layout(Library& lib, const std::string& name, int drive) {
  if (drive != 1 && drive != 2) throw GeometryError("mux2 layout: drive must be 1 or 2");
  const bool d2 = drive == 2;
  const Coord kW = (d2 ? 25 : 23) * kSite;
  Cell& c = lib.new_cell(name);
  const Coord axis = kW / 2;
  Half right(c, axis, +1), left(c, axis, -1);

  const XChain n_main{{{kClk1, kWn}, {kA0, kWn}, {kSf, kWn}, {kSt, kWn}, {kA1, kWn}, {kClk2, kWn}},
                      {{0, true}, {kNone}, {kN}, {kD}, {kNo}, {kNone}, {kVg, true}},
                      true};
  XChain n_inv{{{kInv, kWinvN}}, {{kVgInv, true}, {kX}}, false};
  const XChain p_1{{{kClk1, kWpreN}}, {{0, true}, {kN}}, true};
  XChain p_2{{{kPp2, kWpreN}, {kPpf, kWpre}, {kK1, kWkeep}, {kK2, kWkeep}, {kInv, kWinvP}},
             {{kNo}, {kVp2, true}, {kDp}, {kNone}, {kVpInv, true}, {kX}}, false};
  if (d2) {  // second inverter finger: X shared in the middle, rail at the outer end
    n_inv.gates.push_back({kX2, kWinvN});
    n_inv.regions.push_back({kEnd2, true});
    p_2.gates.push_back({kX2, kWinvP});
    p_2.regions.push_back({kEnd2, true});
  }
  const Coord n_top = kNBottom + kWn, n_inv_top = kNBottom + kWinvN;
  const Coord p_pre_bot = kPTop - kWpreN, p_bot = kPTop - kWpre, p_keep_bot = kPTop - kWkeep;
  const Coord land_y0 = 1785, land_y1 = 1955;  // li under a landing at y = 1.87 um

  for (Half* h : {&right, &left}) {
    nmos_chain(*h, n_main);
    nmos_chain(*h, n_inv);
    pmos_chain(*h, p_1);
    pmos_chain(*h, p_2);
    // CLK: through columns (foot + precharge), PP' gate, one poly bar in pad row B.
    poly_v(*h, kClk1, 150, n_top, p_pre_bot);
    poly_v(*h, kClk2, 150, n_top, pad_y0(kRowB));
    poly_v(*h, kPpf, 150, pad_y1(kRowB), p_bot);
    poly_v(*h, kPp2, 150, pad_y1(kRowB), p_pre_bot);
    h->rect("poly", 0, pad_y0(kRowB), kClkEnd, pad_y1(kRowB));
    // Input pads (row A); gate poly already reaches the pad row (poly.8 endcap).
    for (Coord p : {kPadA0, kSf, kSt, kA1}) pad(*h, p, kRowA);
    h->rect("poly", kA0 - 75, pad_y0(kRowA) - 20, kPadA0 + 75, pad_y0(kRowA) + 150);
    // li verticals: N, N' (nmos -> pmos), X (nmos -> pmos), D (nmos -> L2), D' (pmos -> L2).
    for (Coord x : {kN, kNo, kX}) h->li(x - 85, stub_y0(true), x + 85, stub_y1(false));
    h->li(kD - 85, stub_y0(true), kD + 85, line_mcon_y0(kL2) + 170);
    h->li(kDp - 85, line_mcon_y0(kL2), kDp + 85, stub_y1(false));
    // S_F pad down to Ln, S_T pad down to L1; every input pad up to its landing at y 1.87.
    h->li(kSf - 85, line_mcon_y0(kLn), kSf + 85, land_y1);
    h->li(kSt - 85, line_mcon_y0(kL1), kSt + 85, land_y1);
    h->li(kPadA0 - 85, pad_y0(kRowA), kPadA0 + 85, land_y1);
    h->li(kA1 - 85, pad_y0(kRowA), kA1 + 85, land_y1);
    h->li(375, land_y0, kPadA0 + 85, land_y1);         // A0: (460, 1.87)
    h->li(kSf - 85, land_y0, 1465, land_y1);          // S_F: (1380, 1.87)
    h->li(1755, land_y0, kSt + 85, land_y1);          // S_T: (1840, 1.87)
    h->li(kA1 - 85, land_y0, 2845, land_y1);          // A1: (2760, 1.87)
    // D: L2 from D to D' and the inverter pad; inverter column (nmos + pmos gate).
    line(*h, kL2, kD, kPadInv, {kD, kDp, kPadInv});
    pad(*h, kPadInv, kRowA);
    h->li(kPadInv - 85, pad_y0(kRowA), kPadInv + 85, line_mcon_y0(kL2) + 170);
    h->rect("poly", kPadInv - 135, pad_y0(kRowA), kInv + 75, pad_y1(kRowA));
    poly_v(*h, kInv, 150, n_inv_top, p_bot);
    if (d2) {  // second finger: nmos to pmos, joined to the pad poly in row A
      poly_v(*h, kX2, 150, n_inv_top, p_bot);
      h->rect("poly", kInv, pad_y0(kRowA), kX2 + 75, pad_y1(kRowA));
    }
    // Keeper gates (X): bar under both fingers (poly.4: 130 below the diffusion), pad in row B
    // joined to the bar, L3 to X.
    h->rect("poly", kK1 - 75, p_keep_bot - 130 - 150, kK2 + 75, p_keep_bot - 130);
    pad(*h, kPadKeep, kRowB);
    line(*h, kL3, kPadKeep, kX, {kPadKeep, kX});
    // X pin over the grid point (5060, 0.85); drive 2: (5060, 1.19), as at 0.85 the pin's li
    // would come within li.3 (170) of the second finger's VGND stub (x 5255, top 0.61).
    if (d2)
      h->li(kX - 85, 1020, 5145, 1360);
    else
      h->li(kX - 85, 765, 5145, 935);
  }
  // Select lines across the axis (drawn once, right-half coordinates).
  line(right, kLn, -kSf, kSf, {-kSf, kSf});  // S_F
  line(right, kL1, -kSt, kSt, {-kSt, kSt});  // S_T
  // CLK licon pad on the axis (inside the bar: licon.8), li down to the 1.53 grid point.
  right.rect("licon1", -85, 1560, 85, 1730);
  right.li(-85, 1445, 85, pad_y1(kRowB) + 5);

  c.add_label({"D_T", layer("li1"), left.abs(kD - 85, 700, kD + 85, 870)});
  c.add_label({"D_F", layer("li1"), right.abs(kD - 85, 700, kD + 85, 870)});

  draw_frame(c, kW, {{kK1 - 75, kK2 + 75}});

  auto pin = [&](const std::string& n, const Rect& r, PinDir d, PinUse u = PinUse::Signal) {
    c.add_pin({n, layer("li1"), r, d, u, false});
  };
  for (auto [h, s] : {std::pair{&left, std::string("_T")}, {&right, std::string("_F")}}) {
    pin("A0" + s, h->abs(375, land_y0, kPadA0 + 85, land_y1), PinDir::Input);
    pin("A1" + s, h->abs(kA1 - 85, land_y0, 2845, land_y1), PinDir::Input);
    pin("X" + s, d2 ? h->abs(4975, 1020, 5145, 1360) : h->abs(4975, 765, 5145, 935), PinDir::Output);
  }
  pin("S_F", right.abs(kSf - 85, land_y0, 1465, land_y1), PinDir::Input);
  pin("S_T", right.abs(1755, land_y0, kSt + 85, land_y1), PinDir::Input);
  pin("CLK", right.abs(-85, 1445, 85, pad_y1(kRowB) + 5), PinDir::Input, PinUse::Clock);
  add_supply_pins(c, kW);
}

namespace {
const Register reg({"skedl_dr__mux2_1",
                    [](Library& lib, const Faults&) { build_mux2_layout(lib, "skedl_dr__mux2_1", 1); }, {}});
}  // namespace
}  // namespace skedl::cells
