hlo_tff and its design point
============================

hlo_tff is a T flip-flop in MOS current-mode logic after the high-speed latching
operation flip-flop of Murata et al. (the HLO-FF paper, Section II), ported from
GaAs source-coupled FET logic to sg13_lv_nmos at 1.2 V. Q toggles on each rising
CK. This page gives the circuit, the design point we chose, the measured static
boundary and the operating points of the extracted cell at the slow corner. The
full WL/WR study with toggle rates and the delay model comes later.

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

.. list-table:: signoff run signoff/tessel.toml, 2026-12-22, extracted cell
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

The hold bench wakes the cell under reset and stops the clock for 1 us four
times, high after 8 and after 9 more cycles and low after 8 and after 9 more,
so that each phase stops once with Q = 0 and once with Q = 1. It then counts 8
cycles, sleeps for 100 ns, wakes under reset and counts again. The divider bench counts
32 cycles at 50 MHz through two hlo_tff, the second clocked by the first's Q.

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
