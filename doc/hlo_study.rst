hlo_tff and its design point
============================

hlo_tff is a T flip-flop in MOS current-mode logic after the high-speed latching
operation flip-flop of Murata et al. (the HLO-FF paper, Section II), ported from
GaAs source-coupled FET logic to sg13_lv_nmos at 1.2 V. Q toggles on each rising
CK. This page gives the circuit, the design point we chose for speed by the
paper's procedure, the measured static boundary, the compact block and its
wiring, the operating points of the extracted cell at the slow corner, its
toggle rates beside a sg13g2_dfrbp_1 toggle stage and the paper's delay model
fed from its operating points. The WL/WR sweep from 0 to 1 with the maximum and
minimum toggle rates comes later.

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
both outputs rise to VDD. RST (active high, while awake) pulls the holding latch
to state 0 through a 2 um device beside each latching pair, matched by a dummy
with its gate on VSS on the other side. In the CK-high phase it resets the
master and the slave copies it, and in the CK-low phase it resets the slave. So
with the clock stopped Q is 0 in either phase, and the first rising CK after RST
falls gives Q = 1. RST holds Q at 0 with the clock stopped only. While the clock
runs, the master reads the slave's inverse, 1, in the CK-low phase, and after
each rising CK the slave reads that 1 before the 2 um device overturns the
master's 9 um latching pair. At 0.1 GHz Q - Q_N is back below -150 mV 847 ps
(typ) and 947 ps (slow) after the rising CK. At 1 GHz CK falls before that, so
the slave latches a state near balance and the reset must finish from there: Q -
Q_N rises above -150 mV in every CK-low phase under RST except the first after
RST rose in a CK-low phase, to at most +237 mV (typ) and +181 mV (slow). A cell
clocked by Q that is not held in the same reset counts these pulses. RST
released 50 ps after such a fall leaves the cell counting from the other state
at both corners, and so does a release 150 ps after the fall at slow. With CK
held at either level, Q - Q_N is at or below -321 mV 2 ns after the last CK
edge. The tails are off in sleep, so RST does nothing there: after a sleep with
a 2 ns RST pulse inside it the cell woke with Q - Q_N at +367 mV (typ) and +335
mV (slow). The figures come from the extracted cell in the conditions of
tests/test_hlo_reset.py, run on 2026-12-24 and, for the CK-low phases, the
releases and the held clock, on 2026-12-25. The Verilog model gives an unknown
state after a sleep unless RST is high at the wake, and under RST it gives state
0 only where CK has stayed at one known level for 2 ns.

With CK and CK_N equal, as a sleeping driver leaves them, an awake hlo_tff
oscillates on its own and loses its state, so a cell sleeps and wakes together
with the cell that drives its clock.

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
     - high gives state 0 while awake, held with the clock stopped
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
     - WR = 10 um
   * - latching pairs XML1/2, XSL1/2
     - WL/WR x 10 um = 9 um
   * - reading clock pair XCR1/2
     - 8 um
   * - latching clock pair XCL1/2
     - WL/WR x 8 um = 7.2 um
   * - tails XTR, XTL, XTO (L = 0.3 um)
     - 10 um, 9 um, 10 um
   * - output pair XO1/2
     - 10 um
   * - reset devices and dummies
     - 2 um
   * - sleep pass switch XNP
     - 2 um
   * - sleep inverter and pull-down XPI, XNI, XND
     - 0.76 um, 0.5 um, 0.5 um
   * - loads (rppd, six)
     - 0.5 um by 3.99 um, 2166 ohm at typ

Until cml_bias exists, a fixture in signoff/tessel.toml gives VBN: a replica
rppd of a load's size held at 350 mV, whose current is mirrored into a diode of
the reading tail's size. The tails therefore carry 350 mV over a load at each
corner, as the replica bias of cml_bias will do. The fixture uses ideal
sources. Our benches write the same lines from the load and the reading tail
that they find in the netlist under test (bench.hlo_fixture), so a candidate of
other sizes gets its own fixture, and tests/test_bench.py checks that the lines
for the built cell are those of signoff/tessel.toml.

Design procedure
----------------

The first hlo_tff was sized for its held state at the slow corner alone
(5.56 uA/um in 10 um reading pairs, 12 um loads, WL/WR = 0.7) in a 40.23 um by
39.05 um block. It toggled at 1.021 GHz at typ and 0.877 GHz at slow, a third
and a half of a sg13g2_dfrbp_1 stage. The HLO-FF paper designs the flip-flop
in a fixed order (Section III.D): first the product WR x RL for a stage gain
above one, then WR, and with it RL, for the highest toggle rate from (6), and
last WL/WR for static or dynamic operation. We followed that order on the
extracted cell within the locked budget of 500 uA at typ, with the compact
block described under Layout, so every step below already has the new wiring.

