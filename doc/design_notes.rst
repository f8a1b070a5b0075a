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

Offset loops over ±20 mV
------------------------

The first cut tracked only part of the envelope that the specification itself uses. A stage of
gain G needs X = G·Vos/(1+L0) to cancel an input offset Vos, and with L0 = Gm·R1·Abuf of 11.8 at
slow_cold the coarse stage at 21 dB needed 17 mV at X for 20 mV of offset. With a Miller gain of
88 its outputs sat at the rails, the stage's corner moved out to about 570 kHz, and the
channel's corner at code 42 read 32 to 50 kHz. The restore was slow as well: its time constant
is the Miller amplifier's closed-loop pole at high gain plus the bypass term R_byp·C/(1+L0),
1.05 + 0.88 us at slow_cold, so a step from code 21 to 20 never settled there (design review F8
to F12).

The loop was widened within the technique's numbers. L0 went to about 25, so the coarse X is
8.7 mV at 20 mV of offset, and the Miller gain to 70, which puts the Miller outputs 0.61 V
apart, inside the 0.86 V that 0.1 V of room to each rail leaves at slow_cold. The sense string
went to 2.4 Mohm to hold the corner, since R·(Cx + C1·(1+A))/(1+L0) sets it and rhigh costs
less area than cmim. The restore's two terms were each cut by about half. The Miller first stage
runs at twice the current at the same compensation, so its pole at high gain rose from 153 to
307 kHz, and the bypass is R/240. A 4 pF load on X lowers C1/(C1+Cx), the feedback that C1
closes around the amplifier near its crossover, from 0.67 to about 0.4, which is what lets the
first stage run faster without losing the low-gain margin. Half-size dummies, driven in antiphase
from an inverter of loop_bypass, take back the bypass switches' channel charge.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (model bench, slow_cold)
     - first cut
     - now
     - note
   * - Gm (mS), L0
     - 1.53, 11.9
     - 3.08, 24.0
     - Gm tail 225 to 500 uA, pair 250u to 560u at l=0.5u
   * - Miller gain, high and low
     - 87.6, 1.22
     - 69.7, 1.21
     - Rg 3.6u to 4.8u
   * - R (Mohm), bypass (kohm)
     - 1.45, 23.1
     - 3.46, 14.7
     - 16 segments of 101u, R/240
   * - C1, Cx (pF)
     - 5.51, 2.30
     - 5.56, 7.55
     - Cx drawn 1 to 4 pF
   * - Miller pole at high gain (kHz)
     - 153
     - 307
     - first stage 80 to 160 uA
   * - Restore time constant (us)
     - 1.04 + 0.88
     - 0.52 + 0.24
     - the plan's budget is 0.87 us
   * - Channel corner, code 42 (kHz)
     - 4.46
     - 4.57
     - 7.70 at typical, 13.8 at fast_hot

These are the figures of ``signoff sim signoff/lulvga.toml model --schematic`` of 2026-12-23, both
cells on their schematics. The first cut's column is the same bench on the schematic of commit
053642c. With the offset loop extracted from its layout as drawn now, ``make model-records`` of
2026-12-24 gives at slow_cold L0 = 23.2, a Miller gain of 69.1, a Miller pole of 313 kHz and a
channel corner of 4.57 kHz at code 42 (section Model).

Each stage now has its own pair of control lines (miller_low_c and loop_bypass_c,
miller_low_f and loop_bypass_f). Every change of the decoded setting holds both Miller
amplifiers at low gain for 4 clocks, as the specification asks, and the two restores then start
together, 100 clocks for the coarse stage and 160 for the fine stage. The fine stage's restore
outlasts the coarse stage's by 3 us, so whatever the coarse stage leaves when its bypass opens is
absorbed by a stage that is still restoring, instead of reaching the output at the fine stage's
full gain. A plan that held the coarse stage in tracking on a fine-only step was reviewed and
dropped, because the specification holds both amplifiers at low gain after each change (design
review R1).

The other blocks moved too. The return sinks need their fold node 40 mV higher to keep 50 mV
past their vdss at slow_cold with 20 mV of offset, and the common-gate injectors then run at
3 uA/um (about 60 uA) so that their own vdss stays under their Vds at the signal trough. The
CMFB amplifier's tail, which the levels bench found 11 mV short of saturation at fast_hot with
no offset at all, now mirrors a level of its own at W/L 8. The Miller amplifiers' mirror loads
went from 24u/6u to 96u/6u, so the input pair keeps its Vsd at fast_hot.

**Attempts on the way.** Each was run with ``signoff sim --schematic`` on 2026-12-23.

1. L0 = 22 with A = 75 and R = 2 Mohm: at slow_cold the restore time constant was 0.82 us and 21
   to 20 settled in 3.24 us (still with one pair of lines), but with 20 mV at code 42 the Miller
   outputs came within 0.18 V of the rails, and the output devices kept only 50 to 51 mV past
   their vdss. A = 70 and L0 = 25 gave the present margins.
2. Mirror loads shortened to 48u/3u for the pair's headroom at fast_hot: the Miller margin fell
   from 58 to 35.6 degrees at fast_hot and the crossover doubled. Above the mirror pole only half
   of the pair's current reaches the output, and the long loads' slow mirror halves the gain
   near the crossover while leaving the pole at high gain, which sets the restore, alone. The
   loads stay 6 um long and got wider instead (61 to 66 degrees).
