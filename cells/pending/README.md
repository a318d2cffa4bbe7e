# cells/pending: layouts drawn but not in the library yet

CMake builds only cells/*.cpp; a description here is kept for the next session and is not
registered. Each one waits for a named reason:

- skedl_dr__or2_1.cpp: the AND2 layout with rails renamed; waits for the final keeper of the
  circuit family (issue 5 moved keepers to two series L 0.15 hvt devices; the AND2/OR2 layout
  still draws one L 0.5 keeper) and for its committed CDL.
- skedl_dr__a21o_1.cpp, skedl_dr__o21a_1.cpp (+ a21o.hpp): DRC/LVS clean against the previous
  CDL, balanced (X 0.19 %, D 0.02 %), but their supply charge per cycle after extraction has
  NED 15.5 % (schematic 11.3 %), above the 10 % spec of README.md; the keeper change applies too.
