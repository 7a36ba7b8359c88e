* Capacitive spike detector with a transimpedance stage

.subckt ldo_spike vdd vss vs fold casc ibias en_h

* coupling and transimpedance, 2.2 us
* The stage inverts, so a falling vs lifts the gate of the x-side sink and pulls x down,
* and a rising vs lowers it and lets x rise. In band it acts as gm*Rf*Cf of capacitance.
Xcf vs tia_in cap_cmim w=54u l=54u
Xrf spike_gate tia_in vss rhigh w=0.5u l=184u
* 32 times the sink's current, so the stage is fast; short L keeps its gate light
XMtia spike_gate tia_in vss vss sg13_hv_nmos w=80u l=1u ng=8

* detector sink on the x-side folding node, weak inversion for its exponential gain
XMspike casc spike_gate vss vss sg13_hv_nmos w=10u l=4u ng=1

* balance sink on the diode side, from a quarter-size copy of the stage's device
XMbd balance_gate balance_gate vss vss sg13_hv_nmos w=20u l=1u ng=2
XMbal fold balance_gate vss vss sg13_hv_nmos w=10u l=4u ng=1

* bias, 9.6 uA into the stage and 2.4 uA into its copy, the same in both ranges
* The sinks are sized for a 32nd of it, but their 4 um length against the stage's 1 um
* gives 0.65 uA each at tt. Their mismatch is input offset, so their standing current
* must stay small, while the stage needs the current for its bandwidth. A range
* leg here kicked the stage's output when it switched, by 130 to 175 mV at vout.
XMpd pdet pdet vdd vdd sg13_hv_pmos w=2u l=4u ng=1
XMpt spike_gate pdet vdd vdd sg13_hv_pmos w=8u l=4u ng=1
XMpb balance_gate pdet vdd vdd sg13_hv_pmos w=2u l=4u ng=1
XMst pdet ibias nst vss sg13_hv_nmos w=4.8u l=4u ng=1
XMsten nst en_h vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* estimated wire loads
Xwg spike_gate vss cparasitic c=20f
Xwb balance_gate vss cparasitic c=20f
.ends
