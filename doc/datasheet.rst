lulvga datasheet
================

lulvga is a programmable gain amplifier for one I or Q channel of a direct-conversion receiver's
baseband, on IHP SG13G2 at 1.2 V. It gives 0 to 42 dB in 1 dB steps, at least 20 MHz of bandwidth
into 1 pF differential except on the slow process, where code 42 misses it: 19.97 MHz at 85 C, and
18.45 MHz at -40 C with 20 mV of input offset, which mismatch lowers further (whole run of
ceb3655, offset loop extracted; signoff/pending). It removes DC offset with a continuous-time loop
in each of its two stages. The channel (``lulvga_channel``, SPICE) and its sequencer
(``lulvga_sequencer``, SystemVerilog) are delivered together: the sequencer decodes the gain code
and runs each offset loop's fast-settling windows after a change.

.. code-block:: text

              coarse stage (0 / 21 dB)                fine stage (0 to 21 dB)
   inp  --->  V-I op-amps -> core -> buffer  ---->  V-I op-amps -> core -> buffer  --->  outp
   inn  --->        R2 taps   R1   |    |               R2 taps   R1   |     |      --->  outn
                           ^-- offset loop <-+                      ^-- offset loop <-+
                           (R, C1 x Miller gain, Gm)                 (R, C1 x Miller gain, Gm)

   code[5:0], clk, rst_n ---> lulvga_sequencer ---> coarse_hi, fine_sel[21:0],
                                                   miller_low_c, loop_bypass_c, miller_low_f, loop_bypass_f
   bias (beta multiplier with start-up) feeds both stages

Each stage is a V-I converter: an op-amp forces the input across the selected tap pair of the R2
string, and the current flows through a source follower into the load R1. An NMOS follower
buffers the core node. The stage gain is Abuf·2R1/R2, so only the tap changes with the code. Each
offset loop senses the stage output through R (2.4 Mohm of rhigh per side) into a node X, whose
5 pF cmim capacitors are multiplied by a Miller amplifier of gain 70, and a folded PMOS pair
injects the correction into R1 with a DC loop gain of about 25. After every code change the
sequencer drops both Miller gains to about 1.2 for 200 ns and then closes each stage's bypass of R,
for 5 us in the coarse stage and 8 us in the fine stage, so the loops shed the charge of the old
setting quickly. On the nominal die the loops track ±20 mV of differential input offset at codes 0, 21 and
42 at each corner, the codes that were run (Tracking range). The offset
loop with its two Miller amplifiers is drawn (67,157 um²).

Pins
----

Channel ``lulvga_channel``:

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Pin
     - Type
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inp, inn
     - analog input
     - differential input, common mode 0.29 V
   * - outp, outn
     - analog output
     - differential output, common mode 0.29 V, 0.4 Vppd full scale, 1 pF between them
   * - coarse_hi
     - logic input
     - coarse stage at 21 dB when high
   * - fine_sel0 to fine_sel21
     - logic inputs, one-hot
     - fine stage tap, 0 to 21 dB
   * - miller_low_c, miller_low_f
     - logic inputs
     - the coarse or the fine stage's Miller amplifiers at low gain
   * - loop_bypass_c, loop_bypass_f
     - logic inputs
     - the coarse or the fine stage's sense resistors bypassed

Sequencer ``lulvga_sequencer``:

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 20 MHz clock
   * - rst_n
     - input
     - asynchronous reset, active low
   * - code[5:0]
     - input
     - gain in dB; codes above 42 act as 42
   * - coarse_hi, fine_sel[21:0], miller_low_c, loop_bypass_c, miller_low_f, loop_bypass_f
     - outputs
     - to the channel's pins of the same names, through kit buffers (sg13g2_buf_1 in the
       benches)

Every sequencer output comes from a flip-flop, so the switches never see a decode glitch.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - °C
   * - Input common mode
     -
     - 0.29
     -
     - V
   * - Output swing, differential
     -
     -
     - 0.4
     - Vpp
   * - Load, differential
     -
     - 1
     -
     - pF
   * - Clock
     -
     - 20
     -
     - MHz
   * - Differential input offset for the rated high-pass corner
     - -20
     -
     - 20
     - mV

The benches drive the input through 1 kohm per side and the logic through kit buffers. The
corners are typical (tt, 1.2 V, 27 °C), slow_cold (ss, 1.08 V, -40 °C, worst resistors and
capacitors) and fast_hot (ff, 1.32 V, 85 °C, best resistors and capacitors).

Electrical characteristics
--------------------------

All figures come from the whole run ``signoff run signoff/lulvga.toml`` of 2026-12-24 (.ci/run
on a clean clone of commit ceb3655), over the three corners, and the table is written from its
run folders by ``make datasheet-table``. "extracted core" means the channel with its offset loops
simulated from the drawn layout (capacitance only) and the other blocks on their schematics. Rows
over mismatch give the least and greatest sample and no typical value.

.. include:: datasheet_characteristics.rst

The input noise misses the specification's stretch goal of 25 nV/rtHz at every corner (27.1 to
33.3 nV/rtHz). HD3 meets its stretch goal of -50 dBc at the three corners, with 0.3 dB to spare
at slow_cold and code 42, and misses it on the slow process at 1.08 V and 85 C. Neither stretch
row gates a release.

