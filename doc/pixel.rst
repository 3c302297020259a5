The pixel block
===============

The pixel is the library's routed block. It holds every row cell as it is drawn
now, placed and routed by OpenROAD-flow-scripts beside the kit's cells, and it
grows as new row cells are drawn. It counts hits with dh_hitlatch and eight
dh_cntbit, a kit AND gate stands in for dh_shutter, and dh_pswitch feeds the
whole pixel from the always-on supply VDDG, so the pixel can sleep.

Function
--------

dh_hitlatch turns each rising HIT edge into one count pulse P. A kit delay gate
(sg13g2_dlygate4sd3_1) feeds P back to CLR, so P falls about a nanosecond after
it rose. The AND gate passes the pulse while SHUTTER is high. The eight
dh_cntbit form a ripple down counter: bit 0 is clocked by the gated pulse and
bit i by Q of bit i-1, each toggling on its rising edge. With SHIFT high the
same bits form a shift chain from SI through bit 0 to bit 7, whose Q is SO, so
the count leaves MSB first. While SLEEP is high the header cuts the switched
rail, and every stored bit is lost.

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
   * - SLEEP
     - in
     - high puts the pixel to sleep
   * - SLEEP_O
     - out
     - SLEEP buffered on VDDG, for the next pixel's SLEEP
   * - SO
     - out
     - shift output, Q of bit 7
   * - VDDG, VSS
     - supply
     - always-on supply and ground, on the Metal4 and Metal5 ring

The counter counts down because the SHIFT rule of dh_cntbit must hold inside a
ripple counter. SHIFT may rise only while SCK is low, and may fall only while
SCK and every CNT are low. With CNT taken from Q of the bit below, a read-out
that shifts zeros into the whole chain leaves every CNT low, so the pixel can
leave shift mode without clocking a bit. A stored value is read as 256 minus
the number of hits since the counter was last cleared.

dh_cntbit has no reset, and after a wake its bits come up at random. Every
wake must therefore be followed by a complete zero-filling read-out before the
pixel counts again (design review, second review, case 3). The pixel's Verilog
makes every bit unknown while SLEEP is high, so a simulation that counts from
the state left by a sleep reads unknown words. The hit latch comes up at
random too, but it needs no read-out. A P that comes up high feeds CLR through
the delay gate and clears itself, within about 3.5 ns of the wake at the slow
corner: the rail wakes in 1.4 ns (doc/pswitch.rst), and the delay gate and
dh_hitlatch's CLR to P take about 2 ns more in the slow Liberty files. pixel.v therefore
keeps the hit latch unknown for 10 ns after SLEEP falls, or after a power-up,
and then clears it. The cell models never turn an edge from or to an unknown
level into a known count. dh_cntbit.v and dh_hitlatch.v leave their state
unknown after such an edge unless either outcome gives the same value.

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

The following settings are our own. We list them because each one mends a
failure that we saw:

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
- The final report's IR analysis runs on VDDG and VSS only
  (PWR_NETS_VOLTAGES), because the platform's default names VDD, which the
  power-gated pixel no longer has.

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

Power gating
------------

Every row rail of the pixel is the switched net VDD_SW. The header dh_pswitch
feeds it from VDDG and cuts it while SLEEP is high. VDD_SW has a name of its
own and no pin, so a parent block that joins pins by name cannot feed the rows
around the header (design review, second review, case 1). The block's supply
pins are VDDG and VSS.

The grid (blocks/pixel/pdn.tcl) lays Metal1 followpins of VSS and VDD_SW on
the CoreSite rows and a ring of VDDG, VDD_SW and VSS in the core margin (which
is 4.8 um, against 4.2 um for two nets). The VDD_SW ring joins the followpins.
pdngen makes a pin of every net on the ring, so post_pdn.tcl takes the VDD_SW
pin away again, and ``make pixel`` also takes it out of the abstract that the
flow writes (``python3 -m tessel.abstract``, which obstructs the whole block on
every layer that the pin used). One Metal4 stripe of VDDG runs from the ring
over the header and drops onto the header's Metal2 VDDG pin. pdngen reaches a
cell's pin only as a shape of a grid, so the header is an instance grid of its
own (``define_pdn_grid -macro -instances``).

