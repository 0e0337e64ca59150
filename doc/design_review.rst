=====================
gastack design review
=====================

1 Findings
==========

The plan was reviewed before any circuit was built, by reviewers who saw only
the requirements and the plan. Each finding below was shown by a worked case,
and the plan was changed as its fix says. The last column names the bench,
row or run that covers it. Rows marked pending are listed in
``signoff/pending`` until their part is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Gate stress at +12 dBm, 1.98 V, NEG at -VDD: the p-well to deep n-well
       capacitance makes the hot-end FET of the off TX shunt stack carry up to
       half of the 1.35 V swing, so its gate reaches 2.21 to 2.43 V against
       the 2.2 V limit. More FETs do not help.
     - fatal
     - NEG regulated at -0.78 VDD by the detector's REG threshold, which
       gates the pump; compensation capacitance across the first two FETs of
       each stack; shunt gate and body resistors of 100 kohm.
     - Row gate_stress (stress bench, NEG held at -0.84 VDD, 1.98 V, every
       corner); project row regulation_depth (system bench: the deepest NEG
       of the whole macro while it regulates is at most 0.84 VDD); project
       rows on the REG window (det bench).
   * - 2
     - Pump with 2 ns of non-overlap: with both phases low both clamps
       conduct, each flying capacitor loses about 0.24 V, and the no-load
       level falls to about -0.87 VDD. Both phases high would join NEG to
       ground.
     - serious
     - Dead time of the both-low kind, 0.2 to 1 ns at every corner; no-load
       level of at least 0.93 VDD with PEN held high.
     - Project rows dead_time and clock_frequency (osc bench) and
       pump_no_load (pump bench), every corner.
   * - 3
     - Wake-up at ss_cold with R_EQ of 36 kohm, 56 pF of load and 5 uA of
       detector current: the loaded floor is -0.84 VDD, so a trip at
       -0.80 VDD takes 5.5 us and one past -0.88 VDD never fires.
     - serious
     - Two-sided ready window (-0.50 to -0.66 VDD) at least 0.06 VDD
       shallower than REG in every sample; detector load on NEG at most
       2 uA; 2 x 3 pF flying capacitors and R_EQ at most 20 kohm at 12 MHz.
     - Rows wake_up (every corner) and wake_up_mismatch (10 samples at
       ss_cold); project rows on the detector windows and its NEG current.
   * - 4
     - Any driver edge at 1.98 V: a blocking stacked pair leaves its middle
       node one threshold past VSS, so the outer device sees 2.3 to 2.8 V, and
       the sleep clamp's gate driven to VDD with NEG at -1.98 V sees 3.96 V.
     - serious
     - Keepers hold each blocking pair's middle node at VSS; each cascode
       in a well tied to its own source; the clamp's gate never more than VDD
       from its source.
     - Project rows device_voltage and device_voltage_typical (system
       bench at 1.98 V), driver_device_voltage and pump_device_voltage.
       They are out of reach as written, because logic feed-through alone
       takes every bench past VDD; the devices that span the VDD and NEG
       domains peak at 1.004 to 1.013 VDD (doc/notes/gastack.rst, 1.11).
   * - 5
     - Supply ramp with PD low or undriven: the flops start at random, so
       READY can read 1 with NEG at 0 V and both arms can be on.
     - serious
     - Every state code reaches a safe state within four clocks; arm outputs
       cross-gated so both arms can never be on; PD must be held high while
       the supply ramps.
     - Ramp bench (PD high and PD low); logic bench from every state code
       as a random start, and the reset test in Icarus (rows logic_bench
       and logic_reset).
   * - 6
     - Mode change at 1.62 V with trip at -0.70 VDD and release at
       -0.60 VDD: the hysteresis is smaller than the 0.25 V droop, so READY
       can chatter.
     - minor
     - Release shallower than -0.45 VDD; droop measured from the shallowest
       regulation level.
     - Project rows rdy_release (det bench) and droop (system bench, every
       corner).
   * - 7
     - Insertion loss at ss_hot: the off series stack loads ANT with about
       100 fF and the on stack's wells add about 260 fF, about 0.39 dB
       against 0.30 dB budgeted.
     - minor
     - Budget re-split: on-resistance at most 10 ohm, 0.20 dB for pads and
       off branches, 0.25 dB for the on stack's wells.
     - Row insertion_loss (rf bench, every corner); the model bench's
       series, conductance and capacitance terms of the loss (row
       model_agreement).
   * - 8
     - CI time: whole-macro transients over 6 us with a 10 ps maximum step
       reach about 600,000 points a run.
     - serious
     - RF tones gated to windows of at most 30 ns; no global maximum step.
     - CI wall time and the slowest bench's run time, recorded in the README.
   * - 9
     - A row with samples and no corners runs at typical alone, so wake-up
       over mismatch at ss_cold was never run.
     - serious
     - wake_up and ready_loss each split into a row at every corner and a row
       with 10 samples.
     - Rows wake_up_mismatch (ss_cold) and ready_loss_mismatch (tt).
   * - 10
     - P1dB was claimed above +25 dBm; forward bias of the on stack's deep
       n-well and hot-end body junction sets it near +21 dBm.
     - minor
     - Estimate corrected; the +14 dBm row holds with margin.
     - Row input_p1db (p1db bench, every corner).

