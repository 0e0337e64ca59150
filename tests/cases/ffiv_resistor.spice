* ffiv_resistor.spice   100 ohm from drain to gate, a known crossing
.subckt ffiv_resistor d g s b
R1 d g 100
.ends ffiv_resistor
