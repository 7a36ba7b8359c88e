Recovery fixture 3 mV below a level that still rises 2 mV per ms

.param t_check=400u t_end=1000u

* the last 100 us go from 1.2 V to 1.2002 V, a mean of 1.2001 V
vshape vout 0 pwl(0 1.2 300u 1.1971 400u 1.1971 500u 1.2 900u 1.2 1000u 1.2002)
rload vout 0 1k

.tran 1u {t_end}
.include ../../../benches/recover.inc
.end
