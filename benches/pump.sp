gastack_pump bench: start-up, load, no-load level and sleep clamp
* ------------------------------------------------------------------
* pump.sp        charge pump and sleep clamp testbench
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gastack_shift.spice
.include ../cells/gastack_pump.spice

* vdd is set by signoff for each corner and supply.

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
Vdd  vdd  0    {vdd}
Vss  vss  0    0

* ------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------
* 20 MHz, 100 ps edges, 0.5 ns with both low, through 50 ohm. Parked
* with PH1 high and PH2 low at 4.5 us, as the oscillator leaves them.
Vph1 p1s  0    pwl(
+ 0.00n 0 0.50n 0 0.60n {vdd} 25.00n {vdd} 25.10n 0 50.50n 0
+ 50.60n {vdd} 75.00n {vdd} 75.10n 0 100.50n 0 100.60n {vdd} 125.00n {vdd}
+ 125.10n 0 150.50n 0 150.60n {vdd} 175.00n {vdd} 175.10n 0 200.50n 0
+ 200.60n {vdd} 225.00n {vdd} 225.10n 0 250.50n 0 250.60n {vdd} 275.00n {vdd}
+ 275.10n 0 300.50n 0 300.60n {vdd} 325.00n {vdd} 325.10n 0 350.50n 0
+ 350.60n {vdd} 375.00n {vdd} 375.10n 0 400.50n 0 400.60n {vdd} 425.00n {vdd}
+ 425.10n 0 450.50n 0 450.60n {vdd} 475.00n {vdd} 475.10n 0 500.50n 0
+ 500.60n {vdd} 525.00n {vdd} 525.10n 0 550.50n 0 550.60n {vdd} 575.00n {vdd}
+ 575.10n 0 600.50n 0 600.60n {vdd} 625.00n {vdd} 625.10n 0 650.50n 0
+ 650.60n {vdd} 675.00n {vdd} 675.10n 0 700.50n 0 700.60n {vdd} 725.00n {vdd}
+ 725.10n 0 750.50n 0 750.60n {vdd} 775.00n {vdd} 775.10n 0 800.50n 0
+ 800.60n {vdd} 825.00n {vdd} 825.10n 0 850.50n 0 850.60n {vdd} 875.00n {vdd}
+ 875.10n 0 900.50n 0 900.60n {vdd} 925.00n {vdd} 925.10n 0 950.50n 0
+ 950.60n {vdd} 975.00n {vdd} 975.10n 0 1000.50n 0 1000.60n {vdd} 1025.00n {vdd}
+ 1025.10n 0 1050.50n 0 1050.60n {vdd} 1075.00n {vdd} 1075.10n 0 1100.50n 0
+ 1100.60n {vdd} 1125.00n {vdd} 1125.10n 0 1150.50n 0 1150.60n {vdd} 1175.00n {vdd}
+ 1175.10n 0 1200.50n 0 1200.60n {vdd} 1225.00n {vdd} 1225.10n 0 1250.50n 0
+ 1250.60n {vdd} 1275.00n {vdd} 1275.10n 0 1300.50n 0 1300.60n {vdd} 1325.00n {vdd}
+ 1325.10n 0 1350.50n 0 1350.60n {vdd} 1375.00n {vdd} 1375.10n 0 1400.50n 0
+ 1400.60n {vdd} 1425.00n {vdd} 1425.10n 0 1450.50n 0 1450.60n {vdd} 1475.00n {vdd}
+ 1475.10n 0 1500.50n 0 1500.60n {vdd} 1525.00n {vdd} 1525.10n 0 1550.50n 0
+ 1550.60n {vdd} 1575.00n {vdd} 1575.10n 0 1600.50n 0 1600.60n {vdd} 1625.00n {vdd}
+ 1625.10n 0 1650.50n 0 1650.60n {vdd} 1675.00n {vdd} 1675.10n 0 1700.50n 0
+ 1700.60n {vdd} 1725.00n {vdd} 1725.10n 0 1750.50n 0 1750.60n {vdd} 1775.00n {vdd}
+ 1775.10n 0 1800.50n 0 1800.60n {vdd} 1825.00n {vdd} 1825.10n 0 1850.50n 0
+ 1850.60n {vdd} 1875.00n {vdd} 1875.10n 0 1900.50n 0 1900.60n {vdd} 1925.00n {vdd}
+ 1925.10n 0 1950.50n 0 1950.60n {vdd} 1975.00n {vdd} 1975.10n 0 2000.50n 0
+ 2000.60n {vdd} 2025.00n {vdd} 2025.10n 0 2050.50n 0 2050.60n {vdd} 2075.00n {vdd}
+ 2075.10n 0 2100.50n 0 2100.60n {vdd} 2125.00n {vdd} 2125.10n 0 2150.50n 0
+ 2150.60n {vdd} 2175.00n {vdd} 2175.10n 0 2200.50n 0 2200.60n {vdd} 2225.00n {vdd}
+ 2225.10n 0 2250.50n 0 2250.60n {vdd} 2275.00n {vdd} 2275.10n 0 2300.50n 0
+ 2300.60n {vdd} 2325.00n {vdd} 2325.10n 0 2350.50n 0 2350.60n {vdd} 2375.00n {vdd}
+ 2375.10n 0 2400.50n 0 2400.60n {vdd} 2425.00n {vdd} 2425.10n 0 2450.50n 0
+ 2450.60n {vdd} 2475.00n {vdd} 2475.10n 0 2500.50n 0 2500.60n {vdd} 2525.00n {vdd}
+ 2525.10n 0 2550.50n 0 2550.60n {vdd} 2575.00n {vdd} 2575.10n 0 2600.50n 0
+ 2600.60n {vdd} 2625.00n {vdd} 2625.10n 0 2650.50n 0 2650.60n {vdd} 2675.00n {vdd}
+ 2675.10n 0 2700.50n 0 2700.60n {vdd} 2725.00n {vdd} 2725.10n 0 2750.50n 0
+ 2750.60n {vdd} 2775.00n {vdd} 2775.10n 0 2800.50n 0 2800.60n {vdd} 2825.00n {vdd}
+ 2825.10n 0 2850.50n 0 2850.60n {vdd} 2875.00n {vdd} 2875.10n 0 2900.50n 0
+ 2900.60n {vdd} 2925.00n {vdd} 2925.10n 0 2950.50n 0 2950.60n {vdd} 2975.00n {vdd}
+ 2975.10n 0 3000.50n 0 3000.60n {vdd} 3025.00n {vdd} 3025.10n 0 3050.50n 0
+ 3050.60n {vdd} 3075.00n {vdd} 3075.10n 0 3100.50n 0 3100.60n {vdd} 3125.00n {vdd}
+ 3125.10n 0 3150.50n 0 3150.60n {vdd} 3175.00n {vdd} 3175.10n 0 3200.50n 0
+ 3200.60n {vdd} 3225.00n {vdd} 3225.10n 0 3250.50n 0 3250.60n {vdd} 3275.00n {vdd}
+ 3275.10n 0 3300.50n 0 3300.60n {vdd} 3325.00n {vdd} 3325.10n 0 3350.50n 0
+ 3350.60n {vdd} 3375.00n {vdd} 3375.10n 0 3400.50n 0 3400.60n {vdd} 3425.00n {vdd}
+ 3425.10n 0 3450.50n 0 3450.60n {vdd} 3475.00n {vdd} 3475.10n 0 3500.50n 0
+ 3500.60n {vdd} 3525.00n {vdd} 3525.10n 0 3550.50n 0 3550.60n {vdd} 3575.00n {vdd}
+ 3575.10n 0 3600.50n 0 3600.60n {vdd} 3625.00n {vdd} 3625.10n 0 3650.50n 0
+ 3650.60n {vdd} 3675.00n {vdd} 3675.10n 0 3700.50n 0 3700.60n {vdd} 3725.00n {vdd}
+ 3725.10n 0 3750.50n 0 3750.60n {vdd} 3775.00n {vdd} 3775.10n 0 3800.50n 0
+ 3800.60n {vdd} 3825.00n {vdd} 3825.10n 0 3850.50n 0 3850.60n {vdd} 3875.00n {vdd}
+ 3875.10n 0 3900.50n 0 3900.60n {vdd} 3925.00n {vdd} 3925.10n 0 3950.50n 0
+ 3950.60n {vdd} 3975.00n {vdd} 3975.10n 0 4000.50n 0 4000.60n {vdd} 4025.00n {vdd}
+ 4025.10n 0 4050.50n 0 4050.60n {vdd} 4075.00n {vdd} 4075.10n 0 4100.50n 0
+ 4100.60n {vdd} 4125.00n {vdd} 4125.10n 0 4150.50n 0 4150.60n {vdd} 4175.00n {vdd}
+ 4175.10n 0 4200.50n 0 4200.60n {vdd} 4225.00n {vdd} 4225.10n 0 4250.50n 0
+ 4250.60n {vdd} 4275.00n {vdd} 4275.10n 0 4300.50n 0 4300.60n {vdd} 4325.00n {vdd}
+ 4325.10n 0 4350.50n 0 4350.60n {vdd} 4375.00n {vdd} 4375.10n 0 4400.50n 0
+ 4400.60n {vdd} 4425.00n {vdd} 4425.10n 0 4450.50n 0 4450.60n {vdd} 4475.00n {vdd}
+ 4475.10n 0 4500.00n 0 4500.10n {vdd} )
Vph2 p2s  0    pwl(
+ 0.00n 0 25.60n 0 25.70n {vdd} 49.90n {vdd} 50.00n 0 75.60n 0
+ 75.70n {vdd} 99.90n {vdd} 100.00n 0 125.60n 0 125.70n {vdd} 149.90n {vdd}
+ 150.00n 0 175.60n 0 175.70n {vdd} 199.90n {vdd} 200.00n 0 225.60n 0
+ 225.70n {vdd} 249.90n {vdd} 250.00n 0 275.60n 0 275.70n {vdd} 299.90n {vdd}
+ 300.00n 0 325.60n 0 325.70n {vdd} 349.90n {vdd} 350.00n 0 375.60n 0
+ 375.70n {vdd} 399.90n {vdd} 400.00n 0 425.60n 0 425.70n {vdd} 449.90n {vdd}
+ 450.00n 0 475.60n 0 475.70n {vdd} 499.90n {vdd} 500.00n 0 525.60n 0
+ 525.70n {vdd} 549.90n {vdd} 550.00n 0 575.60n 0 575.70n {vdd} 599.90n {vdd}
+ 600.00n 0 625.60n 0 625.70n {vdd} 649.90n {vdd} 650.00n 0 675.60n 0
+ 675.70n {vdd} 699.90n {vdd} 700.00n 0 725.60n 0 725.70n {vdd} 749.90n {vdd}
+ 750.00n 0 775.60n 0 775.70n {vdd} 799.90n {vdd} 800.00n 0 825.60n 0
+ 825.70n {vdd} 849.90n {vdd} 850.00n 0 875.60n 0 875.70n {vdd} 899.90n {vdd}
+ 900.00n 0 925.60n 0 925.70n {vdd} 949.90n {vdd} 950.00n 0 975.60n 0
+ 975.70n {vdd} 999.90n {vdd} 1000.00n 0 1025.60n 0 1025.70n {vdd} 1049.90n {vdd}
+ 1050.00n 0 1075.60n 0 1075.70n {vdd} 1099.90n {vdd} 1100.00n 0 1125.60n 0
+ 1125.70n {vdd} 1149.90n {vdd} 1150.00n 0 1175.60n 0 1175.70n {vdd} 1199.90n {vdd}
+ 1200.00n 0 1225.60n 0 1225.70n {vdd} 1249.90n {vdd} 1250.00n 0 1275.60n 0
+ 1275.70n {vdd} 1299.90n {vdd} 1300.00n 0 1325.60n 0 1325.70n {vdd} 1349.90n {vdd}
+ 1350.00n 0 1375.60n 0 1375.70n {vdd} 1399.90n {vdd} 1400.00n 0 1425.60n 0
+ 1425.70n {vdd} 1449.90n {vdd} 1450.00n 0 1475.60n 0 1475.70n {vdd} 1499.90n {vdd}
+ 1500.00n 0 1525.60n 0 1525.70n {vdd} 1549.90n {vdd} 1550.00n 0 1575.60n 0
+ 1575.70n {vdd} 1599.90n {vdd} 1600.00n 0 1625.60n 0 1625.70n {vdd} 1649.90n {vdd}
+ 1650.00n 0 1675.60n 0 1675.70n {vdd} 1699.90n {vdd} 1700.00n 0 1725.60n 0
+ 1725.70n {vdd} 1749.90n {vdd} 1750.00n 0 1775.60n 0 1775.70n {vdd} 1799.90n {vdd}
+ 1800.00n 0 1825.60n 0 1825.70n {vdd} 1849.90n {vdd} 1850.00n 0 1875.60n 0
+ 1875.70n {vdd} 1899.90n {vdd} 1900.00n 0 1925.60n 0 1925.70n {vdd} 1949.90n {vdd}
+ 1950.00n 0 1975.60n 0 1975.70n {vdd} 1999.90n {vdd} 2000.00n 0 2025.60n 0
+ 2025.70n {vdd} 2049.90n {vdd} 2050.00n 0 2075.60n 0 2075.70n {vdd} 2099.90n {vdd}
+ 2100.00n 0 2125.60n 0 2125.70n {vdd} 2149.90n {vdd} 2150.00n 0 2175.60n 0
+ 2175.70n {vdd} 2199.90n {vdd} 2200.00n 0 2225.60n 0 2225.70n {vdd} 2249.90n {vdd}
+ 2250.00n 0 2275.60n 0 2275.70n {vdd} 2299.90n {vdd} 2300.00n 0 2325.60n 0
+ 2325.70n {vdd} 2349.90n {vdd} 2350.00n 0 2375.60n 0 2375.70n {vdd} 2399.90n {vdd}
+ 2400.00n 0 2425.60n 0 2425.70n {vdd} 2449.90n {vdd} 2450.00n 0 2475.60n 0
+ 2475.70n {vdd} 2499.90n {vdd} 2500.00n 0 2525.60n 0 2525.70n {vdd} 2549.90n {vdd}
+ 2550.00n 0 2575.60n 0 2575.70n {vdd} 2599.90n {vdd} 2600.00n 0 2625.60n 0
+ 2625.70n {vdd} 2649.90n {vdd} 2650.00n 0 2675.60n 0 2675.70n {vdd} 2699.90n {vdd}
+ 2700.00n 0 2725.60n 0 2725.70n {vdd} 2749.90n {vdd} 2750.00n 0 2775.60n 0
+ 2775.70n {vdd} 2799.90n {vdd} 2800.00n 0 2825.60n 0 2825.70n {vdd} 2849.90n {vdd}
+ 2850.00n 0 2875.60n 0 2875.70n {vdd} 2899.90n {vdd} 2900.00n 0 2925.60n 0
+ 2925.70n {vdd} 2949.90n {vdd} 2950.00n 0 2975.60n 0 2975.70n {vdd} 2999.90n {vdd}
+ 3000.00n 0 3025.60n 0 3025.70n {vdd} 3049.90n {vdd} 3050.00n 0 3075.60n 0
+ 3075.70n {vdd} 3099.90n {vdd} 3100.00n 0 3125.60n 0 3125.70n {vdd} 3149.90n {vdd}
+ 3150.00n 0 3175.60n 0 3175.70n {vdd} 3199.90n {vdd} 3200.00n 0 3225.60n 0
+ 3225.70n {vdd} 3249.90n {vdd} 3250.00n 0 3275.60n 0 3275.70n {vdd} 3299.90n {vdd}
+ 3300.00n 0 3325.60n 0 3325.70n {vdd} 3349.90n {vdd} 3350.00n 0 3375.60n 0
+ 3375.70n {vdd} 3399.90n {vdd} 3400.00n 0 3425.60n 0 3425.70n {vdd} 3449.90n {vdd}
+ 3450.00n 0 3475.60n 0 3475.70n {vdd} 3499.90n {vdd} 3500.00n 0 3525.60n 0
+ 3525.70n {vdd} 3549.90n {vdd} 3550.00n 0 3575.60n 0 3575.70n {vdd} 3599.90n {vdd}
+ 3600.00n 0 3625.60n 0 3625.70n {vdd} 3649.90n {vdd} 3650.00n 0 3675.60n 0
+ 3675.70n {vdd} 3699.90n {vdd} 3700.00n 0 3725.60n 0 3725.70n {vdd} 3749.90n {vdd}
+ 3750.00n 0 3775.60n 0 3775.70n {vdd} 3799.90n {vdd} 3800.00n 0 3825.60n 0
+ 3825.70n {vdd} 3849.90n {vdd} 3850.00n 0 3875.60n 0 3875.70n {vdd} 3899.90n {vdd}
+ 3900.00n 0 3925.60n 0 3925.70n {vdd} 3949.90n {vdd} 3950.00n 0 3975.60n 0
+ 3975.70n {vdd} 3999.90n {vdd} 4000.00n 0 4025.60n 0 4025.70n {vdd} 4049.90n {vdd}
+ 4050.00n 0 4075.60n 0 4075.70n {vdd} 4099.90n {vdd} 4100.00n 0 4125.60n 0
+ 4125.70n {vdd} 4149.90n {vdd} 4150.00n 0 4175.60n 0 4175.70n {vdd} 4199.90n {vdd}
+ 4200.00n 0 4225.60n 0 4225.70n {vdd} 4249.90n {vdd} 4250.00n 0 4275.60n 0
+ 4275.70n {vdd} 4299.90n {vdd} 4300.00n 0 4325.60n 0 4325.70n {vdd} 4349.90n {vdd}
+ 4350.00n 0 4375.60n 0 4375.70n {vdd} 4399.90n {vdd} 4400.00n 0 4425.60n 0
+ 4425.70n {vdd} 4449.90n {vdd} 4450.00n 0 4475.60n 0 4475.70n {vdd} 4499.90n {vdd}
+ 4500.00n 0 )
Rph1 p1s  ph1  50
Rph2 p2s  ph2  50

