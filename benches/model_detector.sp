Detector path for the model fit, a falling ramp on vsense with the loop broken

.include ../cells/ldo_top.spice
.include board.spice
.include ramp.inc

* The loop stays closed through a sample-and-hold until t_break, so x starts from the
* settled 0.5 mA point of the load step. From then on vsense is the held value plus the
* ramp, and vout no longer reaches the amplifier. The ramp falls at the load step's slope
* (49.5 mA into 1 uF) for 400 ns, long enough for the detector's gate to level off.
.param t_break=200u slope=49.5e3 t_ramp=400n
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

xdut vdd 0 vcore vout vsense vref ibias en hi1 hi0 ldo_top
xcap vout 0 mlcc esr=0.005
iload vout 0 pwl(0 0 30u 0 31u 0.5m)

* sample-and-hold of vout, open from t_break
vtrack track 0 pwl(0 1 {t_break} 1 {t_break+1n} 0)
shold vout held track 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e14
chold held 0 1n
vramp ramp_node 0 pwl(0 0 {t_break+1u} 0 {t_break+1u+t_ramp} {-slope*t_ramp}
+ {t_break+3u} {-slope*t_ramp})
esense vsense ramp_node held 0 1

.tran 2n {t_break+3u} 0 1u
.end
