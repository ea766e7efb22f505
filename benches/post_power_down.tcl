# post script of the power_down bench: worst case of the three input cases
source [file join [file dirname [info script]] measure.tcl]

set log [file join $env(SIGNOFF_DIR) run.log]
lassign [measure::worst_max [measure::log_figures $log ipdcase_*]] case current
puts "ipd_worst_case: $case"
puts [format "ipd_ua = %.4f" $current]
lassign [measure::worst_max [measure::log_figures $log vpincase_*]] pin voltage
puts [format "vpin_off_mv = %.2f" [expr {$voltage * 1e3}]]
lassign [measure::worst_max [measure::log_figures $log vcemax_*]] device vce
puts "vce_off_device: $device"
puts [format "vce_off_v = %.4f" $vce]
