..
   ------------------------------------------------------------------
   datasheet.rst   gastack antenna switch macro datasheet
   ------------------------------------------------------------------

=================================================
gastack: 2.4 GHz SPDT T/R antenna switch, SKY130
=================================================

1 Description
=============

gastack is a hard-macro single-pole double-throw transmit/receive switch
for a 2.4 GHz wearable radio on SKY130. It connects ANT to TX or to RX
through stacks of five deep n-well nfet_01v8 devices whose p-wells float
behind poly resistors. The off stacks are held at a negative gate and body
bias that the macro makes with its own charge pump, so that the RF swing,
which adds half of each FET's drain-source voltage to its gate and body,
does not turn them on. The stack count and the off-bias follow the
float-FET I-V method (Stacked-FET linear SOI CMOS SPDT antenna switch,
section 3).

The macro runs from one supply of 1.62 to 1.98 V over -20 to 85 C, is
controlled by two pins (PD and TXEN), and reports with READY when the
selected path is settled. With PD high it draws under 1 uA.

The blocks and the signals between them are shown below.

.. code-block:: text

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

The blocks are listed in the following table.

=============  ==================================================================
Block          Function
=============  ==================================================================
osc            current-starved ring oscillator (12 to 35 MHz) and non-overlapping
               two-phase buffer, started by EN and gated by PEN
pump           cross-coupled negative charge pump into a 40 pF reservoir, with a
               clamp that holds NEG at VSS in sleep
det            inverter-threshold detector on NEG: RDY (ready, with hysteresis)
               and REG (regulation)
drv A, drv B   three-state gate and body drivers (on, off, ground), fed from NEG
               through level shifters
core           series and shunt stacks of both throws with their gate, body and
               drain-source resistors, drawn in Magic
ctrl           mode sequencer, SystemVerilog mapped to sky130_fd_sc_hd
=============  ==================================================================

2 Pins
======

The pins of the macro are given in the following table.

=======  =========  =================================================================
Pin      Direction  Function
=======  =========  =================================================================
VDD      supply     1.62 to 1.98 V
VSS      ground     ground of the logic and of both shunt stacks
TX       RF         transmit port, 50 ohm, 0 V DC
RX       RF         receive port, 50 ohm, 0 V DC
ANT      RF         antenna port, 50 ohm, 0 V DC
PD       input      power-down, active high; must be driven, and held high while
                    VDD ramps
TXEN     input      mode select: high selects TX to ANT, low selects ANT to RX
READY    output     high when the path selected by TXEN is settled
=======  =========  =================================================================

Every RF port rests at 0 V DC through the core's own resistors, so no
blocking capacitor is needed. Each shunt stack returns to its own VSS pin
beside it through a wide strap of thick metal. The benches drive the RF
ports from 50 ohm through 150 fF of pad capacitance each, with VSS joined
directly to the ground of the RF ports, and the RF figures are given
under that condition. The on shunt's current returns through VSS, so any
inductance between VSS and the ports' ground is in series with the shunt
and lowers isolation: VSS needs a low-inductance return to the ground of
the RF ports.

3 Operating modes and sequencing
================================

3.1 Modes
---------

The modes are given in the following table. Arm A holds the TX series
stack and the RX shunt stack, and arm B the RX series stack and the TX
shunt stack. An arm is on with its gates at VDD and its bodies at VSS,
off with both at NEG, and grounded with both at VSS.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 24 14

   * - Mode
     - Arm A
     - Arm B
     - Pump
     - READY
   * - Sleep (PD high)
     - ground
     - ground
     - stopped, NEG clamped to VSS
     - low
   * - Wake, rail not ready
     - off
     - off
     - running
     - low
   * - TX (TXEN high)
     - on
     - off
     - bursts that hold NEG at the regulation level
     - high once settled
   * - RX (TXEN low)
     - off
     - on
     - bursts
     - high once settled
   * - TX to RX (TXEN falls)
     - ground for four clocks, then off
     - on after the break
     - bursts
     - low until settled
   * - RX to TX (TXEN rises)
     - on after the break
     - ground for four clocks, then off
     - bursts
     - low until settled

