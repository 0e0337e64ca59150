* ------------------------------------------------------------------
* gastack_core.spice   series and shunt switch stacks
* ------------------------------------------------------------------

* ==================================================================
* Resistor pieces
* ==================================================================
* The drawn resistors are pieces of 14.11 um and 24.16 um, which fit
* the 10 um rows beside the stacks. Each piece has its own head, so the
* pieces are shorter than one bar of the same value.
.subckt gastack_core_r30k A B SUB
XR1 A  m1 SUB sky130_fd_pr__res_high_po_0p35 l=14.11
XR2 m1 B  SUB sky130_fd_pr__res_high_po_0p35 l=14.11
.ends gastack_core_r30k

.subckt gastack_core_r100k A B SUB
XR1 A  m1 SUB sky130_fd_pr__res_high_po_0p35 l=24.16
XR2 m1 m2 SUB sky130_fd_pr__res_high_po_0p35 l=24.16
XR3 m2 m3 SUB sky130_fd_pr__res_high_po_0p35 l=24.16
XR4 m3 B  SUB sky130_fd_pr__res_high_po_0p35 l=24.16
.ends gastack_core_r100k

* ==================================================================
* Core
* ==================================================================
* The p-well and deep n-well nodes are ports, because their junctions
* to each other and to the substrate are added one level up
* (gastack_switch), where the kit's diodes model them with bias. Each
* shunt stack's cold end is the pin of its own VSS strap (TXSH_VSS,
* RXSH_VSS), and gastack_switch joins it to VSS through the wiring
* estimate of its path.
.subckt gastack_core TX RX ANT GA BA GB BB VDD VSS TXSH_VSS RXSH_VSS
+ TXSER_B1 TXSER_B2 TXSER_B3 TXSER_B4 TXSER_B5 TXSER_DNW
+ RXSH_B1 RXSH_B2 RXSH_B3 RXSH_B4 RXSH_B5 RXSH_DNW
+ RXSER_B1 RXSER_B2 RXSER_B3 RXSER_B4 RXSER_B5 RXSER_DNW
+ TXSH_B1 TXSH_B2 TXSH_B3 TXSH_B4 TXSH_B5 TXSH_DNW

* ==================================================================
* TX series stack, arm A
* ==================================================================

* switch FETs, port end first
XM1   ANT       txser_g1  txser_n1  txser_b1  sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=100 ad=87 as=88.74 pd=629 ps=641.58 $ 1.26 ohm on at tt, 8.8 ohm a stack at ss_hot against 10
XM2   txser_n1  txser_g2  txser_n2  txser_b2  sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=100 ad=87 as=88.74 pd=629 ps=641.58
XM3   txser_n2  txser_g3  txser_n3  txser_b3  sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=100 ad=87 as=88.74 pd=629 ps=641.58
XM4   txser_n3  txser_g4  txser_n4  txser_b4  sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=100 ad=87 as=88.74 pd=629 ps=641.58
XM5   txser_n4  txser_g5  TX        txser_b5  sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=100 ad=87 as=88.74 pd=629 ps=641.58

* gate and body resistors
XR1   txser_g1  GA        VSS gastack_core_r30k  $ 30 kohm, over 100 times the gate reactance
XR2   txser_g2  GA        VSS gastack_core_r30k
XR3   txser_g3  GA        VSS gastack_core_r30k
XR4   txser_g4  GA        VSS gastack_core_r30k
XR5   txser_g5  GA        VSS gastack_core_r30k
XR6   txser_b1  BA        VSS gastack_core_r30k  $ matches the gate resistor
XR7   txser_b2  BA        VSS gastack_core_r30k
XR8   txser_b3  BA        VSS gastack_core_r30k
XR9   txser_b4  BA        VSS gastack_core_r30k
XR10  txser_b5  BA        VSS gastack_core_r30k

* drain-source resistors
XR11  ANT       txser_n1  VSS gastack_core_r100k $ 100 kohm, holds the inner nodes at the port level
XR12  txser_n1  txser_n2  VSS gastack_core_r100k
XR13  txser_n2  txser_n3  VSS gastack_core_r100k
XR14  txser_n3  txser_n4  VSS gastack_core_r100k
XR15  txser_n4  TX        VSS gastack_core_r100k

