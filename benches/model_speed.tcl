# command of the bench model_speed: the model's fit at this corner, then the transistors and the
# model on the same full-scale 1 MHz sine, each timed; the model runs the sine for a thousand times
# as long, writing one point in a thousand, so that its time is read over a chip-level run's length
source [file join [file dirname [info script]] model.tcl]

set record 2e-6
set long_record 2e-3

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_DVDD} {
  if {![info exists env($name)]} { fail "$name is not set" }
}
set root [pwd]
set dir $env(SIGNOFF_DIR)

# the parameters, from the model bench's fit in a folder of its own
file mkdir $dir/fit
set env(SIGNOFF_DIR) $dir/fit
if {[catch {exec tclsh benches/model.tcl fit >& $dir/fit/model.log}]} { fail "the model's fit failed (see $dir/fit/model.log)" }
set env(SIGNOFF_DIR) $dir
set parameters [read_parameters $dir/fit/skarn_channel.params]

# the transistors
record_deck transistor_speed "skarn-sense model speed: full-scale sine at 1 MHz" "sin(0 [expr {$full_scale / 2}] 1meg)" $record
set start_ms [clock milliseconds]
spice_all transistor_speed 1
set transistor_s [expr {([clock milliseconds] - $start_ms) / 1e3}]

# the model: compiled once, then timed on the short record and on the long one
set settings [sine_settings $full_scale 1e6 0 $record]
foreach {name until every} [list short $record 1 long $long_record 1000] {
  set overrides {}
  dict for {key value} [dict merge $parameters $settings [dict create RECORD $until EVERY $every OUT model_$name.txt]] {
    if {![string is double -strict $value]} { set value "\"$value\"" }
    lappend overrides -Pskarn_model_bench.$key=$value
  }
  if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $dir/model_$name.vvp {*}$overrides -s skarn_model_bench \
      $root/benches/model_bench.sv $root/model/skarn_channel.sv $root/rtl/skarn_seq.sv 2>@1} output]} {
    fail "iverilog failed: $output"
  }
  cd $dir
  set start_ms [clock milliseconds]
  set status [catch {exec vvp -n model_$name.vvp 2>@1} output]
  set model_s($name) [expr {([clock milliseconds] - $start_ms) / 1e3}]
  cd $root
  if {$status || [regexp -nocase {fatal|error} $output]} { fail "the model run failed: $output" }
}

# the two records agree, so the model ran what the transistors ran
lassign [measure::record $dir/transistor_speed.txt 0] reference_times reference_values
lassign [measure::record $dir/model_short.txt 0] times values
set agreement [measure::difference_pct $times $values $reference_times $reference_values]

set transistor_rate [expr {$record * 1e6 / $transistor_s}]
set model_rate [expr {$long_record * 1e6 / $model_s(long)}]
puts [format "transistor_s = %.2f" $transistor_s]
puts [format "model_short_s = %.3f" $model_s(short)]
puts [format "model_long_s = %.3f" $model_s(long)]
puts [format "transistor_us_per_s = %.4f" $transistor_rate]
puts [format "model_us_per_s = %.1f" $model_rate]
puts [format "speed_ratio = %.0f" [expr {$model_rate / $transistor_rate}]]
puts [format "record_difference_pct = %.3f" $agreement]
