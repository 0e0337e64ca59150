* ready: insertion loss with NEG held at the ready trip and at regulation
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack_det.spice
.include ../cells/gastack_shift.spice
.include ../cells/gastack_drv.spice
.include ../cells/gastack_switch.spice
* vdd is set by signoff for each corner and supply.

* ==================================================================
* Circuit
* ==================================================================
* The detector, both drivers and the core share NEG, which a source holds
* behind 100 ohm. A slow ramp of NEG finds the detector's RDY trip and REG
* level; the core's loss is then taken by AC with NEG held at each. A DC
* sweep is no use here, since the detector's hysteresis has two solutions.
.param neg_hold   = 0
.param ramp_depth = {-0.95*vdd}
.param t_ramp     = 17u
.param tx_mode    = 1

vdd    vdd    0 {vdd}
vneg   neg_s  0 pwl(0 {neg_hold} 1u {neg_hold} {1u + t_ramp} {neg_hold + ramp_depth})
rneg   neg_s  neg 100

ren    vdd    en  1k
xdet   vdd 0 neg en rdy reg gastack_det
xrdy   0 rdy vdd 0 0 vdd vdd rdy_q sky130_fd_sc_hd__dfrtp_1
xreg   0 reg vdd 0 0 vdd vdd reg_q sky130_fd_sc_hd__dfrtp_1

* Both arm drivers, as the controller's outputs would hold them, with
* their shifter latches set for the mode and the held NEG
.param a_on      = {tx_mode}
.param neg_level = {neg_hold}
.include include/arms.spice

* Ports and pads, the driven port following the mode
vtx    tx_s   0 dc 0 ac {tx_mode}
vant   ant_s  0 dc 0 ac {1 - tx_mode}
vrx    rx_s   0 dc 0 ac 0
rtx    tx_s   tx  50
rant   ant_s  ant 50
rrx    rx_s   rx  50
ctx    tx     0 150f
cant   ant    0 150f
crx    rx     0 150f
xcore  tx rx ant ga ba gb bb vdd 0 gastack_switch

.control
save v(vdd) v(neg) v(rdy) v(reg) v(ant) v(rx)

* Detector levels, NEG falling from VSS at 0.055 VDD/us
tran 20n 18u
let supply = v(vdd)[0]
let half = supply/2
meas tran neg_ready find v(neg) when v(rdy)=$&half rise=1
meas tran neg_regulated find v(neg) when v(reg)=$&half rise=1
* Each level is held 10 mV past its trip, where the detector has one
* state; at the trip itself the operating point has no unique solution.
let neg_ready_held = neg_ready - 10m
let neg_regulated_held = neg_regulated - 10m

* Loss of both paths with NEG held at each level
alterparam ramp_depth = 0
alterparam neg_hold = $&neg_ready_held
alterparam tx_mode = 1
reset
ac lin 1 2.45e9 2.45e9
let tx_ready = -db(2*v(ant))
alterparam tx_mode = 0
reset
ac lin 1 2.45e9 2.45e9
let rx_ready = -db(2*v(rx))

alterparam neg_hold = $&tran1.neg_regulated_held
alterparam tx_mode = 1
reset
ac lin 1 2.45e9 2.45e9
let tx_regulated = -db(2*v(ant))
alterparam tx_mode = 0
reset
ac lin 1 2.45e9 2.45e9
let rx_regulated = -db(2*v(rx))

let ready_ratio = -tran1.neg_ready/tran1.supply
let regulated_ratio = -tran1.neg_regulated/tran1.supply
let tx_delta = abs(ac1.tx_ready - ac3.tx_regulated)
let rx_delta = abs(ac2.rx_ready - ac4.rx_regulated)
let il_delta_db = (tx_delta + rx_delta + abs(tx_delta - rx_delta))/2
print ready_ratio regulated_ratio
print ac1.tx_ready ac2.rx_ready ac3.tx_regulated ac4.rx_regulated
print il_delta_db
quit
.endc
.end
