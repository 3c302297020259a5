hlo_tff and its design point
============================

hlo_tff is a T flip-flop in MOS current-mode logic after the high-speed latching
operation flip-flop of Murata et al. (the HLO-FF paper, Section II), ported from
GaAs source-coupled FET logic to sg13_lv_nmos at 1.2 V. Q toggles on each rising
CK. This page gives the circuit, the design point we chose, the measured static
boundary, the operating points of the extracted cell at the slow corner, its
toggle rates beside a sg13g2_dfrbp_1 toggle stage and the paper's delay model
fed from its operating points. The WL/WR sweep with toggle rates comes later.

Circuit
-------

A master and a slave latch sit in series gating, each with a reading pair and a
latching pair on one pair of rppd loads. Two clock pairs make it an HLO
flip-flop. The first (XCR1, XCR2) steers the reading current I_R between the
master's and the slave's reading pairs, and the second (XCL1, XCL2) steers the
latching current I_L between the slave's and the master's latching pairs. So
while CK is low the master reads and the slave holds, and while CK is high the
slave reads and the master holds, with the reading and latching currents in
separate paths. The latching side (pairs, clock pair and tail) is WL/WR times as
wide as the reading side, so I_L / I_R = WL/WR at equal current density.

The master reads the slave's inverted state, which is the T feedback, taken
from the slave's own nodes s and s_n. Q and Q_N come from a restoring output
stage (XO1, XO2) with its own tail, so the output meets the level standard in
both clock phases and the outside load stays out of the toggle loop.

SLEEP turns the pass switch from VBN off and pulls every tail gate to VSS, so
both outputs rise to VDD. RST (active high, while awake) pulls the holding
latch to state 0 through a 2 um device beside each latching pair, matched by a
dummy with its gate on VSS on the other side. In the CK-high phase it resets the
master and the slave copies it, and in the CK-low phase it resets the slave, so
Q is 0 in either phase and the first rising CK after RST falls gives Q = 1. The
Verilog model states this, and SLEEP makes its state unknown.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Kind
     - Function
   * - CK, CK_N
     - CML in
     - clock, Q toggles on the rising edge of CK
   * - Q, Q_N
     - CML out
     - state
   * - SLEEP
     - CMOS in
     - high cuts every tail, Q and Q_N go to VDD
   * - RST
     - CMOS in
     - high gives state 0
   * - VBN
     - bias, Metal3
     - gate voltage of the tails
   * - VDD, VSS
     - supply, Metal1
     - rails along the top and the bottom edge

.. list-table:: Sizes (cells/hlo_tff/hlo_tff.yaml, L = 0.13 um unless stated)
   :header-rows: 1

   * - Devices
     - Width
   * - reading pairs XMR1/2, XSR1/2
     - 10 um
   * - latching pairs XML1/2, XSL1/2
     - WL/WR x 10 um = 7 um
   * - reading clock pair XCR1/2
     - 8 um
   * - latching clock pair XCL1/2
     - WL/WR x 8 um = 5.6 um
   * - tails XTR, XTL, XTO (L = 0.5 um)
     - 10 um, 7 um, 10 um
   * - output pair XO1/2
     - 10 um
   * - reset devices and dummies
     - 2 um
   * - loads (rppd, six)
     - 0.5 um by 12 um, 6.3 kOhm typical

Until cml_bias exists, a fixture in signoff/tessel.toml gives VBN: a replica
rppd as long as a load held at 350 mV, whose current is mirrored into a diode of
the tail's size. The tails therefore carry 350 mV over a load at each corner, as
the replica bias of cml_bias will do. The fixture uses ideal sources.

Design point
------------

