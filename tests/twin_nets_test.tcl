# sourced by tests/run.tcl
source [file join [file dirname [info script]] .. scripts twin_nets.tcl]

# a netlist in which every pair is known
proc twin_netlist {path {swap 0}} {
  set lines {"* hand-written twin nets" ".subckt core inp inn a an b bn ip in outp outn fbp fbn avss"}
  foreach {p n cp cn} {inp inn 10e-15 10e-15 a an 4e-15 3e-15 b bn 2e-15 2e-15 ip in 1e-15 1e-15 outp outn 30e-15 20e-15} {
    if {$swap} { lassign [list $cp $cn] cn cp }
    lappend lines "C$p $p avss $cp" "C$n $n avss $cn"
  }
  lappend lines "Cfp fbp inp 2.1f" "Cfn inn fbn 2f" "Cself avss avss 1e-12" ".ends core"
  write_file $path [join $lines "\n"]\n
}

twin_netlist $scratch/twins.spice
lassign [twin::measure $scratch/twins.spice] rows worst
check twin_inp_total {lindex $rows 0 3} 12.1 1e-9
check twin_inn_total {lindex $rows 0 4} 12.0 1e-9
check twin_a_difference {lindex $rows 1 5} [expr {200.0 / 7}] 1e-9
check twin_b_equal {lindex $rows 2 5} 0.0 1e-9
check twin_out_difference {lindex $rows 4 5} 40.0 1e-9
check twin_coupling_p {lindex $rows 5 3} 2.1 1e-9
check twin_coupling_n {lindex $rows 5 4} 2.0 1e-9
check twin_coupling_kind {lindex $rows 5 2} coupling
check twin_worst {lrange $worst 0 1} {outp outn}

# the larger net on the other side gives the other sign and the same worst
twin_netlist $scratch/twins_swapped.spice 1
lassign [twin::measure $scratch/twins_swapped.spice] rows worst
check twin_out_swapped {lindex $rows 4 5} -40.0 1e-9
check twin_worst_swapped {lrange $worst 0 1} {outp outn}
check twin_farads_suffix {twin::farads 2.5f} 2.5e-15 1e-24

# inputs that must fail
check_error twin_missing_file {twin::measure $scratch/absent.spice} "*cannot read*"
write_file $scratch/twins_no_outn.spice "Cinp inp avss 1f\nCinn inn avss 1f\nCa a avss 1f\nCan an avss 1f\nCb b avss 1f\nCbn bn avss 1f\nCip ip avss 1f\nCin in avss 1f\nCoutp outp avss 1f\n"
check_error twin_missing_net {twin::measure $scratch/twins_no_outn.spice} "*no capacitance on outn*"
write_file $scratch/twins_garbled.spice "Cinp inp avss 1f\nCinn inn avss one\n"
check_error twin_garbled_value {twin::measure $scratch/twins_garbled.spice} "*not understood*"
write_file $scratch/twins_short.spice "Cinp inp avss 1f\nCinn inn\n"
check_error twin_garbled_line {twin::measure $scratch/twins_short.spice} "*not understood*"
write_file $scratch/twins_empty.spice "* nothing\n"
check_error twin_empty {twin::measure $scratch/twins_empty.spice} "*no capacitor*"
