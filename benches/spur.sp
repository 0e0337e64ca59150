* spur: pump clock lines at ANT during regulation bursts, no RF
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack.spice
.include ../cells/gastack_ctrl_cosim.spice
* vdd is set by signoff for each corner and supply.

* ==================================================================
* Sequence
* ==================================================================
* Awake in TX mode from 10 ns. After READY the run goes on through one
* whole regulation burst and up to the start of the next, so that the
* post-processor finds the burst's lines and the burst period.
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
.tran 1n 12u
.save v(ant) v(ready) v(vdd_s) v(xdut.clk) v(xdut.ph1) v(xdut.pen)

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

* Three clocks more, so the last phase pulses of the burst are kept
delete all
let t_stop = time[length(time) - 1] + 150n
stop when time > $&t_stop
resume
write spur.raw
quit
.endc
.end
