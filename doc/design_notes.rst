Design notes
============

lulvga has every block of the channel on sg13_lv transistors with kit resistors and cmim
capacitors. The fine stage's offset loop with its two Miller amplifiers is drawn (see the layout
notes), and both stages use that cell, so every channel bench simulates its extracted layout
(capacitance only). The other blocks are schematics with estimated wire loads. These notes keep
the values that moved from the plan, the design failures met on the way with their causes and
fixes, the sequencer's testbenches, the measured levels and noise, and HD3 at slow_cold. Each figure names its run and says whether the offset
loop was the schematic or the extracted layout.

Values moved from the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Item
     - Plan
     - First cut
     - Reason
   * - Miller amplifiers, second stage
     - 40 uA tails
     - 80 uA tails, 100 uA output stage
     - Both stages use the same offset_loop cell, which is the drawn core, so the fine stage
       gets the coarse stage's amplifier.
   * - Gm tail, return sinks
     - 200 uA, about 200 uA
     - 225 uA, 215 uA each
     - Each return sink carries half the tail and the 100 uA common-gate current.
   * - Fold node
     - about 0.25 V
     - 0.20 V at typical, 0.16 V at slow_cold, 0.24 V at fast_hot
     - Set by the common-gate bias (10 uA through 15.6 kohm of rppd). It keeps about 60 mV
       above the return sinks' Vdsat at every corner, because both scale as
       1/(mobility·R), and stays below the Gm pair's 0.45 V Vsd bound.
   * - Return sinks
     - not sized
     - l=2u
     - A Vdsat of 0.14 V at typical (0.18 V at fast_hot) leaves the fold node room at fast_hot.
   * - Miller output level
     - near mid-supply
     - 0.60 V at typical, 0.55 V at slow_cold, 0.67 V at fast_hot (extracted core)
     - A matched sink on each inverting input lifts Y above X by I·Rf. The sink current is
       (vdd - Vlift)/(2 Rrep), so Y follows vdd/2. An earlier common-mode loop latched (see
       below).
   * - Rf bypass capacitor Cf
     - not planned
     - 3 pF
     - Keeps the common mode at X stable (see below).
   * - X load capacitor
     - not planned
     - 1 pF per side
     - As above.
   * - Miller compensation
     - not planned
     - 5.4 pF with a 2.9 kohm zero resistor
     - Margin at low gain with C1 in the loop.
   * - Output buffers
     - 60 and 150 uA per side
     - 2 and 5 units of 30 uA per side
     - Whole instances, because no m= is used on our own subcircuits.
   * - V-I op-amps
     - 150 uA each, about 5 nV/rtHz
     - 190 uA each (80 uA tail, 80u/0.5u pair, 16u/1u mirror loads), 0.57 pF with 2.4 kohm
     - Input noise at code 42 (see Noise). The loads keep W/L 8 for the pair's headroom at
       fast_hot.
   * - Sense switches
     - not sized
     - 4 um in the coarse core, 3 um in the fine core
     - Their on-resistance and the op-amp's input capacitance set a pole in the V-I loop, and
       the coarse ones added noise at code 42.

Settling
--------

The settling bench steps the code from 5 to 35 and back with 20 mV of input offset through
1 kohm per side, with the sequencer in d_cosim driving the switches through kit buffers. It
is a command bench (lulvga/settling_bench.py) that runs ngspice four times on one netlist
for each corner or mismatch sample: an operating point at each code, then one transient per
step. Each transient starts from the operating point of its first code, holds the switches
there from static levels until the sequencer has finished its reset sequence, steps the code
at 12.025 us and runs 22 us past the step. Each step is judged against the operating point
of the same netlist at its new code, and the bench prints beside settle_us the end error,
the drift over the last 5 us of each judged window (drift_up_mv, drift_down_mv) and the
start error, the distance from the first code's operating point just before the step. The
channel is the netlist's first instance and every run uses the same netlist, so a mismatch
sample draws the same devices in each run: in sample 1 the step back starts at the
operating-point run's X and Y of both loops to all eight digits that the transient writes,
and no start error exceeds 0.1 uV. Where ngspice's operating point falls back to its transient op ('Transient
op started' in the run's log), each step run first settles the loops at its first code, 10 us
with the sense resistors bypassed and then 100 us of tracking, four of its 25 us time
constants. Its output just before the step then stands for that code's operating point and
the other step's target, and the bench prints its drift over the 5 us before the step
(hold_drift_code5_mv, hold_drift_code35_mv).

From ``signoff sim signoff/lulvga.toml settling --corner typical`` of 2026-12-23, with the
offset loop extracted from its layout and the quieter V-I op-amp, at typical and its five
mismatch samples, with the first restore window of 6 us (figures in us and mV):

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Run
     - settle up
     - settle down
     - drift up
     - drift down
     - end error up
     - end error down
   * - typical
     - 3.79
     - 1.48
     - 0.10
     - 0.04
     - -2.36
     - 1.04
   * - sample 1
     - 4.00
     - 1.39
     - 0.39
     - 0.02
     - -3.10
     - 1.08
   * - sample 2
     - 3.66
     - 1.53
     - 0.14
     - 0.03
     - -1.94
     - 1.03
   * - sample 3
     - 3.87
     - 1.48
     - 0.24
     - 0.06
     - -2.78
     - 0.99
   * - sample 4
     - 3.44
     - 1.54
     - -0.25
     - 0.05
     - -1.79
     - 1.08
   * - sample 5
     - 3.82
     - 1.57
     - 0.15
     - 0.07
     - -2.64
     - 1.02

settling_typical and settling_mismatch are met with at least 6 us to spare. After the up step
the output peaks at 516 to 539 mV within the first microsecond in every run, is back within the
10 mV band after 3.4 to 4.0 us, and after the restore window stays between -3.3 and +6.3 mV. No
log shows the transient fallback. On the schematic (before the layout) the same runs gave 1.34
to 3.97 us.

**Settling at slow_cold missed, and the restore window went to 8 us.** In the whole run of
2026-12-23 (CI, extracted core) the up step at slow_cold read 19.9 us, against 3.79 us at
typical and 2.16 us at fast_hot. The output was within 10 mV of its operating point by the end
of the 6 us restore window, but the fine stage's Y was still moving there (0.86 V 4 us after the
step, 0.67 V at 6 us). When the bypass opened, the output moved from +0.8 to -5.5 mV, about
12 mV below its operating point, and returned only with the tracking time constant, which is
about 60 us at slow_cold, so it entered the band for good 19.9 us after the step. The window is
now 160 clock cycles (8 us), which still ends inside the 10 us that the specification allows,
and the settling bench steps at 12.025 us so that the longer reset sequence has finished. With
8 us, ``signoff sim`` of the bench (2026-12-23, extracted core, one run each) gives 5.08 us at
slow_cold with an end error of -4.0 mV, and 3.79 us at typical with -0.33 mV, against -2.36 mV
with the 6 us window. The whole run's figures are in the README.

