gastack_drv bench: mode sequence into the extracted switch core
* ------------------------------------------------------------------
* drv.sp         gate and body driver testbench
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack_shift.spice
.include ../cells/gastack_drv.spice
.include ../cells/gastack_switch.spice

* vdd is set by signoff for each corner and supply.
.param vneg={-0.78*vdd}

* ------------------------------------------------------------------
* Supplies and the negative rail
* ------------------------------------------------------------------
* NEG opens from 0 as at wake, and collapses at the end as at sleep.
* The output cells and the core's deep n-wells have their own rails, so
* i(vdd) is the driver's alone.
Vdd  vdd  0    {vdd}
Vdc  vdc  0    {vdd}
Vdw  vdw  0    {vdd}
Vss  vss  0    0
Vneg negs 0    pwl(0 0 20n 0 320n {vneg} 5950n {vneg} 6450n 0)
Rneg negs neg  20

* ------------------------------------------------------------------
* Mode inputs, through the controller's output cells
* ------------------------------------------------------------------
* ground, off, on, ground, off, on, off and on, ground. The off state
* at 900 ns and the off and on state at 3900 ns last 2 us, and the on
* state at 2900 ns 1 us, so that their currents are read static. The
* core's inner source and drain nodes, which G and B take down with
* them, need about 1.5 us to return through their 100 kohm resistors.
Von  ons  0    pwl(0 0 400n 0 400.2n {vdd} 650n {vdd} 650.2n 0 2900n 0 2900.2n {vdd} 5900n {vdd} 5900.2n 0)
Voff offs 0    pwl(0 0 60n 0 60.2n {vdd} 400n {vdd} 400.2n 0 900n 0 900.2n {vdd} 2900n {vdd} 2900.2n 0
+                  3900n 0 3900.2n {vdd} 5900n {vdd} 5900.2n 0)
Ron  ons  ona  1k
Roff offs offa 1k
XBON  ona  vss vss vdc vdc on  sky130_fd_sc_hd__buf_1
XBOFF offa vss vss vdc vdc off sky130_fd_sc_hd__buf_1

xdut vdd vss neg on off g b gastack_drv

* ------------------------------------------------------------------
* Switch core
* ------------------------------------------------------------------
* G and B drive arm A of the switch, whose core signoff takes from its
* extraction: the TX series and RX shunt stacks with their 30 and
* 100 kohm gate and body resistors, p-wells and deep n-wells. Arm B is
* held grounded, as before wake. The ports carry 50 ohm and the pads,
* and G and B the top level's 150 um of wire.
xsw  tx rx ant g b gbh bbh vdw vss gastack_switch
Rgb  gbh  vss  1k
Rbb  bbh  vss  1k
Rtx  tx   0    50
Rrx  rx   0    50
Rant ant  0    50
Ctx  tx   0    150f
Crx  rx   0    150f
Cant ant  0    150f
Cwg  g    vss  25f
Cwb  b    vss  25f

