Output with the vsense pin left open, 5 mA

.include ../cells/ldo_top.spice
.include board.spice
.include ramp.inc

* vsense is wired to nothing outside, so the 5 kOhm link alone closes the loop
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

xdut vdd 0 vcore vout open_sense vref ibias en hi1 hi0 ldo_top
xcap vout 0 mlcc esr=0.01
iload vout 0 pwl(0 0 30u 0 31u 5m)

.tran 20n 400u 0 1u
.meas tran vout_v avg v(vout) from=380u to=400u
.end