``make design`` (python3 -m tessel.design) builds each candidate from the same
generator, extracts it with signoff/sweep.toml and judges it. A candidate is
given by WR, the reading current density d at typ and WL/WR. The load length
follows from 350 mV at a reading current of d x WR at typ (by the hand
calculation bench.load_ohms), the clock pair is 0.8 WR, the output pair and
every tail are WR wide, and the tails are 0.3 um long so that no tail is taller
than the row and each keeps its margin at the pair's density. Each candidate
runs the hold and divider benches at both corners, signoff's levels on Q
(``signoff run signoff/sweep.toml --only logic``, both corners), the stage
gains of ``make headroom`` at slow, the toggle bench's hlo_tff chain (maximum
rate at both corners, supply current at 1 GHz at typ) and f_toggle of the
delay model. A candidate's toggle rate never stands alone: a candidate must
also hold, divide and meet the levels in both clock phases. Each run's CSV
is committed beside this page (doc/hlo_design_density.csv,
doc/hlo_design_width.csv, doc/hlo_design_ratio.csv and
doc/hlo_design_width09.csv, written by tessel/design.py).

Stage gain and current density
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The swing is fixed at 350 mV, so WR x RL fixes the current density
d = 350 mV / (WR x RL), and with it gm/Id and the stage gain at balance,
(gm/Id) x 175 mV. The plan asks for a stage gain of at least 2 at the slow
corner. At WR = 10 um and WL/WR = 0.7 (python3 -m tessel.design --work
build/design/density, 2026-12-23):

.. list-table:: Current density at WR = 10 um, WL/WR = 0.7 (extracted)
   :header-rows: 1

   * - d (uA/um)
     - load (um)
     - gains at slow, reading / latching / output
     - held at typ / slow (mV)
     - divider, levels
     - toggle typ / slow (GHz)
     - supply (uA)
   * - 5.56
     - 11.98
     - 3.22 / 2.07 / 3.29
     - 245.8 / 229.3
     - pass, pass
     - 1.485 / 1.268
     - 167.6
   * - 8
     - 8.24
     - 2.82 / 1.83 / 2.88
     - 235.6 / 217.3
     - pass, pass
     - 2.085 / 1.602
     - 232.8
   * - 11
     - 5.92
     - 2.51 / 1.63 / 2.56
     - 226.5 / 205.2
     - pass, pass
     - 2.543 / 1.932
     - 310.7
   * - 16
     - 3.99
     - 2.18 / 1.43 / 2.22
     - 213.1 / 183.4
     - pass, pass
     - 3.121 / 1.865
     - 436.8
   * - 22
     - 2.82
     - 1.94 / 1.27 / 1.96
     - 193.2 / 136.5
     - 33 errors at slow, fail
     - 2.859 / none
     - 586.5

At 22 uA/um the reading gain at slow falls below 2. The held differential of
136.5 mV still passes the 50 mV hold row, but after RST falls in the CK-low
phase Q sits at 0.804 V at slow, above the 0.78 V that the level standard
allows, the second cell of the divider misses 33 counts at slow, and the
toggle bench's 0.5 GHz bound fails at slow. This is the review's finding 14,
seen on our own extracted cell. We took d = 16 uA/um, the densest candidate
with a reading gain above 2 at slow (2.18). At WR = 10 um that is a 3.99 um
load, so WR x RL = 21.7 kOhm um at typ.

Reading width
~~~~~~~~~~~~~

At that product a wider pair has proportionally more current and less load
resistance, so its own capacitance costs the same delay while the wiring costs
less. The toggle rate therefore rises with WR until the device capacitance
dominates, and the budget decides. At d = 16 uA/um and WL/WR = 0.7
(python3 -m tessel.design --work build/design/width, 2026-12-23):

.. list-table:: Reading width at d = 16 uA/um, WL/WR = 0.7 (extracted)
   :header-rows: 1

   * - WR (um)
     - load (um)
     - toggle typ / slow (GHz)
     - model (13) typ / slow (GHz)
     - supply at typ (uA)
     - area (um2)
   * - 4
     - 10.37
     - no figure / 1.003
     - 2.170 / 1.821
     - no figure
     - 811.2
   * - 6
     - 6.82
     - 2.619 / 1.376
     - 2.472 / 2.090
     - 260.6
     - 762.1
   * - 8
     - 5.05
     - 2.910 / 1.650
     - 2.654 / 2.255
     - 348.6
     - 769.4
   * - 10
     - 3.99
     - 3.121 / 1.865
     - 2.769 / 2.361
     - 436.8
     - 799.2
   * - 11
     - 3.60
     - 3.214 / 1.955
     - 2.812 / 2.402
     - 481.6
     - 818.5
   * - 12
     - 3.28
     - 3.290 / 2.048
     - 2.844 / 2.434
     - 525.9, over the budget
     - 840.0

At WR = 4 um ngspice stopped the typical toggle runs with a singular-matrix
warning on a PSP noise node, which our log check treats as a failed run, so
that candidate has no typical rate. Every candidate held, divided and met the
levels. The largest WR within 500 uA at WL/WR = 0.7 is 11 um.

