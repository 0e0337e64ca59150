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
deep n-well is tied to VDD through 100 kohm.

The p-well to deep n-well capacitance loads every inner node of an off
stack, so the FET at the port end carries the well currents of the four
below it. MIM capacitors across the first two FETs from the hot end take up
that current. The hot end is ANT for both series stacks and the RX or TX
port for the shunt stacks.

The core is drawn (section 4). The drawn cell holds no well junction, and
its p-well and deep n-well nodes are ports. The wrapper gastack_switch
(cells/gastack_switch.spice) adds the kit's p-well to deep n-well and deep
n-well to substrate diodes, the RF wiring estimate at each RF port, and the
wiring estimate of each shunt stack's path to VSS. Every deck that holds
the core includes the wrapper and instantiates it.

2 Ports
=======

The ports of gastack_core are listed in the following table. The wrapper
gastack_switch has the first nine.

=============== ========================================================
Port            Function
=============== ========================================================
TX              transmit port, 0 V DC
RX              receive port, 0 V DC
ANT             antenna port, 0 V DC
GA              gates of the TX series and RX shunt stacks (VDD on, NEG off)
BA              bodies of the TX series and RX shunt stacks (VSS on, NEG off)
GB              gates of the RX series and TX shunt stacks
BB              bodies of the RX series and TX shunt stacks
VDD             deep n-well bias
VSS             substrate taps and resistor bodies
TXSH_VSS        cold end of the TX shunt stack, the pin of its VSS strap
RXSH_VSS        cold end of the RX shunt stack, the pin of its VSS strap
TXSER_B1 to B5  p-wells of the TX series stack, port end first
TXSER_DNW       deep n-well of the TX series stack
RXSH, RXSER,    the same for the RX shunt, RX series and TX shunt stacks
TXSH
=============== ========================================================

3 Devices
=========

The device sizes are given in the following table. Fingers are 6 um
(series) and 5.88 um (shunt), inside the 5 to 7 um model bin.

======================= ============= ============= ==================================
Device                  Series stack  Shunt stack   Reason
======================= ============= ============= ==================================
FET width, fingers      600 um, 100   200 um, 34    Ron 1.26 ohm a FET at tt
Gate, body resistor     30 kohm       100 kohm      over 100 times the gate reactance
Drain-source resistor   100 kohm      100 kohm      DC path for the inner nodes
P-well, drawn           50.01 x 8.44  18.33 x 8.32  FET and its tap ring, 0.35 um border
Deep n-well resistor    100 kohm      100 kohm      the well floats at RF
MIM across FET 1        8 x 8 um      7 x 7 um      133 fF and 102 fF
MIM across FET 2        4 x 4 um      4 x 4 um      34 fF
======================= ============= ============= ==================================

Each 30 kohm resistor is drawn as two 14.11 um pieces of res_high_po_0p35
in series and each 100 kohm resistor as four 24.16 um pieces, so that they
fit the 10 um rows beside the stacks. Every piece has its own head
resistance (0.96 kohm), so the pieces add up to 29.64 um and 96.64 um, not
the 29.2 um and 99.5 um of one bar. The schematic writes the same pieces.

The wrapper's junction diodes are sized in section 5. The kit's pw2dn
diode gives its area term a series resistance of 0.9 nohm um2. At a
floating p-well that is about 5e11 S, and ngspice rounds the 30 kohm or
100 kohm bias path away against it, so an off body drifts from NEG toward
0 V. Each p-well diode therefore has an area of 1e-5 um2 and carries the
well's capacitance on its perimeter. An area of 0.1 um2, used first, still
stalled the transient whenever a body line sat above VSS (whole-macro
notes, 1.10). The ps2dn diodes have their anode on
VSS, where the rounding does no harm, and carry their perimeter on the area
term instead, because ngspice steps the sidewall charge at forward bias
(section 10).

4 Layout
========

The core is drawn by layout/gastack_core.tcl from the kit's device
generators, and ``make layout`` writes build/layout/gastack_core.gds with
the extraction and the wiring estimate. It measures 202.0 by 128.4 um
(25,937 um2). doc/gastack_core_layout.png shows it, drawn by
layout/gastack_core_png.py.

