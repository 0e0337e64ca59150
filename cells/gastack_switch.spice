* ------------------------------------------------------------------
* gastack_switch.spice   switch core with its well junctions and wiring
* ------------------------------------------------------------------
.include gastack_core.spice
.include ../build/layout/gastack_core_wiring.spice

* ==================================================================
* Well junctions
* ==================================================================
* The core's extraction holds no well junction: Magic gives each one as
* a fixed 0.12 fF/um2 of area, which layout/gastack_core_pex.py takes out.
* The kit's diodes stand in for them here, with each p-well's capacitance
* on the perimeter term and each deep n-well's on the area term. A p-well
* diode keeps 1e-5 um2 of area, because the kit's series resistance over
* the area stalls the transient once a body line sits above VSS
* (doc/notes/gastack.rst, 1.1 and 1.10). The sizes hold the drawn wells within
* 3.5% of the kit's area and perimeter diode over the corners, at VDD and
* 1.84 VDD of reverse bias for a p-well and at VDD for a deep n-well.
.subckt gastack_junctions VSS
+ TXSER_B1 TXSER_B2 TXSER_B3 TXSER_B4 TXSER_B5 TXSER_DNW
+ RXSH_B1 RXSH_B2 RXSH_B3 RXSH_B4 RXSH_B5 RXSH_DNW
+ RXSER_B1 RXSER_B2 RXSER_B3 RXSER_B4 RXSER_B5 RXSER_DNW
+ TXSH_B1 TXSH_B2 TXSH_B3 TXSH_B4 TXSH_B5 TXSH_DNW
XD1   txser_b1  txser_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-5 perim=475.6 $ 50.01 by 8.44 um p-well
XD2   txser_b2  txser_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-5 perim=475.6
XD3   txser_b3  txser_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-5 perim=475.6
XD4   txser_b4  txser_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-5 perim=475.6
XD5   txser_b5  txser_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-5 perim=475.6
XD6   VSS       txser_dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=5879 perim=1 $ 53.01 by 51.44 um deep n-well with its n-well ring

XD7   rxsh_b1   rxsh_dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-5 perim=181.1 $ 18.33 by 8.32 um p-well
XD8   rxsh_b2   rxsh_dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-5 perim=181.1
XD9   rxsh_b3   rxsh_dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-5 perim=181.1
XD10  rxsh_b4   rxsh_dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-5 perim=181.1
XD11  rxsh_b5   rxsh_dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-5 perim=181.1
XD12  VSS       rxsh_dnw  sky130_fd_pr__model__parasitic__diode_ps2dn area=3162.5 perim=1 $ 21.33 by 51.32 um deep n-well with its n-well ring

XD13  rxser_b1  rxser_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-5 perim=475.6 $ 50.01 by 8.44 um p-well
XD14  rxser_b2  rxser_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-5 perim=475.6
XD15  rxser_b3  rxser_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-5 perim=475.6
XD16  rxser_b4  rxser_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-5 perim=475.6
XD17  rxser_b5  rxser_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-5 perim=475.6
XD18  VSS       rxser_dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=5879 perim=1 $ 53.01 by 51.44 um deep n-well with its n-well ring

XD19  txsh_b1   txsh_dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-5 perim=181.1 $ 18.33 by 8.32 um p-well
XD20  txsh_b2   txsh_dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-5 perim=181.1
XD21  txsh_b3   txsh_dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-5 perim=181.1
XD22  txsh_b4   txsh_dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-5 perim=181.1
XD23  txsh_b5   txsh_dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-5 perim=181.1
XD24  VSS       txsh_dnw  sky130_fd_pr__model__parasitic__diode_ps2dn area=3162.5 perim=1 $ 21.33 by 51.32 um deep n-well with its n-well ring

.ends gastack_junctions

* ==================================================================
* Switch
* ==================================================================
.subckt gastack_switch TX RX ANT GA BA GB BB VDD VSS

* RF wiring estimate at each port
xtx    TX  tx_core  gastack_core_wire_tx
xrx    RX  rx_core  gastack_core_wire_rx
xant   ANT ant_core gastack_core_wire_ant

* Shunt paths, lumped between each cold end's strap pin and VSS
xtxsh  VSS txsh_vss gastack_core_wire_txsh
xrxsh  VSS rxsh_vss gastack_core_wire_rxsh

* Drawn core and its junctions
xcore  tx_core rx_core ant_core GA BA GB BB VDD VSS txsh_vss rxsh_vss
+      txser_b1 txser_b2 txser_b3 txser_b4 txser_b5 txser_dnw
+      rxsh_b1 rxsh_b2 rxsh_b3 rxsh_b4 rxsh_b5 rxsh_dnw
+      rxser_b1 rxser_b2 rxser_b3 rxser_b4 rxser_b5 rxser_dnw
+      txsh_b1 txsh_b2 txsh_b3 txsh_b4 txsh_b5 txsh_dnw
+      gastack_core
xwells VSS
+      txser_b1 txser_b2 txser_b3 txser_b4 txser_b5 txser_dnw
+      rxsh_b1 rxsh_b2 rxsh_b3 rxsh_b4 rxsh_b5 rxsh_dnw
+      rxser_b1 rxser_b2 rxser_b3 rxser_b4 rxser_b5 rxser_dnw
+      txsh_b1 txsh_b2 txsh_b3 txsh_b4 txsh_b5 txsh_dnw
+      gastack_junctions

.ends gastack_switch
