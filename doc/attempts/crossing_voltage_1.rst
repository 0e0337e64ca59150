===========================
crossing_voltage, attempt 1
===========================

Row crossing_voltage (system.dev_cross_ratio, at most 1.0).

Ordered sleep entry, kept: system.dev_cross_ratio 1.010 to 1.013 before, 1.0120 at tt and 1.0126 at ss_cold after, N2 drain to gate at the on to ground edge (doc/notes/gastack.rst, note 1.18).

Run: signoff sim signoff/gastack.toml system --corner tt and --corner ss_cold, on copies of the project with the change; schematic bias blocks, extracted core.