The design review lost the held state at the slow corner at 25 uA/um and
300 mV for every ratio below about 0.95, so we aimed for a stage gain of at
least 2 at the slow corner at the 350 mV level standard. With 12 um loads the
reading tail carries about 53 uA, which is 5.3 uA/um in the 10 um reading pair.
That is below the review's 10 uA/um. A 5 um reading pair at the same current
lost its state at the slow corner at WL/WR = 0.5 in pre-layout ngspice runs of
the schematic with the hold sequence, while the 10 um pair held there, so we
kept 10 um. The stage gains below are gm at balance (half the tail current, the
gate at the middle of the swing) times the load, from ``make headroom`` on the
extracted cell at slow_1p08V_125C (2026-12-22).

.. list-table::
   :header-rows: 1

   * - Pair
     - gm at balance
     - Load
     - Gain
   * - reading
     - 454 uS
     - 6975 Ohm
     - 3.17
   * - latching (loop gain of a holding latch)
     - 295 uS
     - 6968 Ohm
     - 2.06
   * - output
     - 462 uS
     - 6968 Ohm
     - 3.22

Static boundary and the ratio
-----------------------------

``make boundary`` builds the cell at each WL/WR from the same generator,
extracts it with signoff/sweep.toml and runs the hold bench at both corners.
A ratio is static when the hold bench counts no error and the least held
differential is at least 50 mV, which are the locked hold rows. The run of
2026-12-22 gave:

.. list-table::
   :header-rows: 1

   * - WL/WR
     - typ_1p20V_25C held (mV)
     - slow_1p08V_125C held (mV)
   * - 0.30
     - lost (102 errors)
     - lost (104 errors)
   * - 0.35
     - lost (76 errors)
     - lost (102 errors)
   * - 0.40
     - 60.4
     - lost (65 errors)
   * - 0.45
     - 108.9
     - 74.8
   * - 0.50
     - 141.2
     - 118.8
   * - 0.55
     - 168.6
     - 150.7
   * - 0.60
     - 193.7
     - 178.2
   * - 0.70
     - 241.8
     - 227.5
   * - 0.80
     - 289.6
     - 274.2

The static boundary of the extracted cell is 0.40 at the typical corner and
0.45 at the slow corner, against the paper's 0.4. We chose WL/WR = 0.7, which
is 1.56 times the slow boundary and holds 227.5 mV at the slow corner against
the 50 mV limit. Below the boundary a stopped latch loses its state entirely,
as the review found, rather than holding a smaller differential.

Held differential against a hand calculation
--------------------------------------------

With the latching pair fully switched the held swing is I_L times the load.
The fixture sets I_R times the load to 350 mV, and the latching tail is WL/WR
times as wide, so the held differential is about 0.7 x 350 = 245 mV. The hold
bench gives 241.8 mV at the typical corner on the schematic and on the
extracted cell (tests/test_hold.py checks this within 15%).

Operating points at the slow corner
-----------------------------------

``make headroom`` (python3 -m tessel.headroom) runs an operating point of the
extracted cell at slow_1p08V_125C with the clock stopped in each phase, Q = 1,
started from that state. The run of 2026-12-22 gave these node voltages:

.. list-table::
   :header-rows: 1

   * - Node
     - CK high (V)
     - CK low (V)
   * - m, m_n (master)
     - 1.076, 0.848
     - 0.719, 1.073
   * - s, s_n (slave)
     - 1.073, 0.719
     - 1.076, 0.848
   * - Q, Q_N
     - 1.080, 0.702
     - 1.072, 0.709
   * - mr, sr (reading pair sources)
     - 0.802, 0.537
     - 0.537, 0.802
   * - ml, sl (latching pair sources)
     - 0.547, 0.713
     - 0.713, 0.547
   * - tr, tl (clock pair tails)
     - 0.479, 0.482
     - 0.479, 0.482
   * - qs (output pair tail)
     - 0.530
     - 0.535
   * - vbi (tail gates)
     - 0.372
     - 0.372

and these headroom figures for the stack:

