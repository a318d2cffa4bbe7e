// skedl_dr__and2_1: dual-rail precharged AND2 (NAND2 with the output rails swapped).
// Schematic: cdl/skedl_dr__and2_1.cdl. Right half = f rail, left half = its mirror, t rail.
//
//   column          c1     c2     c3            c4     c5
//   nmos  (f)  VGND CLK F1 A_F D_F B_F F2        CLK VGND D_F X_F   parallel pull-down, 2 feet
//   nmos  (t)  VGND CLK FT B_T N1  A_T D_T       dmy VGND D_T X_T   series pull-down + dummy
//   pmos      VPWR CLK  D (wide)  keeper stack(X) VPWR D   X      precharge, hvt keeper, inv
// D_T and D_F each see two gate edges and one contacted diffusion of the same size; the
// dummy nfet (gate VGND) supplies D_T's second edge. Wires of D and X are identical per rail.
// The same layout with every rail renamed t <-> f is the OR2 (De Morgan), see or2_1.
#include "and2.hpp"
#include "skedl/place.hpp"

namespace skedl::cells {
using namespace place;
using namespace place::plan;

constexpr Coord kKeeper0 = 1020, kKeeper1 = 1380;  // keeper stack gate centres (half coords)

void build_and2_layout(Library& lib, const std::string& name, const Faults& f, bool dual) {
  Cell& c = lib.new_cell(name);
  // Pin and net names: the left half carries the t rail of the AND2 (the f rail of the OR2).
  auto n = [dual](std::string s) {
    if (dual && s.size() > 2 && s[s.size() - 2] == '_') s.back() = s.back() == 'T' ? 'F' : 'T';
    return s;
  };
  const Coord W = 12 * kSite, axis = W / 2;
  const Row nrow{{{1, 520}, {2, 520}, {3, 520}, {4, 520}, {5, 420}}, {}, 2500, {}};
  // pmos: precharge (c1), keeper = two pfet_01v8_hvt in series (issue 5: reports/keeper.md)
  // at x = 1020 and 1380 nm, 360 nm apart (poly.2 between the fingers), their inner node
  // uncontacted; output inverter (c5).
  const Row prow{{{1, 520}, {0, 420, 150, true, kKeeper0}, {0, 420, 150, true, kKeeper1}, {5, 520}},
                 {0, 720, kNoLicon, 1680}, 2500, {}};
  const std::vector<Column> cols = {{1, kRowA}, {2, kRowA}, {3, kRowA}, {4, kRowA}, {5, kRowB}};

  Row prow_t = prow;
  if (f.has("keeper_drain_open")) prow_t.open.push_back(1);  // fault: no licon on D_T's pmos diffusion
  Half right(c, axis, +1), left(c, axis, -1);
  for (Half* h : {&right, &left}) {
    h->nmos_row(nrow, {0, 4});
    h->pmos_row(h == &left ? prow_t : prow, {0, 3});
    h->columns(nrow, prow, cols);
    // Dynamic node D: nmos contact -> Tn -> vertical -> TB -> pmos stub and inverter pad c5.
    h->met1(960, 2050, kTn);
    h->rect("met1", 1965, 380, 2195, 1760);
    h->met1(720, 2160, kTB);
    h->li(635, 1480, 805, 2440);
    h->mcon(720, kTB);
    h->mcon(2160, kTB);
    // Keeper stack: one poly pad in row B under both fingers (licon.8 around the licon at
    // 1200), the fingers rise from it to the pmos row (poly.2 between them).
    const Coord k0 = kKeeper0 - 75, k1 = kKeeper1 + 75;
    h->rect("poly", k0, 1480, k1, 1810);
    h->rect("poly", k0, 1810, k0 + 150, 2485 - 420);
    h->rect("poly", k1 - 150, 1810, k1, 2485 - 420);
    h->rect("licon1", 1115, 1560, 1285, 1730);
    // Keeper gates from the output X: the pad's li1 up to Tp, Tp to the X stripe.
    h->li(1115, 1480, 1285, 2340);
    if (h == &left && f.has("keeper_off"))
      h->li(1115, 2340, 1285, 2720);  // fault: t keeper gate strapped to VPWR, never on
    else
      h->mcon(1200, kTp);
    h->met1(1200, 2500, kTp);
    h->mcon(2500, kTp);
    h->li(2415, 280, 2585, 2440);  // X: nmos drain to pmos drain
  }
  right.mcon(960, kTn);  // D_F sits in region 2 of the f row, D_T in region 3 of the t row
  left.mcon(1440, kTn);
  if (f.has("xt_metal")) left.rect("met1", 2450, 1000, 2590, 2200);  // fault: extra met1 on X_T only
  // CLK: poly and li1 bar joining both c1 pads on the axis; met1 TA to the f side's c4 foot.
  const Coord bar = f.has("poly_spacing") ? 380 : 375;  // fault: poly.2 short by 5 nm
  right.rect("poly", -bar, 870, bar, 1200);
  right.li(-325, 780, 325, 1200);   // CLK pin; down to 0.78 um (li.3 above the nmos stubs)
  right.li(-85, 1200, 85, 1390);    // up to track TA
  right.mcon(0, kTA);
  right.met1(0, 1680, kTA);
  right.li(1595, 1200, 1765, 1390);  // f side's c4 foot pad up to TA
  right.mcon(1680, kTA);
  left.met1(0, 1680, kTA);  // the same CLK wire over the t half (no foot there): D_T sees D_F's
  c.add_label({n("D_T"), layer("li1"), left.abs(2415 - 1780, 1480, 2585 - 1780, 1650)});
  c.add_label({n("D_F"), layer("li1"), right.abs(2415 - 1780, 1480, 2585 - 1780, 1650)});
  // t side's dummy gate (c4) to VGND through the region-4 stub.
  left.li(1595, 870, 2005, 1040);
  left.li(1835, 280, 2005, 1040);

  draw_frame(c, W, {{kKeeper0 - 75, kKeeper1 + 75}});

  auto pin = [&](const std::string& pname, const Rect& r, PinDir d, PinUse u = PinUse::Signal) {
    c.add_pin({n(pname), layer("li1"), r, d, u, false});
  };
  // Input pins: the row-A pad li1, extended down to 0.78 um so the router lands an mcon and
  // met1 between track Tn and track TA (met1.2 to both).
  auto padpin = [&](Half& h, int col) {
    Rect p = h.pad_li(col, kRowA);
    h.li(p.x0, 780, p.x1, p.y0);
    return h.abs(p.x0, 780, p.x1, p.y1);
  };
  const bool swap = f.has("swap_pins");  // fault: A_T and B_T labels exchanged
  pin(swap ? "B_T" : "A_T", padpin(left, 3), PinDir::Input);
  pin("A_F", padpin(right, 2), PinDir::Input);
  pin(swap ? "A_T" : "B_T", padpin(left, 2), PinDir::Input);
  pin("B_F", padpin(right, 3), PinDir::Input);
  pin("CLK", right.abs(-325, 780, 325, 1200), PinDir::Input, PinUse::Clock);
  pin("X_T", left.abs(2415, 870, 2585, 1810), PinDir::Output);
  pin("X_F", right.abs(2415, 870, 2585, 1810), PinDir::Output);
  c.add_pin({"VGND", layer("met1"), {0, -240, W, 240}, PinDir::InOut, PinUse::Ground, true});
  c.add_pin({"VNB", layer("pwell"), {145, -85, 315, 85}, PinDir::InOut, PinUse::Ground, false});
  c.add_pin({"VPB", layer("nwell"), {145, 2635, 315, 2805}, PinDir::InOut, PinUse::Power, false});
  c.add_pin({"VPWR", layer("met1"), {0, 2480, W, 2960}, PinDir::InOut, PinUse::Power, true});
}

namespace {
const Register reg({"skedl_dr__and2_1",
                    [](Library& lib, const Faults& f) { build_and2_layout(lib, "skedl_dr__and2_1", f, false); },
                    {"poly_spacing", "swap_pins", "xt_metal", "keeper_drain_open", "keeper_off"}});

}  // namespace
}  // namespace skedl::cells
