// skedl_dr__mux2_2: dual-rail precharged MUX2, drive 2. Schematic: cdl/skedl_dr__mux2_2.cdl.
// The mux2_1 layout (cells/skedl_dr__mux2_1.cpp) with drive = 2: per half the output inverter
// is two fingers (XNIT/XNITB, XPIT/XPITB) sharing the X contact (4910 from the axis), the second
// gate at 5125, its rail contact at 5340 (VGND / VPWR stub):
//   nmos   ... VGND 4480 | inv (D) 4695 | X 4910 | invB (D) 5125 | VGND 5340
//   pmos   ... VPWR 4400 | inv (D) 4695 | X 4910 | invB (D) 5125 | VPWR 5340
// the second gate's poly joins the first's pad poly in row A (under the X li1); 25 sites.
// Everything else is the _1 geometry about an axis one site further out (axis still on a grid
// column, 25 sites), so pin positions relative to the axis and the routing grid are unchanged.
// Router access (half coords, y in um; landing = mcon + met1 0.29 x 0.23, met1.2 0.14):
//   A0 (460, 1.87), S_F (1380, 1.87), S_T (1840, 1.87), A1 (2760, 1.87), CLK (0, 1.53): as
//   mux2_1 (the met1 near them is unchanged).
//   X at (5060, 1.19) (not 0.85 as in _1: there the pin li1 would come within li.3 of the
//   second finger's VGND stub at x 5255, top 0.61): pin li1 4825..5145 x 1.02..1.36; landing
//   met1 4915..5205 x 1.075..1.305; nearest met1: L2 (1.12..1.35) ends at 4675 (0.24 away),
//   L3 bottom 1.58 (0.275 above), L1/Ln end at 2165.
// Measured (h_drive2b): 25 sites; DRC 0 (row, row_MX, self_MY), abut 0, LVS "match uniquely";
// extracted X 0.00 %, D 0.00 %, S 0.48 %; after extraction 65/65 vectors at tt/ss/ff, NED 3.41 %
// at tt, ff glitch spec met (0.8 V, 1 ns).
#include "mux2.hpp"

namespace skedl::cells {
namespace {
const Register reg({"skedl_dr__mux2_2",
                    [](Library& lib, const Faults&) { build_mux2_layout(lib, "skedl_dr__mux2_2", 2); }, {}});
}  // namespace
}  // namespace skedl::cells
