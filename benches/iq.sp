Quiescent current at 50 uA load, high range then low range

.include ../cells/ldo_top.spice
.include board.spice
.include ramp.inc

* supplies and bias ramp from 0 in 5 us, enable at 30 us
vsupply vdd 0 pwl(0 0 5u {vdd})
vcore_supply vcore 0 pwl(0 0 5u {vcore})
ibias_source vdd ibias pwl(0 0 5u 1u)
vref_source vref_ideal 0 0.6
rref vref_ideal vref 10k
ven en_drive 0 pwl(0 0 30u 0 30.001u {vcore})
ren en_drive en 1k

* high range until 500 us, then hi1 and 1 us later hi0 drop, as the controller does
* The change of range lifts vout by about 15 mV, which only the 50 uA load brings
* back, so the low range is measured 450 us later.
vhi1 hi1_drive 0 pwl(0 {vcore} 500u {vcore} 500.001u 0)
rhi1 hi1_drive hi1 1k
vhi0 hi0_drive 0 pwl(0 {vcore} 501u {vcore} 501.001u 0)
rhi0 hi0_drive hi0 1k

xdut vdd 0 vcore vout vout vref ibias en hi1 hi0 ldo_top
xcap vout 0 mlcc esr=0.01
iload vout 0 pwl(0 0 30u 0 31u 50u)

* The supply current includes ibias, which the bench draws from vdd. While the
* start-up overshoot is still draining, the capacitor carries part of the load, so its
* current (1 uF times the mean slope of vout) is added back. The slope is printed too,
* because a figure read on a moving output is only as good as that correction.
.tran 20n 1000u 0 1u
.meas tran supply_hi avg i(vsupply) from=450u to=500u
.meas tran supply_lo avg i(vsupply) from=950u to=1000u
.meas tran early_hi avg v(vout) from=450u to=475u
.meas tran late_hi avg v(vout) from=475u to=500u
.meas tran early_lo avg v(vout) from=950u to=975u
.meas tran late_lo avg v(vout) from=975u to=1000u
.meas tran iq_hi_ua param='(-supply_hi - 50u - 1u*(late_hi - early_hi)/25u)*1e6'
.meas tran iq_lo_ua param='(-supply_lo - 50u - 1u*(late_lo - early_lo)/25u)*1e6'
.meas tran vout_slope_mv_100us param='abs(late_hi - early_hi)*1e4/2.5'
.meas tran vout_slope_mv_100us param='abs(late_lo - early_lo)*1e4/2.5'
.end
