gastack core gate stress at +12 dBm into TX
* ------------------------------------------------------------------
* stress.sp   switch FET gate stress at +12 dBm
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack_core.spice
.include ../cells/gastack_shift.spice
.include ../cells/gastack_drv.spice
.include ../cells/gastack_det.spice

.param vdd=1.8
.param a_on      = 1
.param neg_level  = 0
.param ramp_depth = {-0.95*vdd}
.param t_ramp     = 17u
.param freq  = 2.45e9
.param pin   = 12
.param amp   = {sqrt(8*50*1e-3*pwr(10, pin/10))}
.param tramp = 2n
.param tone  = 0
.param tstop = {tramp + 16/freq}

* ==================================================================
* Supplies and both arm drivers, TX mode
* ==================================================================
Vvdd  vdd 0 {vdd}
Vvss  vss 0 0
Vneg  neg_s 0 pwl(0 {neg_level} 1u {neg_level} {1u + t_ramp} {neg_level + ramp_depth})
Rneg  neg_s neg 100
.include include/arms.spice

* ==================================================================
* Detector
* ==================================================================
* A first run ramps NEG slowly and takes the regulation level from REG,
* the deepest level the pump is let go to. The tone run then holds NEG
* there.
Ren   vdd en 1k
Xdet  vdd 0 neg en rdy reg gastack_det
Xrdy  0 rdy vdd 0 0 vdd vdd rdy_q sky130_fd_sc_hd__dfrtp_1
Xreg  0 reg vdd 0 0 vdd vdd reg_q sky130_fd_sc_hd__dfrtp_1

* ==================================================================
* Ports and pads
* ==================================================================
* available power pin from 50 ohm, ramped over tramp, in the tone run only
Btx   tx_src 0 v = tone*amp*min(time/tramp, 1)*sin(2*pi*freq*time)
Rtx   tx_src tx  50
Rant  ant    0   50
Rrx   rx     0   50
Ctx   tx  0 150f
Cant  ant 0 150f
Crx   rx  0 150f

Xdut  tx rx ant ga ba gb bb vdd vss gastack_core

.csparam tstop = {tstop}
.csparam freq = {freq}

.control
* gates and the nodes either side of each FET, port end first
set gates   = ( xdut.txser_g1 xdut.txser_g2 xdut.txser_g3 xdut.txser_g4 xdut.txser_g5
+               xdut.rxsh_g1  xdut.rxsh_g2  xdut.rxsh_g3  xdut.rxsh_g4  xdut.rxsh_g5
+               xdut.rxser_g1 xdut.rxser_g2 xdut.rxser_g3 xdut.rxser_g4 xdut.rxser_g5
+               xdut.txsh_g1  xdut.txsh_g2  xdut.txsh_g3  xdut.txsh_g4  xdut.txsh_g5 )
set drains  = ( ant           xdut.txser_n1 xdut.txser_n2 xdut.txser_n3 xdut.txser_n4
+               rx            xdut.rxsh_n1  xdut.rxsh_n2  xdut.rxsh_n3  xdut.rxsh_n4
+               ant           xdut.rxser_n1 xdut.rxser_n2 xdut.rxser_n3 xdut.rxser_n4
+               tx            xdut.txsh_n1  xdut.txsh_n2  xdut.txsh_n3  xdut.txsh_n4 )
set sources = ( xdut.txser_n1 xdut.txser_n2 xdut.txser_n3 xdut.txser_n4 tx
+               xdut.rxsh_n1  xdut.rxsh_n2  xdut.rxsh_n3  xdut.rxsh_n4  vss
+               xdut.rxser_n1 xdut.rxser_n2 xdut.rxser_n3 xdut.rxser_n4 rx
+               xdut.txsh_n1  xdut.txsh_n2  xdut.txsh_n3  xdut.txsh_n4  vss )
save tx rx ant vss $gates xdut.txser_n1 xdut.txser_n2 xdut.txser_n3 xdut.txser_n4
+ xdut.rxsh_n1 xdut.rxsh_n2 xdut.rxsh_n3 xdut.rxsh_n4
+ xdut.rxser_n1 xdut.rxser_n2 xdut.rxser_n3 xdut.rxser_n4
+ xdut.txsh_n1 xdut.txsh_n2 xdut.txsh_n3 xdut.txsh_n4 neg reg vdd

* regulation level
tran 20n 18u
let half = v(vdd)[0]/2
meas tran neg_regulated find v(neg) when v(reg)=$&half rise=1
let regulated_ratio = -neg_regulated/v(vdd)[0]
print regulated_ratio
alterparam ramp_depth = 0
alterparam neg_level = $&neg_regulated
alterparam tone = 1
reset

* tone run, 10 ps steps at most
tran 2p $&tstop 0 10p

* largest gate-drain or gate-source voltage
let k = 0
let vpeak_v = 0
let vpeak_off_v = 0
foreach gate $gates
  let k = k + 1
  set drain = $drains[$&k]
  set source = $sources[$&k]
  let vgd = vecmax(abs(v($gate) - v($drain)))
  let vgs = vecmax(abs(v($gate) - v($source)))
  let worst = (vgd + vgs + abs(vgd - vgs))/2
  if worst > vpeak_v
    let vpeak_v = worst
    set hottest = $gate
  end
  if k > 10 & worst > vpeak_off_v
    let vpeak_off_v = worst
    set hottest_off = $gate
  end
end
echo hottest gate $hottest, hottest off gate $hottest_off
print vpeak_v vpeak_off_v

* share of the stack voltage across each FET of the off stacks, last 8 cycles
let window = time ge (vecmax(time) - 8/freq)
let hot_share = 0
foreach first 11 16
  let last = $first + 4
  set top = $drains[$first]
  set bottom = $sources[$&last]
  let span = v($top) - v($bottom)
  let span_pp = vecmax(span*window - 10*(1 - window)) - vecmin(span*window + 10*(1 - window))
  let k = $first
  while k le last
    set drain = $drains[$&k]
    set source = $sources[$&k]
    let vds = v($drain) - v($source)
    let share = (vecmax(vds*window - 10*(1 - window)) - vecmin(vds*window + 10*(1 - window)))/span_pp
    echo share $drain $source $&share
    if share > hot_share
      let hot_share = share
    end
    let k = k + 1
  end
end
print hot_share
.endc

.end