Ratio
~~~~~

``make boundary`` builds the cell at each WL/WR at WR = 10 um and d = 16 uA/um
and runs the hold bench at both corners (2026-12-23). A ratio is static when
the hold bench counts no error and the least held differential is at least
50 mV, which are the locked hold rows.

.. list-table:: Static boundary (make boundary, 2026-12-23, extracted)
   :header-rows: 1

   * - WL/WR
     - typ_1p20V_25C held (mV)
     - slow_1p08V_125C held (mV)
   * - 0.30 to 0.50
     - lost (102 to 104 errors)
     - lost (102 to 104 errors)
   * - 0.55
     - 91.9
     - lost (102 errors)
   * - 0.60
     - 149.2
     - lost (50 errors, 82.2 mV)
   * - 0.65
     - 184.7
     - 146.3
   * - 0.70
     - 213.1
     - 183.4
   * - 0.80
     - 262.1
     - 238.4
   * - 0.90
     - 307.6
     - 284.7
   * - 1.00
     - 352.6
     - 328.3

The boundary is 0.55 at typ and 0.65 at slow. The old point's was 0.40 and
0.45, because a denser latching pair has less gain (1.43 against 2.07 at
WL/WR = 0.7 and slow). At the old ratio of 0.7 the new cell would sit one step
above the slow boundary, which is too little margin, so we chose WL/WR again.
The candidates at WR = 10 um (python3 -m tessel.design --work build/design/ratio,
2026-12-23) gave:

.. list-table:: WL/WR at WR = 10 um, d = 16 uA/um (extracted)
   :header-rows: 1

   * - WL/WR
     - latching gain at slow
     - toggle typ / slow (GHz)
     - model (13) typ / slow (GHz)
     - supply at typ (uA)
   * - 0.70
     - 1.43
     - 3.121 / 1.865
     - 2.769 / 2.361
     - 436.8
   * - 0.75
     - 1.55
     - 3.195 / 2.399
     - 2.707 / 2.367
     - 446.2
   * - 0.80
     - 1.67
     - 3.233 / 2.484
     - 2.633 / 2.338
     - 455.8
   * - 0.90
     - 1.92
     - 3.290 / 2.588
     - 2.486 / 2.246
     - 475.4
   * - 1.00
     - 2.17
     - 3.085 / 2.634
     - 2.366 / 2.159
     - 495.5

Unlike the model, whose latching delay (10) grows with the ratio, the toggle
bench found the maximum rate rising up to WL/WR = 0.9. Its pass rule asks the
first cell's output for 200 mV in every half-cycle and the second cell to count
right, and near the static boundary the holding latch restores its state
slowly. We have not separated the two effects by a run. We chose WL/WR = 0.9,
which is 1.38 times the slow boundary, holds 284.7 mV at slow and gives a
latching loop gain of 1.92 there.

Chosen point
~~~~~~~~~~~~

The point is WR = 10 um at 16 uA/um (3.99 um loads), WL/WR = 0.9. At 0.9 the
budget allows WR = 10 um but not 11 um (the budget takes about 16 uA/um x WR x
(2 + WL/WR)). python3 -m tessel.design --work build/design/width09
(2026-12-23) repeated the width sweep at WL/WR = 0.9, and doc/hlo_wr_sweep.png
(drawn by ``python3 -m tessel.wr_plot`` from doc/hlo_design_width09.csv) shows
the toggle bench and (13) against WR at both corners, with the dfrbp_1 stage's
rates and the budget.

.. image:: hlo_wr_sweep.png
   :alt: toggle rate of hlo_tff against WR at 16 uA/um and WL/WR = 0.9, bench and model, both corners

With the clock at the level standard, the cell now divides at 3.29 GHz at typ
and 2.588 GHz at slow, 1.018 and 1.324 times the dfrbp_1 stage, at 475.4 uA
(signoff run signoff/tessel.toml, 2026-12-23). The goal of 1.0 is met at both
corners, by the compact block and the higher ratio together. The cell still
draws about ten times the kit stage's current, and its energy per toggle is
about three times the kit stage's (Toggle rates below).

Held differential against a hand calculation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the latching pair fully switched the held swing is I_L times the load.
The fixture sets I_R times the load to 350 mV, and the latching tail is WL/WR
times as wide, so the held differential is about 0.9 x 350 = 315 mV. The hold
bench gives 307.6 mV at the typical corner on the extracted cell
(signoff run signoff/tessel.toml, 2026-12-23), and tests/test_hold.py checks
the schematic against the hand figure within 15%.

Operating points at the slow corner
-----------------------------------

``make headroom`` (python3 -m tessel.headroom) runs an operating point of the
extracted cell at slow_1p08V_125C with the clock stopped in each phase, Q = 1.
ngspice's Newton iteration from the state's levels alone can fail on the larger
new devices and then settles at balance by gmin stepping, so each held point
starts from the state's levels and from the other nets' levels at balance
(bench.hlo_held_run, two runs). The run of 2026-12-23 gave these node voltages:

