* ------------------------------------------------------------------
* gastack_drv.spice   three-state gate and body driver
* ------------------------------------------------------------------
.subckt gastack_drv VDD VSS NEG ON OFF G B

* ==================================================================
* Mode decode (VDD domain)
* ==================================================================

* inputs
XMPA OFFB OFF  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMNA OFFB OFF  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* pull-up request, ON and not OFF
XMPB1 PUB  ON   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMPB2 PUB  OFFB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMNB1 PUB  ON   NB1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMNB2 NB1  OFFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMPC  PU   PUB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMNC  PU   PUB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* pull-up delay, so the NEG path lets go of G first
XMPD1 PD1  PU   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  as=0.122 ad=0.122 ps=1.42 pd=1.42
XMND1 PD1  PU   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  as=0.122 ad=0.122 ps=1.42 pd=1.42
XCD1  PD1  VSS  sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XMPD2 PD2  PD1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  as=0.122 ad=0.122 ps=1.42 pd=1.42
XMND2 PD2  PD1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  as=0.122 ad=0.122 ps=1.42 pd=1.42
XCD2  PD2  VSS  sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ with CD1, about 4 ns at tt

* pull-up gate, released at once and applied after the delay
XMPE1 PG   PU   VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMPE2 PG   PD2  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMNE1 PG   PU   NE1 VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMNE2 NE1  PD2  VSS VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58

* NEG request, delayed on the way in, so the pull-up lets go of G first
XMPF1 OD1  OFF  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  as=0.122 ad=0.122 ps=1.42 pd=1.42
XMNF1 OD1  OFF  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  as=0.122 ad=0.122 ps=1.42 pd=1.42
XCF1  OD1  VSS  sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMPF2 OD2  OD1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  as=0.122 ad=0.122 ps=1.42 pd=1.42
XMNF2 OD2  OD1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  as=0.122 ad=0.122 ps=1.42 pd=1.42
XCF2  OD2  VSS  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMPG1 NRB  OFF  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMPG2 NRB  OD2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMNG1 NRB  OFF  NG1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMNG2 NG1  OD2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMPH  NR   NRB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMNH  NR   NRB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* was-on latch, set by the on state and cleared by OFF
XMPL1 WQ   OFF  LP1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMPL2 LP1  WQB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMNL1 WQ   OFF  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMNL2 WQ   WQB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMPL3 WQB  PU   LP3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMPL4 LP3  WQ   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMNL3 WQB  PU   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMNL4 WQB  WQ   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

* ground gate of the NEG cascode, high only in ground entered from on
XMPK1 GK1  ON   VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1  pd=3.1
XMPK2 GK2  OFF  GK1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1  pd=3.1
XMPK3 GN   WQB  GK2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1  pd=3.1
XMNK1 GN   ON   VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 as=0.58  ad=0.58  ps=4.58 pd=4.58 $ near 1 kohm, holds GN at VSS against N2's gate coupling
XMNK2 GN   OFF  VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 as=0.58  ad=0.58  ps=4.58 pd=4.58 $ near 1 kohm, holds GN at VSS against N2's gate coupling
XMNK3 GN   WQB  VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 as=0.58  ad=0.58  ps=4.58 pd=4.58 $ near 1 kohm, holds GN at VSS against N2's gate coupling
XCGN  GN   VSS  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF against N2's 40 fF of gate, so G falling to NEG moves GN a fifth as far

* stack nodes, loaded so gate kick-back stays small
XCS1 NB1  VSS  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCS2 NE1  VSS  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCS3 NG1  VSS  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCS4 LP1  VDD  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCS5 LP3  VDD  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCS6 GK1  VDD  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCS7 GK2  VDD  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* was-on latch loads: WQ's to VSS and WQB's to VDD, so the latch powers up
* cleared as the supply ramps; in sleep it keeps the last mode, which tells
* GN whether G is to be taken down from VDD
XCS8 WQ   VSS  sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 18 fF, several times the node, holds WQ at VSS as VDD rises
XCS9 WQB  VDD  sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 18 fF, lifts WQB with VDD

* ==================================================================
* NEG domain control
* ==================================================================
* ND follows the shifter's OUT, which falls within a few ns of NR and
* rises more slowly, so the NEG path lets go of G sooner than it takes it.
XLS  VDD VSS NEG NR ND0 NDB gastack_shift

XMPN ND   NDB  VSS VSS sky130_fd_pr__pfet_01v8 w=4    l=0.15 as=1.16  ad=1.16  ps=8.58 pd=8.58 $ gates of N1, K2 and the body stage
XMNN ND   NDB  NEG NEG sky130_fd_pr__nfet_01v8 w=2    l=0.15 as=0.58  ad=0.58  ps=4.58 pd=4.58

* ==================================================================
* Gate output
* ==================================================================

* VDD path: switch, keeper, cascode
XMP1 M    PG   VDD VDD sky130_fd_pr__pfet_01v8 w=8    l=0.15 as=2.32  ad=2.32  ps=16.58 pd=16.58 $ narrow against P2, so M rides one threshold above VSS while G is low
XMK1 M    PG   VSS VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 as=1.16  ad=1.16  ps=8.58  pd=8.58  $ holds M at VSS while the path blocks
XMP2 G    VSS  M   M   sky130_fd_pr__pfet_01v8 w=32   l=0.15 as=9.28  ad=9.28  ps=64.58 pd=64.58 $ own n-well on M

* NEG path: switch, keeper, cascode
XMN1 N    ND   NEG NEG sky130_fd_pr__nfet_01v8 w=8    l=0.15 as=2.32  ad=2.32  ps=16.58 pd=16.58 $ narrow against N2, so N rides one threshold below VSS while G is high
XMK2 N    ND   VSS VSS sky130_fd_pr__pfet_01v8 w=12   l=0.15 as=3.48  ad=3.48  ps=24.58 pd=24.58 $ holds N at VSS while the path blocks, and sinks G in ground
XMN2 G    GN   N   N   sky130_fd_pr__nfet_01v8 w=24   l=0.15 as=6.96  ad=6.96  ps=48.58 pd=48.58 $ own p-well on N

* ==================================================================
* Body output
* ==================================================================
XMPO B    ND   VSS VSS sky130_fd_pr__pfet_01v8 w=6    l=0.15 as=1.74  ad=1.74  ps=12.58 pd=12.58 $ body load near 5 kohm and 4 pF
XMNO B    ND   NEG NEG sky130_fd_pr__nfet_01v8 w=4    l=0.15 as=1.16  ad=1.16  ps=8.58  pd=8.58

* ==================================================================
* Sleep holds
* ==================================================================
* In sleep NEG sits at VSS and no output device conducts, so both lines
* are held to VSS by 1.8 Mohm. Each draws 1.1 uA from NEG at -0.84 VDD,
* 1.98 V and the resistor's low corner.
XRHG G    VSS  VSS sky130_fd_pr__res_high_po_0p35 l=1800
XRHB B    VSS  VSS sky130_fd_pr__res_high_po_0p35 l=1800

* ==================================================================
* Wells
* ==================================================================
* Junctions are given as perimeter alone (area 1e-5 um2), because the kit's
* series resistance of 0.9 nohm um2 turns voltage rounding into false current.
XDP1 N    VSS  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-5 perim=100.9
XDP2 NEG  VSS  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-5 perim=131.3

.ends gastack_drv
