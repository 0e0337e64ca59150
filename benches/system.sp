* system: whole macro from power-down through TX, a mode change and RX
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack.spice
* vdd is set by signoff for each corner and supply.

* ==================================================================
* Sequence
* ==================================================================
* PD is released at 0.2 us, and the TX tone runs at 3 us with TXEN high, three
* times the typical wake-up later. TXEN then falls, and the RX tone runs once
* the synchroniser, the break and the six settling clocks are over at 12 MHz.
.param t_pd   = 0.2u
.param t_tx   = 3u
.param t_tone = 30n
.param t_txen = 3.1u
.param t_rx   = 4.5u
.param p_tone = 0
.param a_tone = {2*sqrt(100*1e-3*pwr(10, p_tone/10))}

* Controls, with 1 ns edges
vpd   pd_s   0 pwl(0 {vdd} {t_pd} {vdd} {t_pd + t_edge} 0)
vtxen txen_s 0 pwl(0 {vdd} {t_txen} {vdd} {t_txen + t_edge} 0)

.include include/macro_ports.spice

* A tight truncation error: at the default the time step runs through the
* controller's clock edges, and its flops misfire (design note 1.2). The
* devices deck also tightens chgtol (design note 1.9), which doubles the
* run time; here the sequence is checked by this deck's own figures,
* which a misfire upsets.
.option trtol=1
.tran 1n {t_rx + t_tone}
.save v(ready) v(ant) v(rx) v(xdut.neg)

* ==================================================================
* Figures
* ==================================================================
* Loss is taken over 49 whole periods, 10 ns into each tone, against the
* source's available power. A tone that meets READY low counts as lost.
.meas tran ready_tx   find v(ready) at={t_tx}
.meas tran ready_rx   find v(ready) at={t_rx}
.meas tran ant_rms    rms  v(ant) from={t_tx + 10n} to={t_tx + 10n + 49/f_tone}
.meas tran rx_rms     rms  v(rx)  from={t_rx + 10n} to={t_rx + 10n + 49/f_tone}
.meas tran loss_tx_db param='20*log10(0.5*a_tone/sqrt(2)/ant_rms)'
.meas tran loss_rx_db param='20*log10(0.5*a_tone/sqrt(2)/rx_rms)'
.meas tran loss_db    param='ready_tx > vdd/2 && ready_rx > vdd/2 ? max(loss_tx_db, loss_rx_db) : 99'

* Droop of NEG at the change of TXEN, from the shallowest level that
* regulation let it reach before the change
.meas tran neg_shallow max v(xdut.neg) from={t_tx - 1u} to={t_txen}
.meas tran neg_peak    max v(xdut.neg) from={t_txen} to={t_rx}
.meas tran droop_v     param='neg_peak - neg_shallow'

* Deepest NEG while regulating, including the overshoot of each burst
.meas tran neg_deepest       min v(xdut.neg) from={t_tx - 1u} to={t_rx + t_tone}
.meas tran neg_deepest_ratio param='-neg_deepest/vdd'

.meas tran ready_at   when v(ready)='vdd/2' rise=1
.meas tran wake_us    param='(ready_at - t_pd)*1e6'
.end
