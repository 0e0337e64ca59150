* ffiv_three_ports.spice   a device without its body port
.subckt ffiv_three_ports d g s
R1 d g 100
.ends ffiv_three_ports
