# tclsh spice/core/skarn_inbuf.tcl OUT.spice
# Types out skarn_inbuf.spice beside it: the irregular devices as written here, and the rows of
# unit instances of each side by count. Sizes and their reasons are those of the netlist.

if {[llength $argv] != 1} {
  puts stderr "skarn_inbuf: usage: skarn_inbuf.tcl OUT.spice"
  exit 1
}

set q1_units 12
set m1_units 8
set q3_units 32
set copy_units 16

# one line, with its reason after a $ on the row's first unit only
proc device {text {reason ""}} {
  if {$reason eq ""} { return $text }
  return "$text   \$ $reason"
}

# a row of count units; each template holds @ for the unit's number
proc row {count templates reasons} {
  set lines {}
  for {set i 1} {$i <= $count} {incr i} {
    foreach template $templates reason $reasons {
      lappend lines [device [string map [list @ $i] $template] [expr {$i == 1 ? $reason : ""}]]
    }
  }
  return $lines
}

# one side of the buffer: pin, q1 collector and cascode line, mirror, copies, PMOS diode and outputs
proc side {s pin c cr mir sink feed diode sunk fed} {
  global q1_units m1_units q3_units copy_units
  set lines [list "" "* common-base input and shunt feedback, side $s"]
  lappend lines {*}[row $q1_units [list "xq1${s}_@ $c ref $pin avss npn13G2 Nx=1 selft=0"] \
    [list "twelve units average the pin offset; no emitter resistor, since the current is forced"]]
  lappend lines {*}[row $m1_units [list "xm1${s}_@ $c vbp avdd avdd sg13_hv_pmos w=26u l=1u ng=2 as=7.8p ad=7.8p ps=52.6u pd=52.6u"] \
    [list "eight of 26 Iu in all for q1; its error reaches the pin one to one"]]
  lappend lines [device "xc1$s $c avss cap_cmim w=18u l=18u" "0.49 pF sets the buffer loop crossing near 250 MHz against the degenerated mirror"]
  lappend lines [device "xq2$s $pin $cr $mir avss npn13G2 Nx=1 selft=0" "carries 260 uA plus the pin current"]

  lappend lines "" "* mirror input, side $s"
  lappend lines {*}[row $q3_units [list "xq3${s}_@ $mir $mir e3${s}_@ avss npn13G2 Nx=4 selft=0" "xr3${s}_@ e3${s}_@ avss avss rppd w=0.5u l=3.455u b=8"] \
    [list "32 units of four emitters, 8x each copy" "19 kOhm, a quarter of the copy unit's"]]

  lappend lines "" "* copies of side $s: sink from $sunk, source into $fed"
  lappend lines {*}[row $copy_units [list "xq4${s}_@ $sink $mir e4${s}_@ avss npn13G2 Nx=1 selft=0" "xr4${s}_@ e4${s}_@ avss avss rppd w=0.5u l=12.84u b=10"] \
    [list "16 units a copy" "76 kOhm, about 0.12 V at typical, which leaves q2 0.15 V at slow with 200 uA a pin"]]
  lappend lines {*}[row $copy_units [list "xq5${s}_@ $feed $mir e5${s}_@ avss npn13G2 Nx=1 selft=0" "xr5${s}_@ e5${s}_@ avss avss rppd w=0.5u l=12.84u b=10"] \
    [list "same as the q4 units" "same as the q4 resistors"]]
  lappend lines [device "xm4$s $sunk $c $sink avss sg13_hv_nmos w=16u l=0.5u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u" "gate on $c, so the copies keep a vbe of vce above their emitter resistors"]
  lappend lines [device "xm5$s $diode $c $feed avss sg13_hv_nmos w=16u l=0.5u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u" "same as xm4$s"]
  lappend lines [device "xm6$s $diode $diode supply avdd sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u" "2 um long for matching; longer brings the mirror pole down into the main loop"]
  lappend lines [device "xm7$s $fed $diode supply avdd sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u" "matches xm6$s"]
  return $lines
}

set lines {
  "* skarn_inbuf"
  "* written by spice/core/skarn_inbuf.tcl, which types out the rows of unit instances; do not edit"
  ""
  ".subckt skarn_inbuf inp inn a an vba cp cpr cn cnr vcm vbp vbn vcn en enb avdd avss"
  ""
  "* the kit draws each npn13G2 instance's area on its own whatever its Nx, and a MOS's length with a"
  "* fixed error, so every matched device here is a row of separate instances"
  ""
  "* pin reference, shared by both pins so that its own mismatch is common"
}
lappend lines [device "xm0 ref vbp avdd avdd sg13_hv_pmos w=16u l=1u ng=2 as=4.8p ad=4.8p ps=33.2u pd=33.2u" "2 Iu, one for each unit below"]
lappend lines [device "xq0a ref ref dega avss npn13G2 Nx=1 selft=0" "unit emitter, as in q1"]
lappend lines [device "xr0a dega vcm avss rppd w=1u l=3.875u b=1" "2.4 kOhm makes up vt*ln(2.2) so the pins sit at vcm"]
lappend lines [device "xq0b ref ref degb avss npn13G2 Nx=1 selft=0" "same as xq0a"]
lappend lines [device "xr0b degb vcm avss rppd w=1u l=3.875u b=1" "same as xr0a"]

lappend lines {*}[side p inp cp cpr mirp sinkp feedp diodep a an]
lappend lines {*}[side n inn cn cnr mirn sinkn feedn dioden an a]

lappend lines "" "* load of a, an to the pair bias"
lappend lines [device "xrap a vba avss rppd w=0.5u l=9.06u b=19" "100 kOhm; more gives gain but lowers the pole at a"]
lappend lines [device "xran an vba avss rppd w=0.5u l=9.06u b=19" "100 kOhm; more gives gain but lowers the pole at an"]

lappend lines "" "* power-down"
lappend lines [device "xmsw supply enb avdd avdd sg13_hv_pmos w=40u l=0.5u ng=4 as=12p ad=12p ps=82.4u pd=82.4u" "130 uA at a few tens of mV"]
lappend lines [device "xmcp cp enb avss avss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u" "holds q1 collectors and the cascode gates low"]
lappend lines [device "xmcn cn enb avss avss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u" "holds q1 collectors and the cascode gates low"]
lappend lines [device "xmdp diodep enb avss avss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u" "holds mirror diode low"]
lappend lines [device "xmdn dioden enb avss avss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u" "holds mirror diode low"]
lappend lines "" ".ends skarn_inbuf"

set channel [open [lindex $argv 0] w]
puts $channel [join $lines "\n"]
close $channel