NEG is regulated to about -0.78 VDD by a bang-bang loop. The detector's
REG output stops the pump at once and the pump restarts a clock after REG
falls, through the controller's synchroniser. READY needs both the
settled state and the detector's RDY, so it falls at once when TXEN
changes or when NEG is lost.

3.2 Sequencing
--------------

After PD falls, the oscillator starts, the pump takes NEG past the ready
trip (-0.50 to -0.66 VDD) with both arms off, and READY rises two
synchroniser clocks and six settling clocks after RDY, with the arm that
TXEN selects on. When TXEN changes, READY falls at once, the arm that was
on is grounded for four clocks and then turned off, the other arm turns
on, and READY rises again six clocks later.

When PD rises, READY falls and both arms go to the ground state at once,
while the reservoir still holds NEG. Six clocks later EN falls, the
oscillator stops, SLEEP rises and the clamp takes NEG to VSS. The gate
line of the arm that was off is left a few hundred millivolts below VSS
and returns through its hold resistor. PD may be released again at any
time, and a wake begun before the lines have settled reaches READY in the
mode that TXEN then selects.

4 Electrical characteristics
============================

4.1 Operating conditions
------------------------

The operating conditions are given in the following table. Every figure
of this section holds over all four sign-off corners unless a row names
fewer.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Condition
     - Range
     - Sign-off corners
   * - Supply VDD
     - 1.62 to 1.98 V
     - tt: 1.80 V, 27 C; ss_hot: 1.62 V, 85 C, res and cap high;
       ss_cold: 1.62 V, -20 C, res and cap high; ff_hot: 1.98 V, 85 C,
       res and cap low
   * - Temperature
     - -20 to 85 C
     -
   * - RF ports
     - 50 ohm, 2.45 GHz
     - 150 fF of pad capacitance at each port in every bench; VSS joined
       directly to the ports' ground

4.2 Figures
-----------

Each row below is a row of signoff/gastack.toml, either the
specification's or one of the block targets, with its limit, the worst
figure over the corners (or samples) it is judged at, the corner of that
figure, and what the figure was simulated on. "Extracted core" means the
switch core simulated from its extracted layout with the kit's well
junctions and the RF wiring estimate, and every other block from its
schematic; "schematic" means a block bench on schematics alone. The
figures come from one ``signoff run signoff/gastack.toml`` on
2026-12-22, the run of the clean-clone check that the README records in
its section 4, and the last column names the bench of that run.

