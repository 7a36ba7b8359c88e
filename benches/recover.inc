* Recovery figures: vout at t_check against its level over the last 100 us before t_end
* The slope of that last window shows whether the level itself had settled.
.meas tran recover_v find v(vout) at={t_check}
.meas tran settled_v avg v(vout) from={t_end-100u} to={t_end}
.meas tran settled_start find v(vout) at={t_end-100u}
.meas tran settled_end find v(vout) at={t_end}
.meas tran settled_slope_mv_per_ms param='(settled_end - settled_start)*1e4'
.meas tran recover_error_mv param='abs(recover_v - settled_v)*1000'
