================================
driver_device_voltage, attempt 2
================================

Row driver_device_voltage (drv.dev_ratio, at most 1.0).

8 fF MIM from NR to VSS: 1.0513 to 1.0347 at tt and 1.0770 to 1.0541 at ss_cold, the peak moved to PUB (XMNB1, XMPC).

Run: signoff sim signoff/gastack.toml drv --corner tt and --corner ss_cold, on a copy of the project with the change; schematic driver and shifter into the extracted switch.
