# Caspike

Caspike is a 1.2 V, 50 mA low-dropout regulator IP for IHP SG13G2. It runs from a 3.0 to
3.6 V rail over -40 to 125 C with a 1 uF ceramic output capacitor (5 to 50 mOhm ESR), and
feeds a sigma-delta ADC and sensor bias beside switching gate-drive logic. A slow voltage
loop (folded-cascode error amplifier, PMOS super source follower, sg13_hv pass device and
rppd divider) holds the DC accuracy. Inside it a capacitive spike detector on the output
drives a current into the amplifier's folding node only while the output moves, so the
amplifier and buffer slew hard through a load step and idle at low quiescent current.
Two pins select the range: the low range covers 50 uA to 5 mA, the high range 50 uA to
50 mA.

This is the third transistor cut. Every analog block is a hand-written SPICE subcircuit,
and the core (error amplifier, spike detector, buffer and their capacitors) is drawn by a
short script, so the sign-off runs on its extracted netlist with the schematics of the
other blocks. Beyond the first cut it has an output sink, a clamp on x, a current limit,
a soft-start, blanking of the detector at enable, a bypassed bias node and a split load
tracking. A synthesised range controller (ldo_ctrl) sequences enable and the range pins,
and a timed real-number SystemVerilog model, fitted at each corner from block runs,
stands in for the regulator in chip-level simulation. The datasheet is
doc/datasheet.rst.

## Block diagram

```
 vref ──────────────► ┌──────────┐ x  ┌──────────┐ gate ┌──────────┐ vout
                 fb ─►│  ldo_ea  │───►│ ldo_buf  │─────►│ ldo_pass │──┬──► 1 uF + ESR
                      │ folded   │    │ PMOS SSF │      │ hv PMOS  │  │ 1 kOhm rppd link
   itrack (filtered)  │ cascode  │◄───┤ tracked  │      │ 1/1000   │  │
   sense current ────►│ + boost  │    └──────────┘      │ sense    │  ▼
                      └──▲───▲───┘                      └────┬─────┘  vsense (Kelvin)
                   casc │   │ fold                isense    │        │
                ┌───────┴───┴──┐◄──────────────────────────┘        │
                │  ldo_spike   │ Cf ◄───────────────────────────────┤
                │ transimped.  │                                    │
                └──────────────┘ Cc (8 pF) vsense ─► casc ◄─────────┤
                        fb ◄──── ldo_fb (rppd, gain 2) ◄────────────┘
   ibias 1 uA ─► bias    en, hi1, hi0 (vcore) ─► ldo_ls ─► en_h, hi_h1, hi_h0 (vdd)
```

ldo_core (ldo_ea, ldo_spike, ldo_buf, Cc and the x-to-vdd cmim) is drawn by
layout/core.py. ldo_top adds ldo_pass with its wiring estimate, ldo_fb, ldo_sink, ldo_ls
and the sense link.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | input rail and ground |
| vcore | supply | 1.08 to 1.32 V | logic supply of the level shifters |
| vout | output | 1.2 V | pass device drain, to the capacitor |
| vsense | input | 1.2 V | Kelvin sense at the capacitor |
| vref | input | 0.6 V | reference, driven through 10 kOhm |
| ibias | input | 1 uA | bias current, sunk into an NMOS diode |
| en | input | vcore | enable |
| hi1, hi0 | input | vcore | 00 selects the low range, 11 the high range |

## How it works

The error amplifier's PMOS pair steers a small tail (140 nA, 280 nA in the high range,
plus a share of the load) between two NMOS folding nodes. A rise of vsense raises x in
three ways, all with the same sign: through the input pair and the PMOS mirror (the slow
integrator), through Cc into the x-side cascode source (Ahuja), and through the spike
detector. The detector is a capacitive-feedback amplifier: Cf (4.4 pF) from vsense into
the gate of an NMOS stage, 0.15 pF of feedback from its output, so a gain of about 25 in
band, and a pseudo-resistor of two back-to-back PMOS across the feedback capacitor, which
sets the DC with a corner of a few hertz. Its output drives 0.86 pF into the diode-side
folding node, which acts like 25 times that capacitance from vsense through the mirror,
and 0.5 pF into the gate of the x-side cascode, which pulls x down on a falling edge.
Neither path carries DC current into a folding node, so the stage's mismatch is no
offset.

