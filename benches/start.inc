* Start-up figures against the controller's ready and the load's own edge
* vout and the soft-start ramp are read as ready rises, and the detector counts as
* released once its switch gate is below 0.3 V (detector_unblanked). The step is judged
* like the load steps, by the worst deviation either way after its edge, here from vout
* at the edge itself, up to t_back. The run is made here, so that the windows can start
* at the edges, and quit ends the deck after one run.
.csparam ready_level={0.5*vcore} start_back={t_back}
.control
run
meas tran ready_at when v(ready)=$&ready_level rise=1
meas tran ready_vout find v(vout) at=$&ready_at
meas tran ready_ramp find v(xdut.ramp) at=$&ready_at
meas tran released_at when v(xdut.xcore.xspike_blank)=0.3 fall=1
meas tran load_at when v(load_on)=0.01 rise=1
meas tran load_level find v(vout) at=$&load_at
meas tran load_low min v(vout) from=$&load_at to=$&start_back
meas tran load_high max v(vout) from=$&load_at to=$&start_back
let dip = load_level - load_low
let rise = load_high - load_level
let start_undershoot = (dip + rise + abs(dip - rise)) / 2 * 1000
let margin = (ready_at - released_at) * 1e6
echo "ready_vout_v = $&ready_vout"
echo "ready_ramp_v = $&ready_ramp"
echo "release_margin_us = $&margin"
echo "start_undershoot_mv = $&start_undershoot"
quit
.endc
