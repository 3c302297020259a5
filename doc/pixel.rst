The pixel block
===============

The pixel is the library's routed block. It holds every row cell as it is drawn
now, placed and routed by OpenROAD-flow-scripts beside the kit's cells, and it
grows as new row cells are drawn. In its first form it counts hits with
dh_hitlatch and eight dh_cntbit, and a kit AND gate stands in for dh_shutter.

Function
--------

dh_hitlatch turns each rising HIT edge into one count pulse P. A kit delay gate
(sg13g2_dlygate4sd3_1) feeds P back to CLR, so P falls about a nanosecond after
it rose. The AND gate passes the pulse while SHUTTER is high. The eight
dh_cntbit form a ripple down counter: bit 0 is clocked by the gated pulse and
bit i by Q of bit i-1, each toggling on its rising edge. With SHIFT high the
same bits form a shift chain from SI through bit 0 to bit 7, whose Q is SO, so
the count leaves MSB first.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - HIT
     - in
     - a rising edge is one hit
   * - SHUTTER
     - in
     - hits count while it is high
   * - SHIFT
     - in
     - low to count, high to shift
   * - SCK
     - in
     - shift clock, rising edge
   * - SI
     - in
     - shift input, held low in a read-out so that zeros fill the chain
   * - SO
     - out
     - shift output, Q of bit 7
   * - VDD, VSS
     - supply
     - on the Metal4 and Metal5 ring

The counter counts down because the SHIFT rule of dh_cntbit must hold inside a
ripple counter. SHIFT may rise only while SCK is low, and may fall only while
SCK and every CNT are low. With CNT taken from Q of the bit below, a read-out
that shifts zeros into the whole chain leaves every CNT low, so the pixel can
leave shift mode without clocking a bit. A stored value is read as 256 minus
the number of hits since the counter was last cleared.

Flow
----

``make pixel`` runs ORFS on the ihp-sg13g2 platform from blocks/pixel/config.mk,
with our LEF, Liberty and GDS added through ADDITIONAL_LEFS, ADDITIONAL_LIBS,
ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_GDS, and our site
through ADDITIONAL_SITES. It then writes build/pixel/pixel.spice, the flow's
final netlist as SPICE with our cells' schematics and the kit's cells by name
(``python3 -m tessel.netlist``). That netlist is the pixel's schematic in
signoff/pixel.toml, so LVS compares the layout with what the flow meant to
build, never with an extraction of itself. Fill is sg13g2_fill_1 and
sg13g2_fill_2 only.

Three settings are our own. We list them because each one mends a failure that
we saw:

- The resizer sees the delay gate as a buffer and removed it in the first run,
  leaving CLR on P itself. blocks/pixel/pre_floorplan.tcl marks it not to be
  touched. global_connect skips such an instance, so the same script joins its
  supply pins first. Without that, LVS found the gate's VDD and VSS open.
- pdngen puts a Metal1 followpin on every row, the double-height rows
  included, and where the double-height site sorts before CoreSite every second
  ground rail becomes VDD. blocks/pixel/pre_pdn.tcl takes the rows of
  TesselDoubleSite away before pdngen and post_pdn.tcl makes them again after
  it, so the followpins lie on the CoreSite rows only.
