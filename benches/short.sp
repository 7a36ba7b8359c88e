Output current into a short, vout held at 0 V through 0.1 Ohm

.include ../cells/ldo_top.spice
.include board.spice

vsupply vdd 0 pwl(0 0 20u {vdd})
vcore_supply vcore 0 pwl(0 0 20u {vcore})
ibias_source vdd ibias pwl(0 0 20u 1u)
vref_source vref_ideal 0 0.6
rref vref_ideal vref 10k
ven en_drive 0 pwl(0 0 30u 0 30.001u {vcore})
ren en_drive en 1k
vhi1 hi1_drive 0 {vcore}
rhi1 hi1_drive hi1 1k
vhi0 hi0_drive 0 {vcore}
rhi0 hi0_drive hi0 1k

xdut vdd 0 vcore vout vout vref ibias en hi1 hi0 ldo_top
rshort vout short 0.1
vshort short 0 0

.tran 20n 100u
.meas tran short_a avg i(vshort) from=80u to=100u
.meas tran short_ma param='short_a*1000'
.end
