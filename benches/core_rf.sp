gastack drawn core insertion loss and isolation at 2.45 GHz
* ------------------------------------------------------------------
* core_rf.sp   extracted core loss with settled arm lines
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack_switch.spice

* vdd is set by signoff for each corner and supply.
.param neg_level = {-0.50*vdd}
.param txmode    = 1

* ==================================================================
* Supplies and settled arm lines
* ==================================================================
* An on arm has its gates at VDD and bodies at VSS, an off arm both at
* NEG, each through the output resistance of a settled driver.
Vvdd  vdd   0 {vdd}
Vga   ga_s  0 {txmode > 0.5 ? vdd : neg_level}
Vba   ba_s  0 {txmode > 0.5 ? 0 : neg_level}
Vgb   gb_s  0 {txmode > 0.5 ? neg_level : vdd}
Vbb   bb_s  0 {txmode > 0.5 ? neg_level : 0}
Rga   ga_s  ga 1k
Rba   ba_s  ba 1k
Rgb   gb_s  gb 1k
Rbb   bb_s  bb 1k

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

* ==================================================================
* Wiring estimate alone
* ==================================================================
Vwtx   wtx   0 dc 0 ac 1
Vwrx   wrx   0 dc 0 ac 1
Vwant  want  0 dc 0 ac 1
Vwtxsh wtxsh 0 dc 0 ac 1
Vwrxsh wrxsh 0 dc 0 ac 1
Vwgnd  wgnd  0 dc 0 ac 1
Xwtx   wtx   0 gastack_core_wire_tx
Xwrx   wrx   0 gastack_core_wire_rx
Xwant  want  0 gastack_core_wire_ant
Xwtxsh wtxsh 0 gastack_core_wire_txsh
Xwrxsh wrxsh 0 gastack_core_wire_rxsh
Xwgnd  wgnd  0 gastack_core_wire_ground

.control
option num_threads=1
save v(tx) v(rx) v(ant) i(vwtx) i(vwrx) i(vwant) i(vwtxsh) i(vwrxsh) i(vwgnd)

* TX mode, TX driven
ac lin 1 2.45e9 2.45e9
let il_tx_db = -db(2*v(ant))
let iso_db   = -db(2*v(rx))
let wire_tx_ohm   = 1/abs(i(vwtx))
let wire_rx_ohm   = 1/abs(i(vwrx))
let wire_ant_ohm  = 1/abs(i(vwant))
let wire_txsh_ohm = 1/abs(i(vwtxsh))
let wire_rxsh_ohm = 1/abs(i(vwrxsh))
let wire_gnd_ohm  = 1/abs(i(vwgnd))

* RX mode, ANT driven
alterparam txmode = 0
reset
ac lin 1 2.45e9 2.45e9
let il_rx_db = -db(2*v(rx))

let il_tx_db = ac1.il_tx_db
let iso_db   = ac1.iso_db
let il_db    = (il_tx_db + il_rx_db + abs(il_tx_db - il_rx_db))/2
let wire_tx_path_ohm   = ac1.wire_tx_ohm + ac1.wire_ant_ohm
let wire_rx_path_ohm   = ac1.wire_rx_ohm + ac1.wire_ant_ohm
let wire_txsh_path_ohm = ac1.wire_txsh_ohm
let wire_rxsh_path_ohm = ac1.wire_rxsh_ohm
let wire_sh_ground_ohm = ac1.wire_gnd_ohm
print il_tx_db il_rx_db
print il_db iso_db
print wire_tx_path_ohm wire_rx_path_ohm
print wire_txsh_path_ohm wire_rxsh_path_ohm wire_sh_ground_ohm
.endc

.end
