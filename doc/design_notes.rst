Design notes
============

Each entry is a failure met while the first transistor cut was built, with its cause and
the fix. Figures come from ``signoff sim`` runs of the schematic at tt unless a corner is
named. Runs made on scratch copies of the cells are named as such.

Loop and compensation
---------------------

**Fast load tracking cut the mid-band gain.** The first cut fed the sense current straight
into the folding sinks and the tail, as the plan asks. Scratch AC runs showed the gain from
vsense to x falling from 30 dB at 10 kHz to 14 dB at 100 kHz at 50 mA, and the crossover
only reached 190 kHz. The tracked sink current moves with the pass gate, so the x-side
cascode source moves with it, and the Ahuja current through Cc becomes sCc(vs - casc). With
the sinks' share at the full sense current, casc moved 4.5 times as far as vs. We now
divide the sense current by 100 into a replica diode that carries an 8 pF cmim
(``itrack`` in ldo_ea), so the tracking corner sits well below the crossover at every load,
and every tracking leg mirrors that filtered node. A replica cascode bias that followed the
branch current was tried first on a scratch copy and made casc move further (17 V/V), so
it was dropped.

**The spike detector did nothing on a step.** With Rf Cf near 30 ns, as sized for the
detector corner, a 100 ns load edge reached the detector gate as about 1.5 mV. A long
Rf Cf (2 us) lets the spike through, but above its corner the branch is a plain
transconductance into the folding node, which x integrates. That cost phase margin at
full load. The detector is now a transimpedance stage: Cf from vsense into the gate of a
diode-connected NMOS with Rf (500 kOhm rhigh) from its drain. In band it acts as
gm Rf Cf of capacitance, and on a 50 mV/us edge it lifts the gate of its sink by about
100 mV, which multiplies the sink current in weak inversion. The stage inverts, so its
sink sits on the x side, where a falling output pulls x down. With it, the tt undershoot
of ``tran_hi`` fell from 53.5 mV to 23 to 28 mV.

**The cascode bias moved with x.** With the detector and Cc both working, the margin at
50 mA and ss, -40 C was still 45 degrees. AC runs on a scratch copy showed casc moving
1.2 to 1.7 times as far as vs near the crossover, so the Ahuja current was largely
cancelled. x swings about fifty times as far as vs, and the cascodes' gate overlap
coupled it into the weak diode that biases their gates. A 2 pF cmim from that node to
ground brought the margin to 67 degrees at the same point.

**Long detector sinks slowed the stage.** Lengthening the detector's sinks to 20u/8u for
matching tripled the load on the transimpedance stage's output. The margin at tt and
50 mA fell to 29 degrees and the output at ss, -40 C rang at 50 mA (a start-up run that
stores every point wrote 4 GB). The sinks are back at 10u/4u, and Cf is 4.4 pF so the
crossover at ss, -40 C stays near 1.2 MHz (49 degrees at 5 mOhm).

**Small Cc.** The tracked sink current also moves casc when the load steps, because the
cascode's Vgs follows its current, and Cc turned that into a current into x of the wrong
sign. With 24 pF the high range undershoot at ff, 125 C was 54 to 58 mV. Cc is now 8 pF
and the detector, which injects a current rather than a voltage, gives most of the
mid-band gain (its Cf is 5.4 pF). The same corner then gave 30.5 mV. A detector Cf of
8 pF gave 21 mV but a 26 degree margin at ss, -40 C, 50 mA.

**Latch at full load.** After the sinks' share of the sense current was raised to 100
times the replica, stab_hi at tt and 50 mA found the output at 2.75 V: with the pass
device full on at start-up the sense current reached its clamp, the tracked sinks asked
for more than the PMOS mirror could carry in its headroom, and x stayed at the bottom.
The clamp is now near 60 uA, the sinks' share is 20 times the replica (10 uA at 50 mA),
and the mirror is 80u/2u under 40u/0.5u cascodes.

**The buffer's local loop had 9 to 12 degrees.** The loop is gm1 gm2 / (s Cn (s Cg + gm1))
with Cg the 3.3 pF pass gate. The first cut ran the shunt device at ten times the
follower's current, so gm1/Cg sat below the crossover on Cn. The follower now carries
the bias (2 uA, 8 uA in the high range, plus the tracked share), the shunt 1 uA, and Cn
is 3 pF, which gave 64 and 78 degrees at tt.

**An AC-coupled detector was worse.** To keep the detector's standing current out of the
folding nodes, a version with each sink feeding its own load and a coupling cmim into the
folding node was tried. At 50 mA the margin fell to 37 degrees and the undershoot rose to
61 mV, because the rising-edge branch with its long Rf Cf remained a proportional path,
and the coupling corner (40 kHz with the largest rhigh that fits) sat above the light-load
crossover. It was reverted. The rising-edge branch was removed; overshoot is handled by Cc
and by the mirror, which has the branch current to push into x when the x-side cascode
turns off.

**Start-up crept at 1 mV/us.** After enable the output rose to 0.75 V and stalled for
hundreds of microseconds. The input pair can only steer its tail (tens of nA at light
load), and the detector and Cc turn any rise of the output into a current that holds x
back, so the slow loop slewed at I_tail/C_eff. A slew boost was added to ldo_ea: a 1 uA
auxiliary pair whose two shares are each compared with 0.6 uA, with only the excess
mirrored into a folding node. Inside about 15 mV at fb both outputs sit at 0 V, so the
boost adds no offset.

**A restart threw the gate to ground.** Re-enabling 20 us after a disable drove the pass
gate to 0 V for about a microsecond and the output to 1.88 V. With the gate held at vdd
and x left low, the follower conducted hard as soon as enable rose, and the shunt device
pulled the gate down. x is now pulled to vdd while disabled. The tracking filter also kept
its full-load charge through a disable, so a restart began with full-load sinks, and it is
now emptied while disabled. A restart while the output is still charged still overshoots
(1.43 V at tt in the ``sequence`` case, listed as open in signoff/pending).

**The open-sense case latched.** With Cc at 8 pF and the detector's Cf on vsense, the
5 kOhm sense link made a pole near 2.6 MHz, and with vsense open the output went to 2.9 to
3.3 V at tt and ss (review run on commit 7e5b8ea). The link is now 1 kOhm (2 mV with
vsense open), which gave 1.199 V at tt and 1.1995 V at ss, -40 C.

**Detector sign case.** The detector run now shows x rising 67 to 72 mV 400 ns after a
30 mV step of vsense with the loop open. The sign is right, but it is short of the 100 mV
set for the first cut, when Cc was three times larger, and stays listed.

Accuracy
--------

**Mismatch spread of 25 mV.** The first mismatch run of ``dc`` gave a sigma of about 25 mV
at every load. The causes found and sized down were the PMOS mirror (first 40u/0.5u), the
slew-boost pair and thresholds (now 8u/4u and 2.4u/8u, so the 0.1 uA margin to the
threshold is several sigma) and the detector's standing current, whose mismatch against
its balance sink is input offset while gm1 is small at light load (now 0.3 uA on 20u/8u
devices). A later run still gave a sigma of 18 to 26 mV at every load. At full load the
tracked sinks then carried 25 uA against a 2 uA tail, so their mismatch and the mirror's
over gm1 was most of it; the sinks' share was cut to 10 uA and the tail's raised to 3 uA
at 50 mA.

**Range changes kicked the output.** Switching the detector's bias with the range moved the
transimpedance stage's output while its Rf Cf settled, and the stretch row gave 129 to
175 mV. The detector now has the same bias in both ranges (the tail takes the high-range
leg instead), and the range change gave 14.6 mV at tt.

**Light-load recovery is slow.** After the load falls to 50 uA, or after start-up at
50 uA, the output overshoots, the pass device turns off and only the 52 uA of load and
divider bring the output back (about 0.05 mV/us). x also moves past its settled level and
the integrator, with gm1 kept small for z1, brings it back at about 1 mV/us, so the
output can droop a few mV below 1.2 V for several hundred microseconds. The benches wait
accordingly: the low range step is made 1 ms after start-up, and the static points at
light load come first after start-up. At ss and ff, 125 C, 3.0 V the start-up overshoot
at 50 uA (about 47 mV) is still not discharged at the first static point, 550 us after
start-up, so vout_static stays listed. The quiescent bench takes the capacitor's share
of the load (1 uF times the slope of vout) out of the supply current, since it read
51 uA in the low range while the output drifted back.

Attempts on the static-error rows, each a full mismatch run of ``dc`` at tt:

1. First cut (detector sinks at 0.4 uA, mirror 40u/0.5u): sigma about 25 mV at every
   load, 48 of 150 values outside.
2. Mirror, boost and detector resized, sinks at 25 uA full load: sigma 18 to 26 mV,
   59 of 150 outside.
3. Sinks at 10 uA full load, tail share raised: sigma 8 to 20 mV, 15 of 150 outside
   (1.1654 to 1.2337 V). The CI run of that landing gave 19 of 148 outside (1.1637 to
   1.2337 V, two samples gave no value).
4. Detector and balance sinks at 4u/10u in place of 10u/4u (0.12 uA in a bench of the
   sink alone, 0.66 uA before, with the same area so the same sigma of Vt) and Rf five
   times longer, so gm Rf Cf holds, with a 40 by 40 um cmim on ibias. This was run on a
   scratch branch only, as plain ngspice runs of the dc deck at tt, 3.0 V, nominal and
   with the seed of the worst sample of attempt 3. The 5 mA and 50 mA points moved to
   1.1995 V in both, and the worst sample went from 36 mV low to about 0 mV. The first
   point (high range, 50 uA, 550 us after start-up) rose to 1.2768 V nominal and
   1.2968 V in that sample, because the start-up overshoot was no longer discharged.
   Whether the ibias capacitor or the slower detector causes it was not isolated. The
   change was not taken, and no 30-sample run, phase margin or step run was made on it.

5. Balance sink on the detector stage's input (commit 972cba7). The balance sink used to
   have a diode and a PMOS source of its own, so four NMOS devices and a PMOS ratio set
   the difference between the two standing currents, and the two lengths gave a
   systematic offset as well. Its gate is now ``tia_in``, the transimpedance stage's
   input, which sits at the detector gate's DC level (Rf carries no DC current) and moves
   about a hundredth as far in band. Only the two sinks' own mismatch is left, the stage
   device drops out of the budget, and the nominal output at the first point moved from
   1.1899 V to 1.2001 V. The PMOS mirror went from 80u/2u to 160u/4u (same W/L, so the
   same headroom), which halves its share. The detector pair itself still gives 14.4 mV
   (high range) and 16.4 mV (low range) of output sigma at 50 uA, because its standing
   current and gm are those of the first cut. The 30-sample run (``signoff sim
   signoff/ldo.toml dc --corner tt --samples 30`` on commit 3a35a36, which has the same
   cells) gave 2 of 149 values outside, 1.1779 to 1.2260 V, both from one sample at 5 mA
   in either range. The spread of the five points was 10.9, 7.9, 6.8, 8.1 and 11.2 mV.
