===========================
crossing_voltage, attempt 2
===========================

Row crossing_voltage (system.dev_cross_ratio, at most 1.0).

1 pF MIM from each gate line to VSS at its driver: 1.0120 to 1.0058 at tt and 1.0126 to 1.0330 at ss_cold, where P2 saw M at VDD with G still below VSS at wake.

Run: signoff sim signoff/gastack.toml system --corner tt and --corner ss_cold, on copies of the project with the change; schematic bias blocks, extracted core.
