* ------------------------------------------------------------------
* model_extracted.spice   wire capacitances for the model's tests
* ------------------------------------------------------------------
* Across each FET one capacitor (two on XM1, to be summed), one to VSS
* on txser_n1, one to a gate (left out), one between two stacks (left
* over) and one from a deep n-well to VSS.
.subckt gastack_core TX RX ANT GA BA GB BB VDD VSS TXSH_VSS RXSH_VSS
XM1 ANT txser_g1 txser_n1 TXSER_B1 sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=100
C0  ANT      txser_n1 100f
C1  txser_n1 ANT      38f
C2  txser_n1 TX       120f
C3  RX       rxsh_n1  40f
C4  rxsh_n1  RXSH_VSS 41f
C5  ANT      rxser_n1 101f
C6  rxser_n1 RX       121f
C7  TX       txsh_n1  42f
C8  txsh_n1  TXSH_VSS 43f
C9  txser_n1 VSS      7f
C10 txser_n1 txser_g1 30f
C11 txser_n1 rxser_n1 0.5f
C12 TXSER_DNW VSS     6f
C13 ANT      TXSER_DNW 4f
X1  a_1 a_2 VSS sky130_fd_pr__res_high_po_0p35 l=24.16
X2  a_2 a_3 VSS sky130_fd_pr__res_high_po_0p35 l=24.16
C14 a_2      VSS      2f
C15 a_2      GA       1f
.ends gastack_core
