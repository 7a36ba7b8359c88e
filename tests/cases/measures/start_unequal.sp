Start-up fixture: a 10 mV dip and a 25 mV rise after the load edge, so the rise is the figure

.param vcore=1.2 t_back=200u

* the regulator's ramp and the detector's switch gate, named as in the extracted core
.subckt core_fixture
vblank xspike_blank 0 pwl(0 3.3 60u 3.3 61u 0.05 300u 0.05)
rblank xspike_blank 0 1meg
.ends
.subckt top_fixture
vramp ramp 0 pwl(0 0 100u 1.0 300u 3.0)
rramp ramp 0 1meg
xcore core_fixture
.ends
xdut top_fixture

vready ready 0 pwl(0 0 100u 0 100.01u 1.2)
rready ready 0 1meg
vload load_on 0 pwl(0 0 110u 0 110.1u 1)
rload load_on 0 1meg
vshape vout 0 pwl(0 1.1 99u 1.19 101u 1.19 110u 1.2 112u 1.19 120u 1.225 130u 1.2 300u 1.2)
rout vout 0 1k

.tran 100n 300u
.include ../../../benches/start.inc
.end
