Low range output held at 50 uA for 2 ms after a 5 mA release

.include ../cells/ldo_top.spice
.include board.spice
.include ramp.inc

* supplies and bias ramp from 0 in 5 us, enable at 30 us in the high range at 5 mA,
* the low range at 200 us, and 50 uA from 300 us
.param t_low=200u t_light=300u t_end=2.32m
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
iload vout 0 pwl(0 0 30u 0 31u 5m {t_light} 5m {t_light+1u} 50u)

* the window's ends are time points, so the step can stretch to 5 us before it
vmark mark 0 pwl(0 0 {t_end-20u} 0 {t_end-10u} 0)
rmark mark 0 1meg

* the sink's drain current is read from the kit model's instance
.save v(vout) @n.xdut.xsink.xmsink.nsg13_hv_nmos[ids]

.tran 20n {t_end} 0 5u

* the last 20 us, 2 ms after the release, and the slope over them
.meas tran early avg v(vout) from={t_end-20u} to={t_end-10u}
.meas tran late avg v(vout) from={t_end-10u} to={t_end}
.meas tran hold_v avg v(vout) from={t_end-20u} to={t_end}
.meas tran hold_slope_mv_100us param='(late - early)*1e4'
.meas tran hold_sink_a avg @n.xdut.xsink.xmsink.nsg13_hv_nmos[ids] from={t_end-20u} to={t_end}
.meas tran hold_sink_ua param='hold_sink_a*1e6'
.end
