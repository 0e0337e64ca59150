* ------------------------------------------------------------------
* gastack_osc.spice   ring oscillator and two-phase clock
* ------------------------------------------------------------------
.subckt gastack_osc VDD VSS EN PEN CLK PH1 PH2

* enable
XMN1 enable_bar EN         VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ logic only
XMP1 enable_bar EN         VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ logic only
XMN2 enable     enable_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ logic only
XMP2 enable     enable_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ logic only

* ==================================================================
* Bias
* ==================================================================
* While EN is low the reference and mirror paths are open and both bias
* lines sit at the rail that turns the starving devices fully on, so the
* stopped ring holds static levels with no current.

* reference, near 5 uA at tt
XMP3 bias_top     enable_bar VDD          VDD sky130_fd_pr__pfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58 $ a few kohm against 233 kohm
XR1 bias_top bias_r1 VSS sky130_fd_pr__res_high_po_0p35 l=77 $ 78 kohm unit, sets the clock frequency
XR2 bias_r1  bias_r2 VSS sky130_fd_pr__res_high_po_0p35 l=77 $ 78 kohm unit, sets the clock frequency
XR3 bias_r2  nbias   VSS sky130_fd_pr__res_high_po_0p35 l=77 $ 78 kohm unit, sets the clock frequency
XMN3 nbias        nbias      nbias_source VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=1    as=0.58  ad=0.58  ps=4.58 pd=4.58 $ lvt near threshold, so Vgs takes little of VDD
XMN4 nbias_source enable     VSS          VSS sky130_fd_pr__nfet_01v8     w=2    l=0.15 as=0.58  ad=0.58  ps=4.58 pd=4.58 $ a few mV at 5 uA
XMP4 nbias        enable     VDD          VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, static pull-up while stopped

* pfet mirror
XMN5 pbias          nbias      pmirror_source VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=1    as=0.58  ad=0.58  ps=4.58  pd=4.58  $ copies the diode, 1:1
XMN6 pmirror_source enable     VSS            VSS sky130_fd_pr__nfet_01v8     w=2    l=0.15 as=0.58  ad=0.58  ps=4.58  pd=4.58  $ matches the diode's own switch
XMP5 pbias          pbias      pbias_source   VDD sky130_fd_pr__pfet_01v8     w=6    l=1    as=1.74  ad=1.74  ps=12.58 pd=12.58 $ three times the nfet width for equal edges
XMP6 pbias_source   enable_bar VDD            VDD sky130_fd_pr__pfet_01v8     w=4    l=0.15 as=1.16  ad=1.16  ps=8.58  pd=8.58  $ a few mV at 5 uA
XMN7 pbias          enable_bar VSS            VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42  $ minimum, static pull-down while stopped

* ==================================================================
* Ring
* ==================================================================
* Each stage slews its 27 fF capacitor with the mirrored current, near
* 4.7 ns a stage at tt. Five stages give 21 MHz.

* stage 0, NAND with EN
XMP10 ring0_high pbias VDD        VDD sky130_fd_pr__pfet_01v8     w=6    l=1    as=1.74  ad=1.74  ps=12.58 pd=12.58 $ copies the pfet diode, 1:1
XMP11 ring0      EN    ring0_high VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26  $ switch, the starving device limits
XMP12 ring0      ring4 ring0_high VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26  $ switch, the starving device limits
XMN10 ring0      ring4 ring0_mid  VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26  $ double width for the series pair
XMN11 ring0_mid  EN    ring0_low  VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26  $ double width for the series pair
XMN12 ring0_low  nbias VSS        VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=1    as=0.58  ad=0.58  ps=4.58  pd=4.58  $ copies the nfet diode, 1:1
XC0 ring0 VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ 27 fF, swamps the gate loads

* stage 1
XMP13 ring1_high pbias VDD        VDD sky130_fd_pr__pfet_01v8     w=6    l=1    as=1.74  ad=1.74  ps=12.58 pd=12.58 $ copies the pfet diode, 1:1
XMP14 ring1      ring0 ring1_high VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26  $ switch, the starving device limits
XMN14 ring1      ring0 ring1_low  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42  $ switch, the starving device limits
XMN13 ring1_low  nbias VSS        VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=1    as=0.58  ad=0.58  ps=4.58  pd=4.58  $ copies the nfet diode, 1:1
XC1 ring1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ 27 fF, swamps the gate loads

