Design review table
===================

The plan was reviewed once before any design work, a second reading of the
plan and the specification added four more cases, and a third review worked
the design point for speed on a schematic. This table keeps every
finding with the test, run or planned part that answers it. A row whose part is
not built yet also stands in ``signoff/pending``, so CI prints it on every run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss, 1.08 V, 125 C, 25 uA/um and 300 mV the held latch of hlo_tff
       loses its state after a 1 us clock stop for every WL/WR up to 0.9.
     - serious
     - Design point for a stage gain of at least 2 at the slow corner (about
       10 uA/um, 350 mV), ratio chosen from the measured static boundary with
       margin, every divider stage static.
     - hlo_tff runs its reading pairs at 16 uA/um with 350 mV loads (stage
       gain 2.19 at the slow corner, the densest candidate above 2). The
       extracted cell's static boundary is 0.65 at the slow corner and 0.55 at
       the typical one (``make boundary``, 2026-12-23), and WL/WR = 0.9 holds
       284.7 mV there. The locked hold rows pass in signoff
       (doc/hlo_study.rst).
   * - 2
     - A held slave's Q is below the level standard, so the next hlo_tff in a
       divide chain flips within 1.4 ns.
     - serious
     - Restoring output stage with its own tail, T feedback from the slave's
       internal nodes.
     - hlo_tff has the output stage (XO1, XO2, XTO) and takes the feedback
       from s and s_n. The locked divider row passes at both corners on the
       extracted cell, and the output swing is 346 mV at the slow corner.
   * - 3
     - The only routed block needed cells that may only be drawn after the
       central cells pass.
     - serious
     - The pixel is built from the first row cells on, with kit cells in
       place of the later cells, and grows with each row cell.
     - The pixel (blocks/pixel/, doc/pixel.rst) is routed by ORFS with
       dh_hitlatch, eight dh_cntbit and kit cells, and tessel's routed check
       passes on it in ``make test``.
   * - 4
     - Inside a ripple counter about half the bits have CNT high when counting
       stops, so each SHIFT change clocks bits through the clock mux.
     - serious
     - Rising-edge storage, CNT from Q of the bit below (a down counter), and a
       zero-filling read-out, so SHIFT rises only while SCK is low and falls
       only while SCK and every CNT are low.
     - dh_cntbit is rising-edge with the clock mux inside (its Verilog model
       keeps the mux and prints a warning when the rule is broken). The pixel
       is wired so, the read-out bench runs on the extracted pixel at every
       corner, and the Q_N patch is a fault of signoff/pixel.toml.
   * - 5
     - CI does not fit 60 minutes on two cores.
     - serious
     - Budget kept in core-minutes, measured with ``taskset -c 0,1`` whenever
       a cell, bench or block is added, 50-minute target.
     - Each closing note gives the two-core time of every step of ``make
       test``, which prints the time of each step.
   * - 6
     - pdngen puts VDD on ground rails when the double-height site sorts
       before CoreSite.
     - moderate
     - pdngen on the CoreSite rows only, and a block test of the routed DEF.
     - Our site is named TesselDoubleSite, which sorts after CoreSite, and the
       pixel's flow runs pdngen with the double-height rows taken away.
       tests/test_rails.py checks the routed pixel's DEF and shows VDD on
       ground rails for a site named AaDoubleSite without that step.
   * - 7
     - The headroom table left out the body effect, and at 300 mV the off
       clock transistor carries 5.3 to 5.5% of the tail.
     - moderate
     - 350 mV level standard, and measured operating points of the extracted
       hlo_tff.
     - The extracted cell's operating points at the slow corner are in
       doc/hlo_study.rst (``make headroom``). The off clock transistor carries
       at most 0.86% of the tail at 350 mV (2026-12-23).
   * - 8
     - The CML flip-flops wake from SLEEP in a state no model can state.
     - moderate
     - RST steers the latching current to state 0, with a matched dummy.
     - hlo_tff has the reset devices and dummies. Signoff's logic check steps
       SLEEP and RST in both clock phases at both corners, and the hold bench
       wakes the cell under reset twice.
   * - 9
     - Signing both latches toward the stored bit fails a good flip-flop
       stopped with the master transparent.
     - moderate
     - Each latch is signed toward the value it must hold in that phase.
     - tessel/hold.py signs each latch so, and tests/test_hold.py has a good
       cell stopped in each phase.
   * - 10
     - The standby ratio closes only with a narrow header and a settled
       reading.
     - moderate
     - The dh_pswitch issue compares header options on droop and ratio, and
       the bench reads settled current.
     - The 6 um lv header of doc/pswitch.rst. The standby bench reads the
       current after 4 ms, once it has held within 1% for the last
       millisecond, and gives 21.99 at typ and 14.18 at slow
       (doc/pixel.rst, Standby bench).
   * - 11
     - A four-stage CML ring needs a stage gain above 1.41 to start, and the
       review's stage had 1.39 at the slow corner.
     - moderate
     - cml_buf designed for a gain of at least 2, start-up checked at both
       corners.
     - Not built yet, pending with cml_buf.

