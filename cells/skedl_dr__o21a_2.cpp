// skedl_dr__o21a_2: dual-rail precharged OA21 (OAI21 with the output rails swapped), drive 2.
// Schematic: cdl/skedl_dr__o21a_2.cdl. By De Morgan the a21o_2 layout with every rail renamed
// t <-> f (dual = true, drive = 2): same transistors, same wires, same landings (see
// cells/skedl_dr__a21o_2.cpp).
#include "a21o.hpp"

namespace skedl::cells {
namespace {
const Register reg({"skedl_dr__o21a_2",
                    [](Library& lib, const Faults&) { build_a21o_layout(lib, "skedl_dr__o21a_2", true, {}, 2); },
                    {}});
}  // namespace
}  // namespace skedl::cells