* deep n-well
XR16  txser_dnw VDD       VSS gastack_core_r100k $ 100 kohm, the well floats at RF

* hot-end compensation
XC1   ANT       txser_n1  sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 133 fF, the port-end share falls from 0.46 to 0.31
XC2   txser_n1  txser_n2  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, keeps the second FET under the first

* ==================================================================
* RX shunt stack, arm A
* ==================================================================

* switch FETs, port end first
XM6   RX        rxsh_g1   rxsh_n1   rxsh_b1   sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=34 ad=29 as=30.71 pd=209.86 ps=222.2 $ a third of the series width, 19 ohm to ground sets isolation
XM7   rxsh_n1   rxsh_g2   rxsh_n2   rxsh_b2   sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=34 ad=29 as=30.71 pd=209.86 ps=222.2
XM8   rxsh_n2   rxsh_g3   rxsh_n3   rxsh_b3   sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=34 ad=29 as=30.71 pd=209.86 ps=222.2
XM9   rxsh_n3   rxsh_g4   rxsh_n4   rxsh_b4   sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=34 ad=29 as=30.71 pd=209.86 ps=222.2
XM10  rxsh_n4   rxsh_g5   RXSH_VSS  rxsh_b5   sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=34 ad=29 as=30.71 pd=209.86 ps=222.2

* gate and body resistors
XR17  rxsh_g1   GA        VSS gastack_core_r100k $ 100 kohm, lets the off gate follow the port swing
XR18  rxsh_g2   GA        VSS gastack_core_r100k
XR19  rxsh_g3   GA        VSS gastack_core_r100k
XR20  rxsh_g4   GA        VSS gastack_core_r100k
XR21  rxsh_g5   GA        VSS gastack_core_r100k
XR22  rxsh_b1   BA        VSS gastack_core_r100k $ matches the gate resistor
XR23  rxsh_b2   BA        VSS gastack_core_r100k
XR24  rxsh_b3   BA        VSS gastack_core_r100k
XR25  rxsh_b4   BA        VSS gastack_core_r100k
XR26  rxsh_b5   BA        VSS gastack_core_r100k

* drain-source resistors
XR27  RX        rxsh_n1   VSS gastack_core_r100k $ 100 kohm, holds the inner nodes at the port level
XR28  rxsh_n1   rxsh_n2   VSS gastack_core_r100k
XR29  rxsh_n2   rxsh_n3   VSS gastack_core_r100k
XR30  rxsh_n3   rxsh_n4   VSS gastack_core_r100k
XR31  rxsh_n4   RXSH_VSS  VSS gastack_core_r100k

* deep n-well
XR32  rxsh_dnw  VDD       VSS gastack_core_r100k $ 100 kohm, the well floats at RF

* hot-end compensation
XC3   RX        rxsh_n1   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 102 fF, the port-end share falls from 0.55 to 0.29
XC4   rxsh_n1   rxsh_n2   sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, keeps the second FET under the first

* ==================================================================
* RX series stack, arm B
* ==================================================================

* switch FETs, port end first
XM11  ANT       rxser_g1  rxser_n1  rxser_b1  sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=100 ad=87 as=88.74 pd=629 ps=641.58 $ 1.26 ohm on at tt, 8.8 ohm a stack at ss_hot against 10
XM12  rxser_n1  rxser_g2  rxser_n2  rxser_b2  sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=100 ad=87 as=88.74 pd=629 ps=641.58
XM13  rxser_n2  rxser_g3  rxser_n3  rxser_b3  sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=100 ad=87 as=88.74 pd=629 ps=641.58
XM14  rxser_n3  rxser_g4  rxser_n4  rxser_b4  sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=100 ad=87 as=88.74 pd=629 ps=641.58
XM15  rxser_n4  rxser_g5  RX        rxser_b5  sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=100 ad=87 as=88.74 pd=629 ps=641.58

