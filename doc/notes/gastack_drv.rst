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

The testbench (benches/drv.sp) drives ON and OFF through two
sky130_fd_sc_hd__buf_1 cells, the controller's output cells, and loads
G and B with arm A of gastack_switch, whose core signoff takes from the
extracted layout. Each line thus sees five series gates behind 30 kohm
and five shunt gates behind 100 kohm, the matching bodies, the kit's well
junctions and the drain-source resistors, with the ports in 50 ohm and
150 fF and 25 fF of wire on each line. Arm B is held at VSS through
1 kohm. NEG comes from -0.78 VDD through 20 ohm, opening from 0 at the
start and collapsing at the end. The mode sequence is ground, off, on,
ground, off, on, off and on, ground. The second off state and the off
and on state last 2 us and the second on state 1 us, so that the supply
currents are read settled.

settle_ns is the longest time, over the five mode edges after NEG has
opened, from the edge at the mode source until each of the ten gates and
ten bodies of arm A stays within 50 mV of its target (VDD, VSS or NEG).
neg_load_ua is the whole DC current from NEG at the end of the off state,
with the holds in, and dev_ratio comes from benches/device_voltage.py
over every device of the driver and its shifter. The figures from
`signoff sim signoff/gastack.toml drv --corner CORNER` (schematic driver,
extracted core) are given in the following table.

=============== ========== ========== ========== ========== ====================
Figure          tt         ss_hot     ss_cold    ff_hot     Note
=============== ========== ========== ========== ========== ====================
g_on_v          1.7995 V   1.6195 V   1.6195 V   1.9795 V
g_gnd_v         215 uV     297 uV     419 uV     147 uV     240 ns after on
g_off_v         -1.4038 V  -1.2634 V  -1.2634 V  -1.5441 V  NEG -0.78 VDD
b_off_v         -1.4038 V  -1.2633 V  -1.2634 V  -1.5441 V
settle_ns       195.5      250.5      233.5      154.7      row driver_settle
drv_static_ua   1.82       1.45       1.44       3.15       holds included
neg_load_ua     1.82       1.45       1.44       3.15       row driver_neg_load
dev_ratio       1.0513     1.0574     1.0770     1.0368     section 6
dev_cross_ratio 1.0110     1.0113     1.0122     1.0100     N2, drain to gate
=============== ========== ========== ========== ========== ====================

The settling time of each edge, in ns, and the node that settles last are
given in the following table (same runs).

===================== ===== ====== ======= ====== ==========================
Edge                  tt    ss_hot ss_cold ff_hot Last node
===================== ===== ====== ======= ====== ==========================
off to on, 400 ns     137.7 153.6  148.8   128.6  RX shunt gate 3
on to ground, 650 ns  104.3 114.3  114.7   95.4   RX shunt gate 3
ground to off, 900 ns 195.5 250.5  233.5   154.7  TX series body 3
off to on, 2900 ns    139.3 156.7  153.0   130.0  RX shunt gate or body 3
on to off, 3900 ns    169.7 226.7  218.9   137.6  TX series body 3
===================== ===== ====== ======= ====== ==========================

The deck takes about 30 s of one core a corner. Its earlier form drove
ON and OFF with 0.2 ns edges behind 1 kohm into a lumped load (6 kohm and
3.5 pF for the series gates, 20 kohm and 1.15 pF for the shunt gates)
and gave settle_ns 111.9, 143.3, 138.5 and 90.8 ns at the four corners.
The crossings below were run on that earlier deck outside CI, from
signoff's run folder with the process, supply, temperature and res/cap
includes changed (schematic), and have not been repeated on the present
one.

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
stage (P2, K2 and the body pull-up) at 85 C. A run at tt of a copy of the
deck with current probes in G and B found the core's own current into
the lines under 0.1 nA once settled.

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

driver_settle is missed on the extracted core at tt, ss_hot and ss_cold
(195.5, 250.5 and 233.5 ns against 170 ns) and met at ff_hot (154.7 ns).
The edge that sets it is ground to off, which the controller makes at
every change of TXEN for the arm that was on, after four clocks of BREAK
in ground. In ground the series FETs of that arm have gate, body, source
and drain at VSS. When G and B fall to NEG, the inner source and drain
nodes of the series stack fall with them, by 1.33 V at tt, and return to
the port level through the 100 kohm drain-source resistors with a time
constant near 200 ns. The current they draw through the junction and
gate capacitance holds the middle series body more than 50 mV above NEG
until 195 ns at tt. On to off is slow in the same way, 170 to 227 ns at
tt and the ss corners. The driver's output resistance is small against
the 30 kohm body resistors, so the driver cannot shorten this, and the
cure lies in the core (shorter drain-source resistors) or in the
sequence. The lumped load of the earlier deck had no inner nodes, which
is why it read 91 to 143 ns.

Three changes were tried against driver_settle at ss_hot, where it is
worst, on copies of the project (`signoff sim signoff/gastack.toml drv
--corner ss_hot`, with `--schematic` for the two core changes, whose
unchanged reference read 246.2 ns against 250.5 ns extracted). They are
given in the following table.

