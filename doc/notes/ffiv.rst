Float-FET I-V extraction
========================

1 Method
--------

The extraction (model/ffiv.py) sweeps I_DS against V_DS of one off FET
with V_DS/2 added to its off gate and body level, and reads the P1dB
where the leakage crosses 0.109 V_DS/R_S with R_S = 50 ohm (Stacked-FET
linear SOI CMOS SPDT antenna switch, section 3). The device is given
either as a subcircuit with drain, gate, source and body ports or as the
instance line of a unit FET in the core's netlist, found by its gate net
and rewired to those four ports. The sweep is a DC run through the
corner's simulation header, from -6 V to +6 V in 10 mV steps, and the
gate and body levels are V_G,off = V_B,off = NEG at -0.50 VDD, the
shallowest ready trip, which the off arm's driver passes to its lines.

The crossing is the smallest V_DS at which the leakage in the direction of
V_DS reaches the line, interpolated between the sweep points either side
of it. Each polarity swept is read, and the smaller magnitude is kept. A
curve that stays under the line, or that lies over it at the first point
of a polarity, fails the extraction.

A stack of N FETs holds N times the swing of one (section 2), and the
paper states an RF P1dB as the zero-to-peak voltage at the 50 ohm
reference (section 3, Table I), so the P1dB of a stack is taken as
(N V_cross)^2/(2 R_S). For one FET this voltage is the node amplitude of
a matched 50 ohm through line, so the figure is in available input power,
as that of the single-FET transient is.

2 Single-FET reference
----------------------

The ffiv bench (benches/ffiv_prediction.py) extracts two units of the
extracted core at each corner: the hot-end FET of the TX shunt stack (w =
199.92 um, nf = 34, l = 0.15 um) and that of the RX series stack, the
two stacks that are off in TX mode. It then runs the RF single tone test
of section 3 on the shunt unit. The FET sits across a 50 ohm through line
to ground, and its gate and body are fed from the off level through the
core's own 100 kohm res_high_po resistors. A reference level of +10 dBm
is followed by levels from +12 to +28 dBm in 0.5 dB steps at 2.45 GHz,
each a 2 ns ramp and a hold of eight bias time constants. The time
constant is the larger first moment of the gate's and the body's response
to the off level at 100 kHz. The gain is the fundamental at the node over
the last 16 cycles of each hold, fitted to the simulator's points, against
the unloaded line. The 1 dB point is interpolated in dB between the two
levels that bracket it.

A level read before its bias has settled reads too little compression,
so every level up to the bracket must have moved less than 0.05 dB over
the second half of its hold, and the two bracket levels less than
0.01 dB. Runs at tt with other holds are given in the following table.

========  =========  ========================  ==========
Hold      P1dB       Drift at the bracket      Check
========  =========  ========================  ==========
1 tau     23.64 dBm  0.028 and 0.030 dB        fails
2 tau     23.54 dBm  0.025 and 0.027 dB        fails
5 tau     23.48 dBm  0.011 and 0.012 dB        fails
8 tau     23.48 dBm  0.004 dB                  passes
========  =========  ========================  ==========

The tone runs at reltol 1e-6 and chgtol 1e-17. With the default
tolerances, a 0 dBm tone lifts the body's mean 0.14 V above the off level
at 40 points a cycle, 0.07 V at 80 and 0.03 V at 200, so the lift is an
error of the trapezoidal steps. At reltol 1e-6 the body's mean sits
2.2 mV above the off level, as at 1e-7. At tt, 80 points a cycle read the
same P1dB as 40, and reltol 1e-7 read 0.008 dB more.

3 Results
---------

The bench's figures (`signoff sim signoff/gastack.toml ffiv --corner C`,
extracted core, run by `make compression`) are given in the following
table. The P1dB figures are in dBm, and the seconds are the run time of
the bench's command on one thread, taken from its run folder.

=======  =========  ==========  ==========  =========  ======  =================  =======
Corner   Off level  Crossing    Extraction  Transient  Error   Curve on the line  Seconds
=======  =========  ==========  ==========  =========  ======  =================  =======
tt       -0.90 V    3.024 V     19.61       23.48      3.87    22.36              32
ss_hot   -0.81 V    2.927 V     19.33       23.68      4.35    22.40              42
ss_cold  -0.81 V    2.942 V     19.37       23.43      4.06    22.21              40
ff_hot   -0.99 V    3.077 V     19.76       23.41      3.65    22.37              23
=======  =========  ==========  ==========  =========  ======  =================  =======

The row float_fet_prediction (at most 1 dB) is therefore missed at every
corner, by 2.6 to 3.4 dB. The RX series unit crosses at 2.75 to 2.94 V,
and the five-FET stacks at 32.8 to 33.7 dBm by the relation of section 1.
The compression and harmonic records that the model draws from the same
curves are in doc/results/compression.rst.

4 Why the extraction reads low
------------------------------

The gap has two parts, which runs at tt separate.

The first is the crossing itself. Past its knee the unit's leakage grows
by channel conduction: 10 uA at 2.5 V, 6.6 mA at 3.02 V, where it meets
the line, and 70 mA at 4.0 V. On the line the FET
draws that current only near the crests, so the fundamental of its
current is far below the peak that the line is compared with. The same
curve solved on the through line with gate and body at V_off + v/2 (the
model of doc/results/compression.rst, one FET) loses 1 dB at 22.36 dBm,
2.75 dB above the extraction. A transient of the unit at tt with its gate
and body driven to V_off + v/2 by ideal sources, run once as a check of
that model, read 22.36 dBm (Gear, because the trapezoidal run stopped at
+22.5 dBm with a time step too small).

The second is the floating gate and body. At +23.5 dBm and a crest of
4.18 V, the gate rises 82 % and the body 87 % of the half swing above the
off level, so the unit leaks less than the sweep assumes, and the
transient reads 1.1 dB above the curve on the line.

On the paper's SOI FET the two P1dB figures agree within 0.2 V (Table I).

5 Tests
-------

tests/test_ffiv.py runs the extraction on known resistor netlists in
ngspice: 100 ohm from drain to gate at an off level of +0.5 V crosses at
exactly 1.77305 V, in either sweep order, and the same resistor below the
drain lies over the line from the start and fails. A drain-source
resistor that never crosses, a missing netlist or header, a subcircuit
of three ports, one without .ends and one with a garbled element all
fail. Synthetic curves check that the worse polarity is kept in both
orders. tests/test_ffiv_prediction.py checks the single-tone reading on
synthetic waveforms (a known 1 dB point, unsettled levels, no 1 dB point,
compression at the first level), and tests/test_compression.py the model
on linear, square, cubic and clipping curves.
