# sourced by tests/run.tcl

# wake records: 1 ns steps, piecewise linear through the given corners
proc wake_record {corners} {
  set times {}
  set values {}
  for {set n 0} {$n <= 1000} {incr n} {
    set t [expr {$n * 1e-9}]
    lassign [lindex $corners 0] t0 v0
    set value $v0
    foreach corner [lrange $corners 1 end] {
      lassign $corner t1 v1
      if {$t >= $t0 && $t <= $t1} {
        set value [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        break
      }
      set t0 $t1
      set v0 $v1
      set value $v1
    }
    lappend times $t
    lappend values $value
  }
  return [list $times $values]
}

proc negated {values} {
  set result {}
  foreach value $values { lappend result [expr {-$value}] }
  return $result
}

# a wrong-sign pulse of 0.3 V after the release at 200 ns, a larger one before it, settling at -0.8 V
lassign [wake_record {{0e-9 0.5} {199e-9 0.5} {200e-9 0.0} {250e-9 0.3} {300e-9 0.0} {400e-9 -0.8} {1000e-9 -0.8}}] times values
check excursion_known {measure::release_excursion $times $values 200e-9 900e-9 -0.8} 0.3 1e-9
check excursion_known_positive_final {measure::release_excursion $times [negated $values] 200e-9 900e-9 0.8} 0.3 1e-9

# two wrong-sign pulses, the larger one first and then last
lassign [wake_record {{0e-9 0.0} {200e-9 0.0} {250e-9 0.2} {300e-9 -0.8} {450e-9 -0.8} {500e-9 0.05} {550e-9 -0.8} {1000e-9 -0.8}}] times larger_first
lassign [wake_record {{0e-9 0.0} {200e-9 0.0} {250e-9 0.05} {300e-9 -0.8} {450e-9 -0.8} {500e-9 0.2} {550e-9 -0.8} {1000e-9 -0.8}}] times larger_last
check excursion_larger_first {measure::release_excursion $times $larger_first 200e-9 900e-9 -0.8} 0.2 1e-9
check excursion_larger_last {measure::release_excursion $times $larger_last 200e-9 900e-9 -0.8} 0.2 1e-9

# a pulse after the end of the window is not counted, and an output that never goes the wrong way gives 0
lassign [wake_record {{0e-9 0.0} {200e-9 0.0} {300e-9 -0.8} {600e-9 -0.8} {650e-9 0.4} {700e-9 -0.8} {1000e-9 -0.8}}] times late
check excursion_after_window {measure::release_excursion $times $late 200e-9 600e-9 -0.8} 0.0 1e-12
check excursion_never_wrong {measure::release_excursion $times [negated $late] 200e-9 600e-9 0.8} 0.0 1e-12

check_error excursion_zero_final {measure::release_excursion $times $late 200e-9 600e-9 0.0} "*no sign*"
check_error excursion_uneven {measure::release_excursion $times [lrange $late 1 end] 200e-9 600e-9 -0.8} "*differ*"
check_error excursion_empty_window {measure::release_excursion $times $late 600e-9 200e-9 -0.8} "*empty*"
check_error excursion_beyond_record {measure::release_excursion $times $late 200e-9 2e-6 -0.8} "*does not cover*"
check_error excursion_before_record {measure::release_excursion [lrange $times 300 end] [lrange $late 300 end] 200e-9 600e-9 -0.8} "*does not cover*"

# the bench's edges in its log
write_file $scratch/wake_run.log "en_edge_s = 5.005E-07\nrelease_s = 1.62E-06\nready_s = 2.02E-06\nfinal_from_s = 2.12E-06\noff_s = 2.42E-06\nready_us = 1.5195\n"
check wake_times_read {measure::wake_times $scratch/wake_run.log} {en_edge_s 5.005e-7 release_s 1.62e-6 ready_s 2.02e-6 final_from_s 2.12e-6 off_s 2.42e-6}
write_file $scratch/wake_missing.log "en_edge_s = 5.005E-07\nrelease_s = 1.62E-06\nready_s = 2.02E-06\noff_s = 2.42E-06\n"
check_error wake_times_missing {measure::wake_times $scratch/wake_missing.log} "*no final_from_s*"
write_file $scratch/wake_garbled.log "en_edge_s = 5.005E-07\nrelease_s = 1.62E-06x\nready_s = 2.02E-06\nfinal_from_s = 2.12E-06\noff_s = 2.42E-06\n"
check_error wake_times_garbled {measure::wake_times $scratch/wake_garbled.log} "*not a number*"
write_file $scratch/wake_order.log "en_edge_s = 5.005E-07\nrelease_s = 2.62E-06\nready_s = 2.02E-06\nfinal_from_s = 2.12E-06\noff_s = 2.42E-06\n"
check_error wake_times_out_of_order {measure::wake_times $scratch/wake_order.log} "*out of order*"
check_error wake_times_no_file {measure::wake_times $scratch/absent.log} "*no file*"

# the wake bench's copy of the sequencer's counts and clock
proc spice_number {text} {
  set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
  if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} $text -> mantissa suffix]} {
    error "$text is not a SPICE number"
  }
  set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
  return [expr {$mantissa * $scale}]
}

