* wake: power-down release to READY asserted
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack.spice
.include ../cells/gastack_ctrl_cosim.spice
* vdd is set by signoff for each corner and supply.

* ==================================================================
* Sequence
* ==================================================================
* PD falls at 10 ns with TXEN high and no RF. The run stops 10 ns after
* READY rises, or at 6 us, past the 5 us limit.
.param t_pd   = 10n
.param t_tx   = 1
.param t_rx   = 1
.param t_tone = 30n
.param a_tone = 0

* Controls, with 1 ns edges
vpd   pd_s   0 pwl(0 {vdd} {t_pd} {vdd} {t_pd + t_edge} 0)
vtxen txen_s 0 {vdd}

.include include/macro_ports.spice

* A tight truncation error resolves the latches' edges (design note 1.2).
* The operating point of the sleeping macro needs more than ngspice's
* 100 Newton iterations at the hot corners, and the fallback after a
* failed one is a transient that can leave a latch unsettled.
.option trtol=1 klu itl1=500
.tran 1n 6u
.save v(ready) v(pd) v(vdd_s) v(xdut.ga) v(xdut.gb) v(xdut.neg) v(xdut.rdy)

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
let supply = v(vdd_s)[0]
let half = supply/2
meas tran pd_at    when v(pd)=$&half fall=1
meas tran ready_at when v(ready)=$&half rise=1
let wake_us = (ready_at - pd_at)*1e6
print wake_us

* Sequence: NEG past the shallowest ready trip when READY rises, and 10 ns
* later READY and RDY still high, arm A on and arm B off (TXEN high)
meas tran neg_at_ready find v(xdut.neg) at=$&ready_at
let last = length(time) - 1
let ready_end = v(ready)[$&last]
let rdy_end = v(xdut.rdy)[$&last]
let ga_end = v(xdut.ga)[$&last]
let gb_end = v(xdut.gb)[$&last]
let neg_end = v(xdut.neg)[$&last]
let sequence_fault = (neg_at_ready gt -0.5*supply) or (ready_end lt half) or (rdy_end lt half) or (ga_end lt 0.9*supply) or (gb_end gt neg_end + 0.1*supply)
print neg_at_ready ready_end rdy_end ga_end gb_end neg_end sequence_fault
quit
.endc
.end