.. list-table::
   :header-rows: 1

   * - Node
     - CK high (V)
     - CK low (V)
   * - m, m_n (master)
     - 1.074, 0.789
     - 0.748, 1.076
   * - s, s_n (slave)
     - 1.076, 0.748
     - 1.074, 0.789
   * - Q, Q_N
     - 1.079, 0.732
     - 1.076, 0.735
   * - mr, sr (reading pair sources)
     - 0.728, 0.474
     - 0.474, 0.728
   * - ml, sl (latching pair sources)
     - 0.477, 0.692
     - 0.692, 0.477
   * - tr, tl (clock pair tails)
     - 0.395, 0.396
     - 0.395, 0.396
   * - qs (output pair tail)
     - 0.470
     - 0.469
   * - vbi (tail gates)
     - 0.475
     - 0.475

and these figures for every device of the stacks, each in the phase in which it
carries its tail (VDS against VDSAT as PSP reports them):

.. list-table:: Headroom at slow_1p08V_125C (make headroom, 2026-12-23, extracted)
   :header-rows: 1

   * - Stack element
     - Before (5.56 uA/um, 2026-12-22)
     - Now (16 uA/um, WL/WR = 0.9)
     - Requirement
   * - reading pair, on device (XMR1 with CK low)
     - VDS 0.181 V, VDSAT 0.171 V, margin 0.011 V
     - VDS 0.274 V, VDSAT 0.196 V, margin 0.078 V
     - VDS above VDSAT
   * - reading pair, off device
     - 0.2% of the tail
     - 1.5 uA of 138.9 uA (1.1%)
     - small against the tail
   * - latching pair, on device (XML1 with CK high)
     - margin 0.14 V
     - VDS 0.313 V, VDSAT 0.193 V, margin 0.120 V
     - VDS above VDSAT
   * - latching pair, off device
     -
     - 1.2 uA of 123.1 uA (1.0%)
     - small against the tail
   * - output pair, on device (XO1)
     - VDS 0.172 V, VDSAT 0.172 V, margin 0.000 V
     - VDS 0.262 V, VDSAT 0.198 V, margin 0.064 V (0.068 V with CK low)
     - VDS above VDSAT
   * - clock pairs, on side
     - triode, VDS 0.059 V and 0.065 V
     - triode, VDS 0.079 V (XCR, 8 um) and 0.080 V (XCL, 7.2 um)
     - a switch
   * - clock pairs, off side
     - 0.1 uA of 52.9 uA (0.2%)
     - 1.2 uA of 140.1 uA (0.86%, XCR) and 0.9 uA of 123.1 uA (0.73%, XCL)
     - below 3%
   * - tails XTR, XTL, XTO
     - VDS 0.28 to 0.34 V above VDSAT
     - VDS 0.395, 0.396 and 0.470 V against VDSAT 0.228, 0.226 and 0.228 V, margin 0.167, 0.170 and 0.242 V
     - VDS above VDSAT

The stage gains at balance (gm of one device at half the tail current, the gate
at the middle of the swing, times the load) are 2.19 for the reading pair
(905 uS, 2418 ohm), 1.92 for the latching pair (799 uS, 2401 ohm), which is the
loop gain of a holding latch, and 2.23 for the output pair (929 uS, 2401 ohm).

At three times the old current density every fully switched device has more
room than before, not less. A fully switched device has its gate at the high
level and its drain about one swing lower, so its VDS is its VGS less the
swing. Its VGS rose from 0.538 V to 0.600 V with the density, while its VDSAT
rose only from 0.171 V to 0.196 V, and the pair sources sit lower (0.474 V
against 0.537 V). The review warned that denser pairs steer with less margin
(finding 15). The off clock transistors do carry more than before, but at most
0.86% of their tail, against the plan's 3%, and each tail keeps at least
0.167 V above VDSAT.

Two checks tie these figures to other runs (tests/test_headroom.py). The
operating point's master differential with the clock stopped high and the
slave's with it stopped low agree with the hold bench's transient within 5 mV
(285 mV each, against 284.7 mV from the hold bench). The output swing of the
operating point, 346.3 mV, agrees with the hand calculation of the output
tail's current through a load from the kit's sheet resistance and head
resistance at the corner, 351.7 mV.

Layout
------

The generator (cells/hlo_tff/hlo_tff.rb on layout/cml.rb) draws the block from
the filled schematic, so the layout holds exactly its devices. All NMOS stand in
one row. Each differential pair is one Activ with its two gates on either side of
a shared source column, a mirror image about that column. Sources and drains
leave downwards into a lower channel and gates upwards into an upper channel,
each on Metal3 tracks with Metal2 stubs. The loads stand above the upper
channel, hanging from the VDD rail, with the SLEEP inverter's PMOS in its own
NWell. A substrate tie runs above the row as well as under the VSS rail. Every
port but the supplies is labelled on its Metal3 track at the left edge, VBN
included.

