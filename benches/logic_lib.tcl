# reading the logic bench's simulator logs and the model's parameter file

namespace eval logic {
  namespace export *
}

proc logic::fail {message} {
  error "logic: $message"
}

proc logic::read_text {path} {
  if {![file readable $path]} { fail "no file $path" }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

# the count that a bench prints as its last line, checked against the lines that it printed for
# each case (FAIL for failures, UNKNOWN for unknowns)
proc logic::count {path name marker} {
  set lines {}
  foreach line [split [read_text $path] "\n"] {
    if {[string trim $line] ne ""} { lappend lines [string trim $line] }
  }
  set found [lsearch -all -regexp $lines "^$name\\s*="]
  if {[llength $found] == 0} { fail "$path has no line '$name = N'" }
  if {[llength $found] > 1} { fail "$path has [llength $found] lines '$name = N'" }

  # vvp's line from $finish is the only one allowed after the count
  set after [lrange $lines [expr {[lindex $found 0] + 1}] end]
  if {[llength $after] > 1 || ([llength $after] == 1 && ![string match {*$finish called*} [lindex $after 0]])} {
    fail "$path goes on after '$name': [lindex $after 0]"
  }
  if {![regexp "^$name\\s*=\\s*(\\S+)$" [lindex $lines [lindex $found 0]] -> value]
      || ![regexp {^[0-9]+$} $value]} {
    fail "$path: '[lindex $lines [lindex $found 0]]' is not a count"
  }
  set value [scan $value %d]
  set cases [llength [lsearch -all $lines "$marker *"]]
  if {$cases != $value} { fail "$path prints $name = $value over $cases lines $marker" }
  return $value
}

# NAME = value lines, numbers only
proc logic::parameters {path} {
  set parameters {}
  set number 0
  foreach line [split [read_text $path] "\n"] {
    incr number
    if {[string trim $line] eq ""} { continue }
    if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
        || ![string is double -strict $value]} {
      fail "$path line $number is not 'NAME = number': [string range $line 0 60]"
    }
    if {[dict exists $parameters $name]} { fail "$path gives $name twice" }
    dict set parameters $name $value
  }
  if {[dict size $parameters] == 0} { fail "$path holds no parameters" }
  return $parameters
}
