Row cells beside the kit
========================

dh_cntbit and dh_hitlatch are drawn by their generators in cells/, each
transistor a kit PCell on its own diffusion, and wired by our grid router on
Metal1 and Metal2. The table compares them with the nearest kit cells that do
the same job. For dh_cntbit that is a sg13g2_dfrbp_1 (its Q_N feeds the count)
with two sg13g2_mux2_1, one for the clock and one for the data. For dh_hitlatch
it is a sg13g2_dfrbpq_1 with D tied high and an inverter on CLR, which we leave
out of the figures.

The figures come from two runs on 2026-12-22. Areas are the figures
``dh_cntbit.area_um2`` and ``dh_hitlatch.area_um2`` of ``signoff run
signoff/tessel.toml``. Delays and leakage are read from lib/tessel_CORNER.lib as
``make lib`` wrote them, and from the kit's Liberty of the same corner, at the
table point of 96.6 ps input slew and 23.4 fF load. Both libraries use the same
7 by 7 indices, so no value is interpolated.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Clock to Q, rise / fall, typ (ps)
     - Same, slow (ps)
     - Leakage typ / slow (nW)
   * - dh_cntbit, count clock CNT
     - 130.6
     - 426 / 479
     - 683 / 770
     - 0.53 / 2.89
   * - dh_cntbit, shift clock SCK
     - 130.6
     - 438 / 491
     - 702 / 791
     - 0.53 / 2.89
   * - sg13g2_dfrbp_1 plus two sg13g2_mux2_1
     - 88.9
     - 287 / 262, without the clock mux
     - 429 / 398, without the clock mux
     - 1.06 / 4.75
   * - dh_hitlatch, HIT to P
     - 83.5
     - 418 / none
     - 670 / none
     - 0.29 / 1.57
   * - sg13g2_dfrbpq_1
     - 49.0
     - 260 / 247
     - 388 / 375
     - 0.51 / 2.38

Our cells are about 1.5 times the area of the kit's, because no diffusion is
shared between transistors and each slot of an NMOS and a PMOS takes 1.53 um of
width. They leak about half as much as the kit combinations. Their clock-to-output delay is about 1.6 times the kit
flip-flop's, but the kit figure leaves out the clock mux that dh_cntbit holds.
A mux2 in the kit's clock path would add its own delay, which we have not
simulated.

dh_cntbit also carries two inverters between its data mux and its master
latch. A change of SHIFT can itself clock the bit when the newly selected clock
is high, and without them the clock and the new data raced at the slow corner.
With the data held back, such an edge stores the data selected before it, as
Liberty's next_state and the Verilog model say. The SHIFT rule of the Verilog
model still forbids these edges in use.

The shortest HIT pulse that dh_hitlatch takes is its min_pulse_width in the
Liberty files, 370 ps high at the typical corner (``$width`` in the Verilog
model). signoff's arcs check simulates the cell at that width and 30% short of
it at both corners.