2 Second review
===============

A second reading of the plan raised the cases below. Each is kept with the
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Case
     - Fix
     - Test or run
   * - 11
     - READY rises for the old mode after TXEN has changed, because the
       change is taken up only at the next settled state and READY stays high
       through the synchroniser's clocks. The radio then drives +12 dBm into
       an open TX path, and an off gate can reach 2.4 V at 1.98 V.
     - READY is forced low combinationally whenever the TXEN pin differs
       from the settled mode. TX may be driven only while READY is high.
     - System bench (a TXEN change after READY); TXEN edges during wake,
       settle, active and the break in the logic bench (row logic_bench).
   * - 12
     - The pump phases had no defined idle state. Parked both low, the
       flying nodes discharge between bursts, and the next phase lifts one
       above VSS, so a transfer device sees 2.1 V to NEG.
     - PEN low holds PH1 and PH2 complementary, one high and one low. The
       clock is gated through a latch ahead of the non-overlap loop, so no
       phase is cut short.
     - Osc bench figure park_fault; the whole-macro benches run the pump in
       bursts.

3 Second-stage review
=====================

The second-stage plan (after the first transistor-level cut) was read by a
reviewer who had no part in it, looking for faults between the parts at
limits, mode changes and against the budgets. The cases and what covers
them are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - A sleep hold of the gate and body lines by one device gated from the
       VDD domain conducts from a line at NEG when awake (7 to 186 uA for a
       minimum nfet), which stalls NEG near -0.6 VDD at ss_cold.
     - fatal
     - Each gate and body line is held to VSS by a 1.8 Mohm res_high_po in
       its driver, 1.1 uA from NEG at -0.84 VDD and 1.98 V with the resistor
       at its low corner. No switched hold.
     - Project rows sleep_lines (sleep bench, every corner, 20 us after
       each sleep entry, finding 18) and driver_neg_load (drv bench, at
       most 3.4 uA); wake_up at every corner carries the holds' load.
   * - 14
     - A DC-defined level shifter within VDD: a write path through one
       VSS-gated p-cascode carries its threshold plus the NEG depth
       (2.44 V at tt and 1.98 V), and a lone speed-up capacitor needs a
       coupling ratio of 0.84.
     - serious
     - The shifter is written from VSS, never from VDD. An nfet switch
       grounds a node T, and an lvt pfet whose gate VB follows NEG, clamped
       by a diode at depth, writes the latch node. VB is the biased middle
       node that shares the span. The state follows IN at DC.
     - Project rows shifter_restore (a start in the wrong state restored
       within one 35 MHz clock), shifter_write, and the cross-domain device
       rows (drv, pump, shift and system benches).
   * - 15
     - The 3.5 CPU-hour budget: the whole-macro decks at about 300 s of
       CPU a simulated microsecond, with the wake mismatch runs, the ramps
       at every corner and a merged deck at five points, come to about
       300 CPU minutes.
     - serious
     - One merged whole-macro deck (system) gives loss, droop, regulation
       depth, device voltages, the sleep lines and the sequence; the ramps
       run at ss_cold and ff_hot; PD is released at 10 ns; the controller
       runs as an Icarus co-simulation of its mapped netlist behind kit
       cells in the wake, system and spur decks; KLU. Each change was
       compared with a tight reference run (README, simulation cost).
     - CI wall time and processor time, and the README's table of
       recorded runs.
   * - 16
     - The diode wrapper above the drawn core: Magic holds the p-well to
       deep n-well junction as a fixed 0.12 fF/um2, 51 fF on a series
       p-well against 108 to 133 fF of the kit's junction.
     - serious
     - The core is signed off on the project's own extraction, Magic's
       with its fixed well terms taken out, and the wrapper gastack_switch
       adds the kit's whole junctions (doc/notes/gastack_core.rst). Magic's
       deep n-well term alone is 38 to 70% above the kit's junction, so a
       wrapper over Magic's netlist could not match it.
     - Project row well_junctions (signoff/core.toml, at most 5%);
       insertion_loss and gate_stress on the extracted core.
   * - 17
     - The RF wiring estimate as a fixed resistance: the kit's metal and
       via resistances rise at the high corner and at 85 C.
     - minor
     - The layout script writes the estimate as the kit's res_generic
       resistors and via models, so it follows the corner.
     - Row insertion_loss on the extracted core at every corner; the
       README gives the estimate at each corner.