* stage 2
XMP15 ring2_high pbias VDD        VDD sky130_fd_pr__pfet_01v8     w=6    l=1    as=1.74  ad=1.74  ps=12.58 pd=12.58 $ copies the pfet diode, 1:1
XMP16 ring2      ring1 ring2_high VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26  $ switch, the starving device limits
XMN16 ring2      ring1 ring2_low  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42  $ switch, the starving device limits
XMN15 ring2_low  nbias VSS        VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=1    as=0.58  ad=0.58  ps=4.58  pd=4.58  $ copies the nfet diode, 1:1
XC2 ring2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ 27 fF, swamps the gate loads

* stage 3
XMP17 ring3_high pbias VDD        VDD sky130_fd_pr__pfet_01v8     w=6    l=1    as=1.74  ad=1.74  ps=12.58 pd=12.58 $ copies the pfet diode, 1:1
XMP18 ring3      ring2 ring3_high VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26  $ switch, the starving device limits
XMN18 ring3      ring2 ring3_low  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42  $ switch, the starving device limits
XMN17 ring3_low  nbias VSS        VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=1    as=0.58  ad=0.58  ps=4.58  pd=4.58  $ copies the nfet diode, 1:1
XC3 ring3 VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ 27 fF, swamps the gate loads

* stage 4
XMP19 ring4_high pbias VDD        VDD sky130_fd_pr__pfet_01v8     w=6    l=1    as=1.74  ad=1.74  ps=12.58 pd=12.58 $ copies the pfet diode, 1:1
XMP20 ring4      ring3 ring4_high VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26  pd=2.26  $ switch, the starving device limits
XMN20 ring4      ring3 ring4_low  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42  $ switch, the starving device limits
XMN19 ring4_low  nbias VSS        VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=1    as=0.58  ad=0.58  ps=4.58  pd=4.58  $ copies the nfet diode, 1:1
XC4 ring4 VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ 27 fF, swamps the gate loads

* squaring
* The clock is taken from stage 3, which rests low while stopped, so CLK
* is low whenever EN is low.
XMP21 clock_bar ring3     VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, light load on the ring
XMN21 clock_bar ring3     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, light load on the ring
XMP22 clock     clock_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ drives the latch and both clock buffers
XMN22 clock     clock_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ drives the latch and both clock buffers

* ==================================================================
* Controller clock
* ==================================================================
XMP23 clock_out_bar clock         VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58  pd=4.58          $ fanout of three to the output stage
XMN23 clock_out_bar clock         VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58  pd=2.58          $ fanout of three to the output stage
XMP24 CLK           clock_out_bar VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2    as=1.74 ad=0.87  ps=13.16 pd=6.58 $ 20 flop clock pins and wire, near 100 fF
XMN24 CLK           clock_out_bar VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2    as=0.87 ad=0.435 ps=7.16  pd=3.58 $ 20 flop clock pins and wire, near 100 fF

* ==================================================================
* Pump enable
* ==================================================================
* PEN is held by a latch that is opaque while clock is high. A change
* launched by a CLK rising edge is therefore taken at the next rising
* edge, and no phase is cut short. The latch clock leads CLK by the
* output buffer, which is the hold margin against the controller flop
* whose output sets PEN.
XMN30 pen_bar         PEN   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ logic only
XMP30 pen_bar         PEN   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ logic only
XMN31 latch_clock_bar clock VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ logic only
XMP31 latch_clock_bar clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ logic only

* latch, transparent while clock is low
XMN32 latch_in    latch_clock_bar pen_bar    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ input gate, minimum
XMP32 latch_in    clock           pen_bar    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ input gate, minimum
XMN33 pen_latched latch_in        VSS        VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ logic only
XMP33 pen_latched latch_in        VDD        VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ logic only
XMN34 latch_back  pen_latched     VSS        VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ feedback, minimum
XMP34 latch_back  pen_latched     VDD        VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ feedback, minimum
XMN35 latch_in    clock           latch_back VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ feedback gate, minimum
XMP35 latch_in    latch_clock_bar latch_back VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ feedback gate, minimum

