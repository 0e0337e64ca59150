============
gastack_core
============

1 Design
========

The core holds the four switch stacks of the SPDT. Each stack is five deep
n-well nfet_01v8 devices in series, L = 0.15 um, every FET in its own
p-well. Arm A drives the TX series stack (TX to ANT) and the RX shunt stack
(RX to VSS), and arm B drives the RX series stack (ANT to RX) and the TX
shunt stack (TX to VSS). An on stack has its gates at VDD and its bodies at
VSS. An off stack has gates and bodies at NEG, so each FET stays off while
half of its drain-source swing rides on its gate and body (Stacked-FET
linear SOI CMOS SPDT antenna switch with input P1dB greater than 40 dBm,
sections 2 and 3).

Every gate and body reaches its arm line through its own res_high_po, and a
100 kohm res_high_po across each FET holds the inner nodes at the DC level
of the ports, so every RF port rests at 0 V through the core alone. Each
p-well has the kit's pw2dn diode to the deep n-well of its stack, and each
deep n-well is tied to VDD through 100 kohm and has a ps2dn diode to VSS.

The p-well to deep n-well capacitance loads every inner node of an off
stack, so the FET at the port end carries the well currents of the four
below it. MIM capacitors across the first two FETs from the hot end take up
that current. The hot end is ANT for both series stacks and the RX or TX
port for the shunt stacks.

2 Ports
=======

The ports are listed in the following table.

==== ================================================================
Port Function
==== ================================================================
TX   transmit port, 0 V DC
RX   receive port, 0 V DC
ANT  antenna port, 0 V DC
GA   gates of the TX series and RX shunt stacks (VDD on, NEG off)
BA   bodies of the TX series and RX shunt stacks (VSS on, NEG off)
GB   gates of the RX series and TX shunt stacks
BB   bodies of the RX series and TX shunt stacks
VDD  deep n-well bias
VSS  shunt stack return, substrate and resistor bodies
==== ================================================================

3 Devices
=========

The device sizes are given in the following table. Fingers are 6 um
(series) and 5.9 um (shunt), inside the 5 to 7 um model bin, and the
junction areas count shared diffusions of 0.29 um.

======================= ============= ============= ==================================
Device                  Series stack  Shunt stack   Reason
======================= ============= ============= ==================================
FET width, fingers      600 um, 100   200 um, 34    Ron 1.26 ohm a FET at tt
Gate, body resistor     30 kohm       100 kohm      over 100 times the gate reactance
Drain-source resistor   100 kohm      100 kohm      DC path for the inner nodes
P-well (estimate)       47.3 x 9 um   18.3 x 8.9 um FET plus tap ring, 1.5 um border
Deep n-well resistor    100 kohm      100 kohm      the well floats at RF
MIM across FET 1        8 x 8 um      7 x 7 um      133 fF and 102 fF
MIM across FET 2        4 x 4 um      4 x 4 um      34 fF
======================= ============= ============= ==================================

The kit's pw2dn diode gives its area term a series resistance of
0.9 nohm um2. At a floating p-well that is about 5e11 S, and ngspice rounds
the 30 kohm or 100 kohm bias path away against it, so an off body drifts
from NEG toward 0 V. Each p-well diode therefore has an area of 0.1 um2 and
a perimeter that holds the drawn p-well's capacitance at 3 V reverse bias.
The ps2dn diodes have their anode on VSS, where the rounding does no harm,
and carry their perimeter on the area term instead, because ngspice steps
the sidewall charge at forward bias (section 6).

4 Results
=========

The figures below come from ``signoff sim signoff/gastack.toml BENCH
--corner CORNER``, with ``--at vdd=1.98`` for the stress bench. They are
schematic figures without the RF wiring resistance.

========== ======== ======== ============ ============ ========= =========
Corner     il_db    iso_db   vpeak_v      p1db_dbm     h2_dbc    h3_dbc
========== ======== ======== ============ ============ ========= =========
tt         0.917    43.2     2.003        35.6         -51.6     -74.0
ss_hot     1.186    40.5     2.007        34.3         -48.7     -69.8
ss_cold    1.007    42.3     2.002        not measured -50.1     -72.9
ff_hot     0.934    43.1     2.006        36.2         -53.6     -73.9
========== ======== ======== ============ ============ ========= =========

