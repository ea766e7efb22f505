# measurements of the benches, sourced by the post scripts and by tests/run.tcl

namespace eval measure {
  namespace export *
}

proc measure::fail {message} {
  error "measure: $message"
}

# numeric columns of an ngspice wrdata file
proc measure::read_table {path {columns 0}} {
  if {![file readable $path]} { fail "no file $path" }
  set channel [open $path r]
  set rows {}
  set number 0
  while {[gets $channel line] >= 0} {
    incr number
    if {[string trim $line] eq ""} { continue }
    set row {}
    foreach word [regexp -all -inline {\S+} $line] {
      if {![string is double -strict $word]} {
        close $channel
        fail "$path line $number is not numeric: [string range $line 0 60]"
      }
      lappend row [expr {double($word)}]
    }
    if {$columns && [llength $row] != $columns} {
      close $channel
      fail "$path line $number has [llength $row] columns, not $columns"
    }
    lappend rows $row
  }
  close $channel
  if {[llength $rows] < 2} { fail "$path holds fewer than two rows" }
  return $rows
}

# a two-column record up to a time, and the mean of its values from another time on
proc measure::record {path from {until 1e99}} {
  set times {}
  set values {}
  set sum 0.0
  set count 0
  foreach row [read_table $path 2] {
    lassign $row t value
    if {$t > $until} { break }
    lappend times $t
    lappend values $value
    if {$t >= $from} {
      set sum [expr {$sum + $value}]
      incr count
    }
  }
  if {$count == 0} { fail "$path ends before $from s" }
  return [list $times $values [expr {$sum / $count}]]
}

# settling from an edge and its margin to the ready edge printed in the log, then the highest Vce
proc measure::wake_figures {record_path log_path edge from {until 1e99}} {
  lassign [record $record_path $from $until] times values final
  set settle [expr {[settle_time $times $values $edge $final 0.01] * 1e6}]
  set ready [dict get [log_figures $log_path ready_us] ready_us]
  puts [format "settle_us = %.4f" $settle]
  puts [format "ready_margin_us = %.4f" [expr {$ready - $settle}]]
  lassign [worst_max [log_figures $log_path vcemax_*]] device vce
  puts "vce_max_device: $device"
  puts [format "vce_max_v = %.4f" $vce]
}

# times of the wake bench's edges, as the deck prints them
proc measure::wake_times {log_path} {
  set times [log_figures $log_path *_s]
  set edges {}
  foreach name {en_edge_s release_s ready_s final_from_s off_s} {
    if {![dict exists $times $name]} { fail "no $name in $log_path" }
    dict set edges $name [dict get $times $name]
  }
  set order [dict values $edges]
  if {[lsort -real $order] ne $order || [llength [lsort -unique -real $order]] != [llength $order]} {
    fail "the edges in $log_path are out of order: $edges"
  }
  return $edges
}

# largest excursion of the wrong sign after the release: -sign(final) * vod from the release up to
# a time, in V, zero where the output never goes the wrong way
proc measure::release_excursion {times values release until final} {
  if {[llength $times] != [llength $values]} { fail "times and values differ in length" }
  if {$final == 0} { fail "a final value of zero has no sign" }
  if {$until <= $release} { fail "the window from $release to $until s is empty" }
  if {[llength $times] < 2 || [lindex $times 0] > $release || [lindex $times end] < $until} {
    fail "the record does not cover $release to $until s"
  }
  set sign [expr {$final > 0 ? 1.0 : -1.0}]
  set largest 0.0
  foreach t $times value $values {
    if {$t < $release} { continue }
    if {$t > $until} { break }
    set largest [expr {max($largest, -$sign * $value)}]
  }
  return $largest
}

