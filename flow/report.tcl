read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

set corner $::env(CORNER)
set figures [open $::env(FIGURES) a]

proc figure {name value} {
  puts $::figures "$name $value"
  puts "$name = $value"
}

if {![check_setup -verbose]} {
  error "check_setup: unconstrained or unclocked paths at $corner"
}

if {$corner eq "typ"} {
  # POWER
  # During the search every input may move, and the default input activity of
  # 0.1 bounds it. Once calibrated the gate on CLK holds every flop still, so the
  # SAR draws its leakage and the gate's own share. OpenSTA carries the clock's
  # activity through the gate, so the held figure is built from those parts.
  report_power
  figure power_search_nw [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] * 1e9}]
  set_power_activity -input -activity 0
  set gates [get_cells -of_objects [get_pins -of_objects [get_nets clk] -filter "direction == input"]]
  if {[llength $gates] != 1} {
    error "CLK drives [llength $gates] cells, expected its gate alone"
  }
  report_power -instances $gates
  set leakage [lindex [sta::design_power [sta::cmd_scene]] 2]
  set gate [lindex [sta::instance_power $gates [sta::cmd_scene]] 3]
  figure power_nw [expr {($leakage + $gate) * 1e9}]

  # With CLK stopped as well, in power-down, only the leakage is left.
  figure leakage_nw [expr {$leakage * 1e9}]

  # CELL AREA
  set area 0
  foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE_SPACER"} {
      set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] \
                              * [ord::dbu_to_microns [$master getHeight]]}]
    }
  }
  figure area_um2 $area
} else {
  # SLACK
  # The 5% derate comes with the SDC.
  report_checks -path_delay max -format full_clock_expanded -digits 3
  report_checks -path_delay min -format full_clock_expanded -digits 3
  set slack [expr {min([worst_slack -max], [worst_slack -min])}]
  if {$slack > 1e20} {
    error "no timed path at $corner"
  }
  figure slack_$corner $slack

  # ELECTRICAL RULES
  # The fanout count crashes OpenSTA unless a check report has run first.
  report_check_types -max_slew -max_capacitance -max_fanout -violators -verbose
  figure electrical_$corner [expr {[sta::max_slew_violation_count] \
                                   + [sta::max_capacitance_violation_count] \
                                   + [sta::max_fanout_violation_count]}]

  if {$corner eq "slow"} {
    figure antennas [check_antennas -verbose]
  }
}

close $figures
