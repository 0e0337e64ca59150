* ------------------------------------------------------------------
* gastack_core.spice   series and shunt switch stacks
* ------------------------------------------------------------------

.subckt gastack_core TX RX ANT GA BA GB BB VDD VSS

* ==================================================================
* TX series stack, arm A
* ==================================================================

* switch FETs, port end first
XM1  ANT       txser_g1  txser_n1  txser_b1  sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=100 ad=87 as=88.74 pd=629 ps=641.58 $ 1.26 ohm on at tt, 8.8 ohm a stack at ss_hot against 10
XM2  txser_n1  txser_g2  txser_n2  txser_b2  sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=100 ad=87 as=88.74 pd=629 ps=641.58
XM3  txser_n2  txser_g3  txser_n3  txser_b3  sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=100 ad=87 as=88.74 pd=629 ps=641.58
XM4  txser_n3  txser_g4  txser_n4  txser_b4  sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=100 ad=87 as=88.74 pd=629 ps=641.58
XM5  txser_n4  txser_g5  TX        txser_b5  sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=100 ad=87 as=88.74 pd=629 ps=641.58

* gate and body resistors
XR1  txser_g1  GA        VSS sky130_fd_pr__res_high_po_0p35 l=29.2 $ 30 kohm, over 100 times the gate reactance
XR2  txser_g2  GA        VSS sky130_fd_pr__res_high_po_0p35 l=29.2
XR3  txser_g3  GA        VSS sky130_fd_pr__res_high_po_0p35 l=29.2
XR4  txser_g4  GA        VSS sky130_fd_pr__res_high_po_0p35 l=29.2
XR5  txser_g5  GA        VSS sky130_fd_pr__res_high_po_0p35 l=29.2
XR6  txser_b1  BA        VSS sky130_fd_pr__res_high_po_0p35 l=29.2 $ matches the gate resistor
XR7  txser_b2  BA        VSS sky130_fd_pr__res_high_po_0p35 l=29.2
XR8  txser_b3  BA        VSS sky130_fd_pr__res_high_po_0p35 l=29.2
XR9  txser_b4  BA        VSS sky130_fd_pr__res_high_po_0p35 l=29.2
XR10 txser_b5  BA        VSS sky130_fd_pr__res_high_po_0p35 l=29.2

* drain-source resistors
XR11 ANT       txser_n1  VSS sky130_fd_pr__res_high_po_0p35 l=99.5 $ 100 kohm, holds the inner nodes at the port level
XR12 txser_n1  txser_n2  VSS sky130_fd_pr__res_high_po_0p35 l=99.5
XR13 txser_n2  txser_n3  VSS sky130_fd_pr__res_high_po_0p35 l=99.5
XR14 txser_n3  txser_n4  VSS sky130_fd_pr__res_high_po_0p35 l=99.5
XR15 txser_n4  TX        VSS sky130_fd_pr__res_high_po_0p35 l=99.5

* p-well to deep n-well
* The p-well area is carried on the perimeter term, sized for the same
* capacitance at 3 V reverse bias. The kit diode gives its area term a
* series resistance of 0.9 nohm um2, about 5e11 S at a floating p-well,
* and ngspice then rounds away the bias resistor so the off body drifts
* from NEG toward 0 V.
XD1  txser_b1  txser_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=0.1 perim=478.18 $ 47.29 by 9 um p-well with its tap ring
XD2  txser_b2  txser_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=0.1 perim=478.18
XD3  txser_b3  txser_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=0.1 perim=478.18
XD4  txser_b4  txser_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=0.1 perim=478.18
XD5  txser_b5  txser_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=0.1 perim=478.18

* deep n-well
* The well sidewall is carried on the area term, sized for the same
* capacitance at 1.8 V. ngspice steps the sidewall charge where a junction
* turns on, and a sidewall-heavy diode stalls the run at forward bias.
XR16 txser_dnw VDD       VSS sky130_fd_pr__res_high_po_0p35 l=99.5 $ 100 kohm, the well floats at RF
XD6  VSS       txser_dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=7118.09 perim=1 $ five p-wells 3 um apart in a 3 um border