6. Detector and balance sinks at a fifth of their current, on scratch copies of the cells
   with the balance of attempt 5, each a ``tran_hi`` run at tt, 5 mOhm (plain ngspice on
   the signoff deck). The first cut gives 14.2 mV. With 4u/10u sinks and Rf five times
   longer (920 um, the scratch branch of attempt 4) the output rose to 1.2299 V after the
   step up (31.5 mV). Splitting the factor between Rf (405 um) and Cf (two 57 by 57 um
   cmim) gave 24.4 mV with two cycles of ringing near 1 MHz, x swinging 0.5 to 1.7 V and
   the sink's gate 0.06 to 1.14 V. Twice the stage current gave 23.3 mV, Rf of 300 um
   24.6 mV, 8u/20u sinks with twice the stage current an oscillation (160 mV), and the
   first cut's Rf and Cf with the weak sinks no ring but 44.1 mV (a fifth of the
   detector's gain). A fifth of the current needs five times Rf Cf for the same gm Rf Cf,
   the stage's second-order corner sqrt(gm_tia / (Rf Cf C_gate)) falls with it, and the
   spike at the sink's gate grows five times, which its exponential turns into far more
   current. Only a detector that puts no standing current into the folding nodes gets
   round this, so none of these was taken.

With the ibias bypass in place and the first cut's detector current, the first ``dc``
point is 1.2001 V nominal at tt, 3.3 V, so the 1.2768 V of attempt 4 came from the weaker
detector, not from the bypass.

Mismatch budget
~~~~~~~~~~~~~~~

The budget takes each group that carries signal current into x or a folding node, puts a
2 mV source in series with the gate of one device and runs the ``dc`` deck at tt, 3.3 V.
The shift of each of the five static points over 2 mV is that device's sensitivity, and
times its sigma of Vt it gives its output sigma. A group of two devices that mismatch
against each other counts sqrt(2) times one device. Sigma of Vt is 7 mV um over the
square root of W L for the HV NMOS and 4.5 mV um for the HV PMOS (the kit's HV mismatch
library). ``make budget`` (scripts/budget.tcl) makes the table below from the schematic
and names the commit it ran on.

.. include:: mismatch_budget.rst

The target is 4.5 mV at every point. Two groups miss it. At 50 uA the detector's sinks
dominate (attempts 5 and 6 above). At 5 and 50 mA the tracked folding sinks (XMsdi,
XMsxi, 40u/4u) give 6.0 to 6.6 mV, because they carry 20 times the tracking current
against 6 times in the tail, so their gm is about four times gm1. In weak inversion only
their area helps: 80u/8u would halve it. On commit 972cba7, before the tracking change,
the budget gave 15.0 and 17.2 mV at the 50 uA points and the 30-sample run of attempt 5
spread by 10.9 and 11.2 mV there, while at 5 and 50 mA the two agreed within 0.3 mV, so
at light load the budget is the more pessimistic of the two.

**The 200-sample run.** ``make mc200 JOBS=7`` (``signoff sim signoff/ldo.toml dc --corner
tt --samples 200 -j 7``) ran on commit ece6e7d, on the extracted core, with every
sample's run complete. 52 of the 1000 static values fall outside 1.176 to 1.224 V, all
on the two 50 uA points (26 each); the range is 1.1586 to 1.2423 V, so the target is
missed and the row stays listed. The output sigma of each point over the 200 samples,
against the budget of commit 81f78f3:

.. list-table::
   :header-rows: 1

   * - Point
     - Mean (V)
     - Sigma (mV)
     - Budget (mV)
     - Outside
   * - High range, 50 uA
     - 1.2010
     - 15.4
     - 14.9
     - 26
   * - High range, 5 mA
     - 1.2002
     - 7.7
     - 6.5 to 7.9
     - 0
   * - High range, 50 mA
     - 1.1997
     - 6.5
     - 6.5 to 7.9
     - 0
   * - Low range, 5 mA
     - 1.2003
     - 7.9
     - 6.5 to 7.9
     - 0
   * - Low range, 50 uA
     - 1.2039
     - 14.8
     - 17.7
     - 26

The run and the budget agree within 3 mV at every point, so the budget's split stands:
the detector's standing sinks at 50 uA, the tracked folding sinks at 5 and 50 mA. Every
sigma is above the 4.5 mV target, by 3.4 times at 50 uA. Some 50 uA windows had not
settled (up to 5.2 mV per 100 us on the first and last point of a few samples), so those
readings include some drift as well as offset. The same 30 first samples give the same
figures as the CI run, since the seeds are fixed.

Benches and measurement
-----------------------

**Operating points at light load.** ngspice's own operating point failed at 50 uA and
500 uA, and its transient fallback stopped in states that were not DC solutions (the
supply current did not match the load). ``benches/tian.tcl`` now takes ``--ramp``: it
sweeps the named supply up from 0 V, writes every node's last value as a nodeset, and
fails if the loop-gain runs still fall back to a transient operating point. rshunt of
1e12 Ohm (1 pA/V) is set in [spice] for nodes that carry only nA.

**DC sweeps hung under mismatch.** A first ``dc`` bench swept the supply for each load. In
7 of 30 mismatch samples a point fell back to a transient operating point, one sample took
more than ten minutes, and others settled on branches near 1.0 V. The bench is now a
transient: power-up, then each load and range in turn, each level averaged over 20 us.

**Deck defaults beat the corner.** The first stability runs printed the same figures at
every load, because the stab deck's own ``.param`` defaults came after the header. The
Tian script now repeats the header's parameters after the deck.

**The SOA log ran to gigabytes.** With SWSOA set the kit's models print a warning at
every iteration for every device over a limit, and a 400 us transient wrote 800 MB a
corner within a minute. The SOA bench now takes two operating points (regulating at
50 mA, then disabled), which writes about 55 MB; its count is an upper bound because the
iterations before convergence are counted too.

**One source, two waveforms.** ``pwl`` and ``sin`` in one source gave a supply of 0 V. The
supply-rejection bench puts the tone in a second source in series.

Blocks from the first cut
-------------------------

**Level shifters.** A 24-device detector pull-up drew 0.200 uA at sf, -40 C, 3.6 V, so it
was lengthened to 30 devices (0.160 uA). A single long NMOS in the vcore-present detector
gave too narrow a trip window over corners, so eight short devices are stacked. With 2 us
vcore edges ngspice stopped with a time step too small as the shifters woke, so the
sequence benches use 3 to 5 us edges.

**Sense device.** A 1.8 um sense finger beside 10 um pass fingers read 10 to 18 % high
from the narrow-width shift. The pass device is now built from the same 1.7 um finger as
the sense device.

Large signal and settling
-------------------------

Entries from the second cut. Runs named with a corner are ``signoff sim`` runs of the
schematic on the commit that introduced the change, unless a scratch branch is named.

**Step figures read in one direction.** The undershoot was read only below the level
before the step up and the overshoot only above the level before the release, so a ring
that swung further the other way was missed, and the level itself could still be moving.
``benches/step.inc`` now takes the worst deviation either way after each edge and prints
the slope of vout over the 20 us before it. The same slope is printed for each static
point of ``dc`` and each window of ``iq``, and rows beside the locked ones hold it under
0.1 mV per 100 us. Those rows are missed and listed: the 50 uA points of ``dc`` drift
by up to 5.2 mV per 100 us, and the low range step at ss_hot starts on a drift of 4.3 mV
per 100 us, which is the 50 uA load draining an overshoot that lies below the output
sink's threshold. The quiescent bench was first changed to read its windows without a
correction, and in the CI run of that change the high range read -3.9 uA at tt, because
the capacitor still carried part of the load. It keeps the correction for the
capacitor's current (1 uF times the slope) until the windows settle.

**Output sink.** ``ldo_sink`` compares fb with vref through a PMOS pair whose vref side has
40 kOhm of rppd in its source. At the trip point each side carries half of the 1 uA tail,
so the threshold is 20 mV at fb, set by a resistor and the bench current rather than by
device thresholds or temperature. Above it the sink on vout draws milliamps. At tt it
cut the restart peak of the ``sequence`` case from 1.3718 V to 1.1971 V, together with the
current limit. Below the threshold (about 1.24 V at the output) only the load discharges
the output, so start-up at 50 uA was still 12.2 mV from its settled level after 200 us at
tt and 36.7 mV at ss_hot until the soft-start below was added.

**Windup of x.** After a release x rose to 2.71 V at ff_hot with the pass device off, and
the output sagged while it came back. A PMOS clamp in ``ldo_buf`` now stops x about one
Vsg below vdd, where the follower already holds the pass gate at vdd.

**Current limit read ten times low.** The limit's sense diode was first written as
w=10u with ng=10, taking w as the width of one finger, where the kit's w is the total.
The short gave 4.85 mA at tt. At a ratio of 1 to 100 it gave 44.5 mA, so the diode is now
220 um in 22 fingers, which gave 112.5 mA at tt and 125.9 mA at ss_hot with the output
held at 0 V through 0.1 Ohm. The comparison was later moved to 10 uA (below).

**The limit cannot pull the pass gate itself.** The follower's shunt device sinks
milliamps to hold the gate at x plus one Vsg, so a pull-up on the gate would have to beat
it. The limit pulls x up instead, and the follower lifts the gate. This needed a
``limit`` port through ``ldo_core``.

**Tracking lags a load edge.** The tracking filter takes about 5 us to follow a load
step, so for those microseconds the loop runs with the pass device at one load and the
amplifier and buffer biased for the other. Holding the tracking at its 0.5 mA value with
50 mA in the pass device gave 23.9 degrees at ss_cold, 5 mOhm, and the pass gate rang
for 3 to 4 cycles at 1.7 MHz after the step up. Held one share at a time, the buffer's
gave 47 degrees, the tail's 52.5 and the folding sinks' a railed amplifier, because the
pair's full-load tail then exceeds what the sinks carry. After a release the tail keeps
its full-load gm1 while gm_p has fallen, so z1 sits above the crossover.

The replica now feeds two filtered nodes. ``itrack`` (8 pF) biases the buffer's tracked
legs. It rises fast, because a copy of its diode compares it with 0.8 of the replica
current and, while it lags, a follower charges the filter with up to ten times that
current. It falls through its diode alone. ``itail`` (4 pF) biases the tail and both
tracked folding sinks and follows the load both ways, so the sinks always carry the
tail. At tt it reaches 90 % of its new value 2.4 us after the 0.5 to 50 mA edge, and
``itrack`` 0.6 us after it (scratch transients of ``tran_hi``).

The stability runs hold the node that lags at the value it takes at the other load
(``tian.tcl --hold``, which takes the value from a start-up run with the load changed):

