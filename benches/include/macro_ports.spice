* ------------------------------------------------------------------
* macro_ports.spice   supply, control and RF ports of the macro
* ------------------------------------------------------------------
* The including deck drives pd_s and txen_s, and sets the tone windows t_tx and
* t_rx (start), t_tone (length) and a_tone (peak open-circuit volts of each
* 50 ohm source).

.param f_tone = 2.45e9
.param t_edge = 1n

* Supply
vsupply  vdd_s  0    {vdd}
rsupply  vdd_s  vdd  0.5

* Controls
* CMOS drivers of the radio behind 500 ohm
rpd      pd_s   pd   500
rtxen    txen_s txen 500
cready   ready  0    50f

* RF ports
* Each tone is a gated sine that starts and stops at a zero crossing. A
* plain SIN source would hold the time step at RF for the rest of the run.
btx      tx_s   0    v = {t_tx} < time && time < {t_tx + t_tone} ? {a_tone}*sin(2*pi*{f_tone}*(time - {t_tx})) : 0
rtx      tx_s   tx   50
vrx      rx_s   0    0
rrx      rx_s   rx   50
bant     ant_s  0    v = {t_rx} < time && time < {t_rx + t_tone} ? {a_tone}*sin(2*pi*{f_tone}*(time - {t_rx})) : 0
rant     ant_s  ant  50

* Pads
cpad_tx  tx     0    150f
cpad_rx  rx     0    150f
cpad_ant ant    0    150f

xdut vdd 0 tx rx ant pd txen ready gastack
