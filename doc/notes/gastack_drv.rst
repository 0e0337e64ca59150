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

The NEG path's control ND follows the shifter's OUT through two
inverters. OUT falls within a few ns of the NEG request and rises more
slowly (gastack_shift.rst), so the NEG path lets go of G sooner than it
takes it.

In sleep NEG is clamped to VSS, so no output device conducts. G and B are
each held to VSS by 1.8 Mohm of res_high_po (XRHG, XRHB). Each hold draws
1.1 uA from NEG at -0.84 VDD, 1.98 V and the resistor's low corner, and
1.1 uA from VDD while G is on. The holds are part of every whole-macro
bench, and the row wake_up judges their load on NEG at every corner.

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

The latch keeps its state in sleep, which is what takes an arm that was
on when PD rose down from VDD through N2. Its state is open only as the
supply first rises. Its load capacitors, WQ's to VSS and WQB's to VDD,
make it power up cleared, and either state is safe then, because G, B
and NEG start at VSS and the first off or on sets it.

The shifter follows its input at DC, so the NEG path takes the state of
OFF as NEG opens at wake, and a state lost to an upset is rewritten
within 18 ns (gastack_shift.rst). Once NEG is at VSS in sleep, the holds
keep G and B there.

3 Results
---------

The testbench (benches/drv.sp) drives one driver into a lumped switch
core: 6 kohm and 3.5 pF for the series gates, 20 kohm and 1.15 pF for
the shunt gates, and the matching body loads, all from res_high_po and
MIM capacitors. NEG comes from -0.78 VDD through 20 ohm, opening from 0
at the start and collapsing at the end. neg_load_ua is the whole DC
current from NEG in the off state with the holds in, and dev_ratio comes
from benches/device_voltage.py over every device of the driver and its
shifter. The figures from `signoff sim signoff/gastack.toml drv --corner
CORNER` (schematic) are given in the following table.

============== ========== ========== ========== ========== ====================
Figure         tt         ss_hot     ss_cold    ff_hot     Note
============== ========== ========== ========== ========== ====================
g_on_v         1.7995 V   1.6193 V   1.6193 V   1.9795 V
g_gnd_v        6.8 uV     70 uV      73 uV      0.5 uV     after the on state
g_off_v        -1.4038 V  -1.2634 V  -1.2634 V  -1.5441 V  NEG -0.78 VDD
b_off_v        -1.4038 V  -1.2633 V  -1.2634 V  -1.5441 V
settle_ns      111.9      143.3      138.5      90.8       row driver_settle
drv_static_ua  1.88       1.88       1.75       3.16       holds included
neg_load_ua    1.85       1.68       1.60       3.16       row driver_neg_load
dev_ratio      1.0334     1.0328     1.0729     1.0321     see section 5
============== ========== ========== ========== ========== ====================

The same deck was run at the crossings outside CI, from signoff's run
folder with the process, supply, temperature and res/cap includes changed
(schematic). The figures are given in the following table.

============================== ========= =========== =========
Crossing                       settle_ns neg_load_ua dev_ratio
============================== ========= =========== =========
ff, 1.62 V, 85 C, res/cap high 146.1     2.15        1.0297
ss, 1.62 V, -20 C, res/cap low 87.3      1.91        1.0852
ff, 1.98 V, -20 C, res/cap low 86.2      2.32        1.0381
ss, 1.98 V, 85 C, res/cap high 143.6     2.03        1.0283
============================== ========= =========== =========

Of neg_load_ua at ff_hot, the holds carry 2.0 uA and the shifter about
0.45 uA, and the remaining 0.7 uA is the off-state leakage of the output
stage (P2, K2 and the body pull-up) at 85 C.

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

The pull-up delay of about 4 ns at tt assumed a shifter that switches
within a nanosecond. With the first DC shifter at ss_cold the NEG path
was still on 9 ns after the NEG request fell, when the VDD path was
applied, and P2 saw 2.2 V (1.36 VDD). The delay settled once the
shifter's write devices were made smaller, so that its bias node
settles faster, and its OUTB was made the inverse of OUT, so that ND
follows OUT, whose falling edge is the fast one.

The was-on latch first had both load capacitors on VSS. It powered up
set in a ramp of the driver alone, with nothing in the design choosing
that state, and an operating point of the sleeping macro on Sparse put
it at its metastable point, 0.83 V on both sides, where it draws 44 uA;
Gear integration held it there for a whole sleep window (gastack.rst,
notes 1.14 and 1.15). WQB's capacitor now goes to VDD. A 1 us ramp of
the driver alone (schematic, outside CI), with ON and OFF low and NEG at
VSS, left WQ within 15 uV of VSS at tt and 27 C and at ss and ff, -40
and 85 C; with both loads on VSS it came up set at each. The drv bench
at tt gave the same figures to four digits with either load.

The trapezoidal rule rang on the logic nodes for a few steps after each
edge and added about 3 % to dev_ratio at tt. The deck uses Gear
integration. The drive of NR, sized for the old shifter's kick
capacitor, is back to a minimum inverter.

5 Open items
------------

dev_ratio is 1.03 to 1.09 at every corner and crossing, above the row's
1.0. Every pair above 1.0 has a node of the VDD-domain decode, delay or
shifter input moving 1 to 9 % past VDD or VSS at the mode edges (NR, PUB,
OFFB, PG, M, GN). The devices whose pairs span the two domains stay
within VDD apart from those gate and well nodes. In the kit's models a
plain inverter with 3 ns input edges and 50 fF of load moves 1.7 mV past
VDD, so the row is not met as the check is written (gastack_shift.rst,
section 5).

In the whole-macro devices run at 1.98 V (tt and ff_hot, schematic), the
output stage reaches 1.016 to 1.018 VDD on P1 and K1, where M falls
36 mV below VSS as G swings, 1.011 to 1.012 VDD on N2, where GN dips
below VSS, and about 1.01 VDD on P2. The NEG-domain devices stay within
0.89 VDD. That deck uses the trapezoidal rule, which adds ringing on
these nodes.
