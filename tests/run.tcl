# tclsh tests/run.tcl, from the project's root
source [file join [file dirname [info script]] .. benches measure.tcl]

set passed 0
set failed 0
set scratch [file join [pwd] build tests]
file mkdir $scratch

proc check {name script expected {tolerance 0}} {
  global passed failed
  if {[catch {uplevel 1 $script} result]} {
    puts "FAIL $name: $result"
    incr failed
    return
  }
  if {$tolerance > 0 ? abs($result - $expected) <= $tolerance : $result eq $expected} {
    incr passed
  } else {
    puts "FAIL $name: got $result, expected $expected"
    incr failed
  }
}

proc check_error {name script pattern} {
  global passed failed
  if {[catch {uplevel 1 $script} result]} {
    if {[string match $pattern $result]} {
      incr passed
      return
    }
    puts "FAIL $name: wrong error: $result"
  } else {
    puts "FAIL $name: no error, got $result"
  }
  incr failed
}

proc write_file {path text} {
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
}

# distorted sines
proc sine_record {frequency cycles steps amplitudes} {
  set times {}
  set values {}
  set pi [expr {acos(-1)}]
  for {set n 0} {$n <= $cycles * $steps} {incr n} {
    set t [expr {$n / double($steps) / $frequency}]
    set value 0.3
    set harmonic 1
    foreach amplitude $amplitudes {
      set value [expr {$value + $amplitude * sin(2 * $pi * $harmonic * $frequency * $t + 0.1 * $harmonic)}]
      incr harmonic
    }
    lappend times $t
    lappend values $value
  }
  return [list $times $values]
}

lassign [sine_record 1e6 4 400 {1.0 0.0 0.01}] times values
check thd_third_at_minus_40 {measure::thd_db $times $values 1e6} -40.0 0.05
lassign [sine_record 1e6 4 400 {0.8 0.004 0.0 0.0 0.0008}] times values
check thd_second_and_fifth {measure::thd_db $times $values 1e6} [expr {10 * log10((0.004 ** 2 + 0.0008 ** 2) / 0.64)}] 0.05
lassign [sine_record 1e6 4 400 {1.0}] times values
check thd_clean_sine_below_minus_100 {expr {[measure::thd_db $times $values 1e6] < -100}} 1
check_error thd_short_record {measure::thd_db $times $values 1e5} "*shorter*"
check_error thd_uneven_lists {measure::thd_db [lrange $times 0 end-1] $values 1e6} "*differ*"

# settling of a first-order step, tau 100 ns, either sign
set times {}
set rising {}
set falling {}
for {set n 0} {$n <= 20000} {incr n} {
  set t [expr {$n * 0.1e-9}]
  lappend times $t
  set step [expr {$t < 0.2e-6 ? 0.0 : 1.0 - exp(-($t - 0.2e-6) / 100e-9)}]
  lappend rising [expr {0.8 * $step}]
  lappend falling [expr {-0.8 * $step}]
}
check settle_rising {measure::settle_time $times $rising 0.2e-6 0.8 0.01} [expr {100e-9 * log(100)}] 0.3e-9
check settle_falling {measure::settle_time $times $falling 0.2e-6 -0.8 0.01} [expr {100e-9 * log(100)}] 0.3e-9
set late $rising
lset late 15000 0.5
check settle_late_excursion {measure::settle_time $times $late 0.2e-6 0.8 0.01} [expr {15001 * 0.1e-9 - 0.2e-6}] 1e-12
check_error settle_never {measure::settle_time $times $rising 0.2e-6 2.0 0.01} "*never settles*"
check_error settle_zero_final {measure::settle_time $times $rising 0.2e-6 0.0 0.01} "*other than zero*"

# second-order step, 20 % overshoot, and a ramp of known slew, either sign
set zeta [expr {-log(0.2) / sqrt(acos(-1) ** 2 + log(0.2) ** 2)}]
set omega [expr {2 * acos(-1) * 20e6}]
set damped [expr {$omega * sqrt(1 - $zeta ** 2)}]
set times {}
set down {}
set up {}
set ramp {}
for {set n 0} {$n <= 4000} {incr n} {
  set t [expr {$n * 0.5e-9}]
  lappend times $t
  set s [expr {$t - 0.1e-6}]
  set unit [expr {$s <= 0 ? 0.0 : 1.0 - exp(-$zeta * $omega * $s) * (cos($damped * $s) + $zeta / sqrt(1 - $zeta ** 2) * sin($damped * $s))}]
  lappend down [expr {0.1 - 0.8 * $unit}]
  lappend up [expr {0.1 + 0.4 * $unit}]
  lappend ramp [expr {$s <= 0 ? 0.0 : min(0.8, 20e6 * $s)}]
}
check overshoot_falling {measure::overshoot_pct $times $down 0.1e-6 2e-6 0.1 -0.7} 20.0 0.1
check overshoot_rising {measure::overshoot_pct $times $up 0.1e-6 2e-6 0.1 0.5} 20.0 0.1
check overshoot_none {measure::overshoot_pct $times $ramp 0.1e-6 2e-6 0.0 0.8} 0.0 1e-9
check slew_ramp {measure::slew_rate $times $ramp 0.1e-6 0.0 0.8} 20e6 0.2e6
set falling_ramp {}
foreach value $ramp { lappend falling_ramp [expr {0.4 - $value}] }
check slew_falling_ramp {measure::slew_rate $times $falling_ramp 0.1e-6 0.4 -0.4} 20e6 0.2e6
check_error slew_never_reaches {measure::slew_rate $times $ramp 0.1e-6 0.0 1.6} "*never crosses*"
check_error overshoot_no_step {measure::overshoot_pct $times $ramp 0.1e-6 2e-6 0.3 0.3} "*other than its initial*"
check_error overshoot_empty_window {measure::overshoot_pct $times $ramp 3e-6 4e-6 0.0 0.8} "*no samples*"

