=======================
gastack whole-macro notes
=======================

1 Design failures
=================

The failures below were met while the blocks were wired together and the
whole-macro testbenches were brought up. Each gives the cause and the fix.

1.1 False current in the kit's well diodes
------------------------------------------

The driver bench drew 10 uA from NEG in settled states, the pump ended
2.4 V below -VDD after sleep at ff_hot, and the core's off bodies sat at
-0.85 V instead of NEG. The kit's pw2dn and ps2dn models carry a series
resistance of 0.9 nohm um2 over the junction area, so a junction of
100 um2 has a conductance near 1e11 S between its terminal and its inner
node. Rounding of a node voltage near 1 V (2e-16 V) then becomes a
current of tens of uA, which ngspice solves as if it were real. The
junctions in the driver, level shifter and pump are now written with an
area of 0.001 um2 and the area's capacitance carried on the perimeter
(P + 1.02 A for pw2dn), which leaves under 1 nA of error. The core uses
0.1 um2 for the same reason. With this change the pump meets its no-load
level at tt, ss_cold and ff_hot, and NEG returns to VSS in sleep.

1.2 Controller flops misfiring in the whole macro
-------------------------------------------------

In the first whole-macro wake run READY rose 0.14 us after PD was
released, with RDY still low. The time step ran at the 1 ns maximum
straight through the controller's clock edges, and the kit's flops
captured wrong states. ngspice's default truncation-error tolerance
(trtol 7) lets the step grow over edges that are fast against it. The
whole-macro decks set trtol to 1, which resolves every clock edge. Gear
integration also fixed the flops, but it damped a 2.45 GHz tone by
0.23 dB against a 1 ps reference, against under 0.01 dB for the
trapezoidal rule, so it is not used where loss is measured.

1.3 Tones held the time step at RF
----------------------------------

Each tone was first made of two SIN sources, the second cancelling the
first at the end of the window. ngspice then kept a 2.45 GHz time step on
the inner node for the rest of the run (24,000 points against 1,200 in a
small test). Tones are now gated behavioural sources in the testbench,
which are zero outside their window.

1.4 Detector trips from a DC sweep
----------------------------------

The first ready bench took the RDY trip from a DC sweep of NEG and read
0.40 VDD, which is the release level. The detector's hysteresis has two
DC solutions near its trips, and the sweep jumped between them. The trip
and regulation levels are now taken from a slow transient ramp of NEG
(0.055 VDD/us), as in the detector's own bench.

1.5 Level shifter state at an operating point
---------------------------------------------

gastack_shift is set by two kick capacitors, and its latch has no DC path
from its input. An operating point with arm B off therefore left arm B in
the ground state (G at VSS rather than NEG). Benches that start from an
operating point with both arms set (rf, p1db, stress, harmonics, ready)
give the latch nodes a nodeset that matches the last input edge. In the
whole macro the latch is set by real edges after PD is released. The
latch holding its state only as long as nothing upsets it is an open
point of the level shifter, listed in ``signoff/pending``.
