gastack core input P1dB of the TX path at 2.45 GHz
* ------------------------------------------------------------------
* p1db.sp   TX path compression read at settled bias
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack_switch.spice
.include ../cells/gastack_shift.spice
.include ../cells/gastack_drv.spice

* vdd is set by signoff for each corner and supply.
.param a_on      = 1
.param neg_level = {-0.50*vdd}
.param freq      = 2.45e9

* ==================================================================
* Supplies and both arm drivers, TX mode
* ==================================================================
* The deep n-well resistors have their own supply source, so that its AC
* response gives the wells' time constants.
Vvdd  vdd      0 {vdd}       ac 0
Vcore vdd_core 0 {vdd}       ac 0
Vneg  neg_s    0 {neg_level} ac 0
Rneg  neg_s neg 100
.include include/arms.spice

* ==================================================================
* Ports and pads
* ==================================================================
* Available power from 50 ohm. The control section writes the staircase
* of open-circuit amplitudes into envelope one level at a time, and Vport
* drives the port in AC for the inner nodes' time constant.
Venv  envelope 0 pwl(0 0 1n 0)
Btx   tx_src 0 v = v(envelope)*sin(2*pi*freq*time)
Vport tx_src tx_feed 0 ac 0
Rtx   tx_feed tx  50
Rant  ant    0   50
Rrx   rx     0   50
Ctx   tx  0 150f
Cant  ant 0 150f
Crx   rx  0 150f

Xdut  tx rx ant ga ba gb bb vdd_core 0 gastack_switch

* Sparse, not KLU: KLU's operating point at ss_hot failed Newton, gmin and
* source stepping and fell back to a transient, whose bias gave the deep
* n-wells a tenth of their time constant and the levels too short a hold.
.option sparse
.csparam freq = {freq}

.control
option num_threads=1

* ==================================================================
* Bias time constants
* ==================================================================
* A bias node's response h at 100 kHz around the operating point gives
* its time constant as -Im(h)/(w Re(h)), the first moment of its
* settling. Runs at the four corners gave the following, in ns.
*
*   Network                                  tt   ss_hot  ss_cold  ff_hot
*   deep n-wells of the series stacks        92     129     117      66
*   deep n-wells of the shunt stacks         39      55      50      28
*   gates (30 k series, 100 k shunt)         33      37      35      30
*   bodies (30 k series, 100 k shunt)        18      24      22      13
*   inner nodes of the off series stack     187     230     216     158
*
* Each level is held five times the slowest deep n-well at its corner.
* The inner nodes of the off series stack, on their 100 kohm drain-source
* chain, are slower still, but a run at tt that held each level 935 ns
* (five times their 187 ns) read the same P1dB within 0.001 dB.
define moment(h) -1e9*imag(h)/(real(h)*2*pi*1e5)

* deep n-wells, from their supply
alter vcore ac = 1
ac lin 1 1e5 1e5
let tau = vector(4)
let tau[0] = moment(v(xdut.txser_dnw))
let tau[1] = moment(v(xdut.rxser_dnw))
let tau[2] = moment(v(xdut.txsh_dnw))
let tau[3] = moment(v(xdut.rxsh_dnw))
let tau_dnw_ns = vecmax(tau)
print tau_dnw_ns
set wells_plot = $curplot
alter vcore ac = 0

* gates and bodies of the off arm, from NEG
alter vneg ac = 1
ac lin 1 1e5 1e5
let tau = vector(4)
let tau[0] = moment(v(xdut.xcore.txsh_g1)/v(gb))
let tau[1] = moment(v(xdut.xcore.rxser_g3)/v(gb))
let tau[2] = moment(v(xdut.txsh_b1)/v(bb))
let tau[3] = moment(v(xdut.rxser_b3)/v(bb))
let tau_off_arm_ns = vecmax(tau)
print tau_off_arm_ns
alter vneg ac = 0

* gates of the on arm, from VDD
alter vvdd ac = 1
ac lin 1 1e5 1e5
let tau = vector(2)
let tau[0] = moment(v(xdut.xcore.txser_g3)/v(ga))
let tau[1] = moment(v(xdut.xcore.rxsh_g3)/v(ga))
let tau_on_gate_ns = vecmax(tau)
print tau_on_gate_ns
alter vvdd ac = 0

* inner nodes of the off stacks, from the TX port
alter vport ac = 1
ac lin 1 1e5 1e5
let tau = vector(2)
let tau[0] = moment(v(xdut.xcore.rxser_n2)/v(ant))
let tau[1] = moment(v(xdut.xcore.txsh_n2)/v(tx))
let tau_inner_ns = vecmax(tau)
print tau_inner_ns
alter vport ac = 0

