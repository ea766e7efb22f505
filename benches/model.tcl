# The model's parameters reach Icarus as -P overrides of the bench's parameters, one
# -Pskarn_model_bench.NAME=value for each NAME = value line of skarn_channel.params, which this run
# writes in $SIGNOFF_DIR from the transistors at its corner. The bench hands each value to the model.
# With the argument fit the run stops once the parameter file is written.
source [file join [file dirname [info script]] measure.tcl]

set full_scale 400e-6
set edge 2e-9
set start 50e-9
set record 450e-9
set bias_on 100e-9
set release 1.1e-6
set power_down 1.5e-6
set ngspice_errors {(?i)^.*(\merror\M|aborted|timestep too small|singular matrix).*$}

# inputs that no fit uses: quarter-scale steps both ways and a 5 MHz sine of half scale; the
# third harmonic is fitted at one frequency and compared at another
set small_step 100e-6
set small_record 350e-9
set sine_amplitude 200e-6
set sine_frequency 5e6
set fit_frequency 1e6
set check_frequency 2e6
set sine_settle 0.2e-6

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

# the bench compiled with its overrides and run in a folder, writing one record; a setting whose
# value is not a number is a string
proc run_model {root folder parameters} {
  file mkdir $folder
  set overrides {}
  dict for {name value} $parameters {
    if {![string is double -strict $value]} { set value "\"$value\"" }
    lappend overrides -Pskarn_model_bench.$name=$value
  }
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

# one record of the model, as times and values
proc model_record {root folder parameters settings} {
  dict set settings OUT model_record.txt
  run_model $root $folder [dict merge $parameters $settings]
  return [lrange [measure::record $folder/model_record.txt 0] 0 1]
}

proc step_settings {amplitude until} {
  global start edge
  return [dict create WAVE step SIGNAL $amplitude START $start EDGE $edge RECORD $until]
}

proc sine_settings {amplitude frequency delay until} {
  return [dict create WAVE sine SIGNAL $amplitude FREQUENCY $frequency START $delay RECORD $until]
}

# slew and overshoot of a step record that starts at the step's edge
proc step_figures {times values start} {
  set initial [measure::sample_at $times $values [expr {$start - 1e-9}]]
  set final [measure::sample_at $times $values [lindex $times end]]
  set slew [measure::slew_rate $times $values $start $initial $final]
  set overshoot [measure::overshoot_pct $times $values $start [lindex $times end] $initial $final]
  return [list $slew $overshoot $final]
}

proc model_overshoot {root folder parameters settings windup} {
  global start
  dict set parameters WINDUP $windup
  lassign [model_record $root $folder $parameters $settings] times values
  return [lindex [step_figures $times $values $start] 1]
}

proc model_third_harmonic {root folder parameters settings frequency b3} {
  dict set parameters B3 $b3
  lassign [model_record $root $folder $parameters $settings] times values
  return [measure::harmonic_db $times $values $frequency 3]
}

proc deck {path title body} {
  global env root
  set text "$title\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
  append text ".include $root/spice/skarn_afe.spice\n.include $root/benches/sources.inc\n$body"
  write_text $path $text
}

# a transient of skarn_afe from its operating point, with the differential current given as a
# source value, recording vod
proc record_deck {name title source stop} {
  global dir root
  deck $dir/$name.sp $title [string map [list @ROOT@ $root @SOURCE@ $source @STOP@ $stop @NAME@ $name] {
.include @ROOT@/build/nodeset.inc
vbiasen bias_en 0 {dvdd}
vclamp clamp 0 0
idiff inn inp @SOURCE@
xdut inp inn outp outn bias_en clamp avdd 0 dvdd 0 skarn_afe
.option method=gear
.control
save outp outn
tran 1n @STOP@ 0 1n
let vod = v(outp) - v(outn)
wrdata @NAME@.txt vod
echo @NAME@_done
.endc
.end
}]
}

proc spice_finished {name pipe} {
  global spice_running spice_results
  read $pipe
  if {![eof $pipe]} { return }
  fconfigure $pipe -blocking 1
  set status [catch {close $pipe} output]
  lappend spice_results $name $status $output
  incr spice_running -1
}

# decks run side by side in the run folder, a few at a time, each ngspice on one thread
proc spice_all {names jobs} {
  global env ngspice_errors spice_running spice_results
  set here [pwd]
  cd $env(SIGNOFF_DIR)
  set spice_running 0
  set spice_results {}
  set queue $names
  while {[llength $queue] || $spice_running} {
    if {[llength $queue] && $spice_running < $jobs} {
      set queue [lassign $queue name]
      set pipe [open "|ngspice -b -o $name.log $name.sp 2>@1" r]
      fconfigure $pipe -blocking 0
      fileevent $pipe readable [list spice_finished $name $pipe]
      incr spice_running
      continue
    }
    vwait spice_running
  }
  cd $here
  foreach {name status output} $spice_results {
    set log [file join $env(SIGNOFF_DIR) $name.log]
    if {$status} { fail "ngspice failed on $name.sp: $output" }
    if {[catch {open $log r} channel]} { fail "ngspice left no log for $name.sp" }
    set text [read $channel]
    close $channel
    if {[regexp -line $ngspice_errors $text line]} { fail "$name.sp: $line" }
    if {![string match "*${name}_done*" $text]} { fail "$name.sp stopped before its end" }
  }
}

if {[file normalize [info script]] ne [file normalize $argv0]} { return }

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_DVDD} {
  if {![info exists env($name)]} { fail "$name is not set" }
}
if {$argv ni {{} fit}} { fail "unknown argument $argv" }
set root [pwd]
set dir $env(SIGNOFF_DIR)

