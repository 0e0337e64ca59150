* ffiv_garbled.spice   a resistor without its second node or value
.subckt ffiv_garbled d g s b
R1 d
.ends ffiv_garbled
