gastack_shift bench: writes over the NEG range, restore from a wrong start
* ------------------------------------------------------------------
* shift.sp       level shifter testbench
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack_shift.spice

* vdd is set by signoff for each corner and supply.
.param neg_ready = {-0.50*vdd}
.param neg_deep  = {-0.84*vdd}

* ==================================================================
* Supply and input drive
* ==================================================================
Vdd  vdd  0 {vdd}

* IN toggles every 50 ns from 150 ns, through inverters sized as in the
* users (ina starts high, inb low).
Vtog tog  0 pulse(0 {vdd} 150n 100p 100p 49.9n 100n)
XPA  ina  tog  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XNA  ina  tog  0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XPB  inb  ina  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XNB  inb  ina  0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* ==================================================================
* Writes over the NEG range
* ==================================================================
* NEG opens to the ready trip in 600 ns, a little faster than the pump
* takes it there at wake, then ramps to -0.65 and -0.84 VDD, back to the
* ready trip, and collapses to VSS as at sleep.
Vnw  negws 0 pwl(0 0 20n 0 620n {neg_ready} 900n {neg_ready} 1050n {-0.65*vdd}
+                1300n {-0.65*vdd} 1450n {neg_deep} 1700n {neg_deep} 2000n {neg_ready}
+                2100n 0 2200n 0)
Rnw  negws negw 20
xwa  vdd 0 negw ina outwa outbwa gastack_shift
xwb  vdd 0 negw inb outwb outbwb gastack_shift
Cwa  outwa  0 10f
Cwab outbwa 0 10f
Cwb  outwb  0 10f
Cwbb outbwb 0 10f

* ==================================================================
* Restore from a wrong start
* ==================================================================
* Each latch starts in the state opposite to its input, at the ready
* trip and at the deepest NEG. The latch nodes are held only for the
* operating point and let go at t = 0.
Vn1  n1s 0 {neg_ready}
Vn2  n2s 0 {neg_ready}
Vn3  n3s 0 {neg_deep}
Vn4  n4s 0 {neg_deep}
Rn1  n1s neg1 20
Rn2  n2s neg2 20
Rn3  n3s neg3 20
Rn4  n4s neg4 20
xr1  vdd 0 neg1 vdd out1 outb1 gastack_shift
xr2  vdd 0 neg2 0   out2 outb2 gastack_shift
xr3  vdd 0 neg3 vdd out3 outb3 gastack_shift
xr4  vdd 0 neg4 0   out4 outb4 gastack_shift
C1   outb1 0 10f
C2   outb2 0 10f
C3   outb3 0 10f
C4   outb4 0 10f
.ic v(xr1.x1)={neg_ready} v(xr1.x2)=0 v(xr2.x1)=0 v(xr2.x2)={neg_ready}
.ic v(xr3.x1)={neg_deep}  v(xr3.x2)=0 v(xr4.x1)=0 v(xr4.x2)={neg_deep}

* Gear integration: the trapezoidal rule rings for a few steps after each
* fast edge and puts false overshoot on the logic nodes.
.option method=gear

.control
set num_threads=1
tran 0.1n 2200n
write shift.raw
let vt = v(vdd)[0]

* ------------------------------------------------------------------
* Restore
* ------------------------------------------------------------------
* The last time each OUTB is short of 90 % of its rail (NEG for IN high,
* VSS for IN low). A latch that never recovers gives the run's length.
let lr = 0.9*v(neg1)[0]
let hr = 0.1*v(neg1)[0]
let ld = 0.9*v(neg3)[0]
let hd = 0.1*v(neg3)[0]
let r1 = vecmax(time*(v(outb1) gt lr))
let r2 = vecmax(time*(v(outb2) lt hr))
let r3 = vecmax(time*(v(outb3) gt ld))
let r4 = vecmax(time*(v(outb4) lt hd))
compose rlist values $&r1 $&r2 $&r3 $&r4
let restore_ns = 1e9*vecmax(rlist)
print restore_ns

* ------------------------------------------------------------------
* Writes
* ------------------------------------------------------------------
* Sampled 45 ns after each IN edge while NEG is at or past the ready
* trip: OUT must sit within 10 % of |NEG| of VSS for IN high and of NEG
* for IN low, and OUTB the reverse.
let write_fail = 0
let delay = 0
let lim = -0.5*vt + 0.005
let t = 150n
while t lt 2000n
  let ts = t + 45n
  meas tran nw find v(negw) at=$&ts
  meas tran ia find v(ina) at=$&ts
  meas tran oa find v(outwa) at=$&ts
  meas tran oba find v(outbwa) at=$&ts
  meas tran ob find v(outwb) at=$&ts
  meas tran obb find v(outbwb) at=$&ts
  if nw lt lim
    let tol = 0.1*abs(nw)
    if ia gt vt/2
      let bad = (abs(oa) gt tol) + (abs(oba - nw) gt tol) + (abs(ob - nw) gt tol) + (abs(obb) gt tol)
    else
      let bad = (abs(oa - nw) gt tol) + (abs(oba) gt tol) + (abs(ob) gt tol) + (abs(obb - nw) gt tol)
    end
    if bad gt 0
      let write_fail = write_fail + 1
    else
      let mid = nw/2
      let te = t + 0.05n
      meas tran ca when v(outwa)=$&mid cross=1 from=$&te to=$&ts
      meas tran cb when v(outwb)=$&mid cross=1 from=$&te to=$&ts
      let da = ca - te
      let db = cb - te
      if da gt delay
        let delay = da
      end
      if db gt delay
        let delay = db
      end
    end
  end
  let t = t + 50n
end
let delay_ns = 1e9*delay
print write_fail
print delay_ns

* ------------------------------------------------------------------
* Settled NEG current of one shifter
* ------------------------------------------------------------------
meas tran i1 avg i(vn1) from=2100n to=2200n
meas tran i2 avg i(vn2) from=2100n to=2200n
meas tran i3 avg i(vn3) from=2100n to=2200n
meas tran i4 avg i(vn4) from=2100n to=2200n
compose ilist values $&i1 $&i2 $&i3 $&i4
let neg_ua = 1e6*vecmax(abs(ilist))
print neg_ua
.endc
.end
