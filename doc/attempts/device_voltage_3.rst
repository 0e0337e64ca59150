=========================
device_voltage, attempt 3
=========================

Row device_voltage (system.dev_ratio, at most 1.0).

20 fF MIM on NR, NRB, PU, PUB and NB1 of both drivers, slower decode edges: 1.0366 to 1.0368 at ff_hot, the peak unchanged in the pump.

Run: signoff sim signoff/gastack.toml system --corner ff_hot (1.98 V), on a copy of the project with the capacitors added to gastack_drv; schematic bias blocks, extracted core.
