# post script of the step bench: slew and overshoot of the full-scale step, drive and recovery from overload
source [file join [file dirname [info script]] measure.tcl]

set record [file join $env(SIGNOFF_DIR) step_vod.txt]
set log [file join $env(SIGNOFF_DIR) run.log]

lassign [measure::record $record 0.1e-6 0.2e-6] - - initial
lassign [measure::record $record 1.0e-6 1.2e-6] times values final
puts [format "slew_v_per_us = %.3f" [expr {[measure::slew_rate $times $values 0.2e-6 $initial $final] / 1e6}]]
puts [format "overshoot_pct = %.2f" [measure::overshoot_pct $times $values 0.2e-6 1.2e-6 $initial $final]]
puts [format "step_settle_us = %.4f" [expr {[measure::settle_time $times $values 0.201e-6 $final 0.01] * 1e6}]]

# per-output current through Rf in overload, scaled from the full-scale drop
set ratio [dict get [measure::log_figures $log drive_ratio] drive_ratio]
set full_scale [dict get [measure::log_figures $log full_scale_ua] full_scale_ua]
puts [format "peak_drive_ua = %.1f" [expr {$ratio * $full_scale}]]

lassign [measure::record $record 2.8e-6] times values final
puts [format "recovery_us = %.4f" [expr {[measure::settle_time $times $values 2.201e-6 $final 0.01] * 1e6}]]

lassign [measure::worst_max [measure::log_figures $log vcemax_*]] device vce
puts "vce_step_device: $device"
puts [format "vce_step_v = %.4f" $vce]
