Load step fixture that rings after each edge, further on the far side of its level

.param t_up=100u t_down=200u t_end=300u

* after the step up: 8 mV down, then 20 mV up; after the release: 6 mV up, then 12 mV down
vshape vout 0 pwl(0 1.2 100u 1.2 102u 1.192 104u 1.22 110u 1.2 200u 1.2
+ 202u 1.206 204u 1.188 210u 1.2 300u 1.2)
rload vout 0 1k

.tran 50n {t_end}
.include ../../../benches/step.inc
.end
