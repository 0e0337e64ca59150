==============================
pump_device_voltage, attempt 1
==============================

Row pump_device_voltage (pump.dev_ratio, at most 1.0).

SLEEP through the controller's buf_1 cell in place of an ideal edge: pump.dev_ratio 1.0207 to 1.0463 at tt and 1.0324 to 1.0515 at ss_cold, AWK to VSS (doc/notes/gastack_pump.rst).

Run: signoff sim signoff/gastack.toml pump --corner tt and --corner ss_cold, each change on top of the one before; schematic pump and shifter.
