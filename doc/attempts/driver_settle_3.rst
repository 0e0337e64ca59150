========================
driver_settle, attempt 3
========================

Row driver_settle (drv.settle_ns, at most 170 ns).

Drain-source resistors of 50 kohm in place of 100 kohm, schematic core: 246.2 to 215.0 ns at ss_hot, the middle series body still last.

Run: signoff sim signoff/gastack.toml drv --corner ss_hot, on a copy of the project with the change (with --schematic for the core changes, against the unchanged schematic core at 246.2 ns); schematic driver.
