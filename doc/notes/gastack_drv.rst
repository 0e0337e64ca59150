gastack_drv
===========

1 Design
--------

gastack_drv drives the gate line G to VDD, VSS or NEG and the body line
B to VSS or NEG. G has two stacked paths. The VDD path is a PMOS switch
P1 with an NMOS keeper K1 on its middle node M and a PMOS cascode P2
whose gate is on VSS and whose n-well is on M. The NEG path is an NMOS
switch N1 with a PMOS keeper K2 on its middle node N and an NMOS cascode
N2 in its own p-well on N. Each keeper holds its middle node at VSS
while its path blocks, so no device sees more than VDD. B is a plain
inverter between VSS and NEG. The NEG-domain control comes from one
gastack_shift.

The cascodes are three to four times wider than their switches. While G
is still on the far side of VSS, the middle node of the path that is
taking over then rides about one threshold past VSS, and the voltage
between the rails is shared between switch and cascode.

The ports are listed in the following table.

===== ========= ===================================================
Port  Domain    Function
===== ========= ===================================================
VDD   supply    logic supply and pull-up rail
VSS   supply    ground, deep n-well
NEG   supply    negative rail
ON    VDD/VSS   on request
OFF   VDD/VSS   off request, wins over ON
G     VDD..NEG  gate line of one series and one shunt stack
B     VSS..NEG  body line of the same stacks
===== ========= ===================================================

2 Operation
-----------

The states are given in the following table.

=== === ===== ===== ====================================
ON  OFF G     B     Paths
=== === ===== ===== ====================================
1   0   VDD   VSS   VDD path on, NEG path held at VSS
0   1   NEG   NEG   NEG path on, VDD path held at VSS
0   0   VSS   VSS   both held at VSS, N2 gate high after on
1   1   NEG   NEG   as off
=== === ===== ===== ====================================

A path always lets go of G before the other path takes it. The VDD path
is released at once and applied about 4 ns late, and the request to the
shifter is delayed by about 2 ns on the way in, because P2 only conducts
once M is a threshold above VSS and would see a threshold plus the
depth of NEG if G were still at NEG. Releasing the NEG path first lifts
G to about -0.5 V through N2 and its p-well junction.

The ground state reaches VSS through N2, whose gate is driven to VDD in
ground while a latch remembers that the driver was last on. G then
comes from VDD and never falls below VSS, so N2 stays within VDD. The
latch is cleared by OFF before the NEG path is applied. Ground entered
from off, which only happens at sleep, leaves N2's gate at VSS, and G
rises through N2 and its junction to about -0.5 V and then follows NEG
back to VSS.

The shifter latch opens towards the off state as NEG opens from 0. OFF
is expected to rise during wake while NEG is still shallow, as the
controller does.

3 Results
---------

The testbench (benches/drv.sp) drives one driver into a lumped switch
core: 6 kohm and 3.5 pF for the series gates, 20 kohm and 1.15 pF for
the shunt gates, and the matching body loads, all from res_high_po and
MIM capacitors. NEG comes from -0.78 VDD through 20 ohm, opening from 0
at the start and collapsing at the end. The figures are given in
the following table (`signoff sim signoff/gastack.toml drv --corner
CORNER`, and `--at vdd=1.98` for the second column).

============== ========== ========== ========== ========== ====================
Figure         tt         tt 1.98 V  ss_cold    ff_hot     Note
============== ========== ========== ========== ========== ====================
g_on_v         1.80 V     1.98 V     1.62 V     1.98 V
g_gnd_v        4 uV       4 uV       68 uV      1.5 uV     after the on state
g_off_v        -1.404 V   -1.544 V   -1.263 V   -1.544 V   NEG -0.78 VDD
b_off_v        -1.404 V   -1.544 V   -1.263 V   -1.544 V
settle_ns      111        112        137        90         to 50 mV, worst
drv_static_ua  1.8        10.6       10.1       14.7       see section 5
dev_ratio      1.053      1.050      1.066      1.072      see section 5
============== ========== ========== ========== ========== ====================

The ff_hot column was run before the deck selected the Sparse solver. The
table was taken before the well-diode change of the top-level note
(gastack.rst, 1.1) and the stronger N2 gate hold below. After both, the
same bench at tt (schematic) gives g_on_v 1.80 V, g_gnd_v 6 uV, g_off_v
-1.404 V, settle_ns 111, drv_static_ua 0.10 and dev_ratio 1.058, the
largest pair being the shifter input against its inverted copy.

4 Design failures
-----------------

The first VDD and NEG paths had no ordering. At the change from on to
off, or off to on, the cascode of the path taking over conducted while
G was still at the other rail, because it needs a threshold of gate
drive from its middle node. A release-first order was added, with a
delay on the applying side of each path.

A cascode with its gate on VSS cannot bring G closer to VSS than a
threshold, so the ground state stopped near 0.4 V. N2's gate is raised
to VDD in ground entered from on, which takes G to within microvolts of
VSS without stressing N2.

The VDD-domain decode first showed internal stack nodes and delay
stages 12 to 17 % beyond the rails, from gate-drain feed-through of the
fast mode edges onto weakly driven nodes. Small capacitors on the stack
nodes, shorter delay devices with larger load capacitors and a stronger
driver on the shifter input brought this to about 5 %.

The whole-macro devices run at 1.98 V found the ground-gate node GN of
N2 0.21 V below VSS, with the pfet above it at VDD: 2.19 V across one
device. GN was held by minimum nfets while G fell to NEG through N2's
24 um of gate. The three pull-downs are now 2 um wide and GN carries
200 fF of MIM capacitance to VSS.

5 Open items
------------

dev_ratio is 1.053 at 1.80 V and 1.050 at 1.98 V. The largest
pairs are VDD-domain logic nodes moving 3 to 5 % beyond VDD or VSS by
feed-through at fast edges (the shifter input and the decode). The
pairs of the output stage and the NEG domain stay within 1.4 %. The
same models give a plain inverter driven by a 100 ps edge 1.9 % beyond
its rail, so the limit of 1.0 is not met as the check is written.

drv_static_ua prints 1.8 to 15 uA, almost all of it in the NEG source.
The current is a numerical offset of the kit's pw2dn diode in
transient. The same deck with the diodes left out gives about 5 nA, an
isolated pw2dn diode behind 120 ohm shows 1 to 17 uA depending on the
time step and integration method, and its .op current is near zero.

With KLU the deck stops with a time step too small on the first
nanoseconds at 1.98 V and at ss_cold. The deck therefore selects the
Sparse solver.
