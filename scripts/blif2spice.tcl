# tclsh scripts/blif2spice.tcl NETLIST.blif KIT_CELLS.spice OUT.spice
# Writes a Yosys gate netlist (BLIF with .gate lines) as a SPICE subcircuit whose instances keep
# the kit's port order. The logic supply pins VDD and VSS become the ports dvdd and dvss.

proc fail {message} {
  puts stderr "blif2spice: $message"
  exit 1
}

proc read_lines {path} {
  if {[catch {open $path r} channel]} { fail "cannot read $path" }
  set text [read $channel]
  close $channel
  # join continuation lines
  regsub -all {\\\n} $text " " text
  return [split $text "\n"]
}

proc spice_net {net} {
  if {[regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} { return $net }
  regsub -all {[^A-Za-z0-9_]} $net "_" clean
  return "n_$clean"
}

if {[llength $argv] != 3} { fail "usage: blif2spice.tcl NETLIST.blif KIT_CELLS.spice OUT.spice" }
lassign $argv blif_path kit_path out_path

# kit port order
array set kit_ports {}
foreach line [read_lines $kit_path] {
  if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell ports]} {
    set kit_ports($cell) [regexp -all -inline {\S+} $ports]
  }
}
if {[array size kit_ports] == 0} { fail "no .subckt in $kit_path" }

# gate netlist
set model ""
set inputs {}
set outputs {}
set gates {}
set constants {}
set in_names 0
foreach line [read_lines $blif_path] {
  set line [string trim $line]
  if {$line eq "" || [string index $line 0] eq "#"} { continue }
  set words [regexp -all -inline {\S+} $line]
  set keyword [lindex $words 0]
  if {$in_names && [string index $keyword 0] ne "."} { continue }
  set in_names 0
  switch -- $keyword {
    .model   { set model [lindex $words 1] }
    .inputs  { lappend inputs {*}[lrange $words 1 end] }
    .outputs { lappend outputs {*}[lrange $words 1 end] }
    .gate    { lappend gates [lrange $words 1 end] }
    .names {
      # only the constant declarations that Yosys always writes may stand here
      if {[llength $words] != 2} { fail "a logic function is left in the netlist: $line" }
      lappend constants [lindex $words 1]
      set in_names 1
    }
    .end     { }
    default  { fail "line not understood: $line" }
  }
}
if {$model eq ""} { fail "no .model in $blif_path" }
if {[llength $gates] == 0} { fail "no .gate in $blif_path" }

set lines [list "* $model, written by scripts/blif2spice.tcl from the Yosys netlist [file tail $blif_path]; do not edit" \
  ".subckt $model [join [concat $inputs $outputs] " "] dvdd dvss"]

set index 0
foreach gate $gates {
  set cell [lindex $gate 0]
  if {![info exists kit_ports($cell)]} { fail "cell $cell is not in $kit_path" }
  array unset pins
  foreach binding [lrange $gate 1 end] {
    if {![regexp {^([^=]+)=(.+)$} $binding -> pin net]} { fail "pin binding not understood: $binding" }
    if {$net in $constants} { fail "$cell pin $pin is tied to the constant $net; map constants to tie cells" }
    set pins($pin) [spice_net $net]
  }
  set nodes {}
  foreach port $kit_ports($cell) {
    switch -- $port {
      VDD { lappend nodes dvdd }
      VSS { lappend nodes dvss }
      default {
        if {![info exists pins($port)]} { fail "$cell has no net on its pin $port" }
        lappend nodes $pins($port)
        unset pins($port)
      }
    }
  }
  if {[array size pins] > 0} { fail "$cell has pins that the kit cell lacks: [array names pins]" }
  lappend lines "x[incr index] [join $nodes " "] $cell"
}
lappend lines ".ends $model"

set channel [open $out_path w]
puts $channel [join $lines "\n"]
close $channel
puts "blif2spice: $model, [llength $gates] cells"
