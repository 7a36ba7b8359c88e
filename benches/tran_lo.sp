Low range load step, 50 uA to 5 mA and back in 100 ns

.include ../cells/ldo_top.spice
.include board.spice
.include ramp.inc

.param esr=0.005

* supplies ramp from 0 in 5 us, enable at 30 us, low range throughout
vsupply vdd 0 pwl(0 0 5u {vdd})
vcore_supply vcore 0 pwl(0 0 5u {vcore})
ibias_source vdd ibias pwl(0 0 5u 1u)
vref_source vref_ideal 0 0.6
rref vref_ideal vref 10k
ven en_drive 0 pwl(0 0 30u 0 30.001u {vcore})
ren en_drive en 1k
vhi1 hi1_drive 0 0
rhi1 hi1_drive hi1 1k
vhi0 hi0_drive 0 0
rhi0 hi0_drive hi0 1k

xdut vdd 0 vcore vout vout vref ibias en hi1 hi0 ldo_top
xcap vout 0 mlcc esr={esr}

* 50 uA from enable, the step at 1 ms, the release at 1.1 ms; start-up at 50 uA
* takes the longest to settle
iload vout 0 pwl(0 0 30u 0 31u 50u {t_up} 50u {t_up+100n} 5m {t_down} 5m {t_down+100n} 50u)

.param t_up=1m t_down=1.1m t_end=1.2m
.tran 20n {t_end} 0 1u
.include step.inc
.end
