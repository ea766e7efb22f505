# command of the bench logic, started by signoff in the project's root
source [file join [file dirname [info script]] logic_lib.tcl]

proc run {log args} {
  if {[catch {exec {*}$args >& $log}]} {
    set lines [split [string trim [logic::read_text $log]] "\n"]
    set first [lsearch -inline -nocase -regexp $lines {error|fatal}]
    logic::fail "[file tail [lindex $args 0]] failed (see $log): [expr {$first ne {} ? $first : [lindex $lines end]}]"
  }
}

# the model bench's own fit at this corner, in a folder of its own
proc model_parameters {dir} {
  global env
  file mkdir $dir
  set bench_dir $env(SIGNOFF_DIR)
  set env(SIGNOFF_DIR) [file normalize $dir]
  set failed [catch {run $dir/model.log tclsh benches/model.tcl fit} message]
  set env(SIGNOFF_DIR) $bench_dir
  if {$failed} { error $message }
  return [logic::parameters $dir/skarn_channel.params]
}

if {[catch {
  foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DVDD PDK_ROOT} {
    if {![info exists env($name)]} { logic::fail "$name is not set" }
  }
  set dir $env(SIGNOFF_DIR)
  set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
  set rtl rtl/skarn_seq.sv
  set gates [list build/skarn_seq/skarn_seq.v $kit/sg13g2_stdcell.v $kit/sg13g2_udp.v]
  set model model/skarn_channel.sv
  foreach path [list $rtl {*}$gates $model benches/model.tcl] {
    if {![file readable $path]} { logic::fail "no file $path" }
  }
  if {[file mtime $rtl] > [file mtime [lindex $gates 0]]} {
    logic::fail "[lindex $gates 0] is older than $rtl (make seq remakes it)"
  }

  # the model's parameter file becomes the override list of its instance in the bench
  set overrides {}
  dict for {name value} [model_parameters $dir/model] { lappend overrides ".${name}($value)" }

  # sequencer bench on the RTL and on the gate netlist, and the wakes of the model around the RTL
  run $dir/rtl.compile.log iverilog -g2012 -o $dir/rtl.vvp benches/logic/sequencer_tb.sv $rtl
  run $dir/rtl.log vvp -n $dir/rtl.vvp
  run $dir/gates.compile.log iverilog -g2012 -o $dir/gates.vvp benches/logic/sequencer_tb.sv {*}$gates
  run $dir/gates.log vvp -n $dir/gates.vvp
  run $dir/wake.compile.log iverilog -g2012 -DMODEL "-DMODEL_PARAMETERS=[join $overrides {, }]" \
    -o $dir/wake.vvp benches/logic/sequencer_tb.sv $rtl $model
  run $dir/wake.log vvp -n $dir/wake.vvp +avdd=$env(SIGNOFF_VDD) +dvdd=$env(SIGNOFF_DVDD)
  set failures 0
  foreach run {rtl gates wake} {
    incr failures [logic::count $dir/$run.log failures FAIL]
  }

  # reset test with en held at each level
  run $dir/reset_rtl.compile.log iverilog -g2012 -o $dir/reset_rtl.vvp benches/logic/reset_tb.sv $rtl
  run $dir/reset_gates.compile.log iverilog -g2012 -o $dir/reset_gates.vvp benches/logic/reset_tb.sv {*}$gates
  set unknowns 0
  foreach netlist {rtl gates} {
    foreach level {0 1 x} {
      set log $dir/reset_${netlist}_en$level.log
      run $log vvp -n $dir/reset_$netlist.vvp +en=$level
      incr unknowns [logic::count $log unknowns UNKNOWN]
    }
  }

  # the first cases of each run, the rest stay in its log
  foreach log [lsort [glob $dir/*.log]] {
    set shown 0
    set more 0
    foreach line [split [logic::read_text $log] "\n"] {
      if {![regexp {^(FAIL|UNKNOWN|wake at) } $line]} { continue }
      if {$shown < 20} {
        puts "[file rootname [file tail $log]]: $line"
        incr shown
      } else {
        incr more
      }
    }
    if {$more > 0} { puts "[file rootname [file tail $log]]: $more more in $log" }
  }
  puts "failures = $failures"
  puts "unknowns = $unknowns"
} message]} {
  puts stderr $message
  exit 1
}
