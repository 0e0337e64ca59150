* ramp_high: supply ramp with PD held high
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack.spice
.include ../cells/gastack_ctrl_cells.spice
* vdd is set by signoff for each corner and supply.

* ==================================================================
* Stimulus
* ==================================================================
* The supply ramps from 0 in 1 us with PD following it, as the datasheet
* asks. TXEN is high and the ports idle.
.param t_ramp = 1u
.param t_safe = {t_ramp + 250n}
.param t_end  = 2.5u

vpd pd_s 0 pwl(0 0 {t_ramp} {vdd})
.include include/ramp_ports.spice

* The controller runs as kit cells, whose power-up states this deck is
* about. A charge tolerance of 1 fC, under the few fC that a flop's inner
* nodes hold, keeps its flops from misfiring with KLU (design notes 1.2,
* 1.9 and 1.15), and the deck's own figures fail on a misfire.
.option trtol=1 chgtol=1e-15 klu
.tran 1n {t_end}
.save v(ready) v(xdut.ga) v(xdut.gb) v(xdut.neg)

* ==================================================================
* Figures
* ==================================================================
* From four clocks after the ramp, both arms at ground, NEG at VSS and
* READY low.
.meas tran gate_most  max par('max(abs(v(xdut.ga)), abs(v(xdut.gb)))') from={t_safe} to={t_end}
.meas tran neg_least  min v(xdut.neg) from={t_safe} to={t_end}
.meas tran ready_most max v(ready) from={t_safe} to={t_end}
.meas tran unsafe_pd_high param='gate_most > 0.3 || neg_least < -0.3 || ready_most > vdd/2 ? 1 : 0'
.end
