// skedl_dr__latch_2: dual-rail precharged latch, drive 2. Schematic: cdl/skedl_dr__latch_2.cdl.
// The latch_1 layout (cells/skedl_dr__latch_1.cpp) with drive = 2: per half the output inverter
// is two fingers (XNIT/XNITB, XPIT/XPITB) sharing the Q contact (2950 from the axis), the second
// gate at 3165, its rail contact at 3380 (VGND / VPWR stub):
//   nmos   ... VGND 2520 | inv (Y) 2735 | Q 2950 | invB (Y) 3165 | VGND 3380
//   pmos   ... VPWR 2520 | inv (Y) 2735 | Q 2950 | invB (Y) 3165 | VPWR 3380
// the second gate's poly joins the inverter pad poly in row A (under the Q li1); 16 sites.
// Everything else, including the Y crossing, is the _1 geometry about an axis one site further
// out, so pin positions relative to the axis and the routing grid are unchanged.
// Router access (half coords; landing = mcon + met1 0.29 x 0.23 um, met1.2 0.14 um): as latch_1:
//   D_T/D_F at (+-1150, 1.87), CLK at (+-230, 1.87), Q_T/Q_F at (+-2990, 0.85) on the Q li
//   widened to 3075 (220 from the second finger's rail stub at 3295, li.3 170); the met1 near
//   each landing is the _1 met1 (L1'/L2' top 1.61, Lp from 1785 to 3095, Ln to 2110), and the
//   drive-2 finger adds none.
// Measured (h_drive2b): 16 sites; DRC 0 (row, row_MX, self_MY), abut 0, LVS "match uniquely";
// extracted Q 0.18 %, Y 0.24 %, D 0.68 %; after extraction 5/5 latch vectors at tt/ss/ff, NED
// 3.94 % at tt, ff glitch spec met (0.8 V, 1 ns).
#include "latch.hpp"

namespace skedl::cells {
namespace {
const Register reg({"skedl_dr__latch_2",
                    [](Library& lib, const Faults&) { build_latch_layout(lib, "skedl_dr__latch_2", 2); }, {}});
}  // namespace
}  // namespace skedl::cells
