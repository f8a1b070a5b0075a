Offset loop layout
==================

The offset loop (offset_loop with its two miller_amp instances) is the one drawn block. A
single script places the kit's device PCells (sg13_lv_nmos and pmos, rppd, rhigh, cmim, ntap1
and ptap1) at exactly the schematic's sizes and draws every wire and via itself, and
``make layout`` writes the GDS to build/gds/offset_loop.gds. The cell is flat: the Miller
amplifiers are not subcells, and their inner nets carry the instance name (xampp_first). Its
origin is its lower left corner.

.. image:: offset_loop_layout.png
   :width: 400

Floorplan
---------

Devices stand in rows, and the capacitors lie over the rows on Metal5 and TopMetal1. Where a
row holds both halves of the loop, the n half mirrors the p half about the middle, and shared
devices stand between them. From the bottom up:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Row
     - Contents
   * - Return sinks
     - Mretp and Mretn as 8 units each (w=52.8u, ng=4), ABBA order, a tap after every two
       units, a dummy at each end
   * - NMOS
     - at each end a Miller reference, driver and common-gate injector; in the middle the bias
       diodes and the level sinks around their diode, with room at the sinks' right so that they
       mirror each other about the middle
   * - Mirror loads
     - each Miller amplifier's two loads as 2 units each (w=48u, ng=4), ABBA order, a tap
       between units
   * - PMOS
     - at each end a Miller source, tail and diode; in the middle the Gm tail as 3 units
       (w=150u, ng=15) with the PMOS bias, all in one vdd well
   * - Gm pair
     - Mgmp and Mgmn as 10 units each (w=56u, ng=2), ABBA order with end dummies, in a well
       of its own on the tail
   * - Input pairs
     - a row for each Miller amplifier: 10 units per side (w=40u, ng=4), ABBA order with end
       dummies, in a well on its own tail
   * - Resistors
     - Rsp and Rsn interleaved, in two halves on either side of Rfp and Rfn, which are
       interleaved too, every group with a dummy at each end; beside the sense strings'
       outer ends the bypass switches with their dummies, Rbyp, Rg and Rzero; at the right end
       both inverters (their PMOS in a vdd well of their own), the gain switch, Rlow with end
       dummies and Rfold
   * - Lift
     - Rrep (0.5u by 151u), lying down
   * - Over the rows
     - Cxp, Cfp, Cfn, Cxn in one line, then C1p and C1n, then the two Cc, each pair mirrored
       about the middle

With an even number of units per side, the two devices of every ABBA group have the same
centroid. The sense strings run in opposite directions, outp's from the left end and outn's
from the right, so that the two halves mirror each other; interleaved, their centroids are one
segment pitch (2 um) apart, and the feedback resistors' likewise. The control devices and Rlow
sit at the right end with as much room left free at the left, so that the sense and feedback
groups are centred.

End dummies have every terminal on their well or on vss, so LVS drops them. Taps are as tall as
their row's devices and stand close enough that every device is within the latch-up distance.
NWell runs 1.5 um past its devices, because the DRC deck derives a buried layer from NWell
and the taps' own nBuLay must fall inside it; where two rows have wells, the channel between
them is at least 8 um high.

Wiring
------

Every device pin gets a via stack to Metal3 and a short Metal3 stub straight to a Metal2 track in
the channel next to its row: gates and upper resistor ends go up, sources, drains, taps and
lower ends go down. A net that reaches more than one channel, or a capacitor, has a vertical
Metal3 spine at an edge: the p half's nets at the left, their n twins in the same order at the
right with the gain nets outermost, a shared net on the side of its pins, and the supplies at
the right. Capacitor plates leave on Metal4 straps to those spines. The top plate needs a short
TopMetal1 tongue and a TopVia1 onto a Metal5 landing, the only wiring above Metal5.

In each channel half the lanes hold, from the bottom, the shared nets, the p half's nets, twins
that fit beside each other in one lane, and then the n twins in the reverse order of their p
lanes, so that every track's neighbours mirror its twin's.