**Why the end points differ from the operating point.** With the first 6 us window the
restore ended before the fine stage's restore had finished. After the up step the fine stage's X enters the restore at
about 17 mV, beyond its Miller amplifier's range, so the Miller outputs run to the rails for
the first 2 us. In both steps the restore then decays with a time constant of 1.1 to 1.7 us
at code 35 and 1.8 to 2.4 us at code 5 (fitted to the fine stage's Y from 13.5 to 16.2 us,
typical and the five samples), against the 0.6 us of the plan. At the end of the 6 us window
the fine stage's Y is still 8 to 52 mV from its operating point, and the output 0.6 to 2.5 mV
below it after the up step and 0.7 to 0.9 mV above it after the step back. When the bypass
opens, the current that C1 still draws has to pass the 1 Mohm sense resistors, so X steps
with the residue (64 to 283 uV in the fine stage, with the residue's sign). The coarse
stage's X, which carries little residue, steps by -29 to +80 uV, the bypass switches'
charge. From there the fine stage
tracks with its time constant of about 25 us, so 16 us later, at the end of the judged
window, its X is still 69 to 414 uV from its operating point and the output 0.7 to 3.7 mV
from it. The coarse stage at code 35 has its Miller outputs at the rails (X of 10.6 to 18.9
mV over the samples), so it is a plain RC loop with a corner near 570 kHz: it recovers from
its kick within about 2 us, overshoots, and then creeps back as its clipped Miller output
stage recovers. That creep is the drift of -0.18 mV at fast_hot, where the fine stage had
finished its restore. The gain switches act before the restore begins, so their charge is
restored with the rest.

The same clipping means that the up step with 20 mV of input offset never exercises the
coarse stage's tracking mode; only the step back to code 5, where the coarse stage's X is
0.8 to 1.4 mV and its Y 29 to 125 mV, does.

**Recorded runs** (typical, not in CI). ``make settling-offsets`` runs the bench with 0 and
5 mV of input offset, and ``make settling-long-window`` builds the sequencer with a low-gain
window of 40 cycles (2 us) in place of 4 into its own build folder and steps 2 us later than
the bench. Runs of 2026-12-23 with the first 6 us restore window, the extracted-core rows with
the quieter V-I op-amp, figures in us and mV:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Run
     - settle up
     - settle down
     - end error up
     - end error down
     - drift up
   * - 0 mV, schematic
     - 0
     - 0
     - 0
     - 0
     - 0
   * - 0 mV, extracted core
     - 0.31
     - 0.31
     - -0.00
     - 0.00
     - -0.00
   * - 5 mV, schematic
     - 1.29
     - 0.31
     - -1.44
     - 0.34
     - -0.01
   * - 5 mV, extracted core
     - 1.31
     - 0.33
     - -1.47
     - 0.35
     - -0.01
   * - long window, schematic
     - 5.64
     - 2.60
     - -2.42
     - 0.70
     - not printed
   * - long window, extracted core
     - 5.67
     - 2.58
     - -2.58
     - 0.71
     - 0.03

With 0 mV on the schematic the two halves of the channel are equal, so every figure is exactly
zero. The drawn core is not quite symmetric (its p side carries up to 60 fF more, see the
layout notes), so the step itself now moves the output for 0.3 us.

In the longer window the output stays near -0.66 V for the whole 2 us after the step back and
takes 2 us to cross zero after the up step: after a 30 dB step with 20 mV of offset the output
and the Gm pair are saturated and the loop only slews (the coarse stage's X falls by 40 to
80 mV/us in the step back), and whatever the loop gains at low Miller gain is lost at the
restore. The window only delays the restore, which is why it stays at 200 ns. A first run of
the long window with the extracted core read 16.6 us, with a step to -48 mV when the restore
ended. It carried the 1 Gohm node shunt (see Design failures), and without it the step is gone.

Sequencer
---------

The sequencer registers the code on the bench clock, clamps it at 42 and decodes it into
coarse_hi and the one-hot fine_sel[21:0]. A new code reaches the switches two clocks after it
is applied, because it passes the code register and then the output flip-flops. When the
decoded setting changes, miller_low is asserted for FAST_CYCLES clocks (4, or 200 ns at
20 MHz) and then loop_bypass for RESTORE_CYCLES clocks (160, or 8 us). A change inside either
window starts the sequence over. Reset enters the low-gain window, so the sequence also runs
once after power-up. Codes 43 to 63 decode as 42, so a step from 50 to 63 starts nothing.

The self-checking testbench (bench sequencer_tb, tests/sequencer_check_tb.sv) compares all 25
output bits at every clock with a cycle model written in the testbench. The model keeps the
code taken at the last clock and the number of clocks since the switches last changed, and
gives the switch word of the setting and both window flags from these two. It takes FAST_CYCLES
and RESTORE_CYCLES from the design. The testbench first steps through all 4096 ordered code
pairs, each from a settled state at its first code, holding the second code for the whole
sequence and three idle clocks. The codes follow a de Bruijn sequence, so every pair ends where
the next one starts. It then brings in a third code at every clock of both windows and at the
first idle clock, in six runs that cover a new setting (0, then 42), the coarse boundary (20,
then 21), a return to the first code (21, 30, 21), a second code that decodes as the first (50,
then 63), and a reset asserted at that clock and released at code 37. A check is one ordered
code pair run through in this way, and a failure is one clock compare that differs in any bit.

The reset test (bench reset_test, tests/sequencer_reset_tb.sv) starts with every input
unknown and the clock stopped. Reset is asserted at 10 ns and held for three clocks with the
code still unknown, then released at code 0, and the code then steps to 37. Every output bit
is sampled just after reset is asserted and at every falling edge until both windows have
been closed for four clocks, once for the reset sequence and once for the step. The test
prints the number of unknown bits and exits non-zero on any of them, or when a sequence does
not end within its length and eight clocks.

Both benches compile the RTL from source with Icarus into their run folder
(scripts/icarus_bench.sh), and a failed compile or run gives a non-zero exit. From ``signoff
sim signoff/lulvga.toml sequencer_tb reset_test --corner typical`` of 2026-12-23 (about 7 s
in all):

.. list-table::
   :header-rows: 1
   :widths: 20 24 16 40

   * - Bench
     - Figure
     - Value
     - Row
   * - sequencer_tb
     - failures
     - 0
     - sequencer_failures, at most 0
   * - sequencer_tb
     - checks
     - 4096
     - sequencer_checks, at least 4096
   * - sequencer_tb
     - compares
     - 932,364
     - none
   * - reset_test
     - unknown_outputs
     - 0
     - reset_unknowns, at most 0
   * - reset_test
     - samples
     - 340
     - none

The planted logic fault (tests/faults/restore_count.patch) loads the restore count with
RESTORE_CYCLES in place of RESTORE_CYCLES - 1, so loop_bypass stays asserted for 161 clocks.
signoff's faults check plants it in a copy and runs the sequencer_failures row there. We ran
that check (``signoff run --only spec,faults``) on a scratch configuration that held only the
two logic benches and this fault, and sequencer_tb printed failures = 4566, so the fault was
caught. In the whole run of 2026-12-23 (.ci/run on a clean clone of commit 053642c) signoff's
faults check caught it with the same 4566 failures, and caught coarse_centre_width by
gain_step_max (6.56 to 6.57 dB at the three corners) and miller_compensation by
miller_stability (1.1 to 4.1 degrees).

Other slips were tried by hand on copies of the RTL outside the project, and were all caught. A
fine-tap compare off by one (code 21 selecting tap 21 with the coarse stage on) gave 65,798
failures, a clamp at 43 gave 14,132, and a change in the restore window that did not restart
the sequence gave 56,600. The last one was first seen in the runs with a third code, since a
step from a settled state never meets a window. Without the reset of fine_sel the reset test
counted 88 unknown bits, and without the reset of the code register it counted 23.

The older pytest bench (tests/sequencer_tb.sv with tests/test_sequencer.py, in ``make test``)
still checks the sequencer against the decode table of the Python package.

Crossings
---------

``make crossings`` runs each block's shortest bench at three crossings outside the
specification's corners (records/crossings.toml, held to the same bars as the rows): ff
transistors at 1.08 V and 85 C (fast_low_hot), ss transistors with fast passives (res and cap
bcs, 1.2 V, 27 C, slow_fast_passives), and ff transistors with slow passives (res and cap wcs,
fast_slow_passives). Run of 2026-12-23 with the extracted offset loop and the quieter V-I
op-amp; every row is met and no log shows the transient fallback.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - fast_low_hot
     - slow_fast_passives
     - fast_slow_passives
   * - V-I loop margin (deg)
     - 54.2
     - 47.9
     - 61.2
   * - CMFB loop margin (deg)
     - 57.6
     - 57.1
     - 55.0
   * - Miller amplifier margin (deg)
     - 83.7
     - 80.4
     - 80.7
   * - Offset loop margin (deg)
     - 90.1
     - 79.9
     - 91.0
   * - Bias start-up (us)
     - 0.98
     - 0.98
     - 0.96
   * - Bandwidth, code 0 / 42 (MHz)
     - 248 / 29.0
     - 303 / 37.8
     - 224 / 25.7
   * - High-pass corner, code 0 / 42 (kHz)
     - 8.33 / 8.31
     - 10.58 / 10.57
     - 5.72 / 5.70

The V-I loop is the tightest block: with slow transistors and fast passives it keeps 2.9
degrees above the 45 degree bar, against 51.4 degrees at the worst of the specification's
corners. The run does not separate the passives' share from the transistors'. No block needed
mending.

Tracking range
--------------

``make tracking-range`` takes the channel's operating point and its response with a
differential offset of 0 to 20 mV at the input, at codes 0 and 42 and at each corner, and prints
each stage's X and Miller outputs. Run of 2026-12-23, extracted offset loop and 10 Gohm node
shunt (records/records.toml, bench tracking_range); every operating point converged without the
transient fallback. At code 0 the coarse stage's X stays below 1.6 mV at every offset, and the
corner does not move (7.51, 4.47 and 13.69 kHz). At code 42:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Input offset
     - typical corner (kHz)
     - coarse X (mV)
     - slow_cold corner
     - coarse X
     - fast_hot corner
     - coarse X
   * - 0 mV
     - 7.49
     - 0.0
     - 4.46
     - 0.0
     - 13.66
     - 0.0
   * - 5 mV
     - 7.51
     - 4.0
     - 4.46
     - 4.2
     - 13.71
     - 3.7
   * - 10 mV
     - 7.62
     - 8.0
     - 4.53
     - 8.5
     - 13.97
     - 7.4
   * - 13 mV
     - 8.60
     - 10.4
     - 6.18
     - 11.1
     - 14.83
     - 9.7
   * - 20 mV
     - 32.5
     - 16.0
     - 50.4
     - 17.1
     - 37.2
     - 14.9

Up to 10 mV of input offset both Miller amplifiers stay linear at every corner and the corner
moves by at most 2.3 %. At 13 mV the low Miller output of each stage comes within 0.08 to
0.36 V of ground and the corner starts to rise. At 20 mV the low outputs sit 0.03 to 0.09 V
above ground at typical and slow_cold, and the corner of 32 to 50 kHz is outside the 4 to
20 kHz of the specification. The datasheet can therefore state a tracking range of ±10 mV of
input offset at code 42, the ±8 mV at X of the plan with margin.

Design failures
---------------

**The offset loop latched with both Miller outputs at the low rail.** The first cut held the
Miller outputs near mid-supply with a slow common-mode loop that set the sink currents on the
inverting inputs. With the amplifier in control, more sink current raises Y, but the same
current also pulls Y down directly through Rf against the amplifier's open-loop output
resistance, which is of the same order as Rf. The common-mode loop therefore fought the
amplifiers' own feedback, the channel at code 35 with 20 mV of input offset left its operating
point after 0.6 us and swung rail to rail at about 1 MHz, and a loop-gain probe at the drive
gates read 180 degrees at DC. The loop was removed. A fixed sink mirrored from the loop's own
NMOS bias now draws 6.2 uA through each Rf, which lifts Y by 0.31 V in both gain modes.

**The common mode at X rang after a disturbance.** For the common mode, each Miller amplifier
is a follower (Rg carries no common-mode current), and C1 joins Y back to X. Above the Rf·Cinv
corner the follower's gain is 1 + Cinv/Cf, so C1 fed more charge back to X than X's own
capacitance held, and X's common mode had net negative capacitance against its 1 Mohm sense
resistors. A 40 fC kick into X rang at 0.6 MHz without decay. Cf was raised from 0.5 to 3 pF
and 1 pF was added from each X to ground. The same kick now decays below 0.2 mV within 5 us
in tracking, low-gain and restore modes.

**The Miller amplifier's margin was measured without C1.** The first miller_amp bench held the
amplifier in its Rf/Rg network alone, where C1's feedback to X is missing. The bench now cuts
both Miller outputs inside a generated copy of offset_loop (scripts/probe_cells.py), with
Tian's double injection, in high-gain, low-gain and restore modes and for the common mode. A
first probe at the drive gate, which also opens the amplifier's local compensation loop, read
44 degrees at low gain, so Cc went from 2.5 to 5.4 pF. The output cut reads 80.5 degrees at
low gain at typical.

**The offset loop's restore margin read -257 degrees with Y clipped.** The bench took the
margin from the continuous phase, which had wound past -360 degrees at a 17 MHz crossing. The
phase is now wrapped to ±180 degrees before the margin is taken, and the mode reads 108.7
degrees.

**d_cosim allows one analysis per ngspice process.** An operating point or a reset before the
transient left the co-simulator with mismatched input counts, and at an operating point its
outputs are zero. The settling bench was therefore first one transient that held the
switches at the first code from static levels until 8 us, handed them to the sequencer, held
them at the second code with the sense resistors bypassed before the step back, and handed
them back. It now runs ngspice once for each analysis on the same netlist (see Settling).

**The settling reference wandered.** The second code's operating point was first read from the
channel itself after the restore hold, and it still moved 3 to 5 mV in 2 us. A second channel
held at the second code then gave that point, but it was no operating point either: it had
settled only through a restore hold and a few microseconds of tracking, and under mismatch it
drew its own devices, so it was another die (in the whole run of 2026-12-22 the step back
started 0.4 to 9.5 mV from it over five samples). Each step is now judged against the
operating point of the same netlist and sample at the new code, from a run of its own.

**Settling at slow_cold started 280 mV away from its operating point.** With a held reference
channel beside it, the run's operating point at slow_cold failed in the same way, and both
channels started from the fallback's unsettled state. The run then started with no input
offset, where the operating point converges, and brought the 20 mV offset in with the sense
resistors bypassed. It now settles the loops in a transient of its own wherever the operating
point falls back (see Settling).

**Settling stopped at slow_cold as the restore hold began.** The bench's selector closed the
bypass with a zero-time edge, and ngspice stopped with 'timestep too small' in the coarse
offset loop. The edge is now a 2 ns ramp, and the slow_cold run and all five mismatch samples
run to the end.

**Residual offset at slow_cold read up to 315 mV.** At slow_cold with mismatch, ngspice's
operating point fails (gmin and source stepping both give up), and its transient fallback ends
long before the offset loops settle, which takes milliseconds in tracking mode. Every one of the
20 samples came from that fallback. The offset bench now settles the loops in a transient, with
the sense resistors bypassed for 10 us and then tracking for 10 us, and reads the offset at the
end. The worst of the first three slow_cold samples fell from 315.5 to 5.0 mV, and the value
moves by less than 0.01 mV over the tracking half. Why the operating point failed is the next
entry.

**Most operating points at slow_cold came from the transient fallback.** In the run of
2026-12-23 (schematic) 28 of the 43 codes of gain_steps at slow_cold reached their operating
point only through ngspice's 10 us transient fallback, and so did vi_loop, offset_loop and noise
there and power at every corner. The singular-matrix warnings named nodes that reach the rest of
the circuit through kit resistors only (the middle of Rf, the Rlow and sense strings, R2 taps,
the Miller zero node). They are symptoms. An iteration had driven voltages past the r3_cmc
model's vmax of 1e10 V, and the warning lands wherever a resistor string is. Replacing the
offset loop's resistors by ideal ones moved the warning to an R2 tap and cured nothing, and an
rshunt of 10 Mohm on every node cured nothing either. Replacing the bias cell by fixed gate
voltages cleared four of the five failing codes tried. Gmin and source stepping both start from
a dead bias, so they must cross the point where the start-up device hands over to the beta
multiplier, and ngspice's stepping lost the solution there. A rhigh leaker of 0.9 Mohm from
pbias to ground now keeps the pbias diode conducting along the whole path. It adds 0.55 uA at
typical, and xrbias went from 46 to 50 um, so the bias supply current is within 1 % of its old
value at every corner (20.7 uA at typical). A 4 Mohm leaker still left two of eight codes on
the fallback.

The fine stage had a second cause, at power-up. Until the sequencer selects a tap, every fine
force and sense switch is open, and the R2 string and both sense nodes hang on switch leakage.
That is the state of the power bench at its operating point, because d_cosim's outputs are zero
there, and power used the fallback at all three corners. Weak keepers (NMOS 0.15/10 um, gate at
the supply, about 1 Mohm at slow_cold) now hold each sense node and each outer tap to its force
node. The offset loop's own switches already have paths (Rbyp and Rlow), and the coarse core
always selects one of its two taps.

The offset_loop bench's last mode, with the Miller outputs clipped by a 60 mV input offset,
still fell back at slow_cold. There plain Newton wanders off before gmin stepping starts, so the
bench skips plain Newton and goes straight to gmin stepping, which converges to the point that
the fallback had reached. Every bench that starts from an operating point now deselects the
fallback (optran with a zero step), so an operating point that fails stops the run and the row
fails.

With the fallback deselected and the offset loop extracted from its layout, 5 of the 43 codes
of gain_steps at slow_cold still failed, and every try that moved them only moved the failures
to other codes. KLU in place of Sparse 1.3 failed 9 other codes, and nodesets on the stage
outputs, a gmin of 1e-10 and 1000 iterations each cured some codes and not others. In every
failing case the Newton iteration stalled at the coarse stage's sense nodes while the sources
were stepped near zero, where every switch and keeper is off and the node reaches ground only
through gmin. A shunt from every node to ground (ngspice's rshunt) gives such nodes a path.
At 1 Gohm all 43 codes converged at slow_cold, and so did four failing codes run alone, two
with each solver. The 10 Mohm shunt tried above came before the bias leaker.

The shunt is not free, because X reaches the output only through the 1 Mohm sense string. At
1 Gohm the shunts on the string and at X pulled X's common mode down by 14 mV at code 35,
which moved the Miller outputs by 25 mV, and after the restore window of the settling bench
the output swung to -75 mV (-116 mV in one mismatch sample) and crept back over 15 us, so
settling_typical read 14.8 us. Without the shunt the same run stays within 3.8 mV of its end
value after the restore. At 100 Gohm and 1 Tohm gain_steps lost 6 and 14 codes at slow_cold,
and at 10 Gohm all 43 converge (``signoff sim signoff/lulvga.toml gain_steps --corner
slow_cold``, 2026-12-23, extracted offset loop, steps 0.988 to 0.997 dB). The benches that
start from an operating point and judge small signals or levels (gain_steps, channel_ac, noise,
distortion, vi_loop, cmfb_loop, miller_amp, offset_loop, levels, tracking_range and power) now
carry a 10 Gohm shunt, which by scaling shifts X's common mode by about 1.4 mV. The settling
and power_up benches judge the offset loop's own slow settling and carry none.

The offset and settling benches keep their own transients for the case where an operating
point falls back: the offset bench restores and then tracks for 10 us each and prints the drift
of the tracking half, and the settling bench settles each step run at its first code (see
Settling). They are the only benches that leave the fallback selected.

**Five residual-offset runs used the transient fallback.** In the whole run of 2026-12-23
(commit 90e97fb) the operating point of 5 of the offset bench's 60 runs (slow_cold samples 5,
7, 14, 15 and 16) converged only through ngspice's transient fallback, so those figures were
not signed off, though the bench's own transient had settled the loops (3.48 mV at most). The
offset bench now carries the 10 Gohm node shunt too. In ``signoff sim signoff/lulvga.toml
offset`` of 2026-12-23 (extracted offset loop, 20 samples at each corner) every operating
point converged by gmin or source stepping, none fell back, and the worst offset moved from
3.48 to 3.46 mV at slow_cold (3.21 mV at typical, 3.02 mV at fast_hot), with at most 0.14 mV of
drift over the tracking half. The whole run of 2026-12-23 on commit 053642c gave the same
3.46 mV, and no run of any bench there used the fallback. We read the output of slow_cold
sample 17 (the worst) over the whole transient from a copy of its deck: it holds 3.47 mV through
the restore, steps by 0.34 mV when the bypass opens and is back within 0.04 mV of 3.46 mV
after 2 us.

**The noise bench printed no figure.** A one-point noise sweep gives a scalar, which the bench
indexed. It now takes the mean of the one point.

**The start-up bench printed 0 us.** The bias copy was within 2 % of its final value before the
10 us ramp ended, and the bench clamped the negative time to zero. The ramp is now 1 us and the
time counts from its start. It reads 0.99 us at typical, so the bias follows the ramp.

**A second operating point.** With the Miller amplifier broken at its drive gate by a 0 V
source, ngspice's operating point landed with both Miller outputs at 0.05 V, and a transient
from there stayed. The device currents printed at the first-stage output did not balance, so
the state may be a numerical artefact. The power_up bench now starts the whole channel from a
dead supply (every node at zero, a 1 us ramp) with the sequencer's reset sequence running, and
steps to code 42 at 25 us. During reset the Miller outputs rise to about 1.04 V in the low-gain
window and come back to their rest level within 1 us of the restore window. In runs of
2026-12-23 (schematic) the channel reaches its intended point at typical, slow_cold and
fast_hot, and in five mismatch samples at typical and at fast_hot: the Miller outputs keep at
least 0.24 V from either rail and the output offset is at most 7.3 mV. The power_up rows of the project's
own configuration hold this at every whole run.

Levels
------

``make levels`` prints the operating point of each node of the level plan at code 42 with the
Miller outputs free, and its margin to the bound that binds (negative where the bound is
broken). Run on 2026-12-23 with the offset loop extracted from its layout, both stages alike to
within 10 mV.

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 10 10 10 10 16

   * - Node (coarse stage)
     - typical (V)
     - margin
     - slow_cold (V)
     - margin
     - fast_hot (V)
     - margin
     - Bound
   * - Stage input, sense tap
     - 0.291
     - 0.141
     - 0.291
     - 0.141
     - 0.291
     - 0.141
     - follower sink 0.15 V
   * - Op-amp input, high side
     - 0.290
     - 0.260
     - 0.290
     - 0.140
     - 0.290
     - 0.380
     - Vin + 0.65 V to the supply
   * - Follower gate
     - 0.602
     - 0.478
     - 0.672
     - 0.288
     - 0.543
     - 0.657
     - supply - 0.12 V
   * - Core node, high side
     - 0.704
     - 0.346
     - 0.771
     - 0.159
     - 0.664
     - 0.506
     - top PMOS 0.15 V
   * - Core node, low side
     - 0.704
     - 0.304
     - 0.771
     - 0.371
     - 0.664
     - 0.264
     - injector 0.4 V
   * - Fold node
     - 0.202
     - 0.130
     - 0.164
     - 0.232
     - 0.246
     - 0.032
     - Gm pair Vsd 0.45 V
   * - Buffer output, X
     - 0.293
     - 0.143
     - 0.301
     - 0.151
     - 0.295
     - 0.145
     - buffer sink 0.15 V
   * - Miller output, low side
     - 0.603
     - 0.103
     - 0.548
     - 0.048
     - 0.666
     - 0.166
     - rest - 0.4 V, 0.1 V from ground
   * - Miller output, high side
     - 0.603
     - 0.097
     - 0.548
     - 0.032
     - 0.666
     - 0.154
     - rest + 0.4 V, 0.1 V from the supply

The Gm pair's tail sits at 0.782, 0.846 and 0.728 V. Every margin is positive at every corner.
The thinnest are the fold node at fast_hot (32 mV to the Gm pair's Vsd bound, and still about
60 mV above the return sinks' Vdsat) and the Miller output at slow_cold, which rests 8 mV above
vdd/2, so the planned ±0.4 V swing keeps 32 mV to the 0.1 V bound on the high side. The Miller
input range, the output's room to 0.1 V from the nearer rail over the measured gain (88, 88
and 86), is ±11.3, ±9.9 and ±12.9 mV at X against the ±8 mV that the plan asks. These levels
carry the 10 Gohm node shunt of the levels bench; with 1 Gohm the Miller outputs had rested
11 to 14 mV lower.

Noise
-----

The noise bench gives 24.9 nV/rtHz at 1 MHz and code 42 at typical, 22.7 at slow_cold and 26.5
at fast_hot (signoff sim signoff/lulvga.toml noise, 2026-12-23, schematic with the extracted
offset loop), against the stretch limit of 25. The same bench on the first-cut op-amp gave 32.6,
30.3 and 34.1. Grouped by block from the bench's .noise output at typical, input-referred:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block
     - First cut (nV/rtHz)
     - Now (nV/rtHz)
     - Share of the power now
   * - Coarse offset loop, all devices
     - 16.8
     - 16.8
     - 46 %
   * - Coarse V-I op-amps, each
     - 18.1
     - 11.3
     - 20 %
   * - of which the input pair
     - 13.1
     - 9.3
     - 14 %
   * - of which the mirror load
     - 12.5
     - 6.4
     - 7 %
   * - Coarse core
     - 10.6
     - 8.8
     - 12 %
   * - of which the top sources
     - 6.1
     - 6.1
     - 6 %
   * - of which the R2 centre resistor
     - 4.6
     - 4.6
     - 3 %
   * - of which the sense switches
     - 6.8
     - 3.2
     - 2 %
   * - Fine stage, all blocks
     - 3.0
     - 2.3
     - 1 %

The extracted offset loop names its devices by position, so its Miller amplifiers can no longer
be told apart from the rest of the loop by name. The earlier schematic run gave 10.1 nV/rtHz for
each Miller amplifier and 9.8 for the other devices.

In the first cut each op-amp's pair devices gave thermal and flicker noise of similar size, and
the 4u/0.5u mirror loads, with 0.71 of the pair's gm and little area, added almost as much
again, mostly flicker. The op-amp now runs its pair on an 80 uA tail, which doubles the pair's
gm, and the loads have four times the area at the same W/L (16u/1u), so their flicker noise falls
and their gm stays near 0.74 of the pair's. The loads' W/L cannot fall, because the pair
devices keep only 0.14 to 0.17 V of Vsd margin at fast_hot. The larger loads slow the mirror
pole, so the output stage went to 150 uA, and Cc to 0.54 pF with a 2.4 kohm zero resistor,
which keeps the compensation zero near its old place. The four op-amps now draw 240 uA each.
The sense switches are wider (4 um in the coarse core, 3 um in the fine core). Their
on-resistance and the op-amp's input capacitance made a pole that cost the V-I loop about 17
degrees at slow_cold, and in the coarse stage each switch added 4.8 nV/rtHz at code 42.

The change was checked with these benches, each run once per corner on 2026-12-23 on the
schematic with the extracted offset loop. The first-cut margins at typical and fast_hot and its
bandwidths at typical and fast_hot come from copies of the bench decks with the first-cut cells
put back (the vi_loop copy with its in-phase cases only, which were the worst in every run).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - noise, nV/rtHz, first cut
     - 32.6
     - 30.3
     - 34.1
   * - noise, nV/rtHz, now
     - 24.9
     - 22.7
     - 26.5
   * - vi_loop margin, degrees, first cut
     - 54.9
     - 50.6
     - 51.3
   * - vi_loop margin, degrees, now
     - 55.1
     - 54.0
     - 51.4
   * - bandwidth at code 42, MHz, first cut
     - 31.8
     - 24.7
     - 41.9
   * - bandwidth at code 42, MHz, now
     - 30.5
     - 23.0
     - 40.9
   * - HD3, worst code, dBc, now
     - not run
     - -47.7
     - -56.5
   * - cmfb_loop margin, degrees, now
     - 55.8
     - 56.3
     - 56.2
   * - power, mW, now
     - 4.16
     - not run
     - not run
   * - power_up Miller room, V, now
     - 0.60
     - not run
     - not run

gain_steps gives steps of 0.960 to 0.995 dB at typical and 0.938 to 0.998 dB at fast_hot,
from the deck copies. At slow_cold 8 of the 43 operating points first failed, as they had before
the change; with a node shunt (see Design failures) all 43 converge and the steps are
0.988 to 0.997 dB (signoff sim signoff/lulvga.toml gain_steps --corner slow_cold, 2026-12-23).

The worst V-I margin is still in-phase at the fine stage and code 42, now at fast_hot (51.4
degrees, against 50.6 at slow_cold before), where the crossover is near 186 MHz. Cc sets both
the margin and the bandwidth at slow_cold: a higher margin gives less peaking in the two cascaded
V-I loops, and the channel's bandwidth at code 42 falls with it (0.60 pF gave 53.6 degrees at
slow_cold but 21.7 MHz).

