// skedl_dr__latch_1: dual-rail precharged latch (dynamic capture, full keeper, rail interlock).
// Schematic: cdl/skedl_dr__latch_1.cdl; timing contract in reports/family.md. 14 sites.
// Right half = f rail (Y_F, Q_F, FOOT_F, M_F, D_F), left half = its mirror image (t rail).
//
// Symmetry: the interlock nfet of each rail is gated by the OTHER rail's dynamic node (XNLF by
// Y_T, XNLT by Y_F), so Y_T and Y_F must cross the axis. The crossing is the only departure from
// an exact mirror: two met1 lines, L1' (mcon bottom 1.04 um) and L2' (1.41 um), 140 nm apart
// (met1.2), each from one rail's Y vertical to the other rail's lock pad:
//   Y_T: L1' from -1490 to +670;  Y_F: L2' from -670 to +1490   (x in nm from the axis).
// They are mirror images with the line exchanged; everything else of Y (li vertical, li to the
// inverter pad) is an exact mirror. The two line heights were swept (extracted wiring
// capacitance, Y_T / Y_F): L1' at 0.93/1.30 um 1.91 %, 0.96/1.33 1.38 %, 0.99/1.36 0.95 %,
// 1.02/1.39 0.54 %, 1.04/1.41 0.31 %: the lower line couples to the FOOT line (Ln) and VGND, the
// upper one to the CLK bar and VPWR; higher lines trade the first for the second. 1.41 is the
// highest L2' that keeps met1.2 to the D/CLK landings at y = 1.87 (top 1.61 = 1.755 - 0.145).
//
//  nmos (half coords, nm): VGND(0, axis) | CLK 240 | FOOT 455 | lock(Y other) 730 | M | D 1275 |
//        Y 1490 | keeper n (Q) 1750 w0.42 | FOOT 1965  ||  VGND 2520 | inv(Y) 2735 w0.42 | Q 2950
//  pmos: VPWR 850 | PP(CLK) 1195 | Y 1490 | keeper (Q) 1750, 2110 hvt in series, KS uncontacted
//        | VPWR 2520 | inv(Y) 2735 | Q 2950
//  Columns: 1750 is one poly from the keeper nfet (nmos) to the first keeper pfet (same net Q);
//  2735 is one poly (inverter). CLK: the foot gates (+-240) and the PP gates (+-1195) on one poly
//  bar in pad row B (-1270..1270), licon on the axis. Pads: lock 670 and D 1150 (row A), keeper
//  1930 (row B, on the keeper bar), inverter 2400 (row A, poly jog to 2735).
//  Wires: FOOT on Ln (455 -> 1965, over the Y stub); Y from its vertical to the inverter pad on
//  li at row-A height; Q on Lp (keeper pad li up to Lp -> Q vertical).
//  Spacings: 215 gate-to-contact (l/2 75 + licon.11 55 + licon/2 85); M 395 uncontacted
//  (lock pad and D pad poly 210 apart, poly.2); the D diffusion (0.52) runs 250 past its gate
//  before the keeper nfet (0.42) narrows it (poly.7), poly.4 75 to the keeper poly; hvtp 180
//  beyond the keeper channels keeps 180 from the PP and inverter pfet channels (as xor2/maj3);
//  diff/tap.3 270 between the FOOT end and the inverter diffusion; li.3 170 between the D pad/pin
//  li and the Y vertical, and between the Y-to-inverter li and the FOOT/VGND stubs.
//
// Router access (every signal pin has a routing-grid point whose landing, mcon + met1
// 0.29 x 0.23 um, keeps met1.2 0.14 um from every internal met1; checked on the .mag). 14 sites:
// the grid columns are at half x = 230 + 460 k.
//   D_T/D_F at (+-1150, 1.87): pad li rises to 1.955; under it only L1'/L2' (L2' top 1.61 =
//     0.145 below the landing); Lp starts at x 1785 (490 away).
//   CLK at (+-230, 1.87): li pad on the axis -315..315 up to 1.955; L2' top 1.61; nothing on Lp
//     within 1.7 um of the axis.
//   Q_T/Q_F at (+-2990, 0.85): the Q li widened to 3075 (145 from the cell edge) at y 0.70-1.90;
//     nearest met1 (L1'/L2' end at 1635, Ln at 2110, Lp 1.26 above) >= 0.46 away.
#include "latch.hpp"
#include "skedl/error.hpp"
#include "skedl/place.hpp"
#include "skedl/xchain.hpp"