# transfer curve, output common mode and small signal
# the transfer curve and the wake keep ngspice's default solver, since with KLU they gave
# singular-matrix warnings (the wake in the level shifters' off state), which the run takes as
# failures
deck $dir/model_ac.sp "skarn-sense model: small signal and transfer curve of skarn_afe" [string map [list @ROOT@ $root @HALF@ [expr {$full_scale / 2}] @TENTH@ [expr {$full_scale / 20}]] {
.include @ROOT@/build/nodeset.inc
.option sparse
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

# bias start-up under the clamp, release and power-down, as the sequencer drives them
deck $dir/model_wake.sp "skarn-sense model: wake and power-down of skarn_afe" [string map [list @ON@ $bias_on @ON1@ [expr {$bias_on + 1e-9}] @RELEASE@ $release @RELEASE1@ [expr {$release + 1e-9}] @OFF@ $power_down @OFF1@ [expr {$power_down + 1e-9}] @STOP@ [expr {$power_down + 0.3e-6}]] {
.option sparse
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

# each pin carries half of the differential current
proc pwl_step {amplitude} {
  global start edge
  return "pwl(0 0 $start 0 [expr {$start + $edge}] [expr {$amplitude / 2}])"
}
record_deck transistor_step "skarn-sense model: full-scale step of skarn_afe" [pwl_step $full_scale] $record
record_deck transistor_fit "skarn-sense model: full-scale sine at $fit_frequency Hz" "sin(0 [expr {$full_scale / 2}] $fit_frequency)" [expr {$sine_settle + 1.0 / $fit_frequency}]
set decks {transistor_fit model_wake transistor_step model_ac}
if {$argv ne "fit"} {
  record_deck transistor_check "skarn-sense model: full-scale sine at $check_frequency Hz" "sin(0 [expr {$full_scale / 2}] $check_frequency)" [expr {$sine_settle + 1.0 / $check_frequency}]
  record_deck transistor_up "skarn-sense model: quarter-scale step up" [pwl_step $small_step] $small_record
  record_deck transistor_down "skarn-sense model: quarter-scale step down" [pwl_step -$small_step] $small_record
  record_deck transistor_sine "skarn-sense model: half-scale sine at $sine_frequency Hz" "sin(0 [expr {$sine_amplitude / 2}] $sine_frequency $start)" $record
  set decks {transistor_fit model_wake transistor_check transistor_step transistor_up transistor_down transistor_sine model_ac}
}
spice_all $decks 3

# transistor figures: two poles from the magnitude of the ac response and the delay from the phase
# that they leave over the same range, then the loop with its delay inside, fitted in magnitude and
# phase from there
if {[catch {
  set response [measure::read_table $dir/model_ac.txt 3]
  lassign [measure::response $dir/model_ac.txt] frequencies magnitudes
  set bandwidth [measure::corner_frequency $frequencies $magnitudes]
  lassign [measure::two_pole_fit $frequencies $magnitudes [expr {1.25 * $bandwidth}]] w0 q
  set delay [measure::excess_delay $response $w0 $q [expr {1.25 * $bandwidth}]]
  lassign [measure::loop_fit $response [expr {$w0 * $q}] [expr {$w0 / $q}] $delay [expr {1.25 * $bandwidth}]] wu wp loop_delay
  set rm [expr {-[lindex $response 0 1]}]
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

  lassign [measure::record $dir/transistor_step.txt 0] step_times step_values
  lassign [step_figures $step_times $step_values $start] slew overshoot final
  lassign [measure::record $dir/transistor_fit.txt 0] times values
  set fit_hd3 [measure::harmonic_db $times $values $fit_frequency 3]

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
  RM $rm A3 $a3 B3 0.0 WU $wu WP $wp DELAY $loop_delay SLEW $slew WINDUP [expr {2.0 * abs($final)}] VCM $vcm \
  T_BIAS $t_bias TAU_ON $tau_on TAU_OFF $tau_off AVDD $env(SIGNOFF_VDD) DVDD $env(SIGNOFF_DVDD)]

# the input stage's cubic, fitted to the transistors' third harmonic at one frequency with the
# output far from slewing, up to where its knee comes down to twice the loop's error at that
# frequency, below which the harmonic falls again; then the windup, fitted to the transistors' overshoot between the least
# that lets the output slew and twice the full-scale output
if {[catch {
  set fit_settings [sine_settings $full_scale $fit_frequency 0 [expr {$sine_settle + 1.0 / $fit_frequency}]]
  set error [expr {2.0 * acos(-1) * $fit_frequency * $full_scale * $rm / $wu}]
  set b3 [measure::fit_rising [list model_third_harmonic $root $dir/fit $parameters $fit_settings $fit_frequency] \
    1e-3 [expr {1.0 / (3.0 * (2.0 * $error) ** 2)}] $fit_hd3 16]
  dict set parameters B3 $b3
  set least [expr {$slew / $wp}]
  set windup [measure::fit_rising [list model_overshoot $root $dir/fit $parameters [step_settings $full_scale $record]] \
    $least [expr {2.0 * abs($final)}] $overshoot]
  dict set parameters WINDUP $windup
} message]} {
  fail $message
}
write_text $dir/skarn_channel.params [parameter_text $parameters]
if {$argv eq "fit"} { exit 0 }

# the model from its parameter file, against the transistors on the records that no fit uses
if {[catch {
  set parameters [read_parameters $dir/skarn_channel.params]
  run_model $root $dir [dict merge $parameters [dict create WAVE sweep OUT model_sweep.txt]]
  set model_response [measure::read_table $dir/model_sweep.txt 3]
  lassign [measure::response $dir/model_sweep.txt] model_frequencies model_magnitudes
  set model_bandwidth [measure::corner_frequency $model_frequencies $model_magnitudes]
  set model_delay [measure::excess_delay $model_response $w0 $q [expr {1.25 * $bandwidth}]]

  lassign [model_record $root $dir $parameters [step_settings $full_scale $record]] times values
  lassign [step_figures $times $values $start] model_slew model_overshoot
  lassign [model_record $root $dir $parameters [sine_settings $full_scale $fit_frequency 0 [expr {$sine_settle + 1.0 / $fit_frequency}]]] times values
  set model_thd [measure::thd_db $times $values $fit_frequency 1]

  lassign [model_record $root $dir $parameters [sine_settings $full_scale $check_frequency 0 [expr {$sine_settle + 1.0 / $check_frequency}]]] times values
  set model_check_hd3 [measure::harmonic_db $times $values $check_frequency 3]
  lassign [measure::record $dir/transistor_check.txt 0] times values
  set check_hd3 [measure::harmonic_db $times $values $check_frequency 3]

  set step_errors {}
  foreach {name amplitude} [list transistor_up $small_step transistor_down -$small_step] {
    lassign [measure::record $dir/$name.txt 0] reference_times reference_values
    lassign [model_record $root $dir $parameters [step_settings $amplitude $small_record]] times values
    lappend step_errors [measure::difference_pct $times $values $reference_times $reference_values]
  }
  lassign [measure::record $dir/transistor_sine.txt 0] reference_times reference_values
  lassign [model_record $root $dir $parameters [sine_settings $sine_amplitude $sine_frequency $start $record]] times values
  set sine_error [measure::difference_pct $times $values $reference_times $reference_values]
} message]} {
  fail $message
}

puts [format "bw_error_pct = %.3f" [expr {abs($model_bandwidth - $bandwidth) / $bandwidth * 100.0}]]
puts [format "bw_mhz = %.3f" [expr {$model_bandwidth / 1e6}]]
puts [format "transistor_bw_mhz = %.3f" [expr {$bandwidth / 1e6}]]
puts [format "step_error_pct = %.3f" [tcl::mathfunc::max {*}$step_errors]]
puts [format "step_up_error_pct = %.3f" [lindex $step_errors 0]]
puts [format "step_down_error_pct = %.3f" [lindex $step_errors 1]]
puts [format "sine_error_pct = %.3f" $sine_error]
puts [format "hd3_error_db = %.2f" [expr {abs($model_check_hd3 - $check_hd3)}]]
puts [format "hd3_mhz2_db = %.2f" $model_check_hd3]
puts [format "transistor_hd3_mhz2_db = %.2f" $check_hd3]
puts [format "transistor_hd3_mhz1_db = %.2f" $fit_hd3]
puts [format "rm_kohm = %.4f" [expr {$rm / 1e3}]]
puts [format "f0_mhz = %.3f" [expr {$w0 / 2.0 / acos(-1) / 1e6}]]
puts [format "q = %.4f" $q]
puts [format "delay_ns = %.4f" [expr {$delay * 1e9}]]
puts [format "loop_delay_ns = %.4f" [expr {$loop_delay * 1e9}]]
puts [format "wu_per_ns = %.4f" [expr {$wu * 1e-9}]]
puts [format "wp_per_ns = %.4f" [expr {$wp * 1e-9}]]
puts [format "model_delay_ns = %.4f" [expr {$model_delay * 1e9}]]
puts [format "cubic_fs_ppm = %.3f" [expr {$a3 * $full_scale ** 2 * 1e6}]]
puts [format "b3_per_v2 = %.4g" [dict get $parameters B3]]
puts [format "transistor_slew_v_per_us = %.3f" [expr {$slew / 1e6}]]
puts [format "transistor_overshoot_pct = %.2f" $overshoot]
puts [format "slew_v_per_us = %.3f" [expr {$model_slew / 1e6}]]
puts [format "overshoot_pct = %.2f" $model_overshoot]
puts [format "thd_db = %.2f" $model_thd]
puts [format "windup_v = %.4f" [dict get $parameters WINDUP]]
puts [format "vcm_v = %.4f" $vcm]
puts [format "bias_start_us = %.4f" [expr {$t_bias * 1e6}]]
puts [format "tau_on_ns = %.3f" [expr {$tau_on * 1e9}]]
puts [format "tau_off_ns = %.3f" [expr {$tau_off * 1e9}]]
