Output sink current at the settled 50 uA point, high range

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
xcap vout 0 mlcc esr=0.01
iload vout 0 pwl(0 0 30u 0 31u 50u)

* The sink device has no branch of its own to put a meter in, so its drain current is
* read from the kit model's instance inside the regulator.
.save v(vout) v(xdut.fb) v(vref) @n.xdut.xsink.xmsink.nsg13_hv_nmos[ids]

* read 500 us after start-up, once the light-load level left by the soft-start has settled
* The step limit is 1 us: with 5 us one mismatch sample at ss_cold stopped on a time step
* too small at ibias 156 us after start.
.tran 20n 600u 0 1u
.meas tran fb_error_mv avg par('(v(xdut.fb) - v(vref))*1000') from=500u to=600u
.meas tran sink_a avg @n.xdut.xsink.xmsink.nsg13_hv_nmos[ids] from=500u to=600u
.meas tran sink_ua param='sink_a*1e6'
.end
