* ffiv_no_ends.spice   a subcircuit that is never closed
.subckt ffiv_no_ends d g s b
R1 d g 100