The two throws mirror about ANT, TX on the left and RX on the right. In
each throw the series stack sits at the top with its hot end (ANT) up, and
the shunt stack below it with its hot end (the port) up, so the series
stack's cold end and the shunt stack's hot end meet at the port plate
between them. Each stack is a column of five FETs on a 10 um pitch in one
deep n-well. Every FET has its own p-well, a hole in the n-well with the
generator's tap ring inside it, and the holes are 1.56 um apart. The deep
n-wells of a throw are 6.42 um apart (dnwell.3 asks 6.3 um).

Inside a FET, even source-drain stripes take via1 in their upper half and
odd stripes in their lower half, so one met2 sheet spans the lower half of
FET k and the upper half of FET k+1 and carries the stack current across
the full 48 um width. Gate contacts alternate between the two ends of the
fingers (the generator interleaves them below 0.26 um of length), so a met1
bar runs along each end and the two bars join on met2 beside the ring.

The resistors lie in rows beside each stack, twelve bar positions a row,
with their inner heads 6.6 um outside the stack. Each row holds the FET's
drain-source chain at its top and bottom, where it meets the sheets at the
gaps through met3 tongues, and its gate and body chains between them. The
series stack's deep n-well resistor takes the free positions of row 3, and
the shunt stack's a row below the stack. Five met2 collectors run down
between the heads and the deep n-wells to a channel of met3 lines (GA, BA,
GB, BB, VDD, VSS) along the bottom. A substrate tap strip along each outer
edge is tied to VSS. The MIM capacitors sit beside each stack on the ANT
side, on the tongues of nodes 1 and 2.

Each shunt stack's cold end, the met2 sheet under the lower half of FET 5,
rises through a via2 to via4 stack of 16.56 by 5.15 um to a VSS strap on
met4 and met5. The strap is 16.76 um wide and runs 18.15 um straight down
over the channel to its pin (TXSH_VSS or RXSH_VSS) on the bottom edge of
the cell. It does not touch the channel's VSS line, which holds the
substrate taps and the resistor bodies, so each shunt current returns
through its own pin. The wrapper joins both pins to VSS through the wiring
estimate of their paths (section 6).

The RF wiring uses the following layers.

============ ============================================================
Layer        Use
============ ============================================================
met1         source-drain stripes, widened to 0.29 um for via1
met2         sheets between FETs, gate joins, collectors
met3         tongues to the resistors and MIMs, via landings, channel,
             cold-end plates
met4         ANT and port plates over the via stacks, MIM top plates, VSS
             straps
met5         ANT plate (12.75 um wide), port feeds (16.5 um) to the edge,
             VSS straps (16.76 um) to the bottom edge
============ ============================================================

Every port is labelled on metal in the top cell: TX and RX on met5 at the
outer edges, ANT on met5 at the top centre, TXSH_VSS and RXSH_VSS on met5
at the bottom edge, the arm lines and supplies on the channel's met3, and
the p-well and deep n-well ports on their met1 lines. The gates and inner
nodes that the stress bench probes (txser_g1, txser_n1 and so on) carry
labels too, so that the extraction keeps the schematic's names.

5 Extraction and well junctions
===============================

The core is signed off on the project's own extraction (``extracted`` in
signoff/core.toml and in the core's [[cell]] of signoff/gastack.toml).
The layout script extracts a flat copy of the cell with Magic as the
sign-off does, and layout/gastack_core_pex.py makes two changes to that
netlist:

- Magic's fixed area terms of the well junctions are taken out: 0.12 fF/um2
  of each p-well on its capacitor to its deep n-well, and 0.12 fF/um2 of
  each deep n-well, with the n-well ring that overhangs it by 0.4 um, on
  its capacitor to VSS. Metal coupling between the same nets stays.
- The fingers of each FET are merged into one device with nf, as the
  schematic writes it, which leaves 20 FETs instead of 1,340.

The script stops with an error when a port of the schematic is no net of
Magic's netlist, because a lost label would otherwise leave that port
unconnected.

The wrapper then carries the whole junction as the kit's diodes. Magic's
own netlist with a wrapper for the rest of the junction was the first
choice and was dropped for three reasons. Magic's deep n-well term alone
(0.12 fF/um2, 317 fF for a series well) is 38% to 70% above the kit's
ps2dn junction from 1.62 to 3.64 V, so a wrapper could only match it with
a negative capacitance. A perimeter-only p-well diode over Magic's fixed
term matched the kit's diode within 6% at best at tt and 15% over the
corners, because the fixed part follows neither process, temperature nor
bias. And 1,340 finger devices would load every whole-macro transient.
signoff's pex check holds the project's netlist to the schematic and to at
least half of Magic's capacitance (it keeps 3,314 fF).