.. list-table::
   :header-rows: 1
   :widths: 18 34 12 12 10 14

   * - Row
     - Parameter
     - Limit
     - Worst
     - Corner
     - Simulated on (bench)
   * - **RF path**
     -
     -
     -
     -
     -
   * - insertion_loss
     - Insertion loss, worse of TX to ANT and ANT to RX, 2.45 GHz, wiring estimate added
     - at most 1.6 dB
     - 1.430 dB
     - ss_hot
     - extracted core (rf)
   * - isolation
     - Isolation TX to RX, TX path on, 2.45 GHz, shunt ground paths added
     - at least 20 dB
     - 35.16 dB
     - ss_hot
     - extracted core (rf)
   * - input_p1db
     - Input 1 dB compression point of the TX path, read at settled bias
     - at least 14 dBm
     - 29.56 dBm
     - ss_cold
     - extracted core (p1db)
   * - gate_stress
     - Peak gate-source or gate-drain voltage of any switch FET, +12 dBm, 1.98 V
     - at most 2.2 V
     - 2.032 V
     - ss_hot
     - extracted core (stress)
   * - second_harmonic
     - Second harmonic at ANT, +10 dBm into TX (stretch row, tt only)
     - at most -45 dBc
     - -51.8 dBc
     - tt
     - extracted core (harmonics)
   * - third_harmonic
     - Third harmonic at ANT, +10 dBm into TX (stretch row, tt only)
     - at most -45 dBc
     - -73.7 dBc
     - tt
     - extracted core (harmonics)
   * - clock_spur
     - Largest pump clock line at ANT into 50 ohm during a regulation burst, no RF input (stretch row, tt only)
     - at most -70 dBm
     - -87.5 dBm
     - tt
     - extracted core (spur)
   * - **Whole macro**
     -
     -
     -
     -
     -
   * - function_typical
     - Wake, TX tone to ANT, change of mode, ANT tone to RX: worse loss (tt only)
     - at most 1.6 dB
     - 1.191 dB
     - tt
     - extracted core (system)
   * - function
     - The same at every corner
     - at most 1.6 dB
     - 1.496 dB
     - ss_hot
     - extracted core (system)
   * - wake_up
     - PD release to READY
     - at most 5 us
     - 1.630 us
     - ss_cold
     - extracted core (wake)
   * - wake_up_mismatch
     - The same, 10 fixed-seed mismatch samples
     - at most 5 us
     - 1.624 us
     - ss_cold sample 1
     - extracted core (wake)
   * - rewake_up
     - PD release to READY, 1 us after a sleep entry from TX mode
     - at most 5 us
     - 1.557 us
     - ss_cold
     - extracted core (sleep)
   * - ready_loss
     - Loss with NEG held at the ready level, against the settled rail
     - at most 0.1 dB
     - 0.0084 dB
     - ss_hot
     - extracted core (ready)
   * - ready_loss_mismatch
     - The same, 10 fixed-seed mismatch samples of the detector at tt
     - at most 0.1 dB
     - 0.0059 dB
     - tt sample 10
     - extracted core (ready)
   * - active_current
     - Mean supply current over a regulation cycle after READY (tt only)
     - at most 200 uA
     - 34.2 uA
     - tt
     - extracted core (current)
   * - sleep_current
     - Mean supply current with PD high, from a transient (tt only)
     - at most 1 uA
     - 0.022 uA
     - tt
     - extracted core (current)
   * - sleep_lines
     - Largest gate or body line excursion from VSS, 20 us after PD rises from RX and from TX mode
     - at most 0.1 V
     - 40.7 mV
     - ss_cold
     - extracted core (sleep)
   * - droop
     - Rise of NEG at a change of TXEN
     - at most 0.25 V
     - 0.168 V
     - ss_cold
     - extracted core (system)
   * - regulation_depth
     - Deepest NEG over VDD from PD release, pump bursts included
     - at most 0.84
     - 0.814
     - ss_cold
     - extracted core (system)
   * - wake_sequence, system_sequence, current_sequence, sleep_sequence
     - READY, RDY, NEG and the arm lines at the expected times (1 on a misfire)
     - 0
     - 0
     - every run
     - extracted core (wake, system, current, sleep)
   * - ramp_pd_high, ramp_pd_low
     - Supply ramp with PD high (asleep at the end) and PD low (READY in TX mode at the end), from half of VDD
     - 0
     - 0
     - ss_cold, ff_hot
     - extracted core, controller as kit cells (ramp_high, ramp_low)
   * - **Bias blocks**
     -
     -
     -
     -
     -
   * - clock_frequency
     - Ring oscillator clock
     - 12 to 35 MHz
     - 13.61 and 27.10 MHz
     - ss_cold, ff_hot
     - schematic (osc)
   * - dead_time_least, dead_time_most
     - Both-low gap of PH1 and PH2
     - 0.2 to 1 ns
     - 0.302 and 0.675 ns
     - ff_hot, ss_cold
     - schematic (osc)
   * - phase_park
     - PH1 and PH2 complementary while PEN is low
     - 0
     - 0
     - every corner
     - schematic (osc)
   * - pump_no_load
     - NEG depth over VDD, phases running, no load
     - at least 0.93
     - 0.945
     - ff_hot
     - schematic (pump)
   * - pump_resistance
     - Pump output resistance at 12 MHz
     - at most 20 kohm
     - 12.94 kohm
     - ff_hot
     - schematic (pump)
   * - sleep_clamp
     - NEG 2 us after SLEEP rises
     - within 0.1 V
     - -0.11 mV
     - ss_hot
     - schematic (pump)
   * - ready_trip
     - NEG depth over VDD where RDY rises
     - 0.50 to 0.66
     - 0.545 and 0.567
     - ss_hot, ss_cold
     - schematic (det)
   * - ready_release
     - NEG depth over VDD where RDY falls
     - at most 0.45
     - 0.382
     - tt
     - schematic (det)
   * - regulation_level
     - NEG depth over VDD where REG rises
     - 0.72 to 0.84
     - 0.758 and 0.783
     - ss_hot, ss_cold
     - schematic (det)
   * - window_order, window_order_mismatch
     - REG deeper than the RDY trip, over VDD, with 30 samples
     - at least 0.06
     - 0.203
     - ss_cold sample 10
     - schematic (det)
   * - detector_load
     - Detector current from NEG at its deepest
     - at most 2 uA
     - 1.66 uA
     - ff_hot
     - schematic (det)
   * - driver_neg_load
     - One driver's DC current from NEG, off, holds included
     - at most 3.4 uA
     - 3.15 uA
     - ff_hot
     - schematic (drv)
   * - shifter_restore
     - Level shifter started in the wrong state, time to its state
     - at most 28.6 ns
     - 17.9 ns
     - ss_cold
     - schematic (shift)
   * - shifter_write
     - Missed level shifter writes over the NEG range
     - 0
     - 0
     - every corner
     - schematic (shift)
   * - **Model and extraction**
     -
     -
     -
     -
     -
   * - model_agreement
     - Model insertion loss against the transistors at the same corner (magnitude)
     - at most 0.25 dB
     - 0.0048 dB
     - ff_hot
     - model against extracted core (model)
   * - **Controller**
     -
     -
     -
     -
     -
   * - logic_bench
     - Self-checking bench failures (Icarus, RTL and mapped netlist)
     - 0
     - 0
     - one run
     - logic (logic)
   * - logic_reset
     - Outputs unknown after reset
     - 0
     - 0
     - one run
     - logic (logic)
   * - logic_slack_slow
     - Worst setup or hold slack at the slow corner, 5 % derate
     - at least 0 ns
     - 0.610 ns
     - ss, 1.60 V, 100 C
     - routed layout (flow)
   * - logic_slack_fast
     - Worst setup or hold slack at the fast corner, 5 % derate
     - at least 0 ns
     - 0.149 ns
     - ff, 1.95 V, -40 C
     - routed layout (flow)
   * - logic_route
     - Routing DRC violations
     - 0
     - 0
     - one run
     - routed layout (flow)

