========================
driver_settle, attempt 1
========================

Row driver_settle (drv.settle_ns, at most 170 ns).

Body stage twice as wide (XMPO 12 um, XMNO 8 um): drv.settle_ns 250.5 to 243.3 ns at ss_hot, the middle series body last to settle (doc/notes/gastack_drv.rst, section 5).

Run: signoff sim signoff/gastack.toml drv --corner ss_hot, on a copy of the project with the change (with --schematic for the core changes, against the unchanged schematic core at 246.2 ns); schematic driver.