# Tian probe on a loop of gain a, input impedance zin and output impedance zo
proc probe_runs {a zin zo} {
  # voltage injection: y = x + 1, (-a y - x) / zo = y / zin
  set denominator [measure::c_add [measure::c_add {1.0 0.0} $a] [measure::c_div $zo $zin]]
  set vy [measure::c_div {1.0 0.0} $denominator]
  set vx [measure::c_add $vy {-1.0 0.0}]
  # unit current into x with the probe shorted
  set admittance [measure::c_add [measure::c_div [measure::c_add {1.0 0.0} $a] $zo] [measure::c_div {1.0 0.0} $zin]]
  set v [measure::c_div {1.0 0.0} $admittance]
  set iy [measure::c_div $v $zin]
  set ivi [list [expr {-[lindex $iy 0]}] [expr {-[lindex $iy 1]}]]
  return [list $vx $vy $ivi]
}
set a {30.0 -40.0}
set zin {2000.0 -500.0}
set zo {800.0 300.0}
set expected [measure::c_div [measure::c_mul $a $zin] [measure::c_add $zin $zo]]
lassign [probe_runs $a $zin $zo] vx vy ivi
set gain [measure::tian_gain $vx $vy $ivi]
check tian_real {lindex $gain 0} [lindex $expected 0] 1e-9
check tian_imaginary {lindex $gain 1} [lindex $expected 1] 1e-9

# two-pole loop: 1000 / ((1 + jf/1k) (1 + jf/1M))
proc two_pole {frequency} {
  measure::c_div {1000.0 0.0} [measure::c_mul [list 1.0 [expr {$frequency / 1e3}]] [list 1.0 [expr {$frequency / 1e6}]]]
}
set frequencies {}
set gains {}
for {set n 0} {$n <= 300} {incr n} {
  set f [expr {10.0 ** (1 + $n / 50.0)}]
  lappend frequencies $f
  lappend gains [two_pole $f]
}
set p1 1e3
set p2 1e6
set b [expr {1.0 / $p1 ** 2 + 1.0 / $p2 ** 2}]
set c [expr {1.0 - 1000.0 ** 2}]
set square [expr {(-$b + sqrt($b ** 2 - 4 * $c / ($p1 ** 2 * $p2 ** 2))) / (2.0 / ($p1 ** 2 * $p2 ** 2))}]
set crossing [expr {sqrt($square)}]
set margin [expr {180.0 - (atan($crossing / $p1) + atan($crossing / $p2)) * 180.0 / acos(-1)}]
check pm_two_pole {lindex [measure::phase_margin $frequencies $gains] 0} $margin 0.2
check pm_two_pole_crossing {lindex [measure::phase_margin $frequencies $gains] 1} $crossing [expr {0.01 * $crossing}]
set inverted {}
foreach gain $gains { lappend inverted [list [expr {-[lindex $gain 0]}] [expr {-[lindex $gain 1]}]] }
check_error pm_positive_feedback {measure::phase_margin $frequencies $inverted} "*not negative feedback*"
set small {}
foreach gain $inverted { lappend small [list [expr {[lindex $gain 0] * 1e-4}] [expr {[lindex $gain 1] * 1e-4}]] }
check pm_below_unity_everywhere {lindex [measure::phase_margin $frequencies $small] 0} 180.0 1e-9
set unfinished [lrange $gains 0 100]
check_error pm_no_crossing_in_record {measure::phase_margin [lrange $frequencies 0 100] $unfinished} "*does not fall through unity*"
check_error pm_uneven {measure::phase_margin [lrange $frequencies 1 end] $gains} "*uneven*"

