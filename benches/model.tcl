# The model's parameters reach Icarus as -P overrides of the bench's parameters, one
# -Pskarn_model_bench.NAME=value for each NAME = value line of skarn_channel.params, which this run
# writes in $SIGNOFF_DIR from the transistors at its corner. The bench hands each value to the model.
source [file join [file dirname [info script]] measure.tcl]

set full_scale 400e-6
set edge 2e-9
set delay 50e-9
set record 450e-9
set bias_on 100e-9
set release 1.1e-6
set power_down 1.5e-6
set ngspice_errors {(?i)^.*(\merror\M|aborted|timestep too small|singular matrix).*$}

proc fail {message} {
  puts stderr "model: $message"
  exit 1
}

proc write_text {path text} {
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
}

# NAME = value lines, as a dictionary
proc read_parameters {path} {
  if {[catch {open $path r} channel]} { measure::fail "cannot read $path" }
  set parameters {}
  set number 0
  while {[gets $channel line] >= 0} {
    incr number
    if {[string trim $line] eq ""} { continue }
    if {![regexp {^\s*([A-Z][A-Z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
      close $channel
      measure::fail "$path line $number is not NAME = number: $line"
    }
    if {[dict exists $parameters $name]} {
      close $channel
      measure::fail "$path gives $name twice"
    }
    dict set parameters $name $value
  }
  close $channel
  if {[dict size $parameters] == 0} { measure::fail "$path holds no parameters" }
  return $parameters
}

proc parameter_text {parameters} {
  set text ""
  dict for {name value} $parameters { append text "$name = $value\n" }
  return $text
}

# the bench compiled with its overrides and run in a folder; its files stay there
proc run_model {root folder parameters} {
  file mkdir $folder
  set overrides {}
  dict for {name value} $parameters { lappend overrides -Pskarn_model_bench.$name=$value }
  set sources [list $root/benches/model_bench.sv $root/model/skarn_channel.sv $root/rtl/skarn_seq.sv]
  if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $folder/bench.vvp {*}$overrides -s skarn_model_bench {*}$sources 2>@1} output]} {
    measure::fail "iverilog failed: $output"
  }
  set here [pwd]
  cd $folder
  set status [catch {exec vvp -n bench.vvp 2>@1} output]
  cd $here
  if {$status || [regexp -nocase {fatal|error} $output]} { measure::fail "the model run failed: $output" }
}

# slew and overshoot of a step record that starts at the step's delay
proc step_figures {path delay} {
  lassign [measure::record $path [expr {$delay - 30e-9}] [expr {$delay - 1e-9}]] - - initial
  lassign [measure::record $path 350e-9] times values final
  set slew [measure::slew_rate $times $values $delay $initial $final]
  set overshoot [measure::overshoot_pct $times $values $delay [lindex $times end] $initial $final]
  return [list $slew $overshoot $final]
}

proc model_overshoot {root folder parameters delay windup} {
  dict set parameters WINDUP $windup
  dict set parameters SWEEP 0
  run_model $root $folder $parameters
  return [lindex [step_figures $folder/model_step.txt $delay] 1]
}

proc deck {path title body} {
  global env root
  set text "$title\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
  append text ".include $root/spice/skarn_afe.spice\n.include $root/benches/sources.inc\n$body"
  write_text $path $text
}

proc spice {name} {
  global env ngspice_errors
  set here [pwd]
  cd $env(SIGNOFF_DIR)
  set status [catch {exec ngspice -b -o $name.log $name.sp 2>@1} output]
  cd $here
  set log [file join $env(SIGNOFF_DIR) $name.log]
  if {$status} { fail "ngspice failed on $name.sp: $output" }
  if {[catch {open $log r} channel]} { fail "ngspice left no log for $name.sp" }
  set text [read $channel]
  close $channel
  if {[regexp -line $ngspice_errors $text line]} { fail "$name.sp: $line" }
  if {![string match "*${name}_done*" $text]} { fail "$name.sp stopped before its end" }
}

if {[file normalize [info script]] ne [file normalize $argv0]} { return }

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_DVDD} {
  if {![info exists env($name)]} { fail "$name is not set" }
}
set root [pwd]
set dir $env(SIGNOFF_DIR)

