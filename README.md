# gastack

gastack is a hard-macro SPDT transmit/receive antenna switch for a 2.4 GHz
wearable radio on SKY130. It connects ANT to TX or to RX through stacks of
deep n-well nfet_01v8 devices with floating p-wells, holds the off stacks at
a negative gate and body bias from its own charge pump, and sleeps at under
1 uA behind a power-down pin with a defined wake-up. Every block is
hand-written SPICE on the kit's devices, the switch core is drawn in Magic
and simulated from its extraction, and the controller is SystemVerilog
mapped to sky130_fd_sc_hd, simulated as the kit's cell netlists or, in the
longest whole-macro decks, in Icarus behind kit cells. The datasheet is
doc/datasheet.rst.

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
| gastack_ctrl | logic/gastack_ctrl.sv | mode sequencer with ordered sleep entry, mapped by `make logic` |
| gastack_controller | cells/gastack_ctrl_cells.spice, cells/gastack_ctrl_cosim.spice | the mapped controller as kit cells, or in Icarus behind kit cells |
| gastack | cells/gastack.spice | top level |

The other parts of the project are listed in the following table.

| Part | Files | Role |
|---|---|---|
| Switch model | model/ | loss, isolation and return loss from unit-FET cells at each corner, pump ripple and its line at ANT |
| Float-FET extraction | model/ffiv.py, model/compression.py | I_DS against V_DS of one off FET with V_DS/2 on its gate and body, P1dB where the leakage crosses 0.109 V_DS/R_S, and the compression records |
| Raw reader and runner | model/raw.py, model/spice.py | the ngspice raw reader and batch runner of every post-processor and command bench |
| Controller testbench | logic/bench/ | self-checking Icarus testbench around a reference model, and the reset test |
| Controller flow | logic/flow/ | the kit's OpenROAD-flow-scripts on the mapped controller, slow and fast corners |
| Datasheet | doc/datasheet.rst, tools/plot_*.py | datasheet and the scripts of its plots |

## 2 Results

The figures below come from one `make check` on 2026-12-22, run by
`.ci/run` on a clean clone with an empty HOME, on the commit before the
one that adds this text, which ran `signoff run
signoff/core.toml` (SIGNOFF PASS) and `signoff run signoff/gastack.toml`
(SIGNOFF OPEN, with only the items of `signoff/pending` failing).
The switch core is simulated from its extracted
layout (the project's own extraction, with the kit's well junctions and
the RF wiring estimate added by gastack_switch), and every other block
from its schematic. The wake, system, sleep and spur decks run the mapped
controller in Icarus behind kit cells; every other deck holds it as kit
cells at transistor level (section 4). Each row gives the worst figure over
the corners or samples it runs at.

### 2.1 Rows of the specification

The locked rows are given in the following table.