The wrapper's diode sizes follow from the drawn wells and are given in the
following table. The kit diode is the pw2dn or ps2dn at the drawn area and
perimeter. The p-well diodes are the kit's pw2dn card at the drawn area and
perimeter with their capacitance carried on the area term, scaled to match
the kit's diode over the four corners (section 10), and the deep n-well
diodes are the kit's ps2dn with the perimeter carried on the area.

=================== ================== ========== ==================================
Well                Drawn area, perim  Kit diode  Wrapper diode
=================== ================== ========== ==================================
Series p-well       422.08 um2, 116.9  pw2dn      pw2dn card, area term times 1.29
Shunt p-well        152.51 um2, 53.3   pw2dn      pw2dn card, area term times 1.36
Series deep n-well  2726.8 um2, 208.9  ps2dn      ps2dn, area 5908, no perimeter
Shunt deep n-well   1094.7 um2, 145.3  ps2dn      ps2dn, area 3175, no perimeter
=================== ================== ========== ==================================

The wells bench (benches/core_wells.sp) holds every port of the extracted
core and of the wrapper's junctions with a source, drives the middle
p-well of the TX series and TX shunt stacks in AC at 100 kHz and reads the
current into their deep n-wells, then drives each deep n-well and reads
the current into VSS and the two strap pins, beside the kit diodes for the
same wells. A p-well is checked at VDD of reverse bias (an on stack, body
at VSS) and at 1.84 VDD (an off stack, body at NEG = -0.84 VDD); a deep
n-well sits at VDD in every mode. Across the four corners this spans 1.62
to 3.64 V. The errors of the former wrapper (perimeter-only p-well diodes)
in the sign-off run of signoff/core.toml, extracted layout, are given in
the following table (row well_junctions, at most 5%). The present wrapper
reads 2.08% at worst, on a deep n-well at ss_cold, and the p-wells within
1.23% (section 10).

========== ======== ======== ========= ========= ========= ========
Corner     Series   Shunt    Series    Shunt     Series    Shunt
           p-well   p-well   p-well    p-well    deep      deep
           at VDD   at VDD   1.84 VDD  1.84 VDD  n-well    n-well
========== ======== ======== ========= ========= ========= ========
tt         1.92%    1.92%    2.11%     1.99%     0.61%     1.18%
ss_hot     3.40%    3.49%    0.80%     0.57%     1.15%     1.55%
ss_cold    1.35%    1.54%    2.28%     1.97%     1.86%     2.07%
ff_hot     1.23%    1.02%    3.32%     3.42%     2.24%     1.20%
========== ======== ======== ========= ========= ========= ========