# three crossings, the worst one first and then last
proc polar {magnitude degrees} {
  set radians [expr {$degrees * acos(-1) / 180.0}]
  return [list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
}
set frequencies {1e3 1e4 1e5 1e6 1e7 1e8}
set worst_first [list [polar 10 0] [polar 2 -150] [polar 0.5 -150] [polar 2 -100] [polar 0.5 -100] [polar 0.1 -100]]
set worst_last [list [polar 10 0] [polar 2 -100] [polar 0.5 -100] [polar 2 -150] [polar 0.5 -150] [polar 0.1 -150]]
check pm_worst_first {lindex [measure::phase_margin $frequencies $worst_first] 0} 30.0 1e-9
check pm_worst_last {lindex [measure::phase_margin $frequencies $worst_last] 0} 30.0 1e-9

# largest of several figures, in both orders
check worst_max_first {measure::worst_max {vce_a 1.2 vce_b 0.7}} {vce_a 1.2}
check worst_max_last {measure::worst_max {vce_b 0.7 vce_a 1.2}} {vce_a 1.2}
check_error worst_max_empty {measure::worst_max {}} "*no figures*"

# reading files
write_file $scratch/table.txt " 1.0 2.0\n 2.0 4.5\n"
check read_table {llength [measure::read_table $scratch/table.txt 2]} 2
write_file $scratch/garbled.txt " 1.0 2.0\n 2.0 x4.5\n"
check_error read_table_garbled {measure::read_table $scratch/garbled.txt 2} "*not numeric*"
write_file $scratch/record.txt " 0.0 1.0\n 1.0 3.0\n 2.0 5.0\n 3.0 9.0\n"
check record_mean_from {lindex [measure::record $scratch/record.txt 1.0] 2} [expr {17.0 / 3}] 1e-12
check record_mean_window {lindex [measure::record $scratch/record.txt 1.0 2.0] 2} 4.0 1e-12
check_error record_too_short {measure::record $scratch/record.txt 4.0} "*ends before*"
check_error read_table_missing {measure::read_table $scratch/none.txt} "*no file*"
write_file $scratch/run.log "vcemax_q1           =  1.250000e+00 at=  3.100000e-06\nvcemax_q2 = 0.5\nother = 3\n"
check log_figures {measure::log_figures $scratch/run.log vcemax_*} {vcemax_q1 1.25 vcemax_q2 0.5}
write_file $scratch/bad.log "vcemax_q1 = nan\n"
check_error log_figures_garbled {measure::log_figures $scratch/bad.log vcemax_*} "*not a number*"

# the stability bench's own copies of skarn_core and skarn_afe
proc read_text {path} {
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

proc instance_lines {text cell} {
  regsub -all {\n\+} $text " " text
  set lines {}
  set inside 0
  foreach line [split $text "\n"] {
    regsub {\s\$\s.*$} $line "" line
    set words [regexp -all -inline {\S+} [string tolower $line]]
    if {[llength $words] == 0} { continue }
    if {[lindex $words 0] eq ".subckt"} {
      set inside [expr {[lindex $words 1] eq [string tolower $cell]}]
    } elseif {[lindex $words 0] eq ".ends"} {
      set inside 0
    } elseif {$inside && [string index [lindex $words 0] 0] eq "x"} {
      dict set lines [lindex $words 0] [lrange $words 1 end]
    }
  }
  if {[dict size $lines] == 0} { error "no instances of $cell" }
  return $lines
}

# differences of a copy against its original, after the copy's joint nets are renamed back
proc copy_drift {original copy renames} {
  set drift {}
  dict for {name words} $copy {
    set mapped {}
    foreach word $words {
      lappend mapped [expr {[dict exists $renames $word] ? [dict get $renames $word] : $word}]
    }
    if {![dict exists $original $name]} {
      lappend drift "$name is not in the original"
    } elseif {$mapped ne [dict get $original $name]} {
      lappend drift "$name differs"
    }
  }
  dict for {name words} $original {
    if {![dict exists $copy $name]} { lappend drift "$name is missing from the copy" }
  }
  return $drift
}

set bench [read_text benches/stability.sp]
set core_renames {cpr cp cnr cn cmr cm}
set afe_renames {fbp outp fbn outn skarn_core_probe skarn_core}
set core_original [instance_lines [read_text spice/skarn_core.spice] skarn_core]
set afe_original [instance_lines [read_text spice/skarn_afe.spice] skarn_afe]
check stability_core_copy {copy_drift $core_original [instance_lines $bench skarn_core_probe] $core_renames} {}
check stability_afe_copy {copy_drift $afe_original [instance_lines $bench skarn_afe_probe] $afe_renames} {}
set drifted [string map {"xgain2 b bn vrb ip in" "xgain2 b bn vrb in ip"} $bench]
check stability_copy_swapped_nets {copy_drift $core_original [instance_lines $drifted skarn_core_probe] $core_renames} {{xgain2 differs}}
set shortened [regsub {\nxcomp [^\n]*} $bench ""]
check stability_copy_missing_instance {copy_drift $core_original [instance_lines $shortened skarn_core_probe] $core_renames} {{xcomp is missing from the copy}}
check_error stability_copy_no_subcircuit {instance_lines $bench skarn_absent_probe} "*no instances*"

# the open-loop bench's copy of skarn_afe, with the feedback ends and the core's supply brought out
set coa_bench [read_text benches/coa.sp]
check coa_afe_copy {copy_drift $afe_original [instance_lines $coa_bench skarn_afe_open] {fbp outp fbn outn avddcore avdd}} {}

# gate netlist to SPICE
set kit [file join $scratch kit.spice]
write_file $kit ".subckt cell_inv Y A VDD VSS\n.ends\n.subckt cell_dff Q CLK D VDD VSS\n.ends\n"
write_file $scratch/good.blif ".model top\n.inputs a clk\n.outputs q\n.names \$false\n.gate cell_inv A=a Y=n\[1\]\n.gate cell_dff D=n\[1\] CLK=clk Q=q\n.end\n"
proc blif2spice {name} {
  global scratch kit
  exec tclsh scripts/blif2spice.tcl $scratch/$name.blif $kit $scratch/$name.spice
  set channel [open $scratch/$name.spice r]
  set text [read $channel]
  close $channel
  return [lrange [split [string trim $text] "\n"] 1 end]
}
check blif2spice_port_order {blif2spice good} [list ".subckt top a clk q dvdd dvss" "x1 n_n_1_ a dvdd dvss cell_inv" "x2 q clk n_n_1_ dvdd dvss cell_dff" ".ends top"]
write_file $scratch/logic.blif ".model top\n.inputs a\n.outputs q\n.names a q\n1 1\n.end\n"
check_error blif2spice_logic_left {blif2spice logic} "*logic function*"
write_file $scratch/missing.blif ".model top\n.inputs a\n.outputs q\n.gate cell_dff D=a Q=q\n.end\n"
check_error blif2spice_open_pin {blif2spice missing} "*no net on its pin CLK*"

# drawn core for the benches
proc extracted_core {text} {
  global scratch
  write_file $scratch/magic.spice $text
  exec tclsh scripts/extracted_core.tcl $scratch/magic.spice $scratch/core.spice
  set channel [open $scratch/core.spice r]
  set lines [split [string trim [read $channel]] "\n"]
  close $channel
  return [lrange $lines 1 end]
}
set magic ".subckt core a b avss\nX1 a b e1 avss npn13g2 nx=4\nX2 e1 avss avss rppd l=3u w=0.5u\nC1 a avss 1.5f\n.ends core\n"
check extracted_core_selft_off {lindex [extracted_core $magic] 1} "X1 a b e1 avss npn13g2 nx=4 selft=0"
check extracted_core_rest_kept {lrange [extracted_core $magic] 2 end} [list "X2 e1 avss avss rppd l=3u w=0.5u" "C1 a avss 1.5f" ".ends core"]
check_error extracted_core_short_line {extracted_core [string map {"e1 avss npn13g2" "avss npn13g2"} $magic]} "*not understood*"
check_error extracted_core_no_capacitance {extracted_core [string map {"C1 a avss 1.5f\n" ""} $magic]} "*no extracted capacitance*"
check_error extracted_core_no_transistor {extracted_core [string map {"npn13g2 nx=4" "pnpmpa a=1p"} $magic]} "*no npn13G2*"
check_error extracted_core_missing {exec tclsh scripts/extracted_core.tcl $scratch/absent.spice $scratch/core.spice} "*cannot read*"

# operating-point hints of the three corners
proc ic_file {name nodes} {
  global scratch
  set lines {"* settled state"}
  dict for {node value} $nodes { lappend lines ".ic v($node) = $value" }
  write_file $scratch/$name.ic "[join $lines "\n"]\n"
  return $scratch/$name.ic
}
proc ic_set {extra shift} {
  set nodes {}
  for {set n 0} {$n < 10} {incr n} { dict set nodes xdut.n$n [expr {0.1 * $n + $shift}] }
  return [dict merge $nodes $extra]
}
proc nodeset_line {path node} {
  set channel [open $path r]
  set lines [split [read $channel] "\n"]
  close $channel
  set found [lsearch -inline -glob $lines ".nodeset v($node)=*"]
  return [string range $found [string length ".nodeset v($node)="] end]
}
set corner_ic {}
foreach {corner shift} {tt 0.0 slow 0.1 fast -0.2} {
  lappend corner_ic [ic_file corner_$corner [ic_set [list xdut.xbias.base 0.5] $shift]]
}
exec tclsh scripts/nodesets.tcl {*}$corner_ic $scratch/plain.inc
check nodeset_corners {nodeset_line $scratch/plain.inc xdut.n2} "{0.2 + nodeset_slow * 0.1 + nodeset_fast * -0.2}"
check nodeset_flat {nodeset_line $scratch/plain.inc xdut.xbias.base} 0.5
check_error nodeset_missing {exec tclsh scripts/nodesets.tcl {*}[lrange $corner_ic 0 1] $scratch/absent.ic $scratch/none.inc} "*cannot read*"
check_error nodeset_arguments {exec tclsh scripts/nodesets.tcl {*}$corner_ic} "*usage*"

# the input buffer as its generator writes it
exec tclsh spice/core/skarn_inbuf.tcl $scratch/skarn_inbuf.spice
check inbuf_generated {expr {[read_text $scratch/skarn_inbuf.spice] eq [read_text spice/core/skarn_inbuf.spice]}} 1
check inbuf_units {llength [regexp -all -inline -line {^xq[0-9][pn]?\S* .*npn13G2} [read_text $scratch/skarn_inbuf.spice]]} 156

# reports of the OpenROAD flow
source scripts/flow_reports.tcl
set timing "Startpoint: en_meta (rising edge-triggered flip-flop clocked by clk)\n            0.6048   slack (MET)\n\nworst slack max 38.8068\nworst slack min 0.1088\n"
write_file $scratch/timing.rpt $timing
check flow_slacks {flowreport::slacks $scratch/timing.rpt} {setup 38.8068 hold 0.1088}
write_file $scratch/timing_negative.rpt "worst slack max -1.2500\nworst slack min 0.3000\n"
check flow_slacks_sign {dict get [flowreport::slacks $scratch/timing_negative.rpt] setup} -1.25
check flow_worst_fast_last {flowreport::worst {slow 0.6069 fast 0.1088}} 0.1088
check flow_worst_fast_first {flowreport::worst {fast 0.1088 slow 0.6069}} 0.1088
check flow_worst_negative {flowreport::worst {slow 0.3 fast -0.2}} -0.2
check_error flow_worst_empty {flowreport::worst {}} "*no corner*"
check_error flow_slacks_missing {flowreport::slacks $scratch/absent.rpt} "*no report*"
write_file $scratch/timing_inf.rpt "worst slack max INF\nworst slack min 0.1\n"
check_error flow_slacks_unconstrained {flowreport::slacks $scratch/timing_inf.rpt} "*not a number*"
write_file $scratch/timing_short.rpt "worst slack max 38.8068\n"
check_error flow_slacks_no_hold {flowreport::slacks $scratch/timing_short.rpt} "*no hold slack*"
write_file $scratch/timing_twice.rpt "worst slack max 1.0\nworst slack min 0.1\nworst slack min 0.2\n"
check_error flow_slacks_twice {flowreport::slacks $scratch/timing_twice.rpt} "*two hold*"

set markers "violation type: Metal Spacing\n\tsrcs: net:_17_\n\tbbox = (74.3000, 69.4450) - (74.5050, 69.6200) on Layer Metal2\nviolation type: Short\n\tsrcs: net:_03_ net:_21_\n\tbbox = (30.1000, 40.2000) - (30.3000, 40.4000) on Layer Metal3\n"
write_file $scratch/route_drc.rpt $markers
write_file $scratch/route.log "\[INFO DRT-0199\]   Number of violations = 9.\n\[INFO DRT-0199\]   Number of violations = 2.\n"
check flow_route_markers {flowreport::route_violations $scratch/route_drc.rpt $scratch/route.log} 2
write_file $scratch/route_clean.rpt ""
write_file $scratch/route_clean.log "\[INFO DRT-0199\]   Number of violations = 9.\n\[INFO DRT-0199\]   Number of violations = 0.\n"
check flow_route_clean {flowreport::route_violations $scratch/route_clean.rpt $scratch/route_clean.log} 0
check_error flow_route_count_differs {flowreport::route_violations $scratch/route_clean.rpt $scratch/route.log} "*0 markers*counts 2*"
write_file $scratch/route_garbled.rpt "violation type: Short\nbbox = (1, 2) - (3, 4)\n"
check_error flow_route_garbled {flowreport::route_violations $scratch/route_garbled.rpt $scratch/route.log} "*line 2 is not understood*"
write_file $scratch/route_nocount.log "\[INFO DRT-0195\] Start detail routing.\n"
check_error flow_route_no_count {flowreport::route_violations $scratch/route_clean.rpt $scratch/route_nocount.log} "*no count*"
check_error flow_route_missing {flowreport::route_violations $scratch/absent.rpt $scratch/route.log} "*no report*"

write_file $scratch/antenna.log "\[INFO ANT-0002\] Found 3 net violations.\n\[INFO ANT-0001\] Found 4 pin violations.\n\[INFO ANT-0002\] Found 1 net violations.\n\[INFO ANT-0001\] Found 2 pin violations.\n"
check flow_antenna_last_check {flowreport::antenna_violations $scratch/antenna.log} 3
check_error flow_antenna_none {flowreport::antenna_violations $scratch/route.log} "*no antenna check*"
check_error flow_antenna_missing {flowreport::antenna_violations $scratch/absent.log} "*no report*"

set item " <item>\n  <category>'M1.b'</category>\n  <values>\n   <value>edge-pair: (0,0;1,0)/(0,1;1,1)</value>\n  </values>\n </item>\n"
write_file $scratch/drc.lyrdb "<?xml version=\"1.0\"?>\n<report-database>\n <categories>\n </categories>\n <items>\n$item$item </items>\n</report-database>\n"
check flow_drc_items {flowreport::drc_items $scratch/drc.lyrdb} 2
write_file $scratch/drc_clean.lyrdb "<report-database>\n <items>\n </items>\n</report-database>\n"
check flow_drc_clean {flowreport::drc_items $scratch/drc_clean.lyrdb} 0
write_file $scratch/drc_cut.lyrdb "<report-database>\n <items>\n$item"
check_error flow_drc_truncated {flowreport::drc_items $scratch/drc_cut.lyrdb} "*not a complete*"
check_error flow_drc_missing {flowreport::drc_items $scratch/absent.lyrdb} "*no report*"

# the flow script refuses to start without its tools and folders
check_error flow_no_flow_home {exec env -u FLOW_HOME tclsh scripts/flow.tcl $scratch/flow} "*FLOW_HOME is not set*"
check_error flow_work_in_flow_home {exec tclsh scripts/flow.tcl $env(FLOW_HOME)/skarn} "*outside*"
check_error flow_work_committed {exec tclsh scripts/flow.tcl flow/work} "*under build/*"

# the datasheet's electrical table
source scripts/electrical_table.tcl
write_file $scratch/values.csv "row,where,value,unit,netlist\nwake_vce,tt iwake=200u,1.1487,V,schematic\nwake_vce,tt iwake=-200u,1.1417,V,schematic\nbandwidth,slow,54.03,MHz,schematic\nbandwidth,tt,61.04,MHz,schematic\noffset_sigma,\"tt, sigma of 20 samples\",2.306,,schematic\n"
set values [electrical::read_values $scratch/values.csv]
check electrical_worst_max_first {electrical::worst $values wake_vce tt max} 1.1487
check electrical_worst_min_second {electrical::worst $values wake_vce tt min} 1.1417
write_file $scratch/values_swapped.csv "row,where,value,unit,netlist\nwake_vce,tt iwake=-200u,1.1417,V,schematic\nwake_vce,tt iwake=200u,1.1487,V,schematic\n"
set swapped [electrical::read_values $scratch/values_swapped.csv]
check electrical_worst_max_second {electrical::worst $swapped wake_vce tt max} 1.1487
check electrical_worst_min_first {electrical::worst $swapped wake_vce tt min} 1.1417
check electrical_corner_apart {electrical::worst $values bandwidth slow min} 54.03
check electrical_quoted_where {electrical::worst $values offset_sigma tt max} 2.306
check electrical_not_run {electrical::worst $values bandwidth fast min} {}
check_error electrical_missing_row {electrical::worst $values thd tt max} "*no row thd*"
check_error electrical_missing_file {electrical::read_values $scratch/absent.csv} "*no file*"
lassign [sine_record 1e6 4 400 {1.0 0.0 0.01}] times values
check harmonic_third {measure::harmonic_db $times $values 1e6 3} -40.0 0.05
check harmonic_second_absent {expr {[measure::harmonic_db $times $values 1e6 2] < -100}} 1
lassign [sine_record 1e6 4 400 {0.8 0.008}] times values
check harmonic_second {measure::harmonic_db $times $values 1e6 2 2} -40.0 0.05
check_error harmonic_fundamental {measure::harmonic_db $times $values 1e6 1} "*not above*"
check_error harmonic_short_record {measure::harmonic_db $times $values 1e5 3} "*shorter*"

# largest difference against a reference, with the larger error first and then last
proc bumped_record {first second} {
  set times {}
  set values {}
  set reference {}
  for {set n 0} {$n <= 100} {incr n} {
    set t [expr {$n * 1e-9}]
    set value [expr {0.5 * sin(2 * acos(-1) * 1e7 * $t)}]
    lappend times $t
    lappend reference $value
    lappend values [expr {$value + ($n == 20 ? $first : 0.0) + ($n == 80 ? $second : 0.0)}]
  }
  return [list $times $values $reference]
}
lassign [bumped_record 0.02 -0.005] times values reference
check difference_first {measure::difference_pct $times $values $times $reference} 4.0 1e-9
lassign [bumped_record 0.005 -0.02] times values reference
check difference_last {measure::difference_pct $times $values $times $reference} 4.0 1e-9
check_error difference_short_record {measure::difference_pct [lrange $times 0 50] [lrange $values 0 50] $times $reference} "*does not span*"
check_error difference_uneven {measure::difference_pct $times [lrange $values 1 end] $times $reference} "*differ*"
check_error difference_zero_reference {measure::difference_pct $times $values $times [lrepeat 101 0.0]} "*zero throughout*"

# delay beyond two poles, from an inverting response
proc delayed_response {delay} {
  set rows {}
  set w0 [expr {2 * acos(-1) * 60e6}]
  for {set n 0} {$n <= 150} {incr n} {
    set f [expr {1e5 * 10 ** ($n / 50.0)}]
    set w [expr {2 * acos(-1) * $f}]
    set denominator [list [expr {1.0 - ($w / $w0) ** 2}] [expr {$w / ($w0 * 0.7)}]]
    set response [measure::c_div [list -2000.0 0.0] $denominator]
    lappend rows [list $f {*}[measure::c_mul $response [list [expr {cos($w * $delay)}] [expr {-sin($w * $delay)}]]]]
  }
  return $rows
}
set w0 [expr {2 * acos(-1) * 60e6}]
check delay_lagging {measure::excess_delay [delayed_response 1.25e-9] $w0 0.7 75e6} 1.25e-9 1e-12
check delay_leading {measure::excess_delay [delayed_response -0.5e-9] $w0 0.7 75e6} -0.5e-9 1e-12
check_error delay_few_points {measure::excess_delay [delayed_response 1e-9] $w0 0.7 1.05e5} "*fewer than three*"
check_error delay_short_row {measure::excess_delay {{1e5 -2000.0 0.0} {1e6 -2000.0}} $w0 0.7 75e6} "*real and imaginary*"
check_error delay_no_poles {measure::excess_delay [delayed_response 1e-9] 0.0 0.7 75e6} "*not positive*"

# the loop with its delay inside, fitted back from its own closed form, from guesses on either side
proc loop_rows {wu wp delay} {
  set rows {}
  for {set n 0} {$n <= 150} {incr n} {
    set f [expr {1e5 * 10 ** ($n / 50.0)}]
    set h [measure::delayed_loop $wu $wp $delay [expr {2 * acos(-1) * $f}]]
    lappend rows [list $f [expr {-2000.0 * [lindex $h 0]}] [expr {-2000.0 * [lindex $h 1]}]]
  }
  return $rows
}
set rows [loop_rows 2.6e8 6.0e8 0.8e-9]
check loop_dc {lindex [measure::delayed_loop 2.6e8 6.0e8 0.8e-9 1.0] 0} 1.0 1e-6
lassign [measure::loop_fit $rows 2.0e8 5.0e8 1.2e-9 75e6] wu wp delay
check loop_fit_low {expr {abs($wu / 2.6e8 - 1) < 0.005 && abs($wp / 6.0e8 - 1) < 0.005 && abs($delay / 0.8e-9 - 1) < 0.005}} 1
lassign [measure::loop_fit $rows 3.2e8 7.5e8 0.5e-9 75e6] wu wp delay
check loop_fit_high {expr {abs($wu / 2.6e8 - 1) < 0.005 && abs($wp / 6.0e8 - 1) < 0.005 && abs($delay / 0.8e-9 - 1) < 0.005}} 1
lassign [measure::loop_fit $rows 0.5e8 6.0e8 0.8e-9 75e6] wu wp delay
check loop_fit_bounded {expr {$wu <= 4.0 * 0.5e8 * 1.0001}} 1
check_error loop_fit_guess {measure::loop_fit $rows 2.0e8 -5.0e8 1.2e-9 75e6} "*not positive*"
check_error loop_fit_few_points {measure::loop_fit $rows 2.0e8 5.0e8 1.2e-9 1.05e5} "*fewer than three*"
check_error loop_fit_short_row {measure::loop_fit {{1e5 -2000.0 0.0} {1e6 -2000.0}} 2.0e8 5.0e8 1.2e-9 75e6} "*real and imaginary*"
write_file $scratch/values_garbled.csv "row,where,value,unit,netlist\nbandwidth,tt,61.0x,MHz,schematic\n"
check_error electrical_garbled {electrical::read_values $scratch/values_garbled.csv} "*not a number*"
write_file $scratch/values_nocorner.csv "row,where,value,unit,netlist\nbandwidth,typical,61.0,MHz,schematic\n"
check_error electrical_no_corner {electrical::read_values $scratch/values_nocorner.csv} "*names no corner*"
check_error electrical_no_header {electrical::read_values $scratch/values_nocorner.csv.absent} "*no file*"

# -3 dB point and two-pole fit of 1 / (1 + s / (w0 q) + s^2 / w0^2), from 100 kHz at 50 points a decade
proc second_order {f0 q {gain 1.0}} {
  set frequencies {}
  set magnitudes {}
  for {set n 0} {$n <= 200} {incr n} {
    set x [expr {1e5 * 10 ** ($n / 50.0) / $f0}]
    lappend frequencies [expr {$x * $f0}]
    lappend magnitudes [expr {$gain / hypot(1.0 - $x * $x, $x / $q)}]
  }
  return [list $frequencies $magnitudes]
}
lassign [second_order 50e6 [expr {sqrt(0.5)}] 2000.0] frequencies magnitudes
check corner_butterworth {measure::corner_frequency $frequencies $magnitudes} 50e6 0.2e6
check fit_butterworth_w0 {lindex [measure::two_pole_fit $frequencies $magnitudes 62.5e6] 0} [expr {2 * acos(-1) * 50e6}] 1e5
check fit_butterworth_q {lindex [measure::two_pole_fit $frequencies $magnitudes 62.5e6] 1} [expr {sqrt(0.5)}] 1e-4
lassign [second_order 40e6 0.5] frequencies magnitudes
check corner_double_pole {measure::corner_frequency $frequencies $magnitudes} [expr {40e6 * sqrt(sqrt(2) - 1)}] 0.2e6
check fit_double_pole_w0 {lindex [measure::two_pole_fit $frequencies $magnitudes 40e6] 0} [expr {2 * acos(-1) * 40e6}] 1e5
check fit_double_pole_q {lindex [measure::two_pole_fit $frequencies $magnitudes 40e6] 1} 0.5 1e-4
lassign [second_order 60e6 0.9] frequencies magnitudes
check fit_peaking_q {lindex [measure::two_pole_fit $frequencies $magnitudes 100e6] 1} 0.9 1e-4
check corner_six_db {measure::corner_frequency $frequencies $magnitudes 6.0} [expr {60e6 * sqrt(1.0 - 0.5 / 0.81 + sqrt((1.0 - 0.5 / 0.81) ** 2 + 3.0))}] 0.3e6
set one_pole {}
foreach f $frequencies { lappend one_pole [expr {1.0 / hypot(1.0, $f / 50e6)}] }
check_error fit_one_pole {measure::two_pole_fit $frequencies $one_pole 62.5e6} "*one pole*"
check_error fit_too_few_points {measure::two_pole_fit $frequencies $magnitudes 1.05e5} "*fewer than three*"
check_error corner_never_falls {measure::corner_frequency [lrange $frequencies 0 50] [lrange $magnitudes 0 50]} "*never falls*"
check_error corner_uneven {measure::corner_frequency $frequencies [lrange $magnitudes 1 end]} "*uneven*"
check_error corner_zero_reference {measure::corner_frequency $frequencies [lreplace $magnitudes 0 0 0.0]} "*zero*"
write_file $scratch/response.txt " 1.0e5 -2.0e3 1.0\n 1.0e8 -1.0e3 -1.0e3\n"
check response_magnitude {lindex [measure::response $scratch/response.txt] 1 1} [expr {hypot(1e3, 1e3)}] 1e-6
write_file $scratch/response.txt " 1.0e5 -2.0e3 1.0\n 1.0e8 -1.0e3\n"
check_error response_short_line {measure::response $scratch/response.txt} "*columns*"
write_file $scratch/response.txt " 1.0e5 -2.0e3 1.0\n 1.0e8 -1.0e3 x\n"
check_error response_garbled {measure::response $scratch/response.txt} "*not numeric*"

# cubic through a compressing transfer curve, and its odd part reversed
set currents {}
set compressing {}
set expanding {}
for {set n -10} {$n <= 10} {incr n} {
  set x [expr {$n * 40e-6}]
  lappend currents $x
  lappend compressing [expr {0.01 - 2000.0 * $x + 5e3 * $x ** 2 + 4e7 * $x ** 3}]
  lappend expanding [expr {0.01 + 2000.0 * $x + 5e3 * $x ** 2 + 4e7 * $x ** 3}]
}
lassign [measure::cubic_fit $currents $compressing] g0 g1 g2 g3
check cubic_offset {set g0} 0.01 1e-9
check cubic_linear {set g1} -2000.0 1e-6
check cubic_square {set g2} 5e3 1e-3
check cubic_cube {set g3} 4e7 1.0
check cubic_term_compressing {expr {$g3 / $g1}} -2e4 0.01
check cubic_term_expanding {expr {[lindex [measure::cubic_fit $currents $expanding] 3] / [lindex [measure::cubic_fit $currents $expanding] 1]}} 2e4 0.01
check_error cubic_four_points {measure::cubic_fit [lrange $currents 0 3] [lrange $compressing 0 3]} "*five points*"
check_error cubic_uneven {measure::cubic_fit $currents [lrange $compressing 1 end]} "*uneven*"
check_error cubic_no_range {measure::cubic_fit {0 0 0 0 0} {1 2 3 4 5}} "*no input range*"
check_error cubic_one_input {measure::cubic_fit {1e-4 1e-4 1e-4 1e-4 1e-4} {1 2 3 4 5}} "*singular*"

# bisection of a rising function, and targets beyond either end
proc saturating {x} { expr {100.0 * $x / ($x + 1.0)} }
check rising_middle {measure::fit_rising saturating 0.01 100.0 50.0} 1.0 0.01
check rising_quarter {measure::fit_rising saturating 0.01 100.0 20.0 16} 0.25 0.001
check rising_below_range {measure::fit_rising saturating 0.01 100.0 0.5} 0.01
check rising_above_range {measure::fit_rising saturating 0.01 100.0 99.5} 100.0
check_error rising_reversed_range {measure::fit_rising saturating 100.0 0.01 50.0} "*not rising*"

# the model's parameter file
source [file join [file dirname [info script]] .. benches model.tcl]
write_file $scratch/model.params "RM = 2000\nQ = 0.7\n\nW0 = 3.1e8\n"
check parameters_read {read_parameters $scratch/model.params} {RM 2000 Q 0.7 W0 3.1e8}
check parameters_round_trip {read_parameters $scratch/model.params} [dict create {*}[string map {= ""} [parameter_text {RM 2000 Q 0.7 W0 3.1e8}]]]
write_file $scratch/model.params "RM = 2000\nQ 0.7\n"
check_error parameters_no_equals {read_parameters $scratch/model.params} "*line 2 is not NAME = number*"
write_file $scratch/model.params "RM = 2k\n"
check_error parameters_suffix {read_parameters $scratch/model.params} "*line 1 is not NAME = number*"
write_file $scratch/model.params "RM = 2000\nRM = 2100\n"
check_error parameters_twice {read_parameters $scratch/model.params} "*RM twice*"
write_file $scratch/model.params "\n"
check_error parameters_empty {read_parameters $scratch/model.params} "*no parameters*"
check_error parameters_missing {read_parameters $scratch/absent.params} "*cannot read*"

# the model at known parameters: a loop of wu 2.2e8/s, wp 6.4e8/s and 1.5 ns, 20 V/us, and its
# response from its own sweep against the loop's closed form
set known [dict create RM 2000.0 A3 0.0 B3 0.0 WU 2.2e8 WP 6.4e8 DELAY 1.5e-9 \
  SLEW 20e6 WINDUP 0.1 VCM 1.16 T_BIAS 0.4e-6 TAU_ON 50e-9 TAU_OFF 30e-9 AVDD 2.5 DVDD 1.2]
proc loop_response {frequency} {
  global known
  set h [measure::delayed_loop [dict get $known WU] [dict get $known WP] [dict get $known DELAY] [expr {2 * acos(-1) * $frequency}]]
  return [list [expr {-2000.0 * [lindex $h 0]}] [expr {-2000.0 * [lindex $h 1]}]]
}
# at a tenth of the step the input's interpolation between samples costs nothing; at the step of
# 1 ns it costs about 2 % at 60 MHz
foreach {step tolerance} {1e-10 0.005 1e-9 0.03} {
  run_model [pwd] $scratch/model [dict merge $known [list WAVE sweep OUT model_sweep.txt F_START 5e6 F_STOP 80e6 PER_DECADE 20 STEP $step]]
  set rows [measure::read_table $scratch/model/model_sweep.txt 3]
  set largest 0.0
  foreach row $rows {
    lassign $row f real imaginary
    lassign [loop_response $f] exact_real exact_imaginary
    set largest [expr {max($largest, hypot($real - $exact_real, $imaginary - $exact_imaginary) / 2000.0)}]
  }
  check model_response_step_$step {expr {$largest < $tolerance}} 1
}
check model_sweep_points {llength $rows} 25
check model_inverting {expr {[lindex $rows 0 1] < 0}} 1
check model_transimpedance {expr {-[lindex $rows 0 1]}} [expr {-[lindex [loop_response 5e6] 0]}] 2.0

lassign [model_record [pwd] $scratch/model $known [step_settings 400e-6 450e-9]] times values
lassign [step_figures $times $values 50e-9] slew overshoot final
check model_slew {set slew} 20e6 0.2e6
check model_final {set final} -0.8 1e-3
check model_step_delayed {expr {[measure::sample_at $times $values 51e-9] == 0.0 && [measure::sample_at $times $values 53e-9] < 0.0}} 1
lassign [model_record [pwd] $scratch/model [dict replace $known DELAY 0.2e-9] [step_settings 400e-6 450e-9]] times values
check model_step_short_delay {expr {[measure::sample_at $times $values 51e-9] < 0.0}} 1

# the linear loop at 1 ns against the same loop at a twentieth of that, on a small 2 ns ramp; the
# delay's interpolation between stored errors costs under 1 % of the step
set linear [dict replace $known SLEW 1e12 WINDUP 10.0]
lassign [model_record [pwd] $scratch/model $linear [step_settings 1e-6 300e-9]] times values
lassign [model_record [pwd] $scratch/fine [dict replace $linear STEP 5e-11] [step_settings 1e-6 300e-9]] fine_times fine_values
check model_linear_step_fine {measure::difference_pct $times $values $fine_times $fine_values} 0.0 1.0

# the input stage's cubic: the third harmonic rises with it and with frequency
proc third {b3 frequency} {
  global known scratch
  lassign [model_record [pwd] $scratch/model [dict replace $known B3 $b3 SLEW 1e12 WINDUP 10.0] [sine_settings 400e-6 $frequency 0 [expr {2.0 / $frequency}]]] times values
  return [measure::harmonic_db $times $values $frequency 3]
}
set third_1 [third 10.0 1e6]
check model_cubic_doubled {expr {[third 20.0 1e6] - $third_1}} 6.02 0.3
check model_cubic_frequency {expr {[third 10.0 2e6] - $third_1}} 18.06 1.0
check model_cubic_none {expr {[third 0.0 1e6] < -150}} 1
check_error model_parameter_missing {run_model [pwd] $scratch/model [dict merge [dict remove $known SLEW] {WAVE sweep}]} "*missing or out of range*"
check_error model_no_delay {run_model [pwd] $scratch/model [dict merge [dict replace $known DELAY 0.0] {WAVE sweep}]} "*missing or out of range*"
check_error model_record_unset {run_model [pwd] $scratch/model [dict merge $known {WAVE step}]} "*not set*"
source [file join [file dirname [info script]] logic_test.tcl]
source [file join [file dirname [info script]] wake_test.tcl]
source [file join [file dirname [info script]] twin_nets_test.tcl]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
