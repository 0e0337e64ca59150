===============================
float_fet_prediction, attempt 2
===============================

Row float_fet_prediction (ffiv.p1db_error_db, at most 1 dB).

The hot-end FET of the RX series stack (w = 600 um, nf = 100) in place of the shunt unit, at the same off level and in the same through line, to see whether the unit's size and its share of well capacitance move the gap: ffiv.p1db_error_db 3.10 dB at tt. Not kept.

Run: signoff sim signoff/gastack.toml ffiv --corner tt on a copy of the project with the bench's unit changed; extracted core.

The gap is the method's on this device. Past its knee the nfet_01v8 unit leaks by channel conduction that grows over volts, not by the abrupt breakdown of the reference paper's SOI FET, so on the line it draws its peak current only near the crests and the fundamental of that current is far below the peak that the 0.109 V_DS/R_S line is compared with (2.75 dB at tt). The floating gate and body also follow only 82 % and 87 % of the half swing, which adds 1.1 dB (doc/notes/ffiv.rst, section 4).
