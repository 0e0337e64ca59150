* ------------------------------------------------------------------
* gastack_det.spice   ready and regulation detector on NEG
* ------------------------------------------------------------------
.subckt gastack_det VDD VSS NEG EN RDY REG

* enable
XMN1 enable_bar EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ logic only
XMP1 enable_bar EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ logic only

* output blanking
* The outputs are held low for 0.2 to 0.5 us after EN rises, because the
* taps start at NEG and read as a deep rail until the divider has charged.
* The charge path stays below 8 um of channel, because longer pfets of
* this width fall in a model bin whose ss card has a negative pclm.
XMP6 settle enable_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=7.5  as=0.122 ad=0.122 ps=1.42  pd=1.42  $ 7.5 um channel, slow charge sets the blanking time
XMN6 settle enable_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42  pd=1.42  $ fast reset when EN falls
XMP7 VDD    settle     VDD VDD sky130_fd_pr__pfet_01v8 w=12   l=7.5  as=3.48  ad=3.48  ps=24.58 pd=24.58 $ gate capacitor near 0.8 pF while settle is low
XMP8 blank  settle     VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    as=0.122 ad=0.122 ps=1.42  pd=1.42  $ 1 um channel limits crossover on the slow edge
XMN8 blank  settle     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    as=0.122 ad=0.122 ps=1.42  pd=1.42  $ 1 um channel limits crossover on the slow edge

* ==================================================================
* Divider
* ==================================================================
* The string is 2.4 Mohm, so it draws under 2 uA from NEG at -0.84 VDD
* and 1.98 V, with the resistor at its low corner.

* head switch
XMP2 head enable_bar VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58 $ a few kohm against 2.4 Mohm
XMN2 head enable_bar VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ keeper, holds head at VSS while the pair blocks
XMP3 top  VSS        head head sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58 $ a few kohm, blocks NEG from head in sleep

* hysteresis segments
* Each segment is shorted while its output is low. The switch wells sit
* on head, so their junctions see at most VDD while the divider follows
* NEG in sleep.
XRG  top       reg_hyst  VSS sky130_fd_pr__res_high_po_0p35 l=7.28  $ 8 kohm, REG hysteresis near 0.014 VDD
XRH1 reg_hyst  rdy_hyst1 VSS sky130_fd_pr__res_high_po_0p35 l=92.71 $ 93 kohm, RDY release near -0.39 VDD
XRH2 rdy_hyst1 rdy_hyst  VSS sky130_fd_pr__res_high_po_0p35 l=92.71 $ 93 kohm, RDY release near -0.39 VDD

XMP4 top      REG reg_hyst head sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ well under the 8 kohm segment
XMP5 reg_hyst RDY rdy_hyst head sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ well under the 186 kohm segment

* upper leg
XRT1 rdy_hyst upper1  VSS sky130_fd_pr__res_high_po_0p35 l=102.45 $ 103 kohm unit of the string
XRT2 upper1   upper2  VSS sky130_fd_pr__res_high_po_0p35 l=102.45 $ 103 kohm unit of the string
XRT3 upper2   upper3  VSS sky130_fd_pr__res_high_po_0p35 l=102.45 $ 103 kohm unit of the string
XRT4 upper3   upper4  VSS sky130_fd_pr__res_high_po_0p35 l=102.45 $ 103 kohm unit of the string
XRT5 upper4   upper5  VSS sky130_fd_pr__res_high_po_0p35 l=102.45 $ 103 kohm unit of the string
XRT6 upper5   tap_reg VSS sky130_fd_pr__res_high_po_0p35 l=102.45 $ 103 kohm unit of the string

* between the taps
XRM1 tap_reg middle  VSS sky130_fd_pr__res_high_po_0p35 l=111.92 $ 112 kohm, spaces the two trips
XRM2 middle  tap_rdy VSS sky130_fd_pr__res_high_po_0p35 l=111.92 $ 112 kohm, spaces the two trips

