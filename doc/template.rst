Double-height template
======================

Our double-height cells sit in the 3.78 um rows of sg13g2_stdcell and abut the kit's cells on both sides, so
their rails, ties and wells must line up with the kit's at the cell sides. We do not type these numbers. The
measurement script reads every cell of the kit's sg13g2_stdcell.gds and writes build/template/template.yaml,
which the layout generators and the LEF writer read.

How the numbers are measured
----------------------------

A neighbour only sees the shapes that reach the shared side, so the script looks at the left and right edges of
each cell's boundary (layer 189/4). On each side it takes the shapes of a layer that cross or touch the side,
merges them and reads their extent along the side. The NWell, for example, is the strip that spans the VDD rail
line, and the pSD of the PMOS is the strip between the rails that overlaps it. Bounding boxes would mislead
here. In 12 kit cells (the flip-flops, latches, mux4_1 and slgcp_1) the NWell dips inside the cell to between
1.595 and 1.74 um and the pSD to between 1.60 and 1.75 um, while at the sides every cell has its NWell edge at
1.75 um and its pSD edge at 1.76 um.

For each number the rule is the value shared by most side measurements. A cell agrees when every one of its
side measurements lies within 0.005 um of that value, and the script fails with a non-zero exit and the names of
the disagreeing cells unless all but at most 2% of the cells (rounded down, so one cell of the kit's 84) agree.
A shape that is missing at a side counts as a disagreement. The site width is the narrowest cell width of which
the widths of that share of cells are whole multiples. One number follows another rule. How far a neighbour's
NWell reaches past its side (nwell_reach) is the greatest reach at any side of any cell, read along the whole
NWell strip at the side, because a cell that keeps a spacing from its neighbours' wells must keep it from the
furthest of them. Every cell must have NWell past both sides, else the script fails. Rail and tie widths are measured as twice each half about
the rail line, so a rail that is off centre disagrees too.

Measured values
---------------

The values below were written by ``python3 -m tessel.template`` on ihp-sg13g2 0.3.0, which reads
``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds`` by default.

============  ========  ===============================================  ======================
Key           Value     Meaning                                          Cells agreeing
============  ========  ===============================================  ======================
row_height    3.78 um   boundary height                                  84 of 84
site_width    0.48 um   narrowest width that divides the cell widths     84 of 84
rail_width    0.44 um   Metal1 rail, centred on y = 0 and y = 3.78 um    84 of 84
nwell_edge    1.75 um   lower NWell edge above the VSS rail line         84 of 84
nwell_top     0.39 um   NWell extent above the VDD rail line             84 of 84
nwell_reach   0.30 um   greatest NWell extent past a cell side           84 of 84 measured
psd_edge      1.76 um   lower edge of the PMOS pSD                       84 of 84
psd_top       3.60 um   upper edge of the PMOS pSD                       84 of 84
psd_tap       0.18 um   half-height of the pSD strip over the VSS tie    84 of 84
tap_activ     0.15 um   half-height of the Activ tie strips              84 of 84
============  ========  ===============================================  ======================

Note that at the sides all 84 cells agree on every number, the pSD edge included, so the 2% allowance is unused
on this kit. The NWell reach is no such number. 79 cells reach 0.24 um past both sides, and sg13g2_dlhq_1,
sg13g2_nor2b_1, sg13g2_nor2b_2, sg13g2_o21ai_1 and sg13g2_slgcp_1 reach up to 0.30 um on one side or both. Our
own cells draw their NWell 0.24 um past their sides (nwell_top less tap_activ), the reach of most kit cells.

A second measurement
--------------------

As an independent check of the rail width we printed the Metal1 polygon of sg13g2_inv_1 that contains the VSS
rail with a KLayout one-liner::

    python3 -c "import klayout.db as db,os; ly=db.Layout(); ly.read(os.environ['PDK_ROOT']+'/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds'); c=ly.cell('sg13g2_inv_1'); [print(s.polygon) for s in c.shapes(ly.find_layer(8,0)).each() if s.bbox().bottom < 0]"

It prints ``(0,-220;0,220;330,220;330,1210;590,1210;590,220;1440,220;1440,-220)`` in nanometres, so the rail
runs from -0.22 to 0.22 um at both sides of the cell. That is a width of 0.44 um centred on y = 0, the same as
the script's rail_width of 0.44 um. The kit's LEF gives the same rail for this cell (``RECT 0 -0.22 1.44 0.22``).

The double-height site
----------------------

lef/tessel_site.lef holds the SITE TesselDoubleSite (CLASS CORE, SYMMETRY Y). Its size is one site_width by two
row_height, 0.48 by 7.56 um. It is written from the template by ``python3 -m tessel.lef --site --out
lef/tessel_site.lef``, and a test compares the committed file with a fresh one.
