=========================
device_voltage, attempt 2
=========================

Row device_voltage (system.dev_ratio, at most 1.0).

Ordered sleep entry, arms to ground at PD and SLEEP six clocks later: 1.0357 to 1.0366 at ff_hot, the peak still a logic input at a mode edge, the pump's SLEEP inverter (XMNA) at sleep entry (note 1.16).

Run: before, the recorded clean-clone check of the former controller (1.0357); after, signoff sim signoff/gastack.toml system --corner ff_hot (1.98 V); schematic bias blocks, extracted core.
