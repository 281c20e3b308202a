# ---------------------------------------------------------------------------
# timing.tcl : one-corner timing of the routed logic
# ---------------------------------------------------------------------------
# environment: FREDA_RESULTS (the flow's results), FREDA_LIBS (this corner's Liberty), FREDA_SDC,
# FREDA_DERATE_PCT, FREDA_REPORT (written here)

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
foreach lib $::env(FREDA_LIBS) {
  read_liberty $lib
}
read_db $::env(FREDA_RESULTS)/6_final.odb

set ::clock_tree_built 1
source $::env(FREDA_SDC)
read_spef $::env(FREDA_RESULTS)/6_final.spef

# ---------------------------------------------------------------------------
# On-chip variation
# ---------------------------------------------------------------------------
set derate [expr {$::env(FREDA_DERATE_PCT) / 100.0}]
foreach kind {-cell_delay -net_delay} {
  set_timing_derate $kind -early [expr {1.0 - $derate}]
  set_timing_derate $kind -late  [expr {1.0 + $derate}]
}

# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------
set report $::env(FREDA_REPORT)
set sdc_back [file rootname $report].sdc
write_sdc $sdc_back

# tap, filler and decap cells are not counted
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [[$inst getMaster] getName]
  if {![regexp {^(TAPCELL|FILLER|DECAP)} $master]} {
    incr cells
  }
}

file delete $report
foreach command {
  report_units
  report_clock_properties
  {report_worst_slack -max -digits 3}
  {report_worst_slack -min -digits 3}
  report_design_area
  report_power
  {report_checks -path_delay max -format full_clock_expanded -digits 3}
  {report_checks -path_delay min -format full_clock_expanded -digits 3}
} {
  tee -file $report -append -quiet $command
}

set channel [open $report a]
puts $channel "logic cells $cells"
close $channel
