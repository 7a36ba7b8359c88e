Two-pole loop with a bias node that the probe can hold: phase margin at the divider input

.include loops.spice

.param load=2

vin inp 0 dc 0.6
xdut inp out held_loop load={load}

.ac dec 50 1 1g
.end
