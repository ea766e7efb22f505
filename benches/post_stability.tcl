# post script of the stability bench: phase margin of every loop from its two Tian runs
source [file join [file dirname [info script]] measure.tcl]

proc loop_margin {name} {
  global env
  set voltages [measure::read_table [file join $env(SIGNOFF_DIR) loop_${name}_v.txt] 6]
  set currents [measure::read_table [file join $env(SIGNOFF_DIR) loop_${name}_i.txt] 3]
  if {[llength $voltages] != [llength $currents]} { measure::fail "loop $name: the two runs differ in length" }
  set frequencies {}
  set gains {}
  foreach row $voltages current $currents {
    lassign $row frequency xr xi - yr yi
    lassign $current other ir ii
    if {abs($other - $frequency) > 1e-6 * $frequency} { measure::fail "loop $name: the two runs differ in frequency" }
    lappend frequencies $frequency
    lappend gains [measure::tian_gain [list $xr $xi] [list $yr $yi] [list $ir $ii]]
  }
  lassign [measure::phase_margin $frequencies $gains] margin crossing
  puts [format "pmloop_%s = %.2f" $name $margin]
  puts [format "fcloop_%s_mhz = %.2f" $name [expr {$crossing / 1e6}]]
  return $margin
}

set dm [loop_margin main_dm]
set cm [dict create main_cm [loop_margin main_cm] cmfb [loop_margin cmfb] buffer_cm [loop_margin buffer_cm]]
set buffer [dict create buffer_dm [loop_margin buffer_dm] buffer_cm [dict get $cm buffer_cm]]

# the worst margin is the smallest; worst_max takes the largest of the negated values
proc worst_min {figures} {
  set negated {}
  foreach {name value} $figures { dict set negated $name [expr {-$value}] }
  lassign [measure::worst_max $negated] name value
  return [list $name [expr {-$value}]]
}
lassign [worst_min $cm] cm_loop cm_margin
lassign [worst_min $buffer] buffer_loop buffer_margin
puts "pm_cm_loop: $cm_loop"
puts [format "pm_dm_deg = %.2f" $dm]
puts [format "pm_cm_deg = %.2f" $cm_margin]
puts [format "pm_buffer_deg = %.2f" $buffer_margin]
