* ------------------------------------------------------------------
* ramp_ports.spice   supply ramp and idle ports of the macro
* ------------------------------------------------------------------
* The supply ramps from 0 in t_ramp. The including deck drives pd_s.

vsupply vdd_s 0 pwl(0 0 {t_ramp} {vdd})
rsupply vdd_s vdd 0.5

rpd     pd_s  pd   500
rtxen   vdd   txen 500

rtx     tx    0    50
rrx     rx    0    50
rant    ant   0    50
ctx     tx    0    150f
crx     rx    0    150f
cant    ant   0    150f
cready  ready 0    50f

xdut vdd 0 tx rx ant pd txen ready gastack
