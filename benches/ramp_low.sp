* ramp_low: supply ramp with PD held low
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack.spice
.include ../cells/gastack_ctrl_cells.spice
* vdd is set by signoff for each corner and supply.

* ==================================================================
* Stimulus
* ==================================================================
* The supply ramps from 0 in 1 us with PD held low, against the
* datasheet, so the controller starts from whatever its flops hold. TXEN
* is high and the ports idle. The run stops 50 ns after READY rises, or at
* 6 us, past the 5 us wake-up limit.
.param t_ramp = 1u
.param t_end  = 6u

vpd pd_s 0 0
.include include/ramp_ports.spice

* The controller runs as kit cells, whose power-up states this deck is
* about. A charge tolerance of 1 fC, under the few fC that a flop's inner
* nodes hold, keeps its flops from misfiring with KLU (design notes 1.2,
* 1.9 and 1.15), and the deck's own figures fail on a misfire.
.option trtol=1 chgtol=1e-15 klu
.tran 1n {t_end}
.save v(vdd) v(ready) v(xdut.ga) v(xdut.gb) v(xdut.neg) v(xdut.rdy)

* ==================================================================
* Figures
* ==================================================================
* From the moment VDD passes half its final value, the arms never both on
* and READY never high while the detector reports the rail not ready, each
* against the supply of the moment. At the end READY is high with arm A on
* and arm B at NEG, so a macro that never wakes fails.
.control
stop when v(ready) > 0.9
run
let t_now = time[length(time) - 1]
if t_now < 5.99e-6
  delete all
  let t_last = t_now + 50n
  stop when time > $&t_last
  resume
end

let supply = v(vdd)
let last = length(time) - 1
let final = supply[$&last]
let half = final/2
meas tran t_half when v(vdd)=$&half rise=1
let judged = time ge t_half
let low_arm = (v(xdut.ga) + v(xdut.gb) - abs(v(xdut.ga) - v(xdut.gb)))/2
let both_on = vecmax(judged*(low_arm - supply/2))
let not_ready = supply - v(xdut.rdy)
let early_level = (v(ready) + not_ready - abs(v(ready) - not_ready))/2
let early = vecmax(judged*(early_level - supply/2))
let ready_end = v(ready)[$&last]
let ga_end = v(xdut.ga)[$&last]
let gb_end = v(xdut.gb)[$&last]
let neg_end = v(xdut.neg)[$&last]
let dead_end = (ready_end lt half) or (ga_end lt 0.9*final) or (gb_end gt neg_end + 0.1*final)
let unsafe_pd_low = (both_on gt 0) or (early gt 0) or dead_end
print both_on early ready_end ga_end gb_end neg_end unsafe_pd_low
quit
.endc
.end
