// skedl_dr__o21a_1: dual-rail precharged OA21 (OAI21 with the output rails swapped).
// Schematic: cdl/skedl_dr__o21a_1.cdl. By De Morgan the OA21 is the AO21 with every rail
// renamed t <-> f: the f rail gets the two branches (A1_F-A2_F series || B1_F), the t rail
// B1_T above A1_T || A2_T with the dummy nfet; every branch ends on the one shared FOOT.
// Same transistors, same wires. Measured with a21o_1 (see its header).
#include "a21o.hpp"

namespace skedl::cells {
namespace {
const Register reg({"skedl_dr__o21a_1",
                    [](Library& lib, const Faults&) { build_a21o_layout(lib, "skedl_dr__o21a_1", true); },
                    {}});
}  // namespace
}  // namespace skedl::cells