| Row | Figure | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|---|
| insertion_loss | worse of TX to ANT and ANT to RX at 2.45 GHz, wiring estimate added | at most 1.6 dB | 1.430 dB | ss_hot | extracted core | met |
| insertion_loss (core alone) | the same, signoff/core.toml | at most 1.6 dB | 1.425 dB | ss_hot | extracted core | met |
| isolation | TX to RX at 2.45 GHz, TX path on, shunt ground paths added, VSS joined directly to the ports' ground | at least 20 dB | 35.16 dB | ss_hot | extracted core | met |
| input_p1db | input 1 dB compression of the TX path, read at settled bias | at least 14 dBm | 29.56 dBm | ss_cold | extracted core | met |
| gate_stress | peak gate-source or gate-drain voltage of any switch FET, +12 dBm, 1.98 V | at most 2.2 V | 2.032 V | ss_hot | extracted core | met |
| wake_up | PD release to READY | at most 5 us | 1.630 us | ss_cold | extracted core | met |
| wake_up_mismatch | the same, 10 samples | at most 5 us | 1.624 us (1.401 to 1.624) | ss_cold sample 1 | extracted core | met |
| ready_loss | loss at the ready level against the settled rail | at most 0.1 dB | 0.0084 dB | ss_hot | extracted core | met |
| ready_loss_mismatch | the same, 10 samples | at most 0.1 dB | 0.0059 dB | tt sample 10 | extracted core | met |
| active_current | mean supply current over a regulation cycle | at most 200 uA | 34.2 uA | tt | extracted core | met |
| sleep_current | mean supply current with PD high, from a transient | at most 1 uA | 0.022 uA | tt | extracted core | met |
| second_harmonic | H2 at ANT, +10 dBm into TX | at most -45 dBc | -51.8 dBc | tt | extracted core | met (stretch) |
| third_harmonic | H3 at ANT, +10 dBm into TX | at most -45 dBc | -73.7 dBc | tt | extracted core | met (stretch) |
| clock_spur | largest clock line at ANT during a regulation burst | at most -70 dBm | -87.5 dBm | tt | extracted core | met (stretch) |
| function_typical | whole macro: wake, TX tone, to RX, RX tone; worse loss | at most 1.6 dB | 1.191 dB | tt | extracted core | met |
| function | the same at every corner | at most 1.6 dB | 1.496 dB | ss_hot | extracted core | met |
| model_agreement | model insertion loss against the transistors at the same corner | at most 0.25 dB | 0.0048 dB | ff_hot | model against extracted core | met |
| float_fet_prediction | float-FET I-V P1dB of one off FET against its single-tone transient | at most 1 dB | 4.35 dB (3.65 to 4.35) | ss_hot | extraction against an extracted core unit | out of reach |
| logic_bench | self-checking testbench failures, RTL and mapped netlist | 0 | 0 | one run | Icarus | met |
| logic_reset | outputs unknown after reset | 0 | 0 | one run | Icarus | met |
| logic_slack_slow, logic_slack_fast | worst setup or hold slack, 5 % derate | at least 0 ns | 0.610 ns, 0.149 ns | ss 1.60 V 100 C, ff 1.95 V -40 C | routed controller | met |
| logic_route | routing DRC violations | 0 | 0 | one run | routed controller | met |

A run of the core bench at tt with the schematic core in the same wrapper
gave 0.973 dB and 42.3 dB, against 1.116 dB and 37.4 dB extracted, so the
extraction adds 0.14 dB of loss and takes 4.9 dB of isolation. The RF
wiring estimate, written by the layout script as the kit's metal and via
resistors, is given in the following table in ohms. Each shunt path holds
the stack's own metal and its strap to the VSS pin beside it.

| Corner | Series path | Shunt path | Shunt strap alone |
|---|---|---|---|
| tt | 0.611 | 1.333 | 0.050 |
| ss_hot | 1.066 | 2.503 | 0.089 |
| ss_cold | 0.824 | 1.995 | 0.068 |
| ff_hot | 0.520 | 1.099 | 0.033 |

The kit's via resistance at its high corner is 1.9 to 2.6 times typical.
ngspice ignores the tref of the kit's res_generic models, so their
temperature coefficient counts from 27 C. Before the straps, the on
shunt's return through the 0.8 um met3 channel gave 35.30 dB of isolation
at tt and 33.16 dB at ss_hot (doc/notes/gastack_core.rst).

The p1db bench holds each level for five time constants of the slowest
deep n-well at its corner and sweeps until the gain has fallen by 1 dB.
Its compression curves (`signoff sim signoff/gastack.toml p1db --corner
C`, extracted core, drivers from their schematic) are given in the
following table as compression against the gain at 0 dBm.

