Offset loop layout
==================

The offset loop (offset_loop with its two miller_amp instances) is the one drawn block. A
single script places the kit's device PCells (sg13_lv_nmos and pmos, rppd, rhigh, cmim, ntap1
and ptap1) at exactly the schematic's sizes and draws every wire and via itself, and
``make layout`` writes the GDS to build/gds/offset_loop.gds. The cell is flat: the Miller
amplifiers are not subcells, and their inner nets carry the instance name (xampp_first).

.. image:: offset_loop_layout.png
   :width: 400

Floorplan
---------

Devices stand in rows, and the capacitors lie over the rows on Metal5 and TopMetal1. From the
bottom up:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Row
     - Contents
   * - Return sinks
     - Mretp and Mretn as 7 units each (w=39.6u, ng=3), ABBA order, a dummy at each end
   * - NMOS
     - common-gate injectors, Miller level sinks around their diode, gain switch, bypass
       switches, bias diodes, and both amplifiers' mirror loads, drivers and references
   * - PMOS
     - Gm tail and PMOS bias in one vdd well; the Gm pair as 5 units each (w=50u, ng=2) in ABBA
       order with end dummies, in its own well on the tail
   * - Input pairs
     - each Miller input pair as 5 units per side (w=40u, ng=4), ABBA order with end dummies,
       in a well on its own tail
   * - Resistors
     - Rsp and Rsn interleaved, Rlow, then Rfp and Rfn interleaved, each group with a dummy at
       each end; Rfold, Rbyp, Rg and Rzero
   * - Lift
     - Rrep (0.5u by 151u), lying down
   * - Over the rows
     - Cxp, Cfp, Cfn, Cxn in one line, then C1p and C1n, then the two Cc, each pair mirrored
       about the middle

Dummies have every terminal on their well or on vss, so LVS drops them. Taps are as tall as
their row's devices and stand close enough that every device is within the latch-up distance.
NWell runs 1.5 um past its devices, because the DRC deck derives a buried layer from NWell
and the taps' own nBuLay must fall inside it.

Wiring
------

Every device pin gets a via stack to Metal3 and a short Metal3 stub straight to a Metal2 track in
the channel next to its row: gates and upper resistor ends go up, sources, drains, taps and
lower ends go down. A net that reaches more than one channel, or a capacitor, has a vertical
Metal3 spine at the right-hand edge. Capacitor plates leave on Metal4 straps to those spines.
The top plate needs a short TopMetal1 tongue and a TopVia1 onto a Metal5 landing, the only
wiring above Metal5. Every port of offset_loop is labelled on its spine (Metal3) or, where
it has none, on its track (Metal2).

Figures
-------

From ``signoff run signoff/offset_loop.toml`` (2026-12-23, 50 seconds on 8 cores):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Offset loop phase margin, extracted (at least 45 deg)
     - 83.4 deg
     - 88.3 deg
     - 80.2 deg

The block is 196.5 um by 220.0 um (43,240 um²). DRC finds no error and LVS matches. Magic
extracts 3.7 pF of wiring capacitance in all, coupling included. The nets that had estimated
wire loads in the schematic carry far more once drawn, from the long tracks, spines and
straps: 244 to 303 fF on X, 269 to 282 fF on Y and 220 to 269 fF on the inverting inputs,
against 20 to 60 fF estimated. The p side carries up to 60 fF more than the n side, mostly
because its devices sit further left and its tracks and straps run further to the spines.
The phase margin still holds with a wide margin.

Every channel bench simulates the extracted core; the README's results come from the whole
run. No log of the block's run shows ngspice's transient operating point.

Open points
-----------

- The block's own configuration runs its bench at the three corners, with no mismatch samples.
- Density and antenna rules are not run, since the block is no finished tile.
- The capacitors lie over active devices. Their Metal5 plates shield the rows from TopMetal1,
  but the bottom plates (Y, the inverting inputs and vss) couple to the Metal3 stubs below.