# figures printed as "name = value" in an ngspice log
proc measure::log_figures {path pattern} {
  if {![file readable $path]} { fail "no file $path" }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  set figures {}
  # print lines, and measure lines that end with at= or from= to=
  foreach {-> name value} [regexp -all -inline -line {^\s*(\S+)\s*=\s*(\S+)(?:\s+(?:at|from)\s*=.*)?\s*$} $text] {
    if {![string match $pattern $name]} { continue }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} { fail "$name in $path is not a number: $value" }
    dict set figures $name [expr {double($value)}]
  }
  return $figures
}

# largest value and its name
proc measure::worst_max {figures} {
  if {[dict size $figures] == 0} { fail "no figures to take the largest of" }
  set best_name ""
  foreach {name value} $figures {
    if {$best_name eq "" || $value > $best_value} {
      set best_name $name
      set best_value $value
    }
  }
  return [list $best_name $best_value]
}

# linear interpolation of a sampled waveform
proc measure::sample_at {times values t} {
  set last [expr {[llength $times] - 1}]
  if {$t < [lindex $times 0] || $t > [lindex $times $last]} { fail "time $t lies outside the record" }
  set low 0
  set high $last
  while {$high - $low > 1} {
    set middle [expr {($low + $high) / 2}]
    if {[lindex $times $middle] <= $t} { set low $middle } else { set high $middle }
  }
  set t0 [lindex $times $low]
  set t1 [lindex $times $high]
  set v0 [lindex $values $low]
  set v1 [lindex $values $high]
  if {$t1 == $t0} { return $v0 }
  return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# magnitudes of the first harmonics over the last whole periods of the record
proc measure::harmonics {times values frequency periods harmonics} {
  if {[llength $times] != [llength $values]} { fail "times and values differ in length" }
  if {$frequency <= 0} { fail "the fundamental must be positive" }
  set period [expr {1.0 / $frequency}]
  set stop [lindex $times end]
  set start [expr {$stop - $periods * $period}]
  if {$start < [lindex $times 0]} { fail "the record is shorter than $periods periods" }
  set points [expr {256 * $periods}]
  set grid {}
  for {set n 0} {$n < $points} {incr n} {
    lappend grid [sample_at $times $values [expr {$start + $n * $periods * $period / $points}]]
  }
  set magnitudes {}
  for {set harmonic 1} {$harmonic <= $harmonics} {incr harmonic} {
    set real 0.0
    set imaginary 0.0
    set n 0
    foreach value $grid {
      set angle [expr {2.0 * acos(-1) * $harmonic * $periods * $n / $points}]
      set real [expr {$real + $value * cos($angle)}]
      set imaginary [expr {$imaginary + $value * sin($angle)}]
      incr n
    }
    lappend magnitudes [expr {hypot($real, $imaginary) * 2.0 / $points}]
  }
  if {[lindex $magnitudes 0] <= 0} { fail "no fundamental in the record" }
  return $magnitudes
}

# total harmonic distortion over the last whole periods of the record
proc measure::thd_db {times values frequency {periods 2} {harmonics 9}} {
  set magnitudes [harmonics $times $values $frequency $periods $harmonics]
  set power 0.0
  foreach magnitude [lrange $magnitudes 1 end] { set power [expr {$power + $magnitude * $magnitude}] }
  if {$power <= 0} { return -200.0 }
  return [expr {10.0 * log10($power) - 20.0 * log10([lindex $magnitudes 0])}]
}

# one harmonic against the fundamental over the last whole periods of the record
proc measure::harmonic_db {times values frequency harmonic {periods 1}} {
  if {$harmonic < 2} { fail "harmonic $harmonic is not above the fundamental" }
  set magnitudes [harmonics $times $values $frequency $periods $harmonic]
  set magnitude [lindex $magnitudes end]
  if {$magnitude <= 0} { return -200.0 }
  return [expr {20.0 * log10($magnitude / [lindex $magnitudes 0])}]
}

# largest difference of a record from a reference record over the reference's span, in percent
# of the reference's peak magnitude; the record is interpolated at the reference's times
proc measure::difference_pct {times values reference_times reference_values} {
  if {[llength $times] != [llength $values] || [llength $reference_times] != [llength $reference_values]} {
    fail "times and values differ in length"
  }
  if {[llength $times] < 2 || [llength $reference_times] < 2} { fail "a record holds fewer than two points" }
  if {[lindex $times 0] > [lindex $reference_times 0] || [lindex $times end] < [lindex $reference_times end]} {
    fail "the record does not span the reference, [lindex $reference_times 0] to [lindex $reference_times end] s"
  }
  set peak 0.0
  set largest 0.0
  foreach t $reference_times reference $reference_values {
    set peak [expr {max($peak, abs($reference))}]
    set largest [expr {max($largest, abs([sample_at $times $values $t] - $reference))}]
  }
  if {$peak <= 0} { fail "the reference record is zero throughout" }
  return [expr {100.0 * $largest / $peak}]
}

# pure delay that the measured response adds to two poles, 1 / (1 + s / (w0 q) + s^2 / w0^2), as
# the least-squares slope of the excess phase against angular frequency up to a frequency; rows
# of frequency and the response's real and imaginary parts, whose sign the first row sets
proc measure::excess_delay {rows w0 q f_max} {
  if {$w0 <= 0 || $q <= 0} { fail "the poles are not positive" }
  lassign [lindex $rows 0] - real0 imaginary0
  set sign [expr {$real0 < 0 ? -1.0 : 1.0}]
  set sum_xy 0.0
  set sum_xx 0.0
  set points 0
  set previous 0.0
  foreach row $rows {
    if {[llength $row] != 3} { fail "a response row needs frequency, real and imaginary parts" }
    lassign $row f real imaginary
    if {$f > $f_max} { break }
    set w [expr {2.0 * acos(-1) * $f}]
    set phase [expr {atan2($sign * $imaginary, $sign * $real) + atan2($w / ($w0 * $q), 1.0 - ($w / $w0) ** 2)}]

    # unwrapped against the point before
    while {$phase - $previous > acos(-1)} { set phase [expr {$phase - 2.0 * acos(-1)}] }
    while {$previous - $phase > acos(-1)} { set phase [expr {$phase + 2.0 * acos(-1)}] }
    set previous $phase
    set sum_xy [expr {$sum_xy + $w * $phase}]
    set sum_xx [expr {$sum_xx + $w * $w}]
    incr points
  }
  if {$points < 3} { fail "fewer than three points up to $f_max Hz" }
  return [expr {-$sum_xy / $sum_xx}]
}

# closed loop L / (1 + L) of an integrator wu, a pole wp and a delay inside the loop,
# L = wu wp exp(-s delay) / (s (s + wp)), at an angular frequency
proc measure::delayed_loop {wu wp delay w} {
  set loop [c_div [list [expr {$wu * $wp * cos($w * $delay)}] [expr {-$wu * $wp * sin($w * $delay)}]] \
    [list [expr {-$w * $w}] [expr {$w * $wp}]]]
  return [c_div $loop [c_add {1.0 0.0} $loop]]
}

# the misfit, or a large value outside a factor of four of the first guess on any parameter
proc measure::loop_misfit {points x} {
  variable loop_start
  foreach value $x first $loop_start {
    if {abs($value - $first) > log(4.0)} { return 1e30 }
  }
  lassign $x log_wu log_wp log_delay
  set sum 0.0
  foreach {w measured} $points {
    lassign [c_add [delayed_loop [expr {exp($log_wu)}] [expr {exp($log_wp)}] [expr {exp($log_delay)}] $w] \
      [list [expr {-[lindex $measured 0]}] [expr {-[lindex $measured 1]}]]] re im
    set sum [expr {$sum + $re * $re + $im * $im}]
  }
  return $sum
}

# wu, wp and the delay of that loop, fitted to a response in magnitude and phase up to a frequency
# by a simplex search over their logarithms from a first guess, within a factor of four of it, for
# a fixed count of iterations;
# rows of frequency and the response's real and imaginary parts, taken relative to the magnitude of
# the first row with the sign of its real part
proc measure::loop_fit {rows wu wp delay f_max {iterations 200}} {
  if {$wu <= 0 || $wp <= 0 || $delay <= 0} { fail "the first guess is not positive" }
  lassign [lindex $rows 0] - real0 imaginary0
  set reference [list [expr {($real0 < 0 ? -1.0 : 1.0) * hypot($real0, $imaginary0)}] 0.0]
  set points {}
  foreach row $rows {
    if {[llength $row] != 3} { fail "a response row needs frequency, real and imaginary parts" }
    lassign $row f real imaginary
    if {$f > $f_max} { break }
    lappend points [expr {2.0 * acos(-1) * $f}] [c_div [list $real $imaginary] $reference]
  }
  if {[llength $points] < 6} { fail "fewer than three points up to $f_max Hz" }

  # restarted about the best point with smaller steps, since a simplex can collapse early
  variable loop_start
  set best [list [expr {log($wu)}] [expr {log($wp)}] [expr {log($delay)}]]
  set loop_start $best
  foreach size {0.2 0.05 0.01} {
    set simplex [list [list [loop_misfit $points $best] $best]]
    foreach axis {0 1 2} {
      set x [lreplace $best $axis $axis [expr {[lindex $best $axis] + $size}]]
      lappend simplex [list [loop_misfit $points $x] $x]
    }
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
      set simplex [lsort -real -index 0 $simplex]
      lassign [lindex $simplex end] worst_cost worst
      set centre {0.0 0.0 0.0}
      foreach vertex [lrange $simplex 0 2] {
        foreach axis {0 1 2} { lset centre $axis [expr {[lindex $centre $axis] + [lindex $vertex 1 $axis] / 3.0}] }
      }
      set trial {}
      foreach c $centre w $worst { lappend trial [expr {2.0 * $c - $w}] }
      set trial_cost [loop_misfit $points $trial]
      if {$trial_cost < [lindex $simplex 0 0]} {
        set further {}
        foreach c $centre w $worst { lappend further [expr {3.0 * $c - 2.0 * $w}] }
        set further_cost [loop_misfit $points $further]
        lset simplex end [expr {$further_cost < $trial_cost ? [list $further_cost $further] : [list $trial_cost $trial]}]
      } elseif {$trial_cost < [lindex $simplex 2 0]} {
        lset simplex end [list $trial_cost $trial]
      } else {
        set inner {}
        foreach c $centre w $worst { lappend inner [expr {($c + $w) / 2.0}] }
        set inner_cost [loop_misfit $points $inner]
        if {$inner_cost < $worst_cost} {
          lset simplex end [list $inner_cost $inner]
        } else {
          set low [lindex $simplex 0 1]
          foreach index {1 2 3} {
            set shrunk {}
            foreach b $low v [lindex $simplex $index 1] { lappend shrunk [expr {($b + $v) / 2.0}] }
            lset simplex $index [list [loop_misfit $points $shrunk] $shrunk]
          }
        }
      }
    }
    set best [lindex [lsort -real -index 0 $simplex] 0 1]
  }
  return [list [expr {exp([lindex $best 0])}] [expr {exp([lindex $best 1])}] [expr {exp([lindex $best 2])}]]
}