``signoff extract signoff/core.toml`` takes 16 s, and ``make layout``
(drawing, extraction and the project's netlist) 6 s.

6 RF wiring estimate
====================

The layout script writes build/layout/gastack_core_wiring.spice, one
subcircuit for each of TX, RX and ANT and one for each shunt stack's path
to VSS. The wrapper puts each port's subcircuit in series with its port,
and each shunt path between the stack's strap pin and VSS. Every element
is the kit's: res_generic_m1, m2 and m5 from the drawn width and length of
each segment, and mrcvia to mrcvia4 for the via arrays, with the cut count
that Magic's GDS output gives the drawn via area. The TX to ANT path is the
TX subcircuit plus the ANT one, and ANT to RX is its mirror image. The two
shunt paths are mirror images too.

A series path counts the port feed on met5 from the cell edge to the via
stack, plus a third of the stack's width where the current spreads into
it, the via2 to via4 stack, the four met2 sheets between FETs (10 um long,
48.4 um wide), and in each FET the met1 stripes (a third of their length)
and the via1 up to the sheets. The licon and mcon of the stripes belong to
the FET model. The met4 under the met5 plates is left out, which makes the
estimate high. The split of one path at tt, with the kit's nominal sheet
and via values, is given in the following table.

========================================= ===========
Part                                      Resistance
========================================= ===========
Port feed, met5                           0.090 ohm
ANT plate, met5                           0.067 ohm
Via2 to via4 stacks, both ends            0.044 ohm
Sheets between FETs, met2                 0.103 ohm
Stripes, met1                             0.171 ohm
Via1, stripes to sheets                   0.111 ohm
Total                                     0.587 ohm
========================================= ===========

A shunt path counts the shunt stack's own metal in the same way (the via2
to via4 stack under the port plate, the four met2 sheets, 16.76 um wide,
and each FET's stripes and via1) and its ground return: the via2 to via4
stack at the cold end and the met5 strap from the near edge of that stack
to the pin, plus a third of the stack's height. The extraction holds each
sheet as one node, so the whole path is added at the cold end, as a series
stack's own metal is added at its port. The split at tt is given in the
following table.

========================================= ===========
Part                                      Resistance
========================================= ===========
Via2 to via4 stack, port plate            0.066 ohm
Sheets between FETs, met2                 0.298 ohm
Stripes, met1                             0.483 ohm
Via1, stripes to sheets                   0.368 ohm
Ground return, via2 to via4 stack         0.025 ohm
Ground return, strap, met5                0.024 ohm
Total                                     1.264 ohm
========================================= ===========

The core's rf bench (benches/core_rf.sp) prints each path from the kit's
models at every corner, and the ground return alone. The values of the
sign-off run of signoff/core.toml are given in the following table. The
two series paths are equal, and so are the two shunt paths.

========== ============ =========== ============ =========== =============
Corner     Series path  Against tt  Shunt path   Against tt  Ground return
========== ============ =========== ============ =========== =============
tt         0.611 ohm    (limit 1)   1.333 ohm                0.050 ohm
ss_hot     1.066 ohm    +74%        2.503 ohm    +88%        0.089 ohm
ss_cold    0.824 ohm    +35%        1.995 ohm    +50%        0.068 ohm
ff_hot     0.520 ohm    -15%        1.099 ohm    -18%        0.033 ohm
========== ============ =========== ============ =========== =============

The rise at ss_hot is larger than the 35 to 40% of the metal alone, because
the kit's via resistance at the high corner is 1.9 (via2 to via4) to 2.6
(via1) times its typical value. Via1 carries a larger share of a shunt
path, so that path rises more.

The shunt paths sit in series with the on shunt stack, so they take
isolation. The sign-off run of signoff/core.toml gave 37.44 dB at tt and
35.09 dB at ss_hot, against 37.88 and 35.60 dB from the same bench on the
previous layout, which had no shunt path in the estimate, and the loss
rose by at most 0.0004 dB. Copies of the run's tt and ss_hot decks, run by
ngspice with signoff's start-up file, gave 37.88 and 35.60 dB with the
shunt paths shorted, so the straps' own capacitance moves neither figure,
and 37.86 and 35.58 dB with the ground return alone. The rest comes from
the stack's own metal.

7 Results
=========

The figures below come from the sign-off run of signoff/core.toml and from
``signoff sim signoff/gastack.toml BENCH --corner CORNER``, on the
extracted core with the wrapper's junctions and wiring estimate, shunt
paths included. The core's own rf bench holds the arm lines at their
settled levels through 1 kohm (on: VDD and VSS; off: NEG = -0.50 VDD); the
macro's rf bench drives them from the arm drivers with NEG held at the
same -0.50 VDD.

========== ============ ======== ============ ========
Corner     Core rf      Core rf  Macro rf     Macro rf
           il_db        iso_db   il_db        iso_db
========== ============ ======== ============ ========
tt         1.115        37.4     1.121        37.5
ss_hot     1.423        35.1     1.427        35.2
ss_cold    1.224        36.7     1.229        36.7
ff_hot     1.122        37.2     1.129        37.2
========== ============ ======== ============ ========

At tt on the extracted core, the stress bench at 1.98 V gave vpeak_v =
2.019 V with a hot-end share of 0.28, the p1db bench p1db_dbm = 24 (a lower
bound, the top of its sweep), the ready bench il_delta_db = 0.0043 dB, and
a whole-macro wake run 0.937 us.

With the same wrapper on the schematic core (``--schematic``), the core's
rf bench gave 0.973 dB and 42.3 dB at tt, so the extracted capacitance adds
0.14 dB of loss and takes 4.8 dB of isolation. The first cut's schematic
figures are given in the following table, without the RF wiring.

========== ======== ======== ============ ============ ========= =========
Corner     il_db    iso_db   vpeak_v      p1db_dbm     h2_dbc    h3_dbc
========== ======== ======== ============ ============ ========= =========
tt         0.917    43.2     2.003        35.6         -51.6     -74.0
ss_hot     1.186    40.5     2.007        34.3         -48.7     -69.8
ss_cold    1.007    42.3     2.002        not measured -50.1     -72.9
ff_hot     0.934    43.1     2.006        36.2         -53.6     -73.9
========== ======== ======== ============ ============ ========= =========

These first runs had a p1db sweep that went past +30 dBm. The p1db bench
in the sign-off configuration stops at +24 dBm, the highest level at which
every corner's tone run completes, and prints that level as a lower bound
where the gain has not fallen by 1 dB (section 10).

In the first cut the largest gate voltage at 1.98 V belonged to an on FET
of the TX series stack, whose gate sits at VDD. The hottest off FET was
the port-end FET of the TX shunt stack, at 1.95 V (tt) to 1.97 V (ss_hot
and ss_cold).

8 Loss split
============

The split of the TX path loss at tt was read from the first cut's rf
bench, on the schematic, with parts of the core and bench removed in turn.
It is given in the following table.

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
resistance is 8.8 ohm and the loss 1.19 dB. The drawn core adds the wiring
estimate (0.05 dB at tt) and its extracted capacitance (0.14 dB at tt,
section 7).

9 Gate stress and compensation
==============================

At +12 dBm into TX, 1.98 V and NEG at -0.84 VDD, the port-end FET of the off
TX shunt stack carried 55% of the stack voltage without compensation, and
the port-end FET of the off RX series stack 46%. Its gate then reached
2.12 V at tt. The MIM capacitors of section 3 bring the two shares to 0.29
and 0.31 (0.32 at ss_cold) and the off-stack peak to 1.95 V. They add
0.035 dB of loss at tt. These figures are the first cut's, on the
schematic.

10 Problems met
===============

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

FETs shifted off their stripes. The first layout gave 222,070 met1 spacing
errors in Magic and shorted every node of the core. Magic's ``move to``
places a cell by its bounding box, which for a generated FET includes the
implant 0.265 um beyond the guard ring, so every FET sat 0.265 um off the
stripes drawn over it. FETs are now placed by their origin with
``getcell``.

Open finger on the mirrored throw. LVS found 30 FETs against 20. Mirroring
swaps which fingers have their poly contact at the bottom, and the gate
bars, drawn to the last contact of their own end, missed the last finger
of each RX stack. Both bars now run to the last finger.

Landing jumpers of zero length. The jumper joining two resistor heads at a
gap took the minimum and maximum of the wrong ends, so it covered only the
via and left 0.095 um gaps to the heads (32 met1 spacing errors).

No deep n-well drawn. sky130::deep_nwell_draw reads the box in internal
units and drew nothing when the script ran in microns. The script switches
to internal units around the call.

Port labels moved to the contact layer. Magic moves a label that sits on
an mcon to the contact's layer, so the body and deep n-well labels now sit
on their met1 lines, clear of the contact.

Wiring resistors of negative value. The kit's res_generic models take w
and l as plain numbers in um, as in the kit's own netlists. With a ``u``
suffix their width bias, which is given in metres, swamps the width, and
the first wiring file gave -1e-7 ohm for a stripe. The file now writes
plain numbers, so the width bias is lost; it is under 1% except on the
0.29 um stripes.

Script errors passing unnoticed. Magic exits with status 0 when its script
stops on an error. ``make layout`` removes the outputs first and checks
that each was written.

Shunt ground through the channel. The first layout took each shunt
stack's cold end down on met2 to the channel's VSS line, 0.8 um of met3
whose pin sat at the TX edge, about 155 um from the RX shunt stack and
46 um from the TX shunt stack. The extraction holds no resistance, and the
wiring estimate then held the series paths only, so no bench saw that
return. A copy of the core's rf deck as signoff ran it on that layout,
with the channel written as the kit's res_generic_m3 (0.8 um wide, 155 um
and 46 um long) in series with each stack's own metal of section 6 and run
by ngspice with signoff's start-up file, gave 35.30 dB of isolation at tt
and 33.16 dB at ss_hot, against 37.44 and 35.09 dB with the straps. Each cold
end now has its own VSS strap and pin (section 4), and both shunt paths
are in the estimate.

