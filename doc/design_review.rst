Design review
=============

The plan was reviewed before design work by reading and hand calculation, against the
specification's binding rows at the worst corner. Each finding below was worked through a
concrete case, and the plan was changed before any circuit was drawn. The last column names
what in this project exercises the case; where that is not yet built, it stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At slow_cold a PMOS injection pair with its gates at X (0.29 V) has its source near
       0.84 V while the core node sits at 0.79 V, so the pair runs out of Vsd and reverses at
       the positive peak (HD3 near -20 dBc, R1 shunted).
     - blocks HD3, gain and corner
     - The injection is folded. The PMOS pair drains into NMOS return sinks at a fold node
       near 0.25 V, and NMOS common-gate devices carry the difference current into the R1
       nodes.
     - levels_saturation (every device against its own vdss), the distortion and
       gain_steps benches
   * - DR2
     - An end-driven string senses a tap at 0.089 of the end voltage at code 42, so a
       200 MHz op-amp closes the V-I loop near 18 MHz and the channel lands near 11 MHz.
     - blocks bandwidth
     - Force-and-sense taps. A force switch joins the follower source to the selected tap
       and a sense switch joins the tap to the op-amp, so the feedback factor stays at or
       above 0.75 and the switch resistance stays out of the gain.
     - vi_loop at codes 0 and 42, channel_ac at code 42
   * - DR3
     - With a buffer gain near 0.85 per stage the codes span -2.8 to 39.2 dB, and 0.4 Vppd
       out at code 0 needs 0.55 Vppd in.
     - margin
     - Every R2 tap includes the measured buffer gain, R2(g) = Abuf 2 R1 10^(-g/20).
     - gain_steps prints the absolute gain at codes 0 and 42; distortion at code 0
   * - DR4
     - A Miller amplifier whose output shares X's 0.29 V common mode has only ±3.8 mV of
       input range, against 1.7 to 2.5 mV sigma of offset at X, so about 7 % of channels
       clip a loop with no input offset and lose the Miller multiplication.
     - blocks corner and gain steps on affected dies
     - The Miller output common mode sits near mid-supply (C1 blocks the DC), and the Miller
       and Gm pairs are sized for 0.5 mV sigma each. A 20 mV input offset still exceeds the
       range at codes 21 to 42; the datasheet states the tracking range.
     - highpass_corner_mismatch row (10 samples, codes 0 and 42); levels_miller_room row
   * - DR5
     - Tracking mode holds the correction as charge C1 (1+A) X. Entering low gain multiplies X
       by about 48 and the restore divides it again, so the settling done at low gain is
       lost; with a 2 us restore a die with 2 mV at the Miller input is still 23 mV off at
       10 us.
     - blocks settling on mismatched dies
     - The sequencer keeps the low-gain window to a few clock cycles and then holds the sense
       resistors bypassed at high gain for a restore window sized at slow_cold for the
       two-stage cascade.
     - settling at every corner and the settling_mismatch row (5 samples)
   * - DR6
     - With the bypass closed and Y clipped the offset loop crosses over near 27 MHz (46 MHz at
       fast_hot) against core and buffer poles near 80 to 100 MHz, about 42 to 45 degrees.
     - margin
     - R_byp is sized for 45 degrees in the restore mode with Y free and with Y clipped.
     - offset_loop bench: tracking, low-gain and restore with Y free and clipped
   * - DR7
     - At 1 MHz the Miller amplifiers' input noise appears at X and is multiplied by
       Gm R1/G1 of about 1.6; with 30 uA per Miller op-amp the total is 27 to 35 nV/rtHz, and a
       10 kohm Rg alone adds 23 nV/rtHz.
     - stretch row
     - Stage-1 Miller op-amps get 80 uA input tails and Rg is at most 1 kohm.
     - noise bench at code 42, with its main contributions listed in the design notes

A second review of the plan, again by reading alone, found two more cases. Both held for the
plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR8
     - The Miller gain 1 + 2Rf/Rg has a common-mode gain of 1, so with C1 blocking only the
       differential path Y rests at X's 0.29 V. At slow_cold one side then clips at about
       3 mV at X, near 2.5 sigma of offset.
     - blocks corner on affected dies
     - A matched sink on each inverting input draws about 6 uA through Rf and lifts Y by about
       0.31 V in both gain modes. The sink current follows the supply, so Y rests near vdd/2 at
       every corner (F6 below).
     - levels_miller_room row (codes 0, 21 and 42 at ±20 mV); the highpass_corner_mismatch row
   * - DR9
     - The Miller amplifier's margin is planned in its Rf/Rg network alone, but C1 returns Y
       to X as well, which raises the feedback factor to about 1.75 at low gain.
     - margin
     - The miller_amp bench cuts both Miller outputs inside a generated copy of offset_loop,
       so Rf/Rg, C1 and the X loads are all in the loop, in every mode.
     - miller_amp bench (high, low, restore and common mode)

