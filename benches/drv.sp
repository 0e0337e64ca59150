gastack_drv bench: mode sequence into a lumped switch-core load
* ------------------------------------------------------------------
* drv.sp         gate and body driver testbench
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack_shift.spice
.include ../cells/gastack_drv.spice

* vdd is set by signoff for each corner and supply.
.param vneg={-0.78*vdd}

* ------------------------------------------------------------------
* Supplies and the negative rail
* ------------------------------------------------------------------
* NEG opens from 0 as at wake, and collapses at the end as at sleep.
Vdd  vdd  0    {vdd}
Vss  vss  0    0
Vneg negs 0    pwl(0 0 20n 0 320n {vneg} 1700n {vneg} 2200n 0)
Rneg negs neg  20

* ------------------------------------------------------------------
* Mode inputs
* ------------------------------------------------------------------
* ground, off, on, ground, off, on, off and on, ground
Von  ons  0    pwl(0 0 400n 0 400.2n {vdd} 650n {vdd} 650.2n 0 1150n 0 1150.2n {vdd} 1650n {vdd} 1650.2n 0)
Voff offs 0    pwl(0 0 60n 0 60.2n {vdd} 400n {vdd} 400.2n 0 900n 0 900.2n {vdd} 1150n {vdd} 1150.2n 0 1400n 0 1400.2n {vdd} 1650n {vdd} 1650.2n 0)
Ron  ons  on   1k
Roff offs off  1k

xdut vdd vss neg on off g b gastack_drv

* ------------------------------------------------------------------
* Core load
* ------------------------------------------------------------------
* Series stack: 5 gates of 0.7 pF behind 30 kohm, lumped as 6 kohm and
* 3.5 pF. Shunt stack: 5 gates of 0.23 pF behind 100 kohm, lumped as
* 20 kohm and 1.15 pF. Bodies: 0.5 pF of p-well and junction per
* series FET and 0.2 pF per shunt FET, behind the same resistors.
XRGS g    gs   vss sky130_fd_pr__res_high_po_0p35 l=5.07
XCGS gs   vss  sky130_fd_pr__cap_mim_m3_1 w=41.8 l=41.8
XRGH g    gh   vss sky130_fd_pr__res_high_po_0p35 l=19.1
XCGH gh   vss  sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XRBS b    bs   vss sky130_fd_pr__res_high_po_0p35 l=5.07
XCBS bs   vss  sky130_fd_pr__cap_mim_m3_1 w=35.4 l=35.4
XRBH b    bh   vss sky130_fd_pr__res_high_po_0p35 l=19.1
XCBH bh   vss  sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Cwg  g    vss  0.3p $ G wiring to both stacks
Cwb  b    vss  0.3p $ B wiring to both stacks

* KLU fails on the first steps while NEG is still at 0 at 1.98 V
* (time step too small at vneg#branch), so the deck asks for Sparse.
* Gear integration, because the trapezoidal rule rings for a few steps
* after each fast edge and puts false overshoot on the logic nodes.
.option sparse method=gear

.control
set num_threads=1
tran 0.5n 2500n
* every node, for the device-voltage post-processor
write drv.raw

* ------------------------------------------------------------------
* Levels
* ------------------------------------------------------------------
meas tran g_on_v  find v(g) at=640n
meas tran g_gnd_v find v(g) at=890n
meas tran g_off_v find v(g) at=1140n
meas tran b_off_v find v(b) at=1140n

* ------------------------------------------------------------------
* Settling to 50 mV at the load capacitors
* ------------------------------------------------------------------
meas tran nlev find v(neg) at=1140n
let vt = v(vdd)[0]
let hi = vt - 0.05
let lo = nlev + 0.05
* off to on at 400 ns, on to ground at 650 ns, ground to off at 900 ns,
* off to on at 1150 ns, on to off at 1400 ns
meas tran s1 when v(gs)=$&hi rise=last from=400n to=645n
meas tran s2 when v(gh)=$&hi rise=last from=400n to=645n
meas tran s3 when v(bs)=-0.05 rise=last from=400n to=645n
meas tran s4 when v(gs)=0.05 fall=last from=650n to=895n
meas tran s5 when v(gh)=0.05 fall=last from=650n to=895n
meas tran s6 when v(gs)=$&lo fall=last from=900n to=1145n
meas tran s7 when v(gh)=$&lo fall=last from=900n to=1145n
meas tran s8 when v(bs)=$&lo fall=last from=900n to=1145n
meas tran s9 when v(bh)=$&lo fall=last from=900n to=1145n
meas tran s10 when v(gs)=$&hi rise=last from=1150n to=1395n
meas tran s11 when v(bs)=-0.05 rise=last from=1150n to=1395n
meas tran s12 when v(gs)=$&lo fall=last from=1400n to=1645n
meas tran s13 when v(gh)=$&lo fall=last from=1400n to=1645n
meas tran s14 when v(bs)=$&lo fall=last from=1400n to=1645n
let d1 = s1 - 400n
let d2 = s2 - 400n
let d3 = s3 - 400n
let d4 = s4 - 650n
let d5 = s5 - 650n
let d6 = s6 - 900n
let d7 = s7 - 900n
let d8 = s8 - 900n
let d9 = s9 - 900n
let d10 = s10 - 1150n
let d11 = s11 - 1150n
let d12 = s12 - 1400n
let d13 = s13 - 1400n
let d14 = s14 - 1400n
compose dlist values $&d1 $&d2 $&d3 $&d4 $&d5 $&d6 $&d7 $&d8 $&d9 $&d10 $&d11 $&d12 $&d13 $&d14
let settle_ns = 1e9*vecmax(dlist)
print settle_ns

* ------------------------------------------------------------------
* Static current in settled states
* ------------------------------------------------------------------
meas tran ion_dd  avg i(vdd)  from=600n  to=640n
meas tran ion_ng  avg i(vneg) from=600n  to=640n
meas tran ign_dd  avg i(vdd)  from=850n  to=890n
meas tran ign_ng  avg i(vneg) from=850n  to=890n
meas tran iof_dd  avg i(vdd)  from=1100n to=1140n
meas tran iof_ng  avg i(vneg) from=1100n to=1140n
meas tran ibo_dd  avg i(vdd)  from=1600n to=1640n
meas tran ibo_ng  avg i(vneg) from=1600n to=1640n
compose ilist values $&ion_dd $&ion_ng $&ign_dd $&ign_ng $&iof_dd $&iof_ng $&ibo_dd $&ibo_ng
let drv_static_ua = 1e6*vecmax(abs(ilist))
print drv_static_ua

* ------------------------------------------------------------------
* Load on NEG in the off state
* ------------------------------------------------------------------
* Whole DC current from NEG with G and B at NEG, sleep holds included
let neg_load_ua = 1e6*abs(iof_ng)
print neg_load_ua
.endc
.end
