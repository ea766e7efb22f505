# post script of the wake bench: settling from the en edge, its margin to ready, the highest npn13G2 Vce
# and the largest wrong-sign output after the clamp release
source [file join [file dirname [info script]] measure.tcl]

set log [file join $env(SIGNOFF_DIR) run.log]
set record [file join $env(SIGNOFF_DIR) wake_vod.txt]
set edges [measure::wake_times $log]
dict with edges {
  measure::wake_figures $record $log $en_edge_s $final_from_s $off_s
  lassign [measure::record $record $final_from_s $off_s] times values final
  lassign [measure::record $record 0] times values
  set excursion [measure::release_excursion $times $values $release_s $off_s $final]
}
puts [format "release_excursion_mv = %.2f" [expr {$excursion * 1e3}]]