4.3 Rows not met
----------------

The rows in the following table are not met. Each is listed in
``signoff/pending`` with its figure, and each is shown out of reach as
written by analysis and three recorded attempts (doc/attempts/).

.. list-table::
   :header-rows: 1
   :widths: 16 26 10 12 8 12 16

   * - Row
     - Parameter
     - Limit
     - Worst
     - Corner
     - Simulated on (bench)
     - Cause
   * - float_fet_prediction
     - Float-FET I-V P1dB of one off FET against its single-tone transient P1dB (magnitude)
     - at most 1 dB
     - 4.35 dB (3.65 to 4.35)
     - ss_hot
     - extraction against an extracted core unit (ffiv)
     - past its knee the nfet_01v8 unit leaks by channel conduction that grows over volts, so the fundamental of its current on the line is far below the peak current that the method reads; its floating gate and body also follow only 82 and 87 % of the half swing (doc/notes/ffiv.rst)
   * - device_voltage
     - Largest device pair over VDD, bias blocks, whole macro, 1.98 V (ff_hot only)
     - at most 1
     - 1.034
     - ff_hot
     - extracted core (system)
     - a logic node pushed past its rail by an edge; any off device between full-swing nodes holds exactly VDD
   * - device_voltage_typical
     - The same at tt and 1.98 V
     - at most 1
     - 1.043
     - tt
     - extracted core (system)
     - the same
   * - crossing_voltage
     - The same over the devices that span the VDD and NEG domains
     - at most 1
     - 1.0125
     - ss_cold
     - extracted core (system)
     - the output stage's N2 and P2 hold exactly VDD in the on state, so any edge or tone on their nodes passes it
   * - driver_device_voltage
     - The same over the drv bench
     - at most 1
     - 1.077
     - ss_cold
     - schematic driver into the extracted switch (drv)
     - logic feed-through at a mode edge
   * - pump_device_voltage
     - The same over the pump bench
     - at most 1
     - 1.017
     - ss_cold
     - schematic (pump)
     - SLEEP's edge through the pump's inverter
   * - driver_settle
     - Arm A's gate and body lines within 50 mV, against six clocks at 35 MHz
     - at most 170 ns
     - 250.4 ns
     - ss_hot
     - schematic driver into the extracted switch (drv)
     - the stack's inner nodes return through their 100 kohm; the six settling clocks at each corner's own clock last 221 to 441 ns, longer than the settling

