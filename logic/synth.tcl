# ------------------------------------------------------------------
# synth.tcl   maps the controller to sky130_fd_sc_hd
# ------------------------------------------------------------------
yosys -import

set liberty $::env(LIBERTY)
set out     $::env(OUT)

read_liberty -lib $liberty
read_verilog -sv logic/gastack_ctrl.sv
# No FSM extraction: recoding the state register to one-hot would leave codes
# from which the default branch cannot recover.
synth -top gastack_ctrl -flatten -nofsm

# Cell mapping
# Low-power and clock cells are kept out of the random logic
dfflibmap -liberty $liberty
opt_merge -share_all
abc -liberty $liberty -dont_use *lpflow* -dont_use *clk*
opt -purge
opt_clean -purge

# Port-to-port wires become buffers, so every port is a node of its own
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert
stat -liberty $liberty

write_verilog -noattr $out.v
write_json $out.json
