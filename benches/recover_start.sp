Recovery after start-up at 50 uA in the high range, and the inrush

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

.param t_check=230u t_end=1000u
.tran 20n {t_end} 0 1u
.meas tran inrush_peak_a max par('-i(vsupply)') from=30u to=130u
.meas tran inrush_ma param='inrush_peak_a*1000'
.meas tran start_peak_v max v(vout) from=30u to=1000u
.include recover.inc
.end
