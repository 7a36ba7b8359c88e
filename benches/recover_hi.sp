Recovery after the high range release, 50 to 0.5 mA

.include ../cells/ldo_top.spice
.include board.spice
.include ramp.inc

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

xdut vdd 0 vcore vout vout vref ibias en hi1 hi0 ldo_top
xcap vout 0 mlcc esr=0.005

* 0.5 mA from enable, 50 mA at 300 us, released at 400 us
iload vout 0 pwl(0 0 30u 0 31u 0.5m 300u 0.5m 300.1u 50m 400u 50m 400.1u 0.5m)

.param t_check=600u t_end=1000u
.tran 20n {t_end} 0 1u
.meas tran x_peak_v max v(xdut.xcore.x) from=400u to=1000u
.include recover.inc
.end