* lower leg
XRB1  tap_rdy lower1  VSS sky130_fd_pr__res_high_po_0p35 l=97.50 $ 98 kohm unit of the string
XRB2  lower1  lower2  VSS sky130_fd_pr__res_high_po_0p35 l=97.50 $ 98 kohm unit of the string
XRB3  lower2  lower3  VSS sky130_fd_pr__res_high_po_0p35 l=97.50 $ 98 kohm unit of the string
XRB4  lower3  lower4  VSS sky130_fd_pr__res_high_po_0p35 l=97.50 $ 98 kohm unit of the string
XRB5  lower4  lower5  VSS sky130_fd_pr__res_high_po_0p35 l=97.50 $ 98 kohm unit of the string
XRB6  lower5  lower6  VSS sky130_fd_pr__res_high_po_0p35 l=97.50 $ 98 kohm unit of the string
XRB7  lower6  lower7  VSS sky130_fd_pr__res_high_po_0p35 l=97.50 $ 98 kohm unit of the string
XRB8  lower7  lower8  VSS sky130_fd_pr__res_high_po_0p35 l=97.50 $ 98 kohm unit of the string
XRB9  lower8  lower9  VSS sky130_fd_pr__res_high_po_0p35 l=97.50 $ 98 kohm unit of the string
XRB10 lower9  lower10 VSS sky130_fd_pr__res_high_po_0p35 l=97.50 $ 98 kohm unit of the string
XRB11 lower10 lower11 VSS sky130_fd_pr__res_high_po_0p35 l=97.50 $ 98 kohm unit of the string
XRB12 lower11 lower12 VSS sky130_fd_pr__res_high_po_0p35 l=97.50 $ 98 kohm unit of the string
XRB13 lower12 lower13 VSS sky130_fd_pr__res_high_po_0p35 l=97.50 $ 98 kohm unit of the string
XRB14 lower13 NEG     VSS sky130_fd_pr__res_high_po_0p35 l=97.50 $ 98 kohm unit of the string

* speed-up capacitors
XC1 tap_reg NEG sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ 33 fF, the tap's own load times (1-a)/a
XC2 tap_rdy NEG sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ 33 fF, the tap's own load times (1-a)/a

* ==================================================================
* Ready threshold
* ==================================================================
* The first-stage pfets sit in wells tied to their own switched supply,
* which falls to VSS in sleep, so no gate oxide sees more than VDD while
* the taps follow NEG.
XMP10 rdy_supply enable_bar VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the pair below sets the current
XMP11 rdy_first  tap_rdy    rdy_supply rdy_supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6    as=0.122 ad=0.122 ps=1.42 pd=1.42 $ lvt pair, trip tracks VDD and holds over temperature
XMN11 rdy_first  tap_rdy    VSS        VSS        sky130_fd_pr__nfet_01v8_lvt w=0.5  l=6    as=0.145 ad=0.145 ps=1.58 pd=1.58 $ 3 um2, near 0.7 uA at the trip
XMN10 rdy_first  blank      VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ holds the stage low while blanked

XMP12 rdy_second rdy_first VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 1 um channel limits crossover near the trip
XMN12 rdy_second rdy_first VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 1 um channel limits crossover near the trip

XMP13 RDY rdy_second VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ a flop D pin and a switch gate
XMN13 RDY rdy_second VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ a flop D pin and a switch gate

* ==================================================================
* Regulation threshold
* ==================================================================
XMP20 reg_supply enable_bar VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, the pair below sets the current
XMP21 reg_first  tap_reg    reg_supply reg_supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6    as=0.122 ad=0.122 ps=1.42 pd=1.42 $ lvt pair, trip tracks VDD and holds over temperature
XMN21 reg_first  tap_reg    VSS        VSS        sky130_fd_pr__nfet_01v8_lvt w=0.5  l=6    as=0.145 ad=0.145 ps=1.58 pd=1.58 $ 3 um2, near 0.7 uA at the trip
XMN20 reg_first  blank      VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ holds the stage low while blanked

XMP22 reg_second reg_first VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 1 um channel limits crossover near the trip
XMN22 reg_second reg_first VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 1 um channel limits crossover near the trip

XMP23 REG reg_second VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ a flop D pin and a switch gate
XMN23 REG reg_second VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ a flop D pin and a switch gate

.ends gastack_det