The coarse offset loop is now the largest block, and at fast_hot it gives 18.4 of the 26.5
nV/rtHz. With the op-amps silent the channel would still give 19.1 nV/rtHz at typical and 20.9
at fast_hot. Reaching 25 at fast_hot would take each coarse op-amp down to about 9.7 nV/rtHz
from 11.5 there, or a quieter offset loop, which is the drawn cell and was left alone here.

**Attempts on the way.** These ran from copies of the noise, vi_loop, channel_ac and gain_steps
decks with the candidate op-amp in place.

1. The first-cut op-amp doubled as a whole (tail, pair and loads twice as wide, Cc twice the
   area, Rz halved), with the sense switches left at 1 um: 27.0 nV/rtHz at typical, but 37.9
   degrees at slow_cold. Halving Rz moved the compensation zero from about 160 to about 220
   MHz, because 1/gm of the output device does not scale, and the doubled input capacitance
   pulled the sense-switch pole down. Rz must keep Cc·(Rz - 1/gm) and the sense switches
   must be wider.
2. Longer mirror loads (4u/2u) with an 80 uA tail and a 160 um pair: 22.5 nV/rtHz, but the
   mirror side's Vgs rose by almost 0.2 V, the mirror-side pair device left saturation at typical and
   fast_hot, and the margin at slow_cold was 29.8 degrees. The loads' W/L is set by the pair's
   headroom, and only their area can grow.