Second review
-------------

These four cases came from reading the plan and the specification, with no
simulation. None of the parts they concern was built then, so none could be
run. Each holds for the plan as written, and each stood in ``signoff/pending``
with the rule that the part must keep. Cases 1 to 3 are now built into the
power-gated pixel as the status column says, and what is still open of them
stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - Failing case
     - Rule for the part
     - Status
   * - 1
     - Inside the pixel the switched rail is called VDD. Where the pixel is a
       macro in pixel_array or the die, the flow joins every pin named VDD to
       the parent's live VDD, so all 64 switched rails are fed around their
       headers and the array still draws its full leakage in sleep. LVS is
       clean and the one-pixel standby row still passes.
     - The pixel's switched net gets a name of its own and no pin. The pixel's
       VDDG pin joins the parent's VDD. The array's netlist is checked for any
       switched rail that reaches a parent supply.
     - The pixel's rows are the switched net VDD_SW, with no pin in the
       routed block or in its abstract, and its supply pins are VDDG and VSS
       (doc/pixel.rst, Power gating). A planted fault that joins VDD_SW to
       VDDG fails the standby row (ratio 1.31 at typ). Checking the array's
       netlist waits for pixel_array.
   * - 2
     - The flow buffers every block port with kit cells on the switched rail.
       When a pixel sleeps, the buffer after SLEEP_O loses its supply, so the
       next pixel in the chain sees SLEEP fall and wakes. SO and ISO suffer the
       same way.
     - No port buffering on SLEEP, SLEEP_O, ISO and SO, and these nets are
       dont_touch. The routed netlist is checked so that inside the pixel only
       cells on VDDG drive them.
     - SLEEP, SLEEP_O and SO are dont_touch in the pixel's flow and have no
       port buffer. ``python3 -m tessel.ports`` on the routed pixel finds
       SLEEP on the header alone and SLEEP_O driven only from VDDG. SO is
       still driven by bit 7 on the switched rail, and the same check fails
       for it, until dh_iso exists (signoff/pending).
   * - 3
     - dh_cntbit has no reset and loses its state when the header cuts the
       rail. After a wake the bits come up at random (say 0x40), so three hits
       read out as 195 instead of 3, while the Verilog model keeps its zeros
       and every row passes.
     - A complete zero-filling read-out follows every wake before counting
       starts. The read-out bench adds a sleep and a wake from a non-zero
       state, and the pixel's model makes its bits unknown after sleep.
     - The pixel's Verilog makes every bit unknown while SLEEP is high. The
       read-out bench counts to 0xFD, sleeps for 1 ms (the switched rail
       falls to about 20 to 30 mV), wakes, reads out with zeros filling, and
       then judges 6 hits as 0xFA in Icarus and ngspice at every corner. The
       wake word is reported and not judged (doc/pixel.rst, Read-out bench).
   * - 4
     - With dh_cntbit_ld as bit 0, loading a 1 raises bit 0's Q, which is the
       count clock of bit 1, so the carry ripples up and 0x00 becomes 0xFF.
       Loading in shift mode only moves the edge to the fall of SHIFT.
     - dh_cntbit_ld goes where its Q clocks no counter bit (bit 7 of the
       pixel), and every bit above a load bit is a load bit too, with LD held
       until SHIFT is low and the clocks have settled.
     - Not built yet (dh_cntbit_ld).