A review of the built first cut read its netlists, logs and waveforms. Its findings are
numbered F1 to F7. F8 came from the model's settling record over every code pair, run again on
transistors.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Operating points came from ngspice's 10 us transient fallback in gain_steps (16 of 43
       codes at slow_cold), settling, offset, power, noise, vi_loop and offset_loop. The
       fallback ends long before an offset loop with a 25 us time constant has settled.
     - figures not trustworthy
     - A rhigh leaker keeps the bias's pbias diode conducting while ngspice steps gmin and the
       sources, weak NMOS keepers hold the fine stage's sense nodes and outer taps until a tap
       is selected, and the benches that judge small signals or levels put 10 Gohm from each
       node to ground, which converges every code at slow_cold and, by scaling, moves X's common mode by
       about 1.4 mV. The static benches deselect the fallback, so an operating point that
       fails also fails its row. The offset and settling benches settle the loops in a
       transient of their own where the fallback would run, and the offset bench carries the
       shunt too.
     - every bench with an operating point; the whole run's notes
   * - F2
     - A state with both Miller outputs near 0.05 V was found by an operating point with the
       Miller amplifier broken; whether power-up reaches it was not simulated.
     - blocks corner and offset if reached
     - None needed in the circuit. The channel was simulated from a dead supply with the
       sequencer's reset running, and it reaches its intended point.
     - power_up bench and its four rows (three corners and five mismatch samples)
   * - F3
     - The settling bench judged the up step against a second channel held at the new code.
       Under mismatch that channel drew its own devices, and at typical it read 3.9 to
       4.7 mV where the operating point gives 5.3 mV.
     - figure not trustworthy
     - Each step is judged against an operating point of the same netlist and sample at the
       new code, from a run of its own, and the bench prints the drift over the last 5 us and
       the end error of each judged window.
     - settling bench (settling_typical, settling_mismatch)
   * - F4
     - settling_mismatch read 13.06 us in one of five samples, judged against the wrong
       reference.
     - limit missed
     - With the reference of F3 every sample settles within 4.1 us, on the extracted core.
     - settling_mismatch row, five samples
   * - F5
     - HD3 at fast_hot and code 0 read -39.5 dBc. The core's follower sinks (W/L 20) left
       saturation at the trough of the signal, where the force node falls to 0.19 V.
       Restoring the old sinks one block at a time at fast_hot gives -40.9 dBc with the old
       core sinks and -50.7 dBc with the old buffer sinks, against -61.8 dBc with both new.
     - limit missed
     - The core sinks went to W/L 40 (160/4 um) and the buffer sinks to W/L 24, for a Vdsat
       below the trough at fast_hot.
     - hd3 row at every corner, codes 0 and 42
   * - F6
     - The Miller sinks were a fixed mirror of the loop's bias, whose current scales as
       1/(mobility·R). At slow_cold Y rested at 0.45 V against a centre of 0.54 V, so the low
       side lost 54 mV of swing and the input range fell to ±8.7 mV.
     - margin
     - The sinks mirror (vdd - Vlift)/Rrep from a resistor of Rf's own rppd into a diode near
       weak inversion, so Y - X = 0.32 (vdd - Vlift). With the extracted core Y rests at 0.603,
       0.548 and 0.666 V at typical, slow_cold and fast_hot, within 8 mV of vdd/2, and the
       input range is ±9.9 mV at slow_cold.
     - ``make levels`` and the levels rows (Miller rest level and room at each corner)
   * - F7
     - The fold node sat at 0.332 V at typical, 2 mV inside the Gm pair's 0.45 V Vsd bound,
       and at 0.423 V at fast_hot, 144 mV inside it.
     - margin
     - The common-gate bias resistor went from 30 to 15.6 kohm, and the return sinks from
       l=4u to l=2u so their Vdsat leaves room beneath. With the extracted core the fold node
       sits at 0.202, 0.164 and 0.246 V, with 130, 232 and 32 mV to the bound and about 60 mV
       above the sinks' Vdsat.
     - ``make levels`` and levels_saturation (return sinks and injectors against their vdss)
   * - F8
     - A step from code 21 to 20 with 20 mV of input offset at slow_cold leaves 11.8 mV at the
       output 22 us later. The fine stage's Miller output clips in the low-gain window and has
       not recovered when the restore window closes, and opening the bypass kicks X by a
       further -0.9 mV.
     - beyond the specification's step
     - Fixed in the drawn cell with F9 and F10: the fine stage's Miller output no longer clips,
       and the step settles in about 3 us at slow_cold.
     - row settling_21_20 at every corner

