Sign of the fast path: x must rise when vsense steps up, with the loop broken

.include ../cells/ldo_top.spice
.include board.spice
.include ramp.inc

* vsense is driven, not tied to vout, so the loop is open. It sits 10 mV low, which
* holds x at its low end, and steps 30 mV up at 200 us, once the soft-start ramp has
* passed vref by about 0.9 V and no longer shares the vref side of the pair.
.param t_step=200u
vsupply vdd 0 pwl(0 0 5u {vdd})
vcore_supply vcore 0 pwl(0 0 5u {vcore})
ibias_source vdd ibias pwl(0 0 5u 1u)
vref_source vref_ideal 0 0.6
rref vref_ideal vref 10k
ven en_drive 0 pwl(0 0 30u 0 30.001u {vcore})
ren en_drive en 1k
vhi1 hi1_drive 0 {vcore}
rhi1 hi1_drive hi1 1k
vhi0 hi0_drive 0 {vcore}
rhi0 hi0_drive hi0 1k
* The flat corners at the ends of the two windows put time points there, since an
* average reads on to the first point past its window.
vsense_drive vsense 0 pwl(0 0 20u 1.19 {t_step-1u} 1.19 {t_step} 1.19 {t_step+0.1u} 1.22
+ {t_step+0.4u} 1.22 {t_step+0.5u} 1.22)

xdut vdd 0 vcore vout vsense vref ibias en hi1 hi0 ldo_top
xcap vout 0 mlcc esr=0.01
rload vout 0 2.4k

.tran 10n {t_step+2u} 0 1u
.meas tran x_before avg v(xdut.xcore.x) from={t_step-1u} to={t_step}
.meas tran x_after avg v(xdut.xcore.x) from={t_step+0.4u} to={t_step+0.5u}
.meas tran x_rise_mv param='(x_after - x_before)*1000'
.include blank.inc
.end