.. list-table::
   :header-rows: 1

   * - Row
     - Load in the pass device
     - Held at the other load's value
   * - pm_held_rise
     - 50 mA
     - ``itail`` (tail and folding sinks)
   * - pm_held_fall
     - 0.5 mA
     - ``itrack`` (buffer)
   * - pm_held_fall_tail
     - 0.5 mA
     - ``itrack`` and ``itail``, the state of the first microseconds after a release

**The sense clamp stopped the tracking short of full load.** The clamp on the sense
current was meant to sit near 60 uA. A DC run of ldo_ea alone with isense held at 1.8 V
gave 42 uA at tt, 32 uA at ss_cold and 51 uA at ff_hot, so at 50 mA every share
stopped short of its full-load value at tt and at the cold corners (64 % at ss_cold). The clamp's
reference diodes are now 2 um long in place of 1 um, which gave 93, 77 and 104 uA. On a
scratch copy at ss_cold, 50 mA, 5 mOhm this took the high range margin from 49.9 to
54.4 degrees, and the held rise case from 53.3 to 57.5 degrees.

Attempts on the held cases (scratch copies run with ``tian.tcl`` and ``tran_hi`` decks
unless a ``signoff sim`` run is named):

1. Folding sinks and buffer on the fast node, tail on ``itail``, as first built on a
   scratch branch. With only ``itail`` held, the rise case gave 57.5 degrees at ss_cold,
   75.4 at tt and 86.7 at ff_hot. The undershoot of ``tran_hi`` rose from 14.2 to
   20.7 mV at tt and reached 43.7 mV at ff_hot, 5 mOhm (``signoff sim`` of the circuit
   of commit 13a7029), over the 40 mV limit. The sinks' fast rise moves casc by the cascode's change
   of Vgs within 0.6 us, and Cc turns that into a current that lifts x, so the pass gate
   jumped 370 mV up in the middle of the undershoot.
2. The fast node's charging current cut from ten to three times the replica current. The
   gate still jumped 200 mV, and the undershoot at tt was 18.6 mV.
3. An 8 pF cmim from ``itrack`` to the diode-side folding node, to inject the opposite
   charge there. It overcorrected, and the pass gate swung 1.4 V at ff_hot with a 57.8 mV
   undershoot.
4. The folding sinks moved to ``itail``, which is the design now (commit 7e53e11). The
   undershoot went back to 14.9 mV at tt and 33.9 mV at ff_hot. The rise case, now with
   the sinks held as well as the tail, gave 26.4 degrees at ss_cold and 44.0 at tt,
   because the pole of casc with Cc falls with the sinks' current. In a scratch
   transient at ss_cold the pass gate's ring after the step up still dies out faster
   than before the change (peaks of 107, 45, 26 and 22 mV against 107, 52, 51 and
   21 mV), because the buffer now keeps up.

The rows on commit 7e53e11, from ``signoff sim`` of the schematic (ldo and review
configurations, 5 and 50 mOhm, worst of the two), are below. The phase margin at 50 mA
and 5 mOhm at ss_cold rose from 49.8 to 56.4 degrees with the clamp change.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - pm_hi, worst (deg)
     - 65.4
     - 56.4
     - 71.0
     - 77.9
     - 62.6
   * - buffer_pm, worst (deg)
     - 65.0
     - 62.7
     - 70.9
     - 68.3
     - 63.6
   * - undershoot_hi (mV)
     - 14.9
     - 9.8
     - 23.0
     - 33.9
     - 13.7
   * - overshoot_hi (mV)
     - 17.5
     - 15.4
     - 23.9
     - 23.3
     - 14.3
   * - pm_held_rise (deg)
     - 44.0
     - 26.4
     - 48.0
     - 59.0
     - 48.6
   * - pm_held_fall (deg)
     - 88.7
     - 85.2
     - 88.3
     - 80.9
     - 88.3
   * - pm_held_fall_tail (deg)
     - 43.5
     - 55.4
     - 41.7
     - 34.1
     - 39.1

At tt, ss_cold and ff_hot stab_lo, tran_lo and psr were run as well and met (pm_lo at
least 68.8 degrees, undershoot_lo at most 25.2 mV at ff_hot, psr at least 42.7 dB). At
ss_hot and ff_cold only stab_hi, buffer_loop, tran_hi and the held rows were run. The
quiescent current at tt is 45.9 uA in the high range and 34.1 uA in the low range.

The higher clamp lets the tracked sinks carry up to about 40 uA when the pass device is
held on, so start-up and the current limit were rerun on commit 7e53e11. The output
reached 1.1974 V in ``func`` at ss_cold, and the current into a short was 82.9 mA at
ff_cold and 121.3 mA at ss_hot (review configuration). The other corners of these
benches, and the sequence, recovery and inrush benches, were not rerun.

The fall case with both nodes held is the double integrator of the plan's review.
With the tail at six times the replica it gave 43.5 degrees at tt and 34.1 at ff_hot
(``signoff sim`` on commit 13a7029). With the tail at four times it gave 49.4, 44.6 and
40.0 degrees at tt, ff_cold and ff_hot, and at twice the replica 51.9 degrees at ff_hot.
Cutting the tail to twice the replica cuts gm1 at full load by about 2.5 times, and the
folding sinks' mismatch over gm1 then comes to about 9 mV of output sigma at 50 mA by
hand estimate, against the 4.5 mV target, so the tail stays at six times.

Raising the buffer's tracked legs from 4 to 12 and 24 times the replica gave 51.7 and
52.9 degrees at ss_cold, 50 mA (from 49.9, before the clamp change). It was not taken.
The shunt device carries the 1 uA difference between the pull-up and the follower's
sink, and at 24 times the two tracked legs carry about 12 uA each, so their mismatch
would come within 3 sigma of starving the shunt.

**Detector blanking at enable.** With ibias grounded while disabled, the stage starts
with its input near 0 V. As the bias comes up, Cf charges through Rf and the current
holds the sink's gate up, so casc and x go to ground with the output still charged. A
switch (an NMOS across Rf) now shorts Rf while ``blank`` is high. ``blank`` is an inverter
on a 1 pF cmim (``release``), which is reset while disabled and charged by a copy of the
stage's own PMOS bias, so the release follows the bias rather than a fixed time from
en_h. With Rf shorted the two sinks share one gate and the folding nodes stay balanced.
The first version charged ``release`` from a 0.4u/40u copy and released about 30 us after
enable. That was too long: at ss_hot the output was still charging when vcore returned
or en rose again, and without the detector it overshot to 1.3841 V and 1.3485 V
(``sequence``, review configuration, scratch copy of commit f4e0cf7). With a 0.4u/4u copy
the release comes a few microseconds after the bias is up, and the same corner gave
1.2458 V and 1.2492 V. The row ``detector_unblanked`` checks in the ``detector`` run that
the switch is open before the step.

**Bias decoupling.** A 2.4 pF cmim from ibias to ground keeps the range legs' switching kick
off the detector's bias. The ``range`` stretch row at ss_cold went from 28.7 mV to 5.50 mV.
Placed directly on ibias, it stopped the ``sequence`` run at ff_cold with a time step too
small at ibias as vcore returned. The same run also stopped without the capacitor, with
the new detector in place, and went through with the capacitor behind 10 kOhm of rppd,
so the resistor stays.

**Checks after the detector changes.** The rows below were run with ``signoff sim`` on the
schematic of commit 972cba7 (3a35a36 for the mismatch run, same cells). Not run: ff_cold
for the step and phase-margin rows, psr, func, buffer_loop, recover_*, short, sink_leak,
open_sense and soa.

.. list-table::
   :header-rows: 1

   * - Row
     - Corners run
     - Worst
     - Where
   * - High range step (undershoot, overshoot)
     - tt, ss_cold, ss_hot, ff_hot
     - 28.3 mV, 20.7 mV
     - ff_hot, ss_hot, 5 mOhm
   * - Low range step (undershoot, overshoot)
     - tt, ss_cold, ss_hot, ff_hot
     - 23.7 mV, 11.5 mV
     - ff_hot
   * - High range phase margin
     - tt, ss_cold, ss_hot, ff_hot
     - 49.2 deg
     - ss_cold, 50 mA, 5 mOhm
   * - Low range phase margin
     - tt, ss_cold, ss_hot, ff_hot
     - 68.6 deg
     - tt, 50 uA, 5 mOhm
   * - Quiescent current, high and low range
     - tt
     - 43.9 uA, 31.7 uA
     - tt
   * - Detector x rise
     - every corner
     - 307.8 mV
     - ss_hot
   * - Restart and vcore return peaks
     - every corner
     - 1.2494 V, 1.2459 V
     - ss_hot
   * - Range change (stretch)
     - ss_cold
     - 5.50 mV
     - ss_cold
   * - Static output, first point
     - ss_hot, ff_hot
     - 1.2292 V
     - ss_hot, 3.0 V

At ff_hot and 50 uA the pass device's leakage now carries most of the load. x sits near
its clamp, and the loop gain at 50 uA falls to 43 dB in the high range and 28 dB in the
low range (phase margins 99.5 and 95.3 degrees). The low range step there starts from
1.2234 V. Before, the detector's systematic offset held the output about 10 mV lower, so
the pass device conducted. The first static point at ss_hot, 3.0 V is the start-up
overshoot, as before (1.2292 V).

**Start-up overshoot.** At enable the error amplifier saw the full 0.6 V of error, slewed
x to its bottom rail and the current limit charged the output at about 0.1 V/us. By the
time x came back the output had passed 1.24 V at ss_hot, and below the output sink's
threshold only the 52 uA of load and divider could bring it back (36.7 mV from its
settled level 200 us after start-up at 50 uA in the CI run of commit 1cdc848). We now
ramp the reference that the loop sees. ``ldo_sink`` charges a 3.3 pF cmim (ramp) from
its bias with about 29 nA and holds it at ground while disabled, and ``ldo_ea`` has a
device in parallel with each vref-side input, one beside XMinn in the main pair and one
beside XMa1 in the slew-boost pair, with its gate on ramp. The lower of ramp and vref
takes the vref side's share, so the output follows the ramp and reaches 1.2 V about
65 us after enable with about 18 mA of charging current. Without the device on the
boost pair the boost saw 0.6 V of error against fb and pulled against the ramp. Once
ramp is a few hundred mV above vref both devices are off and add no offset. The output
now peaks at 1.193 to 1.197 V over the five corners and the restart after an enable
toggle under 5 mA peaks at 1.1975 V at worst (``signoff sim`` of ``review`` on commit
30564c4, schematic), where it reached 1.3368 V at ss_hot before. On the same commit
``func`` gave 1.1968 V at ss_hot and 1.1970 V at tt, ``tran_lo`` 13.4 mV at worst (tt,
50 mOhm), ``tran_hi`` at tt 16.5 mV, the phase margin at tt 64.5 degrees at worst in the
high range and 68.0 in the low range, ``recover_hi`` 0.17 mV at worst over the corners,
and ``iq`` 46.5 and 34.1 uA at tt. The step, stability and quiescent benches were not
run at the other corners.

