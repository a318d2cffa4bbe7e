// skedl_dr__or2_2: dual-rail precharged OR2 (NOR2 with the output rails swapped), drive 2.
// Schematic: cdl/skedl_dr__or2_2.cdl. The and2_2 layout with every rail renamed t <-> f (as
// or2_1 is and2_1's): two output-inverter fingers per rail, 16 sites; pins and router access
// as and2_2.
#include "and2.hpp"

namespace skedl::cells {
namespace {
const Register reg({"skedl_dr__or2_2",
                    [](Library& lib, const Faults& f) { build_and2_layout(lib, "skedl_dr__or2_2", f, true, 2); },
                    {}});
}  // namespace
}  // namespace skedl::cells
