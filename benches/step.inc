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

* Ringing after each edge: the largest swing past the settled level that follows the
* first peak, over that peak, both from the level settled over the 10 us before the next
* edge. The step up dips first and the release rises first. The run is made here, so
* that the window can start at the first peak, and quit ends the deck after one run.
.csparam ring_up={t_up} ring_down={t_down} ring_end={t_end}
.control
run
let up_from = ring_down - 10e-6
let down_from = ring_end - 10e-6
meas tran up_settled avg v(vout) from=$&up_from to=$&ring_down
meas tran up_first min v(vout) from=$&ring_up to=$&ring_down
meas tran up_first_at min_at v(vout) from=$&ring_up to=$&ring_down
meas tran up_second max v(vout) from=$&up_first_at to=$&ring_down
meas tran down_settled avg v(vout) from=$&down_from to=$&ring_end
meas tran down_first max v(vout) from=$&ring_down to=$&ring_end
meas tran down_first_at max_at v(vout) from=$&ring_down to=$&ring_end
meas tran down_second min v(vout) from=$&down_first_at to=$&ring_end
let up_back = up_second - up_settled
let down_back = down_settled - down_second
let ring_ratio_up = (up_back + abs(up_back)) / 2 / (up_settled - up_first)
let ring_ratio_down = (down_back + abs(down_back)) / 2 / (down_first - down_settled)
echo "ring_ratio_up = $&ring_ratio_up"
echo "ring_ratio_down = $&ring_ratio_down"
echo "ring_ratio = $&ring_ratio_up"
echo "ring_ratio = $&ring_ratio_down"
quit
.endc
