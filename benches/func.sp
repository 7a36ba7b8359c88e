Power-up with the range controller, a 0.5 to 50 mA step at range_done, regulation at 5 mA

.include ../cells/ldo_top.spice
.include board.spice
.include ramp.inc
.include ctrl.inc

* supplies and bias ramp from 0 in 5 us, reset released at 10 us, en_req at 30 us
* The clock runs from 25 us until 5 us after the load has come on, since every clock
* period costs the simulator about 25 time points of the whole circuit. The controller's
* outputs are static outside that burst.
.param t_back=250u
vclock clock_drive 0 pulse(0 {vcore} 25.05u 2n 2n 48n 100n 1100)
vreset reset_drive 0 pwl(0 0 10u 0 10.002u {vcore})
vsupply vdd 0 pwl(0 0 5u {vdd})
vcore_supply vcore 0 pwl(0 0 5u {vcore})
ibias_source vdd ibias pwl(0 0 5u 1u)
vref_source vref_ideal 0 0.6
rref vref_ideal vref 10k
ven_req en_req_drive 0 pwl(0 0 30u 0 30.002u {vcore})
vrange_req range_req_drive 0 {vcore}

* 5 mOhm, where the high range step dips furthest
xdut vdd 0 vcore vout vout vref ibias en hi1 hi0 ldo_top
xcap vout 0 mlcc esr=0.005

* 0.5 mA from the start, and 49.5 mA more in 100 ns from the first clock edge at which
* range_done is high, as a chip waking its load would apply it. At t_back 45 mA of it
* goes, and 5 mA is left for the settled reading.
rload vout 0 2.4k
aload_gate range_done_d clk_d null null load_on_d null load_flop
.model load_flop d_dff(clk_delay=0.25n set_delay=0.25n reset_delay=0.25n)
aload_level [load_on_d] [load_on] load_ramp
.model load_ramp dac_bridge(out_low=0 out_high=1 t_rise=100n t_fall=100n)
gload vout 0 load_on 0 49.5m
iback 0 vout pwl(0 0 {t_back} 0 {t_back+100n} 45m)

.tran 20n 400u 0 1u
.meas tran vout_v avg v(vout) from=380u to=400u
.meas tran load_on_time when v(load_on)=0.01 rise=1
.meas tran load_on_us param='load_on_time*1e6'
.include start.inc
.end
