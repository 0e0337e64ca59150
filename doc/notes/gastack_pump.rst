gastack_pump
============

1 Design
--------

gastack_pump is a cross-coupled two-phase negative charge pump. Each
phase drives the bottom plate of a 3 pF MIM flying capacitor through
about 700 ohm of res_high_po. Each flying node has a PMOS clamp to VSS
(2 um) and an NMOS transfer switch to NEG (10 um, in the NEG p-well),
both gated by the other flying node. The reservoir is 40 pF of MIM from
NEG to VSS.

The plate resistors set a 2 ns edge on the flying nodes. With bare
100 ps edges a rising flying node jumped to VDD above NEG while the
other node had not yet settled onto NEG, and the two nodes came 1.19 VDD
apart during start-up. The clamps are kept small because both conduct
while both phases are low, and each then loses charge from a flying
node that is about to transfer.

The sleep clamp is a 4 um PMOS from VSS to NEG. Its gate CG sits on a
200 fF bootstrap capacitor, held at VSS by a holder PMOS while awake.
At sleep the holder is released through gastack_shift, and about 2 ns
later the bottom plate of the bootstrap capacitor falls from VDD to VSS.
CG then sits near -VDD and the clamp keeps its full gate drive while
NEG returns to VSS. CG is never more than VDD from the clamp's source.

The ports are listed in the following table.

====== ========= ==================================================
Port   Domain    Function
====== ========= ==================================================
VDD    supply    logic supply
VSS    supply    ground, deep n-well
PH1    VDD/VSS   phase 1, non-overlapping with PH2, both-low dead time
PH2    VDD/VSS   phase 2
SLEEP  VDD/VSS   sleep request, phases parked complementary
NEG    output    negative rail with its 40 pF reservoir
====== ========= ==================================================

2 Operation
-----------

While the phases run, each flying capacitor is charged to VDD with its
top plate on VSS and then moved down onto NEG. With the phases parked
one high and one low, the flying node of the low phase stays joined to
NEG and the other stays at VSS, and nothing discharges NEG beyond
leakage. At sleep the clamp takes NEG back to VSS in well under 1 us.
At wake the holder returns CG to VSS as NEG opens.

3 Results
---------

The testbench (benches/pump.sp) drives PH1 and PH2 at 20 MHz through
50 ohm with 100 ps edges and 0.5 ns both low, loads NEG with 16 pF,
steps a 10 uA load on at 3 us, parks the phases at 4.5 us and raises
SLEEP at 4.52 us. R_EQ is taken from the 10 uA step at 20 MHz and scaled
to 12 MHz. The figures are given in the following table
(`signoff sim signoff/gastack.toml pump --corner CORNER`, and
`--at vdd=1.98` for the second column).

================= ========= ========= ========= =========
Figure            tt        tt 1.98 V ss_cold   ff_hot
================= ========= ========= ========= =========
charge_us         0.70      0.65      1.05      0.63
neg_noload_ratio  0.968     0.979     0.901     1.047
req_kohm          7.95      8.02      4.78      7.99
sleep_neg_v       -41 uV    -37 uV    -58 uV    -2.43 V
pump_active_ua    12.6      15.6      26.2      20.2
pump_sleep_ua     0.0012    0.0017    0.00006   0.32
dev_ratio         1.042     1.043     1.050     1.226
================= ========= ========= ========= =========

charge_us is taken at 20 MHz. At 12 MHz and 1.62 V it will be longer by
about the ratio of the pump resistances and was not simulated.

The table was taken before the well-diode change of the top-level note
(gastack.rst, 1.1), which moved the ff_hot column most (sleep_neg_v
-2.43 V there was that diode's false current). After it, the sign-off run
gave neg_noload_ratio 0.948 (ff_hot) to 0.965, req_kohm 10.2 to 13.0 and
sleep_neg_v within 0.1 mV of VSS at every corner; the README gives those
figures.

4 Design failures
-----------------

A rounding of the phase times to four digits in the testbench made the
edges of PH1 and PH2 coincide, and the flying nodes rang by 1 V. The
times are written to 10 ps.

The flying nodes came 1.19 VDD apart during start-up, as described in
section 1. The plate resistors removed it at tt.

5 Open items
------------

At ss_cold the no-load level is 0.901 VDD, short of 0.93 VDD, and it
was not investigated further. At ff_hot the no-load level is 1.047 VDD,
so the flying nodes and NEG come more than VDD from VSS, and NEG ends at
-2.43 V two microseconds after SLEEP instead of returning to VSS. The
cause was not found in the time available. dev_ratio at tt is set by
feed-through in the sleep logic (4 %), and the flying-node pairs reach
1.4 % over VDD at no load, where charge from the transfer switches takes
NEG slightly below -VDD.

The pw2dn diode on NEG shows the transient current offset described in
the gastack_drv note, which does not affect these figures, as the pump
current is taken from VDD and the phase drivers.