The first block gave each net a Metal3 track across the whole row in each
channel, in the order in which the nets first appeared, so m and m_n, s and s_n
ran side by side for about 40 um. Two nets that swing in opposite directions
count their coupling twice, and the wiring was the largest load on every node.
The compact block changes four things:

* The row is ordered so that each net's devices stand together: the sleep
  switches and the output stage next to the ports, then the slave (latching,
  reset and reading pairs), the master (reading, reset and latching pairs), the
  clock pairs and the tails. m then spans the slave's reading pair and the
  master, and s the output stage, the slave and the master's reading pair.
* A track spans only its own net's stubs, and tracks are packed by the
  left-edge rule, several nets to a track where their spans do not meet.
  Complementary nets (m and m_n, s and s_n, Q and Q_N, CK and CK_N, named by
  the cell's generator) whose spans overlap are never on neighbouring tracks.
* A net of both channels crosses the row on Metal2 in the gap between two units
  (or at an end of the row) nearest its own terminals, instead of at one
  feedthrough column in the middle.
* Each load hangs over its own net's terminals, and the loads are 3.99 um long
  at the new point instead of 12 um.

``python3 -m tessel.wiring`` lists the extracted capacitance of each
complementary node. "Effective" counts the capacitance to the complement twice.
Before is the block of commit ce08bc4 at the old sizes, now is the compact block
at the new point, both extracted by ``signoff extract`` (2026-12-23).

.. list-table:: Extracted wiring of the complementary nodes, fF (python3 -m tessel.wiring, 2026-12-23)
   :header-rows: 1

   * - Node
     - to complement, before
     - to complement, now
     - to VSS, before
     - to VSS, now
     - all, before
     - all, now
     - effective, before
     - effective, now
   * - m
     - 12.96
     - 2.62
     - 2.06
     - 1.93
     - 30.68
     - 14.00
     - 43.65
     - 16.61
   * - m_n
     - 12.96
     - 2.62
     - 1.85
     - 2.51
     - 29.26
     - 12.92
     - 42.23
     - 15.53
   * - s
     - 14.85
     - 2.48
     - 2.28
     - 3.19
     - 30.42
     - 16.70
     - 45.27
     - 19.18
   * - s_n
     - 14.85
     - 2.48
     - 2.37
     - 2.98
     - 32.58
     - 14.26
     - 47.43
     - 16.74
   * - Q
     - 8.41
     - 0.59
     - 0.94
     - 0.96
     - 21.56
     - 8.31
     - 29.97
     - 8.90
   * - Q_N
     - 8.41
     - 0.59
     - 1.67
     - 1.01
     - 13.35
     - 8.92
     - 21.76
     - 9.51
   * - CK
     - 4.80
     - 3.02
     - 0.79
     - 1.33
     - 7.75
     - 11.99
     - 12.55
     - 15.00
   * - CK_N
     - 4.80
     - 3.02
     - 0.95
     - 1.05
     - 8.01
     - 11.53
     - 12.81
     - 14.55

The block is now 31.65 um by 25.16 um against 40.23 um by 39.05 um. By the
bounding box of each layout, which signoff reports as hlo_tff.area_um2, it
covers 799.2 um2 against 1574.6 um2. What remains between m and
m_n, and between s and s_n, is mostly inside the pairs, whose two gates and two
drains stand 0.5 um apart by construction. CK and CK_N gained because their port
tracks now run from the left edge to the clock pairs at the right end of the
row. That is load on the clock's driver, not on the toggle loop.

The layout alone is worth about 1.36 times in toggle rate. The compact
generator at the old sizes (extracted, toggle.max_rate, 2026-12-23) gave 1.392 GHz at typ
and 1.189 GHz at slow on the toggle bench's hlo_tff chain, against 1.021 and
0.877 GHz for the old block, with 3.06 fF between m and m_n. The review's
estimate for the same change was 1.6 times on a schematic with estimated
wiring (finding 16). tests/test_wiring.py holds the extracted block to less
than 5 fF between m and m_n and between s and s_n.

rules/pair_symmetry.drc finds each differential pair by its common source net
and compares Activ, GatPoly, Cont and Metal1 in a window around the pair with
their mirror image. ``make symmetry`` runs it on every CML block, and on
hlo_tff it finds 9 pairs, all symmetric (2026-12-23).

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
     - 307.6
     - 284.7
   * - divider.count_errors (max 0)
     - 0
     - 0
   * - toggle.supply_ua (max 500, typ only)
     - 475.4
     - not judged
   * - toggle.ratio (goal 1.0, printed and not binding)
     - 1.018 (met)
     - 1.324 (met)

The same run passed signoff's levels on Q and Q_N at both corners, in every
step of the vectors, which stop the clock in both phases.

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
Q1 - Q1_N is kicked from -365 mV to -345 mV at typ, and 2 ns later it is back
within 1 mV of its value under reset at both corners (the 1 GHz supply runs of
``signoff run signoff/tessel.toml``, 2026-12-23). The hlo_tff clock is at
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
a hundredth of the input period and at most 2 ns. A corner takes 37 runs of 4
to 7 s each, 200 s of CPU and 148 s of wall time at typ and 196 s of CPU and
149 s at slow (``signoff run signoff/tessel.toml``, 2026-12-23). The old point
took 27 runs, mostly because its longest transition passed at the first try of
4 ns. On the old point (commit ce08bc4, 2026-12-23) the same maximum-rate
searches with a step of a three-hundredth of the period
(toggle.STEPS_PER_PERIOD = 300) gave the same rates at both corners for both
chains, so there the step moved the maximum rate by less than the bisection's
1%. That comparison has not been repeated on the current cell.

The tables give each corner's figures for the old point (WR = 10 um at
5.56 uA/um, 12 um loads, WL/WR = 0.7), for the current cell and for the
dfrbp_1 stage, whose figures did not change between the two runs.

