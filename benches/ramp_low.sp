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
* is high and the ports idle.
.param t_ramp = 1u
.param t_safe = {t_ramp + 250n}
.param t_end  = 2.5u

vpd pd_s 0 0
.include include/ramp_ports.spice

* The controller runs as kit cells, whose power-up states this deck is
* about. A charge tolerance of 1 fC, under the few fC that a flop's inner
* nodes hold, keeps its flops from misfiring with KLU (design notes 1.2,
* 1.9 and 1.15), and the deck's own figures fail on a misfire.
.option trtol=1 chgtol=1e-15 klu
.tran 1n {t_end}
.save v(ready) v(xdut.ga) v(xdut.gb) v(xdut.rdy)

* ==================================================================
* Figures
* ==================================================================
* From four clocks after the ramp, the arms never both on and READY
* never high while the detector reports the rail not ready.
.meas tran both_on    max par('min(v(xdut.ga), v(xdut.gb))') from={t_safe} to={t_end}
.meas tran early      max par('min(v(ready), vdd - v(xdut.rdy))') from={t_safe} to={t_end}
.meas tran unsafe_pd_low param='both_on > vdd/2 || early > vdd/2 ? 1 : 0'
.end