- The grid has no via stack over the rows. dh_cntbit wires in Metal2 next to
  its middle VDD rail, and a Metal1 to TopMetal1 stack on a followpin shorted
  internal nets of a cell to VDD in the first run (LVS and M2.b both failed in
  signoff's routed check). The followpins now end on a ring of Metal4 and Metal5
  in the core margin, which carries the block's supply pins.

The cells themselves needed one change for the router. Their pins are Metal1
bars between horizontal Metal2 wires of the cell, so a via dropped on a pin
could leave only by a second via to Metal3. The first iteration of detailed
routing left 72 violations, and the router needed eight iterations, two of them
on stubborn tiles, and 523 s on two threads (the whole flow 641 s). The
generator now keeps Metal2 clear above each pin and one grid row either side.
The first iteration then leaves 9 violations, the fourth none, and the whole
flow takes 200 s on two threads. Both are flow runs of 2026-12-22 with
NUM_CORES=2 in a scratch folder, with the same settings before and after the
change.

Read-out bench
--------------

``python3 -m tessel.readout`` is the command of the bench ``readout`` in
signoff/pixel.toml. signoff runs it at each of the three corners of the
specification on the extracted pixel, and it simulates pixel_kit in the same
run from its Yosys netlist. For each stored pattern 0x00, 0x55, 0xAA and 0xFF
the sequence shifts the pattern in, reads it back, counts three hits, reads out
with zeros filling the chain, counts five hits and reads out again. Every step
is 10 ns, SCK and HIT have 100 ps edges, and SO is sampled 1 ns before each SCK
rise and read against 20% and 80% of VDD. One hit arrives while SHUTTER is low
before each count and must not count.

The SHIFT rule decides what a count can start from. After a pattern is shifted
in, CNT of bits 1 to 7 is Q of the bit below, so SHIFT may fall only when bits
0 to 6 are all 0. The read-back therefore shifts in only bit 7 of the pattern,
and the first count starts from 0x00 or 0x80. Counting up to 0x55 and 0xAA
from there would have taken 129 more hits and about twice the time.

.. list-table::
   :header-rows: 1

   * - Pattern
     - Stored word
     - After three hits
     - After five hits
   * - 0x00
     - 0x00
     - 0xFD
     - 0xFB
   * - 0x55
     - 0x55
     - 0xFD
     - 0xFB
   * - 0xAA
     - 0xAA
     - 0x7D
     - 0xFB
   * - 0xFF
     - 0xFF
     - 0x7D
     - 0xFB

The expected words are computed twice, by the arithmetic of a down counter and
by Icarus on pixel.v with the cells' and the kit's Verilog models, driven by the
same edges. ``readout.count_errors`` counts the words in which ngspice differs
from the arithmetic, the words in which Icarus differs, and every warning of
the SHIFT rule that the dh_cntbit model prints. Icarus is judged as well because
the planted fault changes pixel.v itself: with the count clock taken from Q_N
the Icarus run alone gives 8 wrong words and 63 warnings.
``readout.kit_count_errors`` is the same count for pixel_kit's ngspice words.

The decks use KLU, Gear integration, ``vntol=5e-5``, ``abstol=1e-11`` and
``rshunt=1e11``. With the default options ngspice stopped with "timestep too
small" at one corner or another in most trial runs. The shunt adds about 12 pA
to each node, which does not matter for logic levels, but a standby bench must
not take these options over.

Rails
-----

``python3 -m tessel.rails DEF`` reads the routed DEF and checks that the
Metal1 followpin at k times 3.78 um above the core origin (the lowest CoreSite
row) is VSS for even k and VDD for odd k, with one for every k. On the routed
pixel it finds 14 followpins and no wrong one. The tests build a small
floorplan with OpenROAD and our pdn.tcl. With the double-height site renamed
AaDoubleSite and pdngen run on every row, the check finds VDD at k = 2 and 6;
with our two scripts around pdngen the same floorplan passes.

Area
----

The figures come from ``make pixel`` and ``make pixel-kit-place`` on
2026-12-22, both with a core utilisation of 40%, a placement density of 0.55,
a core margin of 4.2 um and the same power grid. Cell area is ORFS's
``report_design_area`` after detailed placement. pixel_kit is the same function
from kit cells only (blocks/pixel_kit/), mapped by Yosys.

.. list-table::
   :header-rows: 1

   * - Block
     - Cell area after placement (um2)
     - Core (um)
     - Core area (um2)
     - Die area (um2)
   * - pixel
     - 1190
     - 53.28 x 49.14
     - 2618
     - 3858
   * - pixel_kit
     - 871
     - 43.20 x 37.80
     - 1633
     - 2687

The double-height cells take 1128.6 um2 of the pixel (eight dh_cntbit of
130.6 um2 and one dh_hitlatch of 83.5 um2), which is 95% of its cell area after
placement and 43% of its core. Clock tree synthesis then adds buffers, and the
routed pixel holds 1217 um2 of cells. The pixel is 1.37 times pixel_kit in cell
area, because dh_cntbit is 1.56 times the kit's flip-flop, mux and gates that
pixel_kit uses for one bit (83.5 um2).
