gastack_osc design notes
========================

1 Design
--------

gastack_osc is a five-stage current-starved ring oscillator with a
non-overlapping two-phase buffer for the charge pump. A 233 kohm
res_high_po string feeds a diode-connected lvt nfet, so the reference
current is close to (VDD - Vgs)/R, about 5 uA at tt. The current is
mirrored 1:1 into the nfet and pfet starving devices of every stage, and
each stage slews its own 27 fF cap_mim_m3_1 capacitor. There is no
self-biased loop, so the bias has a single operating point.

Stage 0 is a NAND with EN. While EN is low the reference and mirror
paths are open, and both bias lines are pulled to the rail that turns the
starving devices fully on. The stopped ring then holds static levels with
no current, and every node is driven. The clock is squared from stage 3,
which rests low, so CLK is low while EN is low.

The clock feeds the controller through a two-stage buffer, and the phase
generator through a clock gate. PEN passes a latch that is transparent
while the internal clock is low, and the latched PEN is ANDed with the
clock. A PEN change launched by a CLK rising edge is therefore taken at
the next rising edge, the phase in progress is never cut short, and the
first phases after PEN rises come out of the same path with the same dead
time. The latch clock leads CLK by the output buffer, which is the hold
margin against the PEN flop. While PEN or EN is low the gated clock is
low, so PH1 rests low and PH2 rests high.

The phase generator is a cross-coupled NOR pair. Each NOR takes the other
phase from its 3 pF plate, so a phase can rise only after the other has
fallen past the NOR threshold at the plate itself. The gap is of the
both-low kind whatever the load (gastack architecture, section 4.2, and
the design review of the architecture, finding 2). Its length is the NOR,
a predriver and the plate driver.

2 Ports
-------

The ports are listed in the following table.

=====  =========  ==================================================
Port   Direction  Function
=====  =========  ==================================================
VDD    supply     1.62 to 1.98 V
VSS    supply     ground
EN     input      high runs the ring, low stops it with no current
PEN    input      high runs the phases, low parks them
CLK    output     controller clock, low while EN is low
PH1    output     pump phase, low while parked
PH2    output     pump phase, high while parked
=====  =========  ==================================================

3 Main sizes
------------

The sizes that set the figures are given in the following table.

======================  ==========================  ===========================================
Part                    Size                        Reason
======================  ==========================  ===========================================
bias resistor           3 x 0.35/77 um res_high_po  233 kohm, 21 MHz at tt
bias diode, starvers    nfet_01v8_lvt 2/1 um        low Vgs, so the current follows VDD
pfet starvers           pfet_01v8 6/1 um            equal rise and fall in the ring
stage capacitor         cap_mim_m3_1 3.5 x 3.5 um   27 fF, swamps the gate loads
phase predriver         pfet 24 um, nfet 8 um       fanout of five into the driver
phase driver            pfet 120 um, nfet 40 um     3.3 pF plate in 0.25 to 0.53 ns
CLK driver              pfet 6 um, nfet 3 um        20 flop clock pins and wire
======================  ==========================  ===========================================

4 Results
---------

The testbench (benches/osc.sp) loads CLK with four sky130_fd_sc_hd__dfrtp_1
clock pins and 30 fF, and each phase with a 3 pF cap_mim_m3_1 whose far
plate is at VSS plus 0.3 pF of switch gates and wire. PEN comes from one
of the flops, clocked by CLK, so it changes just after a CLK edge. The
dead time is taken at VDD/2 crossings over both transitions, for about
twenty cycles of running at tt and for the first cycles after PEN
returns, and is negative for an overlap. park_fault is 1 if both phases are low or both
high at any time from 2 ns after the first clock fall that follows PEN
falling, until PEN rises (about 600 ns). The schematic figures from
`signoff sim signoff/gastack.toml osc --corner CORNER` at the four
corners are given in the following table.

=======  =========  ============  ============  ==========  ==========  =========
Corner   freq_mhz   dead_min_ns   dead_max_ns   park_fault  active_ua   sleep_ua
=======  =========  ============  ============  ==========  ==========  =========
tt       21.44      0.419         0.436         0           308.6       0.016
ss_hot   15.04      0.600         0.613         0           214.2       0.034
ss_cold  13.61      0.661         0.675         0           192.6       0.001
ff_hot   27.10      0.302         0.316         0           406.8       5.36
=======  =========  ============  ============  ==========  ==========  =========

The active current includes the charge of the two grounded 3.3 pF loads,
2 C VDD f, which is 256 uA of the 309 uA at tt. With the phases parked the
cell draws 20 uA at tt (ring, bias, clock buffer and its load). The sleep
current at ff_hot is leakage of the phase drivers at 85 C and 1.98 V.

The 10 to 90% edges at the plates are 340 ps rising and 311 ps falling at
tt, 527 and 395 ps at ss_cold, and 250 and 285 ps at ff_hot. At the supply
crossings, ff at 1.62 V and 85 C gives 26.6 MHz and 0.398 to 0.415 ns,
and ss at 1.98 V and -20 C gives 17.3 MHz and 0.434 to 0.454 ns, with
park_fault 0 in both. Passives at the corner opposite the transistors
were not run.

5 Problems met in the first cut
-------------------------------

The squaring inverter first took stage 2, which rests high while the ring
is stopped, so CLK sat high with EN low. It now takes stage 3, which rests
low.

The first phase drivers (pfet 50 um, nfet 20 um, with a 7.5/3 um
predriver) gave 0.65 ns of dead time and 0.78 ns rising edges at tt,
which scales past 1 ns at ss_cold. The driver and predriver were enlarged
to the sizes above, which brought the dead time to 0.30 to 0.68 ns over
the corners.

With a 270 kohm bias string the clock was 11.98 MHz at ss_cold, under
the 12 MHz floor. The string was cut to 233 kohm, which centres the
corners between 13.6 and 27.1 MHz.

With a 1 ns maximum time step the PEN flop in the testbench changed state
on a clock edge with its D input held, and the dead times were quantised
to the step. The testbench runs with a 0.1 ns maximum step, near two
minutes of one core per corner.

The park window first opened at the first phase rise after PEN fell. A
deliberately broken copy that parked both phases low then stopped the run
on a failed measure instead of reporting the fault. The window now opens
2 ns after the first clock fall that follows PEN falling, and that copy
reports park_fault = 1.

The dead-time loop started from 1 ns and kept that value when it found
no edge, so a window without phase edges read as a pass. A copy of the
testbench whose first window held no edge gave dead_min_ns = 0.422 ns at
tt, from the second window alone. Each edge is now cleared before it is
measured and the gaps are counted, and an empty window or an edge not
found sets dead_min_ns to -1000 ns and dead_max_ns to 1000 ns, outside
both rows. The same copy now misses both rows, and a copy with PEN held
low is voided by its failed measures.
