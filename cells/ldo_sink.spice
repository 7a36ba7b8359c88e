* Output sink with its own threshold, 20 mV above vref at fb, and the soft-start ramp

.subckt ldo_sink vdd vss vout fb vref ibias ramp en_h

* tail, 1 uA from the bias diode
* The diode is four 2u/8u fingers, so that the ramp's source below is built of the same
* finger.
XMbn pbias ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMbp pbias pbias vdd vdd sg13_hv_pmos w=8u l=8u ng=4
XMtail tail pbias vdd vdd sg13_hv_pmos w=8u l=8u ng=4

* threshold
* At the trip point each side carries half the tail, so the offset is 0.5 uA times
* this resistor and follows neither temperature nor the devices' threshold.
XMa ndiode fb tail tail sg13_hv_pmos w=10u l=4u ng=1
xoffset tail offset vss rppd w=1u l=154u   ; 40 kOhm, 20 mV at 0.5 uA
XMb trip vref offset offset sg13_hv_pmos w=10u l=4u ng=1

* comparison, trip rises once fb passes the threshold
XMnd ndiode ndiode vss vss sg13_hv_nmos w=4u l=4u ng=1
XMno trip ndiode vss vss sg13_hv_nmos w=4u l=4u ng=1

* sink, milliamps with trip near 1.5 V, off with trip at ground
XMsink vout trip vss vss sg13_hv_nmos w=40u l=0.5u ng=4

* soft-start ramp, 63 nA into 3.3 pF, vref about 35 us after enable
* Four of the diode's fingers in series give a sixteenth of its current to within 0.2 %
* at every corner, so only the cmim's spread moves the ramp. The ramp must pass the
* detector's release (0.92 to 1.07 V at the corners) well before the controller's ready at
* 100 us, and a single 0.5u/20u device spread by 15 % over the corners.
XMramp1 ramp1 pbias vdd vdd sg13_hv_pmos w=2u l=8u ng=1
XMramp2 ramp2 pbias ramp1 vdd sg13_hv_pmos w=2u l=8u ng=1
XMramp3 ramp3 pbias ramp2 vdd sg13_hv_pmos w=2u l=8u ng=1
XMramp4 ramp pbias ramp3 vdd sg13_hv_pmos w=2u l=8u ng=1
xcramp ramp vss cap_cmim w=47u l=47u   ; 3.3 pF

* disabled: trip and ramp to ground
XMinvp en_hb en_h vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1
XMinvn en_hb en_h vss vss sg13_hv_nmos w=1u l=0.6u ng=1
XMoff trip en_hb vss vss sg13_hv_nmos w=1u l=0.6u ng=1
XMrreset ramp en_hb vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* estimated wire loads
Xwt trip vss cparasitic c=20f
Xwr ramp vss cparasitic c=30f   ; ramp runs to the core
Xws1 ramp1 vss cparasitic c=2f
Xws2 ramp2 vss cparasitic c=2f
Xws3 ramp3 vss cparasitic c=2f
.ends