The sense device (1/1000 of the pass device) feeds a diode, clamped near 93 uA, whose
current is divided by 100 into two filtered replica diodes. The tail and the folding
sinks take shares of one (4 pF), which follows the load both ways, so gm1 and the
cascode pole follow the pass device's gm. The buffer takes its share of the other (8 pF),
which a comparator and a follower charge quickly on a rising load and which falls
through its diode alone, so the pass gate pole keeps up with a step up. A slew boost
steps in beyond about 15 mV at fb, so start-up is not paced by the small tail. With en
low the pass gate and x are pulled to vdd, the tracking filters are emptied and an NMOS
pulls vout down. The level shifters force every output low while vcore is absent.

Four paths act only outside the settled window. ldo_sink compares fb with vref through
a PMOS pair with 40 kOhm of rppd in the source of its vref side, so it trips 20 mV above
the settled point at fb (0.5 uA times 40 kOhm) and then sinks milliamps from vout. A
pass finger of its own in the buffer works against 20 nA, and once the pass device
carries less than about 20 uA it lets a PMOS clamp pull x down, so x does not wind up
while the output is above its level. In regulation the clamp's gate sits above x. A
second 1/1000 sense finger of the pass device is divided by 11 and compared
with 10 uA from the bias, and past about 94 mA at tt it pulls x up, so the follower lifts
the pass gate. At enable a 3.3 pF cmim in ldo_sink charges from 63 nA (the ramp), a
sixteenth of the sink's bias taken by four of its diode's fingers in series, and a device
beside the vref side of the input pair, and one beside the boost pair, lets the lower of
ramp and vref set the loop, so the output follows the ramp to 1.2 V in about 40 us
instead of overshooting. The detector's feedback capacitor is shorted until the ramp
passes an inverter's threshold near 1 V, because the ramp's rise through Cf would
otherwise drive the stage to its rail and leave the capacitor charged. That happens 52
to 64 us after enable (func at the five corners on the cells of commit b0809e6,
extracted core), well before ldo_ctrl asserts ready at 100 us. ibias is bypassed
by a 2.4 pF cmim behind 10 kOhm so that a range change does not kick the detector.

## Results

Every transistor figure below is from the extracted core: Magic's netlist of the drawn
ldo_core (layout/core.py) with the schematics of ldo_pass (with its wiring estimate),
ldo_fb, ldo_sink and ldo_ls, over the five corners of the specification (tt; ss at -40
and 125 C and 3.0 V; ff at -40 and 125 C and 3.6 V). They come from `bash .ci/run` on a
clean clone of commit 428310c with an empty HOME. signoff's own table calls these rows
"on the schematic", because the four blocks around the core have no layout. The
datasheet (doc/datasheet.rst) gives min, typ and max of every row from the same run.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| High range undershoot, 0.5 to 50 mA | 40 mV | 22.8 to 24.1 mV | 31.1 mV | ff_hot, 5 mOhm | met |
| High range overshoot | 40 mV | 11.9 to 12.4 mV | 15.7 mV | ff_hot, 5 mOhm | met |
| Low range undershoot, 50 uA to 5 mA | 30 mV | 9.6 mV | 12.2 mV | ff_hot, 5 mOhm | met |
| Low range overshoot | 30 mV | 5.3 mV | 7.1 mV | ss_hot, 5 mOhm | met |
| High range phase margin | 45 deg | 54.3 deg | 48.8 deg | ff_hot, 50 uA, 5 mOhm | met |
| Low range phase margin | 45 deg | 59.7 deg | 53.2 deg | ff_hot, 50 uA, 5 mOhm | met |
| Buffer local loop phase margin | 45 deg | 71.1 deg | 69.5 deg | ff_cold, 50 mA | met |
| Supply rejection, 100 kHz, 50 mA | 26 dB | 42.9 dB | 41.0 dB | ff_hot | met |
| High range quiescent current | 200 uA | 46.8 uA | | tt | met |
| Low range quiescent current | 40 uA | 34.6 uA | | tt | met |
| Static output, line, load, corners | 1.2 V, 2 % | 1.1992 to 1.2001 V | 1.1991 V | ss_hot, 3.6 V | met |
| Static output, 30 mismatch samples | 1.2 V, 2 % | 1.1911 to 1.2075 V | none outside | tt | met |
| Regulates at 5 mA after power-up and a 50 mA step, with ldo_ctrl | 1.2 V, 2 % | 1.2000 V | 1.1999 V | ff_hot | met |
| Model undershoot against the transistors | 20 % | 7.8 % | 7.8 % | tt | met (model) |
| Logic testbench, failed checks | 0 | 0 | | Icarus | met |
| Outputs unknown after reset | 0 | 0 | | Icarus | met |
| Setup slack, slow and fast, 5 % derate | 0 ns | | 79.1 ns | slow | met (flow) |
| Hold slack, slow and fast, 5 % derate | 0 ns | | 0.12 ns | fast | met (flow) |
| Violations after detailed routing | 0 | 0 | | | met (flow) |
| Range change under 5 mA, with ldo_ctrl (stretch) | 30 mV | 2.6 mV | 3.36 mV | ff_hot | met |

