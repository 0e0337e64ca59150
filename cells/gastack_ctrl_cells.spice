* ------------------------------------------------------------------
* gastack_ctrl_cells.spice   controller as kit cells at transistor level
* ------------------------------------------------------------------
.include ../build/logic/gastack_ctrl.spice

.subckt gastack_controller VDD VSS CLK PD TXEN RDY REG EN PEN SLEEP AON AOFF BON BOFF READY
xcells VDD VSS CLK PD TXEN RDY REG EN PEN SLEEP AON AOFF BON BOFF READY gastack_ctrl
.ends gastack_controller