**Inrush at enable.** Even with the ramp, x falls from vdd to about 0.3 V within a
microsecond of enable, because the x-side cascode connects x to casc, which still sits
at ground with the 8 pF Cc on it. The pass gate follows x at about 3 V/us, and the
limit, which compared the sense current with 1 uA on a 1 um wide mirror device, was too
slow to catch it (174 mA at tt on a scratch copy with the ramp). The comparison now runs
at 10 uA, and the divider by 11 uses the same 10 um fingers on both sides. The 1 um
device had read about twice its ratio, so the nominal threshold is now 110 mA and the
short gives 82.7 mA at tt. Over the corners the inrush at start-up into 50 uA is 117.9
to 142.1 mA and the short 82.7 to 101.3 mA (``review`` on commit 30564c4, schematic),
where it was 75 to 131 mA before.

**Light-load level moves with the load.** With the ramp the output no longer overshoots,
but it still settles from above. At 50 uA it settles 9 to 17 mV below 1.2 V at every
corner (1.1833 to 1.1909 V, both ranges, except 1.2083 V at ff_hot in the low range),
while at 5 mA, or while the ramp charges the output, it sits higher (1.1968 V at 5 mA
and 1.1867 V at 50 uA in the low range at ss_hot). After the ramp or a release to
50 uA the tracked tail decays and gm1 falls, so the systematic offset grows and the
output has to come down, which it can only do at the 52 uA of load. This is the load
regulation of the wrong sign in the design review (R17), and it lies in the amplifier,
not in the sink or the ramp. Attempts on the two recovery rows:

1. Output sink at 20 mV above vref at fb (commit 1cdc848): ``recover_start`` 8.3 to
   36.7 mV and ``recover_lo`` up to 9.99 mV over the corners (CI run).
2. Soft-start ramp (commit 30564c4): ``recover_start`` 2.17 mV at ss_cold, 3.85 at
   ff_cold, 4.09 at tt, 4.31 at ff_hot and 5.61 at ss_hot; ``recover_lo`` 1.64 to
   10.03 mV, unchanged, because the low range release never reaches the sink's
   threshold (``review`` on that commit, schematic).
3. A light-load sink, on a scratch copy of commit 30564c4 only: a third 1/1000 finger in
   ``ldo_pass`` against a PMOS current from the sink's bias, whose drain drives an NMOS
   with 10 kOhm of source degeneration on vout, so the output is pulled down whenever the
   pass device carries less than a set current. Plain ngspice runs of ``recover_lo``
   gave 0.51 mV at tt and 4.40 mV at ss_hot with a 0.5u/25u reference device, and 0.60
   and 2.43 mV with 0.5u/14u (thresholds of about 25 and 36 uA from the mirror ratios,
   not measured). It was not taken. The comparison node has a very high gain, so a
   mismatch sample whose threshold passes the 52 uA of a settled 50 uA load would hold
   that gain inside the loop, and by the kit's coefficient the single 1.7 um sense
   finger alone has about 15 % of current sigma in weak inversion. No other corner,
   stability run or mismatch run was made on it. A current-mode version, whose
   difference current feeds a diode and a mirror with a bounded gain, would avoid the
   high-gain node.

**Settled windows after the soft-start.** ``signoff sim`` of ``ldo`` on commit 30564c4
(schematic) gave these slopes, against 0.1 mV per 100 us:

.. list-table::
   :header-rows: 1

   * - Window
     - Corner
     - Before (mV/100 us)
     - After (mV/100 us)
   * - ``dc``, high range 50 uA (350 to 370 us after enable)
     - ss_hot, 3.0 V
     - not printed alone
     - 0.91
   * - ``dc``, low range 50 uA, last point
     - ss_hot, 3.0 V
     - not printed alone
     - 3.80
   * - ``tran_lo``, before the step up
     - ss_hot
     - 4.33
     - 0.011
   * - ``tran_lo``, before the release
     - ss_hot, 50 mOhm
     - not printed alone
     - 0.117
   * - ``tran_hi``, before the step up
     - tt, 50 mOhm
     - not printed alone
     - 0.138
   * - ``iq``, high range window
     - tt
     - 5.06
     - 0.223

The "before" column is the CI run of commit 1cdc848. Every remaining slope is the output
coming down to the light-load offset, so the ``dc`` timeline was left as it is. At
ss_cold and ff_cold, the corners of ``sink_settled``, the 50 uA level after start-up
held within 0.1 mV from 450 us to 1000 us in plain ngspice runs of ``recover_start``, so
``sink_leak`` now reads its window 500 to 600 us after start-up instead of 900 to
1000 us. Its runs took 65 to 83 s each in a 6-sample ``signoff sim`` at those two
corners on this machine (about 107 s before), and every sample's sink current stayed
below 2 pA.

Merged circuit
--------------

The detector's balance and blanking, the soft-start with the faster current limit, and
the split tracking were built apart and first run together on commit 24d18ee
(``signoff sim`` of the schematic at the five corners, no layout).

**The detector bench met the soft-start.** x rose only 26 to 99 mV for the 30 mV step,
where each change alone gave 308 mV or more at worst. The bench stepped vsense 70 us after
enable, when the soft-start ramp was just at vref and its device still shared the vref
side of the pair. The step now comes at 200 us, when the ramp is about 0.9 V above vref,
and x rises 317 mV at ss_hot and up to 785 mV at ff_cold. The blanking window in
benches/blank.inc follows the step time.

**Light-load recovery.** With the balance sink on the stage's input the light-load level
no longer sits below the 5 mA level, so the output does not have to come down after the
ramp. ``recover_start`` gave 0.05 to 0.84 mV at the five corners, against 2.2 to 5.6 mV
with the soft-start alone, and ``recover_lo`` 0.01 to 0.96 mV except at ff_hot (6.47 mV),
where pass leakage carries most of the 50 uA load and the low range level sits above the
5 mA level. The same level gives the remaining slopes of ``dc`` (2.28 mV per 100 us at
ff_hot, 3.6 V) and ``tran_lo`` (0.54 at ff_hot). The 30-sample ``dc`` run spread further
than with the detector change alone (6 of 150 outside, 1.1732 to 1.2325 V, against 2 of
149), with the worst on the low range 50 uA point. The tracking change moved the folding
sinks onto the tail's node and raised the sense clamp, which the budget of commit 972cba7
did not include, so ``make budget`` was run again on the merged circuit.

Drawn core
----------

layout/core.py draws ldo_core from the kit's PCells, and ``make core`` writes
build/core/ldo_core.gds and a picture of it. The NMOS fingers stand in one row on a
continuous substrate strip, the PMOS fingers in one row above, with a well for each
bulk net (vdd, the input pair's tail, the boost pair's tail, the follower's source, and
the two clamp devices in ldo_buf). Between the rows runs a channel with one Metal3 track
a net. Every finger is a PCell of its own, so matched devices interleave, and each of
its terminals has a straight line into the channel (Metal2 from the NMOS row, Metal4
from the PMOS row) with a via onto its net's track. Sources on the rail go on Metal1 to
the tap strip beside the row. The capacitors sit above and below the rows, each over the
devices on its node, and reach the channel on Metal5 (the top plate through a TopMetal1
tab and TopVia1) in columns where no PMOS line runs. The two resistors lie along the
bottom row and drop the same way. The script reads sizes and nets from the cells and
stops unless every finger of every device is placed exactly once. The placement order,
which sets the matching, is a table in the script:

.. list-table::
   :header-rows: 1

   * - Group
     - Order
   * - Input pair, soft-start device (tail well)
     - dummy, soft x2, (inp inn inn inp) x2, soft x2, dummy
   * - Boost pair (its own tail well)
     - dummy, a1soft, a1, a2, dummy
   * - PMOS mirror XMma/XMmc, cascodes XMmb/XMmd
     - dummy, (ma mc) x16, dummy, then dummy, (mb md) x4, dummy
   * - Tracked folding sinks XMsdi/XMsxi
     - dummy, (sdi sxi sxi sdi) x2, dummy, beside the static pair with a dummy each side
   * - Detector and balance sinks
     - dummy, XMspike, XMbal, dummy, beside the stage device
   * - NMOS cascodes XMcd/XMcx
     - dummy, (cd cx cx cd) x4, dummy

Cc lies over the cascodes, Cf beside the detector's stage, and the tracking filters over
their replica diodes. Dummies have every terminal on their group's rail, so LVS drops
them. The extracted netlist names nets as the schematic does (``xbuf_n1`` for ``n1`` in
``xbuf``) but numbers its devices, so the buffer's loop is broken at the device whose
gate (node 2) is on ``xbuf_n1`` (``tian.tcl`` takes ``x*@2``). The cells lost their
estimated wire loads. XMnh in ldo_buf went from one 12 um finger to two of 6 um, because
the model is valid to 10 um a finger.

**Extracted against schematic.** The CI run of commit 1f4cb6a (``bash .ci/run`` on a
clean clone, empty HOME) is the first whole sign-off on the extracted core: Magic's
netlist of the drawn ldo_core, with its device parasitics and wire capacitance, and the
schematics of ldo_pass (with its wiring estimate), ldo_fb, ldo_sink and ldo_ls. signoff's
table labels these rows "on the schematic" because those four blocks have no layout. The
schematic figures are from the CI run of commit 3d473ac, whose core still carried
estimated wire loads. Worst over the five corners:

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic, 3d473ac
     - Extracted core, 1f4cb6a
   * - High range undershoot (40 mV)
     - 28.9 mV, ff_hot
     - 33.3 mV, ff_hot, 5 mOhm
   * - High range overshoot (40 mV)
     - 20.8 mV, ss_hot
     - 23.1 mV, ss_hot, 5 mOhm
   * - Low range undershoot (30 mV)
     - 22.8 mV, ff_hot
     - 22.7 mV, ff_hot, 50 mOhm
   * - Low range overshoot (30 mV)
     - 12.1 mV, ff_hot
     - 12.4 mV, ff_hot, 5 mOhm
   * - High range phase margin (45 deg)
     - 49.9 deg, ss_cold
     - 51.4 deg, ss_cold, 50 mA, 5 mOhm
   * - Low range phase margin (45 deg)
     - 66.6 deg, ff_cold
     - 63.5 deg, ff_cold, 50 uA, 5 mOhm
   * - Buffer loop phase margin (45 deg)
     - 66.3 deg, ss_cold
     - 69.2 deg, ff_cold, 50 mA
   * - Supply rejection at 100 kHz (26 dB)
     - 41.7 dB, ss_hot
     - 41.5 dB, ss_hot
   * - Static output (1.176 to 1.224 V)
     - 1.2163 V, ff_hot
     - 1.2164 V, ff_hot, 3.6 V
   * - Static output, 30 mismatch samples
     - 6 of 150 outside, 1.1732 to 1.2325 V
     - 12 of 150 outside, 1.1735 to 1.2423 V
   * - Quiescent current at tt, high and low range
     - 43.9 and 31.7 uA
     - 43.9 and 31.7 uA