The step figures are the worst deviation either way after each edge, from the level
settled before it, and every static, step and quiescent window prints the slope of vout.
The project's own rows beside them: the loop gain at 50 uA is 98.1 dB at worst in the
high range and 95.6 dB in the low range (60 dB), and the swing after the first peak of a
low range edge is at most 0.06 of it. With ldo_ctrl in the loop (func), ready comes 36.0
to 48.2 us after the detector's release, the output is at 1.1992 to 1.2004 V as it rises
with the soft-start ramp at 1.58 V or more, and a 0.5 to 50 mA step at the first clock
edge with range_done high dips 19.9 to 29.9 mV (ff_hot). Three rows are missed and
listed. After the 50 to 0.5 mA release the output sags below its level by up to 1.05
times its overshoot (ff_cold), which is the integrator's windup while 0.5 mA discharges
the overshoot (ring_hi). The slopes stay under 0.1 mV per 100 us except where the output
is still returning from a light-load edge: up to 2.21 on the low range 50 uA point 250 us
after the 5 mA release (ff_hot, 3.0 V), 1.19 on the first 50 uA point after start-up
(ss_hot, 3.0 V) and 0.26 before the high range step at ss_hot. 2 ms after the release
the output holds 1.1997 to 1.2000 V at every corner (hold_lo, below). Outside CI, `make
mc200` ran dc at tt over 200 mismatch samples on the extracted core (commit 1804cea,
whose cells differ from those of this run by 2 pF on the current limit's node, and in
ldo_sink by the soft-start ramp's source and the bias diode beside it): none of the 1000 static values falls outside,
1.1882 to 1.2099 V, with 2.2 to 3.9 mV of output sigma at the five points against the
4.5 mV target. `make crossings` on the cells of 1804cea met every row at all ten
crossings, and func, detector and short, rerun there on the cells of this run, meet
every row too (design notes, Crossings and Start-up against the controller).

The design review's cases in signoff/review.toml, from the same run: the detector's x
rises at least 916 mV (ss_hot), the restart peak stays at 1.2113 V and the vcore-return
peak at 1.2045 V, the output is within 1.48 mV of its level 200 us after start-up,
0.031 mV after the high range release and 2.14 mV after the low range release, it holds
1.1997 V at worst 2 ms after the low range release at 50 uA (hold_lo), the inrush is at
most 140.9 mA and a short draws 85.0 to 102.5 mA. The output sink's current at the
settled 50 uA point, read from the regulator's own sink over 30 samples at ss_cold and
ff_cold, is at most 0.094 pA. Two rows are missed and listed: the phase margin with the
tail's tracking held at its 0.5 mA value under 50 mA (18.8 degrees at ss_hot) and with
every tracking node held at its 50 mA value under 0.5 mA (40.0 degrees at ff_cold). The
SOA count (stretch) reads converged states at every corner: no device is above 3.3 V at
tt or the ss corners, and 116 and 141 devices see up to the 3.6 V rail at ff_cold and
ff_hot. The datasheet lists each with its voltage.

The drawn core alone (signoff/core.toml, same run) is clean in DRC and LVS, and its gain
from fb to the pass gate is 85.8 dB at worst (tt), up to 95.8 dB, against 60 dB.
It measures 830.76 by 217.2 um, 180,441 um2, with 107 NMOS and 99 PMOS fingers:

![The drawn core](doc/plots/core_layout.png)

The high range load step at tt and ff_hot, from `make datasheet` on the sources of
commit d6de0da (extracted core):

![High range load step](doc/plots/load_step_high.png)

ldo_ctrl (rtl/ldo_ctrl.sv) runs in the function benches (func, range) through ngspice's
d_cosim, in Icarus, with its clock and requests driven through 1 kOhm with 2 ns edges.
Its own testbench (benches/logic_tb.sv) runs it around the real-number model
(models/ldo_model.sv), and the kit's stock OpenROAD flow places and routes it
(scripts/flow.tcl). The model bench (benches/model.tcl) fits the model at each corner
from Tian runs of the loop, settled runs and a ramp on the detector, and compares it with
the transistors on the high range step.

The design review's cases have rows in signoff/review.toml and the shifters' worst corner
in signoff/ls_cross.toml. doc/design_review.rst lists each finding with its fix and run,
and doc/design_notes.rst each failure met on the way.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the project's machines. It
runs the benches at every corner and holds each figure to the specification. The last
line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. While rows are
open the verdict is SIGNOFF OPEN, and signoff/pending lists what is open.

## Running

On a fresh machine with the kit under $PDK_ROOT, the OpenROAD flow under $FLOW_HOME,
ngspice, Icarus Verilog, signoff and a Python with the klayout module named by
PYTHON_EXE:

```
apt-get install -y tcl tcllib gnuplot-nox make patch
export PYTHON_EXE=/opt/eda/bin/python3
make func        # power-up with ldo_ctrl and the high range load step at tt
make test        # the measurement tests, as CI runs them
```

`bash .ci/run` installs the packages, runs `make test`, draws the core (`make core`),
compiles ldo_ctrl for d_cosim (`make ctrl`), runs `signoff run` on every configuration in
signoff/ (ldo and review side by side, the short ones beside them) and prints
signoff/pending. On a fresh clone of commit 428310c with HOME=$(mktemp -d), on 8 cores,
it took 1309 s after the package install: ldo took 1301 s with six runs at a time and
review 1253 s with three. A run of commit 63b56c8, which changes only comments, took
1350 s with the same values.csv files. The run of commit 0f40462 took 1389 s, and earlier
landings recorded 1676 to 1965 s, so run-to-run variation is large. The controller's
clock is the largest single cost. Every 10 MHz period costs ngspice about 25 time points
of the whole circuit, so func and range take about 220 and 200 s a corner, although the
clock runs only in bursts around the controller's changes (design notes, Range
controller). The model bench takes about 120 to 160 s a corner and the flow about 100 s. Every run ended with SIGNOFF PASS for core, core_rules (our own LU.b and
wide-metal spacing count on the drawn core, 0) and ls_cross, and SIGNOFF OPEN for ldo and review, with every failed row on the pending list.

