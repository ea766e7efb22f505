# post script of the channel bench: settling from the en edge, its margin to ready, and the highest npn13G2 Vce
source [file join [file dirname [info script]] measure.tcl]

measure::wake_figures [file join $env(SIGNOFF_DIR) channel_vod.txt] [file join $env(SIGNOFF_DIR) run.log] 0.2005e-6 1.8e-6 1.9e-6
