# runs inside the flow's environment (make run RUN_SCRIPT=...), which gives the folders and libraries.
# the flow's own LVS is not run, because the sky130hd deck cannot read a resistor of the cells' CDL.
package require json

proc fail {why} {
  puts "report: $why"
  exit 1
}

proc need {path} {
  if {![file readable $path]} {
    fail "$path is missing"
  }
  return $path
}

proc slurp {path} {
  set channel [open [need $path]]
  set text [read $channel]
  close $channel
  return $text
}

proc metric {file key} {
  set metrics [json::json2dict [slurp $file]]
  if {![dict exists $metrics $key] || ![string is integer -strict [dict get $metrics $key]]} {
    fail "$file has no count $key"
  }
  return [dict get $metrics $key]
}

set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)
set logs $::env(LOG_DIR)

# design and libraries
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db [need $results/6_final.odb]
read_sdc [need $::env(SDC_FILE)]
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the flow's own extraction of the routed block, applied at both corners
read_spef [need $results/6_final.spef]

# slack
set figures {}
foreach {check min_max} {setup -max hold -min} {
  foreach corner {slow fast} {
    set slack [sta::worst_slack -scene $corner $min_max]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
      fail "no $check path was timed at the $corner corner"
    }
    lappend figures ${check}_slack_${corner}_ns [format %.3f $slack]
  }
}

# the report and the metric come from the same router run, so they must agree
set drc_report $reports/5_route_drc.rpt
set drc [regexp -all -line {^\s*violation type:} [slurp $drc_report]]
set drc_metric [metric $logs/5_2_route.json detailedroute__route__drc_errors]
if {$drc != $drc_metric} {
  fail "$drc_report lists $drc violations, but the router counted $drc_metric"
}
lappend figures drc_violations $drc

# the platform's KLayout deck on the streamed GDS gates the run but gives no figure
set klayout_drc [string trim [slurp $reports/6_drc_count.rpt]]
if {$klayout_drc ne "0"} {
  fail "KLayout's DRC of 6_final.gds found $klayout_drc violations, see $reports/6_drc.lyrdb"
}

lappend figures antenna_violations [metric $logs/5_2_route.json detailedroute__antenna__violating__nets]

# die area, which the block takes in the macro
set block [ord::get_db_block]
set microns [[ord::get_db_tech] getDbUnitsPerMicron]
set die [$block getDieArea]
set area [expr {double([$die dx]) * [$die dy] / $microns / $microns * 1e-6}]
if {$area <= 0} {
  fail "the block has no die area"
}
lappend figures area_mm2 [format %.5f $area]

# cells with a signal pin, so fill, tap and decap cells are left out
set cells 0
foreach instance [$block getInsts] {
  foreach terminal [[$instance getMaster] getMTerms] {
    if {[$terminal getSigType] eq "SIGNAL"} {
      incr cells
      break
    }
  }
}
if {$cells == 0} {
  fail "the block has no cells"
}
lappend figures cells $cells

foreach {name value} $figures {
  puts "$name = $value"
}
