gastack_shift
=============

1 Design
--------

gastack_shift moves a VDD/VSS logic signal into the VSS/NEG domain. The
output stage is a cross-coupled latch between VSS and NEG (MN1, MN2 to
NEG and MK1, MK2 to VSS) with an inverter on each latch node. Two 8 fF
MIM capacitors couple IN and its complement onto the latch nodes, so
each edge of IN pushes one node up and the other down by about half of
VDD and the latch regenerates from there.

No transistor connects the VDD domain to the NEG domain. A DC path
through a PMOS with its gate on VSS and an NMOS cascode, as first
planned, leaves its middle node at NEG while IN is low, so the PMOS sees
VDD plus the depth of NEG on the next rising edge of IN (2.7 V at
1.98 V). Half a VDD of kick keeps the two latch nodes within VDD of each
other at every depth of NEG, because the latch devices and their
junctions clamp each node to its own rail.

The ports are listed in the following table.

===== ========= ===================================================
Port  Domain    Function
===== ========= ===================================================
VDD   supply    logic supply
VSS   supply    ground, deep n-well
NEG   supply    negative rail, 0 V asleep
IN    VDD/VSS   logic input
OUT   VSS/NEG   VSS when IN is high, NEG when IN is low
OUTB  VSS/NEG   complement of OUT
===== ========= ===================================================

2 Operation
-----------

The latch holds its state between edges and needs no static current.
While NEG is near 0 the latch has no supply and both outputs rest at
VSS. As NEG opens from 0 the latch resolves to OUT = VSS, because MK1
and MN2 are wider than their partners. Both users tie IN so that this
default is the awake state (the driver's OFF, the pump's awake request).
An input edge that agrees with the state the latch already holds is
harmless while NEG is shallow. At depth it would drive one latch node
above VSS, so the input must not change while NEG is deep and the latch
disagrees with it, which the users' sequencing ensures.

The MIM coupling capacitors see up to VDD plus the depth of NEG for a
moment after an edge. They are not transistors and are left out of the
device-voltage check.

3 Results
---------

The shifter was checked in an exploratory testbench at 1.98 V, tt, with
NEG swept from 0 to -0.93 VDD and back while IN toggled every 50 ns. The
largest voltages are given in the following table.

=================================== ============
Pairs                               Largest/VDD
=================================== ============
latch, output stage and NEG         0.956
input inverter (kick-back)          1.037
=================================== ============

The output followed IN on every edge once NEG was deeper than about -0.4 V.

The table does not cover the kick capacitors. In the whole-macro devices
run of the sign-off (1.98 V, tt and ff_hot), a rising NEG request took IN
to VDD within 50 ps while X1 had risen only from NEG (-1.65 V) to about
-0.7 V, so XC1 saw up to 2.72 V (1.375 VDD) for tens of picoseconds. The
row device_voltage is unmet and listed in ``signoff/pending``.

4 Design failures
-----------------

The planned PMOS input device with its gate on VSS saw 2.7 V at 1.98 V.
Its drain follows the latch node down to NEG while IN is low, and the
PMOS only conducts once IN passes one threshold, so it sees at least a
threshold plus the depth of NEG. The DC path was removed and the latch
is set by coupling capacitors.

Kick capacitors on the cascode nodes alone left the latch stuck half way
at -0.93 VDD. The kick charge leaked through the strong latch NMOS before
the latch could turn, and the large capacitor then held the falling
node up through the cascode. Coupling straight onto the latch nodes
turns the resisting devices off at the same instant and removed the
ratio problem.

Kicks of nearly a full VDD drove the rising latch node and its cascode
p-well above VSS while NEG was shallow. The forward-biased pw2dn diode
stopped the transient with a time step too small, and the two latch
nodes came within 1.2 VDD of each other. Half a VDD of kick keeps the
latch nodes within VDD at every depth.

5 Open items
------------

The input inverter output moves 2 to 4 % beyond its rails when the latch
regenerates, through the coupling capacitor. This is the same size as
the gate-drain feed-through of a plain inverter driven by a 100 ps edge
(1.9 % in the same models), and it sets the shifter's device-voltage
figure.