The header is the netlist's instance ``header``. blocks/pixel/header.tcl places
it at the left end of the lowest double-height row, whose bottom rail is VSS,
before pdngen runs, and fixes it there. Its middle rail then lies on the first
VDD_SW followpin.

We first tried pdngen's own power-switch insertion (``define_power_switch_cell
-control SLEEP -acknowledge SLEEP_O``, a domain with ``-switched_power``, and
``-power_control_network DAISY``) on the pixel's floorplan. With the double-height
rows taken away before pdngen, as the followpins need, it stops with "No rows
found that match the power cell". With them kept, it placed one dh_pswitch in
every double-height row under the lowest VDDG strap (six in the pixel with one
Metal4 strap) and chained them SLEEP to SLEEP_O through nets of its own. A
Metal3 strap, which runs horizontally in this kit, gave two headers at
x = -1.92 um, outside the core. The pixel needs exactly one 6 um header,
because six would give a standby ratio of about 4 at typ, so the flow places
the netlist's header itself and pdngen only lays the grid. These were runs of
OpenROAD 26Q2 on the pixel's floorplan, 2026-12-23.

Port nets
~~~~~~~~~

SLEEP, SLEEP_O and SO have no port buffer (design review, second review,
case 2). A kit buffer on the switched rail after SLEEP_O would lose its supply
while the pixel sleeps, and the next pixel in the chain would see SLEEP fall
and wake. blocks/pixel/pre_floorplan.tcl therefore marks the three nets and the
header not to be touched, and the flow's buffer_ports leaves them alone. Inside
the pixel, SLEEP reaches only the header and SLEEP_O is driven only by the
header's inverters on VDDG. SO is still driven by bit 7 on VDD_SW, until dh_iso
clamps it on VDDG, and that stands in signoff/pending.

``python3 -m tessel.ports`` reads the routed DEF and the cells' schematics and
checks exactly this. For each cell that drives a net it walks the PMOS channels
from the output pin to the cell's supply pins and maps them, through the DEF,
to the block's nets. tests/test_ports.py runs it on the routed pixel

.. code-block:: none

   python3 -m tessel.ports build/pixel/6_final.def --only-reaches SLEEP=dh_pswitch:SLEEP \
     --always-on SLEEP_O --supply VDDG --unbuffered SLEEP SLEEP_O SO

and it passes. The same check with ``--always-on SO`` fails, because bit 7 pulls
SO up from VDD_SW.

Read-out bench
--------------

``python3 -m tessel.readout`` is the command of the bench ``readout`` in
signoff/pixel.toml. signoff runs it at each of the three corners of the
specification on the extracted pixel, and it runs the same sequence on
pixel_kit from its Yosys netlist in the same run (``--kit-netlist``). We tried
a bench of its own for pixel_kit, so that the planted fault, which judges
``readout_count_errors`` alone, would not simulate pixel_kit. signoff refused
its figures, because that command never reads the netlist of the circuit under
test, so pixel_kit stays in the pixel's bench. ``--kit-only`` reads out
pixel_kit alone, for a developer.

For each stored pattern 0x00, 0x55, 0xAA and 0xFF the sequence shifts the
pattern in, reads it back, counts three hits, reads out with zeros filling the
chain, counts five hits and reads out again. Every step is 10 ns, SCK and HIT
have 100 ps edges, and SO is sampled 1 ns before each SCK rise and read against
20% and 80% of VDD. One hit arrives while SHUTTER is low before the first count
of each pattern and must not count.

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

After the four patterns the pixel sleeps and wakes twice. Before each sleep
it counts three hits from 0x00, so that it holds 0xFD, and then SLEEP rises
with every other input low. SLEEP stays high for 1 ms, which lets the switched
rail fall below the bar given below at every corner, and falls. After 100 ns
for the rail to come up, a complete read-out with SI low fills the chain with
zeros. SHIFT then falls, six hits are counted and the last read-out must give
0xFA. After the first wake no hit arrives between the wake and the count, so
the count starts from the hit latch as the wake left it. After the second a
blocked hit comes first, as in the patterns. pixel_kit has no SLEEP and simply
idles through both sleeps. Its words after the wakes are not judged either.

