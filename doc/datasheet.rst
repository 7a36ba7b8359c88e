Caspike: 1.2 V, 50 mA low-dropout regulator for IHP SG13G2
===========================================================

Caspike regulates a 3.0 to 3.6 V rail down to 1.2 V for up to 50 mA, over -40 to 125 C,
with a 1 uF ceramic output capacitor. It is meant for analog loads (a sigma-delta ADC,
sensor bias) that sit beside switching logic, and it holds its output within 40 mV through
a 0.5 to 50 mA load step in 100 ns while drawing 46 uA of quiescent current at light load
in the high range and 35 uA in the low range (tt).

A slow voltage loop sets the DC accuracy: a folded-cascode error amplifier with a PMOS
input pair, a PMOS super source follower and an sg13_hv PMOS pass device, closed through an
rppd divider of gain 2 from a 0.6 V reference. Inside it a capacitive spike detector on the
output drives a current into the amplifier's folding node only while the output moves, so
the amplifier and buffer slew hard through a step and return to their small bias once the
output has settled. Two range pins select the low range (50 uA to 5 mA, lowest quiescent
current) or the high range (50 uA to 50 mA, detector and buffer fully biased).

The IP comes with ldo_ctrl, a small synthesised range controller that sequences enable
and the range pins, and with a timed real-number SystemVerilog model for chip-level
simulation.

Block diagram
-------------

::

                       ┌─────────────────────────── ldo_top ───────────────────────────┐
    clk, rst_n         │                                                               │
    en_req ─►┌────────┐│ en, hi1, hi0  ┌────────┐ en_h, hi_h   (bias legs)              │
    range_req│ldo_ctrl│├──────────────►│ ldo_ls │──────────────┐                        │
      ◄──────│ (vcore)││   (vcore)     └────────┘              ▼                        │
  range_done └────────┘│ vref ─► ┌────────┐ x ┌─────────┐ gate ┌──────────┐   vout      │
  ready                │    fb ─►│ ldo_ea │──►│ ldo_buf │─────►│ ldo_pass │──┬──────────┼─► 1 uF + ESR
                       │         └───▲────┘   └─────────┘      └──────────┘  │ 1 kOhm    │
                       │         casc│  Cc 8 pF                              ▼           │
                       │     ┌───────────┐  Cf 4.4 pF                 vs ◄──────────────┼── vsense
                       │     │ ldo_spike │◄──────────────────────────── vs              │
                       │     └───────────┘          fb ◄── ldo_fb (rppd, gain 2) ◄── vs │
                       │  ibias 1 uA ─► bias            ldo_sink (overshoot) on vout    │
                       └───────────────────────────────────────────────────────────────┘

ldo_ea, ldo_spike and ldo_buf with their capacitors form ldo_core, which is drawn by
layout/core.py. ldo_pass, ldo_fb, ldo_sink and the level shifters ldo_ls are schematics.
ldo_ctrl runs on the vcore supply and is placed and routed by the kit's OpenROAD flow.

Pins
----

Regulator (ldo_top):

========  =========  ==========  ==============================================================
Pin       Direction  Domain      Function
========  =========  ==========  ==============================================================
vdd       supply     vdd         input rail, 3.0 to 3.6 V
vss       supply     vss         ground
vcore     supply     vcore       1.2 V logic supply of the level shifters
vout      output     vdd         pass device drain, routed to the output capacitor
vsense    input      vdd         Kelvin sense, taken at the capacitor or the load
vref      input      vdd         0.6 V reference, with about 10 kOhm of source impedance
ibias     input      vdd         1 uA bias current, sunk into an NMOS diode
en        input      vcore       enable, from ldo_ctrl
hi1, hi0  input      vcore       range legs, 00 low range, 11 high range, from ldo_ctrl
========  =========  ==========  ==============================================================

Range controller (ldo_ctrl), on vcore:

==========  =========  ==================================================================
Pin         Direction  Function
==========  =========  ==================================================================
clk         input      10 MHz clock
rst_n       input      asynchronous reset, active low
en_req      input      enable request, asynchronous, two flops of synchronisation
range_req   input      high range request, asynchronous, two flops of synchronisation
en          output     to the regulator's en
hi[1:0]     output     to the regulator's hi1, hi0
range_done  output     high while the high range is complete, falls as a change down starts
ready       output     high START_CYCLES after enable, once the output is up
==========  =========  ==================================================================