4.4 Other figures
-----------------

The figures in the following table have no row of their own. Each comes
from a run named beside it.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Figure
     - Value
     - Run
   * - Time from a change of TXEN to READY
     - 0.46 us at ff_hot to 0.94 us at ss_cold (0.58 us at tt)
     - system bench at each corner of the sign-off run, read from its
       waveform from TXEN to READY at half of VDD, extracted core
   * - Model of the TX path at 2.45 GHz, tt: series resistance, shunt
       conductance and shunt capacitance shares of the insertion loss
     - 0.581, 0.183 and 0.356 dB
     - model bench at tt (model figures model_il_tx_series_db,
       model_il_tx_conductance_db, model_il_tx_capacitance_db)
   * - Series FET Ron and Coff, tt
     - 1.262 ohm, 134.0 fF (0.757 ohm mm, 223 fF/mm)
     - model bench at tt, unit cells of the kit's nfet_01v8
   * - Shunt FET Ron and Coff, tt
     - 3.79 ohm, 43.6 fF
     - model bench at tt
   * - NEG ripple while regulating
     - 63 to 188 mV peak to peak over 12 to 35 MHz
     - model (doc/results/ripple.rst, ``make ripple``)
   * - Oscillator supply current asleep at ff_hot and 1.98 V
     - 5.36 uA, the leakage of its 40 um phase-driver nfets
     - osc bench at ff_hot (figure osc_sleep_ua), schematic; the
       specification gives the power-down current at typical only

