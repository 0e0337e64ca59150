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
CG then sits near -0.87 VDD, set by 25 fF of MIM from CG to VSS against
the 200 fF bootstrap capacitor, and the clamp keeps its gate drive while
NEG returns to VSS. CG stays more than 0.1 VDD inside VDD from VSS, so
the holder stays within VDD while its gate HLD floats slightly above VSS
as NEG collapses.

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
to 12 MHz. dev_ratio comes from benches/device_voltage.py over every
device of the pump, the clamp and the shifter. The figures from `signoff
sim signoff/gastack.toml pump --corner CORNER` (schematic) are given in
the following table.

================= ========= ========= ========= =========
Figure            tt        ss_hot    ss_cold   ff_hot
================= ========= ========= ========= =========
charge_us         0.751     0.826     0.951     0.651
neg_noload_ratio  0.957     0.961     0.964     0.945
req_kohm          11.59     10.62     10.13     12.93
sleep_neg_v       -50 uV    -107 uV   -96 uV    -41 uV
pump_active_ua    14.9      12.5      12.2      19.1
pump_sleep_ua     0.0013    0.0028    0.0001    0.19
dev_ratio         1.0201    1.0240    1.0272    1.0154
================= ========= ========= ========= =========

charge_us is taken at 20 MHz. At 12 MHz and 1.62 V it will be longer by
about the ratio of the pump resistances and was not simulated.

The same deck was run at the crossings outside CI, from signoff's run
folder with the process, supply, temperature and res/cap includes changed
(schematic). The figures are given in the following table.

============================== ================ ======== =========== =========
Crossing                       neg_noload_ratio req_kohm sleep_neg_v dev_ratio
============================== ================ ======== =========== =========
ff, 1.62 V, 85 C, res/cap high 0.959            10.62    -74 uV      1.0204
ss, 1.62 V, -20 C, res/cap low 0.961            13.03    -65 uV      1.0272
ff, 1.98 V, -20 C, res/cap low 0.949            12.81    -28 uV      1.0164
ss, 1.98 V, 85 C, res/cap high 0.958            10.45    -72 uV      1.0188
============================== ================ ======== =========== =========

4 Design failures
-----------------

A rounding of the phase times to four digits in the testbench made the
edges of PH1 and PH2 coincide, and the flying nodes rang by 1 V. The
times are written to 10 ps.

The flying nodes came 1.19 VDD apart during start-up, as described in
section 1. The plate resistors removed it at tt.

The sleep clamp's holder saw 1.04 VDD at ss_cold after sleep. CG was
bootstrapped to 0.98 VDD below VSS, and the holder's gate HLD floated
0.09 V above VSS while NEG collapsed. A 25 fF MIM from CG to VSS now
stops CG near -0.87 VDD, and the holder stays within 0.97 VDD.

The level shifter's kick capacitor set dev_ratio at 1.19 VDD at tt when
the device-voltage post-processor, which includes every MIM, replaced
the deck's own pair list. The kick-set shifter was replaced
(gastack_shift.rst).

5 Open items
------------

dev_ratio is 1.015 to 1.027 at every corner and crossing, above the
row's 1.0. The largest pair is always the sleep request's inverter, whose
output AWK moves 1.5 to 2.7 % past its rail at the SLEEP edge. The
flying-node pairs (transfer and clamp switches) reach 1.004 to 1.010 VDD
when a plate rises, because each flying node swings a full VDD between
VSS and NEG, and the clamp holds it only a few tens of millivolts past
VSS. Plate resistors 40 % longer moved this by a few tenths of a per
cent and were not kept. In the kit's models a plain inverter moves
1.7 mV past VDD even with 3 ns edges, so the row is not met as the check
is written (gastack_shift.rst, section 5).

The pw2dn diode on NEG shows the transient current offset described in
the gastack_drv note, which does not affect these figures, as the pump
current is taken from VDD and the phase drivers.
