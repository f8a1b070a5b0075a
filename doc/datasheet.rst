lulvga datasheet
================

lulvga is a programmable gain amplifier for one I or Q channel of a direct-conversion receiver's
baseband, on IHP SG13G2 at 1.2 V. It gives 0 to 42 dB in 1 dB steps, at least 20 MHz of bandwidth
into 1 pF differential, and removes DC offset with a continuous-time loop in each of its two
stages. The channel (``lulvga_channel``, SPICE) and its sequencer (``lulvga_sequencer``,
SystemVerilog) are delivered together: the sequencer decodes the gain code and runs each offset
loop's fast-settling windows after a change.

.. code-block:: text

              coarse stage (0 / 21 dB)                fine stage (0 to 21 dB)
   inp  --->  V-I op-amps -> core -> buffer  ---->  V-I op-amps -> core -> buffer  --->  outp
   inn  --->        R2 taps   R1   |    |               R2 taps   R1   |     |      --->  outn
                           ^-- offset loop <-+                      ^-- offset loop <-+
                           (R, C1 x Miller gain, Gm)                 (R, C1 x Miller gain, Gm)

   code[5:0], clk, rst_n ---> lulvga_sequencer ---> coarse_hi, fine_sel[21:0], miller_low, loop_bypass
   bias (beta multiplier with start-up) feeds both stages

Each stage is a V-I converter: an op-amp forces the input across the selected tap pair of the R2
string, and the current flows through a source follower into the load R1. An NMOS follower
buffers the core node. The stage gain is Abuf·2R1/R2, so only the tap changes with the code. Each
offset loop senses the stage output through R (1 Mohm of rhigh per side) into a node X, whose 5 pF
cmim capacitors are multiplied by a Miller amplifier of gain about 88, and a folded PMOS pair
injects the correction into R1. After every code change the sequencer drops the Miller gain to
about 1.2 for 200 ns and then closes a bypass of R for 8 us, so the loop sheds the charge of the
old setting quickly. The offset loop with its two Miller amplifiers is drawn (43,240 um²).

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
   * - miller_low
     - logic input
     - both Miller amplifiers at low gain
   * - loop_bypass
     - logic input
     - both sense resistors bypassed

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
   * - coarse_hi, fine_sel[21:0], miller_low, loop_bypass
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
   * - Input offset for the rated high-pass corner (code 42)
     - -10
     -
     - 10
     - mV

The benches drive the input through 1 kohm per side and the logic through kit buffers. The
corners are typical (tt, 1.2 V, 27 °C), slow_cold (ss, 1.08 V, -40 °C, worst resistors and
capacitors) and fast_hot (ff, 1.32 V, 85 °C, best resistors and capacitors).

Electrical characteristics
--------------------------

All figures come from the whole run ``signoff run signoff/lulvga.toml`` of 2026-12-23 (.ci/run
on a clean clone of commit 053642c), over the three corners, and the table is written from its
run folders by ``make datasheet-table``. "extracted core" means the channel with its offset loops
simulated from the drawn layout (capacitance only) and the other blocks on their schematics. Rows
over mismatch give the least and greatest sample and no typical value.

.. include:: datasheet_characteristics.rst

The input noise misses the specification's stretch goal of 25 nV/rtHz at fast_hot, and HD3 at
slow_cold misses its stretch goal of -50 dBc. Neither gates a release.

From the model, which takes its parameters from block runs at each corner (``make
model-records`` of 2026-12-23, offset loop extracted; see the design notes for how it compares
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
     - 770 uV rms
     - 707 uV rms
     - 832 uV rms
   * - Input noise, 10 kHz to 10 MHz, code 21
     - 87 uV rms
     - 79 uV rms
     - 94 uV rms
   * - Input noise, 10 kHz to 10 MHz, code 42
     - 71 uV rms
     - 65 uV rms
     - 76 uV rms
   * - Settling, slowest of all 43 by 43 code pairs
     - 3.8 us (21 to 20)
     - 9.4 us (0 to 40)
     - 2.4 us (21 to 20)

The model's settling is a ranking of the code pairs and not a bound: on transistors the 30 dB
step takes 1.6 to 2.1 times as long as in the model.

Gain and response
-----------------

.. image:: gain_vs_code.png

.. image:: response.png

At code 0 the response peaks about 3 dB above its passband near 75 MHz, where the two
cascaded V-I loops are near their crossover, so its -3 dB bandwidth reads far above the
20 MHz that the specification asks for. The peaking is 0.35 dB at code 21 and 0.14 dB at
code 42 (channel_ac at typical, 2026-12-23).

Sequencer timing
----------------

The code is sampled on the rising edge of clk. The switches take the new setting on the next
rising edge, so they follow the code one to two clock periods after it changes (50 to 100 ns at
20 MHz). On that edge miller_low is asserted for 4 clocks (200 ns), then loop_bypass alone for 160
clocks (8 us). A code change inside either window starts the sequence over, and a change that
decodes to the same setting (for example 50 to 63) starts nothing. Reset sets code 0 and runs the
sequence once, so the channel must be given 8.3 us after reset is released before its offset is
within specification. The output is within 10 mV of its new operating point within 10 us of a
30 dB step (code 5 to 35 and back) at every corner with 20 mV of input offset (see the table).
This does not hold for every code pair. A step from code 21 to 20, where the coarse stage
switches down, settles in 4.95 us at typical, but at slow_cold it leaves 11.8 mV at the output
22 us after the step, which the tracking loop removes with a time constant of about 56 us
(recorded bench settling_worst_pair of 2026-12-23, see the design notes).

.. image:: settling.png

The sequencer has been through the kit's stock OpenROAD flow (``make flow``, 2026-12-23): 246
cells in 4,013 um² without fill, routed with no violation, and with 5 % derates a worst setup
slack of 38.3 ns (slow corner) and a worst hold slack of 0.10 ns (fast corner) at 20 MHz. The
timing assumes that code and rst_n change at most 10 ns after a rising clock edge, and it leaves
10 ns of each period to the switch drivers.

Tracking range
--------------

With the Miller amplifiers linear, the high-pass corner is set by R, C1 and the Miller gain. A
large input offset leaves a large correction at X, and once a Miller amplifier clips its stage's
corner rises toward (1+L0)/(2π·R·C1). The corner holds within 2.3 % up to ±10 mV of input offset
at code 42 at every corner; at 13 mV it starts to rise, and at 20 mV it is 32 to 50 kHz. At code 0
the corner does not move over the whole 20 mV.

.. image:: tracking_range.png

Layout
------

The offset loop (``offset_loop``, both Miller amplifiers, C1, R and its bypass, the Gm pair and
its fold) is drawn in 43,240 um² and passes the kit's DRC and LVS. Both stages use this cell.

.. image:: offset_loop_layout.png
