// skedl_dr__s2dr_1: single-rail to dual-rail converter with preset, drive 1.
// Schematic: cdl/skedl_dr__s2dr_1.cdl. Right half = f rail, left half = its mirror, t rail.
// x below is in half coordinates (nm from the axis, outward positive).
//
// Centre (one strip across the axis, not mirrored in net names but in shape):
//   nmos   AP | INV2 (AN) | VGND | DM (AP) | VGND | INV1 (A) | AN        gates at -430, 0, +430
//   pmos   AP | INV2      | VPWR | DM      | VPWR | INV1     | AN
// The dummy pair sits on the axis, so INV2 (gate AN, left) and the dummy (gate AP, centre) load
// AN and AP alike, and the drains AP (-770) and AN (+770) are mirror images.
// Each half, after a diffusion break (difftap.3 = 270):
//   nmos   D | NA (AN / AP)  | FOOT | NF (CLK) | VGND | NI (D) | X       gates at 1680, 2420, 2895
//   pmos VPWR | PK2 (X) | KS | PK1 (X) | D | PP (CLK) | VPWR | PI (D) | X   (PK* hvt stack)
//        at 1290, 1505, -, 1865, 2080, 2420, 2650, 2895, 3365
// Wires per half (identical on both): NA's gate by a li1 bar in pad row A from the AN (f) / AP
// (t) stripe; D from the nmos contact on met1 Tn to a li1 stripe at 2070 (nmos FOOT region, no
// contact there) that is the pmos D contact, met1 TB to the inverter pad; X by a full-height
// li1 stripe at the outer end and met1 Tp to the keeper stack's shared pad (row B). Shared: CLK on met1 TA across the
// axis (landing on the CLK pads raised to TA), AN to INV2 on met1 TB, AP to DM by li1 row A.
#include "s2dr.hpp"
#include "skedl/error.hpp"
#include "skedl/place.hpp"
#include "skedl/strip.hpp"