The four control nets swing rail to rail: loop_bypass, miller_low, open (the bypass dummies'
gate) and high (the gain switch's gate). They run in a band of their own in the channel under
the resistor row, between the tracks of its two halves, with a vss track on either side out to
the vss spine. Every device that a control net drives has its gate pin beside its outer stripe,
going down, so its stub is a few um long and crosses the signal tracks at right angles on
Metal3; no signal stub crosses the band. The two inverters and the gain switch stand together
between Rzero and Rlow, where high is 13 um long, and miller_low and loop_bypass pass under the
n half's spines to short spines of their own at the right edge.

Every port has a pin shape and a text label: vdd, vss, miller_low and loop_bypass on their
spines (Metal3.pin), outp, outn, corep, coren, nbias and pbias on their tracks (Metal2.pin).
The stage's outputs and core nodes are kept off the spines, because the channel is sensitive
to their capacitance: with spines, outp and outn carried 95 fF each and corep and coren 27 fF,
and the channel's bandwidth at slow_cold, code 42, fell from 21.5 MHz on the schematic to
18.0 MHz. The bypass switches therefore stand beside the sense strings' output ends.

Figures
-------

From ``signoff run signoff/offset_loop.toml`` (2026-12-23, 92 seconds on 2 cores), on the
extracted layout:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Offset loop phase margin, extracted (at least 45 deg)
     - 71.9 deg
     - 89.4 deg
     - 61.8 deg

The block is 250.9 um by 267.7 um (67,157 um²). DRC finds no error, LVS matches 103 devices
and 10 ports, and the planted fault (Rfn2's lower end on invp's track) is caught by LVS. Magic
extracts 4.6 pF of wiring capacitance in all, coupling included: 346 to 351 fF on X, 254 to
256 fF on Y, 259 to 263 fF on the inverting inputs, 4 fF on outp and outn and 2 fF on corep and
coren. The two halves differ by at most 5 fF on X, Y and the inverting inputs, and by 2 fF on
the Miller amplifiers' first stages. The largest differences are on nets where they matter
little: 30 fF more on foldp, whose track in the sinks' channel runs beside the vss track, and
19 fF more on gainp, which crosses the resistor row to Rlow.

No control net couples more than 0.9 fF to any signal net of the loop, and each control net's
couplings to the two halves differ by at most 0.15 fF. The largest, from the same run's
extracted netlist:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Control net
     - Largest couplings to signal nets
   * - loop_bypass
     - bypp and bypn 0.89 fF each, yp 0.75 fF, yn 0.68 fF
   * - open
     - bypn 0.74 fF, bypp 0.73 fF, yp 0.62 fF, yn 0.59 fF
   * - high
     - gainn 0.69 fF, gainp 0.57 fF, xn 0.15 fF
   * - miller_low
     - yp 0.12 fF, xn 0.09 fF

When the control nets ran on spines and in the rows' channels beside signal tracks, they coupled
up to 24 fF to a signal net (high to tail, open to gainp 22 fF, loop_bypass to yp 15 fF), with
up to 22 fF more on one half than on the other. At slow_cold every edge then kicked the channel
output by up to 82 mV for under 20 ns, and the settling benches read 5.3 us, the time at which
the coarse bypass opens.

From ``signoff sim signoff/lulvga.toml offset_loop miller_amp channel_ac --corner CORNER
--samples 0`` (2026-12-23), with the extracted offset loop and, with ``--schematic``, on its
schematic:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - slow_cold, extracted
     - slow_cold, schematic
     - fast_hot, extracted
     - fast_hot, schematic
   * - Offset loop phase margin
     - 89.4 deg
     - 89.9 deg
     - 61.8 deg
     - 65.1 deg
   * - Miller amplifier phase margin
     - 66.4 deg
     - 66.4 deg
     - 61.4 deg
     - 61.4 deg
   * - Bandwidth, code 0
     - 193.0 MHz
     - 195.3 MHz
     - 425.5 MHz
     - 427.4 MHz
   * - Bandwidth, code 42 (at least 20 MHz)
     - 21.1 MHz
     - 21.5 MHz
     - 36.1 MHz
     - 37.1 MHz
   * - High-pass corner, code 0
     - 4.58 kHz
     - 4.56 kHz
     - 14.26 kHz
     - 14.18 kHz
   * - High-pass corner, code 42
     - 4.57 kHz
     - 4.55 kHz
     - 14.23 kHz
     - 14.15 kHz

The offset loop's worst margin is its clipped restore mode, which loses 3.3 deg at fast_hot
once drawn. The channel loses 0.4 to 2.6 % of its bandwidth, and its high-pass corner rises by
about 0.5 %.
The miller_amp bench breaks the amplifiers' loops in a generated copy of the schematic, so its
figures are the schematic's in both columns.

Every channel bench simulates the extracted core. No log of these runs shows ngspice's
transient operating point.

From ``signoff sim records/records.toml settling_pair --corner slow_cold --samples 0 --at
first=17 --at second=42`` (2026-12-23), with the extracted offset loop and, with
``--schematic``, on its schematic: the step up settles in 3.18 us and the step down in 2.07 us
on both. When the coarse and the fine bypass open, 5.3 and 8.3 us after the change, the output
lies at most 1.1 mV from its final value and moves by at most 1.2 mV, on the extracted layout
as on the schematic.

Open points
-----------

- The block's own configuration runs its bench at the three corners, with no mismatch samples.
- Density and antenna rules are not run, since the block is no finished tile.
- The capacitors lie over active devices. Their Metal5 plates shield the rows from TopMetal1,
  but the bottom plates (Y, the inverting inputs and vss) couple to the Metal3 stubs below.
- At slow_cold and code 42 the extracted channel has 1.1 MHz of bandwidth above its limit.