* hot-end compensation
XC1  ANT       txser_n1  sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 133 fF, the port-end share falls from 0.46 to 0.31
XC2  txser_n1  txser_n2  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, keeps the second FET under the first

* ==================================================================
* RX shunt stack, arm A
* ==================================================================

* switch FETs, port end first
XM6  RX        rxsh_g1   rxsh_n1   rxsh_b1   sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=34 ad=29 as=30.71 pd=209.86 ps=222.2 $ a third of the series width, 19 ohm to ground sets isolation
XM7  rxsh_n1   rxsh_g2   rxsh_n2   rxsh_b2   sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=34 ad=29 as=30.71 pd=209.86 ps=222.2
XM8  rxsh_n2   rxsh_g3   rxsh_n3   rxsh_b3   sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=34 ad=29 as=30.71 pd=209.86 ps=222.2
XM9  rxsh_n3   rxsh_g4   rxsh_n4   rxsh_b4   sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=34 ad=29 as=30.71 pd=209.86 ps=222.2
XM10 rxsh_n4   rxsh_g5   VSS       rxsh_b5   sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=34 ad=29 as=30.71 pd=209.86 ps=222.2

* gate and body resistors
XR17 rxsh_g1   GA        VSS sky130_fd_pr__res_high_po_0p35 l=99.5 $ 100 kohm, lets the off gate follow the port swing
XR18 rxsh_g2   GA        VSS sky130_fd_pr__res_high_po_0p35 l=99.5
XR19 rxsh_g3   GA        VSS sky130_fd_pr__res_high_po_0p35 l=99.5
XR20 rxsh_g4   GA        VSS sky130_fd_pr__res_high_po_0p35 l=99.5
XR21 rxsh_g5   GA        VSS sky130_fd_pr__res_high_po_0p35 l=99.5
XR22 rxsh_b1   BA        VSS sky130_fd_pr__res_high_po_0p35 l=99.5 $ matches the gate resistor
XR23 rxsh_b2   BA        VSS sky130_fd_pr__res_high_po_0p35 l=99.5
XR24 rxsh_b3   BA        VSS sky130_fd_pr__res_high_po_0p35 l=99.5
XR25 rxsh_b4   BA        VSS sky130_fd_pr__res_high_po_0p35 l=99.5
XR26 rxsh_b5   BA        VSS sky130_fd_pr__res_high_po_0p35 l=99.5

* drain-source resistors
XR27 RX        rxsh_n1   VSS sky130_fd_pr__res_high_po_0p35 l=99.5 $ 100 kohm, holds the inner nodes at the port level
XR28 rxsh_n1   rxsh_n2   VSS sky130_fd_pr__res_high_po_0p35 l=99.5
XR29 rxsh_n2   rxsh_n3   VSS sky130_fd_pr__res_high_po_0p35 l=99.5
XR30 rxsh_n3   rxsh_n4   VSS sky130_fd_pr__res_high_po_0p35 l=99.5
XR31 rxsh_n4   VSS       VSS sky130_fd_pr__res_high_po_0p35 l=99.5

* p-well to deep n-well
XD7  rxsh_b1   rxsh_dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=0.1 perim=193.51 $ 18.25 by 8.88 um p-well with its tap ring
XD8  rxsh_b2   rxsh_dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=0.1 perim=193.51
XD9  rxsh_b3   rxsh_dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=0.1 perim=193.51
XD10 rxsh_b4   rxsh_dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=0.1 perim=193.51
XD11 rxsh_b5   rxsh_dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=0.1 perim=193.51

* deep n-well
XR32 rxsh_dnw  VDD       VSS sky130_fd_pr__res_high_po_0p35 l=99.5 $ 100 kohm, the well floats at RF
XD12 VSS       rxsh_dnw  sky130_fd_pr__model__parasitic__diode_ps2dn area=4316.13 perim=1 $ five p-wells 3 um apart in a 3 um border