Operating conditions
--------------------

=======================================  ===========================  =========
Parameter                                Range                        Unit
=======================================  ===========================  =========
Input rail vdd                           3.0 to 3.6                   V
Junction temperature                     -40 to 125                   C
Logic supply vcore                       1.08 to 1.32                 V
Reference vref                           0.6, through about 10 kOhm   V
Bias current into ibias                  1, from vdd                  uA
Output capacitor                         1 uF ceramic, 5 to 50 mOhm   
Load, low range (hi = 00)                0.05 to 5                    mA
Load, high range (hi = 11)               0.05 to 50                   mA
Load edge                                100 ns or slower             
Controller clock                         10                           MHz
=======================================  ===========================  =========

The load may take any value in its range, but the high range holds its output within
40 mV through a 100 ns step only from 0.5 mA. A step to 50 mA from below 0.5 mA
undershoots more than 40 mV at the hot corners: from a settled 50 uA, 2 ms after enable,
with 5 mOhm, it dips 56.7 mV at ff_hot, 44.5 mV at ss_hot and 34.1 mV at tt (a copy of
tran_hi with the lighter load, run outside CI on the cells of commit b0809e6, extracted
core).

Electrical characteristics
--------------------------

The table below is generated from the figures of the CI run of commit 428310c (``bash
.ci/run`` on a clean clone with an empty HOME). Min and max are taken over
the five corners of the specification: tt (3.3 V, 27 C), ss at -40 and 125 C with 3.0 V,
and ff at -40 and 125 C with 3.6 V, each with the kit's resistor and capacitor corners.
Typ is the tt figure, or the mean of the tt figures where a row has several points
(load, ESR or supply). The mismatch columns are the 30 fixed-seed samples at tt. Every
transistor figure is simulated on the extracted core (Magic's netlist of the drawn
ldo_core, capacitance only) with the schematics of ldo_pass (with its wiring estimate),
ldo_fb, ldo_sink and ldo_ls. The model rows come from the real-number model fitted at
each corner, the logic rows from Icarus and the flow rows from the flow's own reports.

.. include:: datasheet_table.rst

Some rows are not met yet, and signoff/pending lists each with its figure:

- After a light-load edge the output returns to its level through the load alone, so
  the slope of some windows is above 0.1 mV per 100 us (settled_dc 250 us after the
  5 mA to 50 uA release and on the first 50 uA point after start-up, settled_step_hi
  before the high range step at ss_hot), although the level is within 0.5 mV of 1.2 V
  there and holds within 1.1997 to 1.2000 V 2 ms later.
- After the 50 to 0.5 mA release the output sags below its level by up to 1.05 times
  its overshoot at ff_cold (ring_hi), the amplifier's windup while the overshoot
  discharges.
- The loop's phase margin with the load tracking held at its old value for the first
  microseconds after a large load edge (pm_held_rise, pm_held_fall_tail) is under
  45 degrees at some corners.

Typical characteristics
-----------------------

The curves are drawn by ``make datasheet`` (scripts/datasheet.tcl) from ``signoff sim``
runs on the extracted core. The start-up, range change and model curves were made on
the cells of commit b0809e6, the others on those of commit d6de0da, which differ only in
ldo_sink's soft-start ramp and the bias diode beside it. The model curve uses the model
bench's fit at tt.

.. figure:: plots/load_step_high.png

   High range load step, 0.5 to 50 mA and back in 100 ns, at tt and at ff_hot (5 mOhm),
   extracted core.

.. figure:: plots/load_step_low.png

   Low range load step, 50 uA to 5 mA and back in 100 ns, at tt and at ff_hot
   (50 mOhm), extracted core. At ff_hot the output has not come down to its 50 uA level
   before the step up (see the open rows above).

.. figure:: plots/bode_high.png

   Loop gain and phase in the high range at tt, 5 mOhm, at 50 uA, 5 mA and 50 mA,
   broken at vsense by a Tian probe, extracted core.

.. figure:: plots/bode_low.png

   Loop gain and phase in the low range at tt, 5 mOhm, at 50 uA, 0.5 mA and 5 mA,
   extracted core.

