# post script of the thd bench: harmonic distortion of the last two periods
source [file join [file dirname [info script]] measure.tcl]

set rows [measure::read_table [file join $env(SIGNOFF_DIR) thd_vod.txt] 2]
set times {}
set values {}
foreach row $rows {
  lappend times [lindex $row 0]
  lappend values [lindex $row 1]
}
puts [format "thd_db = %.3f" [measure::thd_db $times $values 1e6 2]]
