* Folded-cascode error amplifier with load-tracking bias

.subckt ldo_ea vdd vss inp inn x casc fold cascode_gate ibias isense itrack ramp en_h hi_h1

* bias reference, 1 uA from the bench
XMib ibias ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMoff ibias en_hb vss vss sg13_hv_nmos w=1u l=0.6u ng=1
XMinvp en_hb en_h vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1
XMinvn en_hb en_h vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* disabled: x to vdd, so the follower is off when the regulator starts again
XMxoff x en_h vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1

* disabled: the tracking filters are emptied, or a restart after full load
* would begin with full-load sinks and throw x to ground
XMtoff itrack en_hb vss vss sg13_hv_nmos w=1u l=0.6u ng=1
XMtoft itail en_hb vss vss sg13_hv_nmos w=1u l=0.6u ng=1
XMpbn pbias ibias vss vss sg13_hv_nmos w=2u l=4u ng=1
XMpbd pbias pbias vdd vdd sg13_hv_pmos w=2u l=4u ng=1

* sense current into its diode, clamped near 93 uA
* Past the clamp the tracked sinks would outgrow what the mirror can carry, and a
* pass device held on would hold x down through them. The reference diodes are 2 um
* long so the clamp stays above the 50 mA sense current at the cold corners too. With
* 1 um it sat at 42 uA, and no share ever reached its full-load value.
XMclamp isense nclamp sdiode vss sg13_hv_nmos w=40u l=1u ng=4
XMsd sdiode sdiode vss vss sg13_hv_nmos w=20u l=1u ng=2
XMclp nclamp pbias vdd vdd sg13_hv_pmos w=3u l=4u ng=1
XMcl2 nclamp nclamp ncl1 vss sg13_hv_nmos w=1u l=2u ng=1
XMcl1 ncl1 ncl1 vss vss sg13_hv_nmos w=0.5u l=2u ng=1

* one hundredth into two filtered replica diodes
* itrack feeds the buffer and rises fast, itail the tail and the folding sinks and
* follows the load both ways. The sinks share the tail's node because they must carry
* the tail through every load edge, or the pair's current lifts the folding nodes and
* the amplifier rails.
XMatt patt sdiode vss vss sg13_hv_nmos w=0.4u l=2u ng=1
XMpa1 patt patt vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XMpa2 itrack patt vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XMtrk itrack itrack vss vss sg13_hv_nmos w=2u l=4u ng=1
Xcf1 itrack vss cap_cmim w=65u l=82u
XMpa3 itail patt vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XMtrt itail itail vss vss sg13_hv_nmos w=2u l=4u ng=1
Xcf2 itail vss cap_cmim w=46u l=58u

* fast attack of itrack
* XMcmp, a copy of XMtrk, compares itrack with 0.8 of the replica current. While
* itrack lags a rising load by more than about 8 mV, nattack rises and the follower
* XMfa charges the filter with up to ten times the replica current. Settled or falling,
* nattack sits at ground and XMtrk alone discharges the filter.
XMpc nattack patt vdd vdd sg13_hv_pmos w=3.2u l=2u ng=1
XMcmp nattack itrack vss vss sg13_hv_nmos w=2u l=4u ng=1
XMpf nfast patt vdd vdd sg13_hv_pmos w=40u l=2u ng=4
XMfa nfast nattack itrack vss sg13_hv_nmos w=2u l=1u ng=1

* tail: 140 nA static, 35 nA more in the high range, plus 6 itail
* a larger high-range leg put z1 too near the crossover at ff, 125 C and 50 uA
XMts ptail ibias vss vss sg13_hv_nmos w=2.8u l=40u ng=1
XMth ptail ibias nth vss sg13_hv_nmos w=0.7u l=40u ng=1
XMthen nth hi_h1 vss vss sg13_hv_nmos w=1u l=0.6u ng=1
XMti ptail itail vss vss sg13_hv_nmos w=12u l=4u ng=2
XMtd ptail ptail vdd vdd sg13_hv_pmos w=4u l=2u ng=1
XMt tail ptail vdd vdd sg13_hv_pmos w=4u l=2u ng=1

* input pair, fb on the diode side so a rise of inp lifts x
XMinp fold inp tail tail sg13_hv_pmos w=40u l=2u ng=4
XMinn casc inn tail tail sg13_hv_pmos w=40u l=2u ng=4

