===============================
float_fet_prediction, attempt 3
===============================

Row float_fet_prediction (ffiv.p1db_error_db, at most 1 dB).

The shunt unit at NEG of -0.78 VDD, the regulation level, where the off FET sits deeper below threshold and its leakage past the knee is steeper: ffiv.p1db_error_db 3.73 dB at tt. Not kept. A further run with the FET across the 50 ohm source and no load (ngspice defaults in place of signoff's start-up file, so only indicative) gave about 2.8 dB.

Run: signoff sim signoff/gastack.toml ffiv --corner tt on a copy of the project with the off level changed; extracted core.

The gap is the method's on this device. Past its knee the nfet_01v8 unit leaks by channel conduction that grows over volts, not by the abrupt breakdown of the reference paper's SOI FET, so on the line it draws its peak current only near the crests and the fundamental of that current is far below the peak that the 0.109 V_DS/R_S line is compared with (2.75 dB at tt). The floating gate and body also follow only 82 % and 87 % of the half swing, which adds 1.1 dB (doc/notes/ffiv.rst, section 4).
