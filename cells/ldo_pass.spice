* Pass device, 1/1000 sense copy and disabled pull-down

.subckt ldo_pass vdd vss gate vout isense limit ibias en_h

* wiring estimate
* The source and drain buses are plain resistors (about 2 mV each at 50 mA), because the
* kit's Rparasitic is not read by our sign-off tool. This block is never drawn.
rsource vdd source 40m
rdrain drain vout 40m
xcgate gate vss cparasitic c=300f   ; gate bus along the finger array

* pass device
* We use L = 0.45 um rather than the 0.40 um minimum because the disabled device sees up to
* 3.6 V against the model's 3.3 V rating. Longer L costs gate capacitance that the buffer must slew.
XMpass drain gate source source sg13_hv_pmos w=1700u l=0.45u ng=1000   ; 50 mA at ss_hot with the gate at 1.39 V, 7 uA off at ff_hot

* sense device
* Pass and sense share one 1.7 um finger. A single narrow sense finger beside wide pass
* fingers reads about 10 % high from the narrow-width shift.
XMsense isense gate source source sg13_hv_pmos w=1.7u l=0.45u ng=1   ; K = 1000

* current limit
* A sense finger of its own, because the amplifier's sense device is held near 93 uA by
* its clamp. Its current is divided by 11 and compared with 10 uA from the bias, so the
* limit sits at 94 mA at tt, and limit falls to pull x, and so the pass gate, up.
* The comparison runs at 10 uA rather than 1 uA so that limit falls fast enough to catch
* the pass gate at enable, and the divider uses the same 10 um fingers on both sides.
XMlsense lsense gate source source sg13_hv_pmos w=1.7u l=0.45u ng=1   ; K = 1000
XMld lsense lsense vss vss sg13_hv_nmos w=220u l=1u ng=22
XMlo limit lsense vss vss sg13_hv_nmos w=20u l=1u ng=2
XMlbn lbias ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMlbp lbias lbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XMlref limit lbias vdd vdd sg13_hv_pmos w=40u l=4u ng=4
xclimit limit vss cparasitic c=50f
* With the wire load alone the limit loop rang at about 1.7 MHz into a short, from 0 to
* 147 mA, and averaged 62 mA at tt. 2 pF makes limit the loop's slow node.
Xclc limit vss cap_cmim w=36u l=36u

* disabled pull-down
XMinvp enable_b en_h vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1   ; long L, sees the whole rail
XMinvn enable_b en_h vss vss sg13_hv_nmos w=1u l=0.6u ng=1   ; long L, sees the whole rail
XMpull vout enable_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1   ; 7 mV against 7 uA of pass leakage at ff_hot

.ends ldo_pass
