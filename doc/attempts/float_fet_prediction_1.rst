===============================
float_fet_prediction, attempt 1
===============================

Row float_fet_prediction (ffiv.p1db_error_db, at most 1 dB).

Single-tone reference on the hot-end FET of the TX shunt stack (w = 199.92 um, nf = 34, l = 0.15 um) across a 50 ohm through line, gate and body fed through the core's 100 kohm resistors from NEG at -0.50 VDD, the shallowest ready trip, each level held for eight bias time constants: ffiv.p1db_error_db 3.87 dB at tt, 4.35 at ss_hot, 4.06 at ss_cold and 3.65 at ff_hot (extraction 19.33 to 19.76 dBm, transient 23.41 to 23.68 dBm). Kept as the bench.

Run: signoff sim signoff/gastack.toml ffiv --corner C for each of the four corners; extracted core.

The gap is the method's on this device. Past its knee the nfet_01v8 unit leaks by channel conduction that grows over volts, not by the abrupt breakdown of the reference paper's SOI FET, so on the line it draws its peak current only near the crests and the fundamental of that current is far below the peak that the 0.109 V_DS/R_S line is compared with (2.75 dB at tt). The floating gate and body also follow only 82 % and 87 % of the half swing, which adds 1.1 dB (doc/notes/ffiv.rst, section 4).