.. list-table::
   :header-rows: 1

   * - Stack element
     - Measured at slow_1p08V_125C
     - Requirement
   * - output low, reading pair on
     - 0.719 V, VGD 0.357 V against VTH 0.471 V, VDS 0.181 V against VDSAT 0.171 V
     - VGD below VTH
   * - output stage on
     - Q_N 0.702 V, VGD 0.370 V against VTH 0.471 V, VDS 0.172 V against VDSAT 0.172 V
     - VGD below VTH
   * - reading pair sources
     - 0.537 V
     - reading pair VDS 0.18 V or more while on
   * - clock pair, on side
     - triode, VDS 0.059 V (8 um) and 0.065 V (5.6 um)
     -
   * - clock pair, off side
     - 0.1 uA of 52.9 uA (0.2%)
     - below 3%
   * - tail drains
     - 0.479 to 0.535 V, VDS 0.28 to 0.34 V above VDSAT
     - tail VDS above VDSAT

Compared with the plan's table, the reading pair sources sit higher (0.54 V
against 0.40 V) because at 5.3 uA/um the reading devices need a larger VGS
with their source lifted, and the tails have more room than planned. The fully
switched reading and output devices sit at the edge of saturation, which is
normal for CML: at balance, where the gain matters, their drain is 0.175 V
higher. The held latch's on device (XML1) keeps 0.14 V above VDSAT.

Two checks tie these figures to other runs (tests/test_headroom.py). The
operating point's master differential with the clock stopped high and the
slave's with it stopped low agree with the hold bench's transient within 5 mV
(228 mV each). The output swing of the operating point, 377.2 mV, agrees with
the hand calculation of the output tail's current through a load from the
kit's sheet resistance and head resistance at the corner, 382.0 mV.

Layout
------

