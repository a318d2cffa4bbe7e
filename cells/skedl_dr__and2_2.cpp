// skedl_dr__and2_2: dual-rail precharged AND2 (NAND2 with the output rails swapped), drive 2.
// Schematic: cdl/skedl_dr__and2_2.cdl. The and2_1 layout (cells/skedl_dr__and2_1.cpp) with
// drive = 2: each half's output inverter is two fingers (XNIT/XNITB, XPIT/XPITB) sharing the X
// contact, the second finger's source on the rail at the half's outer end; 16 sites.
//   nmos (f)  ... CLK VGND D_F X_F D_F VGND        (c5, c6 = the two inverter fingers)
//   pmos      ... VPWR D X D VPWR
// Everything else (pull-downs, keeper stack, wires, pins) is the _1 geometry about an axis one
// site further out, so every pin keeps its position relative to the axis and to the routing
// grid (the half grows by a whole site): router access as documented in and2_1 (input pads on
// grid columns 690 / 1610 from the half's inner edge, extended to 0.78 um, no met1 below TA;
// X on the li1 stripe at 2.945 um from the axis over a grid column, y 0.85 / 1.19 um clear of
// TA (CLK ends 0.345 um short in x) and TB (0.2 um above)).
#include "and2.hpp"

namespace skedl::cells {
namespace {
const Register reg({"skedl_dr__and2_2",
                    [](Library& lib, const Faults& f) { build_and2_layout(lib, "skedl_dr__and2_2", f, false, 2); },
                    {}});
}  // namespace
}  // namespace skedl::cells