The other targets run outside CI:

```
make core             # draw ldo_core into build/core/ldo_core.gds (layout/core.py)
make rules            # LU.b and wide-metal spacing count on the drawn core (the row of core_rules)
make datasheet        # the datasheet's curves into doc/plots, drawn by gnuplot (gnuplot-nox)
make logic            # the controller's testbench in Icarus
make flow             # the controller through the OpenROAD flow, with doc/plots/ctrl_layout.png
make model-train      # 200 random load steps in each range on the model, tt fit
make model-range      # 20 range changes under load on the model, tt fit
make mc200 JOBS=7     # dc at tt over 200 mismatch samples, on the extracted core
make crossings JOBS=2 # each block's shortest bench at the crossings, extracted core
make op               # operating point of every core device, into doc/op_table.rst
make budget           # output sigma of each device group, into doc/mismatch_budget.rst
```

JOBS sets how many ngspice runs go in parallel, one thread each.

## Files

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block; ldo_ls.spice is typed out by scripts/ldo_ls.tcl |
| benches | ngspice decks, the step pacing through the supply ramp (ramp.inc), the controller in d_cosim (ctrl.inc, ctrl_cosim.sv), the Tian probe (tian.tcl), the model bench (model.tcl), the logic testbench (logic_tb.sv, logic.tcl), the SOA list (soa_count.tcl) and the core operating points (op.tcl) |
| signoff | the locked limits, the configurations and the open items |
| rtl | the range controller, ldo_ctrl.sv |
| models | the real-number model (ldo_model.sv) and its long-run testbenches |
| flow | the controller's flow configuration and constraints for the kit's OpenROAD flow |
| tests | tests of the measurements, their cases, and the planted faults |
| scripts | the shifter netlist writer, the flow script, the datasheet's curves and tables (datasheet.tcl, datasheet_table.tcl, soa_table.tcl), the mismatch budget, the operating-point table and the comparison of two runs' figures (compare_values.tcl) |
| layout | the script that draws ldo_core (core.py), its picture (png.py) and our own count of LU.b and the wide-metal spacing rules (rules.py) |
| doc | datasheet, design review, design notes, plots |

## Open items

Everything in signoff/pending: the settled slopes of dc at its 50 uA points and of the
window before the high range step at ss_hot, the swing after the high range release
(ring_hi), and the held-tracking rows (the step up with the tail and sinks lagging, and
the first microseconds after a release). Outside the pending list, and judged by no row
yet: a step to 50 mA from a settled 50 uA undershoots more than 40 mV at the hot corners
(datasheet, Operating conditions), the current limit rings at about 500 kHz into a short
at ff_hot (design notes, CI time), for a few hundred microseconds after en falls the
detector's input node pulls two core devices to 3.76 V (design notes, Devices beyond the
voltage ratings), and 141 devices see the 3.6 V rail beyond the kit's 3.3 V maximum at
the ff corners, which needs the foundry's rating or a change of design (datasheet).
