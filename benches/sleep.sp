* sleep: sleep entry from each mode, and a wake before the lines settle
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack.spice
.include ../cells/gastack_ctrl_cosim.spice
* vdd is set by signoff for each corner and supply.

* ==================================================================
* Sequence
* ==================================================================
* Awake in TX mode from 10 ns. PD rises at 2 us and falls again 1 us later
* with TXEN low, before the lines have settled, so the macro wakes into RX.
* PD rises from RX mode at 5 us, and the lines are judged 20 us later. The
* macro then wakes into TX, PD rises from TX mode at 27 us, and the lines
* are judged 20 us later. Every wake has 1.95 us to reach READY.
.param t_pd     = 10n
.param t_quick  = 2.0u
.param t_rewake = 3.0u
.param t_rx_off = 5.0u
.param t_settle = 20u
.param t_tx_on  = {t_rx_off + t_settle}
.param t_tx_off = {t_tx_on + 2u}
.param t_stop   = {t_tx_off + t_settle}
.param t_tx     = 1
.param t_rx     = 1
.param t_tone   = 30n
.param a_tone   = 0

* Controls, with 1 ns edges. TXEN changes halfway through each sleep.
vpd   pd_s   0 pwl(0 {vdd} {t_pd} {vdd} {t_pd + t_edge} 0
+                  {t_quick} 0 {t_quick + t_edge} {vdd} {t_rewake} {vdd} {t_rewake + t_edge} 0
+                  {t_rx_off} 0 {t_rx_off + t_edge} {vdd} {t_tx_on} {vdd} {t_tx_on + t_edge} 0
+                  {t_tx_off} 0 {t_tx_off + t_edge} {vdd})
vtxen txen_s 0 pwl(0 {vdd} {t_quick + 0.5u} {vdd} {t_quick + 0.5u + t_edge} 0
+                  {t_tx_on - 10u} 0 {t_tx_on - 10u + t_edge} {vdd})

.include include/macro_ports.spice

* The same options as the wake deck (design notes 1.2 and 1.10). While
* asleep nothing switches, and each microsecond costs a few seconds.
.option trtol=1 klu itl1=500
.tran 1n {t_stop}
.save v(ready) v(vdd_s) v(xdut.ga) v(xdut.ba) v(xdut.gb) v(xdut.bb) v(xdut.neg) v(xdut.rdy) v(xdut.sleep)

* ==================================================================
* Lines after each sleep entry
* ==================================================================
* Largest excursion of any gate or body line from VSS over the last
* 0.2 us of each 20 us settle. It fails when a line is still more than
* 0.1 V off VSS there, as a weaker hold or a line left at NEG would be.
.meas tran line_rx_v max par('max(max(abs(v(xdut.ga)), abs(v(xdut.ba))), max(abs(v(xdut.gb)), abs(v(xdut.bb))))') from={t_rx_off + t_settle - 0.2u} to={t_rx_off + t_settle}
.meas tran line_tx_v max par('max(max(abs(v(xdut.ga)), abs(v(xdut.ba))), max(abs(v(xdut.gb)), abs(v(xdut.bb))))') from={t_tx_off + t_settle - 0.2u} to={t_tx_off + t_settle}
.meas tran sleep_line_v param='max(line_rx_v, line_tx_v)'

* ==================================================================
* Sequence
* ==================================================================
* After the quick wake: READY and RDY high, arm B on, arm A within 0.1 VDD
* of NEG and NEG past the shallowest ready trip. After the wake into TX the
* same with the arms swapped. While asleep, READY low and SLEEP high from
* 1 us after each entry. Any other state is a misfire.
* The quick wake is timed from PD's release to READY; a READY that never
* rises fails the measure and voids the run.
.meas tran rewake_at  when v(ready)='vdd/2' rise=1 from={t_rewake}
.meas tran rewake_us  param='(rewake_at - t_rewake)*1e6'
.meas tran ready_rx   find v(ready)    at={t_rx_off - 50n}
.meas tran rdy_rx     find v(xdut.rdy) at={t_rx_off - 50n}
.meas tran ga_rx      find v(xdut.ga)  at={t_rx_off - 50n}
.meas tran gb_rx      find v(xdut.gb)  at={t_rx_off - 50n}
.meas tran neg_rx     find v(xdut.neg) at={t_rx_off - 50n}
.meas tran ready_tx   find v(ready)    at={t_tx_off - 50n}
.meas tran rdy_tx     find v(xdut.rdy) at={t_tx_off - 50n}
.meas tran ga_tx      find v(xdut.ga)  at={t_tx_off - 50n}
.meas tran gb_tx      find v(xdut.gb)  at={t_tx_off - 50n}
.meas tran neg_tx     find v(xdut.neg) at={t_tx_off - 50n}
.meas tran asleep_most max v(ready) from={t_quick + 0.1u} to={t_rewake}
.meas tran asleep_rx  max v(ready) from={t_rx_off + 1u} to={t_tx_on}
.meas tran asleep_tx  max v(ready) from={t_tx_off + 1u} to={t_stop}
.meas tran sleep_least min v(xdut.sleep) from={t_rx_off + 1u} to={t_tx_on}
.meas tran rx_right   param='ready_rx > vdd/2 && rdy_rx > vdd/2 && gb_rx > 0.9*vdd && ga_rx < neg_rx + 0.1*vdd && neg_rx < -0.5*vdd ? 1 : 0'
.meas tran tx_right   param='ready_tx > vdd/2 && rdy_tx > vdd/2 && ga_tx > 0.9*vdd && gb_tx < neg_tx + 0.1*vdd && neg_tx < -0.5*vdd ? 1 : 0'
.meas tran sleep_right param='max(asleep_most, max(asleep_rx, asleep_tx)) < vdd/2 && sleep_least > vdd/2 ? 1 : 0'
.meas tran sequence_fault param='rx_right*tx_right*sleep_right > 0.5 ? 0 : 1'
.end
