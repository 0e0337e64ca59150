* device_voltage.spice   small deck for the device-voltage tests
.subckt gastack_drv VDD VSS NEG IN OUT
XMN1 OUT IN  NEG NEG sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP1 OUT IN  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XD1  NEG VSS sky130_fd_pr__model__parasitic__diode_pw2dn area=10 perim=13
XR1  OUT VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
.ends gastack_drv

.subckt gastack_core A B
XM1 A B 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends gastack_core

xdrv vdd 0 neg in out gastack_drv
xcore out in gastack_core
.control
xignored a b c gastack_drv
.endc