| Corner | Hold | +28 dBm | +30 dBm | +32 dBm | +34 dBm | P1dB | Seconds |
|---|---|---|---|---|---|---|---|
| tt | 460 ns | 0.208 dB | 0.602 dB | 1.253 dB | | 31.22 dBm | 249 |
| ss_hot | 645 ns | 0.323 dB | 0.857 dB | 1.514 dB | | 30.44 dBm | 350 |
| ss_cold | 585 ns | 0.457 dB | 1.152 dB | | | 29.56 dBm | 238 |
| ff_hot | 329 ns | 0.122 dB | 0.383 dB | 0.824 dB | 1.727 dB | 32.39 dBm | 216 |

An earlier check ran the bench on KLU, whose operating point at ss_hot
fell back to a transient one and gave the deep n-wells a tenth of their
time constant, so that corner read 30.65 dBm from holds of 51 ns. The
bench now uses Sparse, which converges at once at every corner. The
table's seconds are from separate runs of each corner; in the check the
four took 931 s.

clock_spur is taken with an ideal supply and ground, so it holds no
coupling through supply or substrate impedance. The spur deck runs from
READY through one whole regulation burst to the start of the next, and its
largest line at ANT in that burst is -87.5 dBm at 42.7 MHz, twice the
21.4 MHz clock, from a burst of 3 clocks every 1.263 us at tt.

### 2.2 Block targets

The project's own rows are given in the following table. They come from
the block benches (schematic) and the whole-macro decks (extracted core).

| Row | Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| clock_frequency | ring oscillator clock | 12 to 35 MHz | 13.61 to 27.10 MHz | ss_cold, ff_hot | met |
| dead_time_least, dead_time_most | both-low gap of PH1 and PH2, failing when an edge is missing | 0.2 to 1 ns | 0.302 to 0.675 ns | ff_hot, ss_cold | met |
| phase_park | PH1 and PH2 complementary while PEN is low | 0 | 0 | every corner | met |
| pump_no_load | NEG depth over VDD, no load | at least 0.93 | 0.945 | ff_hot | met |
| pump_resistance | pump output resistance at 12 MHz | at most 20 kohm | 12.94 kohm | ff_hot | met |
| sleep_clamp | NEG 2 us after SLEEP | within 0.1 V | -0.11 mV | ss_hot | met |
| driver_settle | arm A's 10 gates and 10 bodies in the extracted switch within 50 mV, six clocks at 35 MHz | at most 170 ns | 250.4 ns (154.2 to 250.4) | ss_hot | out of reach |
| driver_neg_load | one driver's DC current from NEG, off, holds included | at most 3.4 uA | 3.15 uA | ff_hot | met |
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
| regulation_depth | deepest NEG over VDD from PD release, wake-up burst included | at most 0.84 | 0.814 | ss_cold | met |
| sleep_lines | largest gate or body line excursion, 20 us after PD rises from RX and from TX mode | at most 0.1 V | 40.7 mV | ss_cold | met |
| sleep_sequence | READY and the arms after a wake 1 us into sleep and after a wake into TX; asleep between | 0 | 0 | every corner | met |
| rewake_up | PD release to READY, 1 us after a sleep entry from TX mode | at most 5 us | 1.557 us | ss_cold | met |
| wake_sequence, system_sequence, current_sequence | READY, RDY, NEG and the arm lines at the expected times | 0 | 0 | every run | met |
| ramp_pd_high, ramp_pd_low | supply ramp with PD high (asleep at the end) and with PD low (READY in TX mode at the end), judged from half the supply | 0 | 0 | ss_cold, ff_hot | met |
| crossing_voltage | largest pair over VDD of the devices that span the VDD and NEG domains, whole macro | at most 1 | 1.0125 (1.0102 to 1.0125) | ss_cold | out of reach |
| device_voltage | largest device pair over VDD, bias blocks, whole macro, 1.98 V | at most 1 | 1.0341 | ff_hot | out of reach |
| device_voltage_typical | the same at tt, 1.98 V | at most 1 | 1.0433 | tt | out of reach |
| driver_device_voltage | the same over the drv bench | at most 1 | 1.0770 | ss_cold | out of reach |
| pump_device_voltage | the same over the pump bench | at most 1 | 1.0169 | ss_cold | out of reach |
| well_junctions (core) | wrapped drawn wells against the kit diode | at most 5 % | 2.08 % | ss_cold | met |

