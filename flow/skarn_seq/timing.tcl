# openroad -no_init -exit flow/skarn_seq/timing.tcl, with SKARN_ODB, SKARN_LIB, SKARN_SDC and SKARN_SPEF set
read_db $::env(SKARN_ODB)
foreach library $::env(SKARN_LIB) { read_liberty $library }
read_sdc $::env(SKARN_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SKARN_SPEF)

report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
