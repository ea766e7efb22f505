# sourced by tests/run.tcl
source [file join [file dirname [info script]] .. benches logic_lib.tcl]

# bench logs
set finish {benches/logic/sequencer_tb.sv:300: $finish called at 229375000 (1ps)}
write_file $scratch/two.log "wake at 200 uA: settled\nFAIL a, sequence: x\nFAIL b, ready: y\nfailures = 2\n$finish\n"
check logic_count_two {logic::count $scratch/two.log failures FAIL} 2
write_file $scratch/none.log "wake at 200 uA: settled\nfailures = 0\n$finish\n"
check logic_count_none {logic::count $scratch/none.log failures FAIL} 0
write_file $scratch/unknowns.log "UNKNOWN ready is x in reset, en x\nUNKNOWN clamp is z in reset, en x\nUNKNOWN bias_en is x in reset, en x\nunknowns = 3\n"
check logic_count_unknowns {logic::count $scratch/unknowns.log unknowns UNKNOWN} 3
write_file $scratch/short.log "FAIL a, sequence: x\nFAIL b, ready: y\nfailures = 1\n"
check_error logic_count_fewer_than_lines {logic::count $scratch/short.log failures FAIL} "*failures = 1 over 2 lines*"
write_file $scratch/long.log "FAIL a, sequence: x\nfailures = 2\n"
check_error logic_count_more_than_lines {logic::count $scratch/long.log failures FAIL} "*failures = 2 over 1 lines*"
write_file $scratch/missing.log "FAIL a, sequence: x\n"
check_error logic_count_missing {logic::count $scratch/missing.log failures FAIL} "*no line*"
write_file $scratch/word.log "failures = two\n"
check_error logic_count_word {logic::count $scratch/word.log failures FAIL} "*not a count*"
write_file $scratch/negative.log "failures = -1\n"
check_error logic_count_negative {logic::count $scratch/negative.log failures FAIL} "*not a count*"
write_file $scratch/twice.log "failures = 0\nfailures = 0\n"
check_error logic_count_twice {logic::count $scratch/twice.log failures FAIL} "*2 lines*"
write_file $scratch/fatal.log "failures = 0\nFATAL: bench.sv:10: stop\n       Time: 2000  Scope: tb\n"
check_error logic_count_after {logic::count $scratch/fatal.log failures FAIL} "*goes on*"
check_error logic_count_no_file {logic::count $scratch/absent.log failures FAIL} "*no file*"

# model parameter file
write_file $scratch/model.params "rm = 1990.5\n\nwp=2.5e8\nslew = -3\n"
check logic_parameters {logic::parameters $scratch/model.params} {rm 1990.5 wp 2.5e8 slew -3}
write_file $scratch/bare.params "rm 1990\n"
check_error logic_parameters_no_sign {logic::parameters $scratch/bare.params} "*line 1 is not*"
write_file $scratch/text.params "rm = 1990\nwp = fast\n"
check_error logic_parameters_text {logic::parameters $scratch/text.params} "*line 2 is not*"
write_file $scratch/twice.params "rm = 1990\nrm = 2000\n"
check_error logic_parameters_twice {logic::parameters $scratch/twice.params} "*rm twice*"
write_file $scratch/empty.params "\n\n"
check_error logic_parameters_empty {logic::parameters $scratch/empty.params} "*no parameters*"
check_error logic_parameters_no_file {logic::parameters $scratch/absent.params} "*no file*"

# the bench's command stops before any run without its environment
check_error logic_bench_no_environment {exec env -u SIGNOFF_DIR tclsh benches/logic.tcl} "*SIGNOFF_DIR is not set*"
