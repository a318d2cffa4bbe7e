# cells/pending: layouts drawn but not in the library yet

CMake builds only cells/*.cpp; a description here is kept for the next session and is not
registered. Each one waits for a named reason:

- skedl_dr__a21o_1.cpp, skedl_dr__o21a_1.cpp (+ a21o.hpp): keeper redrawn as the 2-device
  stack; 18 sites; DRC 0 (row, mirrored), abut 0, LVS match, X 0.19 % / D 0.02 % balance, 65/65
  vectors, ff glitch spec met; but supply charge per cycle after extraction has NED 15.5 %
  (schematic 11.3 %), above the 10 % spec of README.md. Cause: the f rail's series-stack middle
  node N2 and its two feet are charged from D_F whenever B1_F and A1_F/A2_F are on while CLK is
  low (200 ps before evaluate, 100 ps after), and keep that charge into the next cycle. Needs a
  circuit change (issue 5), e.g. precharging N2 as the xor2/mux2 networks do.
- skedl_dr__maj3_1.cpp: 29 sites, exact mirror, CLK on one poly bar (no metal), every input
  pin router-accessible; DRC 0, abut 0, LVS match, X 0.00 % / D 0.00 % balance, 65/65 vectors,
  ff glitch spec met; NED 11.45 % after extraction (schematic 7.5 %) > 10 %. Cause: CLK-foot and
  stack nodes charged while CLK is low keep that charge into the next code (circuit issue 5;
  e.g. precharge or reset the feet every cycle).