The generator (cells/hlo_tff/hlo_tff.rb on layout/cml.rb) draws the block from
the filled schematic, so the layout holds exactly its devices. All NMOS stand in
one row. Each differential pair is one Activ with its two gates on either side of
a shared source column, a mirror image about that column. Sources and drains
leave downwards into a lower channel and gates upwards into an upper channel,
each channel with one Metal3 track a net and Metal2 stubs. The loads stand above
the upper channel, hanging from the VDD rail, with the SLEEP inverter's PMOS in
its own NWell beside them. A substrate tie runs above the row as well as under
the VSS rail. Every port but the supplies is labelled on its Metal3 track at the
left edge, VBN included. The block is 40.23 um by 39.05 um
(hlo_tff.area_um2 = 1574.6 in signoff's report). We have not compacted it yet.

rules/pair_symmetry.drc finds each differential pair by its common source net
and compares Activ, GatPoly, Cont and Metal1 in a window around the pair with
their mirror image. ``make symmetry`` runs it on every CML block, and on
hlo_tff it finds 9 pairs, all symmetric.

Benches
-------

.. list-table:: signoff run signoff/tessel.toml, 2026-12-23, extracted cell
   :header-rows: 1

   * - Row
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - hold.count_errors (max 0)
     - 0
     - 0
   * - hold.held_diff_mv (min 50)
     - 241.8
     - 227.5
   * - divider.count_errors (max 0)
     - 0
     - 0
   * - toggle.supply_ua (max 500, typ only)
     - 162.4
     - not judged
   * - toggle.ratio (goal 1.0, printed and not binding)
     - 0.316 (missed)
     - 0.449 (missed)

The hold bench wakes the cell under reset and stops the clock for 1 us four
times, high after 8 and after 9 more cycles and low after 8 and after 9 more,
so that each phase stops once with Q = 0 and once with Q = 1. It then counts 8
cycles, sleeps for 100 ns, wakes under reset and counts again. The divider bench counts
32 cycles at 50 MHz through two hlo_tff, the second clocked by the first's Q.

Toggle rates
------------

The toggle bench (tessel/toggle.py, the [[bench]] toggle of
signoff/tessel.toml) runs the extracted hlo_tff beside a sg13g2_dfrbp_1 toggle
stage. Each side is a chain of two cells. The first hlo_tff is clocked by CK
and CK_N and the second by the first's Q and Q_N, so the second cell is the
first one's load. Each output of the second cell carries 10 fF. VBN comes from
the bias fixture, which stays on VDD, while each cell has a supply source of
its own at VDD, so the first cell's current is read alone. The kit's side is
built the same way from the kit cell's extracted layout
(build/extracted/sg13g2_dfrbp_1.spice, which ``make extract`` writes with
``signoff extract``). Both of its stages have Q_N on D, the second is clocked
by the first's Q, and the second's Q and Q_N carry 10 fF each.

Both chains start awake under reset at the operating point (SLEEP low and RST
high, or RESET_B low). The reset is released at 200 ps with a 50 ps edge, and
the clock starts 2 ns later. That is long enough for hlo_tff. When RST falls,
Q1 - Q1_N is kicked from -393 mV to -438 mV at typ, and 2 ns later it is back
within 2 mV of its value under reset at both corners. The hlo_tff clock is at
the level standard (VDD and VDD - 350 mV, with CK_N its complement) and the
kit's clock runs from 0 to VDD. Both have 50 ps edges, and 50 ps is the whole
linear ramp, so the 10% to 90% transition is 40 ps. At 10 GHz the two ramps
meet and leave no flat top, so no search goes above 10 GHz.

A rate passes when the following hold over 40 input periods after 8 settling
periods:

* The clock rises exactly 49 times. The rises are found on the probed clock
  differential, so a clock that stops fails.
* Each cell's output crosses zero exactly once between two rises of its own
  clock (CK for the first cell, Q1 - Q1_N for the second), with a hysteresis of
  20 mV, or 5% of VDD on the kit's side.
* Each cell's state, read 5% of a period before every rise of its clock, is
  the count since the reset modulo 2. An output that toggles at the right rate
  but one period late therefore fails.
* The first cell's differential output reaches 200 mV with the expected sign in
  every half-cycle of its output. This is our own bar. On the kit's side the
  first stage's Q must fall below 10% and rise above 90% of VDD in every
  half-cycle.

.. list-table:: The searches
   :header-rows: 1

   * - Figure
     - How it is found
   * - maximum toggle rate
     - geometric bisection to 1% between 0.5 GHz, which must pass, and 10 GHz,
       which must fail. A bound that does not hold is printed and fails the
       bench, and no figure is given.
   * - minimum toggle rate
     - 10 MHz is tried first and gives 0 where it passes, otherwise bisection
       to 1% between 10 MHz and 0.5 GHz
   * - longest transition
     - hlo_tff only, at 100 MHz, bisection between 40 ps and 4 ns. A 4 ns
       transition is a 5 ns ramp, half the period, which makes the clock a
       triangle, so no longer transition fits at 100 MHz. Where 4 ns passes,
       the figure is 4 ns.
   * - supply current
     - mean current of the first cell's supply over the judged periods at
       1 GHz. The tails set a CML cell's current, so a chain that no longer
       counts right at 1 GHz still gives it, with a line that says so.
   * - energy per toggle
     - mean supply current of the first cell times VDD over its output's
       toggle rate, at the maximum rate

The seven searches run two at a time (``--jobs 2``), each ngspice run on one
thread in its own folder under build/toggle/CORNER. ngspice's largest step is
a hundredth of the input period and at most 2 ns. A corner takes 27 runs of 3
to 4 s each. On two cores (``taskset -c 0,1``) that was 94 s of CPU and 51 s
of wall time at typ, and 91 s of CPU and 49 s at slow. The same maximum-rate
searches with a step of a three-hundredth of the period
(toggle.STEPS_PER_PERIOD = 300, 2026-12-23) gave the same rates at both
corners for both chains, so the step moves the maximum rate by less than the
bisection's 1%.

.. list-table:: python3 -m tessel.toggle --netlist build/extracted/hlo_tff.spice --corner C, 2026-12-23, extracted netlists of both cells
   :header-rows: 1

   * - Figure
     - hlo_tff typ_1p20V_25C
     - dfrbp_1 typ_1p20V_25C
     - hlo_tff slow_1p08V_125C
     - dfrbp_1 slow_1p08V_125C
   * - maximum toggle rate (GHz)
     - 1.021
     - 3.233
     - 0.877
     - 1.955
   * - minimum toggle rate (GHz)
     - 0
     - 0
     - 0
     - 0
   * - supply current at 1 GHz (uA)
     - 162.4
     - 48.9
     - 138.4 (the chain does not count right at 1 GHz)
     - 43.7
   * - energy per toggle at the maximum rate (fJ)
     - 190.8
     - 55.7
     - 170.8
     - 45.0
   * - longest transition at 100 MHz (ns)
     - 4
     - not measured
     - 4
     - not measured
   * - ratio of the maximum rates
     - 0.316
     -
     - 0.449
     -

``python3 -m tessel.toggle --table`` with both corners' toggle.txt writes this
table and picks the least ratio, 0.316 at typ, and the greatest supply current
at 1 GHz, 162.4 uA at typ. The supply_current row (at most 500 uA at typ) is
met, and the toggle_ratio row stands at 0.316 at typ against its goal of 1.0.

The extracted hlo_tff therefore divides at about a third of the dfrbp_1
stage's rate at typ and at 0.45 of it at slow. Both chains are static, since
10 MHz passes. Above its maximum rate hlo_tff still toggles, but it counts
late. At 1.5 GHz at typ the first cell's output first crosses 1.05 ns after
the clock's first rise, and in the judged periods it swings less than 75 mV
each way. At slow the rates just above the maximum (0.882 and 0.887 GHz) miss
the 200 mV bar by 0.1 to 3.6 mV in every other half-cycle.
hlo_tff does not count right at 1 GHz at the slow corner, and its supply
current there (138.4 uA, python3 -m tessel.toggle at slow_1p08V_125C,
2026-12-23) is that of a chain that misses counts. The energy per toggle of hlo_tff is 3.4 times the
kit stage's at typ, because its tails draw the same current at any rate.

We compared the maximum rate once with a second simulation. The same search
with a sine clock of the same amplitude (CK and CK_N 350 mV peak to peak in
antiphase) on the same extracted netlist at typ gave 1.015 GHz, against
1.021 GHz with the 50 ps edges (2026-12-23, toggle.chain_max to 1%).
tests/test_toggle.py repeats both searches to 5% in every CI run and asserts a
ratio between 0.75 and 1.33. A sine's 10% to 90%
transition is 0.3 of its period, about 300 ps at this rate, so the limit is
the cell's own delay and not the clock's edges.

Delay model
-----------

tessel/hlo_model.py carries the delay expressions of the HLO-FF paper
(Section III) as plain functions of named small-signal values in SI units: TDSW
of (2), TDSF of (3), tpd of (6), TPD of (8) with alpha, beta and gamma of (9),
Tdelay of (10), CL of (11), RS of (12) and f_toggle of (13).
tests/test_hlo_model.py checks each against a hand calculation with the
paper's Table I values. A reader feeds the functions from ngspice operating
points of a netlist, extracted or schematic. ``make model`` runs it on the
extracted cell at both corners and runs the toggle bench (tessel/toggle.py) on
the same netlist beside it, which takes about a minute.

The reader takes two operating points with the clock stopped, one in each
phase, with the bias fixture of signoff/tessel.toml, CK and CK_N at VDD and
VDD - 350 mV, SLEEP and RST low and a .nodeset for Q = 1, as ``make headroom``
does. A latch's reading pair (C) is read in the phase in which it reads (XMR1/2
with CK low, XSR1/2 with CK high) and its latching pair (L) in the phase in
which it holds. The extracted devices are matched to the schematic's names by
their nets and sizes.