* KLU fails on the first steps while NEG is still at 0 at 1.98 V
* (time step too small at vneg#branch), so the deck asks for Sparse.
* Gear integration, because the trapezoidal rule rings for a few steps
* after each fast edge and puts false overshoot on the logic nodes.
* A relative tolerance of 1e-4, because at the default the steps pass
* over the peaks of the logic edges and dev_ratio read 1.5 % low at
* ss_cold. A 20 ps step limit on top gave the same figure.
.option sparse method=gear reltol=1e-4

.control
set num_threads=1
tran 0.5n 6750n
* every node, for the device-voltage post-processor
write drv.raw

* ------------------------------------------------------------------
* Levels
* ------------------------------------------------------------------
meas tran g_on_v  find v(g) at=3890n
meas tran g_gnd_v find v(g) at=890n
meas tran g_off_v find v(g) at=2890n
meas tran b_off_v find v(b) at=2890n

* ------------------------------------------------------------------
* Settling to 50 mV at every gate and body of arm A
* ------------------------------------------------------------------
* Each edge is timed from its mode source, so the output cell's delay
* counts, and each node is settled from the first step after its last
* one outside the band. A node still outside at the end of its window
* is counted in missing, and settle_ns then reads 1 ms.
meas tran nlev find v(neg) at=2890n
let vt = v(vdd)[0]
let step = vector(length(time))
let settle = 0
let missing = 0
set gates  = ( xsw.xcore.txser_g1 xsw.xcore.txser_g2 xsw.xcore.txser_g3 xsw.xcore.txser_g4 xsw.xcore.txser_g5
+              xsw.xcore.rxsh_g1  xsw.xcore.rxsh_g2  xsw.xcore.rxsh_g3  xsw.xcore.rxsh_g4  xsw.xcore.rxsh_g5 )
set bodies = ( xsw.txser_b1 xsw.txser_b2 xsw.txser_b3 xsw.txser_b4 xsw.txser_b5
+              xsw.rxsh_b1  xsw.rxsh_b2  xsw.rxsh_b3  xsw.rxsh_b4  xsw.rxsh_b5 )

* edge, end of window, gate target, body target: off to on at 400 ns,
* on to ground at 650 ns, ground to off at 900 ns, off to on at 2900 ns,
* on to off at 3900 ns
compose edges values 400n 650n 900n  2900n 3900n
compose ends  values 645n 895n 1900n 3895n 4900n
let gtarget = vector(5)*0 + nlev
let btarget = vector(5)*0 + nlev
let gtarget[0] = vt
let gtarget[1] = 0
let gtarget[3] = vt
let btarget[0] = 0
let btarget[1] = 0
let btarget[3] = 0
let edge = 0
while edge < 5
  let begin = edges[edge]
  let close = ends[edge]
  let window = (time ge begin) and (time le close)
  let edge_settle = 0
  set edge_node = none
  foreach node $gates
    let outside = window and (abs(v($node) - gtarget[edge]) gt 0.05)
    let last = vecmax(step*outside)
    if last > 0
      if time[last + 1] ge close
        let missing = missing + 1
      end
      if time[last + 1] - begin > edge_settle
        let edge_settle = time[last + 1] - begin
        set edge_node = $node
      end
    end
  end
  foreach node $bodies
    let outside = window and (abs(v($node) - btarget[edge]) gt 0.05)
    let last = vecmax(step*outside)
    if last > 0
      if time[last + 1] ge close
        let missing = missing + 1
      end
      if time[last + 1] - begin > edge_settle
        let edge_settle = time[last + 1] - begin
        set edge_node = $node
      end
    end
  end
  let begin_ns = 1e9*begin
  let edge_ns = 1e9*edge_settle
  echo edge at $&begin_ns ns settled in $&edge_ns ns, last $edge_node
  if edge_settle > settle
    let settle = edge_settle
  end
  let edge = edge + 1
end
let settle_ns = 1e9*settle
if missing > 0
  let settle_ns = 1e6
end
print missing
print settle_ns

* ------------------------------------------------------------------
* Static current in settled states
* ------------------------------------------------------------------
* ground from on, off, on, and off and on, each read at its end
meas tran ion_dd  avg i(vdd)  from=3850n to=3890n
meas tran ion_ng  avg i(vneg) from=3850n to=3890n
meas tran ign_dd  avg i(vdd)  from=850n  to=890n
meas tran ign_ng  avg i(vneg) from=850n  to=890n
meas tran iof_dd  avg i(vdd)  from=2850n to=2890n
meas tran iof_ng  avg i(vneg) from=2850n to=2890n
meas tran ibo_dd  avg i(vdd)  from=5850n to=5890n
meas tran ibo_ng  avg i(vneg) from=5850n to=5890n
compose ilist values $&ion_dd $&ion_ng $&ign_dd $&ign_ng $&iof_dd $&iof_ng $&ibo_dd $&ibo_ng
let drv_static_ua = 1e6*vecmax(abs(ilist))
print drv_static_ua

* ------------------------------------------------------------------
* Load on NEG in the off state
* ------------------------------------------------------------------
* Whole DC current from NEG with G and B at NEG, sleep holds and the
* core's leakage into G and B included
let neg_load_ua = 1e6*abs(iof_ng)
print neg_load_ua
.endc
.end
