# Final figures of the routed sequencer, written to $::env(FIGURES) as "name = number"

proc fail {message} {
  puts stderr "report: $message"
  exit 1
}

proc need_file {path} {
  if {![file isfile $path] || [file size $path] == 0} { fail "missing or empty file $path" }
  return $path
}

set results $::env(RESULTS_DIR)
set figures {}

# corners and design
define_corners slow fast typical
foreach corner {slow fast typical} variable {SLOW_LIBS FAST_LIBS TYPICAL_LIBS} {
  foreach lib $::env($variable) { read_liberty -corner $corner [need_file $lib] }
}
read_db [need_file $results/6_final.odb]
set spef [need_file $results/6_final.spef]
read_spef $spef

# The SDC asks for clock arrivals, so it is read after the parasitics and these are read again.
set ::clock_tree_built 1
source [need_file $::env(SEQ_SDC_FILE)]
read_spef $spef

# every endpoint constrained
set problems [sta::redirect_string_begin; check_setup -verbose; sta::redirect_string_end]
if {[string trim $problems] ne ""} { fail "check_setup:\n$problems" }

# slack over the slow and fast corners
foreach {name side} {setup_slack_ns -max hold_slack_ns -min} {
  set worst {}
  foreach corner {slow fast} {
    set slack [sta::worst_slack $side -corner $corner]
    if {![string is double -strict $slack] || abs($slack) > 1e6} { fail "no $name at $corner" }
    lappend worst $slack
    report_checks -path_delay [string range $side 1 end] -corner $corner -format full_clock_expanded \
      -fields {slew capacitance input_pin} -digits 3 > $::env(REPORTS)/${name}_$corner.rpt
  }
  lappend figures $name [format %.3f [tcl::mathfunc::min {*}$worst]]
}

# route and antenna violations
set metrics [need_file $::env(ROUTE_METRICS)]
set stream [open $metrics]
set text [read $stream]
close $stream
if {![regexp {"detailedroute__route__drc_errors": *(\d+)} $text -> route_violations]} {
  fail "no detailed-route violation count in $metrics"
}
set antenna_violations [check_antennas -report_file $::env(REPORTS)/antennas.rpt]
if {![string is integer -strict $antenna_violations]} { fail "check_antennas gave '$antenna_violations'" }
lappend figures violations [expr {$route_violations + $antenna_violations}]

# Power at the typical corner. We give every input one transition in ten clock cycles (the
# comparators decide in 6 or 7 cycles of the 20 in a frame, and START, SPEED and RST_N rarely
# move), and OpenSTA carries that activity through the logic. The clock tree and the registers'
# clock pins take most of the power, so the figure hardly depends on this choice.
set typical [sta::find_scene typical]
foreach {name period} {power_fast_uw 250 power_slow_uw 2500} {
  create_clock -name clk -period $period [get_ports clk]
  set_propagated_clock [get_clocks clk]
  set_power_activity -input -activity 0.1
  report_power -corner typical > $::env(REPORTS)/$name.rpt
  lassign [sta::design_power $typical] internal switching leakage total
  if {![string is double -strict $total] || $total <= 0} { fail "no power at a $period ns clock" }
  lappend figures $name [format %.3f [expr {$total * 1e6}]]
}

# size
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] ne "CORE"} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set die [$block getDieArea]
set die_area [expr {double([$die dx]) * [$die dy] / $micron / $micron}]
lappend figures cells $cells area_um2 [format %.1f $area] die_area_um2 [format %.1f $die_area]

set stream [open $::env(FIGURES) w]
foreach {name value} $figures { puts $stream "$name = $value" }
close $stream
