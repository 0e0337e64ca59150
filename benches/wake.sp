* wake: power-down release to READY asserted
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack.spice
* vdd is set by signoff for each corner and supply.

* ==================================================================
* Sequence
* ==================================================================
* PD falls at 0.2 us with TXEN high and no RF. The run stops 10 ns after
* READY rises, or at 6 us, past the 5 us limit.
.param t_pd   = 0.2u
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
.tran 1n 6u
.save v(ready) v(pd) v(vdd_s)

.control
stop when v(ready) > 0.8
run
let t_end = time[length(time) - 1]
if t_end < 5.99e-6
  delete all
  let t_stop = t_end + 10n
  stop when time > $&t_stop
  resume
end

* Edges at half the supply
let half = v(vdd_s)[0]/2
meas tran pd_at    when v(pd)=$&half fall=1
meas tran ready_at when v(ready)=$&half rise=1
let wake_us = (ready_at - pd_at)*1e6
print wake_us
quit
.endc
.end
