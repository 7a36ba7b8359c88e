Load step fixture with one damped swing after each edge

.param t_up=100u t_down=200u t_end=300u

* step up: 20 mV down, 5 mV past the 1.199 V level it settles to, a smaller dip after that
* release: 10 mV up from the 1.2 V level it settles to, then 4 mV below it
vshape vout 0 pwl(0 1.2 100u 1.2 102u 1.179 104u 1.204 106u 1.197 110u 1.199 200u 1.199
+ 202u 1.21 204u 1.196 206u 1.201 210u 1.2 300u 1.2)
rload vout 0 1k

.tran 50n {t_end}
.include ../../../benches/step.inc
.end