The high range steps grew by 2 to 4 mV and keep 17 % of their limit as margin; which
node's extracted capacitance moved them was not probed. The high range phase margin rose
by 1.5 degrees at ss_cold, so the 5-degree target left for the layout, which the
schematic missed by 0.1 degree, is met on the extracted core; the low range margin fell
by 3 degrees and keeps 18 degrees. The 30 mismatch samples spread wider (sigma 17.3 and
18.4 mV at the two 50 uA points, 7.3 to 9.8 mV at 5 and 50 mA, all from that run). The
drawn core has a device for every finger, so the mismatch draws are not the schematic's;
whether that alone explains the wider spread was not checked. The spread is close to the
budget's 14.9 and 17.7 mV at 50 uA and 6.5 to 7.9 mV at the other points. ldo_core alone
(signoff/core.toml, same run) is clean in DRC and LVS, and its gain from fb to the pass
gate is 75.7 dB at tt (75.2 at ff_hot, 77.8 at ss_cold) against 60 dB. The core measures
104,260 um2 and holds 92 NMOS and 99 PMOS fingers.

The review's cases in the same run: the detector's x rises at least 256 mV (ss_hot,
317 mV on the schematic), the restart and vcore-return peaks stay at 1.2001 V, the output
is within 0.81 mV of its level 200 us after start-up and within 0.0074 mV after the high
range release, the inrush is 105.8 to 129.1 mA and a short draws 85.2 to 102.4 mA. The
held-tracking margins moved both ways: 29.2 degrees at ss_cold with the tracking held
low under 50 mA (26.0 on the schematic), 31.4 at ff_hot with every node held high
under 0.5 mA (34.2). The SOA count's ff_cold run stopped at its operating point
(timestep too small), so that stretch row was not measured in this run.

**The output sink leaks on one mismatch sample.** ``sink_settled`` met on the schematic
(CI run of commit 3d473ac) and fails on the extracted core: 4.05 uA at ff_cold on sample
26, against 0.5 uA, while the other 59 values are under 0.00001 uA. The bench's own
figure shows why: that sample's offset puts fb 18.5 mV above vref at the settled 50 uA
point at ff_cold and 21.5 mV at ss_cold. The sink trips 20 mV above the settled point at
fb, less its own mismatch, so on this sample at ff_cold it conducts. The same sample
gives the worst static output of ``vout_static_mc`` (1.2423 V at tt). The cause is the
amplifier's offset, not the sink: a threshold above three sigma of that offset at fb
(about 27 mV from the 30 samples) would leave the sink idle through most of a 40 mV
overshoot, and the recovery rows need it. The row is listed in signoff/pending with the
offset; no attempt on it was made here.

Operating points
----------------

``make op`` runs benches/op.tcl through signoff/sweeps/op.toml at tt, ss_cold and ff_hot.
It powers the regulator up in the high range with 50 uA of load, and again with 50 mA,
lets each run for 600 us, and reads every core transistor's current, gm/Id and headroom
at the end. Headroom is |Vds| less the model's |Vdsat|. Switches (enable inverters,
range-leg switches, the blanking switch) sit in triode on purpose and devices that carry
only leakage have no meaningful saturation voltage, so both read negative. Each table
names the commit it ran on.

.. include:: op_table.rst

Rule checks of our own
----------------------

layout/rules.py measures two of the kit's rules on a drawn cell: every part of an N+ area
outside an NWell within 20 um of a substrate tie (LU.b, read as every part rather than
every shape), and the spacing beside wide lines on Metal1 to Metal5 and TopMetal2. It
prints the count of each and their sum as ``rule_violations``. tests/test_rules.py draws
small layouts (one violation of each rule, the same layout made legal, a short run, a
missing, a garbled and a wrong cell) and is part of ``make test``. signoff/core_rules.toml
runs it on the drawn core as a command bench with no corners, since no corner changes
the GDS, and its row ``rule_count`` holds the sum at zero. The planted fault
core_tie_short (the substrate strip stopped halfway along the NMOS row) is aimed at that
row; on commit 5b8fb2d it left 51 N+ areas beyond reach. ``make rules`` prints the same
count outside signoff.

Crossings
---------

Each block's shortest bench was run once at the crossings of the specification's ranges
that the five corners leave out, by ``make crossings JOBS=1`` (``signoff sim
signoff/sweeps/crossings.toml func detector short ls_cross -j 1`` on commit ece6e7d,
extracted core with the schematics of the other blocks). The table replaces the one of
commit 0eda962, which ran on the schematic. vcore is 1.08 V with ss, sf and fs and
1.32 V with ff. The columns are the output at 5 mA after power-up (``func``), the level
of x just before a 30 mV step of vsense with the loop open and its rise 0.4 to 0.5 us
after it (``detector``), the current into a 0.1 Ohm short (``short``), and the
shifters' outputs that follow both edges and their static current (``ls_cross``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - vout (V)
     - x before (V)
     - x rise (mV)
     - Short (mA)
     - Flips
     - Shifters (uA)
   * - ss_3v6_cold
     - ss, 3.6 V, -40 C, wcs
     - 1.2001
     - 0.97
     - 700.8
     - 96.6
     - 3
     - 0.144
   * - ss_3v6_hot
     - ss, 3.6 V, 125 C, wcs
     - 1.1999
     - 2.21
     - 262.9
     - 83.5
     - 3
     - 0.086
   * - ff_3v0_cold
     - ff, 3.0 V, -40 C, bcs
     - 1.2001
     - 0.69
     - 662.9
     - 91.7
     - 3
     - 0.113
   * - ff_3v0_hot
     - ff, 3.0 V, 125 C, bcs
     - 1.1999
     - 0.72
     - 562.4
     - 85.4
     - 3
     - 0.068
   * - sf_cold
     - sf, 3.6 V, -40 C, typ
     - 1.2001
     - 1.24
     - 673.4
     - 95.6
     - 3
     - 0.161
   * - sf_hot
     - sf, 3.0 V, 125 C, typ
     - 1.1999
     - 1.24
     - 425.5
     - 93.0
     - 3
     - 0.065
   * - fs_cold
     - fs, 3.0 V, -40 C, typ
     - 1.2001
     - 0.42
     - 657.8
     - 97.8
     - 3
     - 0.100
   * - fs_hot
     - fs, 3.6 V, 125 C, typ
     - 1.1999
     - 1.80
     - 450.8
     - 82.8
     - 3
     - 0.090
   * - ss_bcs_hot
     - ss, 3.0 V, 125 C, bcs
     - 1.1999
     - 0.39
     - 120.5
     - 102.4
     - 3
     - 0.057
   * - ff_wcs_cold
     - ff, 3.6 V, -40 C, wcs
     - 1.2001
     - 1.33
     - 744.3
     - 108.9
     - 3
     - 0.166

Every block works at every crossing, and every figure meets its row. The detector's
smallest rise is 120.5 mV at ss_bcs_hot, where the schematic of commit 0eda962 gave 92.5
mV against the 100 mV mark; it still starts lowest there (x at 0.39 V). That miss was not
isolated on the schematic (its log held only x before and after the step). Between the
two runs the core's cells lost only their estimated wire loads and XMnh was split into
two fingers, so the difference is the drawn core: its extracted netlist in place of the
estimated loads. Which node's load moved the figure was not probed. The margin at that
crossing is 20 %; the shifters' static current keeps 17 % at ff_wcs_cold. The short draws
82.8 to 108.9 mA, inside 60 to 200 mA, and the shifters draw at most 0.166 uA against 0.2
uA. The layout margins were not part of this run; the locked rows on the extracted core
are in Drawn core.

**The crossings run stopped on the drawn core.** Once the detector's blanking check in
benches/blank.inc read the switch gate by its extracted name
(``xdut.xcore.xspike_blank``), ``make crossings`` on the schematic failed at every
crossing with no such vector, because the schematic names that net
``xdut.xcore.xspike.blank``. The crossings configuration now lists ldo_core with its
layout key as signoff/ldo.toml does, and ``make crossings`` draws the core first, so the
run is on the extracted core.

**The crossings after the clamp and detector redesign.** ``signoff sim
signoff/sweeps/crossings.toml func detector short ls_cross hold_lo -j 7`` (the
``make crossings`` command, at seven runs) on the cells of commit d6de0da, extracted core,
with func running ldo_ctrl through d_cosim, met every row at all ten crossings. The
hold_lo bench (the low range at 50 uA, 2 ms after a 5 mA release) is now part of the run.
A first run on commit 1804cea, before the 2 pF on the current limit's node, missed the
short row at three crossings (57.6 to 59.6 mA, a ring of the limit loop, above).

.. list-table::
   :header-rows: 1

   * - Crossing
     - vout (V)
     - x before (V)
     - x rise (mV)
     - Short (mA)
     - Flips
     - Shifters (uA)
     - Held 50 uA (V)
   * - ss_3v6_cold
     - 1.2000
     - 0.96
     - 1908.4
     - 83.1
     - 3
     - 0.144
     - 1.2000
   * - ss_3v6_hot
     - 1.1998
     - 2.26
     - 290.8
     - 92.8
     - 3
     - 0.086
     - 1.1998
   * - ff_3v0_cold
     - 1.2000
     - 0.69
     - 1616.8
     - 84.4
     - 3
     - 0.113
     - 1.2000
   * - ff_3v0_hot
     - 1.1999
     - 1.62
     - 1041.8
     - 91.0
     - 3
     - 0.068
     - 1.1997
   * - sf_cold
     - 1.2000
     - 1.24
     - 1738.8
     - 84.7
     - 3
     - 0.161
     - 1.2000
   * - sf_hot
     - 1.1998
     - 1.74
     - 302.1
     - 98.2
     - 3
     - 0.065
     - 1.1997
   * - fs_cold
     - 1.2000
     - 0.42
     - 1739.3
     - 97.8
     - 3
     - 0.100
     - 1.2000
   * - fs_hot
     - 1.1998
     - 2.22
     - 361.6
     - 87.0
     - 3
     - 0.090
     - 1.1998
   * - ss_bcs_hot
     - 1.1999
     - 1.49
     - 765.2
     - 102.5
     - 3
     - 0.057
     - 1.1998
   * - ff_wcs_cold
     - 1.2000
     - 1.33
     - 1768.0
     - 82.9
     - 3
     - 0.166
     - 1.2000

The detector's smallest rise is now 290.8 mV (ss_3v6_hot), the short draws 82.9 to
102.5 mA and the output held at 50 uA stays within 1.1997 to 1.2000 V.

CI time
-------

