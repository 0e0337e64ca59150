==============================
pump_device_voltage, attempt 3
==============================

Row pump_device_voltage (pump.dev_ratio, at most 1.0).

8 fF MIM on SLEEP as well, kept: 1.0280 to 1.0151 at tt and 1.0301 to 1.0169 at ss_cold, XMNA drain to source as SLEEP's edge passes.

Run: signoff sim signoff/gastack.toml pump --corner tt and --corner ss_cold, each change on top of the one before; schematic pump and shifter.