proc deck_parameters {path names} {
  set parameters {}
  foreach {-> name value} [regexp -all -inline -line {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} [read_text $path]] {
    dict set parameters [string tolower $name] $value
  }
  set values {}
  foreach name $names {
    if {![dict exists $parameters $name]} { error "no .param $name in $path" }
    dict set values $name [spice_number [dict get $parameters $name]]
  }
  return $values
}

proc sv_parameters {path names} {
  set values {}
  foreach name $names {
    set found [regexp -all -inline -line "^\\s*(?:parameter|localparam)\\s+(?:int|real)\\s+$name\\s*=\\s*(\[0-9.\]+)\\s*\[,;\]?\\s*$" [read_text $path]]
    if {[llength $found] != 2} { error "[expr {[llength $found] / 2}] lines set $name in $path" }
    dict set values $name [lindex $found 1]
  }
  return $values
}

# flops in the chain from en to the first one that the state logic reads
proc sync_depth {path} {
  set next {}
  foreach {-> target source} [regexp -all -inline -line {^\s*(\w+)\s*<=\s*(\w+)\s*;} [read_text $path]] {
    dict set next $source $target
  }
  set depth 0
  set net en
  while {[dict exists $next $net]} {
    set net [dict get $next $net]
    incr depth
    if {$depth > 8} { error "the chain from en in $path does not end" }
  }
  if {$depth == 0} { error "no flop takes en in $path" }
  return $depth
}

# delay and period of the clock source in a deck
proc deck_clock {path} {
  if {![regexp -line {^vclk\s+\S+\s+\S+\s+pulse\(([^)]*)\)} [read_text $path] -> words]} { error "no clock pulse in $path" }
  set words [regexp -all -inline {\S+} $words]
  if {[llength $words] != 7} { error "the clock pulse in $path has [llength $words] values" }
  return [list [spice_number [lindex $words 2]] [spice_number [lindex $words 6]]]
}

proc same_time {a b} { expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b))} }

proc sequence_drift {rtl testbench deck channel} {
  set drift {}
  set counts [sv_parameters $rtl {WAKE_CYCLES SETTLE_CYCLES}]
  set copies [sv_parameters $testbench {WAKE_CYCLES SETTLE_CYCLES PERIOD}]
  set bench [deck_parameters $deck {wake_cycles settle_cycles sync_flops tclk t_clock}]
  foreach name {WAKE_CYCLES SETTLE_CYCLES} {
    set count [dict get $counts $name]
    if {[dict get $copies $name] != $count} { lappend drift "$name [dict get $copies $name] in the sequencer testbench, $count in the RTL" }
    set copy [dict get $bench [string tolower $name]]
    if {$copy != $count} { lappend drift "[string tolower $name] [format %g $copy] in the wake bench, $count in the RTL" }
  }
  set depth [sync_depth $rtl]
  if {[dict get $bench sync_flops] != $depth} { lappend drift "sync_flops [format %g [dict get $bench sync_flops]] in the wake bench, $depth flops in the RTL" }
  lassign [deck_clock $channel] delay period
  if {![same_time [dict get $bench tclk] $period]} { lappend drift "tclk [format %g [dict get $bench tclk]] in the wake bench, period [format %g $period] in the channel bench" }
  if {![same_time [dict get $bench t_clock] $delay]} { lappend drift "t_clock [dict get $bench t_clock] in the wake bench, first edge [format %g $delay] in the channel bench" }
  if {![same_time [expr {[dict get $copies PERIOD] * 1e-9}] $period]} { lappend drift "PERIOD [dict get $copies PERIOD] ns in the sequencer testbench, [format %g $period] in the channel bench" }
  return $drift
}

