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
     - ``make levels`` (fold node and core node at slow_cold), the distortion and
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
     - highpass_corner_mismatch row (10 samples, codes 0 and 42); the Miller input range is
       printed by ``make levels``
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
     - ``make levels`` prints the Miller input range (±9.9 mV at slow_cold); the
       highpass_corner_mismatch row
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
     - ``make levels`` (Miller rest level and range at each corner)
   * - F7
     - The fold node sat at 0.332 V at typical, 2 mV inside the Gm pair's 0.45 V Vsd bound,
       and at 0.423 V at fast_hot, 144 mV inside it.
     - margin
     - The common-gate bias resistor went from 30 to 15.6 kohm, and the return sinks from
       l=4u to l=2u so their Vdsat leaves room beneath. With the extracted core the fold node
       sits at 0.202, 0.164 and 0.246 V, with 130, 232 and 32 mV to the bound and about 60 mV
       above the sinks' Vdsat.
     - ``make levels`` (fold node and its margin at each corner)
   * - F8
     - A step from code 21 to 20 with 20 mV of input offset at slow_cold leaves 11.8 mV at the
       output 22 us later. The fine stage's Miller output clips in the low-gain window and has
       not recovered when the restore window closes, and opening the bypass kicks X by a
       further -0.9 mV.
     - beyond the specification's step
     - None yet: a longer restore (9.5 us) settles it in 9.80 us, with too little margin, and
       the fix belongs in the drawn cell (see the design notes). The datasheet states the
       limit.
     - recorded bench settling_worst_pair (``make settling-worst-pair``)