.. figure:: plots/supply_rejection.png

   Supply rejection at 50 mA in the high range at tt, from an AC run about the settled
   operating point, extracted core. The figure at 100 kHz that holds is the psr
   bench's, in the table above.

.. figure:: plots/ground_current.png

   Quiescent (ground) current against load in both ranges at tt, from settled
   transients, extracted core.

.. figure:: plots/start_up.png

   Start-up at tt with ldo_ctrl in the loop, 0.5 mA from the start, 5 mOhm, extracted
   core (func). The controller asserts en 0.25 us after en_req, the soft-start brings
   vout within 2 % of 1.2 V 38.6 us after en, the detector is released at 58.2 us, and
   ready rises at 100 us. At the first clock edge with range_done high the load steps to
   50 mA in 100 ns and vout dips 23.4 mV. At 250 us the load falls to 5 mA.

.. figure:: plots/range_change.png

   Range change under 5 mA at tt, requested from ldo_ctrl at 300 us (up) and 400 us
   (down), extracted core.

.. figure:: plots/model_step.png

   The real-number model against the extracted core on the high range step at tt,
   5 mOhm.

.. figure:: plots/core_layout.png

   The drawn core, 830.76 by 217.2 um, 180,441 um2.

Range controller
----------------

ldo_ctrl (rtl/ldo_ctrl.sv) passes en_req and range_req through two flops each. On enable
it asserts en first, so the bias comes up, then sets hi[0] and hi[1] GAP_CYCLES apart and
holds the high range until START_CYCLES have passed, when it asserts ready. After that it
follows range_req. A change is make-before-break: going up hi[0] rises first, going down
hi[1] falls first, and the second leg follows GAP_CYCLES later. range_done is high only
while the high range is complete and the output is ready; it falls in the cycle a change
down starts, so a load above 5 mA may be applied only while range_done is high. Reset and
a low en_req drop every output at once.

