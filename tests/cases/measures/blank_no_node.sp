Blanking fixture, flat as in the extracted core, without the switch gate

.subckt core_fixture
vblank other 0 pwl(0 3.3 60u 3.3 61u 0.05 120u 0.05)
rblank other 0 1meg
.ends
.subckt top_fixture
xcore core_fixture
.ends
xdut top_fixture

.param t_step=100u
.tran 100n 102u
.include ../../../benches/blank.inc
.end
