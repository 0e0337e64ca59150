gastack_det design notes
========================

1 Design
--------

gastack_det compares two taps of one res_high_po divider between VDD and
NEG with the switching point of CMOS inverters. A tap at a fraction a of
the string, counted from NEG, crosses the switching point m VDD when NEG
is at -x VDD with x = (a - m)/(1 - a). The divider ratio is set by
resistor counts, and m is close to a fixed fraction of VDD, so both trips
scale with VDD. An error in m reaches x multiplied by 1/(1 - a), which is
2.7 for RDY and 3.0 for REG.

The first stage of each threshold is an lvt nfet and lvt pfet pair with
6 um channels (m near 0.40). The lvt pair keeps near 0.2 uA at the trip
at ss and -20 C, where standard pfets fall into subthreshold, and of the
pairs that were compared it moves least with VDD and temperature
together. A 1 um second stage limits crossover while the first stage
hovers at its trip, and a small inverter drives the output.

The string is 2.4 Mohm, which keeps the current drawn from NEG under
2 uA at -0.84 VDD and 1.98 V. Two segments near the VDD end set the
hysteresis. Each is shorted by a pfet while its output is low. Shorting
186 kohm moves the RDY release to near -0.39 VDD, and shorting 8 kohm
gives REG about 25 mV of hysteresis at tt. A 33 fF cap_mim_m3_1 from each
tap to NEG makes the divider roughly compensated, so the taps follow fast
moves of NEG.

While EN is low the head of the string is opened by a pfet pair whose
middle node a keeper holds at VSS, and the taps follow NEG. The first
stages run from a switched supply that falls to VSS in sleep, and their
pfet wells sit on that supply, so no oxide sees more than VDD while the
taps are below VSS. The hysteresis switch wells sit on the keeper node
for the same reason. After EN rises the outputs are held low for 0.2 to
0.5 us, because the taps start at NEG and read as a deep rail until the
string has charged. The blanking is 2.3 to 3.5 times the longest false
pulse seen without it.

2 Ports
-------

The ports are listed in the following table.

=====  =========  ====================================================
Port   Direction  Function
=====  =========  ====================================================
VDD    supply     1.62 to 1.98 V
VSS    supply     ground
NEG    input      negative rail, 0 to -VDD
EN     input      high enables, low opens the string and clears outputs
RDY    output     high once NEG is past the ready trip, with hysteresis
REG    output     high while NEG is past the regulation level
=====  =========  ====================================================

3 Main sizes
------------

The sizes that set the figures are given in the following table.

====================  ================================  ==========================================
Part                  Size                              Reason
====================  ================================  ==========================================
lower leg             14 x 0.35/97.50 um res_high_po    1.37 Mohm, sets the RDY tap
between the taps      2 x 0.35/111.92 um                225 kohm, spaces the two trips
upper leg             6 x 0.35/102.45 um                618 kohm, sets the REG tap
RDY hysteresis        2 x 0.35/92.71 um                 186 kohm, release near -0.39 VDD
REG hysteresis        0.35/7.28 um                      8 kohm, about 25 mV at tt
first stage           nfet_01v8_lvt 0.5/6, pfet lvt     trip near 0.40 VDD, 0.7 uA at tt
                      0.42/6 um
second stage          nfet and pfet 0.42/1 um           low crossover near the trip
speed-up capacitors   cap_mim_m3_1 3.9 x 3.9 um         33 fF, the tap's load times (1-a)/a
blanking timer        pfet 0.42/7.5 um into a 0.8 pF    0.2 to 0.5 us after EN rises
                      pfet gate capacitor
====================  ================================  ==========================================

4 Results
---------

The testbench (benches/det.sp) drives NEG through 10 kohm, from 0 to
-0.95 VDD and back, at about 0.055 VDD/us across both windows, then holds
it at -0.78 VDD. RDY and REG each drive a sky130_fd_sc_hd__dfrtp_1 D pin.
Levels are depths of NEG over VDD, read where the output crosses VDD/2.
det_neg_ua is taken where NEG passes -0.84 VDD, det_active_ua over the
last microsecond of the hold, and det_sleep_ua over the last microsecond
after EN falls. The schematic figures at the four corners are given in
the following table.

=======  ========  ===========  ========  ===========  ==========  ======  =========  ========
Corner   rdy_trip  rdy_release  reg_trip  reg_release  reg_margin  neg_ua  active_ua  sleep_ua
=======  ========  ===========  ========  ===========  ==========  ======  =========  ========
tt       0.581     0.394        0.784     0.760        0.203       1.38    2.03       0.001
ss_hot   0.560     0.372        0.761     0.733        0.201       1.09    1.37       0.002
ss_cold  0.582     0.390        0.786     0.756        0.204       1.15    1.34       0.000
ff_hot   0.572     0.388        0.774     0.752        0.202       1.66    3.03       0.132
=======  ========  ===========  ========  ===========  ==========  ======  =========  ========

