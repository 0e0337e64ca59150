* ffiv_leak.spice   10 kohm from drain to source, which never crosses
.subckt ffiv_leak d g s b
R1 d s 10k
R2 g s 1meg
R3 b s 1meg
.ends ffiv_leak