dh_cntbit has no reset, so after a wake the bits hold whatever the rising rail
left in them (case 3 of the second review in doc/design_review.rst). pixel.v
makes every bit and the hit latch unknown while SLEEP is not low, and Icarus
reads the first word after each wake as xxxxxxxx. That word is printed as "not
judged" and counts in neither Icarus nor ngspice. Only the zero-filling
read-out makes the counter known again, which is the rule for every wake.

The bench also prints ``readout.sleep_vsw_mv``, the higher of the two
readings of the switched net v(xdut.vdd_sw) at the moment SLEEP starts to
fall. Each sleep adds one to ``count_errors`` unless the net is below 100 mV
there. This is our own bar, chosen
so that no bit of the counter can hold there. A netlist without the vdd_sw net
fails the bench.

The expected words are computed twice, by the arithmetic of a down counter and
by Icarus on pixel.v with the cells' and the kit's Verilog models, driven by the
same edges. ``readout.count_errors`` counts the words in which ngspice differs
from the arithmetic, the words in which Icarus differs, every warning of the
SHIFT rule that the dh_cntbit model prints, and the switched net's check.
Icarus is judged as well because the planted fault changes pixel.v itself.
With the count clock taken from Q_N the Icarus run alone gives 10 wrong words
and 91 warnings (the bench's Icarus run on a copy of pixel.v with the fault's
patch, 2026-12-24). The Icarus run of the models before the wake mend, which
tests/test_readout.py plants from tests/faults/pixel_model_wake_count.patch,
reads 0xF9 after the first wake and so gives one wrong word. ``readout.kit_count_errors`` counts pixel_kit's ngspice words
that differ from the arithmetic.

