* ctrl_small.spice   small mapped netlist for the netlist tests
.subckt small VDD VSS CLK PD DIN DOUT
X0 PD VSS VSS VDD VDD n4 sky130_fd_sc_hd__inv_1
X1 CLK DIN n4 VSS VSS VDD VDD n5 sky130_fd_sc_hd__dfrtp_1
X2 n5 VSS VSS VDD VDD DOUT sky130_fd_sc_hd__inv_1
.ends small
