gastack core insertion loss and isolation at 2.45 GHz
* ------------------------------------------------------------------
* rf.sp   core loss and isolation at 2.45 GHz
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack_switch.spice
.include ../cells/gastack_shift.spice
.include ../cells/gastack_drv.spice

* vdd is set by signoff for each corner and supply.
.param neg_level    = {-0.50*vdd}
.param txmode = 1
.param a_on   = {txmode}

* ==================================================================
* Supplies and both arm drivers
* ==================================================================
Vvdd  vdd 0 {vdd}
Vneg  neg_s 0 {neg_level}
Rneg  neg_s neg 100
.include include/arms.spice

* ==================================================================
* Ports and pads
* ==================================================================
* The driven port follows the mode: TX in TX mode, ANT in RX mode.
Vtx   tx_src  0 dc 0 ac {txmode}
Vant  ant_src 0 dc 0 ac {1 - txmode}
Vrx   rx_src  0 dc 0 ac 0
Rtx   tx_src  tx  50
Rant  ant_src ant 50
Rrx   rx_src  rx  50
Ctx   tx  0 150f
Cant  ant 0 150f
Crx   rx  0 150f

Xdut  tx rx ant ga ba gb bb vdd 0 gastack_switch

.control
save v(tx) v(rx) v(ant)

* TX mode, TX driven
ac lin 1 2.45e9 2.45e9
let il_tx_db = -db(2*v(ant))
let iso_db   = -db(2*v(rx))

* RX mode, ANT driven
alterparam txmode = 0
reset
ac lin 1 2.45e9 2.45e9
let il_rx_db = -db(2*v(rx))

let il_tx_db = ac1.il_tx_db
let iso_db   = ac1.iso_db
let il_db    = (il_tx_db + il_rx_db + abs(il_tx_db - il_rx_db))/2
print il_tx_db il_rx_db
print il_db iso_db
.endc

.end