The table and the mismatch table below were taken with the first string
(lower leg 14 x 98.11 um, upper leg 6 x 102.2 um). In the whole macro the
pump ran on for the synchroniser's clocks after REG rose and took NEG to
0.853 VDD at ss_hot and 0.865 VDD at ss_cold, past the 0.84 VDD of the
plan. About 8.5 kohm moved from the lower leg to the upper leg moves both
trips about 0.018 VDD shallower. With it, ``signoff sim signoff/gastack.toml det``
(schematic, four corners) gave rdy_trip 0.545 (ss_hot) to 0.567, reg_trip
0.743 (ss_hot) to 0.768, reg_margin 0.198 to 0.201, and at most 1.66 uA
from NEG (ff_hot); the 40 mismatch samples of the rows gave reg_margin
0.185 at the least. The README gives the figures of the sign-off run.

The ramp reads each level 0.005 to 0.007 VDD past its DC value. For a
NEG slope of 0.5 V/us, REG rises 75 ns (tt) to 100 ns (ss_cold) after NEG
passes its slow-ramp level, and for 1 V/us RDY rises 50 to 70 ns late.
The sleep current at ff_hot is leakage.

The fixed-seed mismatch samples are summarised in the following table.

=============  =======  ===============  ===============  ===============
Corner         Samples  rdy_trip         reg_trip         reg_margin
=============  =======  ===============  ===============  ===============
tt             5        0.577 to 0.584   0.780 to 0.796   0.198 to 0.215
ss_cold        10       0.574 to 0.591   0.776 to 0.800   0.191 to 0.221
=============  =======  ===============  ===============  ===============

Since then 6.9 kohm moved from the upper leg to the pair between the taps,
which puts REG 0.015 VDD deeper and leaves RDY where it was (whole-macro
notes, 1.12). ``signoff sim signoff/gastack.toml det`` (schematic) gave
reg_trip 0.780 (tt), 0.758 (ss_hot), 0.783 (ss_cold) and 0.770 (ff_hot),
with rdy_trip unchanged, and at ff, 1.62 V and 85 C 0.734 at nominal and
0.725 to 0.747 over ten mismatch samples, rdy_trip 0.518 to 0.533.

Before that change, at the supply crossings, ff at 1.62 V and 85 C gave 0.539, 0.357, 0.738
and 0.714 (RDY trip, RDY release, REG trip, REG release), and ss at
1.98 V and -20 C gives 0.613, 0.422, 0.820 and 0.796. Passives at the
corner opposite the transistors were not run. A transient at ff, 1.98 V
and 85 C that holds NEG at -1.98 V while EN falls keeps every terminal
pair and well junction within VDD, apart from edge overshoot of up to
0.15 V at the logic stages.

5 Problems met in the first cut
-------------------------------

The first threshold stage, a standard nfet and pfet of 0.5/10 um, tripped
near 0.37 VDD but drew under 0.1 uA at its trip (10 nA at ss and -20 C),
so it lagged a 0.1 VDD/us ramp by about 0.6 us and read both trips 0.05
VDD too deep. Shorter lvt devices and the speed-up capacitors cut the lag
to the figures above.

With an nfet and an lvt pfet (0.5/4 and 0.42/4 um) the trips held at the
four corners, but the regulation level fell to 0.716 VDD at ff, 1.62 V
and 85 C, because m rose at low supply. The lvt pair at 6 um moves less
with VDD and keeps both supply crossings inside the windows.

When EN rose, RDY and REG pulsed high for 50 to 140 ns while the string
charged from NEG, which a synchroniser could pass as a false ready. The
blanking timer now holds both outputs low until the taps have settled.

With NEG at -VDD and EN low, the hysteresis switch wells on VDD saw 2.9 V
of junction reverse bias, and an nfet gate capacitor in the blanking timer
let its node swing below VSS when EN rose. The wells moved to the keeper
node and the capacitor became a pfet gate to VDD.

A 20 um blanking pfet fell in a model bin whose ss card has a negative
pclm. ngspice stops on it unless model checks are off, as they are in the
sign-off runs. Two 7.5 um devices in series then gave a floating middle
node that the simulator drove to -25 V on the EN edge. One 7.5 um device
with a larger capacitor replaced both.