* gate and body resistors
XR33  rxser_g1  GB        VSS gastack_core_r30k  $ 30 kohm, over 100 times the gate reactance
XR34  rxser_g2  GB        VSS gastack_core_r30k
XR35  rxser_g3  GB        VSS gastack_core_r30k
XR36  rxser_g4  GB        VSS gastack_core_r30k
XR37  rxser_g5  GB        VSS gastack_core_r30k
XR38  rxser_b1  BB        VSS gastack_core_r30k  $ matches the gate resistor
XR39  rxser_b2  BB        VSS gastack_core_r30k
XR40  rxser_b3  BB        VSS gastack_core_r30k
XR41  rxser_b4  BB        VSS gastack_core_r30k
XR42  rxser_b5  BB        VSS gastack_core_r30k

* drain-source resistors
XR43  ANT       rxser_n1  VSS gastack_core_r100k $ 100 kohm, holds the inner nodes at the port level
XR44  rxser_n1  rxser_n2  VSS gastack_core_r100k
XR45  rxser_n2  rxser_n3  VSS gastack_core_r100k
XR46  rxser_n3  rxser_n4  VSS gastack_core_r100k
XR47  rxser_n4  RX        VSS gastack_core_r100k

* deep n-well
XR48  rxser_dnw VDD       VSS gastack_core_r100k $ 100 kohm, the well floats at RF

* hot-end compensation
XC5   ANT       rxser_n1  sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 133 fF, the port-end share falls from 0.46 to 0.31
XC6   rxser_n1  rxser_n2  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, keeps the second FET under the first

* ==================================================================
* TX shunt stack, arm B
* ==================================================================

* switch FETs, port end first
XM16  TX        txsh_g1   txsh_n1   txsh_b1   sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=34 ad=29 as=30.71 pd=209.86 ps=222.2 $ a third of the series width, 19 ohm to ground sets isolation
XM17  txsh_n1   txsh_g2   txsh_n2   txsh_b2   sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=34 ad=29 as=30.71 pd=209.86 ps=222.2
XM18  txsh_n2   txsh_g3   txsh_n3   txsh_b3   sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=34 ad=29 as=30.71 pd=209.86 ps=222.2
XM19  txsh_n3   txsh_g4   txsh_n4   txsh_b4   sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=34 ad=29 as=30.71 pd=209.86 ps=222.2
XM20  txsh_n4   txsh_g5   TXSH_VSS  txsh_b5   sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=34 ad=29 as=30.71 pd=209.86 ps=222.2

* gate and body resistors
XR49  txsh_g1   GB        VSS gastack_core_r100k $ 100 kohm, lets the off gate follow the port swing
XR50  txsh_g2   GB        VSS gastack_core_r100k
XR51  txsh_g3   GB        VSS gastack_core_r100k
XR52  txsh_g4   GB        VSS gastack_core_r100k
XR53  txsh_g5   GB        VSS gastack_core_r100k
XR54  txsh_b1   BB        VSS gastack_core_r100k $ matches the gate resistor
XR55  txsh_b2   BB        VSS gastack_core_r100k
XR56  txsh_b3   BB        VSS gastack_core_r100k
XR57  txsh_b4   BB        VSS gastack_core_r100k
XR58  txsh_b5   BB        VSS gastack_core_r100k

* drain-source resistors
XR59  TX        txsh_n1   VSS gastack_core_r100k $ 100 kohm, holds the inner nodes at the port level
XR60  txsh_n1   txsh_n2   VSS gastack_core_r100k
XR61  txsh_n2   txsh_n3   VSS gastack_core_r100k
XR62  txsh_n3   txsh_n4   VSS gastack_core_r100k
XR63  txsh_n4   TXSH_VSS  VSS gastack_core_r100k

* deep n-well
XR64  txsh_dnw  VDD       VSS gastack_core_r100k $ 100 kohm, the well floats at RF

* hot-end compensation
XC7   TX        txsh_n1   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 102 fF, the port-end share falls from 0.55 to 0.29
XC8   txsh_n1   txsh_n2   sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, keeps the second FET under the first

.ends gastack_core
