Core alone: DC gain from fb to the pass gate, in a unity loop broken at fb

.include ../cells/ldo_core.spice
.include ../cells/ldo_pass.spice

* fb follows the gate one for one, so the loop gain is the core's own gain
* The gate sits 1 V below vdd, near its level at a few milliamps.
.subckt core_loop vdd vss vs vref ibias ramp en_h hi_h1 hi_h0 gate isense limit
xcore vdd vss vs fb vref ibias isense limit gate ramp en_h hi_h1 hi_h0 ldo_core
bfb fb vss v = 0.6 + v(vdd) - 1.0 - v(gate)
.ends

* the ramps serve the start-up run that finds the operating point
vsupply vdd 0 dc {vdd} pwl(0 0 20u {vdd})
ibias_source vdd ibias dc 1u pwl(0 0 20u 1u)
vref vref 0 0.6
vramp ramp 0 dc {vdd} pwl(0 0 20u {vdd})
ven en_h 0 dc {vdd} pwl(0 0 30u 0 30.001u {vdd})
vhi1 hi_h1 0 dc {vdd} pwl(0 0 20u {vdd})
vhi0 hi_h0 0 dc {vdd} pwl(0 0 20u {vdd})
vout_hold vout 0 1.2
vsense vs 0 1.2

xloop vdd 0 vs vref ibias ramp en_h hi_h1 hi_h0 gate isense limit core_loop
xpass vdd 0 gate vout isense limit ibias en_h ldo_pass

.ac dec 20 0.1 100meg
.end
