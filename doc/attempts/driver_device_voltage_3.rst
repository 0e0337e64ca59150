================================
driver_device_voltage, attempt 3
================================

Row driver_device_voltage (drv.dev_ratio, at most 1.0).

8 fF MIM on each of NR, PUB and OFFB: 1.0513 to 1.0328 at tt and 1.0770 to 1.0471 at ss_cold, the peak moved to the buf_1 output ON, 76 mV above VDD.

Run: signoff sim signoff/gastack.toml drv --corner tt and --corner ss_cold, on a copy of the project with the change; schematic driver and shifter into the extracted switch.
