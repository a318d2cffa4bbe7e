# cells/pending: layouts drawn but not in the library yet

CMake builds only cells/*.cpp; a description here is kept for the next session and is not
registered, each with a named reason. None is pending now (2026-12-16). The last ones left:

- skedl_dr__a21o_1 / skedl_dr__o21a_1: after the shared precharged foot (NED 15.5 -> 6.5 / 5.7 %
  after extraction) and router access on every pin (keeper wire on U2); landings and clearances
  in cells/skedl_dr__a21o_1.cpp.
- Full adder: two cells, skedl_dr__xor3_1 (SUM) + skedl_dr__maj3_1 (COUT). A one-cell fa
  (about 60 sites) cannot pass Magic's latch-up rules LU.2/LU.3 in the mirrored-pair context
  (cells wider than ~32 sites; our cells contain no taps), so its CDLs were removed. The xor3
  header records its floorplan.
