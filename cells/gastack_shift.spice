* ------------------------------------------------------------------
* gastack_shift.spice   level shifter into the VSS/NEG domain
* ------------------------------------------------------------------
* No device joins the VDD domain to the NEG domain, because a blocking
* path leaves a node one threshold past VSS. The latch is set by the two
* kick capacitors alone and opens towards OUT = VSS as NEG leaves 0.
.subckt gastack_shift VDD VSS NEG IN OUT OUTB

* input inverter
XMPI INB  IN  VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 as=0.58  ad=0.58  ps=4.58 pd=4.58 $ stiff against kick-back
XMNI INB  IN  VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58

* kick capacitors
XC1  X1   IN  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ half the latch node, so X1 - X2 stays within VDD
XC2  X2   INB sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* latch in the VSS/NEG domain
XMN1 X1   X2  NEG NEG sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMN2 X2   X1  NEG NEG sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 as=0.183 ad=0.183 ps=1.89 pd=1.89 $ wider, sets the state as NEG opens
XMK1 X1   X2  VSS VSS sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 as=0.183 ad=0.183 ps=1.89 pd=1.89 $ wider, sets the state as NEG opens
XMK2 X2   X1  VSS VSS sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* output buffers
XMPO OUT  X2  VSS VSS sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMNO OUT  X2  NEG NEG sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMPB OUTB X1  VSS VSS sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMNB OUTB X1  NEG NEG sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* isolated p-well on NEG, deep n-well on VSS
* Junctions are given as perimeter alone (area 0.001 um2), because the kit's
* series resistance of 0.9 nohm um2 turns voltage rounding into false current.
XDPW NEG  VSS sky130_fd_pr__model__parasitic__diode_pw2dn area=0.001 perim=54.65

.ends gastack_shift