============  =======  =====================================================
Parameter     Default  Meaning
============  =======  =====================================================
GAP_CYCLES    10       cycles between the two range legs (1 us at 10 MHz)
START_CYCLES  1000     cycles from en to ready (100 us, at least 29 us after the detector's release)
============  =======  =====================================================

A request reaches the outputs at the third clock edge after it. In the function benches
(func, range) ldo_ctrl runs in Icarus through ngspice's d_cosim with its clock and
requests driven through 1 kOhm with 2 ns edges, and the bridges carry the logic's own
delays from the kit's typical library (0.25 ns clock to output, 0.1 ns transitions).
There the clock runs only in bursts around the controller's changes, since each period
costs the simulator about 25 time points of the whole circuit. The self-checking testbench (benches/logic_tb.sv, around ldo_ctrl and the model) checks
the order and spacing of every leg, range_done and ready, the synchroniser latency and
the model's output through every range change.

The flow (scripts/flow.tcl) synthesises 127 cells, 29 of them flops, and places and routes
them in a 140 um square die with a 100 um core. In the CI run of commit 428310c it meets
setup with 79.1 ns of slack at the slow corner and hold with 0.12 ns at the fast corner,
with the 5 % derate, and detailed routing leaves no violation.

.. figure:: plots/ctrl_layout.png

   ldo_ctrl as routed by the flow on ihp-sg13g2.

Real-number model
-----------------

models/ldo_model.sv is a timed real-number model on a fixed 1 ns step, for chip-level
simulation and for records too long for the transistors.

=======  =========  ===================================================
Port     Type       Function
=======  =========  ===================================================
vdd      real in    input rail, V
vref     real in    reference, V
iload    real in    load current drawn from vout, A
en       logic in   enable
hi[1:0]  logic in   range, as at the regulator's pins
vout     real out   output voltage, V
=======  =========  ===================================================

The error amplifier is one pole of gain ax and corner fx on the error at vout, plus the
fast paths on the slope of vout: Cc as a gain kcc that saturates at slew_cc, and the
detector. The detector's output follows the change of vout through one pole (tau_det),
clipped where the stage would reach a rail and returning slowly (tau_restore) as its
pseudo-resistor does, and pulls the amplifier output by kdet times its rate through a
lag (tau_pull), up to slew_det. The soft-start ramp rises at ramp_rate from enable, the
loop follows the lower of the ramp and vref, and the detector is held until the ramp
reaches ramp_release, as the cell's blanking holds it. The pass current is an EKV curve
of the gate (is_pass, vt_pass, slope_pass), so its transconductance follows the load,
and what is left over charges 1 uF through its ESR. The output sink takes 2 mA (i_sink)
once vout is 8 mV (span_sink) past its trip 40 mV above its level (v_sink), as a DC
sweep of ldo_sink at tt gives, and nothing inside that window. ax, fx and kcc are fitted
at 50 uA and at full load in each range (50 mA high, 5 mA low) and interpolated in the
log of the pass current between. The model reports its quiescent current (iq_hi, iq_lo)
at every range change.

The parameters come from the model bench (benches/model.tcl, bench model of
signoff/ldo.toml), which runs at each corner on the extracted core: the loop gain,
crossover and phase margin from a Tian probe at vsense at 50 uA and at full load in each
range, the pass device's gate against its current and the quiescent current from the
same settled runs, and the detector's response from a ramp on vsense with the loop held
open. The same run gives the soft-start ramp's level where the detector is released
(ramp_release) and that level over the time from enable (ramp_rate), so the model's
detector is released as long after enable as the cell's. It fits the model, runs it in
Icarus on the high range step of tran_hi at 5 and 50 mOhm, runs the transistors on the
same step, and prints the undershoot error. To refit at a corner::

    signoff sim signoff/ldo.toml model --corner ff_hot --out build/model_fit

which leaves model_parameters.txt (name and value) in the corner's run folder. Its
values override the model's defaults, which are the tt fit::

    ldo_model #(.ax_hi_full(1280.7), .fx_hi_full(1778.3), ...) regulator (...);

The model's undershoot against the transistors on the high range step, from the model
bench in the CI run of commit 428310c (model against the extracted core):

=========  ================  =====================  ==========
Corner     Model, mV         Transistors, mV        Error
=========  ================  =====================  ==========
tt         22.51 / 21.00     24.09 / 22.78          7.8 %
ss_cold    19.32 / 17.89     20.54 / 19.25          7.0 %
ss_hot     28.99 / 27.38     30.77 / 29.36          6.8 %
ff_cold    20.10 / 18.84     20.37 / 19.17          1.7 %
ff_hot     29.16 / 27.64     31.10 / 29.79          7.2 %
=========  ================  =====================  ==========

The two figures of each cell are at 5 and 50 mOhm of ESR, and the error is the worse of
the two. On 200 load steps of seeded random size and spacing in each range (``make
model-train``, seed 7, on commit 428310c) its worst deviation from 1.2 V is 22.67 mV in
the high range (a step from 0.09 to 47.3 mA) and 5.29 mV in the low range, and on 20
range changes under random loads up to 5 mA (``make model-range``, seed 11) it is
3.82 mV. These are model figures at tt. A rerun gives the same figures.

The model knows no mismatch, and at 50 uA it is only as good as its fit there. Its
start-up is not fitted. With the ff_cold fit of the CI run of commit 428310c, run in
Icarus outside CI, it overshoots to 1.348 V 33 us after enable, where the transistors
peak at 1.2033 V (recover_start in the same CI run, extracted core), and its output sink
brings it within 2 mV of its level about 200 us after enable, so a run on the model must
not read the output before then.

Integration notes
-----------------

- vsense must be routed from the load's point of regulation as a Kelvin line. Inside
  the block a 1 kOhm rppd link ties vsense to vout, so an open vsense costs about 2 mV
  rather than putting the rail on the load.
- vcore must be present for the range pins to act. With vdd up and vcore absent, the
  level shifters force en_h and both range legs low, and the pass device stays off.
- ibias is 1 uA sunk into the block from a source at vdd. It is decoupled inside by a
  2.4 pF cmim behind 10 kOhm, so a range change does not kick the detector.
- The output capacitor is 1 uF with 5 to 50 mOhm of ESR and about 0.5 nH. The loop does
  not rely on the ESR zero. Keep the wiring from vout to the capacitor short, since its
  resistance is inside the load step.
- Apply a load above 5 mA only while range_done is high. The low range is for loads up
  to 5 mA.
- The soft-start brings the output within 2 % of 1.2 V 33 to 45 us after en, and the
  detector is released 52 to 64 us after en, when the ramp passes about 1 V (signoff sim
  of func at the five corners on commit b0809e6, its decks rerun with the waveform
  saved, extracted core), and 70.5 us after en at worst over the ten crossings of the
  specification's ranges (ss_3v6_cold). ready follows at 100 us, set by START_CYCLES at
  10 MHz, and a 0.5 to 50 mA step at the first clock edge with range_done high then dips
  19.9 to 29.9 mV, as a step from a settled 0.5 mA does. ready counts clock cycles and
  does not watch the output. With a shorter START_CYCLES or a faster clock it can come
  before the release, and the step then dips further (60.2 to 77.0 mV when ready came 12
  to 32 us before it). The ramp's current is a sixteenth of ibias, so a low ibias delays
  the release in proportion.

Devices beyond the voltage ratings
----------------------------------

The kit's model header gives 3.3 V as the largest drain-source voltage of the sg13_hv
devices, and the model cards' own limits (which ngspice checks with SWSOA) are 3.0 V for
VDS, VGS, VGD and VGB and 1.6 V for the drain and source junctions. The specification's
rail reaches 3.6 V, so every device that sees the whole rail is beyond the first two.
The list below comes from converged operating points (the soa bench of
signoff/review.toml), regulating at 50 mA and with en low, at each corner. At tt (3.3 V)
no device is above 3.3 V, and at the ss corners (3.0 V) none is above 3.0 V. Every
listed device is at ff_cold or ff_hot (3.6 V), and no converged voltage exceeds the rail
itself. The junction count covers every device whose drain or source sits more than
1.6 V from its body, which is true of any device in a 3.3 V circuit with its body at a
rail. We take the 1.6 V junction figure of the hv cards as a model setting, not a
rating, and this must be confirmed with the foundry.

The devices fall into three groups.

- Logic on the vdd rail: the level shifters' latches and output stages (every
  ``xls`` device), the inverters and switches on en_h, hi_h1 and hi_h0 in the core, in
  ldo_pass (``xminvn``, ``xminvp``, ``xmpull``) and in ldo_sink (``xminvn``, ``xminvp``,
  ``xmoff``, ``xmrreset``). They switch rail to rail, so their gate or drain sees 3.6 V,
  but they carry current only while they switch. The core's devices go by the
  extracted netlist's numbers in the table below.