* ==================================================================
* Staircase of tone levels
* ==================================================================
* One transient runs on through every level, so each level starts from
* the bias that the level before left. It pauses at the end of each
* level, reads the gain, and writes the next level into envelope. The
* levels rise in 2 dB steps from +28 dBm until the gain has fallen by
* 1 dB from its value at 0 dBm, or fall in 2 dB steps from +28 dBm if
* that level has already fallen by 1 dB.
setplot const
let hold      = ceil(5e-9*{$wells_plot}.tau_dnw_ns*freq)/freq
let hold_ns   = 1e9*hold
let tramp     = 2e-9
let window    = 16/freq
let tmax      = 1/(20*freq)
let pin_ss    = 0
let pin_probe = 28
let pstep     = 2
let pin_top   = 40
let pin_floor = 10
let maxlevel  = 12
let tstop     = maxlevel*(tramp + hold) + 10e-9
let budget    = 3*(tramp + hold)/tmax
print hold_ns

* PWL corners of the envelope: each level's ramp, the edges of its two
* gain windows and its end
let corner_t    = vector(1 + 6*maxlevel)*0
let corner_v    = vector(1 + 6*maxlevel)*0
let pin_dbm     = vector(maxlevel)*0
let gain_db     = vector(maxlevel)*0
let drift_db    = vector(maxlevel)*0
let ncorner     = 1
let nlevel      = 0
let pin         = pin_ss
let amp_last    = 0
let gain_ss     = 0
let found       = 0
let failed      = 0
let direction   = 0
let p1db_low    = 0
let p1db_high   = 0
let level_start = 0
let t_last      = 0

* ngspice numbers each saved node and each stop in one list, so the
* stops of each level are deleted by their numbers, after the seven saves
save ant xdut.txser_dnw xdut.txsh_dnw xdut.rxser_dnw xdut.txsh_b1 xdut.rxser_b1 xdut.xcore.rxser_n2
let stop_id = 8