3. The fold node raised for the return sinks, with the injectors unchanged: HD3 at fast_hot and
   code 0 went from -56.6 to -47.3 dBc, because the injectors (vdss 0.26 V at 170 uA) reached the
   edge of saturation at the signal trough. Putting the fold node back restored -54.2 dBc but
   failed the sinks; injectors twice as wide restored -56.5 dBc but cost 0.3 MHz of bandwidth at
   slow_cold through their drain capacitance. The injectors at lower current density keep both
   (-55.0 dBc at fast_hot, code 0).

**The bandwidth row moved by its reference.** With the new cell the bandwidth at slow_cold and
code 42 read 21.6 MHz against 23.1 MHz before, although the absolute gain at 20 MHz was the same
(38.99 and 39.06 dB). The channel bench takes the -3 dB point against the gain at 1 MHz. Above
the Miller amplifier's closed-loop pole, X sees only Cx + C1, so the loop still has a corner near
(1+L0)/(2π·R·(Cx + C1)), 330 kHz with 1 Mohm and 138 kHz with 2.4 Mohm, and with 1 Mohm it took
0.4 dB off the 1 MHz reference. The earlier 23 MHz was flattered by that depressed reference; the
present figure is the truer one.

**Noise.** The loop's X-referred noise is injected through Gm, which doubled, so the input noise
at 1 MHz and code 42 went from 24.9 to 30.6 nV/rtHz at typical (27.1 at slow_cold, 33.3 at
fast_hot, schematic). The coarse loop's Miller input pairs now give the most (four devices of
8.5 nV/rtHz each, input-referred), then the coarse V-I op-amps' input pairs and the Gm pair.
Twice the Miller first-stage current again would cost about 0.8 mW and still leave fast_hot
above 25 nV/rtHz, so the stretch row stays missed, with its figure in signoff/pending.

**Mismatch.** The rows over ±20 mV are nominal. Over 10 mismatch samples at slow_cold with
+20 mV at code 42 (a scratch configuration with the levels rows sampled, schematic), the Miller
outputs keep at least 0.127 V from the rails, and in one sample the coarse output PMOS sits at
the edge of saturation (0.1 mV short of its vdss). The residual offset over its 20 samples at
typical is 1.91 mV on the schematic, against 3.21 mV with the first cut extracted (whole run of
053642c).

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

The bench's pair is a parameter, so the same bench runs the specification's 5 to 35 step
(bench settling), the rows' pairs 21 to 20 and 0 to 42 (benches settling_21_20 and settling_0_42,
each with its way back), and the model's slowest pairs (make settling-slowest-pairs). The two
step runs of a corner run one after the other, since signoff already gives each bench a core of
its own (Sign-off time).
From the whole run of 2026-12-24 (.ci/run on a clean clone of commit ad2f701), offset loop
extracted from its layout, settling times in us to the 10 mV band:

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Step
     - typical
     - slow_cold
     - fast_hot
     - end error, worst (mV)
     - drift, worst (mV)
     - limit
   * - 5 to 35
     - 0.77
     - 1.03
     - 0.57
     - 0.27
     - 0.07
     - 10
   * - 35 to 5
     - 0.33
     - 0.69
     - 0.31
     - 0.06
     - 0.02
     - 10
   * - 21 to 20
     - 0.66
     - 2.92
     - 0.42
     - 0.36
     - 0.12
     - 10
   * - 20 to 21
     - 0.40
     - 0.58
     - 0.29
     - 0.05
     - 0.01
     - 10
   * - 0 to 42
     - 1.99
     - 3.17
     - 0.68
     - 0.60
     - 0.15
     - 10
   * - 42 to 0
     - 0.48
     - 0.92
     - 0.33
     - 0.03
     - 0.01
     - 10

