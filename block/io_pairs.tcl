# Ports of a pair side by side, t before f, on the top and bottom edges (issue 9: both rails
# route alike up to the edge). On a horizontal edge a cell whose t/f pin pair is centred over
# the port pair reaches both ports with mirror-image wires (block/pair_place.tcl centres it);
# on a vertical edge the rail to the far output pin would be longer by the pins' offset in the
# cell (maj3: 13 um). Sourced by ORFS's floorplan step (IO_CONSTRAINTS).
set block [ord::get_db_block]
set names {}
foreach bt [$block getBTerms] {
  if { [regexp {^(.*)_t(\[\d+\])?$} [$bt getName] -> base idx] } {
    set f "${base}_f${idx}"
    if { [$block findBTerm $f] != "NULL" } { lappend names [list [$bt getName] $f] }
  }
}
set half [expr {([llength $names] + 1) / 2}]
set top [concat {*}[lrange $names 0 [expr {$half - 1}]]]
set bottom [concat {*}[lrange $names $half end]]
if { $top ne {} } { set_io_pin_constraint -region top:* -pin_names $top }
if { $bottom ne {} } { set_io_pin_constraint -region bottom:* -pin_names $bottom }
foreach pair $names { set_io_pin_constraint -group -order -pin_names $pair }