* hot-end compensation
XC3  RX        rxsh_n1   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 102 fF, the port-end share falls from 0.55 to 0.29
XC4  rxsh_n1   rxsh_n2   sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, keeps the second FET under the first

* ==================================================================
* RX series stack, arm B
* ==================================================================

* switch FETs, port end first
XM11 ANT       rxser_g1  rxser_n1  rxser_b1  sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=100 ad=87 as=88.74 pd=629 ps=641.58 $ 1.26 ohm on at tt, 8.8 ohm a stack at ss_hot against 10
XM12 rxser_n1  rxser_g2  rxser_n2  rxser_b2  sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=100 ad=87 as=88.74 pd=629 ps=641.58
XM13 rxser_n2  rxser_g3  rxser_n3  rxser_b3  sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=100 ad=87 as=88.74 pd=629 ps=641.58
XM14 rxser_n3  rxser_g4  rxser_n4  rxser_b4  sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=100 ad=87 as=88.74 pd=629 ps=641.58
XM15 rxser_n4  rxser_g5  RX        rxser_b5  sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=100 ad=87 as=88.74 pd=629 ps=641.58

* gate and body resistors
XR33 rxser_g1  GB        VSS sky130_fd_pr__res_high_po_0p35 l=29.2 $ 30 kohm, over 100 times the gate reactance
XR34 rxser_g2  GB        VSS sky130_fd_pr__res_high_po_0p35 l=29.2
XR35 rxser_g3  GB        VSS sky130_fd_pr__res_high_po_0p35 l=29.2
XR36 rxser_g4  GB        VSS sky130_fd_pr__res_high_po_0p35 l=29.2
XR37 rxser_g5  GB        VSS sky130_fd_pr__res_high_po_0p35 l=29.2
XR38 rxser_b1  BB        VSS sky130_fd_pr__res_high_po_0p35 l=29.2 $ matches the gate resistor
XR39 rxser_b2  BB        VSS sky130_fd_pr__res_high_po_0p35 l=29.2
XR40 rxser_b3  BB        VSS sky130_fd_pr__res_high_po_0p35 l=29.2
XR41 rxser_b4  BB        VSS sky130_fd_pr__res_high_po_0p35 l=29.2
XR42 rxser_b5  BB        VSS sky130_fd_pr__res_high_po_0p35 l=29.2

* drain-source resistors
XR43 ANT       rxser_n1  VSS sky130_fd_pr__res_high_po_0p35 l=99.5 $ 100 kohm, holds the inner nodes at the port level
XR44 rxser_n1  rxser_n2  VSS sky130_fd_pr__res_high_po_0p35 l=99.5
XR45 rxser_n2  rxser_n3  VSS sky130_fd_pr__res_high_po_0p35 l=99.5
XR46 rxser_n3  rxser_n4  VSS sky130_fd_pr__res_high_po_0p35 l=99.5
XR47 rxser_n4  RX        VSS sky130_fd_pr__res_high_po_0p35 l=99.5

* p-well to deep n-well
XD13 rxser_b1  rxser_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=0.1 perim=478.18 $ 47.29 by 9 um p-well with its tap ring
XD14 rxser_b2  rxser_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=0.1 perim=478.18
XD15 rxser_b3  rxser_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=0.1 perim=478.18
XD16 rxser_b4  rxser_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=0.1 perim=478.18
XD17 rxser_b5  rxser_dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=0.1 perim=478.18

* deep n-well
XR48 rxser_dnw VDD       VSS sky130_fd_pr__res_high_po_0p35 l=99.5 $ 100 kohm, the well floats at RF
XD18 VSS       rxser_dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=7118.09 perim=1 $ five p-wells 3 um apart in a 3 um border