Tone runs stopped at well-junction turn-on, and P1dB was read as a bound.
The p1db bench read each level 6.9 ns into its tone, while the deep
n-wells settle over 66 to 129 ns, and it printed the top of its sweep
(+24 dBm) where the gain had not fallen by 1 dB. Longer tones stopped
with a time step too small once a p-well junction reached 0.27 V forward.
ngspice takes the sidewall charge above FCS times PHP with the bottom
junction's F1 term, so the charge of a pw2dn diode steps there by 39 mV
times its zero-bias sidewall capacitance: 7 fC for the wrapper's series
p-well diode, which carried the whole well on its perimeter. A lone pw2dn
driven at 2.45 GHz through 200 ohm stopped at 0.267 V forward both at the
wrapper's size and at the drawn area and perimeter, and ran on with the
capacitance on its area term. The perimeter-only diode also conducted
0.48 of the kit's forward current (4.67 against 9.80 uA at 0.6 V, tt,
wells bench) and turned to high injection at 21 mA.

The p-well diodes of gastack_junctions are now the kit's pw2dn card at the
drawn area and perimeter, without its series resistance and with its
sidewall capacitance carried on the bottom term, raised by 1.29 (series)
and 1.36 (shunt). The deep n-well diodes carry no perimeter (areas 5908
and 3175 um2). The wells bench of signoff/core.toml (extracted layout)
gave 2.08% at worst, at ss_cold on a deep n-well, against 3.49% before,
and a forward current at 0.6 V equal to the kit's at every corner
(forward_error_pct, 52% before). The sizes in section 5, the P1dB
figures of sections 7 and 11 and the two notes above on the stall and on
ss_cold describe the former wrapper and bench.

