# post script of the startup bench: time from bias_en until the analog supply current is within 5 % of final
source [file join [file dirname [info script]] measure.tcl]

lassign [measure::record [file join $env(SIGNOFF_DIR) startup_iavdd.txt] 1.9e-6] times values final

# a bias that never starts leaves the supply near its off current; the figure is then the whole record
if {$final < 100e-6} {
  puts [format "bias_not_started: %.3g A at the end of the record" $final]
  puts [format "start_us = %.4f" [expr {([lindex $times end] - 101e-9) * 1e6}]]
} else {
  puts [format "start_us = %.4f" [expr {[measure::settle_time $times $values 101e-9 $final 0.05] * 1e6}]]
}
