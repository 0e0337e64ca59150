# gastack

gastack is a hard-macro SPDT transmit/receive antenna switch for a 2.4 GHz
wearable radio on SKY130. It connects ANT to TX or to RX through stacks of
deep n-well nfet_01v8 devices with floating p-wells, holds the off stacks at
a negative gate and body bias from its own charge pump, and sleeps at under
1 uA behind a power-down pin with a defined wake-up. Every block is
hand-written SPICE on the kit's devices, the switch core is drawn in Magic
and simulated from its extraction, and the controller is SystemVerilog
mapped to sky130_fd_sc_hd, simulated as the kit's cell netlists or, in the
longest whole-macro decks, in Icarus behind kit cells.

## 1 Block diagram

```
  PD, TXEN ------------------+                         +----> READY
                             v                         |
  +------------+  CLK  +--------------------------------+
  | osc        |------>| ctrl (sky130_fd_sc_hd)         |
  | ring and   |<- EN  +--------------------------------+
  | non-overlap|<- PEN   | SLEEP  ^ RDY REG | AON AOFF  | BON BOFF
  +------------+         v        |         v           v
     | PH1 PH2      +---------+ +-----+ +-------+    +-------+
     +------------->| pump    | | det | | drv A |    | drv B |
                    | + C_RES | +-----+ +-------+    +-------+
                    +---------+    ^     | GA BA      | GB BB
                         |  NEG    |     v            v
                         +---------+--> NEG to drv A and drv B
                                       +---------------------+
                          TX ----------|        core         |---------- ANT
                          RX ----------| series, shunt stacks|
                                       +---------------------+
```

The cells are listed in the following table.

| Cell | File | Role |
|---|---|---|
| gastack_osc | cells/gastack_osc.spice | current-starved ring oscillator and non-overlapping two-phase buffer |
| gastack_pump | cells/gastack_pump.spice | cross-coupled negative charge pump, 40 pF reservoir, sleep clamp |
| gastack_det | cells/gastack_det.spice | inverter-threshold detector on NEG (RDY and REG) |
| gastack_shift | cells/gastack_shift.spice | level shifter into the VSS/NEG domain, written from VSS |
| gastack_drv | cells/gastack_drv.spice | three-state gate and body driver (arms A and B), with sleep holds |
| gastack_core | cells/gastack_core.spice, layout/gastack_core.tcl | series and shunt stacks of both throws, drawn in Magic |
| gastack_switch | cells/gastack_switch.spice | the drawn core with the kit's well junctions and the RF wiring estimate |
| gastack_ctrl | logic/gastack_ctrl.sv | mode sequencer, mapped by `make logic` |
| gastack_controller | cells/gastack_ctrl_cells.spice, cells/gastack_ctrl_cosim.spice | the mapped controller as kit cells, or in Icarus behind kit cells |
| gastack | cells/gastack.spice | top level |

## 2 Results

The figures below come from one `make check` on 2026-12-21, run by
`.ci/run` on a clean clone, on the circuits of the commit that adds this
table,
which ran `signoff run signoff/core.toml` (SIGNOFF PASS) and `signoff run
signoff/gastack.toml` (SIGNOFF OPEN, with only the items of
`signoff/pending` failing).
The switch core is simulated from its extracted layout (the project's own
extraction, with the kit's well junctions and the RF wiring estimate added
by gastack_switch), and every other block from its schematic. The wake,
system and spur decks run the mapped controller in Icarus behind kit cells;
every other deck holds it as kit cells at transistor level (section 4).
Each row gives the worst figure over the corners or samples it runs at.

### 2.1 Rows of the specification

The locked rows are given in the following table.

