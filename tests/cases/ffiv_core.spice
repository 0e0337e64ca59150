* ffiv_core.spice   extraction-style core lines for the unit-FET tests
.subckt core TX ANT GA GB VSS B1 B2
XM3 ANT ga_1 n1 B1 sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=100 ad=100.74 as=99
+ pd=645.58 ps=633
XM17 TX gb_1 n2 B2 sky130_fd_pr__nfet_01v8 w=199.92 l=0.15 nf=34 ad=34.692 as=32.9868 pd=223.48 ps=211.14 $ shunt unit
XM18 n2 gb_2 n3 B2 sky130_fd_pr__nfet_01v8 w=199.92 l=0.15 nf=34 ad=34.692 as=32.9868 pd=223.48 ps=211.14
XM19 n3 gb_2 VSS B2 sky130_fd_pr__nfet_01v8 w=199.92 l=0.15 nf=34 ad=34.692 as=32.9868 pd=223.48 ps=211.14
X40 a_1 gb_1 VSS sky130_fd_pr__res_high_po_0p35 l=24.16
X41 a_2 gb_3 VSS sky130_fd_pr__res_high_po_0p35 l=24.16
.ends core
