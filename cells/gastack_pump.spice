* ------------------------------------------------------------------
* gastack_pump.spice   negative charge pump and sleep clamp
* ------------------------------------------------------------------
.subckt gastack_pump VDD VSS PH1 PH2 SLEEP NEG

* ==================================================================
* Pump
* ==================================================================

* flying capacitors
* The plates are fed through 700 ohm, so a rising plate lifts its
* flying node no faster than the other node settles onto NEG. With
* bare 100 ps edges the rising node reaches VDD above the falling one
* during start-up.
XRP1 PH1  P1   VSS  sky130_fd_pr__res_high_po_2p85 l=4.9 $ 2 ns on 3 pF, short against 14 ns at 35 MHz
XRP2 PH2  P2   VSS  sky130_fd_pr__res_high_po_2p85 l=4.9
XCF1 F1   P1   sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 $ 3 pF
XCF2 F2   P2   sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* clamps to VSS, gated by the opposite flying node
XMC1 F1   F2   VSS  VSS sky130_fd_pr__pfet_01v8 w=2  l=0.15 as=0.58 ad=0.58 ps=4.58  pd=4.58 $ weak, it loses charge while both phases are low
XMC2 F2   F1   VSS  VSS sky130_fd_pr__pfet_01v8 w=2  l=0.15 as=0.58 ad=0.58 ps=4.58  pd=4.58

* transfer switches to NEG
XMT1 F1   F2   NEG  NEG sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58 $ settles the flying node onto NEG within the plate edge
XMT2 F2   F1   NEG  NEG sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9  ad=2.9  ps=20.58 pd=20.58

* reservoir
XCR  NEG  VSS  sky130_fd_pr__cap_mim_m3_1 w=141.4 l=141.4 $ 40 pF

* ==================================================================
* Sleep clamp
* ==================================================================
* The clamp is a PMOS from VSS to NEG whose gate is pushed to about
* -VDD by a bootstrap capacitor, so it keeps its full drive while NEG
* returns to VSS. The holder keeps the gate at VSS while awake and lets
* go before the bootstrap edge arrives.

* awake request and its delayed copy
XMPA AWK  SLEEP VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 as=0.58  ad=0.58  ps=4.58 pd=4.58
XMNA AWK  SLEEP VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58
XCSL SLEEP VSS  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF, so the output cell's edge overshoots its rail less
XCAW AWK  VSS  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF, so the SLEEP edge couples less onto AWK
XMPD1 DL1 AWK  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  as=0.122 ad=0.122 ps=1.42 pd=1.42
XMND1 DL1 AWK  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  as=0.122 ad=0.122 ps=1.42 pd=1.42
XCD1  DL1 VSS  sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ delay, about 2 ns at tt
XMPD2 BST DL1  VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 as=0.58  ad=0.58  ps=4.58 pd=4.58
XMND2 BST DL1  VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58

* holder gate in the NEG domain, NEG while awake
XLS  VDD VSS NEG AWK HLD0 HLD gastack_shift

* bootstrap and holder
XCB  CG   BST  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF
XCG  CG   VSS  sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ 25 fF, so CG stops near -0.88 VDD and HLD may float a little above VSS
XMH  CG   HLD  VSS  VSS sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58

* clamp
XMS  NEG  CG   VSS  VSS sky130_fd_pr__pfet_01v8 w=4    l=0.15 as=1.16  ad=1.16  ps=8.58 pd=8.58 $ about 200 ns on 56 pF

* ==================================================================
* Wells
* ==================================================================
* Junctions are given as perimeter alone (area 1e-5 um2), because the kit's
* series resistance of 0.9 nohm um2 turns voltage rounding into false current.
XDPW NEG  VSS  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-5 perim=101.3

.ends gastack_pump
