* Step pacing through the supply ramp
* A breakpoint every 50 ns up to 5 us holds ngspice's step under about 20 ns while the
* supplies, bias and shifters come up. Longer steps there stop the run now and then on a
* NaN at ibias or in a shifter latch, however far the step is then cut.
vpace pace 0 pulse(0 1 0 50n 50n 50n 200n 25)
rpace pace 0 1meg
