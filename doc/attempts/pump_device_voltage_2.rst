==============================
pump_device_voltage, attempt 2
==============================

Row pump_device_voltage (pump.dev_ratio, at most 1.0).

8 fF MIM from AWK to VSS: 1.0463 to 1.0280 at tt and 1.0515 to 1.0301 at ss_cold.

Run: signoff sim signoff/gastack.toml pump --corner tt and --corner ss_cold, each change on top of the one before; schematic pump and shifter.
