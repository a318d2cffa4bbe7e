// skedl_dr__or2_1: dual-rail precharged OR2 (NOR2 with the output rails swapped).
// Schematic: cdl/skedl_dr__or2_1.cdl. By De Morgan the OR2 is the AND2 with every rail
// renamed t <-> f: the t rail gets the parallel pull-down (A_T || B_T, a CLK foot each), the
// f rail the series stack (A_F, B_F) with the dummy nfet. Same transistors, same wires.
#include "and2.hpp"

namespace skedl::cells {
namespace {
const Register reg({"skedl_dr__or2_1",
                    [](Library& lib, const Faults& f) { build_and2_layout(lib, "skedl_dr__or2_1", f, true); },
                    {}});
}  // namespace
}  // namespace skedl::cells
