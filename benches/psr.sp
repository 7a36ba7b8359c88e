Supply rejection at 100 kHz and 50 mA, high range

.include ../cells/ldo_top.spice
.include board.spice
.include ramp.inc

* supplies ramp from 0 in 5 us, enable at 30 us; 20 mV of 100 kHz on vdd from 350 us
vsupply supply 0 pwl(0 0 5u {vdd})
vripple vdd supply sin(0 20m 100k 350u)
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
xcap vout 0 mlcc esr=0.01
iload vout 0 pwl(0 0 30u 0 60u 50m)

.tran 10n 450u 0 0.2u
.include tone.inc
.end
