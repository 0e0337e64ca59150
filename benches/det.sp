gastack_det testbench: thresholds, hysteresis and current
* ------------------------------------------------------------------
* det.sp   detector thresholds, hysteresis and current
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack_det.spice
* vdd is set by signoff for each corner and supply.

* ==================================================================
* Schedule (us)
* ==================================================================
* NEG moves at about 0.055 VDD/us across both windows. The detector
* lags this ramp by 0.005 to 0.007 VDD, so each trip and release reads
* slightly past its DC level.
.param t_enable = 0.5
.param t_fall1  = 1.0
.param t_fall2  = 2.0
.param t_fall3  = 10.0
.param t_fall4  = 10.5
.param t_rise1  = 11.0
.param t_rise2  = 11.5
.param t_rise3  = 15.5
.param t_rise4  = 16.0
.param t_rise5  = 19.5
.param t_rise6  = 20.0
.param t_hold1  = 20.5
.param t_hold2  = 21.0
.param t_sleep  = 23.0
.param t_stop   = 25.0

* supplies, the flops on their own rail
VDD vdd      0 {vdd}
VLD vdd_load 0 {vdd}

* enable through its driver resistance
VEN en_source 0 PWL(0 0 {t_enable*1u} 0 {t_enable*1u+2n} {vdd} {t_sleep*1u} {vdd} {t_sleep*1u+2n} 0)
REN en_source en 1k

* NEG down past both trips, back up past both releases, then held at the
* regulation level
VNEG neg_source 0 PWL(0 0 {t_fall1*1u} 0 {t_fall2*1u} {-0.45*vdd} {t_fall3*1u} {-0.89*vdd}
+ {t_fall4*1u} {-0.95*vdd} {t_rise1*1u} {-0.95*vdd} {t_rise2*1u} {-0.90*vdd}
+ {t_rise3*1u} {-0.68*vdd} {t_rise4*1u} {-0.48*vdd} {t_rise5*1u} {-0.28*vdd}
+ {t_rise6*1u} 0 {t_hold1*1u} 0 {t_hold2*1u} {-0.78*vdd}
+ {t_sleep*1u} {-0.78*vdd} {t_sleep*1u+200n} 0)
RNEG neg_source neg 10k

XDUT vdd 0 neg en rdy reg gastack_det

* synchroniser inputs as loads
XFLOP1 0 rdy vdd_load 0 0 vdd_load vdd_load rdy_sync sky130_fd_sc_hd__dfrtp_1
XFLOP2 0 reg vdd_load 0 0 vdd_load vdd_load reg_sync sky130_fd_sc_hd__dfrtp_1

.save v(neg) v(neg_source) v(rdy) v(reg) i(VDD)
.tran 2n {t_stop*1u}

* ==================================================================
* Figures
* ==================================================================
* thresholds as depths of NEG in units of VDD
.meas tran rdy_trip    find par('-v(neg)/vdd') when v(rdy)='vdd/2' rise=1
.meas tran rdy_release find par('-v(neg)/vdd') when v(rdy)='vdd/2' fall=1
.meas tran reg_trip    find par('-v(neg)/vdd') when v(reg)='vdd/2' rise=1
.meas tran reg_release find par('-v(neg)/vdd') when v(reg)='vdd/2' fall=1
.meas tran reg_margin  param='reg_trip-rdy_trip'

* current into NEG where it passes -0.84 VDD, both ways
.meas tran neg_fall find par('(v(neg)-v(neg_source))/10k') when v(neg)='-0.84*vdd' fall=1
.meas tran neg_rise find par('(v(neg)-v(neg_source))/10k') when v(neg)='-0.84*vdd' rise=1
.meas tran det_neg_ua param='1e6*max(neg_fall,neg_rise)'

* supply current, held at the regulation level and asleep
.meas tran supply_active avg i(VDD) from={(t_sleep-1)*1u} to={t_sleep*1u}
.meas tran supply_sleep  avg i(VDD) from={(t_stop-1)*1u} to={t_stop*1u}
.meas tran det_active_ua param='-1e6*supply_active'
.meas tran det_sleep_ua  param='-1e6*supply_sleep'
.end
