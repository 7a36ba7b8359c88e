* Step response figures, for a load step up at t_up and back down at t_down
* Each edge is judged by the worst deviation after it, either way, from the level
* settled over the 10 us before it. The slope of vout over the 20 us before each edge,
* from the means of its two halves, shows whether that level had settled.
.meas tran up_early avg v(vout) from={t_up-20u} to={t_up-10u}
.meas tran before_up avg v(vout) from={t_up-10u} to={t_up}
.meas tran up_low min v(vout) from={t_up} to={t_down}
.meas tran up_high max v(vout) from={t_up} to={t_down}
.meas tran down_early avg v(vout) from={t_down-20u} to={t_down-10u}
.meas tran before_down avg v(vout) from={t_down-10u} to={t_down}
.meas tran down_low min v(vout) from={t_down} to={t_end}
.meas tran down_high max v(vout) from={t_down} to={t_end}
.meas tran undershoot_mv param='max(before_up - up_low, up_high - before_up)*1000'
.meas tran overshoot_mv param='max(down_high - before_down, before_down - down_low)*1000'

* drift in mV per 100 us, signed, and its size for the rows
.meas tran up_drift_mv_100us param='(before_up - up_early)*1e4'
.meas tran down_drift_mv_100us param='(before_down - down_early)*1e4'
.meas tran vout_slope_mv_100us param='abs(up_drift_mv_100us)'
.meas tran vout_slope_mv_100us param='abs(down_drift_mv_100us)'