3. A 120 um pair, nearer weak inversion: 23.8 nV/rtHz at typical and 25.4 at fast_hot. With Cc
   at 0.73 pF it kept 53.3 degrees at slow_cold, and with 0.66 pF and a 150 uA output stage the
   bandwidth at slow_cold and code 42 fell to 21.4 MHz. One nV/rtHz was not worth most of the
   bandwidth margin, and fast_hot stayed above 25.
4. The present op-amp with its first-cut 100 uA output stage and Cc at 0.57 pF: 51.3 degrees
   at slow_cold but 48.7 at fast_hot, where the fourfold mirror-load area costs phase near the
   175 MHz crossover. The 150 uA output stage brought fast_hot to 51.4 degrees.

HD3 at slow_cold
----------------

At 0.4 Vppd out each core node swings ±0.116 V about its rest level, and each follower carries
about ±13 uA of signal current on top of its sink current. HD3 reads -48.2 dBc at code 0 and
-47.7 dBc at code 42 at slow_cold, against -55.3 and -59.5 at typical and -56.5 and -58.5 at
fast_hot (signoff sim signoff/lulvga.toml distortion, 2026-12-23, extracted offset loop), where
the specification's stretch row asks for -50 dBc. Two devices in each core set the figure at
slow_cold:

* The top sources. The supply is 1.08 V and the core node rests at 0.77 V, which is X (0.30 V)
  plus the buffer's Vgs of 0.47 V at ss and -40 °C. A top source then has 0.31 V of Vsd at rest
  and 0.19 V at the positive peak, against a saturation voltage of 0.126 V, and its current bends
  there.
