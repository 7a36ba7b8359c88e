Ground current against load, in one range from power-up

.include ../cells/ldo_top.spice
.include board.spice
.include ramp.inc

.param hi=1 iload=5m

* supplies and bias ramp from 0 in 5 us, enable at 30 us, the range held from the start
vsupply vdd 0 pwl(0 0 5u {vdd})
vcore_supply vcore 0 pwl(0 0 5u {vcore})
ibias_source vdd ibias pwl(0 0 5u 1u)
vref_source vref_ideal 0 0.6
rref vref_ideal vref 10k
ven en_drive 0 pwl(0 0 30u 0 30.001u {vcore})
ren en_drive en 1k
vhi1 hi1_drive 0 {hi*vcore}
rhi1 hi1_drive hi1 1k
vhi0 hi0_drive 0 {hi*vcore}
rhi0 hi0_drive hi0 1k

xdut vdd 0 vcore vout vout vref ibias en hi1 hi0 ldo_top
xcap vout 0 mlcc esr=0.01

* 50 uA through the start-up, then the load from 150 us, once vout is up
iload vout 0 pwl(0 0 30u 0 31u 50u 150u 50u 151u {iload})

* As in the quiescent bench, the supply current includes ibias, and the capacitor's
* share of the load (1 uF times the mean slope of vout) is added back.
.tran 20n 700u 0 1u
.meas tran supply avg i(vsupply) from=600u to=700u
.meas tran early avg v(vout) from=600u to=650u
.meas tran late avg v(vout) from=650u to=700u
.meas tran iq_ua param='(-supply - iload - 1u*(late - early)/50u)*1e6'
.meas tran vout_slope_mv_100us param='abs(late - early)*1e4/5'
.end