Review of the speed design point
--------------------------------

These five findings came from a review of the design point for speed, worked
on a schematic with estimated wiring, after the first hlo_tff divided at about
a third of the rate of a sg13g2_dfrbp_1 stage. doc/hlo_study.rst gives the
procedure and each run named here.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - 1.5 times the dfrbp_1 stage cannot be reached by sizing within 500 uA.
     - serious
     - The ratio to the dfrbp_1 stage is a stretch row with a goal of 1.0, the
       budget of 500 uA at typ binds, and the design point follows the paper's
       order with the compact block and the ratio as the levers.
     - The toggle table at the chosen point (WR = 10 um at 16 uA/um, WL/WR =
       0.9): 3.29 GHz at typ and 2.588 GHz at slow, 1.018 and 1.324 times the
       dfrbp_1 stage, at 475.4 uA (``signoff run signoff/tessel.toml``,
       2026-12-23). The toggle_ratio row is met at both corners and
       supply_current passes.
   * - 13
     - Denser pairs lose the latch, and a toggle row on the first cell alone
       passes a cell that runs free.
     - serious
     - The toggle bench counts both cells of its chain, and every candidate is
       judged by the hold and divider benches.
     - tests/test_toggle.py has a chain whose load cell runs free, which the
       bench must fail. tessel/design.py runs hold, divider and levels on every
       candidate (doc/hlo_study.rst, Design procedure).
   * - 14
     - The 50 mV hold row passes a cell whose Q is too small for the next
       stage.
     - serious
     - Signoff's levels on Q in every state of its vectors, which step both
       clock phases, and the divider row at both corners judge every
       candidate.
     - The candidate at 22 uA/um (WR = 10 um, WL/WR = 0.7, python3 -m
       tessel.design --work build/design/density, 2026-12-23) held 136.5 mV
       at slow, above the 50 mV row, but Q sat at 0.804 V in the CK-low phase
       against 0.78 V, so the levels failed, and the divider missed 33 counts
       at slow. It was not chosen.
   * - 15
     - Clock and reading pairs steer with less margin at higher density.
     - moderate
     - The headroom table per node at the slow corner at the chosen point.
     - ``make headroom`` (2026-12-23) in doc/hlo_study.rst: the off clock
       transistors carry 0.86% and 0.73% of their tails, the off reading
       device 1.1%, and the tails keep 0.167 V or more above VDSAT. The fully
       switched reading and output devices keep 0.078 V and 0.064 V, against
       0.011 V and 0.000 V before.
   * - 16
     - Wiring between complementary nodes is worth about 1.6 times in toggle
       rate.
     - moderate
     - A compact block whose complementary nets do not run side by side, with
       the extracted capacitances before and after.
     - The capacitance table in doc/hlo_study.rst (``python3 -m
       tessel.wiring``): 2.62 fF between m and m_n and 2.48 fF between s and
       s_n, against 12.96 and 14.85 fF, in 799 um2 against 1575 um2. The
       compact block at the old sizes toggled 1.36 times faster than the old
       block. tests/test_wiring.py holds both couplings below 5 fF.

Later findings
--------------

Faults found in the built library after the reviews, one row each.

.. list-table::
   :header-rows: 1
   :widths: 4 48 48

   * - #
     - Failing case
     - Fix and test
   * - 1
     - After a wake, Icarus counted one extra hit: the hit latch stayed
       unknown, and dh_cntbit.v counted a clock rising to unknown.
     - pixel.v clears the latch 10 ns after a wake. The read-out bench's
       first wake has no blocked hit.
   * - 2
     - dh_cntbit's Liberty setup for a falling SI after a long high was 13 to
       17 ps short at slow: a data mux node floats and leaks low.
     - Constraints and widths are also found from the operating point.
       tests/test_cntbit_history.py.
   * - 3
     - hlo_tff.v reset the state in sleep and, under RST, gave 0 from each
       CK fall, before the extracted cell at 1 GHz.
     - Unknown until CK holds a level 2 ns; a wider reset device cost the
       toggle ratio. tests/test_hlo_reset.py.
