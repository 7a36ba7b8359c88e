* Drawn core: amplifier, spike detector, buffer and their capacitors

.include ldo_ea.spice
.include ldo_spike.spice
.include ldo_buf.spice

.subckt ldo_core vdd vss vs fb vref ibias isense limit gate ramp en_h hi_h1 hi_h0
xea vdd vss fb vref x casc fold cascode_gate ibias isense itrack ramp en_h hi_h1 ldo_ea
xspike vdd vss vs fold cascode_gate ibias ramp en_h ldo_spike
xbuf vdd vss x gate itrack limit ibias en_h hi_h0 ldo_buf

* Ahuja capacitor into the x-side cascode source, 8 pF
* Kept small because casc moves by the cascode's change of Vgs when the tracked current
* follows a load step, and Cc turns that into a current that lifts x. The detector gives
* most of the mid-band gain through fold and pulls x down through the x-side cascode.
xcc vs casc cap_cmim w=65u l=82u

* ibias to ground, 2.4 pF behind 10 kOhm
* The range legs' sources jump when hi_h0 falls, and without it the kick reached the
* detector's gate through the bias line. The resistor is there for ngspice: at ff_cold
* the vcore return stopped with a time step too small at ibias without it.
xcib ibias_filter vss cap_cmim w=40u l=40u
xrib ibias ibias_filter vss rppd w=1u l=38.5u

* x to vdd, so the pass gate follows the supply
xcx vdd x cap_cmim w=18u l=18u
.ends
