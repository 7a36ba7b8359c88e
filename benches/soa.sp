Device voltages in two converged states: regulating at 50 mA, then disabled

.include ../cells/ldo_top.spice
.include board.spice
.include ramp.inc

* en_on sets en for the operating points, en_off drops it in the run that leads to the
* disabled state
.param en_on=1 en_off=1

* the ramps serve the start-up runs that lead to each state
vsupply vdd 0 dc {vdd} pwl(0 0 5u {vdd})
vcore_supply vcore 0 dc {vcore} pwl(0 0 5u {vcore})
ibias_source vdd ibias dc 1u pwl(0 0 5u 1u)
vref_source vref_ideal 0 0.6
rref vref_ideal vref 10k
ven en_drive 0 dc {en_on*vcore} pwl(0 0 30u 0 30.001u {vcore} {en_off} {vcore} {en_off+1n} 0)
ren en_drive en 1k
vhi1 hi1_drive 0 dc {vcore} pwl(0 0 5u {vcore})
rhi1 hi1_drive hi1 1k
vhi0 hi0_drive 0 dc {vcore} pwl(0 0 5u {vcore})
rhi0 hi0_drive hi0 1k

* 24 Ohm is 50 mA at 1.2 V and lets vout fall to 0 V once disabled
xdut vdd 0 vcore vout vout vref ibias en hi1 hi0 ldo_top
xcap vout 0 mlcc esr=0.01
rload vout 0 24
.end
