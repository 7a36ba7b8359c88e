Recovery fixture without a vout node

.param t_check=200u t_end=1000u

vshape out 0 pwl(0 1.2 100u 1.23 200u 1.206 300u 1.2 1000u 1.2)
rload out 0 1k

.save all
.tran 1u {t_end}
.include ../../../benches/recover.inc
.end
