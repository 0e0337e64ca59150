* ------------------------------------------------------------------
* model_core.spice   two-FET stacks for the model's geometry tests
* ------------------------------------------------------------------
.subckt gastack_core_r30k A B SUB
XR1 A  m1 SUB sky130_fd_pr__res_high_po_0p35 l=14.11
XR2 m1 B  SUB sky130_fd_pr__res_high_po_0p35 l=14.11
.ends gastack_core_r30k

.subckt gastack_core_r100k A B SUB
XR1 A  m1 SUB sky130_fd_pr__res_high_po_0p35 l=24.16
XR2 m1 B  SUB sky130_fd_pr__res_high_po_0p35 l=24.16
.ends gastack_core_r100k

.subckt gastack_core TX RX ANT GA BA GB BB VDD VSS TXSH_VSS RXSH_VSS
* TX series, arm A
XM1  ANT      txser_g1 txser_n1 txser_b1 sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=100
XM2  txser_n1 txser_g2 TX       txser_b2 sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=100
XR1  txser_g1 GA       VSS gastack_core_r30k
XR2  txser_g2 GA       VSS gastack_core_r30k
XR3  txser_b1 BA       VSS gastack_core_r30k
XR4  txser_b2 BA       VSS gastack_core_r30k
XR5  ANT      txser_n1 VSS gastack_core_r100k
XR6  txser_n1 TX       VSS gastack_core_r100k
XR7  txser_dnw VDD     VSS gastack_core_r100k
XC1  ANT      txser_n1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* RX shunt, arm A
XM3  RX       rxsh_g1  rxsh_n1  rxsh_b1  sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=34
XM4  rxsh_n1  rxsh_g2  RXSH_VSS rxsh_b2  sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=34
XR8  rxsh_g1  GA       VSS gastack_core_r100k
XR9  rxsh_g2  GA       VSS gastack_core_r100k
XR10 rxsh_b1  BA       VSS gastack_core_r100k
XR11 rxsh_b2  BA       VSS gastack_core_r100k
XR12 RX       rxsh_n1  VSS gastack_core_r100k
XR13 rxsh_n1  RXSH_VSS VSS gastack_core_r100k
XR14 rxsh_dnw VDD      VSS gastack_core_r100k
* RX series, arm B
XM5  ANT      rxser_g1 rxser_n1 rxser_b1 sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=100
XM6  rxser_n1 rxser_g2 RX       rxser_b2 sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=100
XR15 rxser_g1 GB       VSS gastack_core_r30k
XR16 rxser_g2 GB       VSS gastack_core_r30k
XR17 rxser_b1 BB       VSS gastack_core_r30k
XR18 rxser_b2 BB       VSS gastack_core_r30k
XR19 ANT      rxser_n1 VSS gastack_core_r100k
XR20 rxser_n1 RX       VSS gastack_core_r100k
XR21 rxser_dnw VDD     VSS gastack_core_r100k
* TX shunt, arm B
XM7  TX       txsh_g1  txsh_n1  txsh_b1  sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=34
XM8  txsh_n1  txsh_g2  TXSH_VSS txsh_b2  sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=34
XR22 txsh_g1  GB       VSS gastack_core_r100k
XR23 txsh_g2  GB       VSS gastack_core_r100k
XR24 txsh_b1  BB       VSS gastack_core_r100k
XR25 txsh_b2  BB       VSS gastack_core_r100k
XR26 TX       txsh_n1  VSS gastack_core_r100k
XR27 txsh_n1  TXSH_VSS VSS gastack_core_r100k
XR28 txsh_dnw VDD      VSS gastack_core_r100k
.ends gastack_core