* The followers. The bias scales as 1/(µR²), so the follower sinks carry 22 uA against the 40 uA
  they are sized for, and a follower's current swings between 9 and 35 uA. The V-I loop has a
  gain of about 25 at the third harmonic (6 MHz), which leaves part of the follower's Vgs
  curvature at the sense node.

We found this with copies of the distortion deck that signoff generates (kept in build/, not
committed), which also save every stage node and the current, Vds and saturation voltage of each
core, buffer and op-amp device. The third harmonic of each stage's differential currents at
slow_cold, with about 23 uA of fundamental in R1 in every case:

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Stage and code
     - Followers and sinks (nA)
     - Top sources (nA)
     - Into R1 (nA)
     - Core node (dBc)
   * - Fine, code 42
     - 64
     - 61
     - 95
     - -47.8
   * - Fine, code 0
     - 25
     - 59
     - 90
     - -48.3
   * - Coarse, code 0
     - 25
     - 68
     - 49
     - -53.6

At code 42 the fine stage's two currents are nearly in quadrature. At code 0 they add in the fine
stage and partly cancel in the coarse stage. R1 and the offset loop's injector carry their sum to
within 8 %, and the buffers add less than 0.1 dB, so neither is a source.

The core's rest level cannot simply move down, because fast_hot bounds it from below. There, at
code 0, a follower's Vds at the peak (core trough less force peak) is 0.15 V against a saturation
voltage of 0.155 V, and the buffer sinks keep 20 mV above theirs at the output trough, so X
cannot move down either.

