================================
driver_device_voltage, attempt 1
================================

Row driver_device_voltage (drv.dev_ratio, at most 1.0).

ON and OFF through the controller's buf_1 cells in place of 0.2 ns edges behind 1 kohm: drv.dev_ratio 1.0334 to 1.0457 at tt and 1.0729 to 1.0542 at ss_cold, NR to VSS (XMNH) (doc/notes/gastack_drv.rst, section 6).

Run: signoff sim signoff/gastack.toml drv --corner tt and --corner ss_cold, on a copy of the project with the change; schematic driver and shifter into the extracted switch.