The sign-off runs are now about three times cheaper, with every row still judged at the
same corners, loads, ESR values, supplies and mismatch samples on the extracted core.
Every transient deck gives ngspice a step limit of 1 us in place of its print step (0.2
us in ``psr``, whose 100 kHz tone is read by a Fourier integral, and 5 us in
``sink_leak``, whose window is 100 us long). Before, ``.tran 20n 1.2m`` held the step at
20 ns over the whole run, though nothing moves for most of it. The load and supply
corners are breakpoints, and gear with reltol=1e-4 shortens the step by itself around
every edge. The supplies ramp in 5 us instead of 20 us, well ahead of the enable at
30 us, and benches/ramp.inc holds the step near 20 ns through the ramp (below). The Tian
probe's power-up run takes a step limit of 1 % of its length and keeps only its last
three steps, since its last state serves only as nodesets and held values. .ci/run
starts ldo and review side by side (four and five ngspice runs at a time on 8 cores),
with the short configurations beside them on one core each. Four and four took 1808 s,
and offering both every core was no faster (1913 s, with two 2 ns detector runs of ours
on the machine as well).

The tables give the CI run of commit 718dadb, made on a clean clone on a machine that
other simulations shared, with the seconds recorded from its logs when it ran (those
logs are not kept here), against the CI run of
commit 3573c07 on a clean clone with an empty HOME. A run's seconds are read from its
run folder, from the first file written to the last, so they include the slowing from
the runs beside it. The five costliest benches of each run are listed, with short,
which is now the second costliest because it keeps its fine step.

.. list-table::
   :header-rows: 1

   * - Part
     - Before, s
     - After, s
   * - ldo
     - 2841
     - 1632
   * - review
     - 2292
     - 1623
   * - core, ls_cross, the tests and our rule count
     - 140 in all
     - 111, 11 and 14 beside ldo and review, rule count a row of core_rules
   * - .ci/run after the package install
     - 5273
     - 1640

.. list-table::
   :header-rows: 1

   * - Bench
     - Before, runs of about
     - After, runs of on average
   * - dc
     - 38 of 190 s
     - 40 of 51.5 s
   * - sink_leak
     - 60 of 114 s
     - 60 of 30.7 s
   * - stab_hi
     - 40 of 84 s
     - 40 of 31.7 s
   * - tran_lo
     - 10 of 260 s
     - 10 of 33.3 s
   * - stab_lo
     - 30 of 65 s
     - 30 of 36.1 s
   * - short
     - not recorded
     - 5 of 405 s

**A microsecond step through the supply ramp stopped the run.** With the 1 us limit from
time zero, 7 of 20 runs of func, iq and tran_lo at the five corners stopped between 3 and
15 us with a time step too small at ibias or in a shifter latch (``signoff sim`` on the
circuit of commit 718dadb, extracted core). With ``set ngdebug`` the Newton solution
turned NaN at ibias, and it stayed NaN however far ngspice cut the step. A 0.5 us limit
still stopped 7 of 45 runs of func, iq, tran_lo, tran_hi, dc and range. KLU in place of
Sparse passed the one case it was tried on first, but stopped 12 of 50 runs, and that
batch (with psr as well) took 14.5 minutes against 3.5 for the 0.5 us batch. Which model
gives the NaN was not found. What avoids it is a short step through the ramp, as the old
20 ns limit gave: a pulse source with a corner every 50 ns up to the end of the ramp
keeps the step under about 20 ns there. Corners every 100 ns (steps up to about 40 ns)
were not enough, since one Tian power-up then stopped at 11 us with limits of 1 us and
100 ns and ran only at 20 ns. The sequence bench keeps its 20 us ramp, because its
vcore-absent window starts at 20 us, and paces to its end and through its three vcore
edges, since with the 1 us limit alone it stopped at 102 us, as vcore rose, at four of
the five corners. The Tian probe tries four step limits in turn (1, 0.1, 0.01 and
0.001 % of its length), because a failed try ends within the ramp and costs little. In
the CI run above every power-up passed at the first.

**The current limit rings into a short at ff_hot.** With a step limit of 100 ns or more,
``short`` settled at ff_hot to a steady 97.54 mA, against 85.15 mA before. With 20 ns and
10 ns it rings at about 500 kHz between about 30 and 147 mA, and the mean over its
window is 85.15 and 85.69 mA (plain ngspice runs of the ff_hot deck, with and without
the ramp pacing). The finer runs agree, so the ringing is real and the coarse step damps
it away. ``short`` keeps its 20 ns step limit and its 20 us ramp. Its window was later moved from
180 to 200 us to 80 to 100 us and the run cut to 100 us, which halves its cost: at tt it
reads 97.07 mA either way, and at ff_hot 85.51 mA against 85.15 mA (``signoff sim`` of
both corners with the short.sp of commit 73ff20c). The row holds the mean within 60 to 200 mA and is met either way. Why
the current-limit loop rings in a hard short was not probed, and no row judges the
ringing yet. The two ringing corners take 400 to 600 s each, the longest runs of CI.

**An average reads past its window.** ``.meas avg`` integrates up to the first time point
after its ``to`` time, so with a long step a 100 ns window grows. The detector bench
reads x over 0.4 to 0.5 us after the vsense step, while x still rises, and with the 1 us
limit its figure at ff_hot fell from 573.1 to 565.4 mV. Flat corners in the vsense source
at the ends of both windows put time points there. The windows of the other benches are
10 to 100 us long and lie where vout has settled.

Figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~

Every figure of the ldo and review configurations was compared between the CI run of
commit 718dadb and the CI run of commit 3573c07, value by value at every corner, point
and mismatch sample, by ``tclsh scripts/compare_values.tcl``. The bound column marks a
change beyond 0.3 mV on a row in mV, 0.2 mV on a row in V, 1 degree or 0.5 dB. Every
phase margin is unchanged to the printed digit, because the AC runs solve their own
operating point from the power-up's nodesets.

.. include:: ci_figures_ldo.rst

.. include:: ci_figures_review.rst

Only ``detector_sign`` passes its bound, and it is no step row. Plain ngspice runs of the
detector deck at a 2 ns step limit give 258.5 mV at ss_hot, where the figure moved from
256.1 to 260.3 mV, and 575.8 mV at ff_hot, where it moved from 573.1 to 572.2 mV. Both
runs are within 4 mV of the finer one, about 1.5 %, the old one low at ss_hot and the new
one at ff_hot, and the row's mark is 100 mV. The largest change on a step row is 0.20 mV
(``overshoot_hi`` at ff_hot, 50 mOhm), and on a static row 0.056 mV. The slope rows move
by up to 4 % of their value (``settled_dc`` 1.78 to 1.86 mV per 100 us at ff_hot, 3.0 V),
since each window now reads up to one 1 us step past its end. Those that were met stay
under 0.1 (at most 0.061, ``settled_iq`` at tt), and those that were missed stay listed.

Range controller
----------------

ldo_ctrl is a small state machine (127 cells, 29 of them flops, after synthesis in the
flow). Its testbench in Icarus (benches/logic_tb.sv) runs it around the real-number
model and checks every leg's order and spacing, en before any leg, the high range held
until ready, range_done low through every change and falling in the cycle a change down
starts, the synchroniser latency (no output may move at the first two clock edges after
an input changes), a load that steps to 50 mA only at a clock edge with range_done high,
and the model's output inside 1.176 to 1.224 V once settled and within 30 mV through
each range change under 5 mA. It prints 0 failures and 0 unknown outputs after reset.
The planted fault (the legs in the wrong order) gives 30 failures. Nine other slips
tried on a scratch copy were each caught as well: one flop less in either synchroniser,
a gap one cycle short, range_done falling late or rising early, ready two cycles early,
no high range at start-up, ready without reset and hi[0] right after en.

The flow (scripts/flow.tcl, the kit's stock OpenROAD flow on one core, slow and fast
libraries with a 5 % derate and a 100 ns clock) takes about 125 s. Setup slack is 79.1 ns
at the slow corner, set by the 20 % input and output budgets of the constraints, hold
slack 0.12 ns at the fast corner, and detailed routing leaves no violation. The slack of
each corner is reported on its own by a hook after the final report, and must agree
within 1 ps with the flow's own worst slack.

**The controller ran at twice the clock in ngspice.** In the first co-simulation the
controller set hi[0] 0.6 us after en instead of 1.1 us, and ready came 51.5 us after en
instead of 100 us. The adc_bridge had two thresholds (0.3 and 0.7 of vcore), so each
clock edge passed through the unknown state, and Icarus counts both 0 to x and x to 1 as
rising edges. The bridge now has one threshold at half of vcore.

**Each clock period costs about 25 time points of the whole circuit.** ngspice cuts its
step to a tenth at every breakpoint and doubles it back from there, and a clock with
2 ns edges has four breakpoints a period. A deck with the controller alone took 38,007
time points for 1500 periods. With the clock running through the whole of func, 40 us of
it took 186 s against 7.7 s without the clock (plain ngspice at tt, extracted core), so
a 400 us run would have taken about half an hour. The clock therefore runs in bursts that
cover every change of the controller's outputs: from 25 us to 135 us in func, and in
range also from 299 to 305 us and 399 to 405 us. The controller's outputs are static
outside the bursts, and no node of the regulator sees the clock. func now takes 249 s
and range 282 s at tt (``signoff sim`` with six other runs on the machine), against 28 s
for the old func. At tt the load comes on at 130.46 us, the first clock edge with
range_done high, and range gives 4.23 mV against 4.3 mV with the old hand-made pin
edges.

Real-number model
-----------------

The model (models/ldo_model.sv) steps every 1 ns. The amplifier output x is a one-pole
amplifier on the output error plus two fast paths on the output's slope: Cc as a flat
gain that saturates, and the detector, whose gate follows the slope through two poles
and whose sink pulls x down exponentially in that swing, behind a lag and up to a slew
limit. The pass gate follows x through the buffer, and the pass current is an EKV curve
of the gate, so its transconductance follows the load. Its fit (benches/model.tcl) takes
the pass device's curve from the gate voltages of the settled runs at 50 uA, 0.5, 5 and
50 mA, the amplifier's gain, corner and Cc gain in each range from the 10 Hz gain,
crossover and phase margin of a Tian run at 50 uA and at full load, and the detector's
path from a 400 ns ramp on vsense at the load step's slope (49.5 mV/us), with the loop
opened by a sample-and-hold just before it. The range change's kick on x, a slew boost
of 0.3 V/us beyond 30 mV of error, the pull-down while disabled and the soft-start are
set by hand (the kick to the range change of 4.3 mV at tt, the soft-start to 99 % in
67.6 us).

Four fits were tried on the high range step of tran_hi (``signoff sim`` of the model
bench, extracted core). The second and third refitted the finished runs without new
simulations.

.. list-table::
   :header-rows: 1

   * - Fit
     - Worst error
   * - crossover magnitude only, one pole on the detector's gate
     - 19.6 and 23.9 % at ss_cold (two runs), 10.0 % at ff_hot, 4.9 % at tt; the model
       rang after the dip
   * - phase margin added to the loop fit
     - 21.0 % at ss_cold, 16.0 % at tt
   * - the Cc path made to saturate
     - 23.9 % at ss_cold, 12.4 % at tt
   * - two poles on the detector's gate
     - 11.4 % at ff_hot, met at every corner

