# Capacitance trimming of t/f pairs (issue 9), run by ORFS after detailed routing
# (POST_DETAIL_ROUTE_TCL), before the filler cells.
#
# Pair placement (pair_place.tcl) makes the two rails of a pair alike in length, but the router
# routes each rail on its own: detours, layers and neighbours still leave up to 3 fF between them.
# Here the routed pairs are extracted (OpenRCX, the platform's rules, as the final report does)
# and the lighter rail of every pair whose total capacitance (wire + pins) differs by more than
# half a trim unit gets trim loads: kit diodes (sky130_fd_sc_hd__diode_2, a reverse-biased
# junction, 0.88 fF) in free sites next to a pin of the rail, named SKEDL_TRIM_<n> (antenna
# diodes keep their own names and stay paired, pair_antenna.tcl). Where the heavier rail already
# carries trims from an earlier round, those are removed first. Every change is routed by the
# flow's detailed router (incremental global route, then detailed_route with the flow's DRC
# report), which re-routes nearby nets too: rounds repeat measure-trim-route ROUNDS times.
# Logs FLW-0904 per round.

namespace eval skedl_trim {
  # fF per trim as routed: the diode's pin is 0.88 fF (the kit's Liberty), its stub from the net
  # about as much again (one trim moved a rail by 1.5-2.2 fF in trial runs); a unit above the
  # real step under-corrects, and the rounds converge instead of oscillating.
  variable UNIT 2.0
  variable REACH 15      ;# sites either side of a pin, in its row or the next: a short stub
  variable ROUNDS 3      ;# one round leaves outliers (each re-route moves nearby nets)
  variable MASTER sky130_fd_sc_hd__diode_2
  variable count 0
}

namespace eval skedl_trim {
  # {t f C_t C_f} (fF, wire + pin capacitance) for every pair, after extraction.
  proc pair_caps { block } {
    extract_parasitics -ext_model_file $::env(RCX_RULES)
    set out {}
    foreach net [$block getNets] {
      if { ![regexp {^(.*)_t(\[\d+\])?$} [$net getName] -> base idx] } { continue }
      set f [$block findNet "${base}_f${idx}"]
      if { $f == "NULL" } { continue }
      set c {}
      foreach n [list $net $f] {
        set pin [sta::Net_pin_capacitance [sta::find_net [$n getName]] [sta::cmd_scene] max]
        lappend c [expr {[$n getTotalCapacitance] + [$n getTotalCouplingCap] + 1e15 * $pin}]
      }
      lappend out [list $net $f {*}$c]
    }
    return $out
  }

  # {mean max} of |C_t - C_f| over the pairs (fF).
  proc diff_stats { caps } {
    set s 0.0
    set m 0.0
    foreach c $caps {
      set d [expr {abs([lindex $c 2] - [lindex $c 3])}]
      set s [expr {$s + $d}]
      set m [expr {max($m, $d)}]
    }
    return [list [expr {[llength $caps] ? $s / [llength $caps] : 0.0}] $m]
  }

  # Occupied x intervals per row y, from every placed instance.
  proc occupancy { block } {
    variable occ
    array unset occ
    foreach inst [$block getInsts] {
      set bb [$inst getBBox]
      lappend occ([$bb yMin]) [list [$bb xMin] [$bb xMax]]
    }
  }

  # The free slot of width w nearest (x, y), within REACH sites in the same or the next row:
  # {cost x y orient}, or {}.
  proc slot { block x y w } {
    variable occ
    variable REACH
    set best {}
    foreach row [$block getRows] {
      set bb [$row getBBox]
      set ry [$bb yMin]
      set dy [expr {abs($ry + [$bb dy] / 2 - $y)}]
      if { $dy > [$bb dy] } { continue }
      set rx0 [$bb xMin]
      set sw [[$row getSite] getWidth]
      set k0 [expr {($x - $rx0) / $sw}]
      for { set k 0 } { $k < $REACH } { incr k } {
        foreach s {0 1 -1} {
          set nx [expr {$rx0 + ($k0 + $s * $k) * $sw}]
          set cost [expr {abs($nx - $x) + $dy}]
          if { $nx < $rx0 || $nx + $w > [$bb xMax] || ($best ne {} && $cost >= [lindex $best 0]) } {
            continue
          }
          set ok 1
          foreach iv [expr {[info exists occ($ry)] ? $occ($ry) : {}}] {
            if { [lindex $iv 0] < $nx + $w && [lindex $iv 1] > $nx } { set ok 0; break }
          }
          if { $ok } { set best [list $cost $nx $ry [$row getOrient]] }
        }
      }
    }
    return $best
  }