namespace skedl::cells {
using namespace place;
using namespace place::plan;
using namespace place::x;

namespace {
// Device sizes from cdl/skedl_dr__latch_1.cdl (nm).
constexpr Coord kWn = 520;      // XNF*, XNL*, XND*
constexpr Coord kWkn = 420;     // XNK* (keeper nfet, gate Q, source FOOT)
constexpr Coord kWinvN = 420;   // XNI*
constexpr Coord kWpre = 520;    // XPP*
constexpr Coord kWkeep = 420;   // XPK*, XPK*2 (hvt, series)
constexpr Coord kWinvP = 520;   // XPI*
constexpr Coord kNone = XRegion::kNone;

constexpr Coord kClk = 240, kFoot = 455, kLock = 730, kD = 1275, kY = 1490, kKn = 1750, kFoot2 = 1965;
constexpr Coord kVg2 = 2520, kInv = 2735, kQ = 2950;
constexpr Coord kVp1 = 850, kPp = 1195, kK2 = 2110;
constexpr Coord kPadLock = 670, kPadD = 1150, kPadKeep = 1930, kPadInv = 2400;
constexpr Coord kL1 = 1040, kL2 = 1410;  // mcon bottoms of the crossing lines L1', L2' (header)
constexpr Coord kPinTop = 1955;         // D and CLK li up to the y = 1.87 um grid row
// Drive 2 (latch_2): the output inverter's second finger at kQ2 = kQ + 215 (l/2 75 + licon.11
// 55 + licon/2 85: kQ becomes the shared middle contact), its rail contact at kEnd2 = kQ2 + 215,
// diffusion end kEnd2 + 85 + licon.5a 40 = 3505, 175 from the half's edge at 16 sites
// (diff/tap.3 270 between abutted cells needs 135). Its poly joins the inverter pad poly in row A.
constexpr Coord kQ2 = kQ + 215, kEnd2 = kQ2 + 215;

// A met1 line of the xchain shape (mcon 170 + met1.4 30 above/below, met1.5 60 beyond the end
// mcons) at mcon bottom y0.
void wire(Half& h, Coord y0, Coord x0, Coord x1, const std::vector<Coord>& mcons) {
  if (x1 < x0) std::swap(x0, x1);
  h.rect("met1", x0 - 145, y0 - 30, x1 + 145, y0 + 200);
  for (Coord x : mcons) h.rect("mcon", x - 85, y0, x + 85, y0 + 170);
}

}  // namespace

void build_latch_layout(Library& lib, const std::string& name, int drive) {
  if (drive != 1 && drive != 2) throw GeometryError("latch layout: drive must be 1 or 2");
  const bool d2 = drive == 2;
  const Coord kW = (d2 ? 16 : 14) * kSite;
  Cell& c = lib.new_cell(name);
  const Coord axis = kW / 2;
  Half right(c, axis, +1), left(c, axis, -1);

  const XChain n_main{{{kClk, kWn}, {kLock, kWn}, {kD, kWn}, {kKn, kWkn}},
                      {{0, true}, {kFoot}, {kNone}, {kY}, {kFoot2}}, true};
  XChain n_inv{{{kInv, kWinvN}}, {{kVg2, true}, {kQ}}, false};
  XChain p_main{{{kPp, kWpre}, {kKn, kWkeep}, {kK2, kWkeep}, {kInv, kWinvP}},
                {{kVp1, true}, {kY}, {kNone}, {kVg2, true}, {kQ}}, false};
  if (d2) {  // second inverter finger: Q shared in the middle, rail at the outer end
    n_inv.gates.push_back({kQ2, kWinvN});
    n_inv.regions.push_back({kEnd2, true});
    p_main.gates.push_back({kQ2, kWinvP});
    p_main.regions.push_back({kEnd2, true});
  }
  const Coord n_top = kNBottom + kWn, n_kn_top = kNBottom + kWkn, n_inv_top = kNBottom + kWinvN;
  const Coord p_bot = kPTop - kWpre, p_keep_bot = kPTop - kWkeep;

  for (Half* h : {&right, &left}) {
    nmos_chain(*h, n_main);
    nmos_chain(*h, n_inv);
    pmos_chain(*h, p_main);
    // CLK: foot gate up to the row-B bar, PP gate down to it; the bar spans both halves.
    poly_v(*h, kClk, 150, n_top, pad_y0(kRowB));
    poly_v(*h, kPp, 150, pad_y1(kRowB), p_bot);
    h->rect("poly", 0, pad_y0(kRowB), kPp + 75, pad_y1(kRowB));
    // Lock gate: pad in row A over the gate (gate 655..805 inside the pad poly 535..805).
    pad(*h, kPadLock, kRowA);
    h->li(kPadLock - 85, pad_y0(kRowA), kPadLock + 85, kL2 + 170);  // reaches L1' and L2'
    // D gate: pad in row A left of the gate (li.3 to the Y vertical), pin li up to y 1.955.
    pad(*h, kPadD, kRowA);
    h->rect("poly", kPadD - 135, pad_y0(kRowA), kD + 75, pad_y1(kRowA));
    h->li(kPadD - 85, pad_y0(kRowA), kPadD + 85, kPinTop);
    // Keeper column: keeper nfet (nmos) through to the first keeper pfet, bar in row B to the
    // second; keeper pad on the bar.
    poly_v(*h, kKn, 150, n_kn_top, p_keep_bot);
    h->rect("poly", kKn - 75, pad_y0(kRowB), kK2 + 75, pad_y1(kRowB));
    poly_v(*h, kK2, 150, pad_y1(kRowB), p_keep_bot);
    pad(*h, kPadKeep, kRowB);
    // Inverter column, pad in row A left of it (poly jog), li reaching L1' and L2'.
    poly_v(*h, kInv, 150, n_inv_top, p_bot);
    pad(*h, kPadInv, kRowA);
    h->rect("poly", kPadInv - 135, pad_y0(kRowA), kInv + 75, pad_y1(kRowA));
    if (d2) {  // second finger: nmos to pmos, joined to the pad poly in row A (under the Q li)
      poly_v(*h, kQ2, 150, n_inv_top, p_bot);
      h->rect("poly", kInv, pad_y0(kRowA), kQ2 + 75, pad_y1(kRowA));
    }
    // Y to the inverter pad on li at row-A height (li.3 170 above the FOOT and VGND stubs).
    h->li(kY - 85, pad_y0(kRowA), kPadInv + 85, pad_y0(kRowA) + 170);
    // li verticals: Y (nmos Y contact -> pmos Y contact), Q (inverter drains).
    h->li(kY - 85, stub_y0(true), kY + 85, stub_y1(false));
    h->li(kQ - 85, stub_y0(true), kQ + 85, stub_y1(false));
    h->li(kQ - 85, 700, kQ + 125, 1900);  // Q pin over the grid column 2990 (145 from the edge)
    // met1: FOOT on Ln (both FOOT contacts), Q on L3 (keeper pad -> Q vertical).
    line(*h, kLn, kFoot, kFoot2, {kFoot, kFoot2});
    h->li(kPadKeep - 85, pad_y0(kRowB), kPadKeep + 85, line_mcon_y0(kLp) + 170 + 30);
    line(*h, kLp, kPadKeep, kQ, {kPadKeep, kQ});
  }
  // The Y crossing (right-half coordinates; see the header).
  wire(right, kL1, -kY, kPadLock, {-kY, kPadLock});   // Y_T -> lock pad of the f rail
  wire(right, kL2, -kPadLock, kY, {-kPadLock, kY});   // Y_F -> lock pad of the t rail
  // CLK licon on the axis inside the bar (licon.8), li pad over both grid columns +-230.
  right.rect("licon1", -85, 1560, 85, 1730);
  right.li(-315, 1560, 315, kPinTop);

  c.add_label({"Y_T", layer("li1"), left.abs(kY - 85, 1480, kY + 85, 1650)});
  c.add_label({"Y_F", layer("li1"), right.abs(kY - 85, 1480, kY + 85, 1650)});

  draw_frame(c, kW, {{kKn - 75, kK2 + 75}});

  auto pin = [&](const std::string& n, const Rect& r, PinDir d, PinUse u = PinUse::Signal) {
    c.add_pin({n, layer("li1"), r, d, u, false});
  };
  for (auto [h, s] : {std::pair{&left, std::string("_T")}, {&right, std::string("_F")}}) {
    pin("D" + s, h->abs(kPadD - 85, pad_y0(kRowA) + 5, kPadD + 85, kPinTop), PinDir::Input);
    pin("Q" + s, h->abs(kQ - 85, 700, kQ + 125, 1900), PinDir::Output);
  }
  pin("CLK", right.abs(-315, 1565, 315, kPinTop), PinDir::Input, PinUse::Clock);
  add_supply_pins(c, kW);
}

namespace {
const Register reg({"skedl_dr__latch_1",
                    [](Library& lib, const Faults&) { build_latch_layout(lib, "skedl_dr__latch_1", 1); }, {}});
}  // namespace
}  // namespace skedl::cells