With the last fit the model's undershoot is 16.63 mV against 15.86 mV on the transistors
at tt (5 mOhm), 11.90 against 10.95 at ss_cold, 22.49 against 22.72 at ss_hot, 15.01
against 14.07 at ff_cold and 30.29 against 33.32 at ff_hot, where the transistors' gate
must travel furthest. The bench takes 175 to 192 s a corner: four Tian runs of 18 to 25 s,
the detector run of 16 s, the fit, two model runs of 8 to 10 s and the two transistor
steps, cut at 320 us, of about 19 s each.

The planted circuit fault takes Cf's plate from vdd instead of vs. It first took Rf a
hundred times too small, but layout/core.py cannot draw that resistor (no free column for
its drop), so the slip is the plate. With it tran_hi gives 80.4 and 79.2 mV at ff_hot,
so undershoot_hi catches it, and the model bench at ff_hot gives a model undershoot of
78.9 mV against 30.3 mV, with 10.0 % of error against the faulty transistors.

``make model-train`` runs 200 load steps of seeded random size and spacing in each range
on the tt fit (seed 7) and ``make model-range`` 20 range changes under random loads up to
5 mA (seed 11). Each was run twice or more with the same figures. On commit 657b996 the
train's worst deviation from 1.2 V is 26.33 mV in the high range (step 113, a release
from 47.3 to 0.07 mA, at 1428.9 us) and 5.09 mV in the low range (step 86, 0.16 to
4.65 mA), and the range changes' worst is 4.05 mV (change 10, to the low range under
3.15 mA). Both are model figures at tt, with the model's own limits: it knows no
mismatch, and at light load it is only as good as its fit there.

**The model after the detector's redesign.** The exponential sink of the first
detector is gone, and fitted to the new stage the old form gave 17.3 % at tt. The model
now takes the detector as a linear share of the fast path: its output follows the change
of vout through one pole, clipped where the stage would reach a rail and returning slowly
through its pseudo-resistor, and pulls x by kdet times its rate through a lag, up to a
slew limit. The ramp on vsense gives the stage's gain (16.3 to 17.6), kdet (33 to 46) and
the lag (100 to 200 ns), and attributes nothing to Cc, so slew_cc sits at its floor. The
pull stays linear on the ramp, so its limit cannot be fitted and is set at 1.5 times the
fastest pull seen. On the cells of commit 52f63ae (scratch runs of the model bench, drawn
core) the error was 0.5 % at tt and 2.5 % at ff_hot, and on commit 1804cea 3.4 % at
ff_hot, model 30.22 mV against the transistors' 31.55. The loop fit now misses the
crossover by 27 to 45 % at 50 uA, where the model's fast path is about 3 dB too strong
below 50 kHz. Splitting the detector into a flat Cd share and a Cn share that fades
fixed that (0.6 %) but raised the step error at tt to 24 %, so it was not kept.
``make model-train`` on commit 4d5c0ef gives 39.17 mV in the high range, at step 0: the
model overshoots to 1.245 V at the end of its soft start, where the detector is held and
no Cc share is left at light load, and comes back slowly at 50 uA. The low range gives
5.14 mV (step 49) and ``make model-range`` 8.12 mV (change 0, 254 us after start, likely
the same start-up tail, not checked). The planted fault is the same slip on the new
stage (Cf's plate on vdd), and tran_hi at ff_hot on a patched copy gives 92.4 and
91.1 mV.

Devices beyond the voltage ratings
----------------------------------

The first SOA bench counted the kit's SWSOA warnings, which the models print at every
Newton iteration, so iterates far from the solution counted too (5e13 V at tt), and its
operating point stopped at ff_cold. benches/soa_count.tcl now finds each state from a
settled transient (regulating at 50 mA, and 300 us after en falls), takes an operating
point from that run's nodesets, checks that it did not fall back to a transient one, and
reads every kit MOS device's terminal voltages from the converged node voltages and the
netlist. It runs at all five corners in about 40 s each. With en dropped, the first
version read the disabled state 300 us after the fall, where the detector's input node
still sat at -0.46 V, pulled down through Cf as vout fell, and recovering at 0.18 mV/us.
That put 3.76 V on two core devices and 3.36 V on the pass device's sense finger for a
few hundred microseconds, beyond the rail itself. The converged states do not show this,
and no row judges it yet.

CI time with the controller and the model
-----------------------------------------

With the controller in func and range, the model bench, the logic testbench, the flow and
two more planted faults, the CI run of commit 657b996 on a clean clone took 2409 s on
8 cores, against 1640 s for commit 3573c07, with ldo on five runs at a time and review on
four. Two changes won back part of the cost: dc now stretches its step to 5 us between
time points put at the ends of its windows, 45 s a run against 51.5 s (its static
figures moved by at most 6 uV at tt and ff_hot against the 1 us limit, the two slopes
that miss their row by up to 7 %, and those under 0.1 stayed under it), and
short stops at 100 us with its window at 80 to 100 us (CI time, above). The table gives
the seconds of each bench in that run, summed over its runs and read from the run
folders as before.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds in all
   * - dc
     - 40
     - 1800
   * - func (with ldo_ctrl)
     - 5
     - 1658
   * - range (with ldo_ctrl)
     - 5
     - 1459
   * - stab_hi
     - 40
     - 1402
   * - stab_lo
     - 30
     - 1097
   * - model
     - 5
     - 1057
   * - sink_leak (review)
     - 60
     - 2033
   * - short (review)
     - 5
     - 865
   * - flow
     - 1
     - 117
   * - logic
     - 1
     - 17

ldo carries about 10,100 of the 16,500 run-seconds, so review finished after 1609 s and
ldo ran on alone for another 13 minutes, ending with its three faults (292 s). With ldo
on six runs at a time and review on three, the CI run of commit e56c043 on a clean clone
took 1862 s (ldo 1851 s, review 1756 s), and on commit 70f7080, whose benches write the
same decks, 1676 s (ldo 1666 s, review 1575 s). The values.csv files of all three runs
are equal byte for byte. The clock's bursts are the largest new cost, and shortening them
would mean a shorter start-up count than the product's.


Light-load regulation and offset
--------------------------------

**The clamp on x held the pass device on at ff, 125 C.** The first clamp stopped x one
Vsg below vdd. At ff, 125 C, 3.6 V the pass device still carried 52.6 uA with its gate
there, a little more than the 50 uA load and the divider, so after a 5 mA release in the
low range the output climbed past 1.224 V over 2 ms (1.2252 V at 3 ms in a 3 ms copy of
the dc deck on commit 718dadb). In weak inversion the clamp also loaded x, whose
impedance is in the gigaohms at 50 uA, and the loop gain there was 27.8 dB (low range)
and 43.1 dB (high range). The clamp now follows the pass current. A pass finger of its
own (XMcs) works against 20 nA from the bias (XMcb, 0.4u/40u, 13.7 to 19.1 nA over the
corners), so its drain cdet sits near vdd while the pass device carries more than about
20 uA and falls below that, and only then does the clamp pull x down. In regulation the
clamp's gate is above x, and with its well on vdd it does not load x at all (68.7 against
68.0 dB at ff_hot with the well on x). 0.5 pF on cdet keeps the small loop of x, the pass
gate and cdet from ringing (without it cdet rang for three cycles after a release, with
0.2 pF it behaved like 0.5 pF). The sense finger is drawn at 0.5 um rather than the pass
device's 0.45 um, because at 0.45 um its gate and drain risers broke the Metal4 spacing
on the drawn core. On the schematic with the first detector (scratch runs of the new
hold_lo deck and the stability benches) the output 2 ms after the release came to
1.20048 V at ff_hot, 3.6 V, and 1.19994 V at 3.0 V, the loop gain at 50 uA to 68.7 dB
(low range) and 73.4 dB (high range) at ff_hot and 82.8 to 90.1 dB elsewhere, and
recover_lo to 0.90 mV at ff_hot (6.51 mV before).

**A detector without standing current.** The old detector's sink (0.65 uA on casc) and
its balance sink (on fold) gave most of the output spread at 50 uA, and attempts 4 and 6
above show why no sizing of that stage gets round it (its share of input offset scales
with N beta / (2 pi f_c (Rf Cf + Cc/gm_det))). Two capacitor-coupled stages were built on
scratch copies at the same time, each with a pseudo-resistor for its DC.

A non-inverting stage into casc (a PMOS pair with capacitive feedback of gain 12.5, a
follower driving 3 pF into casc, a pull-down boost above 5.5 uA, Cc cut to 3 pF) met the
budget (2.1 to 4.5 mV) and every locked step and margin row on the schematic, with the
better margin at 50 mA (52.5 degrees worst). It was not taken: its DC path across the
feedback capacitor needed replica-biased devices on both ends, a tran_hi run at ff_cold
stopped on a time step too small at ibias, and its blanking, released near 1.4 V of ramp
to keep the high range's settled window at ff_hot flat, was still closed at 200 us at
ss_hot and ff_hot.