| Row | Figure | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|---|
| insertion_loss | worse of TX to ANT and ANT to RX at 2.45 GHz, wiring estimate added | at most 1.6 dB | 1.427 dB | ss_hot | extracted core | met |
| insertion_loss (core alone) | the same, signoff/core.toml | at most 1.6 dB | 1.422 dB | ss_hot | extracted core | met |
| isolation | TX to RX at 2.45 GHz, TX path on | at least 20 dB | 35.66 dB | ss_hot | extracted core | met |
| input_p1db | input 1 dB compression of the TX path | at least 14 dBm | at least 24 dBm | every corner | extracted core | met |
| gate_stress | peak gate-source or gate-drain voltage of any switch FET, +12 dBm, 1.98 V | at most 2.2 V | 2.032 V | ss_hot | extracted core | met |
| wake_up | PD release to READY | at most 5 us | 1.630 us | ss_cold | extracted core | met |
| wake_up_mismatch | the same, 10 samples | at most 5 us | 1.685 us (1.401 to 1.685) | ss_cold sample 10 | extracted core | met |
| ready_loss | loss at the ready level against the settled rail | at most 0.1 dB | 0.0077 dB | ss_hot | extracted core | met |
| ready_loss_mismatch | the same, 10 samples | at most 0.1 dB | 0.0055 dB | tt sample 10 | extracted core | met |
| active_current | mean supply current over a regulation cycle | at most 200 uA | 32.7 uA | tt | extracted core | met |
| sleep_current | mean supply current with PD high, from a transient | at most 1 uA | 0.022 uA | tt | extracted core | met |
| second_harmonic | H2 at ANT, +10 dBm into TX | at most -45 dBc | -51.5 dBc | tt | extracted core | met (stretch) |
| third_harmonic | H3 at ANT, +10 dBm into TX | at most -45 dBc | -73.6 dBc | tt | extracted core | met (stretch) |
| clock_spur | largest clock line at ANT during a regulation burst | at most -70 dBm | -88.0 dBm | tt | extracted core | met (stretch) |
| function_typical | whole macro: wake, TX tone, to RX, RX tone; worse loss | at most 1.6 dB | 1.190 dB | tt | extracted core | met |
| function | the same at every corner | at most 1.6 dB | 1.495 dB | ss_hot | extracted core | met |
| model_agreement, float_fet_prediction, logic_bench, logic_reset, logic_slack_slow, logic_slack_fast, logic_route | | | | | | not built yet |

A run of the core bench at tt with the schematic core in the same wrapper
gave 0.973 dB and 42.7 dB, against 1.115 dB and 37.9 dB extracted, so the
extraction adds 0.14 dB of loss and takes 4.8 dB of isolation. The RF wiring estimate, written by the layout script as
the kit's metal and via resistors, is 0.611 ohm a path at tt, 1.066 ohm at
ss_hot, 0.824 ohm at ss_cold and 0.520 ohm at ff_hot; the kit's via
resistance at its high corner is 1.9 to 2.6 times typical. ngspice ignores
the tref of the kit's res_generic models, so their temperature coefficient
counts from 27 C.

input_p1db is a lower bound: the p1db bench sweeps the available power up
to +24 dBm and prints that level, with p1db_above_dbm = 1, where the gain
has not fallen by 1 dB; above about +26 dBm ngspice stalls where a well
junction turns on. clock_spur is taken with an ideal supply and ground, so
it holds no coupling through supply or substrate impedance. The spur deck
runs from READY through one whole regulation burst to the start of the
next, and its largest line at ANT in that burst is -88.0 dBm at 42.7 MHz,
twice the 21.4 MHz clock, from a burst of 3 clocks every 1.263 us at tt.
The first cut's -130.8 dBm was read in a window that held no burst, and
was the simulator's floor.

### 2.2 Block targets

The project's own rows are given in the following table. They come from
the block benches (schematic) and the whole-macro decks (extracted core).

