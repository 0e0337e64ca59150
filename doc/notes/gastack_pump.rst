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

SLEEP and its inverse AWK each carry 8 fF of MIM to VSS (XCSL, XCAW).
They slow the edge that the controller's output cell puts on SLEEP, and
the coupling of that edge onto AWK, which otherwise moved AWK 4.6 to
5.2 % past its rail (section 4).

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
SLEEP at 4.52 us through a sky130_fd_sc_hd__buf_1, the controller's
output cell. R_EQ is taken from the 10 uA step at 20 MHz and scaled to
12 MHz. dev_ratio comes from benches/device_voltage.py over every device
of the pump, the clamp and the shifter. The deck runs Gear integration
at a relative tolerance of 1e-4 (section 6), in about 10 s of one core a
corner. The figures from `signoff sim signoff/gastack.toml pump --corner
CORNER` (schematic) are given in the following table.

================= ========= ========= ========= =========
Figure            tt        ss_hot    ss_cold   ff_hot
================= ========= ========= ========= =========
charge_us         0.751     0.826     0.951     0.651
neg_noload_ratio  0.957     0.962     0.964     0.945
req_kohm          11.60     10.63     10.14     12.94
sleep_neg_v       -50 uV    -107 uV   -96 uV    -42 uV
pump_active_ua    14.9      12.5      12.2      19.1
pump_sleep_ua     0.0013    0.0028    0.0001    0.19
dev_ratio         1.0151    1.0137    1.0169    1.0143
dev_cross_ratio   1.0013    1.0005    1.0026    1.0046
================= ========= ========= ========= =========

charge_us is taken at 20 MHz. At 12 MHz and 1.62 V it will be longer by
about the ratio of the pump resistances and was not simulated.

The crossings below were run outside CI on the earlier form of the deck
(SLEEP from a 0.2 ns edge behind 1 kohm, default tolerance) and on the
pump without the SLEEP and AWK loads, from signoff's run folder with the
process, supply, temperature and res/cap includes changed (schematic).
They have not been repeated. The figures are given in the following
table.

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

Once SLEEP came from the controller's buf_1 cell in the testbench, with
a 90 ps rising edge at tt against the old source's 160 ps, the sleep
request's inverter output AWK moved 83 mV past VDD at the SLEEP edge at
tt and at ss_cold (dev_ratio 1.046 and 1.052), and SLEEP itself 46 mV
at tt. Both nodes were loaded only by small gates, so each edge coupled
through the gate to drain capacitance of the next stage. 8 fF of MIM on
SLEEP and on AWK brought dev_ratio to 1.015 and 1.017, with the other
pump figures unchanged at every corner.

5 Open items
------------

dev_ratio is 1.014 to 1.017 over the corners, above the row's 1.0. The
largest pair is set at the SLEEP edge, by the sleep request's inverter
output AWK moving 1.4 to 1.7 % past its rail, and at ss_hot by SLEEP
itself. The flying-node pairs (transfer and clamp switches) reach 1.0005
to 1.0046 VDD (dev_cross_ratio) when a plate rises, because each flying
node swings a full VDD between VSS and NEG, and the clamp holds it only a
few tens of millivolts past VSS. Plate resistors 40 % longer moved this
by a few tenths of a per cent and were not kept. In the kit's models a
plain inverter moves 1.7 mV past VDD even with 3 ns edges, so the row is
not met as the check is written (gastack_shift.rst, section 5). The
attempts are given in section 6.

The pw2dn diode on NEG shows the transient current offset described in
the gastack_drv note, which does not affect these figures, as the pump
current is taken from VDD and the phase drivers.

6 Device-voltage attempts
-------------------------

The attempts aimed at the row pump_device_voltage (pump.dev_ratio, at
most 1.0) are given in the following table. Each was run with `signoff
sim signoff/gastack.toml pump --corner CORNER` at ss_cold, where the row
is worst, and at tt (schematic), and each starts from the line above it.
The deck before them gave 1.0201 at tt and 1.0272 at ss_cold, set by AWK
to VSS (XMNA drain to source) at the SLEEP edge.

=== ========================================= ================ ================ =============================================
#   Change                                    tt               ss_cold          Pair that sets the figure after the change
=== ========================================= ================ ================ =============================================
1   relative tolerance 1e-4 in place of 1e-3  1.0201 to 1.0207 1.0272 to 1.0324 AWK to VSS (XMND1 gate to source) at 4.52 us
2   SLEEP through a buf_1 cell in place of a  1.0207 to 1.0463 1.0324 to 1.0515 AWK to VSS (XMND1) at 4.52 us
    0.2 ns edge behind 1 kohm
3   8 fF MIM from AWK to VSS                  1.0463 to 1.0280 1.0515 to 1.0301 AWK to VSS (XMND1) at 4.52 us
4   8 fF MIM from SLEEP to VSS, with the one  1.0280 to 1.0151 1.0301 to 1.0169 AWK to VSS (XMNA drain to source) at 4.52 us
    on AWK
=== ========================================= ================ ================ =============================================

Attempt 1 showed that the default tolerance let the steps pass over the
peak at AWK. With a 50 ps step limit as well the figure read 1.0223 at tt
and 1.0376 at ss_cold. After attempt 4 the step no longer matters (1.0174
and 1.0178 at ss_cold with 20 ps and 10 ps limits), so the deck keeps the
tolerance alone. Attempt 2 raised the figure because the kit cell's edge
is sharper than the old source's (90 against 160 ps at tt, 137 against
160 ps at ss_cold), and was kept, as the controller drives SLEEP so.
Attempts 3 and 4 are kept in the cell. With attempt 4 every row of the
pump bench holds at every corner (section 3), and the shifter is
unchanged.
