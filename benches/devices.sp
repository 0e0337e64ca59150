* devices: device voltages of the bias blocks over a whole sequence
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack.spice
.include ../cells/gastack_ctrl_cells.spice
* vdd is set by signoff for each corner and supply.

* ==================================================================
* Sequence
* ==================================================================
* Sleep, wake in TX mode, change to RX and back to TX, then sleep again
* from the regulated rail. Every node is kept for the post-processor,
* which checks each driver, level shifter, pump and clamp device.
.param t_pd    = 0.2u
.param t_change = 2.5u
.param t_back  = 3.3u
.param t_sleep = 4.1u
.param t_tx    = 1
.param t_rx    = 1
.param t_tone  = 30n
.param a_tone  = 0

vpd   pd_s   0 pwl(0 {vdd} {t_pd} {vdd} {t_pd + t_edge} 0 {t_sleep} 0 {t_sleep + t_edge} {vdd})
vtxen txen_s 0 pwl(0 {vdd} {t_change} {vdd} {t_change + t_edge} 0 {t_back} 0 {t_back + t_edge} {vdd})

.include include/macro_ports.spice

* A tight truncation error on small charges: a flop's inner nodes hold a
* few fC, under ngspice's default chgtol of 10 fC, so at the defaults the
* time step runs through the controller's clock edges and its flops
* misfire (design notes 1.2 and 1.9).
.option trtol=1 chgtol=1e-16
.tran 1n 4.8u

.control
run
write devices.raw
quit
.endc
.end
