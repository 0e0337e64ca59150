gastack core well junctions against the kit's diodes
* ------------------------------------------------------------------
* core_wells.sp   wrapped extracted wells against the kit's diodes
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack_switch.spice

* vdd is set by signoff for each corner and supply. deep selects the
* p-wells' reverse bias: VDD (on, body at VSS) or 1.84 VDD (off, body at
* NEG = -0.84 VDD, the deepest regulated level). The deep n-wells sit at
* VDD in every mode, and at -0.6 V for the forward check.
.param deep      = 0
.param body      = {-0.84*vdd*deep}
.param dnw_level = {vdd}
.param drive_well = 1
.param drive_series_dnw = 0
.param drive_shunt_dnw = 0

* ==================================================================
* Core, its junctions and the kit's diodes for the drawn wells
* ==================================================================
Xcore tx rx ant ga ba gb bb vdd vss txsh_vss rxsh_vss
+ txser_b1 txser_b2 txser_b3 txser_b4 txser_b5 txser_dnw
+ rxsh_b1 rxsh_b2 rxsh_b3 rxsh_b4 rxsh_b5 rxsh_dnw
+ rxser_b1 rxser_b2 rxser_b3 rxser_b4 rxser_b5 rxser_dnw
+ txsh_b1 txsh_b2 txsh_b3 txsh_b4 txsh_b5 txsh_dnw
+ gastack_core
Xjunctions vss
+ txser_b1 txser_b2 txser_b3 txser_b4 txser_b5 txser_dnw
+ rxsh_b1 rxsh_b2 rxsh_b3 rxsh_b4 rxsh_b5 rxsh_dnw
+ rxser_b1 rxser_b2 rxser_b3 rxser_b4 rxser_b5 rxser_dnw
+ txsh_b1 txsh_b2 txsh_b3 txsh_b4 txsh_b5 txsh_dnw
+ gastack_junctions

* Reference p-wells (50.01 by 8.44 um and 18.33 by 8.32 um) and deep
* n-wells with their n-well rings (53.01 by 51.44 um and 21.33 by 51.32 um)
Xref_ser   ref_ser_b   ref_ser_n   sky130_fd_pr__model__parasitic__diode_pw2dn area=422.084 perim=116.9
Xref_sh    ref_sh_b    ref_sh_n    sky130_fd_pr__model__parasitic__diode_pw2dn area=152.506 perim=53.3
Xref_sdnw  0           ref_sdnw    sky130_fd_pr__model__parasitic__diode_ps2dn area=2726.834 perim=208.9
Xref_hdnw  0           ref_hdnw    sky130_fd_pr__model__parasitic__diode_ps2dn area=1094.666 perim=145.3

* ==================================================================
* Bias
* ==================================================================
* Every port is held by a source, so each source's AC current is what
* reaches its node from the driven one. The middle well of each stack is
* measured; the end wells hold up to 0.8 fF more metal coupling to their
* deep n-well.
Vtx   tx   0 0
Vrx   rx   0 0
Vant  ant  0 0
Vga   ga   0 0
Vba   ba   0 0
Vgb   gb   0 0
Vbb   bb   0 0
Vvdd  vdd  0 {vdd}
Vvss  vss  0 0
Vtxsh_vss txsh_vss 0 0
Vrxsh_vss rxsh_vss 0 0
Vtxser_b1  txser_b1  0 dc {body}
Vtxser_b2  txser_b2  0 dc {body}
Vtxser_b3  txser_b3  0 dc {body} ac {drive_well}
Vtxser_b4  txser_b4  0 dc {body}
Vtxser_b5  txser_b5  0 dc {body}
Vtxser_dnw txser_dnw 0 dc {dnw_level} ac {drive_series_dnw}
Vrxsh_b1   rxsh_b1   0 dc {body}
Vrxsh_b2   rxsh_b2   0 dc {body}
Vrxsh_b3   rxsh_b3   0 dc {body}
Vrxsh_b4   rxsh_b4   0 dc {body}
Vrxsh_b5   rxsh_b5   0 dc {body}
Vrxsh_dnw  rxsh_dnw  0 dc {dnw_level}
Vrxser_b1  rxser_b1  0 dc {body}
Vrxser_b2  rxser_b2  0 dc {body}
Vrxser_b3  rxser_b3  0 dc {body}
Vrxser_b4  rxser_b4  0 dc {body}
Vrxser_b5  rxser_b5  0 dc {body}
Vrxser_dnw rxser_dnw 0 dc {dnw_level}
Vtxsh_b1   txsh_b1   0 dc {body}
Vtxsh_b2   txsh_b2   0 dc {body}
Vtxsh_b3   txsh_b3   0 dc {body} ac {drive_well}
Vtxsh_b4   txsh_b4   0 dc {body}
Vtxsh_b5   txsh_b5   0 dc {body}
Vtxsh_dnw  txsh_dnw  0 dc {dnw_level} ac {drive_shunt_dnw}

