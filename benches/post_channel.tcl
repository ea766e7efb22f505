# post script of the channel bench: settling from the en edge, and the highest npn13G2 Vce
source [file join [file dirname [info script]] measure.tcl]

set enable_edge 0.5005e-6
set rows [measure::read_table [file join $env(SIGNOFF_DIR) channel_vod.txt] 2]
set times {}
set values {}
set sum 0.0
set count 0
foreach row $rows {
  lassign $row t value
  if {$t > 3.0e-6} { break }
  lappend times $t
  lappend values $value
  if {$t >= 2.8e-6} {
    set sum [expr {$sum + $value}]
    incr count
  }
}
if {$count == 0} { measure::fail "the record ends before 2.8 us" }
set final [expr {$sum / $count}]
puts [format "settle_us = %.4f" [expr {[measure::settle_time $times $values $enable_edge $final 0.01] * 1e6}]]

lassign [measure::worst_max [measure::log_figures [file join $env(SIGNOFF_DIR) run.log] vcemax_*]] device vce
puts "vce_max_device: $device"
puts [format "vce_max_v = %.4f" $vce]
