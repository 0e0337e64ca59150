* current: supply current asleep and active
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack.spice
.include ../cells/gastack_ctrl_cells.spice
* vdd is set by signoff for each corner and supply.

* ==================================================================
* Sequence
* ==================================================================
* Asleep for 0.3 us, then awake in TX mode with no RF. The controller is
* simulated as kit cells, so its own current counts. The active mean runs
* over one whole regulation cycle, from the end of the first burst after
* READY to the end of the next, so it holds whole clock periods and the
* pump's share. The run stops once that burst ends, or at 12 us.
.param t_pd   = 0.3u
.param t_tx   = 1
.param t_rx   = 1
.param t_tone = 30n
.param a_tone = 0

* Controls, with 1 ns edges
vpd   pd_s   0 pwl(0 {vdd} {t_pd} {vdd} {t_pd + t_edge} 0)
vtxen txen_s 0 {vdd}

.include include/macro_ports.spice

* The controller's flops hold a few fC on their inner nodes, under
* ngspice's default chgtol of 10 fC, so at the defaults the time step runs
* through the controller's clock edges and its flops misfire or flip
* between clocks (design notes 1.2, 1.9 and 1.14). At 1 fC, with KLU, this
* deck and the system deck with the controller as kit cells gave the READY
* time, the active current and the sequence of reference runs at 0.1 fC
* and a ten times tighter reltol (design note 1.15). The sequence figure
* below fails a flip.
* The drivers' was-on latches start cleared, the state they power up in.
* At an operating point their state depends on the solver (Sparse finds
* driver B's at its metastable point, KLU both set), so it is held there.
.ic v(xdut.xdrva.wq)=0 v(xdut.xdrvb.wq)=0
.option trtol=1 chgtol=1e-15 klu
.tran 1n 12u
.save i(vsupply) v(ready) v(vdd_s) v(xdut.pen) v(xdut.ga) v(xdut.gb) v(xdut.neg) v(xdut.rdy) v(xdut.clk) v(xdut.sleep)

* ==================================================================
* Figures
* ==================================================================
.control
stop when v(ready) > 0.9
run
delete all
stop when v(xdut.pen) > 0.9
resume
delete all
stop when v(xdut.pen) < 0.9
resume
delete all
stop when v(xdut.pen) > 0.9
resume
delete all
stop when v(xdut.pen) < 0.9
resume

let supply = v(vdd_s)[0]
let half = supply/2
meas tran ready_at    when v(ready)=$&half rise=1
meas tran sleep_mean  avg i(vsupply) from=0.1u to=0.3u
meas tran cycle_start when v(xdut.pen)=$&half fall=1 from=$&ready_at
meas tran cycle_end   when v(xdut.pen)=$&half fall=2 from=$&ready_at
meas tran active_mean avg i(vsupply) from=$&cycle_start to=$&cycle_end
let sleep_ua = -sleep_mean*1e6
let active_ua = -active_mean*1e6
let cycle_us = (cycle_end - cycle_start)*1e6
print sleep_ua active_ua cycle_us

* Sequence: SLEEP high through the sleep window, as the controller's
* operating point is taken to be asleep; READY rises at the ninth clock
* after RDY (two synchroniser stages, the step into SETTLE and six clocks
* in SETTLE), or the tenth if RDY comes too late for the first; and at the
* end of the cycle READY is high, arm A on and arm B off. A flop that flips
* between clocks moves READY and the regulation cycle, and with them
* active_ua.
meas tran sleep_least min v(xdut.sleep) from=0.1u to=0.3u
meas tran rdy_at   when v(xdut.rdy)=$&half rise=1
meas tran clock_9  when v(xdut.clk)=$&half rise=9 from=$&rdy_at
meas tran clock_10 when v(xdut.clk)=$&half rise=10 from=$&rdy_at
let ready_off_clock = (ready_at lt clock_9) or (ready_at gt clock_10 + 5n)
let last = length(time) - 1
let ready_end = v(ready)[$&last]
let ga_end = v(xdut.ga)[$&last]
let gb_end = v(xdut.gb)[$&last]
let neg_end = v(xdut.neg)[$&last]
let sequence_fault = (sleep_least lt half) or ready_off_clock or (ready_end lt half) or (ga_end lt 0.9*supply) or (gb_end gt neg_end + 0.1*supply)
print sequence_fault
quit
.endc
.end
