=========================
gastack whole-macro notes
=========================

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
junctions in the driver, level shifter and pump were written with an
area of 0.001 um2 and the area's capacitance carried on the perimeter
(P + 1.02 A for pw2dn), which left under 1 nA of error. Since note 1.10
every p-well junction of the bias blocks uses 1e-5 um2, and the core's
do without the series resistance (note 1.10). With this change the pump meets its no-load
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
point of the level shifter. The reworked shifter follows its input at DC,
so an operating point finds its state and the nodesets are gone
(doc/notes/gastack_shift.rst).

1.6 Nodeset lost to gmin stepping
---------------------------------

In the full sign-off run the ready bench gave a loss 24 dB higher at the
ready level than at regulation at ss_hot, and at six of ten mismatch
samples at tt. The bench had drivers but no nodeset for their shifter
latches, and where ngspice's first Newton attempt failed, the dynamic gmin
stepping that followed settled a latch in the other state: the on arm's
body went to NEG. The ready bench and ``benches/include/arms.spice`` now
set the latch nodes, the shifter outputs and the arms' gate and body
lines, from which Newton converges at once (no gmin stepping in a sweep
of NEG from -0.85 V to -1.2 V at ss_hot). The ready bench also holds NEG
10 mV past each trip, where the detector has a single state. The latch
nodesets went with the shifter rework; the arm lines now start from the
shifter's DC state.

1.7 Supply parameter overridden in the decks
--------------------------------------------

Each deck set a default ``vdd`` of 1.8 V (1.98 V for the devices deck).
signoff writes its own ``vdd`` for the corner, but ngspice kept the
deck's value in some runs and after ``reset`` in others: the wake run at
ff_hot simulated 1.8 V, and the ready bench took its trips at 1.62 V at
ss_hot and then measured the loss at 1.8 V. The decks no longer set
``vdd``; signoff's value is the only one.

1.8 One-hot recoding of the controller's state
----------------------------------------------

At ff_hot the wake run never raised READY: RDY was high from 0.7 us, the
clock ran and PEN followed REG, but both arms stayed in the ground state
to the end of the run. Yosys's FSM pass had recoded the state register as
one-hot in four flops. In that code a state with no flop set has no way
back, since the default branch that returns every code to WAKE does not
survive the recoding. ``logic/synth.tcl`` now runs ``synth`` with
``-nofsm``, and the state register is declared with two bits, so that the
mapped register is the source's code and every one of its four codes is a
state. The change of PEN to the synchroniser's output, one register
earlier, was made at the same time (regulation_depth, README).

1.9 Flops flipping a step after the clock edge
----------------------------------------------

In the devices run at tt and 1.98 V the change from RX back to TX ended in
RX again. At the last clock of the break, the count flops moved tx_next 0.7
ns after the edge, and ngspice's next time step was 23 ns long. At the
end of that step the tx and BOFF flops had flipped with CLK steady high,
and the next edge took the toggled tx back to RX. A gate-level run of the
same netlist in Icarus with the kit's cell models made the change
correctly. Gear integration in place of the trapezoidal rule did not
help: the count flops then lost a bit with CLK low, and one inner node
of a flop stood at 2.5 V. The cause is the charge tolerance of the time
step control. A flop's inner nodes hold a few fC, less than ngspice's
default chgtol of 10 fC, so their charge error never limits the step.
The devices deck then set chgtol to 0.1 fC, with trtol 1 and the
trapezoidal rule. That deck has since gone into the system deck, which
runs the controller in Icarus (note 1.13); the current deck, which keeps
the kit cells, is covered by note 1.14.

The 23 ns above was not one time step. The deck's ``.tran 1n 4.8u`` caps
every step at 1 ns, and ngspice 45 applies the cap to every new step. A
rerun of the same sequence at tt and 1.98 V with the options of that run
(trtol 1 alone) took 4,168 points over its first microsecond, and its
longest step was exactly 1.000 ns. CLK was high for 24.2 ns of its
45.5 ns period there, so the 23 ns was most likely the interval between
flop states read at a clock edge and at the next half clock. No raw file
of the failing run was kept, so the reading cannot be checked against it.