| Row | Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| clock_frequency | ring oscillator clock | 12 to 35 MHz | 13.61 to 27.10 MHz | ss_cold, ff_hot | met |
| dead_time_least, dead_time_most | both-low gap of PH1 and PH2 | 0.2 to 1 ns | 0.302 to 0.675 ns | ff_hot, ss_cold | met |
| phase_park | PH1 and PH2 complementary while PEN is low | 0 | 0 | every corner | met |
| pump_no_load | NEG depth over VDD, no load | at least 0.93 | 0.945 | ff_hot | met |
| pump_resistance | pump output resistance at 12 MHz | at most 20 kohm | 12.93 kohm | ff_hot | met |
| sleep_clamp | NEG 2 us after SLEEP | within 0.1 V | -0.11 mV | ss_hot | met |
| driver_settle | arm lines within 50 mV, six clocks at 35 MHz | at most 170 ns | 143.2 ns | ss_hot | met |
| driver_neg_load | one driver's DC current from NEG, off, holds included | at most 3.4 uA | 3.16 uA | ff_hot | met |
| shifter_restore | a shifter started in the wrong state back in its state | at most 28.6 ns | 17.9 ns | ss_cold | met |
| shifter_write | missed writes over the NEG range | 0 | 0 | every corner | met |
| ready_trip | NEG depth over VDD where RDY rises | 0.50 to 0.66 | 0.545 to 0.567 | ss_hot, ss_cold | met |
| ready_trip_crossing | the same, 10 samples at ff, 1.62 V, 85 C | 0.50 to 0.66 | 0.518 to 0.533 | sample 6 | met |
| ready_release | NEG depth where RDY falls | at most 0.45 | 0.382 | tt | met |
| regulation_level | NEG depth where REG rises | 0.72 to 0.84 | 0.758 to 0.783 | ss_hot, ss_cold | met |
| regulation_level_crossing | the same, 10 samples at ff, 1.62 V, 85 C | 0.72 to 0.84 | 0.725 to 0.747 | sample 7 | met |
| window_order, window_order_mismatch | REG deeper than the RDY trip | at least 0.06 | 0.203 | ss_cold sample 10 | met |
| detector_load | detector current from NEG at its deepest | at most 2 uA | 1.66 uA | ff_hot | met |
| droop | rise of NEG after a change of TXEN | at most 0.25 V | 0.168 V | ss_cold | met |
| regulation_depth | deepest NEG over VDD while regulating, wake-up burst included | at most 0.84 | 0.814 | ss_cold | met |
| sleep_lines | largest gate or body line excursion asleep | at most 0.1 V | 0.11 mV | ss_hot | met |
| wake_sequence, system_sequence, current_sequence | READY and the arm lines at the expected times | 0 | 0 | every run | met |
| ramp_pd_high, ramp_pd_low | supply ramp with PD high and with PD low | 0 | 0 | ss_cold, ff_hot | met |
| device_voltage | largest device pair over VDD, bias blocks, whole macro, 1.98 V | at most 1 | 1.0357 | ff_hot | out of reach |
| device_voltage_typical | the same at tt, 1.98 V | at most 1 | 1.0441 | tt | out of reach |
| driver_device_voltage | the same over the drv bench | at most 1 | 1.0729 | ss_cold | out of reach |
| pump_device_voltage | the same over the pump bench | at most 1 | 1.0272 | ss_cold | out of reach |
| well_junctions (core) | wrapped drawn wells against the kit diode | at most 5 % | 3.49 % | ss_hot | met |

The four device-voltage rows stay in `signoff/pending` with their figures.
Every pair above VDD in them is a VDD-domain logic node pushed past its
rail by gate-drain feed-through at an edge. A pair of minimum kit
inverters at tt and 1.98 V overshoots VDD by 72 mV for a 100 ps edge and
by 2.4 mV for a 3 ns one, and every off device between two full-swing
nodes holds exactly VDD, so the figure cannot read 1.0000 while the
blocks hold CMOS logic (doc/notes/gastack.rst, 1.11). The devices that span
the VDD and NEG domains, which the rows were written for, are printed as
dev_cross_ratio: 1.010 to 1.013 in the whole macro (N2's gate-drain pair
for a few nanoseconds as PD rises), 1.006 to 1.008 in the drv bench, 1.004
to 1.010 in the pump bench and 0.66 to 0.77 in the level shifter bench,
against 1.375 in the first cut.

