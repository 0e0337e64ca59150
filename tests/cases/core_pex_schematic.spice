* core_pex_schematic.spice   ports of the core for the core_pex tests
.subckt gastack_core ANT G1 VSS SH_VSS B1 DNW
.ends gastack_core
