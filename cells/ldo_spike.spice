* Capacitive spike detector with a transimpedance stage

.subckt ldo_spike vdd vss vs fold casc ibias en_h

* coupling and transimpedance, 2.2 us
* The stage inverts, so a falling vs lifts the gate of the x-side sink and pulls x down,
* and a rising vs lowers it and lets x rise. In band it acts as gm*Rf*Cf of capacitance.
Xcf vs tia_in cap_cmim w=54u l=54u
Xrf spike_gate tia_in vss rhigh w=0.5u l=184u
* fifteen times the sink's current, so the stage is fast; short L keeps its gate light
XMtia spike_gate tia_in vss vss sg13_hv_nmos w=80u l=1u ng=8

* detector sink on the x-side folding node, weak inversion for its exponential gain
* 0.65 uA at tt. Its mismatch against the balance sink over gm1 is most of the output
* spread at 50 uA.
XMspike casc spike_gate vss vss sg13_hv_nmos w=10u l=4u ng=1

* balance sink on the diode side
* Its gate is the stage's input, which sits at the detector gate's DC level but moves
* a hundredth as far, so only the two sinks' own mismatch is offset.
XMbal fold tia_in vss vss sg13_hv_nmos w=10u l=4u ng=1

* bias, 9.6 uA into the stage, the same in both ranges
* A range leg here kicked the stage's output when it switched, by 130 to 175 mV at vout.
XMpd pdet pdet vdd vdd sg13_hv_pmos w=2u l=4u ng=1
XMpt spike_gate pdet vdd vdd sg13_hv_pmos w=8u l=4u ng=1
XMst pdet ibias nst vss sg13_hv_nmos w=4.8u l=4u ng=1
XMsten nst en_h vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* blanking at enable
* Rf is shorted until a capacitor charged from the stage's own bias passes the inverter's
* threshold, a few us after the bias is up. While ibias and the stage input charge, the
* current through Rf would otherwise hold the sink's gate up and pull x to ground. A longer
* blanking costs more: the output is often still charging, and without the detector it
* overshoots (1.384 V at ss_hot when vcore returns, with the release 30 us after enable).
XMrelease release pdet vdd vdd sg13_hv_pmos w=0.4u l=4u ng=1
Xct release vss cap_cmim w=26u l=26u
XMreset release en_hb vss vss sg13_hv_nmos w=1u l=0.6u ng=1
XMbp blank release vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMbn blank release vss vss sg13_hv_nmos w=1u l=4u ng=1
XMshort spike_gate blank tia_in vss sg13_hv_nmos w=1u l=0.5u ng=1
XMinvp en_hb en_h vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1
XMinvn en_hb en_h vss vss sg13_hv_nmos w=1u l=0.6u ng=1

.ends
