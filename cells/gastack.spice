* ------------------------------------------------------------------
* gastack.spice   top level of the antenna switch macro
* ------------------------------------------------------------------
.include gastack_osc.spice
.include gastack_pump.spice
.include gastack_det.spice
.include gastack_shift.spice
.include gastack_drv.spice
.include gastack_switch.spice

.subckt gastack VDD VSS TX RX ANT PD TXEN READY

* Bias generation
xosc   VDD VSS en pen clk ph1 ph2                               gastack_osc
xpump  VDD VSS ph1 ph2 sleep neg                                gastack_pump
xdet   VDD VSS neg en rdy reg                                   gastack_det

* Sequencing
* gastack_controller comes from the deck: cells/gastack_ctrl_cells.spice
* (kit cells at transistor level) or cells/gastack_ctrl_cosim.spice (the
* same mapped netlist in Icarus behind kit cells).
xctrl  VDD VSS clk PD TXEN rdy reg en pen sleep aon aoff bon boff READY  gastack_controller

* Gate and body drivers
xdrva  VDD VSS neg aon aoff ga ba                               gastack_drv
xdrvb  VDD VSS neg bon boff gb bb                               gastack_drv

* Switch core
xcore  TX RX ANT ga ba gb bb VDD VSS                            gastack_switch

* Wire loads
* NEG runs about 300 um to the pump, detector and both drivers, and each
* gate and body line about 150 um from its driver to the core's resistors.
cneg   neg  VSS  45f
cga    ga   VSS  25f
cba    ba   VSS  25f
cgb    gb   VSS  25f
cbb    bb   VSS  25f
cclk   clk  VSS  20f
cph1   ph1  VSS  15f
cph2   ph2  VSS  15f

.ends gastack