Five mismatch samples at typical settle 5 to 35 within 0.73 to 0.80 us. No log shows the
transient fallback. The same steps on the schematic (``signoff sim ... --schematic`` of
2026-12-23) differ by at most 0.01 us. We read the schematic's waveforms of 0 to 42 at slow_cold
and fast_hot and of 21 to 20 at slow_cold: neither Miller output clips, the output overshoots
once (about 18 mV at 2 us after 21 to 20 at slow_cold) and decays smoothly, and the only event
after the windows is a step of about 1.5 mV at slow_cold when the coarse bypass opens 5.3 us
after the change. In the extracted run we read 0 to 42 and 21 to 20 at slow_cold and 0 to 42 at
fast_hot (output, both loops' X and Y, the four control lines). The windows open and close where
the sequencer's table puts them, and after the fine stage's restore the output stays within 0.6 mV
of its final value. In
0 to 42 at slow_cold the fine stage's Miller output, heading from 0 to its point of 0.29 V,
overshoots in the restore window and flattens at 0.73 V differential 1.3 us after the step. There
its gain falls, X follows the bypass at once, and the output drops by 27 mV within 40 ns toward
its point; it settles at 3.17 us, as on the schematic.

**The first cut.** Its restore window was first 6 us, and the up step at slow_cold read 19.9 us:
the fine stage's Miller output was still moving when the bypass opened, and the residue returned
only at the tracking rate. An 8 us window settled the 30 dB step in 5.08 us at slow_cold, with
the coarse loop clipped at code 35 so that only the fine stage restored, and left 21 to 20
unsettled there (11.8 mV after 22 us; restores of 9.5 us and low-gain windows of 1 and 2 clocks
did not mend it). Design review F8 and F10 to F12 keep these cases; the cause and the fix are in
the section above.

**Recorded runs of the first cut** (typical, not in CI). ``make settling-offsets`` runs the bench with 0 and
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
is applied, because it passes the code register and then the output flip-flops. Each stage's
offset loop has its own pair of lines: miller_low_c and loop_bypass_c for the coarse stage,
miller_low_f and loop_bypass_f for the fine stage. Reset and every change of the decoded
setting, whether of the coarse stage, the fine stage or both, start the sequences of both stages
on the same clock. The specification requires both Miller amplifiers at low gain after each change, so a
change of the fine tap alone also runs the coarse sequence.

.. list-table::
   :header-rows: 1
   :widths: 22 30 20 28

   * - Window
     - Lines asserted
     - Parameter
     - Length at 20 MHz
   * - Low gain
     - miller_low_c, miller_low_f
     - FAST_CYCLES
     - 4 clocks, 200 ns
   * - Coarse restore
     - loop_bypass_c
     - RESTORE_COARSE_CYCLES
     - 100 clocks, 5 us
   * - Fine restore
     - loop_bypass_f
     - RESTORE_FINE_CYCLES
     - 160 clocks, 8 us

Both restores start on the clock after the low-gain window, so the fine restore ends 60 clocks
after the coarse one. A change inside any window, the fine-only end of the fine restore
included, starts both sequences over. Reset enters the low-gain window, so the sequences also
run once after power-up. Codes 43 to 63 decode as 42, so a step from 50 to 63 starts nothing.

The low-gain window has one counter, and each restore has a counter of its own that is loaded
when the low-gain window ends. Every output is a flip-flop. Synthesis would merge the two
identical miller_low flip-flops into one, so their block carries a keep attribute, and the
flow's netlist holds 56 flip-flops. A generate block stops elaboration with $fatal unless
RESTORE_FINE_CYCLES > RESTORE_COARSE_CYCLES > 0 and FAST_CYCLES > 0. Icarus and Yosys with
read_slang, the latter with and without the flow's slang options, each stopped with that message
on RESTORE_COARSE_CYCLES of 0, 160 and 170, FAST_CYCLES of 0 and RESTORE_FINE_CYCLES of 50, and
each built the defaults.

The d_cosim wrapper has one 27-bit output vector, coarse_hi first, then fine_sel[21:0] and the
four loop lines in the order of the table above. benches/sequencer_drive.spice bridges it and
buffers each line with an sg13g2_buf_1, and its three subcircuits end their ports with
miller_low_c loop_bypass_c miller_low_f loop_bypass_f. The static switch levels hold the four
lines low. The model reads the three windows from the RTL and runs each stage's restore for
its own length.

The channel cell carries both stages' pairs of loop lines. The settling and power-up benches
drive them from this sequencer in d_cosim; every other channel bench holds all four low on the
static levels, and the model bench reads the three windows from the RTL. The whole runs of
2026-12-24 on commit ad2f701 and since ran every channel bench with these four lines, and every
settling and power-up figure in these notes from those runs comes from this sequencer. Figures
dated before them that name a restore of 8 us for both stages come from the earlier sequencer.

The self-checking testbench (bench sequencer_tb, tests/sequencer_check_tb.sv) compares all 27
output bits at every clock with a cycle model written in the testbench. The model keeps the
code taken at the last clock and the number of clocks since the switches last changed, and
gives the switch word of the setting and the four loop lines from these two. It takes
FAST_CYCLES, RESTORE_COARSE_CYCLES and RESTORE_FINE_CYCLES from the design. The testbench first
steps through all 4096 ordered code pairs, each from a settled state at its first code, holding
the second code for the whole sequence and three idle clocks. The codes follow a de Bruijn
sequence, so every pair ends where the next one starts. It then brings in a third code at every
clock of all windows and at the first idle clock, in nine runs:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Codes
     - What the run covers
   * - 63, 0, then 42
     - a new setting
   * - 42, 5, then 50
     - a third code above 42 that decodes as the first
   * - 50, 20, then 21
     - the coarse boundary
   * - 21, 30, then 21
     - a return to the first code
   * - 21, 45, reset, release at 37
     - a reset asserted at that clock
   * - 37, 50, then 63
     - a third code that decodes as the second
   * - 20, 19, then 40
     - a fine-only change, then a change of both stages
   * - 20, 21, then 22
     - the coarse boundary, then a fine-only change
   * - 22, 30, then 20
     - a fine-only change, then a step back across the boundary

A check is one ordered code pair run through in this way, and a failure is one clock compare
that differs in any bit.

The reset test (bench reset_test, tests/sequencer_reset_tb.sv) starts with every input
unknown and the clock stopped. Reset is asserted at 10 ns and held for three clocks with the
code still unknown, then released at code 0, and the code then steps to 37. Every output bit
is sampled just after reset is asserted and at every falling edge until all four loop lines
have been low for four clocks, once for the reset sequence and once for the step. The test
prints the number of unknown bits and exits non-zero on any of them, or when a sequence does
not end within FAST_CYCLES + RESTORE_FINE_CYCLES + 8 clocks.

Both benches compile the RTL from source with Icarus into their run folder
(scripts/icarus_bench.sh), and a failed compile or run gives a non-zero exit. From ``make
sequencer-tb reset-test`` of 2026-12-23 on the sequencer with four loop lines (about 10 s in
all):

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
     - 1,083,836
     - none
   * - reset_test
     - unknown_outputs
     - 0
     - reset_unknowns, at most 0
   * - reset_test
     - samples
     - 340
     - none

The planted logic fault (tests/faults/restore_count.patch) loads the fine restore count with
RESTORE_FINE_CYCLES in place of RESTORE_FINE_CYCLES - 1, so loop_bypass_f stays asserted for
161 clocks and the coarse lines are unchanged. signoff's faults check plants it in a copy and
runs the sequencer_failures row there, in every whole run. We applied it with ``patch -p1`` to a
copy of the worktree and ran the testbench there: it printed checks = 4096 and failures = 5230, so
the fault is caught. In the whole run of commit ceb3655 signoff's faults check planted it with the
channel's two other faults, and sequencer_failures caught it with 5230 failures.

Other slips were tried by hand on copies of the RTL outside the project, and were all caught:

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Slip
     - Caught with
   * - fine restore count loaded with the coarse count
     - 328,440 failures
   * - coarse restore count off by one (101 clocks)
     - 5,710 failures
   * - a change that does not clear loop_bypass_f
     - 4,438 failures
   * - loop_bypass_f not reset
     - 4 unknown bits in the reset test

The third was caught only by the runs with a third code, since a step from a settled state
never meets a window. On the sequencer with one pair of lines, a fine-tap compare off by one
gave 65,798 failures, a clamp at 43 gave 14,132 and a change in the restore window that did
not restart the sequence gave 56,600, and the reset test counted 88 unknown bits without the
reset of fine_sel and 23 without the reset of the code register. These were not repeated on
the present RTL.

The older pytest bench (tests/sequencer_tb.sv with tests/test_sequencer.py, in ``make test``)
still checks the sequencer against the decode table of the Python package, and checks the run
lengths of the four loop lines after reset, after a fine-only step, and after changes in the
low-gain window, in the restore of both stages and in the fine-only end of the fine restore.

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

``make tracking-range`` takes the channel's operating point and its response with a differential
input offset of -20 to +20 mV, at codes 0 and 42 and at each corner, and prints each stage's X and
Miller outputs (records/records.toml, bench tracking_range). Run of 2026-12-24 with the offset
loop extracted from its layout as drawn now; every operating point converged without the
transient fallback. The corner in kHz:

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Input offset
     - typical, code 0
     - typical, code 42
     - slow_cold, code 0
     - slow_cold, code 42
     - fast_hot, code 0
     - fast_hot, code 42
     - coarse X at code 42, slow_cold
   * - -20 mV
     - 7.81
     - 7.80
     - 4.58
     - 4.49
     - 14.26
     - 14.32
     - -9.2 mV
   * - -10 mV
     - 7.81
     - 7.79
     - 4.58
     - 4.55
     - 14.26
     - 14.25
     -
   * - 0
     - 7.81
     - 7.79
     - 4.58
     - 4.57
     - 14.26
     - 14.23
     - 0
   * - +10 mV
     - 7.81
     - 7.79
     - 4.58
     - 4.55
     - 14.26
     - 14.25
     -
   * - +20 mV
     - 7.81
     - 7.80
     - 4.58
     - 4.49
     - 14.26
     - 14.32
     - 9.2 mV

Over ±20 mV the corner moves by at most 1.9 % (slow_cold, code 42; 0.6 % at fast_hot), and the
two signs agree to 0.01 kHz. At 20 mV and code 42 the coarse stage's X is 8.3, 9.2 and 7.6 mV at
typical, slow_cold and fast_hot, and its Miller outputs sit at 0.225 and 0.860 V at slow_cold,
0.22 V from either rail. The first redraw gave the same figures to 0.1 kHz. The first cut, whose
records are in the design review (F9), reached 32 to 50 kHz at 20 mV. The range against mismatch
is in the section Offset loops over ±20 mV.

Sign-off time
-------------

Three changes make the sign-off faster on an unchanged circuit.

**Parallel fingers folded.** Magic extracts the drawn offset loop as one device a finger: 460 MOS
devices against 43 in the schematic, with 1,171 wiring capacitors (4.6 pF). ``make folded``
extracts it (``signoff extract`` on the block's own configuration, signoff/offset_loop.toml) and
scripts/fold_extracted.py folds every group of fingers with the same model, W, L, gate, bulk and
pair of channel nets, drain and source either way round, into one kit device with m = the
group's count and the group's mean junction areas and perimeters, so their totals stay as
extracted. The 460 fingers fold into 47 devices, and every capacitor and every other line stays.
The channel's configuration simulates this netlist (``extracted`` in signoff/lulvga.toml);
signoff/offset_loop.toml signs the block off on Magic's extraction as it is. Two earlier folds
were wrong: one device with the summed width and ng = 1 latched a Miller amplifier, and ng = N in
place of m changes the kit's junction and gate capacitances (bandwidth at code 42, typical, 27.55
to 28.06 MHz). With m, that bandwidth reads 27.5526 MHz against 27.5534 unfolded, the high-pass
corner 7.78548 against 7.79094 kHz and the passband 41.9057 against 41.9074 dB.

**The bench clock runs only while the sequencer has work.** The 20 MHz PULSE clock's edges are
breakpoints, about 80 % of a settling transient's time points. The sequencer's outputs change
only on a clock edge, and the channel sees the clock only through the bridge, so a clock that
rests low between sequences changes no analog waveform. lulvga/bench_clock.py gives a PWL clock
with the pulse clock's own edges from 0 through the reset sequence and again from 0.5 us before
each code change, each span as long as two register clocks, the low-gain window, the fine
restore and eight clocks to spare (8.7 us at the RTL's windows), read from the RTL. The settling
bench adds it to each deck, and checks in each transient's control lines that every loop line is
low from a clock after the hand-over to the step and in the last clock before the clock stops,
so both sequences ended while the clock ran. The power-up bench includes
benches/power_up_clock.spice, which scripts/power_up_clock.py writes from the deck's release and
step (``make power-up-clock``; a test checks that the committed file is current).
tests/test_sequencer.py checks in Icarus that each sequence ends within its span less the
spare clocks.

**One ngspice a bench.** Each settling bench ran its two transients side by side while signoff
ran a bench on every core, so twice as many simulators as cores shared the machine. They now run
one after the other.

``.options klu`` is not used: with it the folded netlist's operating point failed under gmin,
true-gmin and source stepping in a run on c88011c, and slow_cold operating points took four times
longer; that run was not repeated here.

**The node shunt leaks more with more devices.** Most benches carry benches/node_shunt.spice, 10
Gohm from every node to ground. With the unfolded netlist, ten times the devices, its leak pulls
X's common mode further down: at
typical, code 42, +20 mV, the coarse X reads 0.29232 V unfolded and 0.29629 V folded, with the
Miller outputs, the Gm tail and the saturation margins following. Without the shunt the two
netlists agree: in the same levels deck at typical every node of the levels table is within 2.9
uV, and the coarse offset loop's model deck gives gm, Miller gain and Y swing within 0.05 % and 4
uV. Without the shunt the folded netlist's levels operating point at slow_cold, code 21, -20 mV
fails, which is why the shunt stays. The folded netlist's figures are thus nearer the circuit
without shunts. The DC figures of the levels and model benches move by more than 0.1 mV between
the two runs (records/side_by_side.txt); at typical the runs without the shunt show the shunt as
the whole cause, and at slow_cold that could not be run.

From the sign-off group alone (``signoff run signoff/lulvga.toml --only spec``), old (commit
c88011c, the lock's present rows) against new (commit ea1fb64), run at the same time on this
8-core machine, the old with -j 3 and the new with -j 5:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - old
     - new
   * - spec group, wall time
     - 8054 s (-j 3)
     - 2349 s (-j 5)
   * - ngspice runs, summed elapsed time (make run-time)
     - 543.6 core-minutes
     - 173.0 core-minutes
   * - longest settling bench run
     - 31.7 min
     - 7.9 min

ngspice as built here has no CPU clock (its rusage prints only elapsed time), so ``make
run-time`` sums each run's elapsed time, from its deck's last write to its log's last write.
With one thread a run and no more runs than cores that bounds the CPU time from above; in these
two runs 8 to 11 simulators shared the 8 cores, so both sums overstate it.

The whole run of 2026-12-24 (.ci/run on a clean clone of commit ceb3655, the machine to itself,
8 cores) took 1595 s, 26.6 minutes, against 91 minutes (5479 s) for ad2f701: 1334 s for the
channel's spec group, 175 s for its faults and about a minute for the drawn offset loop's
sign-off, SIGNOFF OPEN for the channel (the bandwidth row) and SIGNOFF PASS for the offset loop.
Every process it started used 166.5 CPU-minutes (bash times, user and system), the flow and the
tests included, and its ngspice runs 159.3 core-minutes of elapsed time (``make run-time``), so
both the 30-minute aim and the 200 core-minutes of simulation hold. The longest settling run took
5.3 minutes, and no operating point came from ngspice's transient fallback. Its row figures equal
those of the new spec run above to the last printed digit. The bandwidth row added no run; the
side-by-side record and the new tests take under a second. The run of commit f0d7ac0 before it
took 1570 s and ended SIGNOFF FAIL for the offset loop (Design failures, the layout fault's
build).

scripts/compare_runs.py sets every figure that the two runs' logs print side by side
(records/side_by_side.txt, generated by it with ``make side-by-side``). Of 824 figures judged, 539
are within their tolerance, and the 285 outside are all DC figures of the levels (268) and model
(17) benches, moved by the node shunt above. Elsewhere the largest differences are 0.1 ns in a
settling time (settling_21_20, slow_cold, 2.9236 against 2.9237 us), 0.17 % in an AC figure (the
high-pass corner at slow_cold, code 42, 85 C, 5.76385 against 5.7542 kHz), 0.011 dB and 2.1 uV.
Both runs failed the bandwidth row alone (19.9686 and 19.9705 MHz). A folded device draws its
mismatch once for its whole area, so the samples differ; the mismatch rows stay met, with each
run's worst and standard deviation in the record: the residual offset at code 42, worst 2.06 mV
old against 1.63 mV new (standard deviation 0.50 and 0.37 mV at slow_cold), the high-pass corner
over mismatch worst 7.992 against 7.985 kHz (0.144 and 0.130 kHz), settling over mismatch worst
0.804 against 0.837 us, and the output offset after power-up worst 1.39 against 0.91 mV.

Bandwidth over the temperature range
------------------------------------

The bandwidth row now also runs at -40 and 85 C at each corner. At slow_cold, code 42, it reads
21.12 MHz at -40 C and 19.97 MHz at 85 C, and with 20 mV of input offset 18.45 and 19.44 MHz.
At 85 C the two stages alone reach 30.5 and 30.7 MHz, and in the coarse stage at 20 MHz the
sense node, that is the V-I loop, takes 1.44 of the stage's 1.55 dB. The follower sinks come from the
constant-gm bias: 21.7 uA at slow_cold, -40 C and 36.7 uA at 85 C, and with +20 mV one coarse
follower carries 35.8 uA and the other 7.5 uA.

The attempts, each on copies of the run folders of the new spec run above (schematic cells, the
folded offset loop) with ngspice on one thread, at slow_cold, code 42, 85 C and 0 mV, at
slow_cold, code 42, -40 C and +20 mV, and gain_steps at the three corners; attempt 1 also with
``signoff sim`` on a copy of the project for the benches that its row names:

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - Attempt
     - 85 C, MHz
     - -40 C, +20 mV, MHz
     - smallest step, dB
     - code 0 gain, dB
     - other benches
   * - as built
     - 19.97
     - 18.45
     - 0.938
     - 0.47 to 0.67
     -
   * - 1: sinks at 80 uA (coarse, L 2 um) and 60 uA (fine, L 2.5 um), same Vdsat
     - 22.65
     - 23.75
     - 0.288
     - 2.85 at fast_hot
     - channel_ac at every corner, codes 0 and 42, -20, 0 and +20 mV, -40 and 85 C, all at least
       22.54 MHz; vi_loop 53.8 deg; noise 33.0 nV/rtHz; levels 0.059 V; power 5.56 mW
   * - 2: coarse sinks 240 um and 320 um wide at L 4 um (60 and 80 uA)
     - 21.08 and 21.76
     - 21.47 and 22.51
     - 0.389 and -0.170
     - 1.03 and 1.55 at fast_hot
     -
   * - 3: coarse 320 um (80 uA), fine 240 um (60 uA), coarse centre resistor 4.563 um long
       for the 20 to 21 step
     - 22.74
     - 23.92
     - 0.833
     - 1.53 to 2.14
     - the span from code 0 to 42 falls to 39.5 to 40.9 dB

The sinks' output conductance at the force node adds to 1/R2, and it counts most at the low-gain
taps, where R2 is largest: with ideal 38.3 uA sinks in place of the coarse sinks, the coarse stage
at 0 dB loses 1.34 dB at typical, and ideal sinks at twice the current lower it by a further
0.25 dB, so the rise of the low-gain settings with the sink current comes from that conductance
and not from the current. Attempt 1 met the bandwidth everywhere and lost the gain step; attempt
2, coarse alone, stays short of 22 MHz at 85 C and still loses the step; attempt 3 meets every row
that was run but lifts the low end of the gain range by up to 1.7 dB, so it was not taken. The
circuit is as before, and the row stays in signoff/pending. A sink with more output resistance in
the same 0.29 V (a longer, much wider device, with its drain capacitance on the V-I loop, or a
regulated cascode) is what remains.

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

**The levels bench judged diodes and misread two netlists.** Its first runs judged every
diode-connected device against 50 mV past vdss, which a diode cannot fail in a meaningful way
(the core's sink-level diode and the loop's lift diode read 37 mV at fast_hot). On the schematic
it stopped because signoff's netlist repeats the miller_amp cell unchanged, and on the redrawn
layout it judged the lift diode, which the extraction writes with drain and source the other way
round. Diodes are now counted apart by their connection (a gate tied to either channel
terminal), and a repeated cell is accepted only where its connections are the same.

**Bandwidth lost in the first redrawn layout.** The first redraw put every port on an edge
spine, which loaded outp and outn with about 95 fF each and the core nodes with 27 fF, and the
channel's bandwidth at slow_cold and code 42 fell to 18.0 MHz. The ports went back onto their
tracks unless they need a spine, and the bypass switches moved beside the sense strings' output
ends (3 fF and 2 fF on those nets), which gave 21.1 MHz.

**The control lines kicked the loop on the redrawn layout.** On the first redraw the loop's
control nets (loop_bypass, miller_low, the dummies' gate open and the gain switch's gate high)
ran beside its high-impedance nodes, and unequally between the halves: open coupled 22 fF into
gainp and 0.2 fF into gainn, 14 fF into xp and 2.5 fF into xn, loop_bypass 15 fF into yp and 2 fF
into yn. Every edge of these rail-to-rail lines kicked X differentially, and when the coarse
bypass opened the channel output spiked by up to 82 mV for one 20 ns sample at slow_cold, so the
settling benches read 5.3 us where the schematic reads 1 to 3 us (the whole run of commit
78856bc, SIGNOFF PASS all the same). The control nets now run in a channel of their own between
vss tracks, every device they gate has a short gate stub, and no coupling from a control net to
a signal net exceeds 0.9 fF, with the halves within 0.15 fF. The pair 17 to 42 at slow_cold then
settles in 3.18 and 2.07 us, as on the schematic.

**A whole run failed its spec check without naming the row.** An earlier whole run of this
design in CI, with the same circuits and benches but a settling time-out of 40 minutes, ended
SIGNOFF FAIL on spec after 6110 s, and the part of its output that we could read gives the
verdict but not the row. The same commit on a clean clone here (2026-12-24) passed all 34 rows
in 4188 s of spec, and the whole run ended SIGNOFF PASS in both configurations in 4967 s.
Its run folders show the likely cause. Most settling transients took 9 to 10 minutes, but the
step back of mismatch sample 1 took 23.5 minutes and its bench 35 minutes in all, against a
bench time-out of 40 minutes, and a run that can't finish fails its check; on a slower or busier
machine that bench runs out. The bench then got its two step transients side by side, one
ngspice each, which gives the same figures to the digit (they now run one after the other again,
see Sign-off time). In the next whole run (stopped by hand
after the settling bench) that sample's step back still took 35.8 minutes with the cores
shared, and its bench 37.6 minutes. The settling benches' time-out is now 80 minutes, and the
whole run of commit ad2f701 passed in 5479 s, with the datasheet table's figures and those of
the settling and levels benches equal to the earlier run's to the digit;
the slow sample's transient is the simulator's own time-step control on that die, and we found
nothing in its log beyond the usual gmin and source stepping of its operating point.

**The layout fault's build extracted the faulty layout.** ``make layout`` first also extracted
and folded the offset loop. The drawn block's planted fault (a cut feedback track) is built with
``make -B layout``, and the extraction refuses a layout that no longer matches the schematic, so
the fault's build failed, which is no catch, and the whole run of commit f0d7ac0 ended SIGNOFF
FAIL for the offset loop. The extraction and fold are now a target of their own, ``make folded``,
which the channel's benches and ``make signoff`` ask for.

Levels
------

The levels bench (lulvga/levels_bench.py) flattens the channel down to the kit's MOS devices,
the offset loop's from its extracted layout, and reads each device's vds and vdss from PSP at one
operating point. It leaves out, by their connections, devices gated by a control port or by an
inverter on one, devices gated by a rail, dummies and diode-connected devices (a diode cannot
leave saturation, and the extraction writes some with drain and source the other way round), and
by name the bias cell's start-up, which is off or in triode once the bias runs (bias_startup
covers it). It judges the other devices, the bias cell's mirrors included, and the Miller
outputs' distance to either rail. Its rows, levels_saturation (vds at least 50 mV past vdss) and
levels_miller_room (at least 0.1 V), are judged at codes 0, 21 and 42 with -20 and +20 mV of
input offset. From the whole run of 2026-12-24 (.ci/run on a clean clone of commit ad2f701),
offset loop extracted (920 devices judged, 241 left out), figures in V:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure, worst of the codes and both signs
     - typical
     - slow_cold
     - fast_hot
   * - Saturation margin, code 0
     - 0.089
     - 0.083
     - 0.074
   * - Saturation margin, codes 21 and 42
     - 0.075
     - 0.066
     - 0.058
   * - Miller outputs from the rails, code 0
     - 0.572
     - 0.509
     - 0.626
   * - Miller outputs from the rails, codes 21 and 42
     - 0.311
     - 0.220
     - 0.394

The worst devices are the offset loop's return sinks at typical and slow_cold (its Gm tail at
slow_cold and code 0) and the Miller amplifiers' input pair at fast_hot; the sign of the offset only swaps the two halves. Codes 21
and 42 read alike, because the coarse stage at 21 dB holds the largest correction in both.

The bench's first run on the first cut found, besides the clipped loops at 20 mV, the CMFB tail
11 mV short of saturation at fast_hot with no offset and the Miller input pair's mirror side
14 mV past its vdss there; both are mended (section Offset loops over ±20 mV). The fixed-bound
levels deck that it replaced never judged a device against its own vdss, and its sense-tap
margin was its own input less 0.15 V (design review F13).

Noise
-----

With the offset loop redesigned for ±20 mV, the noise bench gives 30.6 nV/rtHz at 1 MHz and code 42
at typical, 27.1 at slow_cold and 33.3 at fast_hot (signoff sim signoff/lulvga.toml noise,
2026-12-23, offset loop extracted), against the stretch limit of 25. The loop's injected noise
grew with its Gm (section Offset loops over ±20 mV, with its contributions from the schematic).
The rest of this section is the first cut's, where the V-I op-amp was made quieter.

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

With the offset loop redesigned, HD3 at 0.4 Vppd out and 2 MHz reads -54.5 dBc at code 0 and
-50.35 dBc at code 42 at slow_cold, -58.0 and -61.5 at typical and -54.9 and -57.7 at fast_hot
(signoff sim signoff/lulvga.toml distortion, 2026-12-23, offset loop extracted), so the stretch
row's -50 dBc is met at every corner, by 0.35 dB at slow_cold and code 42. The common-gate
injectors now run at a third lower current density (section Offset loops over ±20 mV); we did
not separate how much of the gain at slow_cold comes from them. The rest of this section is the
first cut's analysis and its three attempts.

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
  injectors, 8.6 kohm at typical for 10 kohm drawn).