The stage taken is the old transimpedance stage with Rf replaced by a feedback capacitor
(Cfb, 0.15 pF against Cf's 4.4 pF, a gain of about 25) and two back-to-back HV PMOS across
it as a pseudo-resistor, each with its well on its own source. Its output drives Cd into
fold, which acts as about 25 Cd from vs through the mirror, and Cn into the gate of the
x-side cascode, which takes ncasc's DC through 600 kOhm of rhigh (and 1 pF to ground),
so that a falling vs lifts that gate and the cascode pulls x down. Neither path carries
DC current. The attempts on the way, each a scratch run of tran_hi at 5 mOhm (undershoot
at tt and ff_hot) and of stab_hi at tt, 50 mA, on the schematic:

1. Gain 9, 4 pF into fold, the old blanking timer: the soft-start ramp drove the stage to
   its rail, where it stayed past 300 us (61 and 69 mV).
2. Blanking released by the ramp: 38.2 and 49.8 mV.
3. A restore device (XMrestore, gate on ibias) that brings the stage back from the bottom
   rail: 38.2 and 44.5 mV.
4. Gain 25 and a pull-down on casc with no standing current: 35.9 and 36.4 mV at
   44.9 degrees. Stronger pull devices oscillated at ff_hot (83 to 103 mV).
5. Coupling into the gate of the x-side static sink: 19 to 27 degrees, because the
   coupled current moved the shared ibias node.
6. Coupling into the x-side cascode's gate (the path kept): Cd 1.35 pF gave 18.9 and
   23.9 mV at 42.9 degrees, Cd 0.86 pF 51.3 degrees with 18.9 and 24.0 mV.

On the drawn core the first cut (Cd 0.86 pF) lost about ten degrees at 50 uA, 41.4 at
ff_hot and 44.0 at ff_cold in the high range against 58.2 and 51.0 on the schematic, with
about 60 degrees at 50 mA. Cd of 1.2 pF moved z1 down and gave 48.8 (ff_hot), 51.6
(ff_cold) and 55.8 degrees (tt) at 50 uA and 51.6 at worst at 50 mA (ss_hot) on the drawn
core. The blanking first released at 0.6 V of ramp, while the output at ss, 125 C was
still 60 mV short of its level. The stage then went to its rail, and the charge it left
on Cfb drifted out through Cd for hundreds of microseconds, 6.6 mV above the settled
level 200 us after start-up (recover_start) and 3.3 mV in recover_lo. Released near 1 V
of ramp (0.90 to 1.05 V over the corners), both came to 2.42 and 1.82 mV at worst
(scratch runs on the drawn core).

**Tracked folding sinks.** 80u/8u in place of 40u/4u (same W/L) halved their share,
but the budget still gave 4.4 to 4.5 mV at 5 and 50 mA, and ten samples at tt spread by
5.3 to 5.9 mV there. A first try at 160u/8u doubled their W/L, so their current, and the
budget rose to 6.4 to 6.6 mV. They are now 120u/12u, the W/L of the first cut with nine
times its area, and make budget on commit 52f63ae gives 2.27, 3.61, 3.19, 3.70 and
2.89 mV at the five points (doc/mismatch_budget.rst), with the PMOS mirror and the input
pair as the next shares.

**Ringing after the high range release.** The new row on the step benches (the swing
past the settled level after the first peak, over that peak) reads up to 0.8 at tt and
1.19 at ff_cold after the 50 to 0.5 mA release on the drawn core. It is not a ring but
the integrator's windup. The output is above its level for about 30 us while 0.5 mA
discharges the overshoot, and in that time x rises 0.65 V above its 0.5 mA level (2.66
against 2.01 V at tt) before the clamp's cdet, falling at 40 mV/us, catches it. When the
output crosses its level x still has that way to travel, and the output sags 11 mV below
it. The larger tracked sinks made it worse, because their gates load the tail's
filtered node (0.04 with 80u/8u and 0.43 with 120u/12u at tt on the schematic). Three
attempts: the tail's filter capacitor cut from 4 pF to 0.15 pF gave 0.06 at tt but a
tran_hi run at ff_cold stopped on a time step too small at ibias; 1.35 pF gave 0.17 at tt
and 0.75 at ff_cold; the first detector with its 80u/8u sinks gave 0.52 at ff_cold on
the schematic. None was taken, and ring_hi stays listed.

**Step margin at the hot corners.** The design target of at most 30 mV on every step row
at every corner is missed by a little. In the CI run of commit 7d5bddf (extracted core)
the high range undershoot is 31.1 mV at ff_hot and 30.8 mV at ss_hot (5 mOhm), against
33.3 mV at ff_hot with the first detector, and the low range rows are at most 12.2 mV.
The drawn core reads 5 to 7 mV above the schematic on this step (24.0 mV at ff_hot on
the schematic), and a larger Cd, which would lower it, took the 50 mA margin (Cd 1.35 pF:
42.9 degrees at tt on the schematic). No further attempt was made.

**The current limit rang into a short.** The limit loop (the limit sense finger, its
divider and the 10 uA comparison on limit, which pulls x up) had only the wire load on
limit, and into a short it rang at about 1.7 MHz between 0 and 147 mA. The short bench
reads the mean, which was 85 to 102 mA with the first detector but 62.3 mA at tt and
61.3 mA at ff_cold on the drawn core with the new one, and 57.6 to 59.6 mA at three
crossings (ss_3v6_cold, ff_wcs_cold, sf_cold), under the 60 mA row. 2 pF of cmim on limit
in ldo_pass makes it the loop's slow node: 81.7 to 102.4 mA at the five corners and 82.9
to 84.7 mA at those three crossings (scratch runs of commit 36f5e7b), with an
inrush of at most 135.2 mA (1 pF gave 66.7 mA at ff_cold).

**The 200-sample run after the redesign.** ``make mc200 JOBS=3`` on commit 1804cea
(extracted core; its cells are those of the landing but for the 2 pF on limit, which
carries no current in regulation) put none of the 1000 static values outside 1.176 to
1.224 V, 1.1882 to 1.2099 V. The output sigma of the five points is 2.19, 3.79, 3.38,
3.88 and 2.64 mV, against 2.27, 3.61, 3.19, 3.70 and 2.89 mV in the budget, so every
point is under the 4.5 mV target. At the two 50 uA points most windows have not settled
(137 and 175 of 200 above 0.1 mV per 100 us, up to 3.1), so their figures hold some drift
as well as offset.


Start-up against the controller
-------------------------------

**ready came before the detector was released.** ldo_ctrl asserts ready, and range_done
with it, START_CYCLES (1000, 100 us at 10 MHz) after en, and the datasheet lets a load
above 5 mA follow at the next clock edge. The soft-start ramp came from a single
0.5u/20u PMOS against the 4u/4u bias diode of ldo_sink, 27 to 31 nA over the corners
into the 3.3 pF cmim and the gates on ramp, so at ready it had reached only 0.70 V
(ss_hot) to 0.96 V (ff_cold). The detector's blanking opens near 1 V of ramp, which came
112 to 132 us after en, and the soft-start device still shared the vref side of the
input pair, so at ss_hot the output was 1.1755 V as ready rose. func now loads the
output with 0.5 mA from the start and steps 49.5 mA more in 100 ns at the first clock
edge with range_done high (5 mOhm). On the old cells that step dipped 60.2 to 77.0 mV
(ff_hot), ready came 11.6 to 32.3 us before the release, and all four new start rows
missed (``signoff sim`` of func at the five corners on commit 1e19b96, extracted core).
The benches had passed because func applied only 5 mA at range_done and read the output
at 380 to 400 us, the step benches step long after enable, and the model released its
detector when its ramp reached vref, about 65 us after enable.

The ramp's source is now four fingers of the bias diode in series. The diode, and the
sink's tail beside it, are four 2u/8u fingers, and the stack gives a sixteenth of the
diode's current: 63.3 nA to within 0.2 % at the five corners in a DC run, with 0.6 % of
sigma over 60 mismatch draws at tt (1.1 % for the old device). Only the cmim's spread
now moves the ramp, which runs at 15.7 to 19.2 mV/us. A longer START_CYCLES was not
taken. Every clock period costs the simulator about 25 time points of the whole circuit
(Range controller, above), so 1000 more cycles would have added an estimated 450 s to
every run of func and range in CI, and the chip would have waited twice as long for
ready.

On commit b0809e6 (``signoff sim`` of func at the five corners, extracted core, and its
decks rerun outside signoff with the waveform saved) the output is within 2 % of 1.2 V
33 to 45 us after en, the detector is released 52 to 64 us after en at 0.92 to 1.07 V of
ramp, and ready comes 36.0 us (ss_cold) to 48.2 us after the release, with the output at
1.1992 to 1.2004 V and the ramp at 1.58 to 1.94 V. The step at range_done dips 19.9 to
29.9 mV (ff_hot), as tran_hi's step from a settled 0.5 mA does. The faster ramp charges
the output with about 35 mA at tt instead of 18 mA. The start-up rows of the review
(``signoff sim`` of sequence, recover_start and detector at the five corners, same
commit) stay met: the inrush into 50 uA is 98.3 to 140.9 mA (ff_cold, against 135.2 mA
at worst before), the restart after an enable toggle under 5 mA peaks at 1.2113 V
(ff_cold, against 1.2011 V), the vcore return at 1.2045 V, and the output is within 1.48
mV of its level 200 us after start-up (2.42 mV before).

At the ten crossings (``signoff sim`` of func, detector and short on the crossings
configuration, commit b0809e6, extracted core) every row is met. ready comes 29.5 us
after the release at worst (ss_3v6_cold, where the wcs cmim and the cold inverter
threshold meet), the output is at 1.1992 to 1.2004 V as ready rises with the ramp at
1.59 V or more, and the step at range_done dips 18.6 to 32.0 mV (ss_bcs_hot). The
detector's x rises at least 650 mV and a short draws 82.1 to 102.5 mA. ls_cross (the
shifters alone) and hold_lo (read 2 ms after a release) were not rerun.

The model's ramp now runs on past vref, its loop follows the lower of ramp and vref, and
its detector is released when the ramp reaches ramp_release. The model bench fits
ramp_release (the ramp where the blanking switch's gate falls through 0.3 V) and
ramp_rate (that level over the time from en) from the detector run it already makes, so
the model's detector is released as long after en as the cell's: 1.007 V and 17.3 kV/s,
58.2 us, at tt. The model's defaults are that tt fit, and the other parameters of the
same fit replaced the defaults of commit 4d5c0ef. With them ``make logic`` gives 0
failures, ``make model-train`` 22.67 mV in the high range (a load step, where the model's
own overshoot at the end of its soft start had given 39.17 mV) and 5.29 mV in the low
range, and ``make model-range`` 3.91 mV.

**The model overshot at the end of its faster soft start.** The CI run of commit 0f40462
(clean clone, empty HOME) failed model_undershoot at ff_cold: 97.3 %, 40.19 mV on the
model against 20.37 mV on the transistors at 5 mOhm. With the ramp fitted there
(19.3 kV/s) the model's start-up bursts ended in an overshoot to 1.348 V 33 us after
enable, which only the 0.5 mA load discharged, so at the step it was still 32 mV high and
falling. The transistors peak at 1.2033 V there (recover_start). The model now has the
cell's output sink: nothing inside its window, 2 mA from 8 mV past a trip 40 mV above
2 vref at vout, as a DC sweep of ldo_sink at tt gives (1.8 to 2.4 mA from 4 to 40 mV past
its 20 mV trip at fb). With it the model is back under 1.24 V 80 us after enable and
within 2 mV of its level 200 us after it, and the model bench at the five corners
(``signoff sim``, same cells) gives 1.7 to 7.8 % and at most 29.2 mV (ff_hot) on the
model. The model's start-up itself is not fitted, and it still overshoots where the
transistors do not. ``make logic`` gives 0 failures, ``make model-train`` 22.67 and
5.29 mV and ``make model-range`` 3.82 mV with the sink.

In the same CI run settled_iq is met at tt (0.022 mV per 100 us in the high range window
at 50 uA, against 0.549), since the soft start now ends about 60 us sooner. The first
50 uA point of dc drifts more at ss_hot (1.19 mV per 100 us at 3.0 V, against 0.80),
and settled_step_hi reads 0.262 at ss_hot (0.195 before); both stay listed with
settled_dc and ring_hi.

The CI run of commit 428310c on a clean clone with an empty HOME was green in 1309 s
after the install (ldo 1301 s, review 1253 s). Every figure of ldo and review is that of
the run of 0f40462 but for the two model rows (1.7 to 7.8 %, at most 29.2 mV on the
model), and every failed row is listed in signoff/pending.
