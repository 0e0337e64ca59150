=========================
device_voltage, attempt 1
=========================

Row device_voltage (system.dev_ratio, at most 1.0).

Level shifter rebuilt without its kick capacitors: system.dev_ratio 1.375 to 1.036 at ff_hot, 1.98 V (doc/notes/gastack.rst, note 1.11).

Run: the whole-macro device runs recorded in doc/notes/gastack.rst, note 1.11 (schematic bias blocks; no run folder of them was kept).
