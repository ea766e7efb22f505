# tclsh scripts/electrical_table.tcl VALUES RUN OUT
# writes the datasheet's electrical table from a sign-off run's spec/values.csv
package require csv

namespace eval electrical {}

proc electrical::fail {message} {
  error "electrical table: $message"
}

# figures by row and corner; a row run at several settings keeps each one
proc electrical::read_values {path} {
  if {![file readable $path]} { fail "no file $path" }
  set channel [open $path r]
  set lines [split [string trim [read $channel]] "\n"]
  close $channel
  if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { fail "$path has no header of values" }
  set values {}
  set number 1
  foreach line [lrange $lines 1 end] {
    incr number
    set fields [csv::split $line]
    if {[llength $fields] != 5} { fail "$path line $number has [llength $fields] fields" }
    lassign $fields row where value
    set corner [lindex [split $where " ,"] 0]
    if {$corner ni {tt slow fast}} { fail "$path line $number names no corner: $where" }
    if {![string is double -strict $value]} { fail "$path line $number: '$value' is not a number" }
    dict lappend values $row $corner $value
  }
  return $values
}

# the worst of one row's figures at one corner, or "" where the row was not run there
proc electrical::worst {values row corner sense} {
  if {$sense ni {max min}} { fail "sense '$sense' of $row is neither max nor min" }
  if {![dict exists $values $row]} { fail "no row $row in the run" }
  set result ""
  foreach {where value} [dict get $values $row] {
    if {$where ne $corner} { continue }
    if {$result eq "" || ($sense eq "max" ? $value > $result : $value < $result)} { set result $value }
  }
  return $result
}

# label, row, sense (the worse direction), format, unit, netlist
set electrical::rows {
  {"transimpedance, +-400 uA" transimpedance max %.3f kOhm "extracted"}
  {"-3 dB bandwidth" bandwidth min %.1f MHz "extracted"}
  {"peaking" peaking max %.2f dB "extracted"}
  {"THD, 1 MHz, 400 uA peak" thd max %.1f dB "extracted"}
  {"dynamic range, 1 kHz to 20 MHz" dynamic_range min %.1f dB "extracted"}
  {"active power" active_power max %.2f mW "extracted"}
  {"power-down current" powerdown_current max %.3f uA "extracted"}
  {"output common mode reference" vcm max %.3f V "extracted"}
  {"settling to 1 % after en, 200 uA" settling max %.2f us "extracted"}
  {"READY after en" ready max %.2f us "extracted"}
  {"READY after settling, +-400 uA" ready_after_settle_full_scale min %.2f us "extracted"}
  {"highest npn13G2 Vce" vce_max max %.2f V "extracted"}
  {"wrong-sign output after the clamp release, +-400 uA" release_excursion max %.1f mV "extracted"}
  {"common-mode input to differential output, 10 MHz" cm_to_dm_rejection min %.1f dB "extracted"}
  {"output drive at +-800 uA, each Rf" peak_drive min %.0f uA "extracted"}
  {"recovery from +-800 uA" overload_recovery max %.2f us "extracted"}
  {"offset sigma, 20 samples" offset_sigma max %.2f uA "extracted"}
  {"offset sigma, 20 samples, extreme corners" offset_sigma_corners max %.2f uA "extracted"}
  {"differential loop phase margin" loop_phase_margin min %.1f deg "schematic copy"}
  {"common-mode and buffer loop phase margin" cm_phase_margin min %.1f deg "schematic copy"}
  {"bias start-up" bias_startup max %.2f us "extracted"}
  {"model bandwidth" model_bw min %.1f MHz "model"}
  {"model bandwidth error against the transistors" model_bandwidth max %.2f % "model"}
  {"model THD, 1 MHz, 400 uA peak" model_thd max %.1f dB "model"}
  {"model against the transistors, +-100 uA steps" model_step_error max %.2f % "model and extracted"}
  {"model against the transistors, 5 MHz sine" model_sine_error max %.2f % "model and extracted"}
  {"model HD3 against the transistors', 2 MHz" model_hd3_error max %.2f dB "model and extracted"}
}

proc electrical::table {values run} {
  variable rows
  set text ".. list-table::\n   :header-rows: 1\n\n"
  append text "   * - Parameter\n     - Slow\n     - Typical\n     - Fast\n     - Unit\n     - Netlist\n"
  foreach entry $rows {
    lassign $entry label row sense format unit netlist
    if {![dict exists $values $row]} { fail "no row $row in the run" }
    append text "   * - $label\n"
    foreach corner {slow tt fast} {
      set value [worst $values $row $corner $sense]
      set shown [expr {$value eq {} ? {} : [format $format $value]}]
      if {[regexp {^-0(\.0*)?$} $shown]} { set shown [string range $shown 1 end] }
      append text "     - $shown\n"
    }
    append text "     - $unit\n     - $netlist\n"
  }
  return "$text\nFigures from $run.\n"
}

if {[info exists argv0] && [file tail $argv0] eq "electrical_table.tcl"} {
  if {$argc != 3} {
    puts stderr "usage: tclsh scripts/electrical_table.tcl VALUES RUN OUT"
    exit 2
  }
  lassign $argv path run out
  if {[catch {electrical::table [electrical::read_values $path] $run} text]} {
    puts stderr $text
    exit 1
  }
  set channel [open $out w]
  puts -nonewline $channel ".. written by scripts/electrical_table.tcl from a sign-off run; do not edit\n\n$text"
  close $channel
}
