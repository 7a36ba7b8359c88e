Recovery fixture 6 mV above a flat settled level at the check time

.param t_check=200u t_end=1000u

vshape vout 0 pwl(0 1.2 100u 1.23 200u 1.206 300u 1.2 1000u 1.2)
rload vout 0 1k

.tran 1u {t_end}
.include ../../../benches/recover.inc
.end
