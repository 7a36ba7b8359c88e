Load step fixture with a large dip ahead of the step up and small ones inside the windows

.param t_up=100u t_down=200u t_end=300u

* the dip at 65 us ends before the settling window of the step up
vshape vout 0 pwl(0 1.2 60u 1.2 65u 1.17 75u 1.2 100u 1.2 110u 1.199
+ 150u 1.199 155u 1.2025 170u 1.199 200u 1.199 210u 1.2005 300u 1.2005)
rload vout 0 1k

.tran 100n {t_end}
.include ../../../benches/step.inc
.end