The decks use the pixel's options, which tessel/bench.py holds once for both
pixel benches as ``PIXEL_OPTIONS`` (KLU, Gear integration and ``reltol=1e-4``),
and the read-out bench adds ``vntol=5e-5``, ``abstol=1e-11`` and
``rshunt=1e11``. With the default options ngspice stopped
with "timestep too small" at one corner or another in most trial runs. The
power-gated pixel also needs the tighter ``reltol``. Without it ngspice
stopped at SO at all three corners, both with the old 5 ns maximum step and
with the new one, and with ``reltol=5e-4`` it stopped at two corners (the
bench's deck with its options changed, 2026-12-23). The standby bench below
shows why. The shunt adds about 12 pA to each node, which does not
matter for logic levels and only speeds the fall of the sleeping rail, but a
standby bench must not take it over.

A 1 ms sleep at the old maximum step of 5 ns would take 200000 steps, so the
transient now runs with a 1 ns print step and a 10 us maximum step. ngspice
steps onto every PWL corner and starts again from a small step after it, and
in the active parts of the sequence its steps are far below 5 ns anyway. We
ran the bench's deck without the sleep at each corner with both maximum steps
(2026-12-23). The words were the same, the sampled SO levels agreed within 1e-7 mV, and the
least margin to the thresholds was 239.8 mV at typ, 215.8 mV at slow and
263.9 mV at fast in both runs. Each sleep takes about 140 time points.

The table gives the run of ``signoff sim signoff/pixel.toml readout -j 3`` on
2026-12-24, three corners in parallel, each with pixel_kit after the pixel in
the same process. The CPU time is that of ngspice for the whole sequence of
2002 us. On the same day the pixel's deck at typ took 366 s of CPU, and the
deck of the earlier sequence with one sleep 342 s, run side by side on an
otherwise idle machine, so the second sleep costs about 7%. In the runs of
2026-12-23 the switched net read 402 mV at typ and 517 mV at fast 100 us into
the sleep, and 20 mV and 25 mV after 500 us. At slow it had settled by 100 us.
The same signoff command on the models before the wake mend gave
``count_errors = 1`` at each corner, from the 0xF9 that Icarus read after the
first wake.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Corner
     - Errors
     - vdd_sw at the end of each sleep (mV)
     - Words after the wakes
     - CPU (s)
   * - pixel, extracted
     - typ_1p20V_25C
     - 0
     - 20.2, 20.2
     - 0x80, 0x80
     - 363.9
   * - pixel, extracted
     - slow_1p08V_125C
     - 0
     - 28.8, 28.8
     - 0x80, 0x80
     - 332.2
   * - pixel, extracted
     - fast_1p32V_m40C
     - 0
     - 22.0, 22.0
     - 0x80, 0x80
     - 376.2
   * - pixel_kit
     - typ_1p20V_25C
     - 0
     -
     - 0xFD, 0xFD
     - 366.0
   * - pixel_kit
     - slow_1p08V_125C
     - 0
     -
     - 0xFD, 0xFD
     - 301.2
   * - pixel_kit
     - fast_1p32V_m40C
     - 0
     -
     - 0xFD, 0xFD
     - 354.0

Standby bench
-------------

``python3 -m tessel.standby`` is the command of the bench ``standby`` in
signoff/pixel.toml. signoff runs it at each corner on the extracted pixel, and
it simulates pixel_kit from its Yosys netlist in the same run. For each stored
pattern 0x00, 0x55, 0xAA and 0xFF both are loaded the same way: SHIFT rises, the
pattern is shifted in MSB first with 10 ns SCK periods, and SCK, SI, HIT and
SHUTTER stay low with SHIFT high. SO must then show bit 7 of the pattern in
both, or the bench counts a load error. SLEEP rises 120 ns after the start, and
the run goes on to 4 ms. The supply current (VDDG for the pixel, VDD for
pixel_kit) is read at 4 ms and must not have moved by more than 1% over the
last millisecond, otherwise the bench fails. The standby ratio is pixel_kit's
current over the pixel's, and ``standby.ratio`` is the least over the four
patterns, which the specification's row standby_ratio holds to at least 10 at
typ and slow.

The switched net falls slowly, because only the leakage of the pixel's own
logic discharges it. In a first run with every input low it fell to 0.61 V at
100 us and 0.29 V at 200 us at typ, and settled near 26 mV after about
0.5 ms. At slow it settled by 100 us, and at fast only after about 1 ms. A
current read a microsecond after SLEEP rises would still be the pixel's
awake leakage. The maximum time step is 20 us, and ngspice still places a
step at every edge of the load, so each run takes about 15 s of CPU (about
1000 time points, three quarters of them in the first 120 ns).

The decks use the pixel's options (KLU, Gear integration and
``reltol=1e-4``) and no shunt. The read-out
bench's 100 Gohm shunt on every node would add about 12 pA for each node held
at VDD, which summed over pixel_kit's nodes is a sizeable part of its 6 to
7 nA at typ. Each pattern is a deck of its
own. With all four pixels in one deck ngspice stopped at typ with "timestep too
small" on SO while the pattern was shifted in, at every tolerance and time step
that we tried, and with one or two pixels it ran through.

Convergence
~~~~~~~~~~~

The bench first ran with KLU and Gear alone, at ngspice's default ``reltol``
of 1e-3. When dh_pswitch's sleep buffer NMOS was widened (the sizing variant
below) and the pixel routed again, the bench stopped at fast at 5.48 ns with
"Timestep too small ... trouble with node so_00". We dumped every node of that
deck up to the stop. SHIFT rises at 5.0 ns, and shn and dr of all eight bits
then turn together, drawing 0.58 mA through the header while VDD_SW sags to
1.19 V. ngspice's step control had let steps grow to 108 and 149 ps across
that transition. Every later step was then refused, down to 2.5e-17 s.
With the truncation-error check switched off (``trtol=1e6``) the same deck ran
through. With ``itl4=100`` Newton iterations, or ``vntol=1e-5``, it stopped at
the same point. So it is the step control that fails, not the Newton solve.
A smaller ``reltol`` (1e-4 or 3e-4), ``trtol=1``, ``chgtol=1e-16``,
``gmin=1e-13`` or first-order Gear (``maxord=1``) all ran through, which shows
how marginal the old deck was.

