Load step fixture whose level still rises 2 mV per 100 us before the step up and falls 1 mV per 100 us before the release

.param t_up=100u t_down=200u t_end=300u

vshape vout 0 pwl(0 1.2 60u 1.2 100u 1.2008 102u 1.19 120u 1.2 160u 1.2 200u 1.1996 202u 1.21 220u 1.2 300u 1.2)
rload vout 0 1k

.tran 100n {t_end}
.include ../../../benches/step.inc
.end