* ``model_offset_loop.sp``: the extracted offset loop at its stage's levels, with the core nodes
  held. A DC sweep of the sense input gives Gm, the Miller gain at DC and the Miller swing, and
  at 5 kHz the current into the sense input gives R and X's capacitance in each mode. C1 and Cx
  come from the two modes' capacitances and Miller gains. ``.noise`` of the injected current
  gives the loop's noise.
* ``model_opamp_noise.sp``: a V-I op-amp's input noise, open loop for AC.

The bench then runs the channel bench's own deck at codes 0 and 42 and prints the model's error
on the high-pass corner, the row model_agreement. The parameters go to model_parameters.json in
the run folder.

From ``make model-records`` of 2026-12-24 (records/records.toml, bench model_records, offset
loop extracted, every tap measured; the two stages' parameters agree to 0.1 %, the coarse
stage's are given):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter or record
     - typical
     - slow_cold
     - fast_hot
   * - Gm (mS)
     - 3.46
     - 2.87
     - 4.12
   * - R1 (kohm)
     - 8.60
     - 9.52
     - 7.62
   * - Abuf
     - 0.843
     - 0.851
     - 0.839
   * - L0
     - 25.1
     - 23.2
     - 26.3
   * - R (Mohm), bypass (kohm)
     - 2.38, 10.0
     - 3.46, 14.7
     - 1.56, 6.63
   * - C1, Cx (pF)
     - 5.03, 7.39
     - 5.55, 7.86
     - 4.52, 7.06
   * - Miller gain, high and low
     - 69.4, 1.24
     - 69.1, 1.22
     - 67.8, 1.28
   * - Miller closed-loop pole at high gain (kHz)
     - 402
     - 313
     - 528
   * - Channel corner, model and transistors, code 42 (kHz)
     - 7.50, 7.79
     - 4.37, 4.57
     - 13.62, 14.23
   * - Corner error, worst of codes 0 and 42
     - 3.9 %
     - 4.6 %
     - 4.5 %
   * - Gain error against the 1 dB line through code 0, worst (code 42)
     - -0.74 dB
     - -0.25 dB
     - -1.11 dB
   * - Smallest and largest step
     - 0.960, 0.996 dB
     - 0.989, 0.998 dB
     - 0.938, 1.000 dB
   * - Input noise at 1 MHz, code 42, model and transistors (nV/rtHz)
     - 29.8, 30.6
     - 26.4, 27.1
     - 32.3, 33.3
   * - Input noise, 10 kHz to 10 MHz, codes 0, 21 and 42 (uV rms)
     - 1093, 113, 88.8
     - 938, 96.9, 77.2
     - 1225, 127, 97.7
   * - Settling, slowest of the 43 by 43 code pairs
     - 2.07 us (19 to 42)
     - 3.33 us (14 to 42)
     - 0.78 us (21 to 42)
   * - Code pairs over 8 us, over 10 us, unsettled
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - Settling, 5 to 35, model and transistors (us)
     - 0.77, 0.77
     - 2.26, 1.03
     - 0.58, 0.57
   * - Settling, 21 to 20, model and transistors (us)
     - 0.34, 0.66
     - 2.04, 2.92
     - 0.31, 0.42
   * - Settling, 0 to 42, model and transistors (us)
     - 2.07, 1.99
     - 3.33, 3.17
     - 0.67, 0.68

The transistor figures in the table are from the whole run of 2026-12-24 (commit ad2f701). The
gain steps of the model agree with the gain_steps bench to 0.01 dB. The model reads the noise
about 3 % low, because it leaves out the cores' current sources and the buffers, and the corner
about 4 % low. model_gain.csv and model_settling.csv in each run folder hold the gain of every
code and the 43 by 43 settling times.

The settling record is a ranking, not a bound. Its slowest pairs at every corner are steps into
code 42, where the loops hold their largest correction: from the coarse stage's 0 dB codes (14
to 20, within 1 ns of each other) at typical and slow_cold, and from codes 21 to 25 at fast_hot.
The model never clips its
stages and its bypass switches do not kick X; it reads the slow_cold 1 dB step across the coarse
boundary 0.9 us faster than the transistors and the 30 dB step 1.2 us slower, so a pair's rank
is only a guide. None of the 1,806 pairs exceeds 3.4 us at any corner.