.. list-table:: Toggle bench at typ_1p20V_25C, extracted netlists, 2026-12-23 (before from python3 -m tessel.toggle --netlist build/extracted/hlo_tff.spice --corner typ_1p20V_25C at commit ce08bc4, now from signoff run signoff/tessel.toml)
   :header-rows: 1

   * - Figure
     - hlo_tff before
     - hlo_tff now
     - dfrbp_1
   * - maximum toggle rate (GHz)
     - 1.021
     - 3.29
     - 3.233
   * - minimum toggle rate (GHz)
     - 0
     - 0
     - 0
   * - supply current at 1 GHz (uA)
     - 162.4
     - 475.4
     - 48.9
   * - energy per toggle at the maximum rate (fJ)
     - 190.8
     - 170.7
     - 55.7
   * - longest transition at 100 MHz (ns)
     - 4
     - 1.435
     - not measured
   * - ratio of the maximum rates
     - 0.316
     - 1.018
     -

.. list-table:: Toggle bench at slow_1p08V_125C, extracted netlists, 2026-12-23 (before from python3 -m tessel.toggle --netlist build/extracted/hlo_tff.spice --corner slow_1p08V_125C at commit ce08bc4, now from signoff run signoff/tessel.toml)
   :header-rows: 1

   * - Figure
     - hlo_tff before
     - hlo_tff now
     - dfrbp_1
   * - maximum toggle rate (GHz)
     - 0.877
     - 2.588
     - 1.955
   * - minimum toggle rate (GHz)
     - 0
     - 0
     - 0
   * - supply current at 1 GHz (uA)
     - 138.4 (the chain does not count right at 1 GHz)
     - 406.9
     - 43.7
   * - energy per toggle at the maximum rate (fJ)
     - 170.8
     - 167.7
     - 45.0
   * - longest transition at 100 MHz (ns)
     - 4
     - 1.347
     - not measured
   * - ratio of the maximum rates
     - 0.449
     - 1.324
     -

``python3 -m tessel.toggle --table`` with both corners' toggle.txt of the
signoff run writes the current columns and picks the least ratio, 1.018 at
typ, and the greatest supply current at 1 GHz, 475.4 uA at typ. The
supply_current row (at most 500 uA at typ) is met, and the stretch row
toggle_ratio is met at both corners. Signoff reports it as met with 1.01771 at
typ_1p20V_25C and 2 values from 1.0177 to 1.3242.

The extracted hlo_tff now divides at 1.02 times the dfrbp_1 stage's rate at
typ and at 1.32 times at slow, where the old point reached 0.316 and 0.449.
From typ to slow the kit stage loses 40% of its rate and hlo_tff 21%, so the
ratio is larger at slow. Both chains are static, since 10 MHz passes. Just
above its maximum rate at typ (3.309 to 3.571 GHz) the first cell still
crosses zero once a period, but its state read 5% of a period before every
judged rise is the wrong one, so it counts late. At slow the rates just above
the maximum (2.603 to 2.696 GHz) fail on our 200 mV bar alone, as the first
cell's output reaches only 185.2 to 198.3 mV in 10 to 29 of its 39 judged
half-cycles. toggle.txt prints the first two reasons of each run, so what
these runs just above the maximum fail on comes from toggle.judge run again on
their stored waves at both corners (2026-12-23). The chain now counts right
at 1 GHz at both corners, which the old point did not at slow.

The supply current at 1 GHz is 2.9 times the old point's at typ and the
maximum rate 3.2 times, so the energy per toggle fell only from 190.8 fJ to
170.7 fJ. It is 3.1 times the kit stage's at typ and 3.7 times at slow,
because the tails of hlo_tff draw the same current at any rate.

