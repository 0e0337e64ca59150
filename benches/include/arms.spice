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
