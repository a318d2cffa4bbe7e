// skedl_dr__maj3_2: dual-rail precharged MAJ3, drive 2. Schematic: cdl/skedl_dr__maj3_2.cdl
// (the maj3_1 circuit with merged precharged feet FOOT_T/FOOT_F, plus XNITB/XPITB, XNIFB/XPIFB).
// The maj3_1 layout (cells/skedl_dr__maj3_1.cpp) with drive = 2: per half the output inverter is
// two fingers sharing the X contact (6530 from the axis), the second gate at 6745, its rail
// contact at 6960 (VGND / VPWR stub), diffusion end 7085:
//   nmos   ... VGND 6020 | inv (D) 6315 | X 6530 | invB (D) 6745 | VGND 6960
//   pmos   ... VPWR 6020 | inv (D) 6315 | X 6530 | invB (D) 6745 | VPWR 6960
// the second gate's poly joins the first's in pad row A (under the X li1). 32 sites (the cap
// for the mirrored-pair latch-up context, LU.2/LU.3): the half grows by half a site (7130 ->
// 7360), enough for the finger (diffusion 275 from the edge, diff/tap.3 needs 135), but the
// axis now sits on a site boundary, so the routing grid is at 230 + 460 k nm in half coords
// (maj3_1: 460 k). Devices and internal wiring are the _1 geometry; only the pin extensions
// are re-planned (li1 only, drawn in both halves so the mirror stays exact).
// Router access (half coords, y in um; landing = mcon 0.17 + met1 0.29 x 0.23, met1.2 0.14
// from every internal met1: Ln FOOT 115..3805 x 0.38..0.61, L1 B 1915..4045 x 0.75..0.98,
// L2 C 1235..2885 / A 3275..4725 x 1.12..1.35, L3 D 2255..5295 x 1.58..1.81, Lp 5480..6675 x
// 2.11..2.34, rails below 0.24 / above 2.48):
//   CLK (690, 1.53): li 605..1005 x 1.445..1.615 from the CLK pad; mcon inside the li; L2 (C)
//     starts at 1235 (landing ends 835: 400), Ln top 0.61; li.3 260 to the FOOT vertical (345).
//   C (1150, 2.21): C pad li up to 2.295, bar 1065..1465 x 2.125..2.295; mcon inside; no met1
//     above 1.81 left of L3 (2255) and Lp (5480); li.3 170 to the CT2 pmos stub (1635).
//   B (3450, 2.21): bar 3365..3595 x 2.125..2.295 off the B li (3595..3985); mcon inside;
//     L3 top 1.81 <= 2.21 - 0.115 - 0.14 (1.955), rail 2.48 - 2.325 = 0.155;
//     li.3 200 to the CT3 jog (3165). (3910, 2.21) also clears met1, li covers its centre.
//   A (4830, 0.85): A pad li bottom bar extended to 4870 (x 0.765..0.935); the li covers the
//     grid point, the mcon would overhang 45 nm (li.3 to the D stub at 5065 stops the li at
//     4895): the router's li1 patch or an off-centre via. Met1: L1 ends 4045, Ln 3805, L2 (A
//     itself) ends 4725 but is 1.12 high (keep-out top 1.105).
//   X (6670, 1.19): li 6615..6755 x 1.105..1.275 off the X vertical; mcon inside; Lp 2.11 up,
//     L3 ends 5295; li.3 to the second finger's rail stubs (6875) holds vertically (tops 0.61 /
//     bottoms 2.11).
// Measured (h_drive2c, extraction): 32 sites; DRC 0 (row, row_MX, self_MY), abut 0, LVS
// "match uniquely"; t/f wiring capacitance X, D, A, B, C 0.00 %; 65/65 vectors at tt/ss/ff,
// NED 4.83 % tt, 4.99 % ss, 4.56 % ff; ff glitch spec met (0.8 V, 1 ns).
#include "maj3.hpp"

namespace skedl::cells {
namespace {
const Register reg({"skedl_dr__maj3_2",
                    [](Library& lib, const Faults&) { build_maj3_layout(lib, "skedl_dr__maj3_2", 2); }, {}});
}  // namespace
}  // namespace skedl::cells