The longest input transition is now 1.435 ns at typ and 1.347 ns at slow,
where the old point passed the whole 4 ns that fits at 100 MHz. Every failing
run of the search (1.448 ns and longer at typ, 1.359 ns and longer at slow)
has the first or the second cell crossing zero 2 to 4 times between two clock
rises, for example "cell 1 crosses 3 times between clock rises 8 and 9" at
1.687 ns (toggle.txt of each corner). We read this as chatter, which no run
has traced node by node. While the clock differential is near zero both
latches are partly transparent, and the T feedback closes an inverting loop
through them. The current slave switches in 148 ps at typ and 165 ps at slow
(Latch delay below), fast enough for that loop to swing the output several
times during a slow crossing, where the old slave took about 0.7 ns. A clock
for hlo_tff must therefore have a 10% to 90% transition below 1.347 ns at the
slow corner.

We compared the maximum rate with a second simulation, first on the old point
(commit ce08bc4). The same search with a sine clock of the same amplitude (CK
and CK_N 350 mV peak to peak in antiphase) on its extracted netlist at typ gave
1.015 GHz, against 1.021 GHz with the 50 ps edges (2026-12-23,
toggle.chain_max to 1%). A sine's 10% to 90% transition is 0.3 of its period,
about 300 ps at that rate, so the limit was the cell's own delay and not the
clock's edges. The same two searches on the current cell gave 3.252 GHz with
the sine and 3.29 GHz with the edges, a ratio of 0.988 (toggle.chain_max to 1%,
2026-12-23). There the
sine's transition is about 90 ps. tests/test_toggle.py repeats both searches
on the current cell to 5% in every CI run and asserts a ratio between 0.75 and
1.33.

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
the same netlist beside it, which took about two minutes on 2026-12-23.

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
does not see the poly resistance. The Rg terms of (2) are about 3 ps, 2 to 3%
of tpd at either corner, so this hardly matters here.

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

Magic extracts the body of each rppd as a net of its own, tied to ground
through 1e15 ohm (six nets named net_*_25_72 in the old point's extraction and
net_*_19_84 in the current one). In the old extraction each body net had about
1.4 fF to VSS and 0.025 fF to its load node, and in the current one about
0.5 fF and 0.023 fF. The kit's rppd model (r3_cmc in
libs.tech/ngspice/models/resistors_mod.lib, ca = 90 aF/um2 and cp = 25 aF/um,
half at each end) already puts the body's capacitance on its terminals. In a
one-off ngspice AC run of a single rppd (a script that is not kept in the
repository, 2026-12-23) the load node sees 0.61 fF for a
0.5 um by 12 um load and 0.23 fF for a 0.5 um by 4 um load, and the floating
copies reach the node through 0.025 fF at most. So ``signoff extract`` leaves
nothing off the circuit, and no pending row is needed. The node load of
hlo_model leaves the load's own 0.23 fF out, which is under 0.4% of the node's
capacitance in (2).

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

The tables below come from ``make model`` on the extracted netlist of the
current cell, run on 2026-12-23. The master's and the slave's pairs agree to
the digits shown.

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
     - 1836
     - 918
     - 87.8
     - 6.10
     - 4.84
     - 2.99
     - 179
   * - typ_1p20V_25C
     - L
     - 1622
     - 811
     - 70.9
     - 5.46
     - 4.34
     - 2.68
     -
   * - slow_1p08V_125C
     - C
     - 1458
     - 729
     - 81.0
     - 5.79
     - 4.69
     - 3.40
     - 205
   * - slow_1p08V_125C
     - L
     - 1292
     - 646
     - 66.3
     - 5.19
     - 4.21
     - 3.05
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
     - 2166
     - 33.55
     - 4.84
     - 16.07
     - 1.48
     - 353.4
     - 146.2
   * - typ_1p20V_25C
     - slave
     - 2166
     - 52.69
     - 9.67
     - 17.96
     - 1.48
     - 353.4
     - 146.2
   * - slow_1p08V_125C
     - master
     - 2401
     - 30.77
     - 4.69
     - 16.07
     - 1.56
     - 328.5
     - 154.0
   * - slow_1p08V_125C
     - slave
     - 2401
     - 48.30
     - 9.39
     - 17.96
     - 1.56
     - 328.5
     - 154.0

WL/WR is 0.90 throughout. ΔV comes from I_L = 143.9 uA and gm = 984 uS at typ
and from 123.1 uA and 799 uS at slow. The gates that a node drives (CL) are
now its largest load, about twice its wiring on the master and three times on
the slave. The compact block cut the wiring from 42.94 fF (master) and
46.35 fF (slave) on the old point to 16.07 fF and 17.96 fF, mostly by the
coupling between complementary nodes, which counts twice. That coupling is
2.62 fF between m and m_n and 2.48 fF between s and s_n in the current
extraction, against 12.96 fF and 14.85 fF before.

.. list-table:: Delays of each latch (make model, 2026-12-23, extracted netlist)
   :header-rows: 1

   * - Corner
     - Latch
     - tpd (6) (ps)
     - Tdelay (10) (ps)
     - TPD (8) (ps)
   * - typ_1p20V_25C
     - master
     - 114.8
     - 92.2
     - 156.1
   * - typ_1p20V_25C
     - slave
     - 148.7
     - 106.8
     - 201.1
   * - slow_1p08V_125C
     - master
     - 122.9
     - 104.2
     - 174.6
   * - slow_1p08V_125C
     - slave
     - 157.4
     - 120.0
     - 222.6