These are the block's first runs, with a p1db sweep that went past +30 dBm.
The p1db bench in the sign-off configuration now stops at +24 dBm, the
highest level at which every corner's tone run completes, and prints that
level as a lower bound where the gain has not fallen by 1 dB (section 7).
The README gives the figures of the sign-off run.

The largest gate voltage at 1.98 V belongs to an on FET of the TX series
stack, whose gate sits at VDD. The hottest off FET is the port-end FET of
the TX shunt stack, at 1.95 V (tt) to 1.97 V (ss_hot and ss_cold).

5 Loss split
============

The split of the TX path loss at tt was read from the rf bench with parts of
the core and bench removed in turn. It is given in the following table.

=================================================== ======== ========
Contribution                                        Run      Budget
=================================================== ======== ========
Series on-resistance, 6.31 ohm at 2.45 GHz          0.53 dB  0.80 dB
Junction capacitance of the on stack                0.07 dB
P-well and deep n-well diodes of the on stack       0.03 dB  0.25 dB
Pads, 150 fF on TX and ANT                          0.19 dB
Off RX series and off TX shunt stacks               0.10 dB  0.20 dB
RF wiring                                           not run  0.09 dB
Total                                               0.92 dB  1.34 dB
=================================================== ======== ========

The pads and off branches take 0.29 dB against the 0.20 dB of their line.
The pads alone account for 0.19 dB, and the total holds because the series
resistance and well terms sit well under theirs. At ss_hot the stack
resistance is 8.8 ohm and the loss 1.19 dB.

6 Gate stress and compensation
==============================

At +12 dBm into TX, 1.98 V and NEG at -0.84 VDD, the port-end FET of the off
TX shunt stack carried 55% of the stack voltage without compensation, and
the port-end FET of the off RX series stack 46%. Its gate then reached
2.12 V at tt. The MIM capacitors of section 3 bring the two shares to 0.29
and 0.31 (0.32 at ss_cold) and the off-stack peak to 1.95 V. They add
0.035 dB of loss at tt.

7 Problems met
==============

Off bodies at the wrong bias. With the p-well diodes drawn at their real
area, the off bodies sat at -0.85 V instead of -1.66 V in the operating
point, with about 170 uA flowing in the body line. The cause is the
rounding described in section 3, and the diode area was moved onto the
perimeter term.

Transient stall at junction turn-on. Tone runs above about +26 dBm stopped
with a time step of 1e-23 s at the first p-well or deep n-well junction that
reached 0.27 V forward. The ngspice diode source computes the sidewall
depletion charge above FCS times PHP with the bottom junction's F1 term, so
the charge of a sidewall-heavy diode jumps there. The ps2dn diodes now carry their
perimeter on the area term, and the p1db bench runs with Gear integration
and reltol 1e-2, which moves the small-signal gain by under 0.002 dB.

P1dB not measured at ss_cold. The p-well diodes are still sidewall-heavy,
and at ss_cold the +26 dBm tone run stops at the TX shunt hot-end p-well.
Up to +24 dBm the gain stayed within 0.05 dB of its small-signal value. The
bench sweeps 0 to +24 dBm and ends at the first run that stops or needs
more than 20000 points. Where the gain has not fallen by 1 dB by then, it
prints the highest completed level as p1db_dbm with p1db_above_dbm = 1,
which marks the figure as a lower bound.

Stepped burst in one run. A single transient with 2 dB steps every 16
cycles crawled at the +20 dBm step for the same reason. The bench now runs
one ramped tone for each level with alterparam and reset.

8 Notes
=======

The 1 dB point lies near +35 dBm, where the off FETs carry several volts
across each terminal pair. That figure is a model result. The gate stress
limit is the real ceiling on power. Each tone run lasts 6.9 ns, shorter
than the gate, body and deep n-well time constants (30 ns to 150 ns). A
trial with 30 ns tones showed a dip of 0.09 dB near +18 dBm from the wells
self-biasing, which the short runs do not capture.
