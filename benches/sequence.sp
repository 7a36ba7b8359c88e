Supply and enable sequences: vdd before vcore, vcore lost, enable toggled under 5 mA

.include ../cells/ldo_top.spice
.include board.spice
.include ramp.inc

* The vdd ramp keeps its 20 us, so the pacing goes on to its end, and the same pacing
* covers each vcore edge, where the shifters wake or lose their supply.
vpace_ramp pace_ramp 0 pulse(0 1 5u 50n 50n 50n 200n 75)
rpace_ramp pace_ramp 0 1meg
vpace_up pace_up 0 pulse(0 1 100u 50n 50n 50n 200n 26)
rpace_up pace_up 0 1meg
vpace_lost pace_lost 0 pulse(0 1 400u 50n 50n 50n 200n 26)
rpace_lost pace_lost 0 1meg
vpace_back pace_back 0 pulse(0 1 500u 50n 50n 50n 200n 26)
rpace_back pace_back 0 1meg

* 0 to 100 us: vdd up, vcore absent, en follows vcore; vcore edges take 5 us, because
* faster ones stop ngspice with a time step too small as the shifters wake
* 100 us: vcore up with en low, no load, so only pass leakage reaches vout
* 200 us: en up; 210 us: 240 Ohm load (5 mA)
* 400 us: vcore lost with vdd up; 500 us: vcore back
* 650 us: en low for 50 us under the load, then up again
vsupply vdd 0 pwl(0 0 20u {vdd})
vcore_supply vcore 0 pwl(0 0 100u 0 105u {vcore} 400u {vcore} 405u 0 500u 0 505u {vcore})
ibias_source vdd ibias pwl(0 0 20u 1u)
vref_source vref_ideal 0 0.6
rref vref_ideal vref 10k
een en_drive 0 vcore 0 1
ven_gate en_gate 0 pwl(0 1 100u 1 100.001u 0 200u 0 200.001u 1 650u 1 650.001u 0 700u 0 700.001u 1)
sen en_drive en_switch en_gate 0 logic_switch
ren en_switch en 1k
ren_low en 0 1meg
ehi1 hi1_drive 0 vcore 0 1
rhi1 hi1_drive hi1 1k
ehi0 hi0_drive 0 vcore 0 1
rhi0 hi0_drive hi0 1k
.model logic_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

xdut vdd 0 vcore vout vout vref ibias en hi1 hi0 ldo_top
xcap vout 0 mlcc esr=0.01
vload_gate load_gate 0 pwl(0 0 210u 0 210.001u 1)
sload vout load_node load_gate 0 logic_switch
rload load_node 0 240

.tran 20n 900u 0 1u
.meas tran vout_absent_max_v max v(vout) from=20u to=100u
.meas tran gate_absent_min_v min v(xdut.gate) from=20u to=100u
.meas tran supply_absent avg v(vdd) from=20u to=100u
.meas tran gate_drop_absent_v param='supply_absent - gate_absent_min_v'
.meas tran vout_disabled_max_v max v(vout) from=100u to=200u
.meas tran vout_running_v avg v(vout) from=380u to=400u
.meas tran gate_lost_min_v min v(xdut.gate) from=405u to=500u
.meas tran gate_drop_lost_v param='supply_absent - gate_lost_min_v'
.meas tran vout_vcore_return_peak_v max v(vout) from=500u to=650u
.meas tran vout_restart_peak_v max v(vout) from=700u to=900u
.meas tran vout_restart_v avg v(vout) from=880u to=900u
.end