**Attempts.** The figures are HD3 at slow_cold, codes 0 and 42, from the deck copies unless a
bench is named. The steps come from an AC run of the same copies at codes 0, 1, 19 to 22, 41 and
42. For the present cells it gives 0.995 dB from code 20 to 21 at slow_cold and 0.994 dB at
fast_hot, and for attempt 2 the same 1.425 dB as gain_steps.

1. A lower core level. The buffer followers were made four times as wide (31.2 um) and the CMFB
   replica went from 0.65 to 5 um, which holds X at 0.301 V at slow_cold. The core rests 76 mV
   lower there, and code 42 reads -51.5 dBc. The core also falls 114 mV at fast_hot, where the
   followers leave saturation at the code-0 peak (Vds 0.04 to 0.05 V), and HD3 there reads
   -36.4 dBc, past the binding -40 dBc.
2. The fine core alone, which leaves the input noise as it is: top sources three times as wide
   (336 um, saturation voltage 0.102 V) and follower sinks at 60 uA (240/4 um, the same Vdsat).
   The distortion bench reads -50.6 dBc at code 0 and -51.9 at code 42. The other benches held
   (table below) except gain_steps at slow_cold, whose largest step reads 1.425 dB, from code 20
   to 21. A sink's drain conductance at the force node adds gain where the force node swings
   most, at the fine stage's low codes, so the fine stage's span shrank by about 0.4 dB.
3. As attempt 2, with the sinks at 480/8 um and their mirror diode at 40/8 um to hold the drain
   conductance: -50.1 dBc at code 0 and -51.9 at code 42. The step from code 20 to 21 reads
   1.205 dB at slow_cold and 1.277 dB at fast_hot. Both rows pass, with 0.14 dB left on HD3 and
   0.02 dB on the gain step, so we did not take it: it spends the margin of a binding row on a
   stretch row.

Other runs on the way, not counted as attempts:

* The fine sinks alone at 1.9 times their current: -48.0 dBc at code 42. The followers' third
  harmonic fell from 64 to 7 nA, and the top sources' rose from 61 to 85 nA.
* The fine top sources alone 1.5 and 3 times as wide: -48.4 and -49.3 dBc at code 42, and -50.3
  at code 0 for the latter, with the step at fast_hot unchanged.
* Attempt 2 with top sources twice as wide: -49.8 dBc at code 0.
* Attempt 2 with sinks at 50 uA (200/4 um): -50.5 and -51.7 dBc, with a 1.298 dB step at
  fast_hot.

Attempt 2 against the present cells, each bench run once on 2026-12-23 with ``signoff sim
signoff/lulvga.toml BENCH --corner CORNER --samples 0`` (extracted offset loop). For the present
cells the distortion and noise figures are reruns of the same day, and the others come from the
runs in the Noise section.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Corner
     - Present cells
     - Attempt 2
   * - HD3, codes 0 and 42, dBc
     - slow_cold
     - -48.2, -47.7
     - -50.6, -51.9
   * - HD3, codes 0 and 42, dBc
     - typical
     - -55.3, -59.5
     - -56.6, -61.5
   * - HD3, codes 0 and 42, dBc
     - fast_hot
     - -56.5, -58.5
     - -58.3, -59.8
   * - bandwidth at code 42, MHz
     - slow_cold
     - 23.0
     - 22.2
   * - bandwidth at code 42, MHz
     - fast_hot
     - 40.9
     - 37.1
   * - vi_loop margin, degrees
     - slow_cold
     - 54.0
     - 59.0
   * - vi_loop margin, degrees
     - fast_hot
     - 51.4
     - 54.6
   * - cmfb_loop margin, degrees
     - slow_cold
     - 56.3
     - 59.6
   * - noise, nV/rtHz
     - fast_hot
     - 26.482
     - 26.484
   * - power, mW
     - typical
     - 4.16
     - 4.21
   * - gain steps, dB
     - slow_cold
     - 0.988 to 0.997
     - 0.944 to 1.425

