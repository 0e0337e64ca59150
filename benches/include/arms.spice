* ------------------------------------------------------------------
* arms.spice   both arm drivers under static controls
* ------------------------------------------------------------------
* The including deck holds node neg at neg_level and sets a_on (1 puts
* arm A on and arm B off, 0 the reverse).

* Controls, as the controller's outputs hold them
vaon   aon_s  0 {a_on*vdd}
vaoff  aoff_s 0 {(1 - a_on)*vdd}
vbon   bon_s  0 {(1 - a_on)*vdd}
vboff  boff_s 0 {a_on*vdd}
raon   aon_s  aon  500
raoff  aoff_s aoff 500
rbon   bon_s  bon  500
rboff  boff_s boff 500

xdrva  vdd 0 neg aon aoff ga ba gastack_drv
xdrvb  vdd 0 neg bon boff gb bb gastack_drv

* Shifter latches
* The latch in gastack_shift has no DC path from its input, so an
* operating point cannot find its state. It is set as the last input edge
* would have left it.
.nodeset v(xdrva.xls.x1)={a_on > 0.5 ? neg_level : 0} v(xdrva.xls.x2)={a_on > 0.5 ? 0 : neg_level}
.nodeset v(xdrvb.xls.x1)={a_on > 0.5 ? 0 : neg_level} v(xdrvb.xls.x2)={a_on > 0.5 ? neg_level : 0}
* The shifter outputs and the arm lines are set too, so that Newton reaches
* the state from its first guess: the gmin stepping that follows a failed
* first attempt loses the nodeset and may settle in the other state.
.nodeset v(xdrva.ndb)={a_on > 0.5 ? 0 : neg_level} v(xdrva.nd)={a_on > 0.5 ? neg_level : 0}
.nodeset v(xdrvb.ndb)={a_on > 0.5 ? neg_level : 0} v(xdrvb.nd)={a_on > 0.5 ? 0 : neg_level}
.nodeset v(ga)={a_on > 0.5 ? vdd : neg_level} v(ba)={a_on > 0.5 ? 0 : neg_level}
.nodeset v(gb)={a_on > 0.5 ? neg_level : vdd} v(bb)={a_on > 0.5 ? neg_level : 0}
