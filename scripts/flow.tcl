# tclsh scripts/flow.tcl ?WORK?, from the project's root, with WORK defaulting to $SIGNOFF_DIR
source [file join [file dirname [info script]] flow_reports.tcl]

proc stop {message} {
  puts stderr "flow: $message"
  exit 1
}

# run a command into a log, and show the log's end when it fails
proc run {log args} {
  if {[catch {exec {*}$args >& $log} message]} {
    set channel [open $log r]
    set lines [split [string trimright [read $channel]] "\n"]
    close $channel
    puts stderr [join [lrange $lines end-30 end] "\n"]
    stop "[lindex $args 0] failed ($message), see $log"
  }
}

set root [file normalize [file join [file dirname [info script]] ..]]
set design [file join $root flow skarn_seq]
foreach name {FLOW_HOME PDK_ROOT} {
  if {![info exists env($name)] || $env($name) eq ""} { stop "$name is not set" }
}
foreach tool {make openroad klayout yosys} {
  if {[auto_execok $tool] eq ""} { stop "$tool is not on the path" }
}

# work folder
if {$argc == 1} {
  set work [lindex $argv 0]
} elseif {$argc == 0 && [info exists env(SIGNOFF_DIR)]} {
  set work $env(SIGNOFF_DIR)
} else {
  stop "usage: tclsh scripts/flow.tcl ?WORK?, or set SIGNOFF_DIR"
}
set work [file normalize $work]
set flow_home [file normalize $env(FLOW_HOME)]
if {$work eq $flow_home || [string first $flow_home/ $work] == 0} { stop "the work folder must lie outside $flow_home" }
if {[string first $root/ $work/] == 0 && [string first $root/build/ $work/] != 0} {
  stop "inside the project the work folder must lie under build/"
}

# a fresh run every time, so that no result of an earlier one stands in
set orfs [file join $work orfs]
file delete -force $orfs
file mkdir $orfs
cd $work
set make [list make -f $flow_home/Makefile DESIGN_CONFIG=$design/config.mk WORK_HOME=$orfs NUM_CORES=2]

if {[catch {exec {*}$make -s print-SLOW_LIB_FILES print-FAST_LIB_FILES print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR} printed]} {
  stop "the flow's settings can't be read: $printed"
}
set settings {}
foreach line [split $printed "\n"] {
  if {[regexp {^(\w+): (.*)$} $line -> name value]} { dict set settings $name [string trim $value] }
}
foreach name {SLOW_LIB_FILES FAST_LIB_FILES RESULTS_DIR REPORTS_DIR LOG_DIR} {
  if {![dict exists $settings $name] || [dict get $settings $name] eq ""} { stop "the flow gives no $name" }
}
set results [dict get $settings RESULTS_DIR]
set reports [dict get $settings REPORTS_DIR]

# flow and DRC
set start [clock seconds]
run [file join $work flow.log] {*}$make
# the density rules are left to the filled chip, as in sign-off's own decks for a block
run [file join $work drc.log] {*}$make KLAYOUT_CMD=[list klayout -rd densityRules=false] drc

# final timing, each corner with only its own Liberty
set setup {}
set hold {}
foreach corner {slow fast} {
  set report [file join $work timing_$corner.rpt]
  set libraries [dict get $settings [string toupper $corner]_LIB_FILES]
  set env(SKARN_ODB) [file join $results 6_final.odb]
  set env(SKARN_LIB) $libraries
  set env(SKARN_SDC) [file join $design constraint.sdc]
  set env(SKARN_SPEF) [file join $results 6_final.spef]
  foreach path [list $env(SKARN_ODB) $env(SKARN_SPEF) {*}$libraries] {
    if {![file readable $path]} { stop "no file $path" }
  }
  run $report openroad -no_init -exit -threads 1 [file join $design timing.tcl]
  if {[catch {flowreport::slacks $report} slacks]} { stop $slacks }
  dict set setup $corner [dict get $slacks setup]
  dict set hold $corner [dict get $slacks hold]
  puts [format "%s corner: setup slack %.4f ns, hold slack %.4f ns" $corner [dict get $slacks setup] [dict get $slacks hold]]
}

if {[catch {
  set route_log [file join [dict get $settings LOG_DIR] 5_2_route.log]
  set routed [flowreport::route_violations [file join $reports 5_route_drc.rpt] $route_log]
  set antennas [flowreport::antenna_violations $route_log]
  set markers [flowreport::drc_items [file join $reports 6_drc.lyrdb]]
} message]} {
  stop $message
}
puts "detailed route violations: $routed, antenna violations: $antennas, KLayout DRC markers: $markers"
puts "flow and checks took [expr {[clock seconds] - $start}] s"

puts "setup_slack_ns = [format %.4f [flowreport::worst $setup]]"
puts "hold_slack_ns = [format %.4f [flowreport::worst $hold]]"
puts "violations = [expr {$routed + $antennas + $markers}]"
