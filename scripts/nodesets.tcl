# tclsh scripts/nodesets.tcl TT.ic SLOW.ic FAST.ic OUT.inc [PREFIX TT.ic SLOW.ic FAST.ic]
# Turns the settled node voltages that the startup bench writes at each corner into .nodeset
# lines for the other skarn_afe benches. The supply of the run picks the corner's set. The names
# are those of the netlist that the startup bench ran, flat inside an extracted skarn_core.
# With PREFIX, every node whose name starts with it comes from the second three files instead,
# for a bench whose netlist mixes the two runs' blocks.

proc fail {message} {
  puts stderr "nodesets: $message"
  exit 1
}

proc read_ic {path} {
  if {[catch {open $path r} channel]} { fail "cannot read $path" }
  set nodes {}
  while {[gets $channel line] >= 0} {
    if {[string index $line 0] eq "*" || [string trim $line] eq ""} { continue }
    if {![regexp {^\.ic v\(([^)]+)\) = (\S+)$} $line -> node value]} { fail "$path: line not understood: $line" }
    if {![string is double -strict $value] || [string match -nocase *nan* $value]} { fail "$path: $node is not a number: $value" }
    dict set nodes $node $value
  }
  close $channel
  if {[dict size $nodes] < 10} { fail "$path holds only [dict size $nodes] nodes" }
  return $nodes
}

proc replace_below {nodes other prefix} {
  set kept [dict filter $nodes script {node value} { expr {![string match $prefix* $node]} }]
  set taken [dict filter $other script {node value} { string match $prefix* $node }]
  if {[dict size $taken] == 0} { fail "no node below $prefix in the second set" }
  return [dict merge $kept $taken]
}

if {[llength $argv] ni {4 8}} { fail "usage: nodesets.tcl TT.ic SLOW.ic FAST.ic OUT.inc \[PREFIX TT.ic SLOW.ic FAST.ic\]" }
lassign $argv tt_path slow_path fast_path out_path prefix tt_other slow_other fast_other
set typical [read_ic $tt_path]
set slow [read_ic $slow_path]
set fast [read_ic $fast_path]
if {[llength $argv] == 8} {
  set typical [replace_below $typical [read_ic $tt_other] $prefix]
  set slow [replace_below $slow [read_ic $slow_other] $prefix]
  set fast [replace_below $fast [read_ic $fast_other] $prefix]
}

set lines [list \
  "* written by scripts/nodesets.tcl from the settled state of the startup bench; do not edit" \
  "* operating-point hints only: the solution does not depend on them" \
  ".param nodeset_slow = {vdd < 2.44 ? 1 : 0}" \
  ".param nodeset_fast = {vdd > 2.56 ? 1 : 0}"]
foreach node [lsort [dict keys $typical]] {
  if {![dict exists $slow $node] || ![dict exists $fast $node]} { fail "$node is missing at a corner" }
  # supplies and sources are set by the benches themselves
  if {$node in {avdd dvdd bias_en clamp}} { continue }
  set t [dict get $typical $node]
  set ds [expr {[dict get $slow $node] - $t}]
  set df [expr {[dict get $fast $node] - $t}]
  if {abs($ds) < 1e-3 && abs($df) < 1e-3} {
    lappend lines [format ".nodeset v(%s)=%.4g" $node $t]
  } else {
    lappend lines [format ".nodeset v(%s)={%.4g + nodeset_slow * %.4g + nodeset_fast * %.4g}" $node $t $ds $df]
  }
}
set channel [open $out_path w]
puts $channel [join $lines "\n"]
close $channel
puts "nodesets: [expr {[llength $lines] - 4}] nodes"