``make settling-slowest-pairs`` of 2026-12-24 ran the model's three slowest pairs of each corner
on transistors (records/records.toml, bench settling_pair: the settling bench with its pair as
parameters, offset loop extracted, 20 mV of input offset, each pair and its way back), settling
times in us to the 10 mV band:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Pair
     - there
     - back
   * - typical
     - 14 to 42
     - 1.99
     - 0.66
   * - typical
     - 19 to 42
     - 1.99
     - 0.73
   * - typical
     - 20 to 42
     - 1.99
     - 0.74
   * - slow_cold
     - 14 to 42
     - 3.18
     - 1.02
   * - slow_cold
     - 15 to 42
     - 3.18
     - 1.03
   * - slow_cold
     - 16 to 42
     - 3.18
     - 1.04
   * - fast_hot
     - 21 to 42
     - 0.69
     - 0.33
   * - fast_hot
     - 22 to 42
     - 0.69
     - 0.33
   * - fast_hot
     - 23 to 42
     - 0.69
     - 0.33

Every pair settled, none by more than 0.6 mV of end error or 0.15 mV of drift over its last
5 us, and no operating point used the transient fallback. The steps into code 42 take the same
time from any code of the coarse stage's 0 dB half to within 3 ns, and the same as 0 to 42 in the
whole run. The slowest pair run on transistors is 16 to 42 at slow_cold, 3.18 us. Only these
pairs, 5 to 35, 21 to 20 and 0 to 42 with their ways back have run on transistors; the model
reads some pairs faster than the transistors (21 to 20 by 0.9 us at slow_cold), so the other
pairs rest on the model's ranking, whose slowest is 3.33 us.

