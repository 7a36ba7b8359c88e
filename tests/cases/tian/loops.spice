* Loops with known phase margins

.include stage.spice

* poles at 795.8 Hz and 795.8 kHz, 60 dB through a 2:1 divider
.subckt loop inp out params: gm2=1e-3 sign=1
x1 inp fb n1 stage gm={sign*1e-3} r=200k c=1n
x2 n1 0 out stage gm={gm2} r=20k c=20p
rf out fb 10k
rg fb 0 10k
.ends loop

* the same loop with a 100 kHz notch between the stages
.subckt notch_loop inp out params: rseries=300 rzero=16
x1 inp fb n1 stage gm=1e-3 r=200k c=1n
e1 buffered 0 n1 0 1
rn buffered notch {rseries}
rz notch tank {rzero}
ln tank bottom 253u
cn bottom 0 10n
x2 notch 0 out stage gm=1e-3 r=20k c=20p
rf out fb 10k
rg fb 0 10k
.ends notch_loop

* the two-pole loop with the output stage's gm set by a bias node that follows load
.subckt held_loop inp out params: load=1
vload drive 0 {load}
rbias drive bias 1k
x1 inp fb n1 stage gm=1e-3 r=200k c=1n
b2 0 out i={1e-3 * v(bias) * v(n1)}
r2 out 0 20k
c2 out 0 20p
rf out fb 10k
rg fb 0 10k
.ends held_loop