Small-signal values
~~~~~~~~~~~~~~~~~~~

We follow the paper's averaging. gm of a pair is half the gm of its on device
(5), and gds and the capacitances are the mean of the on and the off device,
which stands in for the average over the swing of (4).

The kit's MOS are PSP 103 models behind OSDI. For each device ngspice offers the
intrinsic charge derivatives (cgg, cgs, cgd, cgb, cdd, cdg, cds, cdb, css, csg,
csd, csb and the bulk row), the overlap capacitances cgsol and cgdol, and the
junction capacitances cjs and cjd with their bottom, gate-edge and STI parts.
We take Cgs = cgs + cgsol, Cgd = cgd + cgdol and Cds = cjd. The bulk is on VSS,
which is an AC ground for the differential signal like the pair's common
source, so the drain junction is the drain-to-source capacitance of the paper's
circuit. PSP's own cds is a transcapacitance rather than a capacitor, and we
leave it out. Note that PSP reports a device's values with the terminal at the
higher potential as its drain, whatever order the netlist gives, and the
extractor writes some devices source first. The reader therefore checks that
each pair's drain net sits above its source.

RL is the operating point's own value, r_dc of the kit's rppd model, which
includes both heads, averaged over the latch's two loads. At typ it is within
2% of the hand calculation bench.load_ohms (tests/test_hlo_model.py checks
this).

