* Capacitive spike detector, a capacitive-feedback stage coupled into the amplifier

.subckt ldo_spike vdd vss vs fold cascode_gate ibias ramp en_h

* input coupling and feedback, gain Cf/Cfb of about 25
* The stage inverts, so a falling vs lifts spike_gate. Neither output carries DC current
* into the amplifier, so the stage's mismatch is no offset.
Xcf vs tia_in cap_cmim w=54u l=54u
Xcfb spike_gate tia_in cap_cmim w=10u l=10u
XMtia spike_gate tia_in vss vss sg13_hv_nmos w=120u l=1u ng=12   ; wide for gm, the stage drives Cd

* pseudo-resistor across Cfb
* Each device has its own well tied to its source. One conducts as a diode-connected
* MOS and the other through its drain junction, so small signals see far more than
* any poly resistor could give, and the DC is set without a corner near the loop.
XMpr1 prm prm tia_in tia_in sg13_hv_pmos w=1u l=1u ng=1
XMpr2 prm prm spike_gate spike_gate sg13_hv_pmos w=1u l=1u ng=1

* restore from the bottom rail
* A rise of vs that drives spike_gate to ground, as at the end of the soft start, leaves
* Cfb charged further than the pseudo-resistor returns in a millisecond. This device,
* on the bias diode's gate, conducts nanoamps only while spike_gate is within about
* 0.1 V of ground, and brings the stage back into its range.
XMrestore tia_in ibias spike_gate vss sg13_hv_nmos w=0.5u l=40u ng=1

* into the diode-side folding node, the linear path
* A falling vs pushes current into fold, the mirror's output falls and x falls. In
* band it acts as 25 Cd of capacitance, like Cc. It can only cut the mirror's current,
* so on its own it leaves the pull on x to the x-side sinks.
Xcd spike_gate fold cap_cmim w=28u l=28u   ; 1.2 pF, z1 far enough under the 50 uA crossover at ff

* into the gate of the x-side cascode, the fast pull on x
* A falling vs lifts the cascode's gate, and the cascode pulls x down by the current
* that lifts casc against Cc. Behind its resistor that gate keeps the bias's DC and
* follows spike_gate for about 1 us after an edge.
Xcn spike_gate cascode_gate cap_cmim w=18u l=18u

* bias, 14.4 uA into the stage, the same in both ranges
* A range leg here kicked the stage's output when it switched, by 130 to 175 mV at vout.
XMpd pdet pdet vdd vdd sg13_hv_pmos w=2u l=4u ng=1
XMpt spike_gate pdet vdd vdd sg13_hv_pmos w=12u l=4u ng=2
XMst pdet ibias nst vss sg13_hv_nmos w=4.8u l=4u ng=1
XMsten nst en_h vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* blanking through the soft start
* The stage is held diode-connected until the soft-start ramp passes about 1 V, once the
* output has reached its level. Released at enable, the stage met the whole rise of vs,
* went to its rail and stayed there past 300 us. Released at 0.6 V of ramp, it met the
* last 60 mV of the rise at ss, 125 C, and the charge it left on Cfb drifted out through
* Cd for hundreds of us (6.6 mV at 200 us after start-up).
XMbp blank ramp vdd vdd sg13_hv_pmos w=1u l=20u ng=1
XMbn blank ramp vss vss sg13_hv_nmos w=1u l=4u ng=1   ; threshold 0.9 to 1.05 V over the corners
XMshort spike_gate blank tia_in vss sg13_hv_nmos w=1u l=0.5u ng=1

.ends
