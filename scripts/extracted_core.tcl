# tclsh scripts/extracted_core.tcl MAGIC.spice OUT.spice
# The netlist that the channel's benches simulate for the drawn core: Magic's extraction with the
# self-heating of every npn13G2 switched off, as the schematic has it (the kit's thermal node gives
# NaN in ngspice). Devices, nets and capacitors are left as extracted.

proc fail {message} {
  puts stderr "extracted_core: $message"
  exit 1
}

if {[llength $argv] != 2} { fail "usage: extracted_core.tcl MAGIC.spice OUT.spice" }
lassign $argv in_path out_path
if {[catch {open $in_path r} channel]} { fail "cannot read $in_path" }
set text [read $channel]
close $channel
if {[regexp {\n\+} $text]} { fail "$in_path has continuation lines, which this script does not join" }

set lines {}
set subckts 0
set ends 0
set transistors 0
set capacitors 0
foreach line [split [string trimright $text "\n"] "\n"] {
  set words [regexp -all -inline {\S+} $line]
  set first [string tolower [lindex $words 0]]
  if {$first eq ".subckt"} { incr subckts }
  if {$first eq ".ends"} { incr ends }
  if {[string index $first 0] eq "c"} { incr capacitors }
  if {[string index $first 0] eq "x" && [lsearch -nocase $words npn13g2] >= 0} {
    if {[regexp -nocase {selft=} $line]} { fail "$in_path already sets selft: $line" }
    if {[llength [lsearch -all -nocase -regexp $words {^[^=]+$}]] != 6} { fail "$in_path: npn13G2 line not understood: $line" }
    append line " selft=0"
    incr transistors
  } elseif {[regexp -nocase {npn13g2} $line]} {
    fail "$in_path: npn13G2 line not understood: $line"
  }
  lappend lines $line
}
if {$subckts != 1 || $ends != 1} { fail "$in_path holds $subckts subcircuits and $ends ends, not one" }
if {$transistors == 0} { fail "$in_path holds no npn13G2" }
if {$capacitors == 0} { fail "$in_path holds no extracted capacitance" }

set channel [open $out_path w]
puts $channel "* written by scripts/extracted_core.tcl from $in_path; do not edit"
puts $channel [join $lines "\n"]
close $channel
puts "extracted_core: $transistors npn13G2 with selft=0, $capacitors capacitors"
