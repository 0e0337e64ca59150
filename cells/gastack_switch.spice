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
* The kit's diodes stand in for them here.
*
* Each p-well diode is the kit's pw2dn card at the drawn area and
* perimeter, with two changes so that a tone can run through the
* junction's turn-on (doc/notes/gastack_core.rst, section 10). The series
* resistance, 0.9 nohm um2 over the area, is left out, because near 5e11 S
* it turns rounding into tens of uA of false body current. The sidewall
* capacitance is carried on the bottom term, because above 0.27 V forward
* ngspice takes the sidewall charge with the bottom junction's F1 term and
* the charge steps there. The bottom term is raised by 1.29 for a series
* well and 1.36 for a shunt well, which with the extraction's metal holds
* the kit's capacitance within 1.3% at VDD and 1.84 VDD of reverse bias
* over the corners (wells bench). The saturation currents are the kit's.
.subckt gastack_junctions VSS
+ TXSER_B1 TXSER_B2 TXSER_B3 TXSER_B4 TXSER_B5 TXSER_DNW
+ RXSH_B1 RXSH_B2 RXSH_B3 RXSH_B4 RXSH_B5 RXSH_DNW
+ RXSER_B1 RXSER_B2 RXSER_B3 RXSER_B4 RXSER_B5 RXSER_DNW
+ TXSH_B1 TXSH_B2 TXSH_B3 TXSH_B4 TXSH_B5 TXSH_DNW

* P-well to deep n-well, kit pw2dn without series resistance or sidewall charge
.model gastack_pw2dn_series d level=3 tlevc=1
+ cj   = {1.290*sw_pw_dnw_cj*1e-12}  mj  = 0.33982   pb   = 0.58758
+ cta  = 0.0016157                   tpb = 0.0025003
+ js   = 1.4693e-17                  jsw = 7.41e-18  n    = 1.0791
+ ik   = {2.08e-9/1e-12}             bv  = {16.38/(1+0.3*(sw_func_pw_dnw_cj-1))}
+ ibv  = 0.00106                     eg  = 1.17      xti  = 3.0
+ gap1 = 0.000473                    gap2 = 1110     tref = 30
.model gastack_pw2dn_shunt d level=3 tlevc=1
+ cj   = {1.360*sw_pw_dnw_cj*1e-12}  mj  = 0.33982   pb   = 0.58758
+ cta  = 0.0016157                   tpb = 0.0025003
+ js   = 1.4693e-17                  jsw = 7.41e-18  n    = 1.0791
+ ik   = {2.08e-9/1e-12}             bv  = {16.38/(1+0.3*(sw_func_pw_dnw_cj-1))}
+ ibv  = 0.00106                     eg  = 1.17      xti  = 3.0
+ gap1 = 0.000473                    gap2 = 1110     tref = 30

* TX series stack, 50.01 by 8.44 um p-wells
D1    txser_b1  txser_dnw gastack_pw2dn_series area=422.084 pj=116.9
D2    txser_b2  txser_dnw gastack_pw2dn_series area=422.084 pj=116.9
D3    txser_b3  txser_dnw gastack_pw2dn_series area=422.084 pj=116.9
D4    txser_b4  txser_dnw gastack_pw2dn_series area=422.084 pj=116.9
D5    txser_b5  txser_dnw gastack_pw2dn_series area=422.084 pj=116.9

* RX shunt stack, 18.33 by 8.32 um p-wells
D7    rxsh_b1   rxsh_dnw  gastack_pw2dn_shunt  area=152.506 pj=53.3
D8    rxsh_b2   rxsh_dnw  gastack_pw2dn_shunt  area=152.506 pj=53.3
D9    rxsh_b3   rxsh_dnw  gastack_pw2dn_shunt  area=152.506 pj=53.3
D10   rxsh_b4   rxsh_dnw  gastack_pw2dn_shunt  area=152.506 pj=53.3
D11   rxsh_b5   rxsh_dnw  gastack_pw2dn_shunt  area=152.506 pj=53.3

* RX series stack
D13   rxser_b1  rxser_dnw gastack_pw2dn_series area=422.084 pj=116.9
D14   rxser_b2  rxser_dnw gastack_pw2dn_series area=422.084 pj=116.9
D15   rxser_b3  rxser_dnw gastack_pw2dn_series area=422.084 pj=116.9
D16   rxser_b4  rxser_dnw gastack_pw2dn_series area=422.084 pj=116.9
D17   rxser_b5  rxser_dnw gastack_pw2dn_series area=422.084 pj=116.9

* TX shunt stack
D19   txsh_b1   txsh_dnw  gastack_pw2dn_shunt  area=152.506 pj=53.3
D20   txsh_b2   txsh_dnw  gastack_pw2dn_shunt  area=152.506 pj=53.3
D21   txsh_b3   txsh_dnw  gastack_pw2dn_shunt  area=152.506 pj=53.3
D22   txsh_b4   txsh_dnw  gastack_pw2dn_shunt  area=152.506 pj=53.3
D23   txsh_b5   txsh_dnw  gastack_pw2dn_shunt  area=152.506 pj=53.3

* Deep n-wells with their n-well rings (53.01 by 51.44 um series, 21.33
* by 51.32 um shunt) to the substrate. The kit's ps2dn card is used as it
* is, with its anode on VSS, where the series resistance does no harm, and
* its perimeter carried on the area term (within 2.1% over the corners).
XD6   VSS       txser_dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=5908 perim=0
XD12  VSS       rxsh_dnw  sky130_fd_pr__model__parasitic__diode_ps2dn area=3175 perim=0
XD18  VSS       rxser_dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=5908 perim=0
XD24  VSS       txsh_dnw  sky130_fd_pr__model__parasitic__diode_ps2dn area=3175 perim=0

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