Rg comes from the gate geometry and the GatPoly sheet resistance. The kit gives
that as rsh_rsil in libs.tech/ngspice/models/cornerRES.lib (7.0 ohm per square
at res_typ, 7.98 at res_wcs), the sheet resistance of its silicided GatPoly
resistor, and its parasitic stack libs.tech/parasitics/itf/sg13g2_typ.itf gives
GatPoly RPSQ=7.0 at typ. Each of our gates is contacted at one end, so
Rg = Rsh W / (3 L ng^2), which is 179 ohm for a 10 um reading gate at typ. The
kit's MOS model keeps only the gate interface resistance rint outside its RF
mode (it sets rshg in RF mode alone), about 10 ohm for the same gate, so the toggle bench
does not see the poly resistance. The Rg terms of (2) are about 1% of tpd, so
this hardly matters here.

Mapping onto MOS
~~~~~~~~~~~~~~~~

There is no source follower inside the toggle loop. TDSF of (3) is implemented
and tested as the paper gives it, but tpd of hlo_tff is TDSW alone, and the
follower's load moves onto the latch's own output node. CL of (11) is the set
of gates that the node drives: the latch's own latching gate (XML1 on m, XSL1
on s) and the other latch's reading gate (XSR1 on m, XMR1 on s). On s we add
the output stage's gate (XO1) in the same form, Cgs + (1 + Av) Cgd. Av of each
gate is the DC gain of the switch part it belongs to,
gm RL / (1 + (gds(C) + gds(L)) RL), which is (A-3) at s = 0. CL adds to the
drain capacitance of (2). In (10), Cgd(F) is the gate-drain capacitance that
hangs on the node from the next stages (the other latch's reading gate and, on
s, the output stage), because the own latching gate's Cgd is already Cgd(L) of
(10).

Each load node also carries its wiring from the extracted netlist, which goes
into both (2) and (10). We add the capacitors to the node, those to the
complementary node counted twice because the two nodes swing in opposite
directions, and the channel terminals of the reset device and its dummy. A
node and its complement are averaged. The schematic has no wiring, and there the
kit's pre-layout setting widens the gate overlap instead.

ΔV of (9) is I_L / gm at balance, the latching tail current of the operating
point divided by gm of one latching device that carries half of it, with gate
and drain at VDD - 175 mV and its body on VSS. A linear pair moves its whole
tail from one side to the other as its input goes from -I_L/gm to +I_L/gm, so
ΔV is the half-width of the input range in which the latching pair has not yet
decided, which is how we read the paper's metastable transition width. Vo
is the reading swing of the operating point (the latch's differential in its
reading phase), and alpha = WL/WR is the ratio of the latching to the reading
device's width in the netlist.

The master and the slave load their nodes differently, because only s drives
the output stage. We evaluate both latches and apply (13) to the slower one,
since with a 50% clock each half period must hold one latch's TPD.

Results
~~~~~~~

The tables below come from ``make model`` on the extracted netlist, run on
2026-12-23. The master's and the slave's pairs agree to the digits shown.