The first cut's records, with its slowest pair at slow_cold unsettled after 22 us and the
variants of the sequencer that did not mend it, are in design review F8 and F10 to F12; the
cause and the fix are in the section Offset loops over ±20 mV.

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
edges alone, the detailed router took 24 s in the run below and ended after four iterations.

From ``make flow`` of 2026-12-23 on the sequencer with four loop lines (into build/flow, routed
layout with extracted wires, 67 s on one thread):

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Cells without fill
     - 305, of which 56 flip-flops, 34 port buffers, 25 buffers from the design repair,
       6 hold delay cells and 9 clock buffers
   * - Cell area without fill
     - 4,993 um² (34 % of the 14,806 um² core)
   * - Die
     - 157.8 um by 157.8 um
   * - Route violations
     - 0 (no DRC error, no antenna net or pin)
   * - Setup slack, slow
     - 38.005 ns
   * - Hold slack, slow
     - 0.353 ns
   * - Setup slack, fast
     - 39.178 ns
   * - Hold slack, fast
     - 0.142 ns

miller_low_c and miller_low_f leave from two flip-flops through port buffers of their own. A
report of the worst paths on the same 6_final.odb, in sessions set up as the flow script's,
shows that the reset sets both worst figures: the recovery check of rst_n at the coarse_hi
flip-flop for setup at the slow corner, and the removal check of rst_n at a code register
flip-flop for hold at the fast corner. The flow's own final report, which times both corners
in one session on the nominal wires, gives 38.032 ns and 0.137 ns, within 27 ps of ours. The
timing sessions report no slew, capacitance or fanout limit (in the same sessions by hand none
was violated), and the flow's GDS, KLayout DRC and LVS are not run.