set sequence_files {rtl/skarn_seq.sv benches/logic/sequencer_tb.sv benches/wake.sp benches/channel.sp}
check sequence_no_drift {sequence_drift {*}$sequence_files} {}

# planted mismatches, each in a copy
proc planted {name original old new comment} {
  global scratch
  set text [read_text $original]
  if {[string first $old $text] < 0} { error "$old is not in $original" }
  set path [file join $scratch $name]
  write_file $path "$comment deliberate test bug: $old changed to $new\n[string map [list $old $new] $text]"
  return $path
}
lassign $sequence_files rtl testbench deck channel
set counts [sv_parameters $rtl {WAKE_CYCLES SETTLE_CYCLES}]
dict with counts {}
set bad_deck [planted wake_settle.sp $deck ".param settle_cycles=$SETTLE_CYCLES" ".param settle_cycles=[expr {$SETTLE_CYCLES + 3}]" "*"]
check sequence_drift_bench_settle {sequence_drift $rtl $testbench $bad_deck $channel} [list "settle_cycles [expr {$SETTLE_CYCLES + 3}] in the wake bench, $SETTLE_CYCLES in the RTL"]
set bad_rtl [planted skarn_seq_wake.sv $rtl "WAKE_CYCLES   = $WAKE_CYCLES" "WAKE_CYCLES   = [expr {$WAKE_CYCLES - 4}]" "//"]
check sequence_drift_rtl_wake {sequence_drift $bad_rtl $testbench $deck $channel} [list "WAKE_CYCLES $WAKE_CYCLES in the sequencer testbench, [expr {$WAKE_CYCLES - 4}] in the RTL" "wake_cycles $WAKE_CYCLES in the wake bench, [expr {$WAKE_CYCLES - 4}] in the RTL"]
set bad_testbench [planted sequencer_tb_settle.sv $testbench "SETTLE_CYCLES = $SETTLE_CYCLES" "SETTLE_CYCLES = [expr {$SETTLE_CYCLES + 1}]" "//"]
check sequence_drift_testbench_settle {sequence_drift $rtl $bad_testbench $deck $channel} [list "SETTLE_CYCLES [expr {$SETTLE_CYCLES + 1}] in the sequencer testbench, $SETTLE_CYCLES in the RTL"]
set bad_sync [planted skarn_seq_sync.sv $rtl "en_sync <= en_meta;" "en_late <= en_meta;\n      en_sync <= en_late;" "//"]
check sequence_drift_sync_depth {sequence_drift $bad_sync $testbench $deck $channel} {{sync_flops 2 in the wake bench, 3 flops in the RTL}}
set bad_clock [planted channel_clock.sp $channel "24n 50n)" "19n 40n)" "*"]
check sequence_drift_clock {sequence_drift $rtl $testbench $deck $bad_clock} {{tclk 5e-08 in the wake bench, period 4e-08 in the channel bench} {PERIOD 50.0 ns in the sequencer testbench, 4e-08 in the channel bench}}
set no_count [planted wake_no_count.sp $deck ".param wake_cycles=$WAKE_CYCLES\n" "" "*"]
check_error sequence_drift_missing_param {sequence_drift $rtl $testbench $no_count $channel} "*no .param wake_cycles*"
set garbled [planted wake_garbled.sp $deck ".param tclk=50n" ".param tclk=50x" "*"]
check_error sequence_drift_garbled_param {sequence_drift $rtl $testbench $garbled $channel} "*50x is not a SPICE number*"
check_error sequence_drift_missing_file {sequence_drift $rtl $testbench $scratch/absent.sp $channel} "*no such file*"
