# tclsh scripts/vce_probes.tcl TOP PREFIX OUT_STEM FILE...
# Finds every npn13G2 below subcircuit TOP (instantiated as PREFIX in a bench) and writes
# OUT_STEM.save.inc, the nodes to save, and OUT_STEM.meas.inc, a measure of the highest
# collector-emitter voltage of each device, for a bench's .control block. A subcircuit defined
# again in a later file replaces the earlier one, so an extracted cell given last is the one walked.

proc fail {message} {
  puts stderr "vce_probes: $message"
  exit 1
}

if {[llength $argv] < 4} { fail "usage: vce_probes.tcl TOP PREFIX OUT_STEM FILE..." }
set files [lassign $argv top prefix stem]

# subcircuits with their ports and instances
array set ports {}
array set instances {}
foreach path $files {
  if {[catch {open $path r} channel]} { fail "cannot read $path" }
  set text [read $channel]
  close $channel
  regsub -all {\n\+} $text " " text
  set current ""
  foreach line [split $text "\n"] {
    regsub {\s\$\s.*$} $line "" line
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} { continue }
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
      set current [string tolower [lindex $words 1]]
      set names {}
      foreach word [lrange $words 2 end] {
        if {[string first "=" $word] >= 0} { break }
        lappend names [string tolower $word]
      }
      set ports($current) $names
      set instances($current) {}
    } elseif {$first eq ".ends"} {
      set current ""
    } elseif {$current ne "" && [string index $first 0] eq "x"} {
      set nodes {}
      foreach word [lrange $words 1 end] {
        if {[string first "=" $word] >= 0} { break }
        lappend nodes [string tolower $word]
      }
      lappend instances($current) [list $first [lrange $nodes 0 end-1] [lindex $nodes end]]
    }
  }
}
if {![info exists ports([string tolower $top])]} { fail "no subcircuit $top in the files given" }

# walk down from the bench's instance; net names resolve to the highest level that has them
set devices {}
proc walk {cell path binding} {
  global ports instances devices
  foreach instance $instances($cell) {
    lassign $instance name nodes child
    set resolved {}
    foreach node $nodes {
      if {[dict exists $binding $node]} {
        lappend resolved [dict get $binding $node]
      } else {
        lappend resolved "$path.$node"
      }
    }
    if {$child eq "npn13g2"} {
      if {[llength $resolved] != 4} { fail "$path.$name has [llength $resolved] nodes, not 4" }
      lappend devices [list "$path.$name" [lindex $resolved 0] [lindex $resolved 2]]
    } elseif {[info exists ports($child)]} {
      if {[llength $ports($child)] != [llength $resolved]} { fail "$path.$name gives [llength $resolved] nodes to $child, which has [llength $ports($child)] ports" }
      set inner {}
      foreach port $ports($child) node $resolved { dict set inner $port $node }
      walk $child "$path.$name" $inner
    }
  }
}
set binding {}
foreach port $ports([string tolower $top]) { dict set binding $port $port }
walk [string tolower $top] $prefix $binding
if {[llength $devices] == 0} { fail "no npn13G2 below $top" }

set save [list "* written by scripts/vce_probes.tcl for $top; do not edit"]
set meas [list "* written by scripts/vce_probes.tcl for $top; do not edit"]
set nodes {}
foreach device $devices {
  lassign $device name collector emitter
  foreach node [list $collector $emitter] {
    if {$node ni {0 gnd avss dvss} && $node ni $nodes} { lappend nodes $node }
  }
  set c [expr {$collector in {0 gnd avss dvss} ? 0 : "v($collector)"}]
  set e [expr {$emitter in {0 gnd avss dvss} ? 0 : "v($emitter)"}]
  regsub -all {\.} $name "_" label
  lappend meas "let vce_$label = $c - $e" "meas tran vcemax_$label max vce_$label"
}
lappend save "save [join $nodes " "]"
foreach {suffix lines} [list save $save meas $meas] {
  set channel [open "$stem.$suffix.inc" w]
  puts $channel [join $lines "\n"]
  close $channel
}
puts "vce_probes: [llength $devices] npn13G2 below $top"
