* system: whole macro from power-down through TX, RX, back to TX and sleep
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack.spice
.include ../cells/gastack_ctrl_cosim.spice
* vdd is set by signoff for each corner and supply.

* ==================================================================
* Sequence
* ==================================================================
* PD is released at 10 ns with TXEN high. The TX tone runs at 2 us, past
* the slowest wake-up. TXEN then falls, the RX tone runs once the
* synchroniser, the break and the six settling clocks are over at 12 MHz,
* TXEN rises again, and PD is raised from the regulated rail. The run goes
* on until SLEEP has risen and NEG has returned to VSS.
.param t_pd    = 10n
.param t_tx    = 2.0u
.param t_tone  = 30n
.param t_txen  = 2.1u
.param t_rx    = 3.4u
.param t_back  = 3.5u
.param t_check = 4.8u
.param t_sleep = 4.85u
.param t_stop  = 5.6u
.param p_tone  = 0
.param a_tone  = {2*sqrt(100*1e-3*pwr(10, p_tone/10))}

* Controls, with 1 ns edges
vpd   pd_s   0 pwl(0 {vdd} {t_pd} {vdd} {t_pd + t_edge} 0 {t_sleep} 0 {t_sleep + t_edge} {vdd})
vtxen txen_s 0 pwl(0 {vdd} {t_txen} {vdd} {t_txen + t_edge} 0 {t_back} 0 {t_back + t_edge} {vdd})

.include include/macro_ports.spice

* A tight truncation error resolves the latches' edges and the tones
* (design notes 1.2 and 1.3). Every node is kept for the device check,
* which benches/device_voltage.py runs over the whole run, sleep entry
* included: dev_ratio and dev_cross_ratio fail where any bias-block device
* pair, or any pair of a device spanning the VDD and NEG domains, passes
* VDD at any time point.
* The operating point of the sleeping macro needs more than ngspice's
* 100 Newton iterations at the hot corners, and the fallback after a
* failed one is a transient that can leave a latch unsettled.
.option trtol=1 klu itl1=500
.tran 1n {t_stop}

.control
run
write system.raw
quit
.endc

* ==================================================================
* Loss
* ==================================================================
* Taken over 49 whole periods, 10 ns into each tone, against the
* source's available power. A tone that meets READY low counts as lost.
.meas tran ready_tx   find v(ready) at={t_tx}
.meas tran ready_rx   find v(ready) at={t_rx}
.meas tran ant_rms    rms  v(ant) from={t_tx + 10n} to={t_tx + 10n + 49/f_tone}
.meas tran rx_rms     rms  v(rx)  from={t_rx + 10n} to={t_rx + 10n + 49/f_tone}
.meas tran loss_tx_db param='20*log10(0.5*a_tone/sqrt(2)/ant_rms)'
.meas tran loss_rx_db param='20*log10(0.5*a_tone/sqrt(2)/rx_rms)'
.meas tran loss_db    param='ready_tx > vdd/2 && ready_rx > vdd/2 ? max(loss_tx_db, loss_rx_db) : 99'

* ==================================================================
* Negative rail
* ==================================================================
* Droop at the change of TXEN: the highest NEG between the change and the
* RX tone, from its level at the change
.meas tran neg_change  find v(xdut.neg) at={t_txen}
.meas tran neg_peak    max v(xdut.neg) from={t_txen} to={t_rx}
.meas tran droop_v     param='neg_peak - neg_change'

* Deepest NEG from PD release to sleep entry, with the overshoot of each
* burst, the wake-up burst's included; past 0.84 VDD it fails
.meas tran neg_deepest       min v(xdut.neg) from={t_pd} to={t_sleep}
.meas tran neg_deepest_ratio param='-neg_deepest/vdd'

* ==================================================================
* Sequence
* ==================================================================
* READY and the arms at each tone and after the return to TX: the on arm's
* gate at VDD, the off arm's gate within 0.1 VDD of NEG. Any other state
* is a misfire.
.meas tran ready_at   when v(ready)='vdd/2' rise=1
.meas tran wake_us    param='(ready_at - t_pd)*1e6'
.meas tran ga_tx      find v(xdut.ga)  at={t_tx}
.meas tran gb_tx      find v(xdut.gb)  at={t_tx}
.meas tran neg_tx     find v(xdut.neg) at={t_tx}
.meas tran ga_rx      find v(xdut.ga)  at={t_rx}
.meas tran gb_rx      find v(xdut.gb)  at={t_rx}
.meas tran neg_rx     find v(xdut.neg) at={t_rx}
.meas tran ready_back find v(ready)    at={t_check}
.meas tran ga_back    find v(xdut.ga)  at={t_check}
.meas tran gb_back    find v(xdut.gb)  at={t_check}
.meas tran neg_back   find v(xdut.neg) at={t_check}
.meas tran tx_right   param='ga_tx > 0.9*vdd && gb_tx < neg_tx + 0.1*vdd ? 1 : 0'
.meas tran rx_right   param='gb_rx > 0.9*vdd && ga_rx < neg_rx + 0.1*vdd ? 1 : 0'
.meas tran back_right param='ready_back > vdd/2 && ga_back > 0.9*vdd && gb_back < neg_back + 0.1*vdd ? 1 : 0'
.meas tran sequence_fault param='tx_right*rx_right*back_right > 0.5 ? 0 : 1'
.end
