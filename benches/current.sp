* current: supply current asleep and active
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack.spice
* vdd is set by signoff for each corner and supply.

* ==================================================================
* Sequence
* ==================================================================
* Asleep for 0.5 us, then awake in TX mode with no RF. The active mean
* runs over one whole regulation cycle, from the end of the wake-up burst
* to the end of the next burst, so it holds whole clock periods and the
* pump's share. The run stops once that burst ends, or at 12 us.
.param t_pd   = 0.5u
.param t_tx   = 1
.param t_rx   = 1
.param t_tone = 30n
.param a_tone = 0

* Controls, with 1 ns edges
vpd   pd_s   0 pwl(0 {vdd} {t_pd} {vdd} {t_pd + t_edge} 0)
vtxen txen_s 0 {vdd}

.include include/macro_ports.spice

* A tight truncation error: at the default the time step runs through the
* controller's clock edges, and its flops misfire (design note 1.2). The
* devices deck also tightens chgtol (design note 1.9), which doubles the
* run time; here the sequence is checked by this deck's own figures,
* which a misfire upsets.
.option trtol=1
.tran 1n 12u
.save i(vsupply) v(xdut.pen) v(vdd_s)

* ==================================================================
* Figures
* ==================================================================
.control
stop when time > 2.5u
run
delete all
stop when v(xdut.pen) > 0.9
resume
delete all
stop when v(xdut.pen) < 0.9
resume

let half = v(vdd_s)[0]/2
meas tran sleep_mean  avg i(vsupply) from=0.2u to=0.5u
meas tran cycle_start when v(xdut.pen)=$&half fall=1
meas tran cycle_end   when v(xdut.pen)=$&half fall=2
meas tran active_mean avg i(vsupply) from=$&cycle_start to=$&cycle_end
let sleep_ua = -sleep_mean*1e6
let active_ua = -active_mean*1e6
let cycle_us = (cycle_end - cycle_start)*1e6
print sleep_ua active_ua cycle_us
quit
.endc
.end