A review of the whole run of commit 053642c read its netlists, logs and waveforms over the offset
loops' whole envelope: 20 mV of input offset of either sign, every code pair and every corner.
Its findings are F9 to F15. The loop was then redesigned (design notes, Offset loops over
±20 mV), and the control interface changed, so the changed plan went to a further review (R1 to
R5 below) before the logic was designed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F9
     - With 20 mV of input offset at code 35 the slow_cold operating point had the coarse X at
       17.2 mV and its Miller outputs at the rails (1.03 V differential on 1.08 V), against a
       Miller input range of ±9.9 mV. The X that a stage of gain G needs is G Vos/(1+L0), and
       L0 was 11.8. The corner at code 42 read 32 to 50 kHz with 20 mV.
     - blocks the corner and levels rows at ±20 mV
     - L0 raised to about 25 (Gm 3.5 mS from a 500 uA tail), the Miller gain taken to 70 and
       the sense string to 2.4 Mohm to hold the corner. At slow_cold and code 42 the coarse X
       is 9.2 mV and the Miller outputs sit at 0.22 and 0.86 V with 20 mV (extracted core,
       make tracking-range of 2026-12-24).
     - rows highpass_corner_offset (codes 0 and 42, -20, 0 and +20 mV) and levels_miller_room
   * - F10
     - 21 to 20 at slow_cold left 11.8 mV after 22 us. The restore time constant was 1.9 us,
       1.05 us of it the Miller amplifier's closed-loop pole, and the two stages restored in
       cascade; the fine stage's Miller output clipped and crawled back.
     - blocks settling of every code pair
     - The restore time constant is 0.75 us at slow_cold: the Miller first stage at twice the
       current (pole 307 kHz), and the bypass at R/240 (0.24 us). The lower C1/(C1+Cx) of a
       4 pF X load keeps the Miller amplifier's margin at the higher gain-bandwidth.
     - rows settling_21_20 and settling_0_42 at every corner; make settling-slowest-pairs
   * - F11
     - Both stages shared one miller_low and one loop_bypass, so their restores ended together
       and whatever the coarse stage left when its bypass opened reached the output through the
       fine stage's full gain.
     - margin on every step that moves the coarse stage
     - Each stage has its own pair of lines. Every change holds both Miller amplifiers at low
       gain (R1), and the coarse restore ends 3 us before the fine one, which absorbs its
       residue and its bypass switches' charge.
     - sequencer_tb (four lines, all 27 bits at every clock); settling rows
   * - F12
     - The specification's 5 to 35 step passed partly because the coarse loop was clipped at
       code 35, so only the fine stage restored; at slow_cold it ended 4.0 mV off and still
       drifted 1.2 mV over its last 5 us.
     - figure not trustworthy
     - With F9 fixed the coarse loop tracks at 20 mV and both stages restore. The step settles
       in about 1 us at every corner, with less than 0.3 mV of end error.
     - settling, settling_typical and settling_mismatch rows
   * - F13
     - The levels bench belonged to no row and held fixed bounds, its sense-tap margin was its
       own input less 0.15 V, and it ran at code 42 with no offset.
     - check that cannot fail
     - The levels bench judges every device of the channel against its own vdss (switches,
       keepers, dummies, diodes and the bias start-up counted apart), and the Miller outputs'
       room to the rails, at codes 0, 21 and 42 with -20 and +20 mV. Its first run found the
       CMFB tail 11 mV short of saturation at fast_hot with no offset, now fed from a level of
       its own.
     - rows levels_saturation (at least 50 mV) and levels_miller_room (at least 0.1 V)
   * - F14
     - With 20 mV of input offset the bandwidth at code 42 reads 18.4 MHz at slow_cold, against
       21.1 MHz with none (extracted core). The coarse stage at 21 dB carries the offset as DC
       current Vos/R2 of ±14 uA in its followers, whose sinks run at 22 uA at slow_cold, so one
       follower drops to 7.5 uA and a quarter of the other's gm; the coarse stage loses 0.8 dB
       at 20 MHz.
     - beyond the specification's rows (bandwidth is specified at 0 mV)
     - None yet: it is in the coarse V-I core, where more follower current trades against the
       sinks' headroom at the fast_hot signal trough (F5) and the V-I margin. Stated in the
       datasheet and listed in signoff/pending.
     - channel_ac at vos=20m (the highpass_corner_offset row's runs print bw_mhz)
   * - F15
     - On the first redrawn layout the loop's control nets coupled up to 22 fF into its
       high-impedance nodes, unequally between the halves; the output spiked by up to 82 mV for
       one 20 ns sample when the coarse bypass opened, and the settling rows read 5.3 us.
     - margin
     - The control nets run in a shielded channel of their own with short gate stubs: at most
       0.9 fF into any signal net, halves within 0.15 fF.
     - settling rows on the extracted layout; make settling-slowest-pairs

The changed plan (per-stage lines, the sequencer's rules, the analog budgets behind them) was
reviewed by reading and hand calculation, with the built design's recorded figures, on the
steps 21 to 20 and 0 to 42 at slow_cold, fine-only steps (22 to 42, 5 to 6), changes inside a
window (21, 20, 19; 22, 42, 20; 21, 20, 21), reset and codes above 42. Those cases worked
through the plan; it found the faults below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The plan pulsed only the stages whose input changed, so a fine-only step (22 to 42) held
       the coarse Miller amplifier in tracking. The specification holds both Miller amplifiers
       at low gain after each change.
     - blocks the sequencer's row as specified
     - Every change starts both stages' sequences on the same clock; the stages differ in
       restore length only (100 and 160 clocks).
     - sequencer_tb and reset_test; settling rows
   * - R2
     - The testbench's third-code runs had no coarse change arriving inside a fine window, so a
       slip in the new trigger rule would pass, and the planted fault edited lines that the
       change renames.
     - check that cannot fail
     - Runs (20, 19, 40), (20, 21, 22) and (22, 30, 20) at every clock of every window, a cycle
       model of all 27 bits, an elaboration check that the fine restore is the longer, and the
       planted fault rewritten (fine restore one clock long, 5230 failures).
     - sequencer_tb, fault restore_count
   * - R3
     - At L0 = 22 and A = 75 the coarse X at 21 dB and 20 mV left 1.8 mV of Miller range at
       slow_cold, 1.5 sigma of the 1.2 mV mismatch at X.
     - margin
     - A = 70 and L0 = 24 at slow_cold: 3.9 mV of range at X, about 3 sigma. Over 10 mismatch
       samples at slow_cold with +20 mV at code 42 the Miller outputs keep at least 0.127 V from
       the rails (schematic), and one sample takes the output PMOS to the edge of saturation.
     - levels rows (nominal); the recorded mismatch run in the design notes
   * - R4
     - The Miller crossover rises with the gain-bandwidth (1.4 to 1.8 times at low gain), and
       nothing showed its margin.
     - margin
     - Measured: 61 to 66 degrees over the corners on the schematic. Shortening the mirror
       loads first cost 20 degrees (design notes), so they stay 6 um long.
     - miller_stability row
   * - R5
     - 1 + L0 falls more from typical to slow_cold, so the slow_cold corner nears 4 kHz; the
       loop's injected noise rises with Gm.
     - margin
     - The corner at slow_cold is 4.55 kHz with typical near 7.7 kHz. The input noise rose from
       22.7 to 26.5 nV/rtHz to 27.1 to 33.3 (schematic), stated in the stretch row's pending entry.
     - highpass_corner rows; noise bench (stretch)
   * - R6
     - The bench clock's 20 MHz PULSE edges were breakpoints: about 80 % of a settling
       transient's time points, over spans where the sequencer had no work.
     - run time
     - The settling and power-up benches' clock runs only while a sequence can run, with the
       pulse clock's own edges, and rests low between (design notes, Sign-off time).
     - the settling bench's check of the loop lines; tests/test_bench_clock.py and the Icarus
       sequence-length test in tests/test_sequencer.py; records/side_by_side.txt
   * - R7
     - The extracted offset loop held 460 MOS devices, 413 of them exact parallel copies, so every
       channel bench solved ten times the devices of the schematic.
     - run time
     - The fingers fold into 47 kit devices with m copies and every capacitor kept
       (scripts/fold_extracted.py); the block still signs off on Magic's extraction.
     - tests/test_fold_extracted.py; records/side_by_side.txt
   * - R8
     - At slow_cold and 85 C, code 42, the bandwidth reads 19.97 MHz against the row's 20, with
       18.45 MHz at -40 C and 20 mV of input offset.
     - blocks bandwidth
     - Not fixed: three attempts with more sink current met the bandwidth but lifted the
       low-gain settings through the sinks' output conductance (design notes, Bandwidth over the
       temperature range).
     - bandwidth row, in signoff/pending
   * - R9
     - HD3 misses -50 dBc on the slow process at 1.08 V, 85 C; input offset with mismatch lowers
       the code-42 bandwidth further.
     - documents
     - README and datasheet state where both rows miss.
     - no bench runs either case; bandwidth_input_offset in signoff/pending