* hot-end compensation
XC5  ANT       rxser_n1  sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 133 fF, the port-end share falls from 0.46 to 0.31
XC6  rxser_n1  rxser_n2  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, keeps the second FET under the first

* ==================================================================
* TX shunt stack, arm B
* ==================================================================

* switch FETs, port end first
XM16 TX        txsh_g1   txsh_n1   txsh_b1   sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=34 ad=29 as=30.71 pd=209.86 ps=222.2 $ a third of the series width, 19 ohm to ground sets isolation
XM17 txsh_n1   txsh_g2   txsh_n2   txsh_b2   sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=34 ad=29 as=30.71 pd=209.86 ps=222.2
XM18 txsh_n2   txsh_g3   txsh_n3   txsh_b3   sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=34 ad=29 as=30.71 pd=209.86 ps=222.2
XM19 txsh_n3   txsh_g4   txsh_n4   txsh_b4   sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=34 ad=29 as=30.71 pd=209.86 ps=222.2
XM20 txsh_n4   txsh_g5   VSS       txsh_b5   sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=34 ad=29 as=30.71 pd=209.86 ps=222.2

* gate and body resistors
XR49 txsh_g1   GB        VSS sky130_fd_pr__res_high_po_0p35 l=99.5 $ 100 kohm, lets the off gate follow the port swing
XR50 txsh_g2   GB        VSS sky130_fd_pr__res_high_po_0p35 l=99.5
XR51 txsh_g3   GB        VSS sky130_fd_pr__res_high_po_0p35 l=99.5
XR52 txsh_g4   GB        VSS sky130_fd_pr__res_high_po_0p35 l=99.5
XR53 txsh_g5   GB        VSS sky130_fd_pr__res_high_po_0p35 l=99.5
XR54 txsh_b1   BB        VSS sky130_fd_pr__res_high_po_0p35 l=99.5 $ matches the gate resistor
XR55 txsh_b2   BB        VSS sky130_fd_pr__res_high_po_0p35 l=99.5
XR56 txsh_b3   BB        VSS sky130_fd_pr__res_high_po_0p35 l=99.5
XR57 txsh_b4   BB        VSS sky130_fd_pr__res_high_po_0p35 l=99.5
XR58 txsh_b5   BB        VSS sky130_fd_pr__res_high_po_0p35 l=99.5

* drain-source resistors
XR59 TX        txsh_n1   VSS sky130_fd_pr__res_high_po_0p35 l=99.5 $ 100 kohm, holds the inner nodes at the port level
XR60 txsh_n1   txsh_n2   VSS sky130_fd_pr__res_high_po_0p35 l=99.5
XR61 txsh_n2   txsh_n3   VSS sky130_fd_pr__res_high_po_0p35 l=99.5
XR62 txsh_n3   txsh_n4   VSS sky130_fd_pr__res_high_po_0p35 l=99.5
XR63 txsh_n4   VSS       VSS sky130_fd_pr__res_high_po_0p35 l=99.5

* p-well to deep n-well
XD19 txsh_b1   txsh_dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=0.1 perim=193.51 $ 18.25 by 8.88 um p-well with its tap ring
XD20 txsh_b2   txsh_dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=0.1 perim=193.51
XD21 txsh_b3   txsh_dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=0.1 perim=193.51
XD22 txsh_b4   txsh_dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=0.1 perim=193.51
XD23 txsh_b5   txsh_dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=0.1 perim=193.51

* deep n-well
XR64 txsh_dnw  VDD       VSS sky130_fd_pr__res_high_po_0p35 l=99.5 $ 100 kohm, the well floats at RF
XD24 VSS       txsh_dnw  sky130_fd_pr__model__parasitic__diode_ps2dn area=4316.13 perim=1 $ five p-wells 3 um apart in a 3 um border

* hot-end compensation
XC7  TX        txsh_n1   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 102 fF, the port-end share falls from 0.55 to 0.29
XC8  txsh_n1   txsh_n2   sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, keeps the second FET under the first

.ends gastack_core
