// skedl_dr__s2dr_2: single-rail to dual-rail converter with preset, drive 2.
// Schematic: cdl/skedl_dr__s2dr_2.cdl. The s2dr_1 layout (cells/skedl_dr__s2dr_1.cpp) with
// drive = 2: per half the output inverter is two fingers (XNIT/XNITB, XPIT/XPITB):
//   nmos   ... VGND | NI (D) | X | NIB (D) | VGND
//   pmos   ... VPWR | PI (D) | X | PIB (D) | VPWR
// the X stripe is the shared middle contact, the second gate's poly joins the first's pad in
// row B; 18 sites. Centre strip, pull-downs, keeper, wires and pins are the _1 geometry about
// an axis one site further out, so pin positions relative to the axis and the routing grid are
// unchanged: router access as s2dr_1 (A: INV1's pad li1 down to 0.78 um between the VGND rail
// and TA; CLK: the li1 drop at 2.99 um from the axis holding grid points y = 0.85 / 1.19 um with
// no met1 within met1.2; X_T/X_F: full-height li1 stripes at 3.365 um from the axis, on a
// grid column, no met1 below Tp there).
#include "s2dr.hpp"

namespace skedl::cells {
namespace {
const Register reg({"skedl_dr__s2dr_2",
                    [](Library& lib, const Faults&) { build_s2dr_layout(lib, "skedl_dr__s2dr_2", 2); }, {}});
}  // namespace
}  // namespace skedl::cells