The CMFB loop also read 59.3 and 59.8 degrees at typical and fast_hot, and the high-pass corner
at slow_cold moved from 4.46 to 4.43 kHz. The levels bench kept every margin positive at the
three corners. The fine core's high-side margin fell by 2 to 5 mV and the follower gate's by 13
to 25 mV.

The best figure that keeps every row and its margin is -49.3 dBc at code 42 (-50.3 at code 0),
with the fine top sources alone three times as wide. Only the deck copies and the step run were
made for it. The row is out of reach in these cells because the two sources pull the design in
opposite directions. The top sources need headroom that only a lower core level gives, and
fast_hot has none to spare. The followers need more sink current at slow_cold, which tilts the
fine stage's gain curve through the sinks' drain conductance. Two changes were not tried. One is
a fine R2 string retuned for 60 uA sinks at every corner. The other is an X level that follows
the sinks' saturation voltage, lower at slow_cold only. Both change the level plan or the taps.

Model
-----

lulvga/model.py is the channel as its equations. Each stage has the gain Abuf·2R1/R2 of its
selected tap, and its offset loop feeds the output back through R into X, whose capacitance is
Cx + C1·(1+A) with A the Miller gain, and from X through Gm into the core node. The stage response
is G·(1 + sτ)/(1 + L0 + sτ) with L0 = Gm·R1·Abuf and τ = R·(Cx + C1·(1+A)), so the stage corner is
(1+L0)/(2π·τ), and the channel is the product of its two stages. In the sequencer's windows the
model swaps A for the low Miller gain (keeping the charge on X, so X jumps) and R for its bypass,
and it clips Y at the Miller swing. The noise at the input is the two V-I op-amps, R2, R1 and the
offset loop's injected noise (X-referred, times Gm·R2/2), with the fine stage's divided by the
coarse gain.

Every parameter comes from a block run at the corner (lulvga/model_bench.py, bench model):

* ``model_stages.sp``: both stages in the channel, with their core nodes brought out to ports of
  a generated copy, at 1 MHz. An input drive gives R2 and Abuf, and a 1 A differential drive into
  each core gives R1 (the rppd load in parallel with the top sources, followers and
  injectors, 8.4 kohm at typical for 10 kohm drawn).
* ``model_offset_loop.sp``: the extracted offset loop at its stage's levels, with the core nodes
  held. A DC sweep of the sense input gives Gm, the Miller gain at DC and the Miller swing, and
  at 5 kHz the current into the sense input gives R and X's capacitance in each mode. C1 and Cx
  come from the two modes' capacitances and Miller gains. ``.noise`` of the injected current
  gives the loop's noise.
* ``model_opamp_noise.sp``: a V-I op-amp's input noise, open loop for AC.

The bench then runs the channel bench's own deck at codes 0 and 42 and prints the model's error
on the high-pass corner, the row model_agreement. The parameters go to model_parameters.json in
the run folder.

From ``make model-records`` of 2026-12-23 (records/records.toml, bench model_records, offset
loop extracted, every tap measured):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter or record
     - typical
     - slow_cold
     - fast_hot
   * - Gm (mS)
     - 1.78
     - 1.53
     - 2.11
   * - R1 (kohm)
     - 8.41
     - 9.11
     - 7.51
   * - Abuf
     - 0.843
     - 0.851
     - 0.839
   * - L0
     - 12.6
     - 11.8
     - 13.3
   * - R (Mohm), bypass (kohm)
     - 1.00, 15.6
     - 1.45, 23.1
     - 0.65, 10.3
   * - C1, Cx (pF)
     - 5.02, 2.69
     - 5.52, 2.75
     - 4.52, 2.65
   * - Miller gain, high and low
     - 88.3, 1.25
     - 87.6, 1.22
     - 86.1, 1.31
   * - Miller closed-loop pole at high gain (kHz)
     - 198
     - 152
     - 261
   * - Channel corner, model and transistors, code 42 (kHz)
     - 7.47, 7.49
     - 4.44, 4.46
     - 13.61, 13.66
   * - Corner error, worst of codes 0 and 42
     - 0.47 %
     - 0.69 %
     - 0.54 %
   * - Gain error against the 1 dB line through code 0, worst (code 42)
     - -0.74 dB
     - -0.25 dB
     - -1.11 dB
   * - Smallest and largest step
     - 0.960, 0.996 dB
     - 0.989, 0.998 dB
     - 0.938, 1.000 dB
   * - Input noise at 1 MHz, code 42, model and transistors (nV/rtHz)
     - 23.7, 24.9
     - 21.7, 22.7
     - 25.1, 26.5
   * - Input noise, 10 kHz to 10 MHz, codes 0, 21 and 42 (uV rms)
     - 770, 87.1, 71.4
     - 707, 79.2, 65.2
     - 832, 93.7, 75.7
   * - Settling, slowest of the 43 by 43 code pairs
     - 3.77 us (21 to 20)
     - 9.38 us (0 to 40)
     - 2.36 us (21 to 20)
   * - Code pairs over 8 us, over 10 us, unsettled
     - 0, 0, 0
     - 42, 0, 0
     - 0, 0, 0
   * - Settling, 5 to 35, model and transistors (us)
     - 1.85, 3.79
     - 2.63, 5.08
     - 1.34, 2.16

The transistor figures in the table are from the whole run of 2026-12-23. The gain steps of
the model agree with the gain_steps bench to 0.01 dB. The model reads the noise about 5 % low,
because it leaves out the cores' current sources and the buffers. model_gain.csv and
model_settling.csv in each run folder hold the gain of every code and the 43 by 43 settling
times.

The settling record is a ranking, not a bound. The model reads the 5 to 35 step in 49 to 62 %
of the transistors' time, because its stages never clip (the transistor output saturates at
about ±0.6 V in the low-gain window), its Miller amplifiers never slew (the transistors' X takes
the whole 200 ns window to rise), and its bypass switches do not kick X when they open. The
Miller amplifier's closed-loop pole matters: without it the model's slowest pair at slow_cold
was 5.6 us, and with it the restore is left unfinished at the end of the window. After the
window the output of a step from any of codes 0 to 20 into code 40 or 42 then sits just outside
the 10 mV band, and these 42 pairs read 9.2 to 9.4 us (into code 41 it sits just inside). At typical and fast_hot the slowest pair is the coarse stage's switch from 21 dB to
0 dB with the fine stage from tap 0 to tap 20. Both pairs were run on transistors as recorded
benches (``make settling-worst-pair``).

The recorded bench settling_worst_pair (``make settling-worst-pair`` of 2026-12-23, extracted
offset loop, 20 mV input offset, both steps from the operating point) gave 4.95 us for 21 to 20
and 1.10 us for 20 to 21 at typical. At slow_cold the step from 21 to 20 did not settle: the
output was still 11.8 mV from its operating point 22 us after the step, so the bench stopped
there and the step back was not run. The specification's settling row holds the 30 dB step
only, and that step is met at every corner, but a 1 dB step across the coarse boundary is not.