# transfer curve, output common mode and small signal
deck $dir/model_ac.sp "skarn-sense model: small signal and transfer curve of skarn_afe" [string map [list @ROOT@ $root @HALF@ [expr {$full_scale / 2}] @TENTH@ [expr {$full_scale / 20}]] {
.include @ROOT@/build/nodeset.inc
vbiasen bias_en 0 {dvdd}
vclamp clamp 0 0
idiff inn inp dc 0 ac 0.5
xdut inp inn outp outn bias_en clamp avdd 0 dvdd 0 skarn_afe
.control
dc idiff -@HALF@ @HALF@ @TENTH@
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
wrdata model_dc.txt vod
meas dc vocm_zero find vocm at=0
ac dec 50 100k 1g
let zt = v(outp) - v(outn)
wrdata model_ac.txt zt
echo model_ac_done
.endc
.end
}]

# full-scale step
deck $dir/model_step.sp "skarn-sense model: full-scale step of skarn_afe" [string map [list @ROOT@ $root @HALF@ [expr {$full_scale / 2}] @DELAY@ $delay @RISE@ [expr {$delay + $edge}] @RECORD@ $record] {
.include @ROOT@/build/nodeset.inc
vbiasen bias_en 0 {dvdd}
vclamp clamp 0 0
idiff inn inp pwl(0 0 @DELAY@ 0 @RISE@ @HALF@)
xdut inp inn outp outn bias_en clamp avdd 0 dvdd 0 skarn_afe
.option method=gear
.control
save outp outn
tran 1n @RECORD@ 0 1n
let vod = v(outp) - v(outn)
wrdata transistor_step.txt vod
echo model_step_done
.endc
.end
}]

# bias start-up under the clamp, release and power-down, as the sequencer drives them
deck $dir/model_wake.sp "skarn-sense model: wake and power-down of skarn_afe" [string map [list @ON@ $bias_on @ON1@ [expr {$bias_on + 1e-9}] @RELEASE@ $release @RELEASE1@ [expr {$release + 1e-9}] @OFF@ $power_down @OFF1@ [expr {$power_down + 1e-9}] @STOP@ [expr {$power_down + 0.3e-6}]] {
vbiasen bias_en 0 pwl(0 0 @ON@ 0 @ON1@ {dvdd} @OFF@ {dvdd} @OFF1@ 0)
vclamp clamp 0 pwl(0 {dvdd} @RELEASE@ {dvdd} @RELEASE1@ 0 @OFF@ 0 @OFF1@ {dvdd})
xdut inp inn outp outn bias_en clamp avdd 0 dvdd 0 skarn_afe
.option method=gear
.control
save outp outn xdut.vcm
tran 1n @STOP@ 0 2n
let vocm = (v(outp) + v(outn)) / 2
let vref = v(xdut.vcm)
wrdata model_vocm.txt vocm
wrdata model_vref.txt vref
echo model_wake_done
.endc
.end
}]

foreach name {model_ac model_step model_wake} { spice $name }

