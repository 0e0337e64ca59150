gastack core gate stress at +12 dBm into TX
* ------------------------------------------------------------------
* stress.sp   switch FET gate stress at +12 dBm
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack_switch.spice
.include ../cells/gastack_shift.spice
.include ../cells/gastack_drv.spice

* vdd is set by signoff for each corner and supply.
.param a_on      = 1
* NEG is held at -0.84 VDD, the deepest level the regulation loop may
* reach: the whole-macro row regulation_depth bounds it there, since the
* pump runs on for the synchroniser's clocks after REG trips near
* -0.77 VDD.
.param neg_level  = {-0.84*vdd}
.param freq  = 2.45e9
.param pin   = 12
.param amp   = {sqrt(8*50*1e-3*pwr(10, pin/10))}
.param tramp = 2n
.param tstop = {tramp + 16/freq}

* ==================================================================
* Supplies and both arm drivers, TX mode
* ==================================================================
Vvdd  vdd 0 {vdd}
Vvss  vss 0 0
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

Xdut  tx rx ant ga ba gb bb vdd vss gastack_switch

.csparam tstop = {tstop}
.csparam freq = {freq}

.control
* gates and the nodes either side of each FET, port end first
set gates   = ( xdut.xcore.txser_g1 xdut.xcore.txser_g2 xdut.xcore.txser_g3 xdut.xcore.txser_g4 xdut.xcore.txser_g5
+               xdut.xcore.rxsh_g1  xdut.xcore.rxsh_g2  xdut.xcore.rxsh_g3  xdut.xcore.rxsh_g4  xdut.xcore.rxsh_g5
+               xdut.xcore.rxser_g1 xdut.xcore.rxser_g2 xdut.xcore.rxser_g3 xdut.xcore.rxser_g4 xdut.xcore.rxser_g5
+               xdut.xcore.txsh_g1  xdut.xcore.txsh_g2  xdut.xcore.txsh_g3  xdut.xcore.txsh_g4  xdut.xcore.txsh_g5 )
set drains  = ( ant           xdut.xcore.txser_n1 xdut.xcore.txser_n2 xdut.xcore.txser_n3 xdut.xcore.txser_n4
+               rx            xdut.xcore.rxsh_n1  xdut.xcore.rxsh_n2  xdut.xcore.rxsh_n3  xdut.xcore.rxsh_n4
+               ant           xdut.xcore.rxser_n1 xdut.xcore.rxser_n2 xdut.xcore.rxser_n3 xdut.xcore.rxser_n4
+               tx            xdut.xcore.txsh_n1  xdut.xcore.txsh_n2  xdut.xcore.txsh_n3  xdut.xcore.txsh_n4 )
set sources = ( xdut.xcore.txser_n1 xdut.xcore.txser_n2 xdut.xcore.txser_n3 xdut.xcore.txser_n4 tx
+               xdut.xcore.rxsh_n1  xdut.xcore.rxsh_n2  xdut.xcore.rxsh_n3  xdut.xcore.rxsh_n4  vss
+               xdut.xcore.rxser_n1 xdut.xcore.rxser_n2 xdut.xcore.rxser_n3 xdut.xcore.rxser_n4 rx
+               xdut.xcore.txsh_n1  xdut.xcore.txsh_n2  xdut.xcore.txsh_n3  xdut.xcore.txsh_n4  vss )
save tx rx ant vss $gates xdut.xcore.txser_n1 xdut.xcore.txser_n2 xdut.xcore.txser_n3 xdut.xcore.txser_n4
+ xdut.xcore.rxsh_n1 xdut.xcore.rxsh_n2 xdut.xcore.rxsh_n3 xdut.xcore.rxsh_n4
+ xdut.xcore.rxser_n1 xdut.xcore.rxser_n2 xdut.xcore.rxser_n3 xdut.xcore.rxser_n4
+ xdut.xcore.txsh_n1 xdut.xcore.txsh_n2 xdut.xcore.txsh_n3 xdut.xcore.txsh_n4 neg vdd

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
