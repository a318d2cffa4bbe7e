// skedl_dr__a21o_2: dual-rail precharged AO21 (AOI21 with the output rails swapped), drive 2.
// Schematic: cdl/skedl_dr__a21o_2.cdl. The a21o_1 layout (cells/skedl_dr__a21o_1.cpp) with
// drive = 2: each half's output inverter is two fingers (XNIT/XNITB, XPIT/XPITB) sharing the X
// contact (kX 3800), the second finger's gate at 4015 and its source on the rail at 4230 (the
// half's outer end); 20 sites.
//   nmos  ... VGND 3370 | inv 3585 | X 3800 | inv 4015 | VGND 4230
//   pmos  ... VPWR 3370 | inv 3585 | X 3800 | inv 4015 | VPWR 4230
// Everything else (pull-downs, FOOT, keeper stack, wires) is the _1 geometry about an axis one
// site further out. 20 sites, like 18, put the axis on a half-grid column (cell x 4.60 um), so
// the grid columns stay at 230 + 460 k from the axis and every input landing keeps its _1
// position (half coords): g2 (920, 1.36), g3 (1150, 1.87), g4 (2070, 1.70), g5 (2530, 1.70),
// CLK (0, 1.53). X moves up to (3910, 1.19): li 3715..3995 at 1.02..1.36, as at 0.85 it would
// come within li.3 (170) of the second finger's VGND stub (4145..4315, top 0.61); 170 from the
// inverter pad li (right edge 3545, li.3); its met1 pad 3765..4055 x 1.075..1.305 keeps 160
// from L2's end (3605, met1.2 140) and 0.71 from U2 (y 2.015).
#include "a21o.hpp"

namespace skedl::cells {
namespace {
const Register reg({"skedl_dr__a21o_2",
                    [](Library& lib, const Faults& f) { build_a21o_layout(lib, "skedl_dr__a21o_2", false, f, 2); },
                    {}});
}  // namespace
}  // namespace skedl::cells
