Supply rejection against frequency at 50 mA, high range, small signal

.include ../cells/ldo_top.spice
.include board.spice
.include ramp.inc

* the ramps serve the start-up run that finds the operating point, the AC source is on vdd
vsupply vdd 0 dc {vdd} ac 1 pwl(0 0 5u {vdd})
vcore_supply vcore 0 dc {vcore} pwl(0 0 5u {vcore})
ibias_source vdd ibias dc 1u pwl(0 0 5u 1u)
vref_source vref_ideal 0 0.6
rref vref_ideal vref 10k
ven en_drive 0 dc {vcore} pwl(0 0 30u 0 30.001u {vcore})
ren en_drive en 1k
vhi1 hi1_drive 0 dc {vcore} pwl(0 0 5u {vcore})
rhi1 hi1_drive hi1 1k
vhi0 hi0_drive 0 dc {vcore} pwl(0 0 5u {vcore})
rhi0 hi0_drive hi0 1k

* 24 Ohm is 50 mA at 1.2 V, and a resistor keeps the start-up run free of a current
* forced into an unpowered output
xdut vdd 0 vcore vout vout vref ibias en hi1 hi0 ldo_top
xcap vout 0 mlcc esr=0.01
rload vout 0 24

.ac dec 20 10 100meg
.end
