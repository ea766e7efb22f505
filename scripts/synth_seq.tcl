# yosys -c scripts/synth_seq.tcl, with SKARN_LIB and SKARN_OUT set by the Makefile
yosys -import

set liberty $::env(SKARN_LIB)
set out     $::env(SKARN_OUT)

read_slang rtl/skarn_seq.sv --top skarn_seq
hierarchy -check -top skarn_seq
synth -top skarn_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# constants and port-to-port nets need real cells in a transistor netlist
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
splitnets -ports
opt_clean -purge

tee -o $out.stat stat -liberty $liberty
write_verilog -noattr $out.v
write_blif -gates $out.blif
