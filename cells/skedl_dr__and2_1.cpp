// skedl_dr__and2_1: dual-rail precharged AND2 (NAND2 with the output rails swapped).
// Schematic: cdl/skedl_dr__and2_1.cdl. Right half = f rail, left half = its mirror, t rail.
//
//   column          c1     c2     c3            c4     c5         (14 sites; plan below)
//   nmos  (f)  VGND CLK F1 A_F D_F B_F F2        CLK VGND D_F X_F   parallel pull-down, 2 feet
//   nmos  (t)  VGND CLK FT B_T N1  A_T D_T       dmy VGND D_T X_T   series pull-down + dummy
//   pmos      VPWR CLK  D (wide)  keeper stack(X) VPWR D   X      precharge, hvt keeper, inv
// F1/FT are diffusion-only series nodes. D_T and D_F each see two gate edges and one
// contacted diffusion of the same size; the
// dummy nfet (gate VGND) supplies D_T's second edge. Wires of D and X are identical per rail.
// The same layout with every rail renamed t <-> f is the OR2 (De Morgan), see or2_1.
#include "and2.hpp"
#include "skedl/error.hpp"
#include "skedl/place.hpp"

namespace skedl::cells {
using namespace place;
using namespace place::plan;

// Horizontal plan of a half (nm from the axis). The input pins (row-A pads of c2 and c3) sit
// on li1 routing-grid columns (x = 230 + 460 k from the cell edge: 690 and 1610 in a half of
// 7 sites), and no met1 of the cell lies under or beside them: the dynamic node leaves its
// nmos contact on li1, rising between the pads (li.3 to both) to the pad-B track TB. D_F
// rises between c2 and c3 (region 2), D_T between c3 and c4 (region 3); the gates c2..c4 are
// equally spaced (kPitch) so both regions have the same diffusion, and the c2 pad sits left
// of its gate (poly jog inside the pad) to free the gap. No met1 runs over the nmos row.
constexpr Coord kC2 = 720, kPitch = 725, kC3 = kC2 + kPitch, kC4 = kC3 + kPitch;  // gate centres
constexpr Coord kC5 = 2730;                       // output inverter (poly.2 to the c4 pad)
constexpr Coord kPadC2 = 720, kPadC3 = 1610, kPadC4 = 2310, kPadC5 = 2520;  // pad licon centres
constexpr Coord kDF = 1230, kDT = 1950;           // D contacts and li1 rises (regions 2, 3)
constexpr Coord kVgnd4 = 2385, kXc = 2945;        // region-4 VGND contact, output contact
constexpr Coord kKeeper0 = 1395, kKeeper1 = 1755;  // keeper stack gate centres (half coords)
constexpr Coord kKeeperPad = 1570, kPD = 720, kPV = 2250;  // keeper pad; pmos D and VPWR contacts

// Drive 2: second inverter finger c6 at kC6 = kC5 + 430 (gate 150 + 2 x licon.11 55 + licon
// 170, so kXc is now the shared middle contact); its rail contact kEnd6 = kC6 + 215, diffusion
// end kEnd6 + 85 + licon.5a 40 = 3500, 180 from the half's edge at 8 sites (diff/tap.3 270
// between abutted cells needs 135). c6's poly joins c5's in pad row B (bar over the X li1).
constexpr Coord kC6 = kC5 + 430, kEnd6 = kC6 + 215;

void build_and2_layout(Library& lib, const std::string& name, const Faults& f, bool dual, int drive) {
  if (drive != 1 && drive != 2) throw GeometryError("and2 layout: drive must be 1 or 2");
  const bool d2 = drive == 2;
  Cell& c = lib.new_cell(name);
  // Pin and net names: the left half carries the t rail of the AND2 (the f rail of the OR2).
  auto n = [dual](std::string s) {
    if (dual && s.size() > 2 && s[s.size() - 2] == '_') s.back() = s.back() == 'T' ? 'F' : 'T';
    return s;
  };
  const Coord W = (d2 ? 16 : 14) * kSite, axis = W / 2;
  // nmos: region 1 (the CLK foot's inner node) is left uncontacted, as a series-stack node.
  Row nrow{{{1, 520}, {0, 520, 150, false, kC2}, {0, 520, 150, false, kC3}, {0, 520, 150, false, kC4},
            {0, 420, 150, false, kC5}},
           {0, kNoLicon, kDF, kDT, kVgnd4}, kXc, {}};
  // pmos: precharge (c1), keeper = two pfet_01v8_hvt in series (issue 5: reports/keeper.md)
  // 360 nm apart (poly.2 between the fingers), their inner node uncontacted; inverter (c5).
  Row prow{{{1, 520}, {0, 420, 150, true, kKeeper0}, {0, 420, 150, true, kKeeper1},
            {0, 520, 150, false, kC5}},
           {0, kPD, kNoLicon, kPV}, kXc, {}};
  std::vector<int> nrail{0, 4}, prail{0, 3};
  if (d2) {  // second inverter finger: X in the middle (shared), rails at the outer end
    nrow.gates.push_back({0, 420, 150, false, kC6});
    nrow.contact_x.push_back(kXc);
    nrow.end_contact_x = kEnd6;
    prow.gates.push_back({0, 520, 150, false, kC6});
    prow.contact_x.push_back(kXc);
    prow.end_contact_x = kEnd6;
    nrail.push_back(6);
    prail.push_back(5);
  }
  const std::vector<Column> cols = {{1, kRowA}};  // c1 (CLK) on the placer grid

  Row prow_t = prow;
  if (f.has("keeper_drain_open")) prow_t.open.push_back(1);  // fault: no licon on D_T's pmos diffusion
  Half right(c, axis, +1), left(c, axis, -1);
  // Pad rows (li1 of a pad, from the placer): A at 870..1200, B at 1480..1810.
  const Rect pa = right.pad_li(1, kRowA), pb = right.pad_li(1, kRowB);
  auto pad = [&](Half& h, Coord x, const Rect& p) {  // poly, licon and li1 of a pad at x
    h.rect("poly", x - 135, p.y0, x + 135, p.y1);
    h.rect("licon1", x - 85, p.y0 + 80, x + 85, p.y1 - 80);
    h.li(x - 85, p.y0, x + 85, p.y1);
  };
  for (Half* h : {&right, &left}) {
    h->nmos_row(nrow, nrail);
    h->pmos_row(h == &left ? prow_t : prow, prail);
    h->columns(nrow, prow, cols);
    // Input gates c2, c3 and the foot/dummy c4: poly from the nmos row into a row-A pad.
    for (auto [g, x] : {std::pair{kC2, kPadC2}, {kC3, kPadC3}, {kC4, kPadC4}}) {
      h->rect("poly", g - 75, 235 + 520, g + 75, pa.y0);
      h->rect("poly", std::min(g - 75, x - 135), pa.y0, std::max(g + 75, x + 135), pa.y1);
      pad(*h, x, pa);
    }
    // Inverter c5: one poly from nmos to pmos, its pad in row B left of the gate.
    h->rect("poly", kC5 - 75, 235 + 420, kC5 + 75, 2485 - 520);
    h->rect("poly", kPadC5 - 135, pb.y0, (d2 ? kC6 : kC5) + 75, pb.y1);
    if (d2) h->rect("poly", kC6 - 75, 235 + 420, kC6 + 75, 2485 - 520);  // c6: nmos to pmos
    h->rect("licon1", kPadC5 - 85, pb.y0 + 80, kPadC5 + 85, pb.y1 - 80);
    // Its li1 encloses the licon in x (li.5), not in y: li.3 above the c4 pad's rise to TA,
    // li.3 to the X stripe.
    h->li(kPadC5 - 165, pb.y0 + 80, kPadC5 + 165, pb.y1 - 80);
    // The c2 pad's li1 reaches out to li.3 from D_F's rise, as the c4 pad is to D_T's.
    h->li(kPadC2, 780, kDF - 85 - 170, pa.y1);
    // Dynamic node D: TB from the pmos stub over both rises to the inverter pad (same wire in
    // both halves; each half lands on its own rise).
    h->met1(kPD, kPadC5, kTB);
    h->li(kPD - 85, pb.y0, kPD + 85, 2440);
    h->mcon(kPD, kTB);
    h->mcon(kPadC5, kTB);
    // Keeper stack: one poly pad in row B under both fingers, the fingers rise from it to the
    // pmos row (poly.2 between them); its licon and li1 at kKeeperPad.
    const Coord k0 = kKeeper0 - 75, k1 = kKeeper1 + 75;
    h->rect("poly", k0, pb.y0, k1, pb.y1);
    h->rect("poly", k0, pb.y1, k0 + 150, 2485 - 420);
    h->rect("poly", k1 - 150, pb.y1, k1, 2485 - 420);
    h->rect("licon1", kKeeperPad - 85, pb.y0 + 80, kKeeperPad + 85, pb.y1 - 80);
    // Keeper gates from the output X: the pad's li1 up to Tp, Tp to the X stripe.
    h->li(kKeeperPad - 85, pb.y0, kKeeperPad + 85, 2340);
    if (h == &left && f.has("keeper_off"))
      h->li(kKeeperPad - 85, 2340, kKeeperPad + 85, 2720);  // fault: t keeper gate strapped to VPWR, never on
    else
      h->mcon(kKeeperPad, kTp);
    h->met1(kKeeperPad, kXc, kTp);
    h->mcon(kXc, kTp);
    h->li(kXc - 85, 280, kXc + 85, 2440);  // X: nmos drain to pmos drain
  }
  // D_F rises from region 2 of the f row, D_T from region 3 of the t row: same li1 shape.
  right.li(kDF - 85, 280, kDF + 85, 1730);
  right.mcon(kDF, kTB);
  left.li(kDT - 85, 280, kDT + 85, 1730);
  left.mcon(kDT, kTB);
  if (f.has("xt_metal")) left.rect("met1", kXc - 70, 1000, kXc + 70, 2200);  // fault: extra met1 on X_T only
  // CLK: poly and li1 bar joining both c1 pads on the axis; met1 TA to the f side's c4 foot.
  const Coord bar = f.has("poly_spacing") ? 380 : 375;  // fault: poly.2 short by 5 nm
  right.rect("poly", -bar, 870, bar, 1200);
  right.li(-325, 780, 325, 1200);   // CLK pin; down to 0.78 um (li.3 above the nmos stubs)
  right.li(-85, 1200, 85, 1390);    // up to track TA
  right.mcon(0, kTA);
  right.met1(0, kPadC4, kTA);
  right.li(kPadC4 - 85, pa.y1, kPadC4 + 85, 1390);  // f side's c4 foot up to TA
  right.mcon(kPadC4, kTA);
  left.met1(0, kPadC4, kTA);  // the same CLK wire over the t half (no foot there)
  c.add_label({n("D_T"), layer("li1"), left.abs(kPD - 85, 1480, kPD + 85, 1650)});
  c.add_label({n("D_F"), layer("li1"), right.abs(kPD - 85, 1480, kPD + 85, 1650)});
  // t side's dummy gate (c4) to VGND through the region-4 stub.
  left.li(kVgnd4 - 85, 280, kVgnd4 + 85, 1040);  // overlaps the c4 pad's li1
  right.li(kVgnd4 - 85, 280, kVgnd4 + 85, pa.y0 - 170);  // the f side's stub as far (li.3)

  draw_frame(c, W, {{kKeeper0 - 75, kKeeper1 + 75}});

  auto pin = [&](const std::string& pname, const Rect& r, PinDir d, PinUse u = PinUse::Signal) {
    c.add_pin({n(pname), layer("li1"), r, d, u, false});
  };
  // Input pins: the row-A pad li1, extended down to 0.78 um so that the grid point y = 0.85 um
  // is on the pin; no met1 of the cell below TA, so the router's mcon and met1 land there.
  auto padpin = [&](Half& h, Coord x) {
    h.li(x - 85, 780, x + 85, pa.y0);
    return h.abs(x - 85, 780, x + 85, pa.y1);
  };
  const bool swap = f.has("swap_pins");  // fault: A_T and B_T labels exchanged
  pin(swap ? "B_T" : "A_T", padpin(left, kPadC3), PinDir::Input);
  pin("A_F", padpin(right, kPadC2), PinDir::Input);
  pin(swap ? "A_T" : "B_T", padpin(left, kPadC2), PinDir::Input);
  pin("B_F", padpin(right, kPadC3), PinDir::Input);
  pin("CLK", right.abs(-325, 780, 325, 1200), PinDir::Input, PinUse::Clock);
  pin("X_T", left.abs(kXc - 85, 870, kXc + 85, 1810), PinDir::Output);
  pin("X_F", right.abs(kXc - 85, 870, kXc + 85, 1810), PinDir::Output);
  add_supply_pins(c, W);
}

namespace {
const Register reg({"skedl_dr__and2_1",
                    [](Library& lib, const Faults& f) { build_and2_layout(lib, "skedl_dr__and2_1", f, false); },
                    {"poly_spacing", "swap_pins", "xt_metal", "keeper_drain_open", "keeper_off"}});

}  // namespace
}  // namespace skedl::cells