* sleep request at 4.52 us, through the controller's output cell on its
* own rail
Vdc  vdc  0    {vdd}
Vslp slps 0    pwl(0 0 4.52u 0 4.5202u {vdd})
Rslp slps slpa 1k
XBSLP slpa vss vss vdc vdc sleep sky130_fd_sc_hd__buf_1

xdut vdd vss ph1 ph2 sleep neg gastack_pump

* ------------------------------------------------------------------
* Load on NEG
* ------------------------------------------------------------------
* 16 pF of drivers and core, and the 10 uA step used for R_EQ
XCL  neg  vss  sky130_fd_pr__cap_mim_m3_1 w=89.4 l=89.4
Il   vss  neg  pwl(0 0 3u 0 3.01u 10u 4.5u 10u 4.51u 0)

* Gear integration: the trapezoidal rule rings for a few steps after each
* fast edge and puts false overshoot on the logic nodes. A relative
* tolerance of 1e-4, because at the default the peaks of the logic edges
* depend on the steps taken, and dev_ratio moved by up to 1.7 %. With it
* a 10 ps step limit changes the figure by under 0.1 %.
.option method=gear reltol=1e-4

.control
set num_threads=1
tran 0.2n 6.52u
* every node, for the device-voltage post-processor
write pump.raw
let vt = v(vdd)[0]

