# post script of the supply_order and powerup benches: the highest npn13G2 Vce of the whole run
source [file join [file dirname [info script]] measure.tcl]

lassign [measure::worst_max [measure::log_figures [file join $env(SIGNOFF_DIR) run.log] vcemax_*]] device vce
puts "vce_max_device: $device"
puts [format "vce_max_v = %.4f" $vce]
