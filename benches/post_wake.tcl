# post script of the wake bench: settling from the en edge, its margin to ready, and the highest npn13G2 Vce
source [file join [file dirname [info script]] measure.tcl]

measure::wake_figures [file join $env(SIGNOFF_DIR) wake_vod.txt] [file join $env(SIGNOFF_DIR) run.log] 0.5005e-6 2.6e-6 2.8e-6