4 Review of the drawn core
==========================

The macro with the drawn and extracted core was read by two reviewers who
had no part in it, one on the circuits and one on the benches, each with
at most two short runs. Each finding was shown on a run. The cases and
what covers them are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 18
     - sleep_lines was read at the sleeping operating point, where the
       holds force every line to VSS. After a real sleep entry from TX
       mode, 300 ns after PD, GB was at -0.635 V, BB at -0.507 V and GA
       at +0.182 V, since NEG collapsed while the drivers were still
       taking their lines to VSS.
     - serious
     - Ordered sleep entry: PD takes both arms to ground at once and EN
       and SLEEP follow six clocks later. The off arm's gate line stops
       one N2 threshold below VSS and returns on its hold, so the lines
       are judged 20 us after PD rises from each mode; a wake 1 us into
       a sleep reaches READY in the other mode (design note 1.16).
     - Project rows sleep_lines, sleep_sequence and rewake_up (sleep
       bench, every corner).
   * - 19
     - The supply-ramp figures were judged from 250 ns after the ramp,
       after the controller has cleared any random READY, and a macro
       that never woke read 0.
     - serious
     - Judged from VDD at half its final value, against the supply of the
       moment; ramp_low ends with READY high, arm A on and arm B at NEG,
       ramp_high asleep. READY also needs RDY itself (design note 1.17).
     - Project rows ramp_pd_high and ramp_pd_low (ss_cold, ff_hot).
   * - 20
     - input_p1db was read 6.9 ns into each level, against 30 to 150 ns
       of bias settling, and printed the top of the sweep as its figure.
     - serious
     - Each level is held five time constants of the slowest deep n-well,
       worked out at each corner, and the sweep runs until the gain has
       fallen by 1 dB; a level that stops fails. The stall at junction
       turn-on was ngspice's step in a diode's sidewall charge, so the
       p-well junctions carry the kit's card with its capacitance on the
       area term and conduct as the kit's do (doc/notes/gastack_core.rst,
       section 10).
     - Row input_p1db at every corner, read at settled bias.
   * - 21
     - The on shunt's cold end reached VSS through one 0.8 um met3
       channel, 2.7 to 8.9 ohm that neither the extraction nor the wiring
       estimate held.
     - serious
     - A 16.8 um met4 and met5 strap at each shunt stack's cold end with
       its own pin; the wiring estimate holds each shunt path per corner
       (doc/notes/gastack_core.rst).
     - Rows isolation (35.16 dB at ss_hot) and insertion_loss;
       signoff/core.toml.
   * - 22
     - regulation_depth was read from 1.0 us, after the wake burst's
       overshoot at ff_hot.
     - minor
     - Read from PD release.
     - Project row regulation_depth at every corner.
   * - 23
     - The device-voltage rows carried no attempt records, the drv bench
       drove the driver with ideal 0.2 ns edges, and no row judged the
       devices that span the VDD and NEG domains (1.010 to 1.013 VDD on
       N2).
     - serious
     - The drv and pump benches are driven through the controller's kit
       buf_1 cells. A row on the spanning devices; it is out of reach as
       written, because N2 and P2 hold exactly VDD in the on state
       (design note 1.18). Each of the five device-voltage rows carries
       three attempt records.
     - Project rows crossing_voltage, device_voltage,
       device_voltage_typical, driver_device_voltage and
       pump_device_voltage, pending with their best figures.
   * - 24
     - The drv bench loaded a series gate with 0.7 pF against 0.8 to
       0.94 pF from the kit's oxide.
     - minor
     - The drv bench drives arm A of the extracted switch. driver_settle
       then reads 154.7 to 250.5 ns against 170 ns, set by the core's
       inner nodes, and is out of reach for this core; the six settling
       clocks at each corner's clock still last longer
       (doc/notes/gastack_drv.rst, section 5).
     - Project row driver_settle, pending with three attempts.
   * - 25
     - The wake deck did not check READY, RDY and NEG at its end, and the
       oscillator's dead_min kept a passing default when no edge was
       found.
     - minor
     - Added to the wake deck's sequence figure; a missing edge makes
       dead_min fail.
     - Project rows wake_sequence and dead_time_least.
   * - 26
     - The documents did not say that the RF figures need VSS joined
       directly to the ports' ground; inductance there sits in series with
       the on shunt.
     - minor
     - Stated in the datasheet.
     - Datasheet sections 2 and 4.1.