* ------------------------------------------------------------------
* Start-up and levels
* ------------------------------------------------------------------
let vtrip = -0.66*vt
meas tran tch when v(neg)=$&vtrip fall=1
let charge_us = tch*1e6
print charge_us
meas tran vnl avg v(neg) from=2.8u to=3u
meas tran vld avg v(neg) from=4.3u to=4.5u
let neg_noload_ratio = -vnl/vt
print neg_noload_ratio
* R_EQ at 20 MHz, scaled to 12 MHz by the frequency ratio
let req_kohm = (vld - vnl)/10u*(20/12)/1k
print req_kohm

* ------------------------------------------------------------------
* Sleep
* ------------------------------------------------------------------
meas tran sleep_neg_v find v(neg) at=6.52u

* ------------------------------------------------------------------
* Supply current
* ------------------------------------------------------------------
* Phase drivers count while they source current, as the oscillator's
* buffers then draw it from VDD.
let iph = -i(vph1)*(-i(vph1) gt 0) - i(vph2)*(-i(vph2) gt 0)
let isup = -i(vdd) + iph
meas tran iact avg isup from=2u to=3u
meas tran islp avg isup from=6.3u to=6.5u
let pump_active_ua = iact*1e6
let pump_sleep_ua = abs(islp)*1e6
print pump_active_ua
print pump_sleep_ua

.endc
.end
