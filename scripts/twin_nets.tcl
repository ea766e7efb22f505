# tclsh scripts/twin_nets.tcl NETLIST
# Wiring capacitance of the core's twin nets in an extracted netlist, and each pair's difference.

namespace eval twin {
  variable pairs {
    {inp inn total}
    {a an total}
    {b bn total}
    {ip in total}
    {outp outn total}
    {fbp:inp fbn:inn coupling}
  }
  variable scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

# value of one capacitor field, plain or with a SPICE scale letter
proc twin::farads {text} {
  variable scale
  if {[string is double -strict $text]} { return [expr {double($text)}] }
  if {[regexp -nocase {^([-+0-9.eE]+)([fpnum])f?$} $text -> number letter] && [string is double -strict $number]} {
    return [expr {$number * [dict get $scale [string tolower $letter]]}]
  }
  error "not a capacitance: $text"
}

# every capacitor of the netlist as {net net farads}
proc twin::read_capacitors {path} {
  if {[catch {open $path r} channel]} { error "cannot read $path" }
  set text [read $channel]
  close $channel
  set capacitors {}
  set number 0
  foreach line [split $text "\n"] {
    incr number
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] == 0} { continue }
    set first [lindex $words 0]
    if {[string index $first 0] eq "+"} { error "$path:$number: continuation lines are not read" }
    if {[string tolower [string index $first 0]] ne "c"} { continue }
    if {[llength $words] != 4} { error "$path:$number: capacitor line not understood: $line" }
    if {[catch {farads [lindex $words 3]} value] || $value < 0} {
      error "$path:$number: capacitor line not understood: $line"
    }
    lappend capacitors [list [lindex $words 1] [lindex $words 2] $value]
  }
  if {[llength $capacitors] == 0} { error "$path holds no capacitor" }
  return $capacitors
}

# sum to everything for one net, or between two nets given as A:B
proc twin::sum {capacitors name} {
  set found 0
  set total 0.0
  if {[string first : $name] >= 0} {
    lassign [split $name :] one two
    foreach capacitor $capacitors {
      lassign $capacitor first second value
      if {($first eq $one && $second eq $two) || ($first eq $two && $second eq $one)} {
        set total [expr {$total + $value}]
        incr found
      }
    }
  } else {
    foreach capacitor $capacitors {
      lassign $capacitor first second value
      if {$first eq $second} { continue }
      if {$first eq $name || $second eq $name} {
        set total [expr {$total + $value}]
        incr found
      }
    }
  }
  if {$found == 0} { error "no capacitance on $name" }
  return $total
}

# difference of p over n in per cent of their mean
proc twin::difference {p n} {
  if {$p + $n <= 0} { error "no capacitance on the pair" }
  return [expr {200.0 * ($p - $n) / ($p + $n)}]
}

# rows of {p n kind p_fF n_fF difference}, worst last
proc twin::measure {path} {
  variable pairs
  set capacitors [read_capacitors $path]
  set rows {}
  set worst {}
  foreach pair $pairs {
    lassign $pair p n kind
    set cp [sum $capacitors $p]
    set cn [sum $capacitors $n]
    set row [list $p $n $kind [expr {$cp * 1e15}] [expr {$cn * 1e15}] [difference $cp $cn]]
    lappend rows $row
    if {$worst eq "" || abs([lindex $row 5]) > abs([lindex $worst 5])} { set worst $row }
  }
  return [list $rows $worst]
}

proc twin::report {path} {
  lassign [measure $path] rows worst
  puts [format "%-10s %-10s %-9s %10s %10s %8s" p n sum p_fF n_fF diff_pct]
  foreach row $rows {
    lassign $row p n kind cp cn diff
    puts [format "%-10s %-10s %-9s %10.2f %10.2f %+8.2f" $p $n $kind $cp $cn $diff]
  }
  lassign $worst p n kind cp cn diff
  puts [format "worst_pct = %.2f (%s/%s)" [expr {abs($diff)}] $p $n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[llength $argv] != 1} {
    puts stderr "twin_nets: usage: twin_nets.tcl NETLIST"
    exit 1
  }
  if {[catch {twin::report [lindex $argv 0]} message]} {
    puts stderr "twin_nets: $message"
    exit 1
  }
}