.. list-table:: Toggle rate from the model and from the toggle bench (make model, 2026-12-23, extracted netlist, the before column from the old point at commit ce08bc4)
   :header-rows: 1

   * - Corner
     - f_toggle (13) (GHz)
     - Toggle bench maximum (GHz)
     - Model / bench
     - Model / bench before
   * - typ_1p20V_25C
     - 2.49
     - 3.29
     - 0.76
     - 0.92 (0.94 against 1.02 GHz)
   * - slow_1p08V_125C
     - 2.25
     - 2.59
     - 0.87
     - 0.96 (0.84 against 0.88 GHz)

The model now falls 24% below the bench at typ and 13% below at slow, outside
the 10% that the paper reports for its GaAs flip-flops, where the old point's
fell 8% and 4% below. The slave's tpd (6) at typ, 148.7 ps, is close to the
slave's delay in the edge run below (147.6 ps) and to the bench's half period
at its maximum rate (152 ps). Most of the gap is in (8), which makes TPD 1.35
to 1.36 times tpd at typ, against 1.13 to 1.15 times before. Near WL/WR = 1
that factor tends to 1 + ΔV/Vo, and ΔV/Vo is now 0.41 against 0.28 before,
mostly because the denser latching pair has a lower gm/Id. Whether reading the
paper's transition width as I_L / gm is too wide for a MOS pair at this
density has not been checked by a run. At slow the bench's half period
(193 ps) lies between the slave's tpd (157.4 ps) and its TPD (222.6 ps), and
there the 200 mV bar sets the maximum rate (Toggle rates above). The ratio is
a comparison, not a pass mark.

Latch delay
~~~~~~~~~~~

tessel/latch_delay.py measures one latch's delay directly and compares it with
ln 2 x RL x C of its node. It holds the cell with CK low and then gives it one
rising clock edge (50 ps, from 200 ps) in a transient that starts from the
held operating point. The latching current then leaves the slave and its
reading pair takes over, so the slave node that the latching pair held low is
released and rises through its load. The delay runs from the clock
differential's zero crossing to the rising node's 50% point, between its
settled levels before and after the edge. C is the node's device capacitance
(the mean of operating points before and after the edge) and its extracted
wiring, each counted with its Miller factor 1 - dV_other / dV_node from the
same wave. So a capacitance to s, which falls as s_n rises, counts about 2.1
times, and one to a net that follows the node counts less than once. At a
corner C the command is
``python3 -m tessel.latch_delay --netlist build/extracted/hlo_tff.spice --schematic build/schematic/hlo_tff.spice --corner C``.

.. list-table:: Slave delay after a rising clock edge (python3 -m tessel.latch_delay, 2026-12-23, extracted netlist, the before row on the old point's extracted netlist at commit ce08bc4)
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - delay, clock crossing to 50% (ps)
     - 147.6
     - 165.2
   * - ln 2 x RL x C (ps)
     - 106.6
     - 116.8
   * - delay / ln 2 RL C
     - 1.38
     - 1.42
   * - C, counted (fF)
     - 71.0 (wiring 16.9, devices 54.1)
     - 70.1 (wiring 16.9, devices 53.3)
   * - RL (ohm)
     - 2166
     - 2401
   * - delay and ln 2 RL C before (ps)
     - 693.8 / 511.8 (1.36)
     - 743.2 / 565.7 (1.31)

The node is s_n at both corners. At typ the largest counted parts are its
capacitance to s (23.8 fF, from 11.1 fF) and to Q through the output stage's
gate (12.0 fF, from 5.5 fF). The measured delay exceeds ln 2 RL C by about 40%
at both corners, as it did by 31 to 36% on the old point, so the excess scales
with the RC and is not the wiring that the compact block removed. We expect
most of it to come from the switching itself. The clock pairs take part of the
50 ps edge and the time after it to steer the latching current out of the
slave and the reading current in, so the current in the load does not stop in
an instant step as ln 2 RL C assumes. No run has broken the excess down into
these parts. tests/test_latch_delay.py runs the measurement on the extracted cell at typ
and asserts a ratio between 0.67 and 1.5, which catches a factor of 2 either
way.

Planted faults
--------------

.. list-table:: The faults step of signoff run signoff/tessel.toml, 2026-12-23, current cell
   :header-rows: 1

   * - Fault
     - Caught by
   * - WL/WR = 0 in the sizes file (tests/faults/hlo_tff_ratio_zero.patch)
     - hold.held_diff_mv, which reads 0 mV with 104 count errors at both corners
   * - the contacts of one drain of the master's reading pair left out (tests/faults/hlo_tff_broken_leg.patch)
     - LVS of hlo_tff, and the symmetry deck (asymmetric in Cont)
