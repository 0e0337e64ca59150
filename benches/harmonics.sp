gastack core second and third harmonics at +10 dBm into TX
* ------------------------------------------------------------------
* harmonics.sp   TX path harmonics at +10 dBm
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack_switch.spice
.include ../cells/gastack_shift.spice
.include ../cells/gastack_drv.spice

* vdd is set by signoff for each corner and supply.
.param a_on      = 1
.param neg_level    = {-0.78*vdd}
.param freq   = 2.45e9
.param pin    = 10
.param amp    = {sqrt(8*50*1e-3*pwr(10, pin/10))}
.param tramp  = 2n
.param tsettle = 12n
.param ncycle = 16
.param tstop  = {tramp + tsettle + ncycle/freq}

* ==================================================================
* Supplies and both arm drivers, TX mode
* ==================================================================
Vvdd  vdd 0 {vdd}
Vneg  neg_s 0 {neg_level}
Rneg  neg_s neg 100
.include include/arms.spice

* ==================================================================
* Ports and pads
* ==================================================================
* available power pin from 50 ohm, ramped over tramp
Btx   tx_src 0 v = amp*min(time/tramp, 1)*sin(2*pi*freq*time)
Rtx   tx_src tx  50
Rant  ant    0   50
Rrx   rx     0   50
Ctx   tx  0 150f
Cant  ant 0 150f
Crx   rx  0 150f

Xdut  tx rx ant ga ba gb bb vdd 0 gastack_switch

* A 1 ps step limit keeps the integration error under the -60 dBc lines.
.tran 1p {tstop} 0 1p
.csparam freq   = {freq}
.csparam ncycle = {ncycle}

.control
save ant
run
linearize v(ant)

* first three harmonics at ANT over the last ncycle cycles
let window = time ge (vecmax(time) - ncycle/freq)
let amplitude = vector(3)
let k = 1
while k le 3
  let inphase = mean(v(ant)*cos(2*pi*k*freq*time)*window)/mean(window)
  let quadrature = mean(v(ant)*sin(2*pi*k*freq*time)*window)/mean(window)
  let amplitude[k - 1] = 2*sqrt(inphase^2 + quadrature^2)
  let k = k + 1
end
let h2_dbc = 20*log10(amplitude[1]/amplitude[0])
let h3_dbc = 20*log10(amplitude[2]/amplitude[0])
let fundamental = amplitude[0]
echo fundamental at ANT $&fundamental V
print h2_dbc h3_dbc
.endc

.end