1.10 A wake run held at its start by the core's well diodes
-----------------------------------------------------------

In the sign-off run the wake deck at ss_cold with mismatch sample 3 never
reached PD release. In sleep NEG and the gate and body lines had no DC
path, and the operating point of that sample left arm A's body line at
0.43 V and NEG at 0.25 V, against 0.3 mV and 8 uV in sample 2. With the
core's p-wells above the sources and drains of their FETs, most steps
longer than 0.2 ps failed to converge within ngspice's 100 Newton
iterations, and the first 300 time points reached only 18.5 ns. The
cause is the series resistance of the kit's pw2dn model (note 1.1), which
is 9 nohm at the former core area of 0.1 um2. The core alone stalled in
the same way with its body line held at 0.1 to 0.43 V, and ran normally
with the line at or below VSS, with the model's series resistance removed,
or with an area of 1e-5 um2. Gear integration, gmin, looser abstol, reltol
or vntol, and a larger iteration limit did not help. The core's pw2dn
junctions are now written with an area of 1e-5 um2, and their capacitance
stays on the perimeter. Sample 3 then woke in 1.88 us in a rerun of the
sample's deck. Five of the other nine samples kept their wake time within
0.2 ns, and four woke one clock (66 to 73 ns) later. In sample 2 an area of
1e-7 um2 gave the same time as 1e-5 um2 within 0.1 ns, so the old figures
carried the rounding error of note 1.1, which was 28 nA on a body line
held at -1 V. Hold resistors from the lines to VSS, which the drivers now
carry for the sleep state, also let sample 3 wake (1.72 us), but they
leave that error in place, so both changes are kept. The core's p-well
junctions have since become the kit's pw2dn card without its series
resistance, with the capacitance on the area term, so that they also
conduct as the kit's do when a tone drives them forward
(gastack_core.rst, section 10); the drivers, shifters and pump keep their
perimeter-only diodes.

1.11 Device voltage at logic edges (out of reach as written)
------------------------------------------------------------

The rows device_voltage, device_voltage_typical, driver_device_voltage and
pump_device_voltage take the largest terminal-pair voltage of every device
in the drivers, level shifters and pump, over VDD, and ask for at most 1.
After the level shifter lost its kick capacitors the whole-macro figure fell
from 1.375 to 1.036 (ff_hot) and 1.044 (tt, 1.98 V), and every pair above
VDD is a VDD-domain logic node (NR, PUB, PU, AON, BON) pushed past its rail
by the gate-drain capacitance of the gate it drives, or its own input's
edge. A pair of minimum kit inverters at tt and 1.98 V, with Gear
integration and a 1 ps step, overshoots VDD by 72 mV for a 100 ps input
edge, 26 mV for 300 ps, 7.7 mV for 1 ns and 2.4 mV for 3 ns. Any device
that is off between two full-swing nodes holds exactly VDD in its static
state, so the figure cannot read 1.0000 while the blocks hold CMOS logic.