=== ============================================== ========== ==============================
#   Change                                         settle_ns  Node that settles last
=== ============================================== ========== ==============================
1   body stage twice as wide (XMPO 12 um, XMNO 8   243.3      middle series body, ground to
    um), extracted core                                       off
2   series body resistors 15 kohm in place of 30   197.4      middle shunt body, behind its
    kohm, schematic core                                      100 kohm
3   drain-source resistors 50 kohm in place of     215.0      middle series body, ground to
    100 kohm, schematic core                                  off
=== ============================================== ========== ==============================

The driver's own strength does not move the figure. Each core change
moves it, but 170 ns would need the series and shunt body resistors and
the drain-source resistors all lowered, which sets the loss, the
isolation and the compression of the drawn core, so the row is left out
of reach for this core, with these three records.

The function holds: the six SETTLE clocks before READY last 280 ns at tt
(21.44 MHz), 399 ns at ss_hot, 441 ns at ss_cold and 221 ns at ff_hot,
each longer than the settling at its corner. When READY rises, the inner
nodes of the arm that went off are still below VSS (-0.57 V at 240 ns at
tt), so for about 1 us its series FETs hold less than the full depth of
NEG from gate to source.

dev_ratio is 1.037 to 1.077 over the corners, above the row's 1.0, and
was 1.03 to 1.09 at the crossings of the earlier deck. Every pair above
1.0 has a node of the VDD-domain decode, delay or shifter input (NR, PUB,
OFFB, PG, M, GN) or the output cell's own ON moving past VDD or VSS at a
mode edge. The devices whose pairs span the two domains reach 1.010 to
1.012 VDD (N2, drain to gate, as G leaves VDD at 650 ns). In the kit's
models a plain inverter with 3 ns input edges and 50 fF of load moves
1.7 mV past VDD, so the row is not met as the check is written
(gastack_shift.rst, section 5). The attempts are given in section 6.

In the whole-macro devices run at 1.98 V (tt and ff_hot, schematic), the
output stage reaches 1.016 to 1.018 VDD on P1 and K1, where M falls
36 mV below VSS as G swings, 1.011 to 1.012 VDD on N2, where GN dips
below VSS, and about 1.01 VDD on P2. The NEG-domain devices stay within
0.89 VDD. That deck uses the trapezoidal rule, which adds ringing on
these nodes.

6 Device-voltage attempts
-------------------------

The attempts aimed at the row driver_device_voltage (drv.dev_ratio, at
most 1.0) are given in the following table. Each was run with `signoff
sim signoff/gastack.toml drv --corner CORNER` at ss_cold, where the row
is worst, and at tt, on the schematic driver. Attempt 1 was made on the
earlier deck with the lumped load. The present deck, with the extracted
core and the longer states, then gave 1.0457 at tt and 1.0615 at ss_cold
at the default tolerance, set by the same pair. Attempts 3 to 5 each
start from attempt 2.

=== ========================================= ================ ================ ==========================================
#   Change                                    tt               ss_cold          Pair that sets the figure after the change
=== ========================================= ================ ================ ==========================================
1   ON and OFF through buf_1 cells in place   1.0334 to 1.0457 1.0729 to 1.0542 NR to VSS (XMNH drain to source) as OFF
    of 0.2 ns edges behind 1 kohm                                               falls at 400 ns; before, as both fall
2   relative tolerance 1e-4 in place of 1e-3  1.0457 to 1.0513 1.0615 to 1.0770 NR to VSS (XMNH) at 2.9 us
3   8 fF MIM from NR to VSS                   1.0513 to 1.0347 1.0770 to 1.0541 PUB to NB1 (XMNB1) at 400 ns at tt,
                                                                                PUB to VDD (XMPC) at 650 ns at ss_cold
4   8 fF MIM from NRB to VSS, a slower edge   1.0513 to 1.0347 1.0770 to 1.0547 as attempt 3
    into NR's inverter
5   8 fF MIM on each of NR, PUB and OFFB      1.0513 to 1.0328 1.0770 to 1.0471 LP1 to WQB (XMPL2) at 60 ns at tt, ON to
                                                                                VSS (XMNK1) at 5.9 us at ss_cold
=== ========================================= ================ ================ ==========================================

The kit cells drive ON and OFF with sharper edges than the old sources,
so attempt 1 raised the figure at tt. It was kept, as the controller
drives the lines so. Attempt 2 showed that at the default tolerance the
steps passed over the peaks: a 20 ps step limit on top of it gave 1.0768
at ss_cold (370 s against 30 s), so the deck keeps 1e-4. Attempts 3 to 5
each move the peak to the next logic node. Attempt 5 leaves the output
cell's own edge, with ON 76 mV above VDD at ss_cold as it starts to fall,
which no change inside the driver removes short of loading ON. Attempts 3
to 5 were run on copies of the project and not kept, because a circuit
change is taken only while every row of the driver's bench holds at every
corner, and driver_settle does not (section 5).