The p1db bench now runs one transient through a staircase of levels:
0 dBm, then +28 dBm and up in 2 dB steps until the gain has fallen by
1 dB, interpolated between the last two levels. Each level is held five
times the slowest deep n-well's time constant, which the bench works out
at its corner from the wells' response at 100 kHz, and the gain is read
over its last 16 cycles. A level that stops short of its end fails the
bench, and a sweep without a 1 dB point prints only p1db_above_dbm. With
the former wrapper the bench stopped 21 ns into the +28 dBm level, at
the TX shunt stack's hot-end p-well diode, and gave no figure. The runs
of ``signoff sim signoff/gastack.toml p1db`` (extracted core) are given
in the following table.

========== ========= ======== ================== =========
Corner     Well tau  Hold     Levels             P1dB
========== ========= ======== ================== =========
tt         92 ns     460 ns   0, 28, 30, 32 dBm  31.22 dBm
ss_hot     129 ns    645 ns   0, 28, 30, 32 dBm  30.44 dBm
ss_cold    117 ns    585 ns   0, 28, 30 dBm      29.57 dBm
ff_hot     66 ns     329 ns   0, 28 to 34 dBm    32.39 dBm
========== ========= ======== ================== =========

The inner nodes of the off RX series stack settle on their 100 kohm
drain-source chain with 187 ns at tt, slower than the deep n-wells. A
run at tt that held each level 935 ns read 31.225 dBm, the adopted
run's figure within 0.001 dB. A tighter run at tt, with levels 1 dB
apart held 935 ns, a time step of a fortieth of a cycle and reltol 1e-4,
read 31.28 dBm in 2,043 s of processor time, against 31.22 dBm in 244 s.
Interpolated between its own +30 and +32 dBm levels it reads 31.19 dBm,
so the 2 dB steps read 0.09 dB low and the coarser time step 0.04 dB
high.

The bench first ran on KLU, which saved about 15%. In the clean-clone
check KLU's operating point at ss_hot failed Newton, gmin and source
stepping, and ngspice fell back to a transient operating point, from
which the deep n-wells' response gave 10 ns in place of 129 ns, so each
level was held 51 ns and P1dB read 30.65 dBm. The bench now uses Sparse,
whose operating point converges at once at every corner; the four
corners then read 31.22, 30.44, 29.56 and 32.39 dBm in 249, 350, 238 and
216 s of processor time (tt, ss_hot, ss_cold, ff_hot, `signoff sim
signoff/gastack.toml p1db --corner C`).

11 Notes
========

The 1 dB point lies near +35 dBm, where the off FETs carry several volts
across each terminal pair. That figure is a model result. The gate stress
limit is the real ceiling on power. Each tone run lasts 6.9 ns, shorter
than the gate, body and deep n-well time constants (30 ns to 150 ns). A
trial with 30 ns tones showed a dip of 0.09 dB near +18 dBm from the wells
self-biasing, which the short runs do not capture.

The core's DRC runs the kit's KLayout deck and Magic's full rules, without
antenna and density rules. The gate and body lines keep the whole-macro
wire loads of cells/gastack.spice, which stand for the routes from the
drivers to the core's ports.