Further figures of the same run: the current deck's regulation cycle at tt
is 1.153 us. At ff_hot and 1.98 V the oscillator draws 5.4 uA asleep (2.6
uA at ff, 1.62 V, 85 C), the leakage of its 40 um phase-driver nfets; the
specification gives the power-down current at typical only.

## 3 Crossings

Each block's shortest bench was run once, outside CI, at the crossings that
the specification's ranges allow. Where signoff's corners could not cross
res and cap, the run folder's deck was copied and its process, supply,
temperature and res/cap includes changed, and ngspice was run on it with
signoff's start-up file. The figures (schematic, the core extracted) are
given in the following table.

| Bench | ff, 1.62 V, 85 C, res/cap high | ss, 1.62 V, -20 C, res/cap low | ff, 1.98 V, -20 C | ss, 1.98 V, 85 C |
|---|---|---|---|---|
| osc: clock, dead time, sleep | 14.57 MHz, 0.44 ns, 2.58 uA | 23.98 MHz, 0.59 ns, 0.001 uA | 30.21 MHz, 0.29 ns, 0.022 uA | 16.55 MHz, 0.43 ns, 0.059 uA |
| det: RDY trip, release, REG, NEG load | 0.528, 0.348, 0.738, 1.02 uA | 0.561, 0.376, 0.778, 1.53 uA | 0.579, 0.397, 0.796, 1.75 uA | 0.575, 0.391, 0.792, 1.33 uA |
| pump: no-load, R_EQ, sleep NEG | 0.959, 10.62 kohm, -74 uV | 0.961, 13.03 kohm, -65 uV | 0.949, 12.81 kohm, -28 uV | 0.958, 10.45 kohm, -72 uV |
| shift: restore, missed writes, delay | 9.1 ns, 0, 6.6 ns | 15.6 ns, 0, 13.1 ns | 5.4 ns, 0, 4.1 ns | 8.7 ns, 0, 6.9 ns |
| drv: settle, NEG load | 146.1 ns, 2.15 uA | 87.3 ns, 1.91 uA | 86.2 ns, 2.32 uA | 143.6 ns, 2.03 uA |
| rf: loss, isolation | 1.249 dB, 36.8 dB | 1.197 dB, 37.5 dB | 0.836 dB, 41.6 dB | 1.290 dB, 36.6 dB |

The drv, pump and shift device ratios at the crossings are 1.016 to 1.085,
all from logic feed-through as in section 2. Before the detector's REG tap
moved, the regulation level at ff, 1.62 V and 85 C was 0.720 at nominal and
0.714 over mismatch; the rows regulation_level_crossing and
ready_trip_crossing now keep that crossing with ten samples (ff_hot at
1.62 V, res and cap low, which gave the shallower level). The oscillator's
sleep current at the hot crossing is the leakage noted in section 2.

## 4 Simulation cost

`.ci/run` of a clean clone (`make check`) on this machine took 21.1
minutes of wall time on 8 cores and 104 minutes of processor time, against
aims of 30 minutes on 8 cores and of 3.5 hours of processor time, so that
CI ends within 120 minutes on 2 cores. The last run to end is ramp_low at
ff_hot, which is among the last to start. A second clean-clone check of
the same circuits took 24.5 minutes of wall time and 132 minutes of
processor time, and its runs summed to 7,834 s (2.2 hours) with the same
figures: every bench ran 25 to 45 % slower, so the machine's speed varies
by that much from one check to the next. The recorded runs of that check
are given in
the following table, with each run's time from its deck's creation to its
last log, which equals its processor time while no more runs than cores
are going.

