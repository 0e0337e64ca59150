# gastack

gastack is a hard-macro SPDT transmit/receive antenna switch for a 2.4 GHz
wearable radio on SKY130. It connects ANT to TX or to RX through stacks of
deep n-well nfet_01v8 devices with floating p-wells, holds the off stacks at
a negative gate and body bias from its own charge pump, and sleeps at under
1 uA behind a power-down pin with a defined wake-up. Every block is
hand-written SPICE on the kit's devices, and the controller is SystemVerilog
mapped to sky130_fd_sc_hd and simulated as the kit's cell netlists.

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
| gastack_shift | cells/gastack_shift.spice | level shifter into the VSS/NEG domain |
| gastack_drv | cells/gastack_drv.spice | three-state gate and body driver (arms A and B) |
| gastack_core | cells/gastack_core.spice | series and shunt stacks of both throws |
| gastack_ctrl | logic/gastack_ctrl.sv | mode sequencer, mapped by `make logic` |
| gastack | cells/gastack.spice | top level |

## 2 Results

The figures below come from one run of `.ci/run`, and so of `signoff run
signoff/gastack.toml`, on a clean clone of the project with an empty HOME.
They are schematic figures: every block is simulated from its SPICE
netlist, with no layout extracted, and the controller from the kit's cell
netlists. Each row gives the worst figure over the corners it runs at, and
the corner or sample that gave it. The locked rows come first, then the
project's own rows for the plan's block targets.

| Row | Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| insertion_loss | worse of TX to ANT and ANT to RX at 2.45 GHz, extracted core, wiring resistance estimate added | at most 1.6 dB | 1.1872 dB | ss_hot | met |
| isolation | TX to RX at 2.45 GHz with the TX path on, extracted core | at least 20 dB | 40.627 dB | ss_hot | met |
| input_p1db | input 1 dB compression of the TX path at 2.45 GHz | at least 14 dBm | at least 24 dBm | tt | met |
| gate_stress | peak gate-source or gate-drain voltage of any switch FET at +12 dBm | at most 2.2 V | 2.0064 V | ss_hot vdd=1.98 | met |
| wake_up | power-down release to READY asserted | at most 5 us | 1.5551 us | ss_cold | met |
| wake_up_mismatch | power-down release to READY asserted, fixed-seed mismatch samples | at most 5 us | 1.7229 us over 9 samples | ss_cold sample 9 | not measured: sample 3 timed out |
| ready_loss | insertion loss with the rail held at the ready level, against the settled rail (magnitude) | at most 0.1 dB | 0.0056171 dB | ss_cold | met |
| ready_loss_mismatch | the same, over fixed-seed mismatch samples of the detector at typical | at most 0.1 dB | 0.0026269 dB | tt sample 2 | met |
| active_current | mean supply current after READY, pump running | at most 200 uA | 27.552 uA | tt | met |
| sleep_current | mean supply current with PD asserted, taken from a transient | at most 1 uA | 0.021557 uA | tt | met |
| second_harmonic | second harmonic at ANT, +10 dBm into TX | at most -45 dBc | -51.568 dBc | tt | met (stretch) |
| third_harmonic | third harmonic at ANT, +10 dBm into TX | at most -45 dBc | -73.946 dBc | tt | met (stretch) |
| clock_spur | largest pump clock line at ANT into 50 ohm, no RF input | at most -70 dBm | -130.78 dBm | tt | met (stretch) |
| function_typical | whole macro from power-down: wake, TX tone to ANT, change mode, ANT tone to RX; worse loss | at most 1.6 dB | 0.98964 dB | tt | met |
| function | the same whole-macro run at every corner | at most 1.6 dB | 1.2576 dB | ss_hot | met |
| model_agreement | model insertion loss against the transistors at the same corner (magnitude) | at most 0.25 dB | - | - | not measured |
| float_fet_prediction | float-FET I-V P1dB of one off FET against its transient P1dB (magnitude) | at most 1 dB | - | - | not measured |
| logic_bench | self-checking bench failures | at most 0 | - | - | not measured |
| logic_reset | outputs unknown after reset | at most 0 | - | - | not measured |
| logic_slack_slow | worst setup or hold slack at the slow corner | at least 0 ns | - | - | not measured |
| logic_slack_fast | worst setup or hold slack at the fast corner | at least 0 ns | - | - | not measured |
| logic_route | routing DRC violations | at most 0 | - | - | not measured |
| clock_frequency | ring oscillator clock frequency | at least 12, at most 35 MHz | 13.612 MHz | ss_cold | met |
| dead_time_least | shortest both-low gap of PH1 and PH2 (an overlap is negative) | at least 0.2 ns | 0.302 ns | ff_hot | met |
| dead_time_most | longest both-low gap of PH1 and PH2 | at most 1 ns | 0.675 ns | ss_cold | met |
| phase_park | PH1 and PH2 both low or both high while PEN is low (1 if ever) | at most 0 | 0 | tt | met |
| pump_no_load | depth of NEG below VSS over VDD, phases running, no load | at least 0.93 | 0.94789 | ff_hot | met |
| pump_resistance | pump output resistance at 12 MHz | at most 20 kohm | 12.962 kohm | ff_hot | met |
| sleep_clamp | NEG 2 us after SLEEP rises, from the regulated rail | at least -0.1, at most 0.1 V | -7.9845e-05 V | ss_hot | met |
| driver_settle | gate and body lines within 50 mV of their target, six clocks at 35 MHz | at most 170 ns | 142.03 ns | ss_hot | met |
| ready_trip | depth of NEG over VDD where RDY rises | at least 0.5, at most 0.66 | 0.54507 | ss_hot | met |
| ready_release | depth of NEG over VDD where RDY falls | at most 0.45 | 0.3823 | tt | met |
| regulation_level | depth of NEG over VDD where REG rises | at least 0.72, at most 0.84 | 0.74333 | ss_hot | met |
| window_order | REG level deeper than the RDY trip, over VDD | at least 0.06 | 0.19826 | ss_hot | met |
| window_order_mismatch | REG level deeper than the RDY trip, fixed-seed mismatch samples | at least 0.06 | 0.18842 | ss_cold sample 10 | met |
| detector_load | detector current drawn from NEG at its deepest level | at most 2 uA | 1.6613 uA | ff_hot | met |
| droop | rise of NEG at a change of TXEN | at most 0.25 V | 0.17036 V | tt | met |
| regulation_depth | deepest NEG over VDD while regulating, with the overshoot of each pump burst | at most 0.84 | 0.83401 | tt | met |
| device_voltage | largest terminal-pair or well-junction voltage of any driver, level shifter, pump or clamp device, over VDD | at most 1 | 1.3747 | ff_hot vdd=1.98 | missed |
| ramp_pd_high | supply ramp with PD high: arms not at ground, NEG off VSS or READY high (1 if ever) | at most 0 | 0 | tt | met |
| ramp_pd_low | supply ramp with PD low: both arms on, or READY before RDY (1 if ever) | at most 0 | 0 | tt | met |