namespace skedl::cells {
using namespace place;
using namespace place::plan;

namespace {
// Device sizes from cdl/skedl_dr__s2dr_1.cdl (nm).
constexpr Coord kWNI1 = 420, kWPI1 = 520, kWNI2 = 420, kWPI2 = 520;  // input buffer
constexpr Coord kWNDM = 420, kWPDM = 520;                            // dummy pair (gate AP)
constexpr Coord kWNF = 520, kWNA = 520, kWNI = 420;                  // per rail, nmos
constexpr Coord kWPP = 520, kWPI = 520;                              // per rail, pmos
constexpr Coord kWPK = 420, kLPK = 150;                              // keeper stack, pfet_01v8_hvt x 2

// Centre strip: DM on the axis; VGND/VPWR contacts at 215 = 75 + licon.11 55 + 85; INV gates
// at 430 = 215 + 85 + licon.11 55 + 75; AN/AP contacts at 770 keep their li1 stripes li.3
// (170) from the INV pads (430 + 85). Half strips start at 1290 = 770 + 125 (diff end) +
// difftap.3 270 + 125; NA (nmos) at 1680. Keeper stack (issue 5, reports/keeper.md: two
// pfet_01v8_hvt W 0.42 L 0.15 in series, as in and2_1): fingers at 1505 = 1290 + 85 +
// licon.11 55 + 75 and 1865 = 1505 + 360 (150 + poly.2 210), inner node uncontacted, one
// shared poly pad in row B at 1685; pmos D contact at 2080 = 1865 + 75 + 55 + 85; CLK at
// 2420 = 2080 + 85 + li.3 170 + 85 (the D stripe passes the CLK pad); inverter at 2895 =
// 2420 + 475, so the 0.52 um CLK foot's diffusion keeps 250 (poly.7) past its gate before
// stepping down (poly.4, 75) to the 0.42 um inverter; VGND/VPWR at 2650 between them; X at
// 3365 (>= 2895 + 85 + li.3 170 + 85, the X stripe passes the inverter pad; 3365 puts the X
// pins on the li1 grid).
constexpr Coord kInv = 430, kSideC = 215, kMidOut = 770;
constexpr Coord kStart = 1290, kColR = 1680, kPD = 2080, kColQ = 2420, kRailC = 2650, kColP = 2895, kX = 3365;
constexpr Coord kClkPin = 2990;  // CLK pin column (li1 grid)
constexpr Coord kK0 = 1505, kK1 = 1865, kKPad = (kK0 + kK1) / 2;  // keeper fingers, shared pad

// Drive 2 (s2dr_2): the output inverter's second finger at kColP2 = kX + 215 (licon.11 55 +
// 85 + 75: kX becomes the shared middle contact), its rail contact at kEnd2 = kColP2 + 215,
// diffusion end kEnd2 + 85 + licon.5a 40 = 3920, 220 from the half's edge at 9 sites
// (diff/tap.3 270 between abutted cells needs 135).
constexpr Coord kColP2 = kX + 215, kEnd2 = kColP2 + 215;
}  // namespace

void build_s2dr_layout(Library& lib, const std::string& name, int drive) {
  if (drive != 1 && drive != 2) throw GeometryError("s2dr layout: drive must be 1 or 2");
  const bool d2 = drive == 2;
  Cell& c = lib.new_cell(name);
  const Coord W = (d2 ? 18 : 16) * kSite, axis = W / 2;
  Half right(c, axis, +1), left(c, axis, -1);

  // Centre strip, drawn once (right half coordinates, negative = t side).
  const Gate nI2{0, kWNI2}, nDM{0, kWNDM}, nI1{0, kWNI1}, pI2{0, kWPI2}, pDM{0, kWPDM}, pI1{0, kWPI1};
  const std::vector<Coord> cx = {-kMidOut, -kSideC, kSideC, kMidOut}, gx = {-kInv, 0, kInv};
  strip(right, {{nI2, nDM, nI1}, cx, gx}, true, {1, 2});
  strip(right, {{pI2, pDM, pI1}, cx, gx}, false, {1, 2});
  pad_column(right, -kInv, &nI2, &pI2, kRowB);
  pad_column(right, 0, &nDM, &pDM, kRowA);
  pad_column(right, kInv, &nI1, &pI1, kRowB);
  right.li(-kMidOut - 85, 280, -kMidOut + 85, 2440);  // AP stripe
  right.li(kMidOut - 85, 280, kMidOut + 85, 2440);    // AN stripe
  right.li(-kMidOut - 85, 870, 85, 1200);             // AP to the DM pad, row A
  right.mcon(-kInv, kTB);                             // AN to INV2's pad, met1 TB
  right.mcon(kMidOut, kTB);
  right.met1(-kInv, kMidOut, kTB);
  right.li(145, 1480, kInv + 85, 1810);               // INV1 pad out to the li1 grid
  // Pin A: INV1's pad li1 (row B, under met1 TB) extended down to 0.78 um, so the router lands
  // an mcon and met1 between the VGND rail and track TA (met1.2 to both; no Tn in the centre).
  right.li(kInv - 85, 780, kInv + 85, 1480);
  right.met1(-kColQ, kColQ, kTA);                     // CLK across the axis

  const Gate nA{0, kWNA}, nF{0, kWNF}, nI{0, kWNI}, pK{0, kWPK, kLPK, true}, pP{0, kWPP}, pI{0, kWPI};
  for (Half* h : {&right, &left}) {
    if (!d2) {
      strip(*h, {{nA, nF, nI}, {kStart, kNoContact, kRailC, kX}, {kColR, kColQ, kColP}}, true, {2});
      strip(*h, {{pK, pK, pP, pI}, {kStart, kNoContact, kPD, kRailC, kX}, {kK0, kK1, kColQ, kColP}},
            false, {0, 3});
    } else {  // second inverter finger: X shared in the middle, rails at the outer end
      strip(*h, {{nA, nF, nI, nI}, {kStart, kNoContact, kRailC, kX, kEnd2}, {kColR, kColQ, kColP, kColP2}},
            true, {2, 4});
      strip(*h, {{pK, pK, pP, pI, pI}, {kStart, kNoContact, kPD, kRailC, kX, kEnd2},
                 {kK0, kK1, kColQ, kColP, kColP2}},
            false, {0, 3, 5});
      // Its poly: nmos to pmos, joined to the inverter pad's poly in pad row B (under the X li1).
      const Rect pb = pad_li_at(kColP, kRowB);
      h->rect("poly", kColP2 - 75, kNBottom + kWNI, kColP2 + 75, kPTop - kWPI);
      h->rect("poly", kColP, pb.y0, kColP2 + 75, pb.y1);
    }
    pad_column(*h, kColR, &nA, nullptr, kRowA);
    // Keeper stack: one poly pad in row B under both fingers (licon.8 around its licon), the
    // fingers rise from it to the pmos row (poly.2 between them).
    const Rect kp = pad_li_at(kKPad, kRowB);
    h->rect("poly", kK0 - kLPK / 2, kp.y0, kK1 + kLPK / 2, kp.y1);
    h->rect("poly", kK0 - kLPK / 2, kp.y1, kK0 + kLPK / 2, kPTop - kWPK);
    h->rect("poly", kK1 - kLPK / 2, kp.y1, kK1 + kLPK / 2, kPTop - kWPK);
    h->rect("licon1", kKPad - 85, kp.y0 + 80, kKPad + 85, kp.y1 - 80);
    pad_column(*h, kColQ, &nF, &pP, kRowA);
    pad_column(*h, kColP, &nI, &pI, kRowB);
    // NA gate from the AN (f) / AP (t) stripe: li1 bar in pad row A.
    h->li(kMidOut - 85, 870, kColR + 85, 1200);
    // D: nmos contact on Tn to the stripe at kPD (pmos contact), TB to the inverter pad.
    h->mcon(kStart, kTn);
    h->mcon(kPD, kTn);
    h->met1(kStart, kPD, kTn);
    h->li(kPD - 85, 330, kPD + 85, 2440);
    h->mcon(kPD, kTB);
    h->mcon(kColP, kTB);
    h->met1(kPD, kColP, kTB);
    // CLK: pad raised to track TA (li1 over the mcon), li1 in row A out to the pin point.
    h->li(kColQ - 85, 870, kColQ + 85, 1390);
    // Row-A bar out past the inverter gate to the li1 grid column x = axis +- 2.99 um, where a
    // drop from 0.765 to 1.275 um holds the grid points y = 0.85 and 1.19 um: no met1 there
    // (TA ends at 2.565, TB is 0.2 um above, Tn ends at 2.225), li.3 to the VGND stub (2.735)
    // and the X stripe (3.28) and to the inverter pad (row B, 1.48).
    h->li(kColQ - 85, 870, kClkPin + 85, 1200);
    h->li(kClkPin - 85, 765, kClkPin + 85, 1275);
    h->mcon(kColQ, kTA);
    // X: full-height stripe, keeper pad up to Tp, met1 Tp.
    h->li(kX - 85, 280, kX + 85, 2440);
    h->li(kKPad - 85, 1480, kKPad + 85, 2340);
    h->mcon(kKPad, kTp);
    h->mcon(kX, kTp);
    h->met1(kKPad, kX, kTp);
  }
  c.add_label({"D_T", layer("li1"), left.abs(kPD - 85, 1000, kPD + 85, 1170)});
  c.add_label({"D_F", layer("li1"), right.abs(kPD - 85, 1000, kPD + 85, 1170)});

  draw_frame(c, W, {{kK0 - kLPK / 2, kK1 + kLPK / 2}});
  auto pin = [&](const std::string& n, const Rect& r, PinDir d, PinUse u = PinUse::Signal) {
    c.add_pin({n, layer("li1"), r, d, u, false});
  };
  pin("A", right.abs(kInv - 85, 780, kInv + 85, 1810), PinDir::Input);
  pin("CLK", right.abs(kClkPin - 85, 765, kClkPin + 85, 1275), PinDir::Input, PinUse::Clock);
  pin("X_T", left.abs(kX - 85, 280, kX + 85, 2440), PinDir::Output);
  pin("X_F", right.abs(kX - 85, 280, kX + 85, 2440), PinDir::Output);
  add_supply_pins(c, W);
}

namespace {
const Register reg({"skedl_dr__s2dr_1",
                    [](Library& lib, const Faults&) { build_s2dr_layout(lib, "skedl_dr__s2dr_1", 1); }, {}});
}  // namespace
}  // namespace skedl::cells
