Static output at 50 uA, 5 mA and 50 mA in the high range, 50 uA and 5 mA in the low range

.include ../cells/ldo_top.spice
.include board.spice
.include ramp.inc

* supplies and bias ramp from 0 in 5 us, enable at 30 us in the high range at 50 uA
* then 5 mA, 50 mA and 5 mA, the low range at 5 mA, and 50 uA
* Each point is read over the 20 us before the next change, with the slope of vout
* over the same window, so a point that has not settled shows in its own run.
.param t_mid=400u t_full=500u t_back=600u t_low=650u t_light=750u t_end=1000u
vsupply vdd 0 pwl(0 0 5u {vdd})
vcore_supply vcore 0 pwl(0 0 5u {vcore})
ibias_source vdd ibias pwl(0 0 5u 1u)
vref_source vref_ideal 0 0.6
rref vref_ideal vref 10k
ven en_drive 0 pwl(0 0 30u 0 30.001u {vcore})
ren en_drive en 1k
vhi1 hi1_drive 0 pwl(0 {vcore} {t_low} {vcore} {t_low+1n} 0)
rhi1 hi1_drive hi1 1k
vhi0 hi0_drive 0 pwl(0 {vcore} {t_low+1u} {vcore} {t_low+1.001u} 0)
rhi0 hi0_drive hi0 1k

xdut vdd 0 vcore vout vout vref ibias en hi1 hi0 ldo_top
xcap vout 0 mlcc esr=0.01
iload vout 0 pwl(0 0 30u 0 31u 50u {t_mid} 50u {t_mid+1u} 5m {t_full} 5m {t_full+1u} 50m
+ {t_back} 50m {t_back+1u} 5m {t_light} 5m {t_light+1u} 50u)

* Each window's ends are time points, so the step can stretch to 5 us where the output
* has settled. An average reads on to the first point past its window.
vmark mark 0 pwl(0 0 {t_mid-20u} 0 {t_mid-10u} 0 {t_full-20u} 0 {t_full-10u} 0
+ {t_back-20u} 0 {t_back-10u} 0 {t_light-20u} 0 {t_light-10u} 0 {t_end-20u} 0 {t_end-10u} 0)
rmark mark 0 1meg

.tran 20n {t_end} 0 5u

* high range, 50 uA
.meas tran early_1 avg v(vout) from={t_mid-20u} to={t_mid-10u}
.meas tran late_1 avg v(vout) from={t_mid-10u} to={t_mid}
.meas tran vout_v avg v(vout) from={t_mid-20u} to={t_mid}
.meas tran vout_slope_mv_100us param='abs(late_1 - early_1)*1e4'

* high range, 5 mA
.meas tran early_2 avg v(vout) from={t_full-20u} to={t_full-10u}
.meas tran late_2 avg v(vout) from={t_full-10u} to={t_full}
.meas tran vout_v avg v(vout) from={t_full-20u} to={t_full}
.meas tran vout_slope_mv_100us param='abs(late_2 - early_2)*1e4'

* high range, 50 mA
.meas tran early_3 avg v(vout) from={t_back-20u} to={t_back-10u}
.meas tran late_3 avg v(vout) from={t_back-10u} to={t_back}
.meas tran vout_v avg v(vout) from={t_back-20u} to={t_back}
.meas tran vout_slope_mv_100us param='abs(late_3 - early_3)*1e4'

* low range, 5 mA
.meas tran early_4 avg v(vout) from={t_light-20u} to={t_light-10u}
.meas tran late_4 avg v(vout) from={t_light-10u} to={t_light}
.meas tran vout_v avg v(vout) from={t_light-20u} to={t_light}
.meas tran vout_slope_mv_100us param='abs(late_4 - early_4)*1e4'

* low range, 50 uA
.meas tran early_5 avg v(vout) from={t_end-20u} to={t_end-10u}
.meas tran late_5 avg v(vout) from={t_end-10u} to={t_end}
.meas tran vout_v avg v(vout) from={t_end-20u} to={t_end}
.meas tran vout_slope_mv_100us param='abs(late_5 - early_5)*1e4'
.end