# transistor figures
if {[catch {
  lassign [measure::response $dir/model_ac.txt] frequencies magnitudes
  set bandwidth [measure::corner_frequency $frequencies $magnitudes]
  lassign [measure::two_pole_fit $frequencies $magnitudes [expr {1.25 * $bandwidth}]] w0 q
  lassign [lindex [measure::read_table $dir/model_ac.txt 3] 0] - rm
  set rm [expr {-$rm}]
  if {$rm <= 0} { measure::fail "the low-frequency transimpedance is not inverting: [expr {-$rm}] ohm" }

  set currents {}
  set voltages {}
  foreach row [measure::read_table $dir/model_dc.txt 2] {
    lappend currents [expr {2.0 * [lindex $row 0]}]
    lappend voltages [lindex $row 1]
  }
  lassign [measure::cubic_fit $currents $voltages] - g1 - g3
  set a3 [expr {$g3 / $g1}]

  set vcm [dict get [measure::log_figures $dir/model_ac.log vocm_zero] vocm_zero]

  lassign [step_figures $dir/transistor_step.txt $delay] slew overshoot final

  lassign [measure::record $dir/model_vref.txt [expr {$release - 0.1e-6}] $release] times values reference
  set t_bias [measure::settle_time $times $values $bias_on $reference 0.05]
  lassign [measure::record $dir/model_vocm.txt [expr {$release - 50e-9}] $release] - - held
  lassign [measure::record $dir/model_vocm.txt [expr {$power_down - 0.1e-6}] $power_down] times values released
  set tau_on [expr {[measure::crossing_time $times $values $release [expr {$held + (1 - exp(-1)) * ($released - $held)}]] - $release}]
  lassign [measure::record $dir/model_vocm.txt $power_down] times values
  set tau_off [expr {[measure::crossing_time $times $values $power_down [expr {exp(-1) * $released}]] - $power_down}]
} message]} {
  fail $message
}

set parameters [dict create \
  RM $rm A3 $a3 W0 $w0 Q $q SLEW $slew VCM $vcm T_BIAS $t_bias TAU_ON $tau_on TAU_OFF $tau_off \
  AVDD $env(SIGNOFF_VDD) DVDD $env(SIGNOFF_DVDD)]
set settings [dict create ISTEP $full_scale EDGE $edge DELAY $delay RECORD $record]

# windup, fitted to the transistors' overshoot between the least that lets the output slew and
# twice the full-scale output
if {[catch {
  set least [expr {$slew * $q / $w0}]
  set windup [measure::fit_rising [list model_overshoot $root $dir/windup [dict merge $parameters $settings] $delay] \
    $least [expr {2.0 * abs($final)}] $overshoot]
} message]} {
  fail $message
}
dict set parameters WINDUP $windup
write_text $dir/skarn_channel.params [parameter_text $parameters]

# the model from its parameter file
if {[catch {
  run_model $root $dir [dict merge [read_parameters $dir/skarn_channel.params] $settings]
  lassign [measure::response $dir/model_sweep.txt] frequencies magnitudes
  set model_bandwidth [measure::corner_frequency $frequencies $magnitudes]
  lassign [step_figures $dir/model_step.txt $delay] model_slew model_overshoot
  lassign [measure::record $dir/model_sine.txt 0] times values
  set model_thd [measure::thd_db $times $values 1e6]
} message]} {
  fail $message
}

puts [format "bw_error_pct = %.3f" [expr {abs($model_bandwidth - $bandwidth) / $bandwidth * 100.0}]]
puts [format "bw_mhz = %.3f" [expr {$model_bandwidth / 1e6}]]
puts [format "transistor_bw_mhz = %.3f" [expr {$bandwidth / 1e6}]]
puts [format "rm_kohm = %.4f" [expr {$rm / 1e3}]]
puts [format "f0_mhz = %.3f" [expr {$w0 / 2.0 / acos(-1) / 1e6}]]
puts [format "q = %.4f" $q]
puts [format "cubic_fs_ppm = %.3f" [expr {$a3 * $full_scale ** 2 * 1e6}]]
puts [format "transistor_slew_v_per_us = %.3f" [expr {$slew / 1e6}]]
puts [format "transistor_overshoot_pct = %.2f" $overshoot]
puts [format "slew_v_per_us = %.3f" [expr {$model_slew / 1e6}]]
puts [format "overshoot_pct = %.2f" $model_overshoot]
puts [format "thd_db = %.2f" $model_thd]
puts [format "windup_v = %.4f" $windup]
puts [format "vcm_v = %.4f" $vcm]
puts [format "bias_start_us = %.4f" [expr {$t_bias * 1e6}]]
puts [format "tau_on_ns = %.3f" [expr {$tau_on * 1e9}]]
puts [format "tau_off_ns = %.3f" [expr {$tau_off * 1e9}]]