  # The free slot nearest any pin of `net`: {x y orient}, or {}.
  proc slot_near { block net w } {
    set best {}
    foreach it [$net getITerms] {
      lassign [$it getAvgXY] ok x y
      if { !$ok } { continue }
      set s [slot $block $x $y $w]
      if { $s ne {} && ($best eq {} || [lindex $s 0] < [lindex $best 0]) } { set best $s }
    }
    return [lrange $best 1 end]
  }

  proc trims { net } {
    set out {}
    foreach it [$net getITerms] {
      if { [string match SKEDL_TRIM_* [[$it getInst] getName]] } { lappend out [$it getInst] }
    }
    return $out
  }

  # One round over pair_caps' result: remove or add trims where a pair differs by more than
  # half a unit. Returns {added removed}.
  proc round { block caps } {
    variable UNIT
    variable MASTER
    variable count
    variable occ
    set master [[ord::get_db] findMaster $MASTER]
    set w [$master getWidth]
    occupancy $block
    set added 0
    set removed 0
    foreach c $caps {
      lassign $c t f ct cf
      set k [expr {int(floor(abs($ct - $cf) / $UNIT + 0.5))}]
      if { $k == 0 } { continue }
      lassign [expr {$ct > $cf ? [list $t $f] : [list $f $t]}] heavy light
      puts [format "Skedl pair trim: %s %.3f fF, %s %.3f fF" [$t getName] $ct [$f getName] $cf]
      set keep [$heavy isDoNotTouch]
      $heavy setDoNotTouch 0
      foreach inst [lrange [trims $heavy] 0 [expr {$k - 1}]] {
        odb::dbInst_destroy $inst
        incr removed
        incr k -1
      }
      $heavy setDoNotTouch $keep
      for { set i 0 } { $i < $k } { incr i } {
        set s [slot_near $block $light $w]
        if { $s eq {} } { utl::warn FLW 905 "Skedl pair trim: no free site near [$light getName]"; break }
        lassign $s nx ny orient
        set inst [odb::dbInst_create $block $master "SKEDL_TRIM_[incr count]"]
        $inst setOrient $orient
        $inst setLocation $nx $ny
        $inst setPlacementStatus PLACED
        lappend occ($ny) [list $nx [expr {$nx + $w}]]
        set keep [$light isDoNotTouch]
        $light setDoNotTouch 0
        [$inst findITerm DIODE] connect $light
        $light setDoNotTouch $keep
        incr added
      }
    }
    return [list $added $removed]
  }

  proc run { } {
    variable ROUNDS
    set block [ord::get_db_block]
    define_process_corner -ext_model_index 0 X
    set caps [pair_caps $block]
    for { set r 1 } { $r <= $ROUNDS } { incr r } {
      set before [diff_stats $caps]
      global_route -start_incremental
      lassign [round $block $caps] added removed
      global_connect
      check_placement
      global_route -end_incremental
      set t0 [clock seconds]
      if { $added + $removed > 0 } {
        detailed_route {*}$::all_args   ;# the flow's own arguments (detail_route.tcl)
      }
      set secs [expr {[clock seconds] - $t0}]
      set caps [pair_caps $block]
      set after [diff_stats $caps]
      utl::info FLW 904 [format "Skedl pair trim: round %d: %d added, %d removed, mean |dC| %.3f -> %.3f fF, max %.3f -> %.3f fF (%d s)" \
        $r $added $removed [lindex $before 0] [lindex $after 0] [lindex $before 1] [lindex $after 1] $secs]
      if { $added + $removed == 0 } { break }
    }
  }
}

skedl_trim::run
