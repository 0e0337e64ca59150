* ramp_high: supply ramp with PD held high
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack.spice
.include ../cells/gastack_ctrl_cells.spice
* vdd is set by signoff for each corner and supply.

* ==================================================================
* Stimulus
* ==================================================================
* The supply ramps from 0 in 1 us with PD following it, as the datasheet
* asks. TXEN is high and the ports idle. A controller that powers up awake
* runs six clocks before it sleeps, which the run leaves time for.
.param t_ramp = 1u
.param t_end  = 2.5u

vpd pd_s 0 pwl(0 0 {t_ramp} {vdd})
.include include/ramp_ports.spice

* The controller runs as kit cells, whose power-up states this deck is
* about. A charge tolerance of 1 fC, under the few fC that a flop's inner
* nodes hold, keeps its flops from misfiring with KLU (design notes 1.2,
* 1.9 and 1.15), and the deck's own figures fail on a misfire.
.option trtol=1 chgtol=1e-15 klu
.tran 1n {t_end}
.save v(vdd) v(ready) v(xdut.ga) v(xdut.gb) v(xdut.neg) v(xdut.sleep)

* ==================================================================
* Figures
* ==================================================================
* From the moment VDD passes half its final value, both gate lines at
* ground, NEG at VSS and READY low, each against the supply of the moment;
* at the end, asleep with SLEEP high. A controller that lost PD's reset of
* its arms and READY, or a sleep register that does not flush, fails it.
* The body lines are not judged: the
* deep n-wells follow VDD through their 100 kohm, and the p-well junctions
* lift the body lines by up to about 0.3 V as the supply ramps, whatever
* the controller does (design note 1.17).
.control
run
let supply = v(vdd)
let final = supply[length(supply) - 1]
let half = final/2
meas tran t_half when v(vdd)=$&half rise=1
let judged = time ge t_half
let gate = (abs(v(xdut.ga)) + abs(v(xdut.gb)) + abs(abs(v(xdut.ga)) - abs(v(xdut.gb))))/2
let gate_most = vecmax(judged*(gate - 0.15*supply))
let neg_most = vecmax(judged*(-v(xdut.neg) - 0.15*supply))
let ready_most = vecmax(judged*(v(ready) - supply/2))
let sleep_end = v(xdut.sleep)[length(time) - 1]
let unsafe_pd_high = (gate_most gt 0) or (neg_most gt 0) or (ready_most gt 0) or (sleep_end lt half)
print gate_most neg_most ready_most sleep_end unsafe_pd_high
quit
.endc
.end
