Output deviation when the range changes under 5 mA

.include ../cells/ldo_top.spice
.include board.spice
.include ramp.inc

* supplies ramp from 0 in 5 us, enable at 30 us in the low range
* up at 300 us, hi0 then hi1 1 us later; down at 400 us, hi1 then hi0
vsupply vdd 0 pwl(0 0 5u {vdd})
vcore_supply vcore 0 pwl(0 0 5u {vcore})
ibias_source vdd ibias pwl(0 0 5u 1u)
vref_source vref_ideal 0 0.6
rref vref_ideal vref 10k
ven en_drive 0 pwl(0 0 30u 0 30.001u {vcore})
ren en_drive en 1k
vhi0 hi0_drive 0 pwl(0 0 300u 0 300.001u {vcore} 401u {vcore} 401.001u 0)
rhi0 hi0_drive hi0 1k
vhi1 hi1_drive 0 pwl(0 0 301u 0 301.001u {vcore} 400u {vcore} 400.001u 0)
rhi1 hi1_drive hi1 1k

xdut vdd 0 vcore vout vout vref ibias en hi1 hi0 ldo_top
xcap vout 0 mlcc esr=0.01
iload vout 0 pwl(0 0 30u 0 60u 5m)

.tran 20n 500u 0 1u
.meas tran before_up avg v(vout) from=290u to=300u
.meas tran up_low min v(vout) from=300u to=400u
.meas tran up_high max v(vout) from=300u to=400u
.meas tran before_down avg v(vout) from=390u to=400u
.meas tran down_low min v(vout) from=400u to=500u
.meas tran down_high max v(vout) from=400u to=500u
.meas tran deviation_mv param='1000*max(max(before_up - up_low, up_high - before_up), max(before_down - down_low, down_high - before_down))'
.end
