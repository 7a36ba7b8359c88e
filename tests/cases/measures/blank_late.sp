Blanking fixture, flat as in the extracted core, still high at 99.5 us, falling after the window

.subckt core_fixture
vblank xspike_blank 0 pwl(0 3.3 99.5u 3.3 100.5u 0)
rblank xspike_blank 0 1meg
.ends
.subckt top_fixture
xcore core_fixture
.ends
xdut top_fixture

.param t_step=100u
.tran 100n 102u
.include ../../../benches/blank.inc
.end