* soft-start, in parallel with the vref side
* The lower of ramp and vref takes that side's share, so the output follows the ramp
* from enable and charges 1 uF with about 35 mA. Once the ramp has passed vref by a
* few hundred mV the device is off and adds no offset.
XMsoft casc ramp tail tail sg13_hv_pmos w=40u l=2u ng=4

* folding sinks, 200 nA static plus 20 itail, 17.8 uA at 50 mA at tt
* Their mismatch over gm1 is input offset at full load, so they carry only what the
* pole of casc with Cc needs.
XMsds fold ibias vss vss sg13_hv_nmos w=4u l=40u ng=1
XMsxs casc ibias vss vss sg13_hv_nmos w=4u l=40u ng=1
* The sinks do not take the fast node. A fast rise moves casc by the cascode's change
* of Vgs at once, and Cc turns that into a current that lifts x in the middle of the
* undershoot.
* 120u/12u, the W/L of the first cut with nine times its area, since their mismatch over
* gm1 was most of the spread at 5 and 50 mA
XMsdi fold itail vss vss sg13_hv_nmos w=120u l=12u ng=12
XMsxi casc itail vss vss sg13_hv_nmos w=120u l=12u ng=12

* slew boost for errors beyond about 15 mV at fb
* Each side's share of a 1 uA pair is compared with 0.6 uA, and only the excess is
* mirrored into a folding node. Inside the window both outputs sit at 0 V, so the
* boost adds no offset, while start-up is no longer paced by the small tail.
XMat atail pbias vdd vdd sg13_hv_pmos w=2u l=4u ng=1
XMa1 ra1 inn atail atail sg13_hv_pmos w=8u l=4u ng=1
XMa1soft ra1 ramp atail atail sg13_hv_pmos w=8u l=4u ng=1   ; or the boost would pull against the ramp
XMa2 ra2 inp atail atail sg13_hv_pmos w=8u l=4u ng=1
XMth1 ra1 ibias vss vss sg13_hv_nmos w=2.4u l=8u ng=1
XMth2 ra2 ibias vss vss sg13_hv_nmos w=2.4u l=8u ng=1
XMr1d ra1 ra1 vss vss sg13_hv_nmos w=2u l=2u ng=1
XMr2d ra2 ra2 vss vss sg13_hv_nmos w=2u l=2u ng=1
XMr1o fold ra1 vss vss sg13_hv_nmos w=6u l=2u ng=1
XMr2o casc ra2 vss vss sg13_hv_nmos w=6u l=2u ng=1

* NMOS cascodes, casc is the Ahuja node
* wide for weak inversion at full load, so the pole of casc with Cc sits near 5 MHz
XMcd md ncasc fold vss sg13_hv_nmos w=80u l=0.5u ng=8
XMcx x cascode_gate casc vss sg13_hv_nmos w=80u l=0.5u ng=8

* x-side cascode gate, about 600 kOhm from the bias
* The detector couples into this gate. The resistor carries no DC current, so the
* gate sits exactly on ncasc, and the cmim holds it against x through the overlap.
Xrcg cascode_gate ncasc vss rhigh w=0.5u l=220u
Xccg cascode_gate vss cap_cmim w=26u l=26u

* cascode bias
* x swings fifty times as far as vs, and the cascodes' gate overlap couples it into
* this weak diode, which then moves casc and cancels the Ahuja current, so it is
* bypassed to ground
XMncp ncasc pbias vdd vdd sg13_hv_pmos w=2u l=4u ng=1
XMncd ncasc ncasc vss vss sg13_hv_nmos w=1u l=10u ng=1
Xcnc ncasc vss cap_cmim w=36u l=36u

* PMOS cascode mirror
* sized to carry the clamped sink current at ss, 3.0 V, or a pass device held on by
* start-up would keep x down through the tracked sinks
XMma ma ma vdd vdd sg13_hv_pmos w=160u l=4u ng=16
XMmb md md ma vdd sg13_hv_pmos w=40u l=0.5u ng=4
XMmc mc ma vdd vdd sg13_hv_pmos w=160u l=4u ng=16
XMmd x md mc vdd sg13_hv_pmos w=40u l=0.5u ng=4

.ends
