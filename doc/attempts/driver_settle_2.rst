========================
driver_settle, attempt 2
========================

Row driver_settle (drv.settle_ns, at most 170 ns).

Series body resistors of 15 kohm in place of 30 kohm, schematic core: 246.2 to 197.4 ns at ss_hot, the middle shunt body behind its 100 kohm then last.

Run: signoff sim signoff/gastack.toml drv --corner ss_hot, on a copy of the project with the change (with --schematic for the core changes, against the unchanged schematic core at 246.2 ns); schematic driver.