- Analog nodes parked at a rail while regulating: the fast-attack comparator of the
  tracking (3.48 V, its output at ground), the soft-start device
  beside the vref side of the pair (3.46 V gate-drain, with the ramp capacitor charged
  to the rail), the current-limit comparator (``xpass.xmlo``, 3.51 V, its output
  idle at ground) and the ramp reset of ldo_sink (``xsink.xmrreset``, 3.60 V, off). Each
  of these nodes rests at its rail by design while the output is regulated.
- Devices that see the rail only while disabled (every other device in the table, whose
  state column says disabled), among them the pass device (``xpass.xmpass``, 3.60 V from
  vdd to a grounded vout) and its sense fingers (3.57 to 3.60 V), with their gate at vdd,
  so off.

None of these devices carries its current at full field, so hot-carrier stress is not the concern. What
remains is the field across the gate oxide and at the drain edge, 9 % above the 3.3 V
maximum, for the whole time the rail is at 3.6 V. The block is safe at 3.6 V only if the
foundry rates the sg13_hv devices for 3.6 V (3.3 V plus 10 %) over the product's life.
If it does not, the logic on the vdd rail must run from a clamped internal rail of 3.3 V
or less, and the disabled pass device needs a second hv PMOS in series (a cascode
biased from the rail), which takes part of the dropout headroom at 50 mA.

A transient excess is not in this list. With the first detector, for a few hundred
microseconds after en falls, the detector's input was pulled to about -0.46 V through Cf
as vout fell, which put 3.76 V on two core devices and 3.36 V on the pass device's sense
finger at tt (design notes, Devices beyond the voltage ratings). The present detector has
the same Cf on the same kind of input and was not rerun for it, and no row judges it yet.

.. include:: soa_table.rst