Three changes were tried against the figure. The shifter rework removed
the 2.72 V of the kick capacitor (1.375 to 1.05). Gear integration in
place of the trapezoidal rule left the whole-macro peak where it was
(2.0698 V against 2.0674 V at tt and 1.98 V), so the overshoot is not
integration ringing. A capacitor on the pump holder's gate limited the
bootstrap (the holder from 1.04 to within the pump's 1.03). The devices
whose terminals span the VDD and NEG domains, which the rows were written
for (design review, finding 4), peak at 1.011 to 1.013 VDD, set by N2's
gate-drain pair for a few nanoseconds as PD rises: GN dips 8 mV below VSS
as AON falls while G is still 14 mV above VDD. The post-processor prints
that figure as dev_cross_ratio. The four rows stay in signoff/pending with
their best figures.

1.12 Regulation overshoot and the shallow regulation level
----------------------------------------------------------

With the merged whole-macro deck, whose window for regulation_depth now
starts before the end of the wake-up burst, NEG reached 0.846 VDD at tt.
REG rose at 0.80 VDD during the fast wake-up slope, and the two
synchroniser stages let the pump run two more phases of about 0.02 VDD
each. At the crossing of ff, 1.62 V and 85 C the regulation level was
0.720 VDD at nominal and fell to 0.714 over mismatch, against 0.72, so
the level could not simply move deeper. REG now stops the pump at once:
PEN is low while REG or its single synchroniser stage is high, and the
oscillator's latch, transparent only while CLK is low, turns an edge of
REG at any time into whole phases. The pump restarts one clock after REG
falls. The deepest NEG at tt fell to 0.806 VDD, and the detector's REG
tap then moved 0.015 VDD deeper (6.9 kohm from the upper leg to the pair
between the taps, the RDY tap unchanged). At ff, 1.62 V and 85 C the
regulation level is 0.734 VDD at nominal and 0.725 to 0.747 over ten
mismatch samples (`signoff sim signoff/gastack.toml det --corner ff_hot
--at vdd=1.62 --samples 10`, schematic), which the rows
regulation_level_crossing and ready_trip_crossing keep.

1.13 The controller in Icarus
-----------------------------

The first co-simulated wake run at tt raised READY at 0.82 us, 0.11 us
before the run with the controller as kit cells. The input bridges had a
band from 0.45 to 0.55 VDD in which they give an unknown level, so every
clock edge passed through the unknown state, and the kit's flop models took
such an edge as a clock with an unknown D. The count register went unknown
and the settle state ended early. The bridges now switch at VDD/2 with no
band, and the wake time matched the kit-cell run within 1 ns. Before
Icarus has run, at the operating point, the output bridges give their
undefined level, which is now VSS (the state that PD sets), and EN and
SLEEP come straight from PD through the mapped netlist's own inv_1 and
buf_1, so the sleeping macro's operating point is the one the kit cells
give. Choosing the controller with an `.if` on a parameter inside the top
level broke ngspice's parameter handling of the kit's model files, so each
deck includes the controller it uses.

1.14 Flops flipping between clocks in the current deck
------------------------------------------------------

Two `make check` runs of the same commit gave active_current 33.9 and
37.2 uA. The current deck's run folders were identical except for the
order of the capacitors in the extracted core, which Magic writes in a
different order from one extraction to the next; ngspice orders its
matrix from the netlist, so the rounding of the whole run changed with it.
In the run that read 37.2 uA READY rose at 2.03 us instead of 1.24 us and
the regulation cycle was 0.72 us instead of 1.26 us; the deck's sequence
check, which looked only at the end of the run, passed. A rerun of that
run folder with every node saved showed the cause. Under the trapezoidal
rule PEN rang by 10 mV from step to step after it fell, and in one step of
0.33 ns, with CLK low, two count flops of the controller fell from 1.8 to
0.55 V; the next clock edge left the state machine in SETTLE with a wrong
count, and it reached ACTIVE 17 clocks late.

The extraction is now written with its capacitors sorted, so the same
layout gives the same netlist, and the core's tests check it. The same
run folder was rerun twice more. With Gear integration READY rose at
1.2356 us and active_current read 32.65 uA in 1,262 s; with chgtol at
0.1 fC on the trapezoidal rule (note 1.9), at 1.2335 us and 32.63 uA in
1,911 s. The current deck's sequence figure now also fails when READY does
not rise at the ninth or tenth clock after RDY, which is where the
controller raises it; on the failing run folder it reads 1.

Gear integration was not kept. In a `make check` with it, sleep_current
read 43.9 uA: the operating point of the sleeping macro puts driver B's
was-on latch (WQ and WQB, two cross-coupled NOR gates whose inputs are
both low in sleep) at its metastable point, 0.825 V on both sides, where
it draws 44 uA. Under the trapezoidal rule the latch leaves that point
within the first 0.1 us and the sleep mean reads 0.03 uA, as any real
latch would; Gear integration damps the departure, and the latch stays
there for the whole sleep window. The chgtol run also left it.

The trapezoidal rule with trtol 1 alone, on the extraction in its fixed
order, flipped the count flops again: READY rose at 1.470 us, five clocks
late, and the new sequence figure read 1. The current deck was then set
to chgtol 0.1 fC, the cure of note 1.9, and became the longest run of the
check, while the supply-ramp decks stayed at the default chgtol. Note 1.15
replaces both settings with 1 fC and KLU. It also shows that the was-on
latch keeps its state in sleep by design, and gives it a defined power-up
state.

1.15 The kit-cell decks at 1 fC with KLU, and the was-on latch
---------------------------------------------------------------

At 0.1 fC the current deck took 2,059 s in the clean-clone check of note
1.14 and ran alone for its last 15 minutes, so the check took 40 minutes
on 8 cores. The current deck's run folder from a later clean clone was
rerun by ngspice at tt with signoff's start-up file and the options
below, one thread each, up to six runs at a time on 8 cores (schematic,
the core extracted, the driver as it was before this note).

====================================== ========= ======== ======== =======
Options (trapezoidal unless stated)    READY     Active   Asleep   Seconds
====================================== ========= ======== ======== =======
Sparse, chgtol 0.1 fC (the check)      1.2335 us 32.63 uA 0.037 uA 2,059
KLU, chgtol 0.1 fC                     1.2335 us 32.50 uA 0.021 uA 1,174
Sparse, chgtol 1 fC                    1.2342 us 32.64 uA 0.037 uA 1,331
KLU, chgtol 1 fC                       1.2342 us 32.69 uA 0.021 uA 805
KLU, Gear, default chgtol              1.2355 us 32.66 uA 0.021 uA 697
====================================== ========= ======== ======== =======

The asleep figures differ with the solver, not the tolerance. Sparse's
operating point puts driver B's was-on latch at its metastable point,
0.8255 V on WQ and WQB, and the sleep mean from 0.1 to 0.3 us takes in
the tail of its departure; KLU's puts both latches set.

Gear with KLU was the cheapest, but the system deck at tt and 1.98 V with
the controller as kit cells on Gear and KLU raised READY at 1.19 us
instead of 0.90 us and ended the return from RX to TX with READY low, as
Gear did on the devices deck of note 1.9. The same deck, trapezoidal
with trtol 1 and KLU at 1 fC, gave the reference run's wake time within
0.7 ns, its deepest NEG and its sequence; the runs are in the comparison
table of README section 4.

The current deck's own reference, on the present driver (below), at
0.1 fC and reltol 1e-4 on Sparse, raised READY at 1.2334 us and read
32.685 uA active, 0.0218 uA asleep and a cycle of 1.1522 us, in 3,664 s
and 91,029 time points. The deck as now written, at 1 fC with KLU, reads
1.2342 us, 32.708 uA, 0.0218 uA and 1.1535 us (`signoff sim
signoff/gastack.toml current --corner tt`, 723 s with other runs going).

The current deck and both supply-ramp decks now run the trapezoidal rule
with trtol 1, chgtol 1 fC and KLU. The ramps were at the default chgtol
on Sparse, where a flip that neither turned both arms on nor raised READY
early went uncaught. ramp_low took 407 and 615 s at ss_cold and ff_hot
against 398 and 703 s before, with the same figures (both_on 0.1151 and
-1.365 V, unsafe_pd_low 0), and ramp_high 57 and 47 s.

The current deck also holds both drivers' was-on latches cleared at its
operating point (`.ic`), the state in which they now power up, so its
start does not depend on the solver. The latch keeps its state in sleep
by design: when PD rises the controller's reset puts both arms in the
ground state, and the latch is what raises GN so that the gate line of
an arm that was on is taken down from VDD through N2, while an arm that
was off comes up from NEG through N2 with GN low (gastack_drv.rst,
section 2). A clear in sleep would leave an arm that was on floating at
VDD on its 1.8 Mohm hold, and a set in sleep would put VDD on N2's gate
with G still at NEG. The state is therefore open only as the supply
first rises. WQB's load capacitor now goes to VDD instead of VSS, so the
latch powers up cleared (gastack_drv.rst, section 4), and either state
is safe at power-up, as G, B and NEG start at VSS and the first off or
on sets it.

1.16 Gate and body lines left off VSS at sleep entry
----------------------------------------------------

The row sleep_lines was read from 0 to 10 ns of the system deck, at the
sleeping operating point, where the 1.8 Mohm holds put every line at VSS,
so it read about 0.1 mV whatever a sleep entry left. After a real entry
from TX mode at tt, 300 ns after PD rose, NEG was at -0.009 V but GB was
at -0.635 V, BB at -0.507 V and GA at +0.182 V. PD raised SLEEP and put
both arms in the ground state at the same moment, so NEG collapsed while
the drivers were still taking their lines to VSS. The devices that take a
line to VSS in the ground state (K2 for N and the gate line, the body
stage's pull-up for B) are PMOS devices gated from the NEG domain, and
they lost their drive as NEG rose, leaving each line where it stood.

The controller now enters sleep in order. PD takes both arms to the
ground state at once, as before, while the reservoir still holds NEG,
and EN falls and SLEEP rises six clocks later, from a register that PD
low sets at once (logic/gastack_ctrl.sv). A shift register is used
rather than a counter, so that with PD high any power-up state reaches
SLEEP within six clocks, and it holds EN rather than SLEEP, because the
co-simulation gives an unknown output as 0, which then reads as asleep.
In a run of the sleep deck at tt, 50 ns after PD rose from TX mode GA was
at 0.022 V, BA at -0.021 V and BB at -0.023 V, and 200 ns after, all three
were within 5 mV of VSS.

The gate line of the arm that was off cannot reach VSS this way. It comes
up from NEG through N2, whose gate is at VSS in the ground state entered
from off, so it stops about one threshold below VSS (-0.37 to -0.44 V
over the corners). N2's gate cannot be raised while G is still near NEG
without putting more than VDD across it (gastack_drv.rst, section 2).
When NEG then collapses, K2 lets go of N, and the line sinks to -0.42 to
-0.50 V before its hold takes it back, with a time constant of 4.8 us at
ff_hot to 7.6 us at ss_cold.
The lines are therefore judged 20 us after PD rises, in the sleep deck,
which enters sleep from RX mode and from TX mode and judges each entry
on its own. Its figures at the four corners (schematic, the core
extracted, `signoff sim signoff/gastack.toml sleep --corner C`) are given
in the following table, with the wake begun 1 us after a sleep entry from
TX mode, while the off arm's gate line is still near -0.4 V.

========= ================= ================= ===========
Corner    Lines after RX    Lines after TX    Quick wake
========= ================= ================= ===========
tt        30.9 mV           31.0 mV           0.938 us
ss_hot    32.8 mV           32.9 mV           1.273 us
ss_cold   40.4 mV           40.7 mV           1.557 us
ff_hot    11.9 mV           11.9 mV           0.697 us
========= ================= ================= ===========

The quick wake reaches READY in RX mode with the arms right at every
corner, so a wake need not wait for the lines. The system deck still ends
with a sleep entry from TX mode, now run until NEG is back at VSS, so that
the device-voltage check covers the whole entry.

1.17 Supply ramps judged from half the supply
---------------------------------------------

The supply-ramp decks judged their figures only from 250 ns after the
ramp ended, and the controller clears a random READY within three clocks,
inside that window, so neither figure could be tripped by what it guards,
and a macro that never woke (note 1.8) read 0. Both decks now judge from
the moment VDD passes half its final value, with each threshold taken
from the supply of the moment. ramp_low runs until 50 ns after READY
rises, or to 6 us, and fails unless READY is high with arm A on and arm B
at NEG at its end. ramp_high fails unless SLEEP is high at its end, which
takes six clocks when the controller powers up awake (it did at ss_cold,
where SLEEP rose at about 1.2 us).

Judged from half the supply, a controller that powers up in the settled
state would hold READY high for up to three clocks with the rail not
there. READY now also needs the detector's RDY itself, not only the
synchronised copy, so a READY before RDY cannot come from any register
state, and READY falls at once if the rail is lost.

The body lines are left out of ramp_high's figure. While the supply ramps,
the deep n-wells follow VDD through their 100 kohm, and the p-well
junctions lift the body lines: in a run at ss_cold they reached 0.285 V
at the end of the ramp and were still at 0.24 V 1.5 us later, on their
1.8 Mohm holds. This follows from the wells and not from the controller.
The gate lines rose to 0.135 V in the same run.

1.18 Devices that span the domains (out of reach as written)
------------------------------------------------------------

The row crossing_voltage takes dev_cross_ratio of the system deck at every
corner: the largest terminal-pair or well-junction voltage, over VDD, of
the devices whose terminals reach more than a quarter of VDD both above and
below VSS. These are the output stages of the drivers (N2, P2 and their
keepers), the devices that finding 4 of the design review was about. The
ordered sleep entry (note 1.16) did not remove the case seen at sleep
entry, because it is the same on to ground edge that every change of TXEN
makes. With the present circuits the figure is 1.0101 to 1.0126 over the
corners (ss_cold worst, schematic bias blocks with the core extracted), on
N2 from drain to gate as the on arm's line leaves VDD, and about 1.01
while the RF tone runs, when the series gates couple the tone back onto
the gate line.

In the on state N2 holds G at VDD against its gate GN and its source N,
both at VSS, and P2 holds M at VDD against its gate at VSS. Each pair
sits at exactly VDD (0.5 mV less, the hold current through the VDD path),
so any feed-through of a logic edge or of the tone onto G, M, GN or N
lifts the figure past 1.0. Three trials on copies of the project (system
deck, `signoff sim`, at tt and at ss_cold, where the row is worst) are
given in the following table.

=== ========================================== ======== ======== =============================================
#   Change                                     tt       ss_cold  Pair that sets the figure
=== ========================================== ======== ======== =============================================
1   ordered sleep entry, kept (note 1.16)      1.0120   1.0126   N2 drain to gate at the on to ground edge
2   1 pF MIM from each gate line to VSS at     1.0058   1.0330   tt: N2 drain to gate at the break;
    its driver                                                   ss_cold: P2 drain to source as G rises
                                                                 from NEG at wake
3   as 2, with N2's gate capacitor raised      1.0051   1.0330   tt: P2 gate to source, M above VDD at the
    from 200 to 800 fF                                           PG edge; ss_cold: as 2
=== ========================================== ======== ======== =============================================

The capacitor on the gate line halved the figure at tt, as the tone and
the PG edge move G less, but at ss_cold it slowed G against M, so M
reached VDD while G was still below VSS and P2 saw 1.033 VDD; it was not
kept. A figure of at most 1.0 needs a static margin on both sides of the
output stage (G's high level below VDD, or N and GN above VSS, by more
than the feed-through), which the rails of the driver do not give, so the
row stays in signoff/pending with these three records, as the other
device-voltage rows do (note 1.11).

1.19 Solver and tolerance of the whole-macro decks
--------------------------------------------------

The first cut's sign-off summed to about 9.5 hours of runs on a loaded
machine. The runs below compare each setting that brought it down (README,
section 4) with a tighter run of the same sequence, the system deck at tt
and 1.98 V, which holds the sequences of notes 1.2 (wake and TX) and 1.9
(RX back to TX), on the circuits of that time (the controller before the
ordered sleep entry of note 1.16).

The comparison runs are given in the following table (``signoff sim
signoff/gastack.toml system --corner tt --at vdd=1.98`` on copies of the
project whose system deck differed only as stated).

.. list-table::
   :header-rows: 1

   * - Run
     - Controller
     - Solver and options
     - Loss
     - Wake
     - Deepest NEG
     - Sequence
     - Seconds
   * - adopted
     - Icarus
     - KLU, trtol 1
     - 1.1546 dB
     - 0.9085 us
     - 0.8221 VDD
     - right
     - 500
   * - Sparse
     - Icarus
     - Sparse, trtol 1
     - 1.1546 dB
     - 0.9085 us
     - 0.8215 VDD
     - right
     - 653
   * - Gear
     - Icarus
     - KLU, trtol 1, Gear
     - 1.1502 dB
     - 0.9104 us
     - 0.8232 VDD
     - right
     - 637
   * - KLU on kit cells
     - kit cells
     - KLU, trtol 1
     - 1.1537 dB
     - 1.5437 us
     - 0.8191 VDD
     - READY low after the return to TX
     - 1,202
   * - KLU on kit cells, Gear
     - kit cells
     - KLU, trtol 1, Gear
     - 1.1483 dB
     - 1.1824 us
     - 0.8203 VDD
     - READY low after the return to TX
     - 1,272
   * - KLU on kit cells, 1 fC
     - kit cells
     - KLU, trtol 1, chgtol 1 fC
     - 1.1393 dB
     - 0.9050 us
     - 0.8224 VDD
     - right
     - 1,431
   * - KLU on kit cells, 0.1 fC
     - kit cells
     - KLU, trtol 1, chgtol 0.1 fC
     - 1.1066 dB
     - 0.9045 us
     - 0.8224 VDD
     - right
     - 2,055
   * - reference
     - kit cells
     - Sparse, trtol 1, chgtol 0.1 fC, reltol 1e-4
     - 1.0846 dB
     - 0.9043 us
     - 0.8224 VDD
     - right
     - 6,620


KLU against Sparse with the same controller left the loss, the wake time
and the sequence unchanged and moved the deepest NEG by 0.0006 VDD, as the
bang-bang regulation is sensitive to the step sequence. KLU with the
controller as kit cells misfired its flops (READY late and lost) at the
default charge tolerance, and so did Gear integration with KLU; at 1 fC
it gave the reference run's wake time within 0.7 ns, its deepest NEG and
its sequence, so the decks that hold the kit cells run at 1 fC with KLU.
Gear integration damped the
tone by 0.004 dB and was not adopted. These comparison runs went 9 or 10 at
a time on 8 cores, so their seconds are about 1.2 times their processor
time.

The reference run holds the controller as kit cells on Sparse with a
relative tolerance ten times tighter than the default and a 0.1 fC charge
tolerance. It was run alone, by ngspice directly on the run folder of
``signoff sim`` with signoff's start-up file, because it outlasts signoff's
30-minute time-out: 116,864 time points and 6,620 s of processor time.
Against it, the adopted run gives the same sequence, a wake time 4.2 ns
longer and a deepest NEG 0.0003 VDD shallower, and reads the loss
0.070 dB higher (1.1546 against 1.0846 dB). Sparse and KLU read the same
loss, and the controller as kit cells moved it by 0.0009 dB, so the
0.070 dB comes from the default tolerances' resolution of the 2.45 GHz
tone. It errs towards more loss, so function and function_typical are
judged on the pessimistic side; insertion_loss and isolation come from AC
benches and are not affected.

Two ``make check`` runs of one commit once read active_current 33.9 and
37.2 uA: Magic wrote the extracted core's capacitors in a different order
each time, and in one order two of the controller's flops flipped between
clocks in the current deck (design note 1.14). The extraction is now
written in a fixed order, and the current deck's sequence figure fails when
READY does not rise at the ninth or tenth clock after RDY. The current deck
and both supply-ramp decks now run at a 1 fC charge tolerance with KLU,
proven against the system deck's reference run above and against the
current deck's own (Sparse, 0.1 fC, reltol 1e-4: READY at 1.2334 us and
32.685 uA, against 1.2342 us and 32.708 uA), as design note 1.15 gives.