The waveforms show why. The coarse stage drops from 21 dB to 0 dB, its X jumps to about 0.2 V in
the low-gain window, and the channel's output swings by 0.4 V. The fine stage's Miller output
clips at -0.99 V, and in the restore window it crawls back at about 0.15 V/us, so
the fine stage's X is still 1.6 mV from its point when the bypass opens at 8.2 us. Opening the
bypass switches then kicks X by a further -0.9 mV. The 2.5 mV left at X gives about 12 mV at the
output, which only the tracking loop removes, with a time constant of about 56 us at slow_cold.
Three variants of the sequencer were run on this pair at slow_cold, from scratch configurations
that are not kept in the project:

1. Restore window 9.5 us (RESTORE_CYCLES 190): settled in 9.80 us, with 7.4 mV left at 22 us.
   The margin to 10 us is 0.2 us, too little to adopt.
2. Low-gain window 2 clocks (FAST_CYCLES 2): not settled, 12.1 mV left at 22 us.
3. Low-gain window 1 clock: not settled, 12.7 mV left at 22 us. The 30 dB step at slow_cold
   took 4.91 us with it, against 5.08 us with 4 clocks.

The model's slowest pair at slow_cold, 0 to 40, ran as the recorded bench settling_slow_pair
(same run): 8.86 us up and 3.18 us down. Its restore does finish (0.3 mV from the point at
8 us), but opening the bypass kicks the output by 10.5 mV at code 40, just out of the band, and
it returns at 8.86 us. The same kick is the bump at about 8.3 us in the settling plot of the
datasheet.

The low-gain window is therefore not the cause of the unsettled pair, and a longer restore helps only by the time it
adds. A fix needs a faster restore of the fine stage after its Miller output clips, or bypass
switches that kick X less (a dummy switch, or a bypass whose switch sits at the output end of a
longer R_bypass), and both are in the drawn cell. We leave the design as it is, and the
datasheet states that the 10 us settling holds for the 30 dB step and not for every code pair
at slow_cold.

The planted fault coarse_centre_width draws the coarse string's centre resistor 2 um wide. On a
patched copy, ``signoff sim signoff/lulvga.toml gain_steps --corner typical`` of 2026-12-23 gave
a largest step of 6.56 dB (the row allows 1.3 dB), and the model bench at typical moved its gain
at code 42 from 41.53 dB to 47.40 dB (its corner error stayed at 0.53 %).

Sequencer flow
--------------

The sequencer goes through the stock OpenROAD-flow-scripts flow for ihp-sg13g2 as the command
bench flow (``python3 -m lulvga.flow``, or ``make flow`` into build/flow). The script calls ORFS's
make in $FLOW_HOME with flow/config.mk as the design configuration and puts every work, log and
result folder into its own run folder, so nothing is written under $FLOW_HOME. The flow runs from
synthesis (Yosys with read_slang) to the final report. The script then loads 6_final.odb once
for each corner, alone in its own OpenROAD session, extracts the wires with the kit's OpenRCX
rules, reads flow/constraint.sdc and reports the worst setup and hold slack. Route violations are
the detailed router's DRC errors plus the antenna nets and pins from the route stage's metrics,
and the DRC count must agree with the router's report. A failed step, a missing report or a
number that cannot be read stops the script with an error and no figures. The sequencer has no
configuration of kind block, so signoff judges only the figures that this script prints.

.. list-table::
   :header-rows: 1
   :widths: 26 38 36

   * - Setting
     - Value
     - Reason
   * - Clock
     - 50 ns (20 MHz) on clk
     - The bench clock.
   * - Port budgets
     - 10 ns maximum and 0 ns minimum on code, rst_n and every output
     - 20 % of the period for the digital block that sends the code and for the switch drivers.
       The upstream register may change its output right at the edge, hence the zero minimum.
   * - Port environment
     - sg13g2_buf_4 drives each input and the clock, 10 fF on each output
     - One sg13g2_buf_1 switch driver with its wire.
   * - Derates
     - 0.95 early and 1.05 late, on cells and nets
     - The specification's 5 %.
   * - Corners
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell Liberty
     - The flow repairs both (CORNERS), not its typical view alone.
   * - Wire R and C in the timing sessions
     - 1.1 times nominal at slow, 0.9 times at fast
     - The kit's extraction rules hold the nominal only.
   * - Hold margin
     - 0.1 ns
     - HOLD_SLACK_MARGIN of the flow's repair.
   * - Floorplan
     - 30 % core utilization, placement density 0.55, pins on the top and bottom edges
     - See below for the pins.
   * - Clock tree
     - at most 8 sinks per cluster, buffers every 100 um
     - The Liberty's fanout limit of 8 holds on the tree too.
   * - Routing
     - Metal2 to Metal5, tracks at 0.48 um (x) and 0.42 um (y) on Metal1 to Metal5, global
       layer adjustment 0.3
     - The platform's own tracks miss the cells' grid and slow the detailed router.
   * - Fill
     - sg13g2_fill_1 and sg13g2_fill_2
     - Decap cells in the fill, placed after routing, are not clean on this platform.
   * - Threads
     - one (NUM_CORES=1)
     - One tool thread per run.

The port delays count from the registers' mean clock arrival, through ``at_mean_arrival`` of
signoff's SDC helper, which the SDC sources. That arrival exists only once the clock tree is
built, so the stock repair after clock tree synthesis is skipped (SKIP_CTS_REPAIR_TIMING), and
flow/post_cts.tcl marks the tree as built, reads the SDC again, estimates the parasitics afresh,
repairs timing and legalises the placement. The SDC that ORFS writes after that step carries
the reference pin into routing.

In the first run the pins were spread over all four edges. On the left and right edges every
Metal1 rail meets the power ring through a via stack, and the wire from the clk pin kept one
Metal3 spacing violation against VDD through 20 iterations of the detailed router. It was
cleared in the end, but the route step took six minutes. With the pins on the top and bottom
edges alone, the route step took 41 s in the run below and ended after four iterations.

From ``signoff sim signoff/lulvga.toml flow --corner typical`` of 2026-12-23 (routed layout
with extracted wires, 100 s on one thread):

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Cells without fill
     - 246, of which 45 flip-flops, 32 port buffers, 17 buffers from the design repair,
       6 hold delay cells and 9 clock buffers
   * - Cell area without fill
     - 4,013 um² (35 % of the 11,482 um² core)
   * - Die
     - 143.8 um by 143.8 um
   * - Route violations
     - 0 (no DRC error, no antenna net or pin)
   * - Setup slack, slow
     - 38.284 ns
   * - Hold slack, slow
     - 0.260 ns
   * - Setup slack, fast
     - 39.298 ns
   * - Hold slack, fast
     - 0.103 ns

A report of the worst paths on the same 6_final.odb shows that the reset sets both worst
figures: the recovery check of rst_n at a count flip-flop for setup at the slow corner, and the
removal check of rst_n at a fine_sel flip-flop for hold at the fast corner. The hold figure sits
at the flow's 0.1 ns hold margin. The flow's own final report, which times both corners in one
session on the nominal wires, gives 38.308 ns and 0.101 ns, within 24 ps of ours. The timing
sessions report no slew, capacitance or fanout limit (in a session by hand on that layout
none was violated), and the flow's GDS, KLayout DRC and LVS are not run.