To judge the options rather than one deck, we ran a trial of the bench's own
decks, with the bench's ``deck()`` and its options replaced, on 2026-12-23.
It covered both routings of the pixel (today's and the widened buffer's) and
pixel_kit, at all three corners, for the four patterns. Each deck ran five
times, with the SO load at 10 fF and 1, 2, 3 and 4% above, a change that no
figure should feel.

.. list-table::
   :header-rows: 1

   * - Options
     - Stopped (pixel, today's routing)
     - Stopped (pixel, widened buffer)
     - Stopped (pixel_kit)
     - CPU of all 180 decks (s)
   * - KLU, Gear
     - 4 of 60 (typ, 5.83 ns)
     - 9 of 60 (fast at 5.48 ns, typ at 35.9 ns)
     - 0 of 60
     - 1708
   * - KLU, Gear, ``reltol=1e-4``
     - 0 of 60
     - 0 of 60
     - 0 of 60
     - 2664
   * - KLU, Gear, ``trtol=1``
     - 0 of 60
     - 0 of 60
     - 0 of 60
     - 2517

Every stop of the old options was at SO, after steps of 100 to 250 ps across
an edge of SHIFT (5.0 ns) or of SCK (35.0 ns) that turns the whole chain. Where both old and new
options ran through, the settled currents agreed within 6e-6, and the five
SO loads moved them by less than 6e-6. We took ``reltol=1e-4`` because the
read-out bench already needed it. In the trial, with seven decks at a time, it
took 1.6 times the CPU of the old options. Run alone, the bench now takes about
110 s of CPU a corner for both blocks, against about 40 s before. The trial cannot show that
every routing will converge, and a stop still fails the bench with ngspice's
message (tests/test_standby.py feeds the bench a log that says "Timestep too
small").

The table comes from the standby runs of ``signoff run signoff/pixel.toml`` on
2026-12-23, which gave the same figures as ``python3 -m tessel.standby
--netlist build/extracted/pixel.spice --corner CORNER`` run alone. The runs
with the old options (KLU and Gear alone) and with ``reltol=1e-4`` gave the
same table to the digits shown. Currents are
in nA, and the switched net's voltage is the pixel's at 4 ms.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pattern
     - Pixel asleep
     - pixel_kit
     - Ratio
     - VDD_SW (mV)
   * - typ_1p20V_25C
     - 0x00 / 0x55 / 0xAA / 0xFF
     - 0.2885 (each)
     - 6.344 / 7.129 / 7.009 / 7.103
     - 21.99 / 24.71 / 24.29 / 24.62
     - 25.7
   * - slow_1p08V_125C
     - 0x00 / 0x55 / 0xAA / 0xFF
     - 2.589 (each)
     - 36.71 / 40.72 / 39.91 / 39.62
     - 14.18 / 15.73 / 15.42 / 15.30
     - 29.9
   * - fast_1p32V_m40C
     - 0x00 / 0x55 / 0xAA / 0xFF
     - 0.1683 (each)
     - 12.36 / 12.85 / 12.84 / 12.98
     - 73.39 / 76.34 / 76.25 / 77.08
     - 39.1

The standby ratio is therefore 21.99 at typ and 14.18 at slow, both at 0x00,
and 73.4 at fast, which no row judges. The sleeping pixel draws the same
current whatever it held, because the switched net ends far below where any
bit holds. pixel_kit draws least with 0x00 stored. The header study's estimate
from the lone cell was 23.5 at typ and 13.3 at slow, with pixel_kit's inputs
all low.

The sleeping pixel's current is compared at every corner with a hand sum from
separate operating points. The first is the header's own transistors (the
devices between VDDG and VDD_SW, read from the extracted pixel), alone, with
the gate and source at VDDG and the drain at the settled switched net. The
second is the extracted dh_pswitch alone, asleep, with its rail held at VDDG,
whose VDDG current is then its buffer's leakage. The pixel's current over the
sum is printed as ``hand_ratio_min`` and ``hand_ratio_max`` over the patterns,
and two rows of our own hold it between 0.8 and 1.25, which would catch a
factor of 2.

.. list-table::
   :header-rows: 1

   * - Corner
     - Header off (nA)
     - dh_pswitch buffer (nA)
     - Sum (nA)
     - Pixel asleep (nA)
     - Pixel over sum
   * - typ_1p20V_25C
     - 0.2409
     - 0.0445
     - 0.2854
     - 0.2885
     - 1.011
   * - slow_1p08V_125C
     - 2.2835
     - 0.3038
     - 2.5873
     - 2.5886
     - 1.001
   * - fast_1p32V_m40C
     - 0.1181
     - 0.0426
     - 0.1607
     - 0.1683
     - 1.048

Inputs in sleep
~~~~~~~~~~~~~~~

While the pixel sleeps in the bench, SLEEP and SHIFT are high, and HIT,
SHUTTER, SI and SCK are low, as the load leaves them. An input held high
still costs current, because every input but SLEEP drives a kit buffer in the
sleeping domain (the flow's input buffers ``input1`` to ``input4`` for HIT,
SHIFT, SHUTTER and SI, and the clock root ``clkbuf_0_SCK`` for SCK). Its gate
leaks into VDD_SW and VSS. SLEEP drives dh_pswitch's buffer on VDDG. The
standby ratio counts VDDG alone, so the bench prints the drivers' current
beside it as ``standby.input_na_min`` and ``input_na_max`` (least and greatest
over the patterns), and no row judges it.

``python3 -m tessel.standby --input-cost`` finds, by operating point, what each
input costs. Each point has SLEEP high, the named input high and every other
input low. The table gives its runs on the extracted pixel on 2026-12-23. A low
input takes back 0.01 pA (typ) to 0.04 pA (fast) from the pixel. The
transient figure ``input_na`` of the standby runs above agrees with the
operating point of the bench's levels within 0.01%.

.. list-table::
   :header-rows: 1

   * - Corner
     - HIT, SHUTTER, SI or SHIFT high (pA each)
     - SCK high (pA)
     - SLEEP high (pA)
     - Bench's levels, operating point (pA)
     - Bench's levels, ``input_na`` (pA)
     - Every input high (pA)
     - Pixel asleep, VDDG (nA)
   * - typ_1p20V_25C
     - 14.21
     - 17.44
     - 9.29
     - 23.46
     - 23.45
     - 83.6
     - 0.2885
   * - slow_1p08V_125C
     - 2.89
     - 3.53
     - 1.84
     - 4.71
     - 4.70
     - 16.9
     - 2.589
   * - fast_1p32V_m40C
     - 62.48
     - 77.47
     - 40.36
     - 102.68
     - 102.68
     - 367.7
     - 0.1683

The inputs cost most at fast, where the supply is highest, and least at
slow. At the bench's levels the drivers add 8% to the
pixel's VDDG current at typ, 0.2% at slow and 61% at fast. With every input
high at fast they supply 2.2 times what VDDG does. Counted with VDDG, the
standby ratio at typ would fall from 21.99 to 20.3 and at slow from 14.18 to
14.15 (pixel_kit's input currents are not counted either). A parent that
drives SHIFT low before SLEEP rises saves 14 pA at typ and 62 pA at fast.

Sizing variant
~~~~~~~~~~~~~~

tests/cases/sizing/dh_pswitch_wide_buffer.patch widens dh_pswitch's sleep
buffer NMOS from 0.42 to 0.84 um. It is a sizing change and no fault.
``make sizing-variants`` applies each patch of tests/cases/sizing to a copy of
the project under build/sizing, places, routes and extracts the pixel there
again (the Liberty is kept, as in the polarity fault), and runs the standby
bench at every corner of signoff/pixel.limits.toml (read by ``python3 -m
tessel.bench corners``; three today), which must run through. CI runs it. The table
gives ``make sizing-variants`` on 2026-12-23, which took 3.5 min on eight
cores and about 115 s of ngspice CPU a corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pixel asleep (nA)
     - Ratio (least, at 0x00)
     - Pixel over hand sum
     - ``input_na`` (pA)
     - SLEEP's share (pA)
     - Load errors
   * - typ_1p20V_25C
     - 0.2885
     - 21.99
     - 1.011
     - 37.73
     - 23.57
     - 0
   * - slow_1p08V_125C
     - 2.589
     - 14.18
     - 1.0005
     - 7.37
     - 4.51
     - 0
   * - fast_1p32V_m40C
     - 0.1683
     - 73.39
     - 1.048
     - 170.62
     - 108.30
     - 0

The sleeping current and the ratio are those of today's pixel, because the
buffer NMOS is on while SLEEP is high and its width changes no off path. It
changes only SLEEP's gate current, which rises from 9.3 to 23.6 pA at typ and
from 40.4 to 108.3 pA at fast. The read-out bench also ran through on the
re-routed pixel at all three corners with no error (``python3 -m
tessel.readout`` on its extracted netlist, 2026-12-23, sleep_vsw_mv 20.2, 28.8
and 22.0 mV at typ, slow and fast).

Two planted faults must fail the row standby_ratio. Both were tried in a copy
of the project on 2026-12-23, with the bench run at typ on the extracted
pixel that the fault's build gave.

- tests/faults/dh_pswitch_polarity.patch takes the header's gate from the
  inverted SLEEP, in the layout and the schematic. The pixel is placed and
  routed again with the changed cell (the Liberty is kept, because the flow
  times nothing through SLEEP). The header is then on in sleep and off while
  awake, so the pattern cannot even be loaded. The ratio fell to 1.29, and
  the bench counted two load errors.
- tests/faults/pixel_switched_net_on_vddg.patch joins the VDD_SW ring to the
  VDDG ring with a Metal4 bar, as a parent's global connection of the switched
  net to VDDG would, and the schematic joins the rows to VDDG too, so LVS still
  matches. The extracted pixel has no switched net left, and the ratio fell
  to 1.31.

Rails
-----

``python3 -m tessel.rails DEF --power VDD_SW`` reads the routed DEF and checks
that the Metal1 followpin at k times 3.78 um above the core origin (the lowest
CoreSite row) is VSS for even k and the power net (VDD unless ``--power`` names
another, VDD_SW in the pixel) for odd k, with one for every k. On the routed
pixel it finds 14 followpins and no wrong one. Without ``--power VDD_SW`` it
finds all 7 power rails wrong. The tests build a small
floorplan of three inverters and the header with OpenROAD and our pdn.tcl.
With the double-height site renamed AaDoubleSite and pdngen run on every row,
the check finds VDD_SW at k = 2 and 6;
with our two scripts around pdngen the same floorplan passes.

Area
----

The pixel's figures come from ``make pixel`` on 2026-12-23, with the header
in it, and pixel_kit's from ``make pixel-kit-place`` on 2026-12-22. Both have
a core utilisation of 40% and a placement density of 0.55. The pixel's core
margin is 4.8 um, for its ring of three nets, and pixel_kit's is 4.2 um. Cell
area is ORFS's ``report_design_area`` after detailed placement. pixel_kit is
the same function from kit cells only (blocks/pixel_kit/), mapped by Yosys,
with no switch.

.. list-table::
   :header-rows: 1

   * - Block
     - Cell area after placement (um2)
     - Core (um)
     - Core area (um2)
     - Die area (um2)
   * - pixel
     - 1256
     - 55.20 x 49.14
     - 2713
     - 4222
   * - pixel_kit
     - 871
     - 43.20 x 37.80
     - 1633
     - 2687

The double-height cells take 1201.2 um2 of the pixel (eight dh_cntbit of
130.6 um2, one dh_hitlatch of 83.5 um2 and dh_pswitch of 72.6 um2), which is
96% of its cell area after placement and 44% of its core. Clock tree synthesis
then adds buffers, and the routed pixel holds 1283 um2 of cells. The pixel is
1.44 times pixel_kit in cell area, because dh_cntbit is 1.56 times the kit's
flip-flop, mux and gates that pixel_kit uses for one bit (83.5 um2), and the
header has no counterpart in pixel_kit.
