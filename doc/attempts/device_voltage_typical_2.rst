=================================
device_voltage_typical, attempt 2
=================================

Row device_voltage_typical (system.dev_ratio, at most 1.0).

Gear integration in place of the trapezoidal rule: peak 2.0674 V to 2.0698 V at tt, 1.98 V, so the overshoot is not integration ringing (note 1.11).

Run: the whole-macro device runs recorded in doc/notes/gastack.rst, note 1.11 (schematic bias blocks; no run folder of them was kept).
