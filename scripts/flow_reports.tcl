# readers of the OpenROAD flow's reports, sourced by scripts/flow.tcl and tests/run.tcl

namespace eval flowreport {
  namespace export *
}

proc flowreport::fail {message} {
  error "flow: $message"
}

proc flowreport::read_text {path} {
  if {![file readable $path]} { fail "no report $path" }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

# worst setup and hold slack of one corner, from report_worst_slack
proc flowreport::slacks {path} {
  set found {}
  foreach line [split [read_text $path] "\n"] {
    if {![regexp {^worst slack (max|min) (\S+)\s*$} $line -> kind value]} { continue }
    set name [expr {$kind eq "max" ? "setup" : "hold"}]
    if {![string is double -strict $value] || [string match -nocase *inf* $value]} {
      fail "$path: $name slack '$value' is not a number"
    }
    if {[dict exists $found $name]} { fail "$path: two $name slacks" }
    dict set found $name [expr {double($value)}]
  }
  foreach name {setup hold} {
    if {![dict exists $found $name]} { fail "$path: no $name slack" }
  }
  return $found
}

# the least of a dictionary of slacks by corner
proc flowreport::worst {slacks} {
  if {[dict size $slacks] == 0} { fail "no corner to compare" }
  set result {}
  dict for {corner value} $slacks {
    if {$result eq "" || $value < $result} { set result $value }
  }
  return $result
}

# markers of the detailed router, held against the last count in its log
proc flowreport::route_violations {report log} {
  set markers 0
  set number 0
  foreach line [split [read_text $report] "\n"] {
    incr number
    if {[string trim $line] eq ""} { continue }
    if {[string match "violation type:*" $line]} {
      incr markers
    } elseif {![string is space [string index $line 0]]} {
      fail "$report line $number is not understood: [string range $line 0 60]"
    }
  }
  set counts [regexp -all -inline -line {Number of violations = (\d+)} [read_text $log]]
  if {[llength $counts] == 0} { fail "$log holds no count of violations" }
  set last [lindex $counts end]
  if {$last != $markers} { fail "$report holds $markers markers, but $log counts $last" }
  return $markers
}

# items of a KLayout report database
proc flowreport::drc_items {path} {
  set text [read_text $path]
  if {[regexp {<report-database>.*<items/>\s*</report-database>} $text]} { return 0 }
  if {![regexp {<report-database>.*<items>(.*)</items>\s*</report-database>} $text -> items]} {
    fail "$path is not a complete KLayout report database"
  }
  return [regexp -all {<item>} $items]
}

# net and pin antenna violations of the last antenna check in the routing log
proc flowreport::antenna_violations {log} {
  set text [read_text $log]
  set nets [regexp -all -inline -line {ANT-0002\] Found (\d+) net violations} $text]
  set pins [regexp -all -inline -line {ANT-0001\] Found (\d+) pin violations} $text]
  if {[llength $nets] == 0 || [llength $pins] == 0} { fail "$log holds no antenna check" }
  return [expr {[lindex $nets end] + [lindex $pins end]}]
}
