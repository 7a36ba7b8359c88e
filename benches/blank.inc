* Detector blanking: the highest level of its switch gate in the 1 us before the step
.meas tran blank_max max v(xdut.xcore.xspike_blank) from={t_step-1u} to={t_step}
.meas tran blank_v param='blank_max'
