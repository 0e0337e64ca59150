* device_voltage_cross.spice   a logic device and a capacitor across domains
.subckt gastack_drv VDD VSS A B X Y
XMN2 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XC1  X Y sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends gastack_drv

xdrv vdd 0 a b x y gastack_drv