Not met or not run in this run, each listed in `signoff/pending` with its
reason:

- wake_up_mismatch: ngspice never left the start of the transient for
  ss_cold sample 3 and the run timed out after 90 minutes; the other nine
  samples woke in 1.410 to 1.723 us (doc/notes/gastack.rst, 1.10).
- device_voltage: 1.375 VDD at ff_hot and 1.367 VDD at tt, at 1.98 V. When
  a driver's NEG request rises, the level shifter's input reaches VDD before
  its latch node has left NEG, and its kick capacitor sees up to 2.72 V
  for tens of picoseconds.
- model_agreement, float_fet_prediction, logic_bench, logic_reset,
  logic_slack_slow, logic_slack_fast and logic_route: their parts (the
  Python model, the float-FET extraction, the controller's Icarus bench and
  its OpenROAD flow) are not built yet.

insertion_loss and isolation are judged on the extracted core with a
wiring estimate once the core is drawn; until then the figures above are
the schematic's, without wiring resistance.

That run ended in SIGNOFF FAIL, because `signoff/pending` did not list
wake_up_mismatch yet, and took 5498 s of wall time (92 minutes) on this
machine's 8 cores, 5477 s of it in the spec check; CI's aim is 30 minutes. The slowest bench run was wake at ss_cold
sample 3, which timed out at 90 minutes; of the runs that finished, the
supply ramp with PD high at ss_cold took 49 minutes and the devices
sequence 47 to 48 minutes at each of its two corners. Since that run the
wake runs have a time-out of 45 minutes (the longest finished wake run took
10) and the supply ramps one of 90 minutes.

Notes on the figures:

- input_p1db: the p1db bench sweeps the available input power from 0 to
  +24 dBm. Where the gain has not fallen by 1 dB by the top of the sweep,
  it prints that level as p1db_dbm and p1db_above_dbm = 1: the figure is a
  lower bound, not a compression point. Above about +26 dBm ngspice stalls
  where a well junction turns on (doc/notes/gastack_core.rst).
- clock_spur: the whole macro runs from an ideal supply and ground, so the
  figure holds no coupling through supply or substrate impedance.
- gate_stress holds NEG at -0.84 VDD, the bound that regulation_depth
  checks on the whole macro.
- The whole-macro decks run with trtol 1, and the devices deck also with a
  charge tolerance of 0.1 fC, because the controller's flops misfired at
  ngspice's defaults (doc/notes/gastack.rst, 1.2 and 1.9).
- The kit's pw2dn and ps2dn junctions are written with their capacitance on
  the perimeter term (doc/notes/gastack.rst, 1.1).

## 3 Use

Two commands do all the set-up and work on a fresh machine with the tools
below:

| Command | Does |
|---|---|
| `make` | maps the controller and simulates the whole macro at typical (bench system), printing its figures |
| `make check` | the test command of CI: builds everything, runs the unit tests, runs `signoff run signoff/gastack.toml` whole, and prints `signoff/pending` |

The project needs ngspice 45, Yosys, Python 3 with NumPy, the SKY130 kit in
`$PDK_ROOT` (sky130A), and `signoff`, the sign-off command that judges every
row of `signoff/gastack.toml` against the locked limits in
`signoff/gastack.limits.toml`. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which holds every figure not yet met and every part not
yet built.

`.ci/run` installs what it uses and runs `make check`.

## 4 Operating rules

PD must be driven, and held high while the supply ramps. TX may be driven
only while READY is high. READY falls at once when TXEN changes and rises
again once the new path has settled.
