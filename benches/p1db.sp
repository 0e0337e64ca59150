gastack core input P1dB of the TX path at 2.45 GHz
* ------------------------------------------------------------------
* p1db.sp   TX path compression from tone runs
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack_switch.spice
.include ../cells/gastack_shift.spice
.include ../cells/gastack_drv.spice

* vdd is set by signoff for each corner and supply.
.param a_on      = 1
.param neg_level   = {-0.50*vdd}
.param freq  = 2.45e9
.param pin   = 0
.param amp   = {sqrt(8*50*1e-3*pwr(10, pin/10))}
.param tramp = 2n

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

* Gear steps and a looser reltol let the run cross the point where a p-well
* or deep n-well junction turns on. ngspice steps a diode's sidewall charge
* there (0.27 V forward), and with reltol 1e-3 the time step collapses.
* The gain moves by less than 0.002 dB at 0 dBm.
.option method=gear reltol=1e-2
.csparam freq  = {freq}
.csparam tramp = {tramp}

.control
* One tone run per input level. A run that needs more than 20000 points
* has met the junction turn-on step above, and ends the sweep.
let pstart  = 0
let pstep   = 2
let nlevel  = 13
let tstop   = tramp + 12/freq
let pin_dbm = vector(nlevel)*pstep + pstart
let gain_db = vector(nlevel)*0
let stopped = vector(nlevel)*0
save ant

let level = 0
while level < nlevel
  let pin = pin_dbm[level]
  alterparam pin = $&pin
  reset
  stop after 20000
  tran 5p $&tstop 0 5p
  delete all
  if time[length(time) - 1] < 0.999*tstop
    echo tone run at $&pin dBm stopped early, where a junction turns on
    let level_stop = level
    while level_stop < nlevel
      let stopped[level_stop] = 1
      let level_stop = level_stop + 1
    end
    break
  end
  linearize v(ant)

  * fundamental at ANT over the last 8 cycles
  let window = time ge (tstop - 8/freq)
  let inphase = mean(v(ant)*cos(2*pi*freq*time)*window)/mean(window)
  let quadrature = mean(v(ant)*sin(2*pi*freq*time)*window)/mean(window)
  let vout = 2*sqrt(inphase^2 + quadrature^2)
  let vsource = sqrt(8*50*1e-3*10^(pin/10))
  let gain = 20*log10(2*vout/vsource)
  let gain_db[level] = gain
  echo input $&pin dBm, gain $&gain dB
  setplot const
  destroy all
  let level = level + 1
end

* input power 1 dB below the small-signal gain, interpolated
* Where the gain has not fallen by 1 dB when the sweep ends, whether at its
* top or at a run that stalled, only a lower bound is known: the highest
* level whose run completed. p1db_dbm is then that bound, which is below
* the true compression point, and p1db_above_dbm = 1 says so.
let target = gain_db[0] - 1
let found = 0
let reached = 0
let level = 1
while level < nlevel
  if stopped[level] = 0 & found = 0
    let reached = pin_dbm[level]
  end
  if found = 0 & stopped[level] = 0 & gain_db[level] < target
    let fraction = (gain_db[level - 1] - target)/(gain_db[level - 1] - gain_db[level])
    let p1db_dbm = pin_dbm[level - 1] + pstep*fraction
    let found = 1
  end
  let level = level + 1
end
if found = 1
  let p1db_above_dbm = 0
else
  let p1db_dbm = reached
  let p1db_above_dbm = 1
end
print p1db_dbm
print p1db_above_dbm
.endc

.end