.. list-table:: Small-signal values read (make model, 2026-12-23, extracted netlist)
   :header-rows: 1

   * - Corner
     - Pair
     - gmmax (uS)
     - gm (uS)
     - gds (uS)
     - Cgs (fF)
     - Cgd (fF)
     - Cds (fF)
     - Rg (ohm)
   * - typ_1p20V_25C
     - C
     - 944
     - 472
     - 58.1
     - 5.86
     - 4.86
     - 3.00
     - 179
   * - typ_1p20V_25C
     - L
     - 602
     - 301
     - 29.8
     - 4.01
     - 3.36
     - 2.07
     -
   * - slow_1p08V_125C
     - C
     - 741
     - 370
     - 53.5
     - 5.52
     - 4.71
     - 3.41
     - 205
   * - slow_1p08V_125C
     - L
     - 482
     - 241
     - 27.8
     - 3.78
     - 3.27
     - 2.36
     -

.. list-table:: Node loads, swing and ΔV (make model, 2026-12-23, extracted netlist)
   :header-rows: 1

   * - Corner
     - Latch
     - RL (ohm)
     - CL (fF)
     - Cgd(F) (fF)
     - Wiring (fF)
     - Reset devices (fF)
     - Vo (mV)
     - ΔV (mV)
   * - typ_1p20V_25C
     - master
     - 6232
     - 31.39
     - 4.86
     - 42.94
     - 1.48
     - 383.3
     - 106.7
   * - typ_1p20V_25C
     - slave
     - 6232
     - 52.55
     - 9.69
     - 46.35
     - 1.48
     - 383.3
     - 106.7
   * - slow_1p08V_125C
     - master
     - 6968
     - 28.54
     - 4.71
     - 42.94
     - 1.56
     - 353.8
     - 114.4
   * - slow_1p08V_125C
     - slave
     - 6968
     - 47.69
     - 9.40
     - 46.35
     - 1.56
     - 353.8
     - 114.4

WL/WR is 0.70 throughout. ΔV comes from I_L = 39.2 uA and gm = 368 uS at typ
and from 33.8 uA and 295 uS at slow, the same 295 uS that ``make headroom``
gave for the latching pair on 2026-12-22. Wiring is the largest load on every node, and
most of it is the coupling between complementary nodes (13.0 fF between m and
m_n, 14.8 fF between s and s_n in the extracted netlist), which counts twice.

.. list-table:: Delays of each latch (make model, 2026-12-23, extracted netlist)
   :header-rows: 1

   * - Corner
     - Latch
     - tpd (6) (ps)
     - Tdelay (10) (ps)
     - TPD (8) (ps)
   * - typ_1p20V_25C
     - master
     - 372.6
     - 412.7
     - 426.9
   * - typ_1p20V_25C
     - slave
     - 471.5
     - 464.0
     - 532.0
   * - slow_1p08V_125C
     - master
     - 402.4
     - 465.0
     - 482.3
   * - slow_1p08V_125C
     - slave
     - 502.8
     - 521.5
     - 595.0

.. list-table:: Toggle rate from the model and from the toggle bench (make model, 2026-12-23, extracted netlist)
   :header-rows: 1

   * - Corner
     - f_toggle (13) (GHz)
     - Toggle bench maximum (GHz)
     - Model / bench
   * - typ_1p20V_25C
     - 0.94
     - 1.02
     - 0.92
   * - slow_1p08V_125C
     - 0.84
     - 0.88
     - 0.96

The model falls 8% below the bench at typ and 4% below at slow, which is
within the 10% that the paper reports for its GaAs flip-flops. The ratio is a
comparison, not a pass mark.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
   * - WL/WR = 0 in the sizes file (tests/faults/hlo_tff_ratio_zero.patch)
     - hold.held_diff_mv, which reads 0 mV with 104 count errors at the slow corner
   * - the contacts of one drain of the master's reading pair left out (tests/faults/hlo_tff_broken_leg.patch)
     - LVS of hlo_tff, and the symmetry deck (asymmetric in Cont)