| Bench | Runs | Simulated | Options | Controller | Seconds |
|---|---|---|---|---|---|
| wake | 4 corners and 10 samples | 0.7 to 1.7 us | trtol 1, KLU, itl1 500 | Icarus | 1,279 |
| system | 4 corners and tt at 1.98 V | 5.15 us | trtol 1, KLU, itl1 500 | Icarus | 1,382 |
| spur | tt | 3.5 us | trtol 1, KLU, itl1 500 | Icarus | 162 |
| current | tt | 3.7 us | trtol 1, chgtol 1 fC, KLU | kit cells | 703 |
| ramp_high | ss_cold, ff_hot | 2.5 us | trtol 1, chgtol 1 fC, KLU | kit cells | 107 |
| ramp_low | ss_cold, ff_hot | 2.5 us | trtol 1, chgtol 1 fC, KLU | kit cells | 971 |
| osc | 4 corners | 3.8 us | | | 363 |
| det | 4 corners and 30 samples | 25 us | | | 290 |
| p1db | 4 corners | power steps | Gear, reltol 0.01 | | 322 |
| ready | 4 corners and 10 samples | 18 us and AC | | | 152 |
| shift, drv, pump | 4 corners each | 2.2 to 6.5 us | Gear | | 154 |
| harmonics, stress, rf | tt, 4 corners, 4 corners | ns and AC | | | 96 |
| signoff/core.toml | DRC, LVS, extraction, 2 benches at 4 corners, 1 fault | | | | about 110 |
| Total | | | | | 6,091 (1.7 hours) |

The first cut's sign-off summed to about 9.5 hours of runs on a loaded
machine. The changes that
brought it down, and the runs that compare each one with a tighter run of the
same sequence, are listed below. The comparison runs in the table below
are of the system deck at tt and 1.98 V, which holds the sequences of design notes 1.2 (wake
and TX) and 1.9 (RX back to TX), on the current circuits.

- One deck (system) gives the loss, droop, regulation depth, sequence,
  sleep lines and device voltages at each corner; the devices deck is gone,
  and the supply ramps run at ss_cold and ff_hot only.
- PD is released at 10 ns, and the wake deck stops 10 ns after READY.
- The controller runs in Icarus behind kit cells in the wake, system and
  spur decks (cells/gastack_ctrl_cosim.spice): the kit cells at every
  boundary pin, the Liberty load of the mapped netlist's fanout on each
  input, and EN and SLEEP straight from PD through the mapped netlist's
  own inv_1 and buf_1. Its timing is covered by the flow's slack, which is
  not built yet. The current and supply-ramp decks keep the controller as
  kit cells, because their figures rest on its current and its power-up
  states.
- KLU in every whole-macro deck, and a charge tolerance of 1 fC in the
  decks that hold the controller as kit cells (design note 1.15).

The comparison runs are given in the following table (`signoff sim
signoff/gastack.toml system --corner tt --at vdd=1.98` on copies of the
project whose system deck differed only as stated).

