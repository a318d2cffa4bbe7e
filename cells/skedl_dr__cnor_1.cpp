// skedl_dr__cnor_1: completion NOR of one dual-rail pair, drive 1 (static): Y = !(A_T | A_F).
// Schematic: cdl/skedl_dr__cnor_1.cdl. Static cell: one plain row (Half with sign +1 and the
// axis at x = 0, so half coordinates are cell coordinates), no mirror.
//
//   column            c2      c3      c4      c5
//   nmos            Y |  A_F | VGND |  A_T | Y
//   pmos   VPWR |  A_T | P1 |  A_F |  Y  |  A_T | P2 |  A_F | VPWR
// The pmos row is the two swapped series stacks sharing their Y diffusion (PT1-PF1, PT2-PF2
// mirrored about c3/c4's shared region), so A_T and A_F each drive one inner and one outer pfet
// and one nfet. A_T pads (c2, c4) joined by a li1 bar in pad row A, A_F pads (c3, c5) in row B.
// Y: the two nmos ends on met1 track Tn, a met1 strap up to the pmos Y contact on Tp.
#include "cells.hpp"
#include "skedl/place.hpp"
#include "skedl/strip.hpp"

namespace skedl::cells {
using namespace place;
using namespace place::plan;

namespace {
// Device sizes from cdl/skedl_dr__cnor_1.cdl (nm).
constexpr Coord kWNT = 420, kWNF = 420;
constexpr Coord kWPT1 = 520, kWPF1 = 520, kWPF2 = 520, kWPT2 = 520;

void build(Library& lib, const Faults&) {
  Cell& c = lib.new_cell("skedl_dr__cnor_1");
  const Coord W = 6 * kSite;
  Half h(c, 0, +1);
  // nmos ends: 960 = c3 edge 1125 - licon.11 55 - 85 (-25); 2070 puts the Y pin stub on the
  // li1 grid x = 2.07 um (poly.7: 2070 + 125 - 1755 >= 250). pmos ends 480 / 2400 likewise.
  const Strip n{{{3, kWNF}, {4, kWNT}}, {960, 1440, 2070}, {}};
  const Strip p{{{2, kWPT1}, {3, kWPF1}, {4, kWPT2}, {5, kWPF2}}, {480, kNoContact, 1440, kNoContact, 2400}, {}};
  strip(h, n, true, {1});
  strip(h, p, false, {0, 4});
  h.columns(gates_row(n.gates), gates_row(p.gates),
            {{2, kRowA, kRowA, true}, {3, kRowB}, {4, kRowA}, {5, kRowB, kRowB, true}});
  h.li(635, 870, 1765, 1200);   // A_T: c2 - c4 pads, row A
  h.li(1115, 1480, 2245, 1810); // A_F: c3 - c5 pads, row B
  // Y pin: the nmos end stub at x = 2.07 um rises to 1.31 um (li.3 below the row-B bar), so the
  // grid point (2.07, 1.19) is on it with no met1 within met1.2 (Tn is 0.435 um below, the strap
  // 0.34 um left).
  h.li(1985, 280, 2155, 1310);
  // Y: nmos ends on Tn, strap to the pmos Y stub on Tp (met1.5 60 across, met1.4 30 along).
  h.mcon(960, kTn);
  h.mcon(2070, kTn);
  h.met1(960, 2070, kTn);
  h.mcon(1440, kTp);
  h.rect("met1", 1295, Half::track_mcon_y0(kTn) - 30, 1585, Half::track_mcon_y0(kTp) + 170 + 30);

  draw_frame(c, W, {});
  c.add_pin({"A_T", layer("li1"), h.pad_li(2, kRowA), PinDir::Input, PinUse::Signal, false});
  c.add_pin({"A_F", layer("li1"), h.pad_li(3, kRowB), PinDir::Input, PinUse::Signal, false});
  c.add_pin({"Y", layer("li1"), {1985, 280, 2155, 1310}, PinDir::Output, PinUse::Signal, false});
  add_supply_pins(c, W);
}

const Register reg({"skedl_dr__cnor_1", build, {}});
}  // namespace
}  // namespace skedl::cells