From the model, which takes its parameters from block runs at each corner (``make
model-records`` of 2026-12-24, offset loop extracted; see the design notes for how it compares
with the transistors):

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Record
     - typical
     - slow_cold
     - fast_hot
   * - Gain error against the 1 dB line through code 0, worst code (42)
     - -0.74 dB
     - -0.25 dB
     - -1.11 dB
   * - Input noise, 10 kHz to 10 MHz, code 0
     - 1093 uV rms
     - 938 uV rms
     - 1225 uV rms
   * - Input noise, 10 kHz to 10 MHz, code 21
     - 113 uV rms
     - 97 uV rms
     - 127 uV rms
   * - Input noise, 10 kHz to 10 MHz, code 42
     - 89 uV rms
     - 77 uV rms
     - 98 uV rms
   * - Settling, slowest of all 43 by 43 code pairs
     - 2.1 us (19 to 42)
     - 3.3 us (14 to 42)
     - 0.8 us (21 to 42)

The model's settling is a ranking of the code pairs and not a bound: on transistors the 1 dB
step from 21 to 20 takes 2.9 us at slow_cold where the model reads 2.0 us.

Gain and response
-----------------

.. image:: gain_vs_code.png

.. image:: response.png

At code 0 the response peaks 2.6 dB above its 1 MHz gain near 84 MHz at typical (71 MHz at
slow_cold), where the two cascaded V-I loops are near their crossover, so its -3 dB bandwidth
reads far above the 20 MHz that the specification asks for. At codes 21 and 42 the response
rises by at most 0.12 dB above its 1 MHz gain, at 2 to 3 MHz, and shows no peak near its band
edge (channel_ac at typical and slow_cold, make datasheet-plots of 2026-12-24, offset loop
extracted).

Sequencer timing
----------------

The code is sampled on the rising edge of clk. The switches take the new setting on the next
rising edge, so they follow the code one to two clock periods after it changes (50 to 100 ns at
20 MHz). On that edge both stages' windows start:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Clocks after the switches change
     - coarse stage
     - fine stage
   * - 0 to 3 (200 ns)
     - miller_low_c
     - miller_low_f
   * - 4 to 103 (5 us)
     - loop_bypass_c
     - loop_bypass_f
   * - 104 to 163 (3 us)
     - tracking
     - loop_bypass_f
   * - from 164
     - tracking
     - tracking

Every change of the decoded setting starts both stages' windows, including a change of the fine
tap alone, and a change inside any window starts both over. A change that decodes to the same
setting (for example 50 to 63) starts nothing. The fine stage's restore outlasts the coarse
stage's, so it absorbs what the coarse stage leaves when its bypass opens. Reset sets code 0 and
runs the sequence once, so the channel must be given 8.3 us after reset is released before its
offset is within specification.

With 20 mV of input offset the output is within 10 mV of its new operating point within 10 us of
every code change that the benches run, at every corner: the specification's 30 dB step (code 5
to 35 and back), a 1 dB step across the coarse boundary (21 to 20 and back), the widest step (0
to 42 and back), and the model's three slowest pairs of each corner, at that corner. The worst is
3.18 us, from code 16 to 42 at slow_cold (``make settling-slowest-pairs`` of 2026-12-24, offset
loop extracted). The model ranks every one of the 43 by 43 pairs (see the table above): the steps
into code 42 are its slowest, and none of its pairs exceeds 3.4 us. The other pairs have not
run on transistors.

.. image:: settling.png

The sequencer has been through the kit's stock OpenROAD flow (bench flow in the whole run of
2026-12-24 on commit ad2f701): 305 cells in 4,993 um² without fill, routed with no violation, and
with 5 % derates a worst setup slack of 38.00 ns (slow corner) and a worst hold slack of 0.14 ns
(fast corner) at 20 MHz. The
timing assumes that code and rst_n change at most 10 ns after a rising clock edge, and it leaves
10 ns of each period to the switch drivers.

Tracking range
--------------

The high-pass corner is set by R, C1 and the Miller gain as long as the Miller amplifiers stay
linear. A large input offset leaves a large correction at X, and a Miller amplifier that clips
loses its stage's multiplied capacitance. With a loop gain of about 25 and a Miller gain of 70
the correction for 20 mV at code 42 is about 9 mV at the coarse stage's X, and its Miller
outputs stay at least 0.22 V from either rail. Over -20 to +20 mV of differential input offset
the corner moves by at most 1.9 % at every corner and code (``make tracking-range`` of
2026-12-24, offset loop extracted). The range is stated for the nominal die. Over 10 mismatch
samples at slow_cold with +20 mV at code 42 (schematic), the Miller outputs keep at least
0.127 V from the rails, and one sample takes an output device to the edge of saturation, so
20 mV is about the limit of the tracking range there.

The channel's bandwidth at code 42 misses the specification's 20 MHz on the slow process at
85 C, where it reads 19.97 MHz (21.12 MHz at -40 C). With 20 mV of input offset it reads
18.45 MHz at slow_cold, -40 C and 19.44 MHz at 85 C (channel_ac, ``signoff sim`` of 2026-12-24
on commit ea1fb64, offset loop extracted). The coarse stage at 21 dB carries the offset as DC
current through its followers, and one of them runs short of bias at slow_cold; more sink
current restores the bandwidth but lifts the low-gain settings (design notes, Bandwidth over the
temperature range). Device mismatch adds to the input offset in the coarse followers, and with
both the bandwidth at slow_cold, code 42, fails by more than with the offset alone.

.. image:: tracking_range.png

Layout
------

The offset loop (``offset_loop``, both Miller amplifiers, C1, R and its bypass, the Gm pair and
its fold) is drawn in 67,157 um² and passes the kit's DRC and LVS. Both stages use this cell.

.. image:: offset_loop_layout.png
