gastack_osc testbench: frequency, dead time, parking and current
* ------------------------------------------------------------------
* osc.sp   clock frequency, phase dead time, parking and current
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack_osc.spice
* vdd is set by signoff for each corner and supply.

* ==================================================================
* Schedule (us)
* ==================================================================
.param t_reset   = 0.05
.param t_enable  = 0.2
.param t_run     = 0.5
.param t_window1 = 1.0
.param t_window2 = 2.0
.param t_park    = 2.05
.param t_unpark  = 2.65
.param t_window3 = 3.0
.param t_sleep   = 3.2
.param t_stop    = 3.8
.csparam t_window1 = {t_window1*1e-6}
.csparam t_window2 = {t_window2*1e-6}
.csparam t_window3 = {t_window3*1e-6}
.csparam t_sleep   = {t_sleep*1e-6}
.csparam t_stop    = {t_stop*1e-6}

* supplies, the loads on their own rail
VDD vdd      0 {vdd}
VLD vdd_load 0 {vdd}

* enable through its driver resistance
VEN en_source 0 PWL(0 0 {t_enable*1u} 0 {t_enable*1u+2n} {vdd} {t_sleep*1u} {vdd} {t_sleep*1u+2n} 0)
REN en_source en 1k

XDUT vdd 0 en pen clk ph1 ph2 gastack_osc

* ==================================================================
* Loads
* ==================================================================
* PEN comes from a flop on CLK, as in the controller, through its wire
VRST reset_source 0 PWL(0 0 {t_reset*1u} 0 {t_reset*1u+2n} {vdd})
RRST reset_source reset_b 1k
VREQ request_source 0 PWL(0 0 {t_run*1u} 0 {t_run*1u+2n} {vdd} {t_park*1u} {vdd} {t_park*1u+2n} 0
+ {t_unpark*1u} 0 {t_unpark*1u+2n} {vdd})
RREQ request_source request 1k
XPEN clk request reset_b 0 0 vdd_load vdd_load pen_q sky130_fd_sc_hd__dfrtp_1
RPEN pen_q pen 200

* other controller flops on CLK, and the clock wire
XFLOP1 clk 0 vdd_load 0 0 vdd_load vdd_load q1 sky130_fd_sc_hd__dfrtp_1
XFLOP2 clk 0 vdd_load 0 0 vdd_load vdd_load q2 sky130_fd_sc_hd__dfrtp_1
XFLOP3 clk 0 vdd_load 0 0 vdd_load vdd_load q3 sky130_fd_sc_hd__dfrtp_1
CCLK clk 0 30f

* flying capacitors with their far plates at VSS, and switch gates and wire
XC1 ph1 0 sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
XC2 ph2 0 sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
CPH1 ph1 0 0.3p
CPH2 ph2 0 0.3p

.save v(vdd) v(clk) v(pen) v(ph1) v(ph2) i(VDD)
.tran 0.1n {t_stop*1u}

* ==================================================================
* Figures
* ==================================================================
.control
run
let half = v(vdd)[0]/2
let window1 = t_window1
let window2 = t_window2
let window3 = t_window3

* frequency over ten periods
meas tran clock_first when v(clk)=$&half rise=1 from=$&window1
meas tran clock_last  when v(clk)=$&half rise=11 from=$&window1
let period = (clock_last - clock_first)/10
let freq_mhz = 1e-6/period
print freq_mhz

* supply current over the same whole periods, pump phases running
meas tran supply_active avg i(VDD) from=$&clock_first to=$&clock_last
let osc_active_ua = -1e6*supply_active
print osc_active_ua

* PEN low, from the phase exchange at the first clock fall after PEN
* falls, to PEN rising
meas tran pen_fall when v(pen)=$&half fall=1
meas tran pen_rise when v(pen)=$&half rise=1 from=$&pen_fall
meas tran clock_after when v(clk)=$&half fall=1 from=$&pen_fall
let park_start = clock_after + 2e-9
let both_low  = (v(ph1) lt $&half) and (v(ph2) lt $&half)
let both_high = (v(ph1) gt $&half) and (v(ph2) gt $&half)
let wrong = both_low or both_high
meas tran park_worst max wrong from=$&park_start to=$&pen_rise
let park_fault = 0
if park_worst > 0.5
  let park_fault = 1
end
print park_fault

* dead time, both transitions, over full running and after PEN returns
* Each edge is cleared before it is measured, because a failed measure
* keeps its old value. A window with no edge, or any edge not found, sets
* dead_min_ns to -1000 and dead_max_ns to 1000, outside both rows.
let dead_min = 1e3
let dead_max = -1e3
let gaps = 0
let missing = 0
let count = floor((window2 - window1)/period) - 1
let pass = 0
while pass < 2
  let start = window1
  let stop = window2
  if pass > 0
    let start = pen_rise
    let stop = window3
    let count = floor((window3 - pen_rise)/period) - 1
  end
  if count < 1
    let missing = missing + 1
  end
  let edge = 1
  while edge <= count
    let fall1 = -1
    let rise2 = -1
    let fall2 = -1
    let rise1 = -1
    meas tran fall1 when v(ph1)=$&half fall=$&edge from=$&start to=$&stop
    let search = fall1 - period/4
    meas tran rise2 when v(ph2)=$&half rise=1 from=$&search
    meas tran fall2 when v(ph2)=$&half fall=$&edge from=$&start to=$&stop
    let search = fall2 - period/4
    meas tran rise1 when v(ph1)=$&half rise=1 from=$&search
    if fall1 < 0 or rise2 < 0 or fall2 < 0 or rise1 < 0
      let missing = missing + 1
    end
    let gap = (rise2 - fall1)*1e9
    if gap < dead_min
      let dead_min = gap
    end
    if gap > dead_max
      let dead_max = gap
    end
    let gap = (rise1 - fall2)*1e9
    if gap < dead_min
      let dead_min = gap
    end
    if gap > dead_max
      let dead_max = gap
    end
    let gaps = gaps + 2
    let edge = edge + 1
  end
  let pass = pass + 1
end
if missing > 0 or gaps < 1
  let dead_min = -1e3
  let dead_max = 1e3
end
let dead_min_ns = dead_min
let dead_max_ns = dead_max
print gaps missing
print dead_min_ns dead_max_ns

* sleep, after the stop
let sleep_start = t_sleep + 0.2e-6
let sleep_stop = t_stop
meas tran supply_sleep avg i(VDD) from=$&sleep_start to=$&sleep_stop
let osc_sleep_ua = -1e6*supply_sleep
print osc_sleep_ua
.endc
.end
