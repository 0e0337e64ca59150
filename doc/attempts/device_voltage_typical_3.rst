=================================
device_voltage_typical, attempt 3
=================================

Row device_voltage_typical (system.dev_ratio, at most 1.0).

Capacitor on the pump holder's gate, limiting its bootstrap: the holder from 1.04 to within the pump's 1.03, the peak left on the decode nodes of the drivers (note 1.11).

Run: the whole-macro device runs recorded in doc/notes/gastack.rst, note 1.11 (schematic bias blocks; no run folder of them was kept).
