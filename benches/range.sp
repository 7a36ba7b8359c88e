Output deviation when the range changes under 5 mA, with the range controller in the loop

.include ../cells/ldo_top.spice
.include board.spice
.include ramp.inc
.include ctrl.inc

* supplies ramp from 0 in 5 us, reset released at 10 us, en_req at 30 us in the low range
* The controller holds the high range through start-up and drops to the low range about
* 100 us after enable. range_req asks for the high range at 300 us and the low one at
* 400 us. The clock runs in three bursts that cover every change of the controller's
* outputs, since every clock period costs the simulator about 25 time points of the
* whole circuit.
vclock_start clock_drive clock_up pulse(0 {vcore} 25.05u 2n 2n 48n 100n 1100)
vclock_up clock_up clock_down pulse(0 {vcore} 299.05u 2n 2n 48n 100n 60)
vclock_down clock_down 0 pulse(0 {vcore} 399.05u 2n 2n 48n 100n 60)
vreset reset_drive 0 pwl(0 0 10u 0 10.002u {vcore})
vsupply vdd 0 pwl(0 0 5u {vdd})
vcore_supply vcore 0 pwl(0 0 5u {vcore})
ibias_source vdd ibias pwl(0 0 5u 1u)
vref_source vref_ideal 0 0.6
rref vref_ideal vref 10k
ven_req en_req_drive 0 pwl(0 0 30u 0 30.002u {vcore})
vrange_req range_req_drive 0 pwl(0 0 300u 0 300.002u {vcore} 400u {vcore} 400.002u 0)

xdut vdd 0 vcore vout vout vref ibias en hi1 hi0 ldo_top
xcap vout 0 mlcc esr=0.01
iload vout 0 pwl(0 0 30u 0 60u 5m)

.tran 20n 500u 0 1u
.meas tran before_up avg v(vout) from=290u to=300u
.meas tran up_low min v(vout) from=300u to=400u
.meas tran up_high max v(vout) from=300u to=400u
.meas tran before_down avg v(vout) from=390u to=400u
.meas tran down_low min v(vout) from=400u to=500u
.meas tran down_high max v(vout) from=400u to=500u
.meas tran deviation_mv param='1000*max(max(before_up - up_low, up_high - before_up), max(before_down - down_low, down_high - before_down))'

* the changes themselves, from the controller's outputs
.meas tran low_time when v(hi0)=0.6 fall=1
.meas tran up_time when v(range_done)=0.6 rise=1
.meas tran down_time when v(hi0)=0.6 fall=2
.meas tran low_range_us param='low_time*1e6'
.meas tran range_done_us param='up_time*1e6'
.meas tran back_low_us param='down_time*1e6'
.end
