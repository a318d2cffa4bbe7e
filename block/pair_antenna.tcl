# Antenna repair in pairs (issue 9), run by ORFS after global routing (POST_GLOBAL_ROUTE_TCL,
# with the flow's own repair skipped: SKIP_ANTENNA_REPAIR). A diode on one rail of a pair would
# load that rail alone: the flow's repair_antennas may add diodes to any net (the t/f nets are
# released from dont_touch for it), then every pair gets the same number of diodes on both
# rails, the partner's placed beside its twin, and the nets are kept again.


# Diodes on a net: its instance terminals on the diode master.
proc skedl_diodes { net master } {
  set out {}
  foreach it [$net getITerms] {
    if { [[[$it getInst] getMaster] getName] eq $master } { lappend out [$it getInst] }
  }
  return $out
}

# Give both rails of every pair the same number of diodes: the rail with fewer gets copies of
# the other's extra ones, each placed on its twin (detailed placement legalizes them after).
# Returns the number added.
proc skedl_balance_diodes { block diode_master } {
  set added 0
  set master [[ord::get_db] findMaster $diode_master]
  foreach net [$block getNets] {
    if { ![regexp {^(.*)_t(\[\d+\])?$} [$net getName] -> base idx] } { continue }
    set partner [$block findNet "${base}_f${idx}"]
    if { $partner == "NULL" } { continue }
    set dt [skedl_diodes $net $diode_master]
    set df [skedl_diodes $partner $diode_master]
    if { [llength $dt] < [llength $df] } {
      set few $net; set many $df; set n [expr {[llength $df] - [llength $dt]}]
    } else {
      set few $partner; set many $dt; set n [expr {[llength $dt] - [llength $df]}]
    }
    for { set i 0 } { $i < $n } { incr i } {
      set twin [lindex $many end-$i]
      set inst [odb::dbInst_create $block $master "ANTENNA_PAIR_[incr added]"]
      set loc [$twin getLocation]
      $inst setOrient [$twin getOrient]
      $inst setLocation [lindex $loc 0] [lindex $loc 1]
      $inst setPlacementStatus PLACED
      [$inst findITerm DIODE] connect $few
    }
  }
  return $added
}

proc skedl_pair_antenna { } {
  set block [ord::get_db_block]
  set diode_master sky130_fd_sc_hd__diode_2
  set pair_nets [get_nets {*_t *_f}]
  set internal {}
  foreach net $pair_nets {
    if { [llength [get_ports -quiet [get_full_name $net]]] == 0 } { lappend internal $net }
  }
  foreach net $internal { unset_dont_touch $net }

  puts "Repair antennas (pairs balanced)..."
  repair_antennas -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT)

  global_route -start_incremental
  set added [skedl_balance_diodes $block $diode_master]
  global_connect
  detailed_placement
  check_placement -verbose
  global_route -end_incremental
  utl::info FLW 903 "Antenna repair in pairs: $added partner diodes added"

  foreach net $internal { set_dont_touch $net }
  check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas.log
}

# tests/block sources this file with skedl_pair_antenna_procs_only set, for the procs alone.
if { ![info exists ::skedl_pair_antenna_procs_only] } { skedl_pair_antenna }