| Run | Controller | Solver and options | Loss | Wake | Deepest NEG | Sequence | Seconds |
|---|---|---|---|---|---|---|---|
| adopted | Icarus | KLU, trtol 1 | 1.1546 dB | 0.9085 us | 0.8221 VDD | right | 500 |
| Sparse | Icarus | Sparse, trtol 1 | 1.1546 dB | 0.9085 us | 0.8215 VDD | right | 653 |
| Gear | Icarus | KLU, trtol 1, Gear | 1.1502 dB | 0.9104 us | 0.8232 VDD | right | 637 |
| KLU on kit cells | kit cells | KLU, trtol 1 | 1.1537 dB | 1.5437 us | 0.8191 VDD | READY low after the return to TX | 1,202 |
| KLU on kit cells, Gear | kit cells | KLU, trtol 1, Gear | 1.1483 dB | 1.1824 us | 0.8203 VDD | READY low after the return to TX | 1,272 |
| KLU on kit cells, 1 fC | kit cells | KLU, trtol 1, chgtol 1 fC | 1.1393 dB | 0.9050 us | 0.8224 VDD | right | 1,431 |
| KLU on kit cells, 0.1 fC | kit cells | KLU, trtol 1, chgtol 0.1 fC | 1.1066 dB | 0.9045 us | 0.8224 VDD | right | 2,055 |
| reference | kit cells | Sparse, trtol 1, chgtol 0.1 fC, reltol 1e-4 | 1.0846 dB | 0.9043 us | 0.8224 VDD | right | 6,620 |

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
`signoff sim` with signoff's start-up file, because it outlasts signoff's
30-minute time-out: 116,864 time points and 6,620 s of processor time.
Against it, the adopted run gives the same sequence, a wake time 4.2 ns
longer and a deepest NEG 0.0003 VDD shallower, and reads the loss
0.070 dB higher (1.1546 against 1.0846 dB). Sparse and KLU read the same
loss, and the controller as kit cells moved it by 0.0009 dB, so the
0.070 dB comes from the default tolerances' resolution of the 2.45 GHz
tone. It errs towards more loss, so function and function_typical are
judged on the pessimistic side; insertion_loss and isolation come from AC
benches and are not affected.

Two `make check` runs of one commit once read active_current 33.9 and
37.2 uA: Magic wrote the extracted core's capacitors in a different order
each time, and in one order two of the controller's flops flipped between
clocks in the current deck (design note 1.14). The extraction is now
written in a fixed order, and the current deck's sequence figure fails when
READY does not rise at the ninth or tenth clock after RDY. The current deck
and both supply-ramp decks now run at a 1 fC charge tolerance with KLU,
proven against the system deck's reference run above and against the
current deck's own (Sparse, 0.1 fC, reltol 1e-4: READY at 1.2334 us and
32.685 uA, against 1.2342 us and 32.708 uA), as design note 1.15 gives.

## 5 Use

Two commands do all the set-up and work on a fresh machine with the tools
below:

| Command | Does |
|---|---|
| `make` | maps the controller, draws and extracts the core, runs the system bench at typical (1.8 V, and 1.98 V for its device row) and the rf bench at typical, and prints their headline figures and rows |
| `make check` | the test command of CI: builds everything, runs the unit tests, runs `signoff run` whole on signoff/core.toml and signoff/gastack.toml, and prints `signoff/pending` and the processor time |

`make` prints the system bench's loss, wake-up time and deepest NEG, the rf
bench's insertion loss and isolation, and each row that the two benches
feed. A missed row is named with its reason from `signoff/pending`. `make`
exits non-zero only when a run fails or a missed row is not in
`signoff/pending`, so a completed run with the open rows listed there ends
with exit status 0. MAKE_TIME

The project needs ngspice 45 with its Icarus co-simulation library, Icarus
Verilog, Yosys, Magic, Netgen, KLayout, Python 3 with NumPy, the SKY130 kit
in `$PDK_ROOT` (sky130A), and `signoff`, the sign-off command that judges
every row of the configurations in signoff/ against the locked limits in
signoff/gastack.limits.toml and signoff/core.limits.toml. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`, which holds every figure not
yet met and every part not yet built.

`.ci/run` installs what it uses and runs `make check`.

## 6 Operating rules

PD must be driven, and held high while the supply ramps. TX may be driven
only while READY is high. READY falls at once when TXEN changes or the
negative rail is lost, and rises again once the new path has settled.

When PD rises, READY falls and both arms go to the ground state at once,
while the pump's reservoir still holds NEG. Six clocks later the
oscillator stops and the sleep clamp takes NEG to VSS. The gate line of
the arm that was off is left about 0.4 V below VSS and returns through its
hold: every gate and body line is within 0.1 V of VSS 20 us after PD rises.
PD may be released at any time, and a wake begun before the lines have
settled reaches READY in the mode that TXEN then selects.
