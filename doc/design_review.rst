Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working
cases through it by hand. A second review of the plan added R13 to R16. The first cut
was then read and run at its corners, which gave R17 to R23. The plan's changes for them
were reviewed once more (C1 to C5 in the plan's review), and those findings are folded
into R17, R18, R19 and R21 as noted there. A review of the drawn core gave R24 to R27,
and a start-up case with the controller R33. R28 to R32, findings of the plan's review
of the built specification, are not taken up yet. Each finding is below with its fix and
the run that covers it. Runs named ``ldo``, ``review`` and ``ls_cross`` are the
configurations in signoff/.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - Spike detector coupled onto the x-side sink and the PMOS sources: a rising output
       pulls x down, a right-half-plane zero.
     - serious
     - Every fast path has the sign of Cc. The detector is an inverting stage whose
       output drives the diode-side folding node and the x-side cascode's gate, so a
       falling vsense pulls x down on both paths.
     - ``review`` detector_sign; ``ldo`` stab_hi, stab_lo
   * - R2
     - z1 fixed while the pass gm moves 150:1, so the loop integrates twice at light load.
     - serious
     - Tail and folding sinks take a share of the sense current, filtered well below the
       crossover, on top of a small static bias.
     - ``ldo`` stab_hi and stab_lo at 50 uA to full load; Bode plots in the README
   * - R3
     - Four non-dominant poles at 3x the crossover leave under 20 degrees.
     - serious
     - Poles placed well above the crossover; checked by simulation, not by the 6.5x rule
       pole by pole.
     - ``ldo`` stab_hi at 50 mA, both ESR values
   * - R4
     - Crossover too low for the step rows, and a detector gate that sees 9 mV.
     - serious
     - Mid-band gain from Cc and the detector, which acts as about 25 times its 1.2 pF
       coupling capacitor (R25).
     - ``ldo`` tran_hi, tran_lo at both ESR values
   * - R5
     - Supply rejection: a vdd-referenced detector leg and a plain cascode load leave the
       gate behind vdd.
     - serious
     - No detector leg is referenced to vdd; a cmim from x to vdd.
     - ``ldo`` psr (psr_db and gate_tracking)
   * - R6
     - With vcore absent a zero-current latch keeps its power-up state, so en_h can start
       high.
     - serious
     - vcore-present detector in ldo_ls forces every output low and clears the latches.
     - ``review`` sequence (vcore absent, vcore lost)
   * - R7
     - The shifters' worst case (sf, -40 C, vcore 1.08 V, vdd 3.6 V) is not a locked corner.
     - serious
     - Pull-downs 4.6 times the latch PMOS there; a configuration with that corner.
     - ``ls_cross``
   * - R8
     - Open vsense drives the output towards vdd.
     - serious
     - rppd link from vout to vsense inside ldo_top, 1 kOhm rather than the planned 5 kOhm,
       because 5 kOhm against the capacitors on vsense latched the loop with vsense open.
     - ``review`` open_sense
   * - R9
     - 3.6 V on devices the model rates lower, with no simulation flagging it.
     - minor
     - Longer channels where a device sees the whole rail; an SOA run counts the devices.
       The kit's own limits are 3.0 V drain-source and gate-source and 1.6 V
       drain-bulk, stricter than the 3.3 V that the plan names.
     - ``review`` soa (printed, stretch)
   * - R10
     - Pass leakage at ff_hot lifts a disabled output through the divider.
     - minor
     - An NMOS pulls vout down while en_h is low.
     - ``review`` sequence_disabled at every corner
   * - R11
     - A pseudo-ESR path would bypass a probe at vsense.
     - minor
     - No pseudo-ESR path was needed, so the probe at vsense breaks every loop.
     - ``ldo`` stab_hi, stab_lo
   * - R12
     - CI time over the 30 minute aim.
     - minor
     - One transient per ESR prints both step figures; the time is recorded in the README.
     - CI log
   * - R13
     - At 50 uA the detector's standing current on one folding node overwhelms an input
       pair running at tens of nA.
     - serious
     - First a small standing current matched by a balance sink; since R25 the detector
       couples through capacitors and puts no DC current into a folding node.
     - ``ldo`` vout_static_mc at 50 uA in both ranges
   * - R14
     - The detector multiplies current only when the output rises, so undershoot gets
       nothing from it.
     - serious
     - The stage inverts, so a falling output lifts the x-side cascode's gate and pulls x
       down, and cuts the mirror's current through fold.
     - ``ldo`` tran_hi, tran_lo
   * - R15
     - A stale ready lets the user apply 50 mA while the controller is still in the low
       range.
     - serious
     - ldo_ctrl is not built yet. Its description carries the rule: an output reports the
       completed range as a level, and the load may rise only once it equals range_req;
       its bench applies the load at the first permitted clock.
     - open, listed in signoff/pending
   * - R16
     - Static output is never measured in the low range.
     - serious
     - dc prints vout_v at 50 uA and 5 mA with hi = 00 too, in the corner, line and
       mismatch runs.
     - ``ldo`` vout_static, vout_static_mc
   * - R17
     - Offset from the detector's standing sinks and the PMOS mirror: 0.65 uA in the
       detector and balance sinks (written as 0.3 uA) against 2 to 2.5 uS of input gm at
       50 uA, about 22 mV of output sigma from the detector and 7.7 mV from the mirror,
       and a load regulation of the wrong sign. Includes C2 (output sigma at most
       4.5 mV at every load).
     - serious
     - Partly mended. The balance sink's gate is now the detector stage's input, so only
       the two sinks' own mismatch is offset and the systematic part is gone (1.2001 V at
       the first point, was 1.1899 V), and the PMOS mirror is 160u/4u. The 30-sample run
       at tt gave 2 of 149 values outside on the schematic after that change (1.1779 to
       1.2260 V), and 12 of 150 (1.1735 to 1.2423 V) on the extracted core in the CI
       run of commit 1f4cb6a.
       The mismatch budget gives 14.9 and 17.7 mV of output sigma at 50 uA, mostly the
       detector's sinks, and 6.5 to 7.9 mV at 5 and 50 mA, mostly the tracked folding
       sinks. Cutting the sinks' current cost the detector its bandwidth (six variants in
       the design notes). The 200-sample run (make mc200 on commit
       ece6e7d, extracted core) puts 52 of 1000 values outside, all at the 50 uA
       points, with 15.4 and 14.8 mV of output sigma there and 6.5 to 7.9 mV at 5 and
       50 mA. The detector's sinks and the balance sink are gone since R25.
     - ``ldo`` vout_static_mc; ``make budget``
   * - R18
     - Nothing pulls the output down after a light-load overshoot, x winds up after a
       release, and the start-up overshoot at ss_hot is left at 1.247 V. Includes C3
       (a threshold of its own, not the slew boost's).
     - serious
     - ldo_sink: a PMOS comparator whose threshold is 0.5 uA times 40 kOhm of rppd
       (20 mV at fb) drives an NMOS sink on vout. A clamp on x in ldo_buf stops the windup
       (since R24 it acts only once the pass device carries less than about 20 uA). A soft-start ramp beside the vref side of the input and boost
       pairs holds the start-up and restart peaks to 1.2001 V. In the CI run of commit
       1f4cb6a (extracted core) the output is within 0.81 mV of its level 200 us after
       start-up and 0.0074 mV after the high range release at every corner, and within
       1.13 mV after the low range release except at ff_hot (6.32 mV), where pass
       leakage carries most of the 50 uA load. A light-load sink on the pass current was
       tried on a scratch copy (design notes). In the same run the sink draws 4.05 uA at
       the settled 50 uA point at ff_cold on one mismatch sample of 60, whose offset puts
       fb 18.5 mV above vref, at the sink's threshold: sink_settled is listed in
       signoff/pending with the offset.
     - ``review`` recover_start, recover_hi, recover_lo at every corner; sink_settled
       over 30 samples at ss_cold and ff_cold
       (recover_lo and sink_settled listed in signoff/pending)
   * - R19
     - Re-enable throws the output to 1.31 to 1.43 V; vcore return, inrush and a short
       are unbounded. Includes C4 (a sense finger of its own) and C5 (blanking waits for
       the bias).
     - serious
     - A current limit with a sense finger of its own in ldo_pass (1/1000, divided by
       11 against 10 uA on matched fingers) pulls x up, so the follower lifts the pass
       gate, and a soft-start ramp paces the start-up: an inrush of 105.8 to 129.1 mA and
       85.2 to 102.4 mA into a short (CI run of commit 1f4cb6a, extracted core). Since R25 the
       detector's stage is held diode-connected until the soft-start ramp passes about
       1 V, once the output has reached its level. Before, Rf was shorted until a cmim
       charged from the detector's own bias crossed an inverter's threshold. The restart and vcore-return peaks are
       1.2001 V at worst in the same run.
     - ``review`` sequence_restart_peak, sequence_vcore_return_peak, detector_unblanked,
       short_current, inrush at every corner
   * - R20
     - Static, step and quiescent figures read from windows where the output still
       moves, and the step figures judge one direction only.
     - serious
     - Every window prints the slope of vout from the means of its two halves, the step
       figures are the worst deviation either way from the level settled before the
       edge. With the soft-start the drift before the low range step up fell from 4.33
       to 0.011 mV per 100 us at ss_hot, but the light-load windows still come down to
       a growing offset (up to 3.80 mV per 100 us on the last point of dc at ss_hot, 0.22
       in the high range window of iq at tt, on commit 30564c4), so the quiescent figure
       keeps its C dV/dt correction and the slope rows are listed.
     - ``ldo`` settled_dc, settled_step_hi, settled_step_lo, settled_iq (rows beside the
       figures they guard, on the same runs); tests/test_measures.tcl
   * - R21
     - The tracking lags a load edge by about 5 us, so the pass gate rings at ss_cold
       after the step up, and after a release z1 sits above the crossover. Includes C1
       (the tail follows the load both ways).
     - serious
     - Partly fixed. The sense clamp now passes the full-load sense current at every
       corner (it stopped at 32 uA at ss_cold). The buffer's share rises fast and falls
       slowly on a node of its own. The tail and the folding sinks share a node that
       follows the load both ways, so the sinks always carry the tail. The plan's fast
       sinks were built and lifted x through Cc in the middle of the undershoot (43.7 mV
       at ff_hot), so they were not kept. The step up with the tail and sinks still
       lagging, and the first microseconds after a release with the tail still high,
       stay below 45 degrees at some corners: 29.2 degrees at ss_cold and 31.4 at
       ff_hot in the CI run of commit 1f4cb6a, extracted core (design notes).
     - ``review`` pm_held_rise, pm_held_fall, pm_held_fall_tail at every corner
       (pm_held_rise and pm_held_fall_tail listed in signoff/pending); ``ldo`` stab_hi,
       tran_hi
   * - R22
     - A range change kicks ibias and the detector's gate (28.7 mV at ss_cold).
     - minor
     - A 40 by 40 um cmim on ibias, behind 10 kOhm of rppd because ngspice stopped at
       ff_cold with the capacitor directly on the node. 5.50 mV at ss_cold on the
       schematic, 4.85 mV at ff_hot on the extracted core (CI run of commit 1f4cb6a).
     - ``ldo`` range (stretch)
   * - R23
     - Comments and notes disagree with the simulation.
     - minor
     - The comments named in the finding and the README's step level and wording are
       mended, and ``make op`` writes each core device's current, gm/Id and headroom at
       tt, ss_cold and ff_hot into the design notes. The comments' currents were not
       all compared with that table yet.
     - ``make op`` (design notes, Operating points)
   * - R24
     - At ff, 125 C and 3.6 V, low range, 50 uA, the output climbs past 1.224 V after a
       5 mA release (1.2252 V at 3 ms), because the fixed clamp on x, one Vsg below vdd,
       keeps the pass gate from rising far enough to turn the device down to the load,
       and loads x in weak inversion, so the loop gain at 50 uA is 27.8 dB (low range)
       and 43.1 dB (high range) there.
     - serious
     - The clamp follows the pass current instead of a voltage. A pass finger of its own
       works against 20 nA, and only once the pass device carries less than about 20 uA
       does its drain fall and let the clamp pull x down. In regulation the clamp's gate
       sits above x and its well is on vdd, so it does not load x. A bench holds the low
       range at 50 uA for 2 ms after the release, and rows hold the loop gain at 50 uA to
       60 dB in both ranges. In the CI run of commit d6de0da (extracted core) the output
       holds 1.1997 to 1.2004 V there, the loop gain at 50 uA is at least 98.1 dB (high
       range) and 95.6 dB (low range), recover_lo is 1.82 mV at worst, and make
       crossings met hold_lo at all ten crossings.
     - ``review`` hold_lo at every corner; ``ldo`` gain_hi_light, gain_lo_light;
       ``review`` recover_hi, recover_lo; ``make crossings`` (hold_lo)
   * - R25
     - Standing currents in the folding nodes set the offset: 0.65 uA in the detector and
       balance sinks against 2 to 2.5 uS of gm1 at 50 uA, and the tracked folding sinks
       at 5 and 50 mA (15.4 and 14.8 mV of output sigma at 50 uA, 6.5 to 7.9 mV at 5 and
       50 mA in the 200-sample run). The sink_leak bench also read a second copy of
       ldo_sink rather than the regulator's own.
     - serious
     - The detector became a capacitive-feedback stage (gain about 25, a pseudo-resistor
       across its feedback capacitor) that drives fold through Cd and the x-side
       cascode's gate through Cn, so no DC current reaches a folding node and the
       balance sink is gone. The tracked folding sinks are 120u/12u (the W/L of the
       first cut, nine times its area). make budget gives 2.3 to 3.7 mV. sink_leak
       reads the drain current of the regulator's own sink from the kit model's
       instance. In the CI run of commit d6de0da no value of the 30 samples at tt falls
       outside (1.1914 to 1.2069 V), and make mc200 on commit 1804cea puts none of
       1000 outside, with 2.2 to 3.9 mV of output sigma at the five points.
     - ``ldo`` vout_static_mc; ``make budget``; ``make mc200`` (design notes);
       ``review`` sink_settled
   * - R26
     - The step margin falls at hot corners: 33.3 mV of high range undershoot at ff,
       125 C against 10.9 mV at ss, -40 C, because the old detector's gain followed rhigh
       and the sink's exponential.
     - moderate
     - The new detector's gain is a capacitor ratio. Design target, not a locked row:
       every step row at most 30 mV at every corner on the drawn core. Not reached: the
       high range undershoot is 31.1 mV at ff_hot and 29.4 to 30.8 mV at ss_hot in the
       CI run of commit d6de0da (the low range at most 12.2 mV), so the margin to the
       specification's 40 mV is 8.9 mV.
     - ``ldo`` undershoot_hi, overshoot_hi, undershoot_lo, overshoot_lo
   * - R27
     - Ringing after a load edge is shown by no row.
     - minor
     - tran_hi and tran_lo print, after each edge, the largest swing past the settled
       level that follows the first peak, over that peak (tests/test_measures.tcl), and
       a row holds it to 0.3. The low range meets it (0.06 at worst). After the high
       range release the output sags by up to 1.07 times its overshoot at ff_cold, the
       integrator's windup over the 30 us the overshoot takes to discharge at 0.5 mA;
       three attempts are in the design notes and ring_hi is listed in
       signoff/pending.
     - ``ldo`` ring_hi, ring_lo
   * - R33
     - ready (100 us) preceded the detector's release (112 to 132 us); a 50 mA step at
       range_done dipped 60 to 77 mV.
     - serious
     - Ramp from four diode fingers in series, released 52 to 64 us after en.
     - ``ldo`` start rows