The six rows marked out of reach stay in `signoff/pending` with their
figures, and each carries three attempt records (doc/attempts/, named in
signoff/gastack.toml). float_fet_prediction, a locked row, is pending in
the same way with its three records in doc/attempts/: past its knee the
nfet_01v8 unit leaks by channel conduction that grows over volts, so the
fundamental of its current on the line is far below the peak current that
the method reads (doc/notes/ffiv.rst). In the five device-voltage rows every pair above
VDD is a logic node pushed past its rail by an edge, or, for the devices
that span the two domains, the output stage's N2 and P2, which hold
exactly VDD in the on state, so any edge or RF tone fed onto their nodes
exceeds it (doc/notes/gastack.rst, notes 1.11 and 1.18). driver_settle is
set by the extracted core's own inner nodes, which return through their
100 kohm drain-source resistors after a ground to off edge; the six
settling clocks before READY last 221 to 441 ns at each corner's own
clock, longer than the settling there (doc/notes/gastack_drv.rst,
section 5).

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
| drv: settle, NEG load (former lumped load) | 146.1 ns, 2.15 uA | 87.3 ns, 1.91 uA | 86.2 ns, 2.32 uA | 143.6 ns, 2.03 uA |
| rf: loss, isolation | 1.249 dB, 36.8 dB | 1.197 dB, 37.5 dB | 0.836 dB, 41.6 dB | 1.290 dB, 36.6 dB |

The drv, pump and shift device ratios at the crossings are 1.016 to 1.085,
all from logic feed-through as in section 2. The drv and pump crossings
were run on those benches' former decks (ideal edges, a lumped load) and
the rf crossings before the shunt straps and the present well junctions;
they have not been run again. Before the detector's REG tap
moved, the regulation level at ff, 1.62 V and 85 C was 0.720 at nominal and
0.714 over mismatch; the rows regulation_level_crossing and
ready_trip_crossing now keep that crossing with ten samples (ff_hot at
1.62 V, res and cap low, which gave the shallower level). The oscillator's
sleep current at the hot crossing is the leakage noted in section 2.

## 4 Simulation cost

`.ci/run` of a clean clone with an empty HOME (`make check`) on this
machine took 12.2 minutes of wall time on 8 cores and 80.6 minutes of
processor time, against aims of 30 minutes on 8 cores and of 3.5 hours of
processor time, so that CI ends within 120 minutes on 2 cores. The whole
sign-off stage of signoff/gastack.toml took 676 s, and the longest runs
are the current deck at tt, the p1db bench at ss_hot and the sleep deck at
ff_hot, about 400, 320 and 300 s. The check before the model, the
extraction and the controller's benches took 10.3 minutes and 69 minutes
of processor time, the one after them 11.8 and 77.5 minutes, and earlier
checks of the project ran 25 to 45 % slower from one check to the next on
a loaded machine. The recorded runs of the check are given in the
following table, with each run's time from its deck's creation to its last
log, which equals its processor time while no more runs than cores are
going.