# time after which the record stays within a relative band of its final value
proc measure::settle_time {times values start final band} {
  if {[llength $times] != [llength $values]} { fail "times and values differ in length" }
  if {$final == 0} { fail "a relative band needs a final value other than zero" }
  set limit [expr {abs($final) * $band}]
  set settled ""
  set inside 0
  foreach t $times value $values {
    if {$t < $start} { continue }
    if {abs($value - $final) > $limit} {
      set settled ""
      set inside 0
    } elseif {!$inside} {
      set settled $t
      set inside 1
    }
  }
  if {$settled eq ""} { fail "the record never settles within [expr {$band * 100}] % of $final" }
  return [expr {$settled - $start}]
}

# complex numbers as {real imaginary}
proc measure::c_mul {a b} {
  lassign $a ar ai
  lassign $b br bi
  return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::c_div {a b} {
  lassign $a ar ai
  lassign $b br bi
  set d [expr {$br * $br + $bi * $bi}]
  if {$d == 0} { fail "division by zero" }
  return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc measure::c_add {a b} {
  return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

# loop gain from the two runs of a Tian probe: vx, vy from the voltage injection (the source
# sits between x and y, plus at y), ivi the current through that source from the unit current
# injection into x
proc measure::tian_gain {vx vy ivi} {
  set tv [c_div [list [expr {-[lindex $vx 0]}] [expr {-[lindex $vx 1]}]] $vy]
  set ti [c_div [c_add {1.0 0.0} $ivi] [list [expr {-[lindex $ivi 0]}] [expr {-[lindex $ivi 1]}]]]
  set numerator [c_add [c_mul $tv $ti] {-1.0 0.0}]
  set denominator [c_add [c_add $tv $ti] {2.0 0.0}]
  return [c_div $numerator $denominator]
}

# worst phase margin over every unity crossing of a loop gain, from its DC phase
proc measure::phase_margin {frequencies gains} {
  if {[llength $frequencies] != [llength $gains] || [llength $frequencies] < 2} { fail "loop gain record is empty or uneven" }
  set phases {}
  set previous ""
  set offset 0.0
  foreach gain $gains {
    set phase [expr {atan2([lindex $gain 1], [lindex $gain 0]) * 180.0 / acos(-1)}]
    if {$previous ne ""} {
      while {$phase + $offset - $previous > 180.0} { set offset [expr {$offset - 360.0}] }
      while {$phase + $offset - $previous < -180.0} { set offset [expr {$offset + 360.0}] }
    }
    set previous [expr {$phase + $offset}]
    lappend phases $previous
  }
  # a loop whose gain never reaches unity has no crossing to fail at
  set largest 0.0
  foreach gain $gains { set largest [expr {max($largest, hypot([lindex $gain 0], [lindex $gain 1]))}] }
  if {$largest < 1.0} { return [list 180.0 0.0] }
  if {abs([lindex $phases 0]) > 90.0} { fail "the loop gain is not positive at the lowest frequency (phase [lindex $phases 0] deg): the loop is not negative feedback" }
  set worst ""
  set crossing ""
  for {set n 1} {$n < [llength $gains]} {incr n} {
    set m0 [expr {hypot([lindex $gains $n-1 0], [lindex $gains $n-1 1])}]
    set m1 [expr {hypot([lindex $gains $n 0], [lindex $gains $n 1])}]
    if {$m0 >= 1.0 && $m1 < 1.0} {
      set share [expr {log($m0) / (log($m0) - log($m1))}]
      set phase [expr {[lindex $phases $n-1] + $share * ([lindex $phases $n] - [lindex $phases $n-1])}]
      set f [expr {exp(log([lindex $frequencies $n-1]) + $share * (log([lindex $frequencies $n]) - log([lindex $frequencies $n-1])))}]
      set margin [expr {180.0 + $phase}]
      if {$worst eq "" || $margin < $worst} {
        set worst $margin
        set crossing $f
      }
    }
  }
  if {$worst eq ""} { fail "the loop gain does not fall through unity inside the record" }
  return [list $worst $crossing]
}

# first time after start at which the record crosses a level, interpolated
proc measure::crossing_time {times values start level} {
  set previous_t ""
  foreach t $times value $values {
    if {$t < $start} { continue }
    if {$previous_t ne "" && ($previous_value - $level) * ($value - $level) <= 0 && $value != $previous_value} {
      return [expr {$previous_t + ($level - $previous_value) * ($t - $previous_t) / ($value - $previous_value)}]
    }
    set previous_t $t
    set previous_value $value
  }
  fail "the record never crosses $level after $start s"
}

# slew rate of a step between its 10 % and 90 % points, in V/s, positive for either sign
proc measure::slew_rate {times values start initial final} {
  set swing [expr {$final - $initial}]
  if {$swing == 0} { fail "a step needs a final value other than its initial one" }
  set t10 [crossing_time $times $values $start [expr {$initial + 0.1 * $swing}]]
  set t90 [crossing_time $times $values $t10 [expr {$initial + 0.9 * $swing}]]
  if {$t90 <= $t10} { fail "the step has no rise time" }
  return [expr {0.8 * abs($swing) / ($t90 - $t10)}]
}

# overshoot beyond the final value in the direction of the step, in percent of the step
proc measure::overshoot_pct {times values start until initial final} {
  set swing [expr {$final - $initial}]
  if {$swing == 0} { fail "a step needs a final value other than its initial one" }
  set peak 0.0
  set seen 0
  foreach t $times value $values {
    if {$t < $start || $t > $until} { continue }
    set peak [expr {max($peak, ($value - $final) / $swing)}]
    incr seen
  }
  if {$seen < 2} { fail "no samples between $start and $until s" }
  return [expr {100.0 * $peak}]
}

# frequency at which a response first falls a number of dB below its first point, interpolated
# on a log frequency scale
proc measure::corner_frequency {frequencies magnitudes {drop_db 3.0}} {
  if {[llength $frequencies] != [llength $magnitudes] || [llength $frequencies] < 2} { fail "response record is empty or uneven" }
  set reference [lindex $magnitudes 0]
  if {$reference <= 0} { fail "the response is zero at its first point" }
  set previous ""
  foreach f $frequencies magnitude $magnitudes {
    if {$f <= 0 || $magnitude <= 0} { fail "the response holds a point that is not positive: $f Hz, $magnitude" }
    set level [expr {20.0 * log10($magnitude / $reference)}]
    if {$previous ne "" && $level <= -$drop_db} {
      lassign $previous f0 level0
      set share [expr {($level0 + $drop_db) / ($level0 - $level)}]
      return [expr {exp(log($f0) + $share * (log($f) - log($f0)))}]
    }
    set previous [list $f $level]
  }
  fail "the response never falls $drop_db dB inside the record"
}

# three columns of a response, frequency and the real and imaginary parts, as frequencies and
# magnitudes
proc measure::response {path} {
  set frequencies {}
  set magnitudes {}
  foreach row [read_table $path 3] {
    lassign $row f real imaginary
    lappend frequencies $f
    lappend magnitudes [expr {hypot($real, $imaginary)}]
  }
  return [list $frequencies $magnitudes]
}

# w0 and Q of 1 / (1 + s / (w0 Q) + s^2 / w0^2), fitted by least squares to the magnitude of a
# response relative to its first point, up to a frequency: 1 / |H|^2 - 1 = c1 w^2 + c2 w^4
proc measure::two_pole_fit {frequencies magnitudes f_max} {
  if {[llength $frequencies] != [llength $magnitudes]} { fail "response record is uneven" }
  set reference [lindex $magnitudes 0]
  if {$reference eq "" || $reference <= 0} { fail "the response is empty or zero at its first point" }
  set scale [expr {2.0 * acos(-1) * $f_max}]
  set sums {0.0 0.0 0.0 0.0 0.0}
  set points 0
  foreach f $frequencies magnitude $magnitudes {
    if {$f > $f_max} { break }
    if {$magnitude <= 0} { fail "the response is zero at $f Hz" }
    set x [expr {(2.0 * acos(-1) * $f / $scale) ** 2}]
    set y [expr {($reference / $magnitude) ** 2 - 1.0}]
    lset sums 0 [expr {[lindex $sums 0] + $x * $x}]
    lset sums 1 [expr {[lindex $sums 1] + $x * $x * $x}]
    lset sums 2 [expr {[lindex $sums 2] + $x ** 4}]
    lset sums 3 [expr {[lindex $sums 3] + $x * $y}]
    lset sums 4 [expr {[lindex $sums 4] + $x * $x * $y}]
    incr points
  }
  if {$points < 3} { fail "fewer than three points up to $f_max Hz" }
  lassign $sums s2 s3 s4 sy1 sy2
  set determinant [expr {$s2 * $s4 - $s3 * $s3}]
  if {$determinant <= 0} { fail "the fit is singular" }
  set c1 [expr {($sy1 * $s4 - $sy2 * $s3) / $determinant / $scale ** 2}]
  set c2 [expr {($s2 * $sy2 - $s3 * $sy1) / $determinant / $scale ** 4}]

  # the second pole must show inside the range, not as a rounding error
  if {$c2 * $scale ** 4 < 0.01} { fail "the response falls as one pole up to $f_max Hz" }
  set w0 [expr {$c2 ** -0.25}]
  set damping [expr {$c1 * $w0 * $w0 + 2.0}]
  if {$damping <= 0} { fail "the fitted poles have no damping" }
  return [list $w0 [expr {1.0 / sqrt($damping)}]]
}

# coefficients of the least-squares cubic through a transfer curve, lowest order first
proc measure::cubic_fit {inputs outputs} {
  if {[llength $inputs] != [llength $outputs]} { fail "transfer curve is uneven" }
  if {[llength $inputs] < 5} { fail "a cubic needs at least five points" }
  set scale 0.0
  foreach x $inputs { set scale [expr {max($scale, abs($x))}] }
  if {$scale == 0} { fail "the transfer curve has no input range" }

  # normal equations, scaled to the largest input
  set matrix {}
  for {set row 0} {$row < 4} {incr row} { lappend matrix {0.0 0.0 0.0 0.0 0.0} }
  foreach x $inputs y $outputs {
    set u [expr {$x / $scale}]
    for {set row 0} {$row < 4} {incr row} {
      for {set column 0} {$column < 4} {incr column} {
        lset matrix $row $column [expr {[lindex $matrix $row $column] + $u ** ($row + $column)}]
      }
      lset matrix $row 4 [expr {[lindex $matrix $row 4] + $y * $u ** $row}]
    }
  }

  # elimination with partial pivoting
  for {set pivot 0} {$pivot < 4} {incr pivot} {
    set best $pivot
    for {set row [expr {$pivot + 1}]} {$row < 4} {incr row} {
      if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} { set best $row }
    }
    if {abs([lindex $matrix $best $pivot]) < 1e-12 * [llength $inputs]} { fail "the cubic fit is singular" }
    set swap [lindex $matrix $pivot]
    lset matrix $pivot [lindex $matrix $best]
    lset matrix $best $swap
    for {set row 0} {$row < 4} {incr row} {
      if {$row == $pivot} { continue }
      set factor [expr {[lindex $matrix $row $pivot] / [lindex $matrix $pivot $pivot]}]
      for {set column $pivot} {$column < 5} {incr column} {
        lset matrix $row $column [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
      }
    }
  }
  set coefficients {}
  for {set order 0} {$order < 4} {incr order} {
    lappend coefficients [expr {[lindex $matrix $order 4] / [lindex $matrix $order $order] / $scale ** $order}]
  }
  return $coefficients
}

# argument between low and high, bisected on a log scale over a fixed count of trials, at which a
# rising function reaches a target; the nearer end where the target lies outside the range
proc measure::fit_rising {command low high target {trials 10}} {
  if {$low <= 0 || $high <= $low} { fail "the range $low to $high is not rising and positive" }
  if {[{*}$command $low] >= $target} { return $low }
  if {[{*}$command $high] <= $target} { return $high }
  for {set trial 0} {$trial < $trials} {incr trial} {
    set middle [expr {sqrt($low * $high)}]
    if {[{*}$command $middle] < $target} { set low $middle } else { set high $middle }
  }
  return [expr {sqrt($low * $high)}]
}
