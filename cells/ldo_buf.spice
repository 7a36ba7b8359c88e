* PMOS super source follower driving the pass gate

.subckt ldo_buf vdd vss x gate itrack limit ibias en_h hi_h0

* follower, wide so its Vsg leaves x inside the amplifier's swing
XM1 n1 x gate gate sg13_hv_pmos w=40u l=0.5u ng=4

* shunt device
XM2 gate n1 vss vss sg13_hv_nmos w=10u l=0.5u ng=1

* The local loop is gm1 gm2 / (s Cn (s Cg + gm1)) with Cg the 3.3 pF pass gate. The
* follower runs at several times the shunt's current, so gm1/Cg is the far pole and
* the loop crosses on Cn.

* follower sink: 2 uA static, 6 uA more in the high range, plus 4 itrack
XMns n1 ibias vss vss sg13_hv_nmos w=4u l=4u ng=1
XMnh n1 ibias nnh vss sg13_hv_nmos w=12u l=4u ng=2
XMnhen nnh hi_h0 vss vss sg13_hv_nmos w=2u l=0.6u ng=1
XMni n1 itrack vss vss sg13_hv_nmos w=8u l=4u ng=1

* pull-up source, 1 uA above the follower's current, which the shunt carries
XMpd pup pup vdd vdd sg13_hv_pmos w=20u l=1u ng=2
XMpo gate pup vdd vdd sg13_hv_pmos w=20u l=1u ng=2
XMus pup ibias vss vss sg13_hv_nmos w=6u l=4u ng=1
XMuh pup ibias nuh vss sg13_hv_nmos w=12u l=4u ng=1
XMuhen nuh hi_h0 vss vss sg13_hv_nmos w=2u l=0.6u ng=1
XMui pup itrack vss vss sg13_hv_nmos w=8u l=4u ng=1

* local loop compensation, 3 pF
Xcn n1 vss cap_cmim w=45u l=45u

* clamp on x
* x may rise only until the pass device is nearly off, or after a release it winds up
* while the pass device is off and the output later sags while it comes back. A clamp at
* a fixed level on x kept the pass device above the light load at ff_hot, so the clamp
* follows the pass current instead: cdet stays near vdd down to about 20 uA and falls
* below it, and the clamp then holds x where the pass device still carries 20 uA.
XMcs cdet gate vdd vdd sg13_hv_pmos w=1.7u l=0.5u ng=1   ; a pass finger drawn at 0.5 um, which the core's Metal4 spacing needs
XMcb cdet ibias vss vss sg13_hv_nmos w=0.4u l=40u ng=1   ; 20 nA, the 20 uA threshold
Xcdet vdd cdet cap_cmim w=18u l=18u   ; 0.5 pF, so the x, gate and cdet loop settles without ringing
XMclamp vss cdet x vdd sg13_hv_pmos w=10u l=0.5u ng=1   ; off in regulation, its well on vdd so that no well leakage loads x
XMcoff cdet en_h vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1   ; off while disabled

* current limit pulls x up, so the follower lifts the gate
* Pulling the gate itself would meet the shunt, which sinks milliamps to hold it.
XMlimit x limit vdd vdd sg13_hv_pmos w=2u l=1u ng=1

* disabled: gate to vdd, shunt off
XMoff gate en_h vdd vdd sg13_hv_pmos w=4u l=0.6u ng=1
XMn1off n1 en_hb vss vss sg13_hv_nmos w=1u l=0.6u ng=1
XMinvp en_hb en_h vdd vdd sg13_hv_pmos w=1u l=0.6u ng=1
XMinvn en_hb en_h vss vss sg13_hv_nmos w=1u l=0.6u ng=1

.ends
