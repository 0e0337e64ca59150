* core_pex_magic.spice   small Magic-style extraction for the core_pex tests
.subckt gastack_core_flat
X0 ANT G1 N1 B1 sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=2 ps=7 w=6 l=0.15
X1 N1 G1 ANT B1 sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=4 ps=9 w=6 l=0.15
X2 ANT G1 N1 B1 sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=2 ps=7
+ w=6 l=0.15
X3 N1 G1 VSS sky130_fd_pr__res_high_po_0p35 l=24.16
X4 N1 SH_VSS VSS sky130_fd_pr__res_high_po_0p35 l=24.16
C0 B1 DNW 150f
C1 ANT VSS 10.5f
C2 DNW VSS 0.2p
.ends
