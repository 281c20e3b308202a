#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# flow.tcl : the logic through ORFS, then timing at each corner
# ---------------------------------------------------------------------------
# usage: tclsh flow/flow.tcl LAYOUT_FOLDER RUN_FOLDER THREADS TITLE build|reuse
#
# LAYOUT_FOLDER holds ORFS's work: the routed block, its reports and the kit's DRC. With 'build' it is
# emptied and made from synthesis to the DRC; with 'reuse' the layout made there before is timed again,
# and each file that the timing, the picture and the bench read must be there. RUN_FOLDER gets the
# timing sessions' reports.

lassign $argv layout_folder run_folder threads title mode
if {$layout_folder eq "" || $run_folder eq "" || ![string is integer -strict $threads] || $title eq ""
    || $mode ni {build reuse}} {
  puts stderr "usage: tclsh flow/flow.tcl LAYOUT_FOLDER RUN_FOLDER THREADS TITLE build|reuse"
  exit 2
}

set flow_dir      [file dirname [file normalize [info script]]]
set root          [file dirname $flow_dir]
set layout_folder [file normalize $layout_folder]
set run_folder    [file normalize $run_folder]
set config        $flow_dir/config.mk
set orfs          [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$layout_folder \
                     NUM_CORES=$threads]
set results       $layout_folder/results/asap7/freda/base
set reports       $layout_folder/reports/asap7/freda/base
set logs          $layout_folder/logs/asap7/freda/base
set derate_pct    5

file mkdir $run_folder

proc step {log args} {
  puts "flow: [lindex $args 0] ... > [file tail $log]"
  if {[catch {exec {*}$args >& $log} message]} {
    puts stderr "flow: [lindex $args 0] failed, see $log"
    exit 1
  }
}

# A variable of the flow as ORFS sets it for this design.
proc print_variable {orfs variable} {
  set printed [exec {*}$orfs --no-print-directory print-$variable]
  if {![regexp "^$variable: (.+)\$" [string trim $printed] -> value]} {
    puts stderr "flow: no $variable from ORFS"
    exit 1
  }
  return $value
}

# ---------------------------------------------------------------------------
# Synthesis to GDS and the kit's DRC
# ---------------------------------------------------------------------------
if {$mode eq "build"} {
  file delete -force $layout_folder
  file mkdir $layout_folder
  step $layout_folder/orfs.log {*}$orfs finish

  # The kit's deck as the platform names it, every rule kept and run on the whole layout in flat mode,
  # where the deck asks for hierarchical (deep) mode. Deep mode had not ended the latch-up rule
  # ACTIVE.LUP.1 on this block after ten minutes. Flat mode reports each violation inside a kit cell at
  # every instance of the cell, and runs on one thread, so drc_split.py runs the deck's checks in four
  # concurrent parts and merges their reports into the ones that ORFS's drc target writes.
  set kit_deck [print_variable $orfs KLAYOUT_DRC_FILE]
  step $logs/6_drc.log $::env(PYTHON_EXE) $flow_dir/drc_split.py $kit_deck $results/6_final.gds \
    $layout_folder/drc $reports/6_drc.lyrdb $reports/6_drc_count.rpt $logs
}
foreach file [list $results/6_final.odb $results/6_final.spef $results/6_final.gds \
                $reports/5_route_drc.rpt $reports/6_drc_count.rpt $reports/6_drc.lyrdb \
                $logs/5_2_route.log] {
  if {![file isfile $file]} {
    puts stderr "flow: $file is missing from the layout folder"
    exit 1
  }
}

# ---------------------------------------------------------------------------
# Timing, one corner a session
# ---------------------------------------------------------------------------
foreach {corner variable} {slow SLOW_LIB_FILES fast FAST_LIB_FILES} {
  set libs [print_variable $orfs $variable]
  set ::env(FREDA_RESULTS)    $results
  set ::env(FREDA_LIBS)       $libs
  set ::env(FREDA_SDC)        $flow_dir/constraint.sdc
  set ::env(FREDA_DERATE_PCT) $derate_pct
  set ::env(FREDA_REPORT)     $run_folder/timing_$corner.rpt
  file delete $::env(FREDA_REPORT)
  step $run_folder/timing_$corner.log openroad -no_init -no_splash -threads $threads -exit $flow_dir/timing.tcl
}

# ---------------------------------------------------------------------------
# Layout picture
# ---------------------------------------------------------------------------
step $run_folder/picture.log $::env(PYTHON_EXE) $flow_dir/layout_png.py $results/6_final.gds \
  $root/doc/plots/flow_layout.png $title
