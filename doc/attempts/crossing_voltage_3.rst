===========================
crossing_voltage, attempt 3
===========================

Row crossing_voltage (system.dev_cross_ratio, at most 1.0).

As the second, with N2's gate capacitor raised from 200 to 800 fF: 1.0051 at tt (P2 gate to source) and 1.0330 at ss_cold.

Run: signoff sim signoff/gastack.toml system --corner tt and --corner ss_cold, on copies of the project with the change; schematic bias blocks, extracted core.