The plan's budget of 20 mV for the NEG ripple is not met, and no row
holds it. The bang-bang loop steps NEG by 26 to 32 mV a transfer and
stops a burst only after the detector's delay and one clock of restart
wait, so each burst carries three to seven transfers. Through the off
arm's resistors the ripple gives the largest clock line at ANT, -87.5 dBm
at 42.7 MHz on the spur bench at tt (the model gives -82.4 dBm at the
same clock, because it takes the ideal pump's no-load level).

5 Typical curves
================

5.1 Loss, isolation and return loss
-----------------------------------

The switch model's insertion loss, return loss and isolation from 0.5 to
6 GHz at tt are shown below. The model takes its unit cells from the
model bench at tt and its wire capacitances from the extracted core, and
agrees with the transistors within 0.005 dB at 2.45 GHz at every corner
(doc/results/wideband.rst, ``make wideband``, which also gives the other
corners).

.. image:: gastack_wideband.png
   :alt: model insertion loss, return loss and isolation against frequency

5.2 Compression
---------------

The TX path's compression at 2.45 GHz on transistors is shown below, from
the p1db bench at each corner (extracted core, schematic drivers), run by
``make plots``. Each level is held for five time constants of the slowest
deep n-well before its gain is read, and the sweep goes on until the gain
has fallen by 1 dB. The float-FET model of the same path
(doc/results/compression.rst, ``make compression``) puts P1dB at 36.4 to
36.7 dBm, 4 to 7 dB above the transistors, because it leaves out the
p-well and deep n-well junctions, whose forward conduction sets the
switch's compression, and the unequal share of a real stack.

.. image:: gastack_compression.png
   :alt: compression of the TX path against input power at four corners

5.3 Wake-up and change of mode
------------------------------

The system bench at tt is shown below: PD is released at 10 ns with TXEN
high, a TX tone runs at 2.0 us, TXEN falls at 2.1 us, an RX tone runs at
3.4 us, TXEN rises at 3.5 us and PD rises at 4.85 us. The bias blocks and
the controller (in Icarus behind kit cells) are schematic, and the core is
extracted.

.. image:: gastack_sequence.png
   :alt: PD, TXEN, READY, NEG, RDY, REG and the arm gate lines against time

6 Layout
========

The switch core is drawn in Magic by one script (layout/gastack_core.tcl)
from the kit's device generators, and measures 202.0 by 128.4 um. The two
throws mirror about ANT, TX on the left and RX on the right, with each
series stack above its shunt stack and each FET in its own p-well inside
the stack's deep n-well. The drawn core passes DRC and LVS and is
simulated from its extraction (``signoff run signoff/core.toml``, SIGNOFF
PASS). The bias blocks and the controller are not drawn. The core is
shown below (layout/gastack_core_png.py).

.. image:: gastack_core_layout.png
   :alt: layout of the switch core

7 Application notes
===================

7.1 Supply ramp
---------------

PD must be driven, and held high while VDD ramps. With PD high the
controller's sleep register is set to asleep within six clocks of any
power-up state, the arms are grounded and READY is low. The supply-ramp
decks ramp VDD with PD high (ramp_pd_high: asleep at the end) and with PD
low (ramp_pd_low: READY high in TX mode at the end, judged from VDD at half
its final value), at ss_cold and ff_hot.

7.2 TXEN and READY
------------------

TX may be driven only while READY is high. READY falls at once when TXEN
changes, ahead of the synchroniser, so the transmitter can gate its power
amplifier with READY and never drive the TX port while its shunt stack is
on. After a change of TXEN, READY rises again once the new path has
settled, 0.46 to 0.94 us later over the corners. A change of TXEN during a
wake or during the break is taken up at the next settled state. The
receiver can use READY in the same way. READY also falls if NEG is lost
(RDY low), and the controller then returns to the wake state with both
arms off.

7.3 Power-down
--------------

PD may be raised in any mode. The path opens at once (both arms grounded),
and the macro is asleep six clocks later. Every gate and body line is
within 0.1 V of VSS 20 us after PD rises. PD may be released before that,
and the wake then takes no longer than from a settled sleep.

8 Start-up and loop behaviour
=============================

The macro holds no linear feedback amplifier and no self-biased reference.
The oscillator's bias is referenced to a resistor and is started by EN,
and the negative rail is held by a bang-bang loop, so no stability or
start-up row of the linear kind applies. The runs that show the two are the
following.

- The oscillator's start is shown by the osc bench at every corner, which
  raises EN from sleep and reads clock_frequency, the dead time and
  phase_park from the clocks that follow (a missing edge fails), and in
  the whole macro by the wake bench, whose wake_up figure starts at PD
  release with the oscillator stopped.
- The regulation loop is a comparator (REG) through a one-clock
  synchroniser gating the pump. Its ripple and limit cycle are shown by the
  system bench (regulation_depth, the deepest NEG from PD release, and
  droop), the current bench (the regulation cycle over which the active
  current is averaged), the spur bench (the clock line at ANT during a
  burst) and the model's ripple record (section 4.4).