* gated clock, low while PEN is low
XMP36 phase_clock_bar pen_latched     VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ drives a NOR and an inverter
XMP37 phase_clock_bar clock           VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ drives a NOR and an inverter
XMN36 phase_clock_bar clock           gate_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ double width for the series pair
XMN37 gate_mid        pen_latched     VSS      VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ double width for the series pair
XMN38 phase_clock     phase_clock_bar VSS      VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58 $ drives one NOR
XMP38 phase_clock     phase_clock_bar VDD      VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 as=0.58  ad=0.58  ps=4.58 pd=4.58 $ drives one NOR

* ==================================================================
* Non-overlap and phase drivers
* ==================================================================
* Each NOR waits for the other phase to fall past its threshold at the
* 3 pF plate itself, so the gap is of the both-low kind whatever the
* load, and its length is the NOR and two buffers, 0.3 to 0.7 ns.

* PH1
XMP40 nor1_mid   phase_clock_bar VDD      VDD sky130_fd_pr__pfet_01v8 w=8   l=0.15 nf=2    as=2.32  ad=1.16 ps=17.16  pd=8.58   $ series pair, fanout of three
XMP41 nor1       PH2             nor1_mid VDD sky130_fd_pr__pfet_01v8 w=8   l=0.15 nf=2    as=2.32  ad=1.16 ps=17.16  pd=8.58   $ series pair, fanout of three
XMN40 nor1       phase_clock_bar VSS      VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 as=0.58 ad=0.58  ps=4.58 pd=4.58             $ fanout of three
XMN41 nor1       PH2             VSS      VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 as=0.58 ad=0.58  ps=4.58 pd=4.58             $ fanout of three
XMP42 drive1_bar nor1            VDD      VDD sky130_fd_pr__pfet_01v8 w=24  l=0.15 nf=4    as=5.22  ad=3.48 ps=37.74  pd=25.16  $ fanout of five into the driver
XMN42 drive1_bar nor1            VSS      VSS sky130_fd_pr__nfet_01v8 w=8   l=0.15 nf=2    as=2.32  ad=1.16 ps=17.16  pd=8.58   $ fanout of five into the driver
XMP43 PH1        drive1_bar      VDD      VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24   as=18.85 ad=17.4 ps=137.54 pd=126.96 $ 3.3 pF plate, 10-90% in 0.35 ns at tt
XMN43 PH1        drive1_bar      VSS      VSS sky130_fd_pr__nfet_01v8 w=40  l=0.15 nf=8    as=7.25  ad=5.8  ps=52.9   pd=42.32  $ 3.3 pF plate, 10-90% in 0.31 ns at tt

* PH2
XMP44 nor2_mid   phase_clock VDD      VDD sky130_fd_pr__pfet_01v8 w=8   l=0.15 nf=2    as=2.32  ad=1.16 ps=17.16  pd=8.58   $ series pair, fanout of three
XMP45 nor2       PH1         nor2_mid VDD sky130_fd_pr__pfet_01v8 w=8   l=0.15 nf=2    as=2.32  ad=1.16 ps=17.16  pd=8.58   $ series pair, fanout of three
XMN44 nor2       phase_clock VSS      VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 as=0.58 ad=0.58  ps=4.58 pd=4.58             $ fanout of three
XMN45 nor2       PH1         VSS      VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 as=0.58 ad=0.58  ps=4.58 pd=4.58             $ fanout of three
XMP46 drive2_bar nor2        VDD      VDD sky130_fd_pr__pfet_01v8 w=24  l=0.15 nf=4    as=5.22  ad=3.48 ps=37.74  pd=25.16  $ fanout of five into the driver
XMN46 drive2_bar nor2        VSS      VSS sky130_fd_pr__nfet_01v8 w=8   l=0.15 nf=2    as=2.32  ad=1.16 ps=17.16  pd=8.58   $ fanout of five into the driver
XMP47 PH2        drive2_bar  VDD      VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24   as=18.85 ad=17.4 ps=137.54 pd=126.96 $ 3.3 pF plate, 10-90% in 0.35 ns at tt
XMN47 PH2        drive2_bar  VSS      VSS sky130_fd_pr__nfet_01v8 w=40  l=0.15 nf=8    as=7.25  ad=5.8  ps=52.9   pd=42.32  $ 3.3 pF plate, 10-90% in 0.31 ns at tt

.ends gastack_osc
