// skedl_dr__xor2_2: dual-rail precharged XOR2 / XNOR2, drive 2. Schematic: cdl/skedl_dr__xor2_2.cdl.
// The xor2_1 layout (cells/skedl_dr__xor2_1.cpp) with drive = 2: per half the output inverter is
// two fingers (XNIT/XNITB, XPIT/XPITB) sharing the X contact (3350 from the axis), the second
// gate at 3565, its rail contact at 3780 (VGND / VPWR stub):
//   nmos   ... VGND 2920 | inv (D) 3135 | X 3350 | invB (D) 3565 | VGND 3780
//   pmos   ... VPWR 2840 | inv (D) 3135 | X 3350 | invB (D) 3565 | VPWR 3780
// the second gate's poly joins the first's in pad row A (under the X li1); 18 sites.
// Everything else is the _1 geometry about an axis one site further out (axis still on a site
// boundary, 18 sites), so pin positions relative to the axis and the routing grid are unchanged.
// Router access (half coords, y in um; landing = mcon + met1 0.29 x 0.23, met1.2 0.14), as xor2_1:
//   A_T/A_F (690, 1.36), CLK (230, 1.36), B_F (1380, 1.36), B_T (2310, 1.70) (between L2 and U2),
//   X_T/X_F (3450, 1.19): pin li1 3365..3535 x 1.03..pad row A top, past L2's end (3010 + 145);
//   the second finger adds no met1, and its rail stubs stay in the diffusion rows.
//   (B_F and B_T keep xor2_1's half-grid column/half-track landings; A, CLK, B at y 1.36/1.70
//   are met1 half-tracks as planned in xor2_1.)
// Measured (h_drive2c, extraction): 18 sites; DRC 0 (row, row_MX, self_MY), abut 0, LVS
// "match uniquely"; t/f wiring capacitance X 0.05 %, D 0.42 %; 17/17 vectors at tt/ss/ff, NED
// 2.37 % tt, 2.30 % ss, 2.34 % ff; ff glitch spec met (0.8 V, 1 ns).
#include "xor2.hpp"

namespace skedl::cells {
namespace {
const Register reg({"skedl_dr__xor2_2",
                    [](Library& lib, const Faults&) { build_xor2_layout(lib, "skedl_dr__xor2_2", 2); }, {}});
}  // namespace
}  // namespace skedl::cells