Vref_ser_b  ref_ser_b  0 dc {body} ac {drive_well}
Vref_ser_n  ref_ser_n  0 dc {dnw_level}
Vref_sh_b   ref_sh_b   0 dc {body} ac {drive_well}
Vref_sh_n   ref_sh_n   0 dc {dnw_level}
Vref_sdnw   ref_sdnw   0 dc {vdd} ac {drive_series_dnw}
Vref_hdnw   ref_hdnw   0 dc {vdd} ac {drive_shunt_dnw}

.control
option num_threads=1
* C in fF from the imaginary part of a source's current at 100 kHz,
* where the gate and drain-source resistors hold the inner nodes still.
let farads = 1e15/(2*pi*1e5)

* p-wells on (reverse bias VDD)
ac lin 1 1e5 1e5
let on_ser    = farads*abs(imag(i(vtxser_dnw)))
let on_ser_k  = farads*abs(imag(i(vref_ser_n)))
let on_sh     = farads*abs(imag(i(vtxsh_dnw)))
let on_sh_k   = farads*abs(imag(i(vref_sh_n)))

* p-wells off (reverse bias 1.84 VDD)
alterparam deep = 1
reset
ac lin 1 1e5 1e5
let off_ser   = farads*abs(imag(i(vtxser_dnw)))
let off_ser_k = farads*abs(imag(i(vref_ser_n)))
let off_sh    = farads*abs(imag(i(vtxsh_dnw)))
let off_sh_k  = farads*abs(imag(i(vref_sh_n)))

* Deep n-wells, one at a time, into VSS and the shunt straps' pins
alterparam deep = 0
alterparam drive_well = 0
alterparam drive_series_dnw = 1
reset
ac lin 1 1e5 1e5
let dnw_ser   = farads*abs(imag(i(vvss) + i(vtxsh_vss) + i(vrxsh_vss)))
let dnw_ser_k = farads*abs(imag(i(vref_sdnw)))
alterparam drive_series_dnw = 0
alterparam drive_shunt_dnw = 1
reset
ac lin 1 1e5 1e5
let dnw_sh    = farads*abs(imag(i(vvss) + i(vtxsh_vss) + i(vrxsh_vss)))
let dnw_sh_k  = farads*abs(imag(i(vref_hdnw)))

* Forward current of the middle p-wells at 0.6 V, bodies at VSS. The
* kit's diode is read on its cathode, away from its series resistance.
alterparam drive_shunt_dnw = 0
alterparam dnw_level = -0.6
reset
op
let err_fwd_ser = 100*abs(-i(vtxser_b3)/i(vref_ser_n) - 1)
let err_fwd_sh  = 100*abs(-i(vtxsh_b3)/i(vref_sh_n) - 1)
let forward_error_pct = (err_fwd_ser + err_fwd_sh + abs(err_fwd_ser - err_fwd_sh))/2
print i(vtxser_b3) i(vref_ser_n) i(vtxsh_b3) i(vref_sh_n)

* Worst error in percent
let err_on_ser  = 100*abs(ac1.on_ser/ac1.on_ser_k - 1)
let err_on_sh   = 100*abs(ac1.on_sh/ac1.on_sh_k - 1)
let err_off_ser = 100*abs(ac2.off_ser/ac2.off_ser_k - 1)
let err_off_sh  = 100*abs(ac2.off_sh/ac2.off_sh_k - 1)
let err_dnw_ser = 100*abs(ac3.dnw_ser/ac3.dnw_ser_k - 1)
let err_dnw_sh  = 100*abs(ac4.dnw_sh/ac4.dnw_sh_k - 1)
let worst_on  = (err_on_ser + err_on_sh + abs(err_on_ser - err_on_sh))/2
let worst_off = (err_off_ser + err_off_sh + abs(err_off_ser - err_off_sh))/2
let worst_dnw = (err_dnw_ser + err_dnw_sh + abs(err_dnw_ser - err_dnw_sh))/2
let worst_pw  = (worst_on + worst_off + abs(worst_on - worst_off))/2
let match_error_pct = (worst_pw + worst_dnw + abs(worst_pw - worst_dnw))/2
print err_on_ser err_on_sh err_off_ser err_off_sh err_dnw_ser err_dnw_sh
print err_fwd_ser err_fwd_sh
print match_error_pct
print forward_error_pct
.endc

.end