| Bench | Runs | Simulated | Options | Controller | Seconds |
|---|---|---|---|---|---|
| sleep | 4 corners | 47 us, 40 us of it asleep | trtol 1, KLU, itl1 500 | Icarus | 1,006 |
| system | 4 corners and tt at 1.98 V | 5.6 us | trtol 1, KLU, itl1 500 | Icarus | 511 |
| wake | 4 corners and 10 samples | 0.7 to 1.7 us | trtol 1, KLU, itl1 500 | Icarus | 411 |
| spur | tt | 3.5 us | trtol 1, KLU, itl1 500 | Icarus | 59 |
| current | tt | 3.7 us | trtol 1, chgtol 1 fC, KLU | kit cells | 397 |
| ramp_high | ss_cold, ff_hot | 2.5 us | trtol 1, chgtol 1 fC, KLU | kit cells | 137 |
| ramp_low | ss_cold, ff_hot | to 50 ns after READY, 1.5 to 2.6 us | trtol 1, chgtol 1 fC, KLU | kit cells | 483 |
| p1db | 4 corners | 3 to 5 levels of 0.33 to 0.65 us | Sparse | | 981 |
| osc | 4 corners | 3.8 us | | | 178 |
| det | 4 corners and 30 samples | 25 us | | | 162 |
| ready | 4 corners and 10 samples | 18 us and AC | | | 53 |
| drv | 4 corners | 6.75 us, extracted switch | Gear, reltol 1e-4 | | 62 |
| shift, pump | 4 corners each | 2.2 to 6.5 us | Gear | | 69 |
| harmonics, stress, rf | tt, 4 corners, 4 corners | ns and AC | | | 37 |
| ffiv | 4 corners | DC sweep, then a single-FET tone staircase | reltol 1e-6 | | 116 |
| model | 4 corners | unit cells and the extracted switch in AC | | | 5 |
| flow | one run | OpenROAD flow, 2 threads | | | 62 |
| logic | one run | Icarus, RTL and mapped netlist | | | 3 |
| faults of signoff/gastack.toml | 3 (shift, model and logic benches) | | | | 38 |
| signoff/core.toml | DRC, LVS, extraction, 2 benches at 4 corners, 1 fault | | | | about 60 |
| Total | | | | | 4,830 (1.3 CPU hours, against the 3.5-hour aim) |

The settings that keep the whole-macro decks within the budget are the
following. The runs that compare each with a tighter run of the same
sequence are kept in doc/notes/gastack.rst (notes 1.15 and 1.19).

- One deck (system) gives the loss, droop, regulation depth, sequence and
  device voltages at each corner, and one (sleep) the sleep entries; the
  supply ramps run at ss_cold and ff_hot only.
- PD is released at 10 ns, and the wake deck stops 10 ns after READY.
- The controller runs in Icarus behind kit cells in the wake, system,
  sleep and spur decks (cells/gastack_ctrl_cosim.spice): the kit cells at
  every boundary pin and the Liberty load of the mapped netlist's fanout on
  each input. Its timing is covered by the flow bench's slack at the
  slow and fast corners. The current and supply-ramp decks keep the
  controller as kit cells, because their figures rest on its current and
  its power-up states.
- KLU in every whole-macro deck, and a charge tolerance of 1 fC in the
  decks that hold the controller as kit cells (design note 1.15).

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
with exit status 0. On this machine it takes about 2 minutes of wall time
and 6 minutes of processor time after the build.

The records and plots of the datasheet are made by the targets in the
following table. Each writes its results, failures too, to doc/results/
or doc/, and each file names the runs that made it.

| Command | Does |
|---|---|
| `make wideband` | the model bench at each corner, then the model's loss, isolation and return loss from 0.5 to 6 GHz (doc/results/wideband.rst) |
| `make ripple` | the same model runs and the spur bench at tt, then NEG ripple and its line at ANT (doc/results/ripple.rst) |
| `make compression` | the ffiv bench at each corner, then the float-FET compression and harmonics of the TX path (doc/results/compression.rst) |
| `make plots` | the system bench at tt and the p1db bench at each corner, then the datasheet's plots (needs matplotlib) |
| `make logic-bench`, `make flow` | the controller's testbench and reset test, and its OpenROAD flow, outside sign-off |

The project needs ngspice 45 with its Icarus co-simulation library, Icarus
Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts
in `$FLOW_HOME`, Python 3 with NumPy (and matplotlib for the plots only),
the SKY130 kit in `$PDK_ROOT` (sky130A), and `signoff`, the sign-off command that judges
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
