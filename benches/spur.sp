* spur: pump clock lines at ANT with no RF
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack.spice
* vdd is set by signoff for each corner and supply.

* ==================================================================
* Sequence
* ==================================================================
* Awake in TX mode from 0.2 us. ANT is recorded over 2 us from 1.2 us, as
* READY rises at typical, while the pump finishes its wake-up burst; the
* next burst is several microseconds later.
.param t_pd   = 0.2u
.param t_tx   = 1
.param t_rx   = 1
.param t_tone = 30n
.param a_tone = 0

* Controls, with 1 ns edges
vpd   pd_s   0 pwl(0 {vdd} {t_pd} {vdd} {t_pd + t_edge} 0)
vtxen txen_s 0 {vdd}

.include include/macro_ports.spice

* A tight truncation error: at the default the time step runs through the
* controller's clock edges, and its flops misfire (design note 1.2). The
* devices deck also tightens chgtol (design note 1.9), which doubles the
* run time; here the sequence is checked by this deck's own figures,
* which a misfire upsets.
.option trtol=1
.param t_step  = 0.5n
.param t_start = 1.2u
.param t_end   = 3.2u
.tran {t_step} {t_end} {t_start}
.csparam samples = {(t_end - t_start)/t_step + 1}
.save v(ant)

* ==================================================================
* Spectrum
* ==================================================================
* The Hann-windowed FFT is scaled back by the zero padding it adds. Every
* line from 5 MHz to 1 GHz is a pump or clock line, since no RF is applied.
.control
run
linearize v(ant)
fft v(ant)
let magnitude = mag(v(ant))
let lowest = floor(5e6/real(frequency[1]))
let top = length(magnitude) - 1
let padded = 2*top/samples
let line = vecmax(magnitude[$&lowest,$&top])*padded
let spur_dbm = 10*log10(line*line/2/50/1e-3)
print spur_dbm
quit
.endc
.end