echo
echo compression curve, with the gain's drift over the last fifth of each hold and the mean bias
echo pin_dbm gain_db compression_db drift_db txser_dnw_v txsh_dnw_v txsh_body_v rxser_body_v rxser_inner_v
while nlevel < maxlevel
  * next level into the envelope
  let amp = sqrt(8*50*1e-3*10^(pin/10))
  let t_end = level_start + tramp + hold
  let t_drift = t_end - hold/5
  if nlevel > 0
    let corner_t[ncorner] = level_start
    let corner_v[ncorner] = amp_last
    let ncorner = ncorner + 1
  end
  let corner_t[ncorner] = level_start + tramp
  let corner_v[ncorner] = amp
  let corner_t[ncorner + 1] = t_drift - window
  let corner_v[ncorner + 1] = amp
  let corner_t[ncorner + 2] = t_drift
  let corner_v[ncorner + 2] = amp
  let corner_t[ncorner + 3] = t_end - window
  let corner_v[ncorner + 3] = amp
  let corner_t[ncorner + 4] = t_end
  let corner_v[ncorner + 4] = amp
  let ncorner = ncorner + 5
  let pwl_points = vector(2*ncorner)
  let k = 0
  while k < ncorner
    let pwl_points[2*k] = corner_t[k]
    let pwl_points[2*k + 1] = corner_v[k]
    let k = k + 1
  end
  alter @venv[pwl] = pwl_points

  * run past the level's end, or to its budget of time points
  let t_pause = t_end + tmax/2
  if nlevel = 0
    let points_limit = budget
    stop when time > $&t_pause
    stop after $&points_limit
    tran 1p $&tstop 0 $&tmax
    set tone_plot = $curplot
  else
    let stop_next = stop_id + 1
    delete $&stop_id $&stop_next
    let stop_id = stop_id + 2
    let points_limit = length({$tone_plot}.time) + budget
    stop when time > $&t_pause
    stop after $&points_limit
    resume
  end

  * A run that stops short of the level's end, at a time step too small
  * or at its budget of time points, fails the bench.
  setplot $tone_plot
  let t_last = time[length(time) - 1]
  setplot const
  let t_last = {$tone_plot}.t_last
  if t_last < t_end
    let t_last_ns = 1e9*t_last
    echo tone run at $&pin dBm stopped at $&t_last_ns ns, before its level ended
    let failed = 1
    break
  end

  * gain over the last window and one fifth of a hold before it, worked
  * out in the tone's plot and kept in const. The windows' edges fall
  * between time points, so the running integrals are interpolated there.
  setplot $tone_plot
  let edge_t = vector(4)
  let edge_t[0] = t_end - window
  let edge_t[1] = t_end
  let edge_t[2] = t_drift - window
  let edge_t[3] = t_drift
  let edge_i = vector(4)
  let edge_f = vector(4)
  let k = 0
  while k < 4
    let index = length(time)*mean(time le edge_t[k]) - 1
    let edge_i[k] = index
    let edge_f[k] = (edge_t[k] - time[index])/(time[index + 1] - time[index])
    let k = k + 1
  end
  let phase = 2*pi*freq*time
  let in_sum = integ(v(ant)*cos(phase))
  let qu_sum = integ(v(ant)*sin(phase))
  let dnw_series_sum = integ(v(xdut.txser_dnw))
  let dnw_shunt_sum = integ(v(xdut.txsh_dnw))
  let body_shunt_sum = integ(v(xdut.txsh_b1))
  let body_series_sum = integ(v(xdut.rxser_b1))
  let inner_sum = integ(v(xdut.xcore.rxser_n2))
  let in_at = vector(4)
  let qu_at = vector(4)
  let dnw_series_at = vector(4)
  let dnw_shunt_at = vector(4)
  let body_shunt_at = vector(4)
  let body_series_at = vector(4)
  let inner_at = vector(4)
  let k = 0
  while k < 4
    let index = edge_i[k]
    let fraction = edge_f[k]
    let in_at[k] = in_sum[index] + fraction*(in_sum[index + 1] - in_sum[index])
    let qu_at[k] = qu_sum[index] + fraction*(qu_sum[index + 1] - qu_sum[index])
    let dnw_series_at[k] = dnw_series_sum[index] + fraction*(dnw_series_sum[index + 1] - dnw_series_sum[index])
    let dnw_shunt_at[k] = dnw_shunt_sum[index] + fraction*(dnw_shunt_sum[index + 1] - dnw_shunt_sum[index])
    let body_shunt_at[k] = body_shunt_sum[index] + fraction*(body_shunt_sum[index + 1] - body_shunt_sum[index])
    let body_series_at[k] = body_series_sum[index] + fraction*(body_series_sum[index + 1] - body_series_sum[index])
    let inner_at[k] = inner_sum[index] + fraction*(inner_sum[index + 1] - inner_sum[index])
    let k = k + 1
  end
  let vout = 2*sqrt((in_at[1] - in_at[0])^2 + (qu_at[1] - qu_at[0])^2)/window
  let vout_early = 2*sqrt((in_at[3] - in_at[2])^2 + (qu_at[3] - qu_at[2])^2)/window
  let dnw_series = (dnw_series_at[1] - dnw_series_at[0])/window
  let dnw_shunt = (dnw_shunt_at[1] - dnw_shunt_at[0])/window
  let body_shunt = (body_shunt_at[1] - body_shunt_at[0])/window
  let body_series = (body_series_at[1] - body_series_at[0])/window
  let inner = (inner_at[1] - inner_at[0])/window
  setplot const
  let gain = 20*log10(2*{$tone_plot}.vout/amp)
  let drift = gain - 20*log10(2*{$tone_plot}.vout_early/amp)
  if nlevel = 0
    let gain_ss = gain
  end
  let compression = gain_ss - gain
  let pin_dbm[nlevel] = pin
  let gain_db[nlevel] = gain
  let drift_db[nlevel] = drift
  let dnw_series = {$tone_plot}.dnw_series
  let dnw_shunt = {$tone_plot}.dnw_shunt
  let body_shunt = {$tone_plot}.body_shunt
  let body_series = {$tone_plot}.body_series
  let inner = {$tone_plot}.inner
  echo $&pin $&gain $&compression $&drift $&dnw_series $&dnw_shunt $&body_shunt $&body_series $&inner
  let nlevel = nlevel + 1
  let level_start = t_last
  let amp_last = amp

  * next level, or the bracket of the 1 dB point
  if nlevel = 1
    let pin = pin_probe
    continue
  end
  if direction = 0
    if compression < 1
      let direction = 1
    else
      let direction = -1
    end
  end
  if direction > 0
    if compression >= 1
      let p1db_low = pin - pstep
      let p1db_high = pin
      let found = 1
      break
    end
    if pin + pstep > pin_top
      break
    end
  else
    if compression < 1
      let p1db_low = pin
      let p1db_high = pin + pstep
      let found = 1
      break
    end
    if pin - pstep < pin_floor
      break
    end
  end
  let pin = pin + direction*pstep
end
setplot const
rusage totiter traniter tranpoints

* ==================================================================
* 1 dB point
* ==================================================================
* linear in dB between the two levels either side of it
if failed = 0 & found = 1
  let k = 0
  let low = 0
  let high = 0
  while k < nlevel
    if pin_dbm[k] = p1db_low & k > 0
      let low = gain_ss - gain_db[k]
    end
    if pin_dbm[k] = p1db_high & k > 0
      let high = gain_ss - gain_db[k]
    end
    let k = k + 1
  end
  let p1db_dbm = p1db_low + pstep*(1 - low)/(high - low)
  print p1db_dbm
end
if failed = 0 & found = 0 & direction > 0
  let p1db_above_dbm = pin
  echo no 1 dB point up to $&pin dBm
  print p1db_above_dbm
end
if failed = 0 & found = 0 & direction < 0
  echo the gain has fallen by 1 dB at $&pin dBm already
end
.endc

.end
