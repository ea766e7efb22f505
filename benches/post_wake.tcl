# post script of the wake bench: settling from the en edge against the ready edge, and the highest npn13G2 Vce
source [file join [file dirname [info script]] measure.tcl]

set enable_edge 0.5005e-6
set rows [measure::read_table [file join $env(SIGNOFF_DIR) wake_vod.txt] 2]
set times {}
set values {}
set sum 0.0
set count 0
foreach row $rows {
  lassign $row t value
  lappend times $t
  lappend values $value
  if {$t >= 2.6e-6} {
    set sum [expr {$sum + $value}]
    incr count
  }
}
if {$count == 0} { measure::fail "the record ends before 2.6 us" }
set final [expr {$sum / $count}]
set settle [expr {[measure::settle_time $times $values $enable_edge $final 0.01] * 1e6}]
set log [file join $env(SIGNOFF_DIR) run.log]
set ready [dict get [measure::log_figures $log ready_us] ready_us]
puts [format "settle_us = %.4f" $settle]
puts [format "ready_margin_us = %.4f" [expr {$ready - $settle}]]
lassign [measure::worst_max [measure::log_figures $log vcemax_*]] device vce
puts "vce_max_device: $device"
puts [format "vce_max_v = %.4f" $vce]
