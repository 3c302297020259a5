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
     - 435 / 486
     - 696 / 782
     - 0.53 / 2.89
   * - dh_cntbit, shift clock SCK
     - 130.6
     - 446 / 498
     - 715 / 803
     - 0.53 / 2.89
   * - sg13g2_dfrbp_1 plus two sg13g2_mux2_1
     - 88.9
     - 287 / 262, without the clock mux
     - 429 / 398, without the clock mux
     - 1.06 / 4.75
   * - dh_hitlatch, HIT to P
     - 83.5
     - 414 / none
     - 664 / none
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
Liberty files, which grows with the HIT slew (the Liberty's table): 357 ps high
at the typical corner for a 0.64 ns edge and 640 ps for a 2.51 ns edge, and
933 ps for a 2.51 ns edge at the slow corner. The Verilog model's ``$width``
takes the figure of the 0.64 ns edge. signoff's arcs check simulates the cell at
that width and 30% short of it at both corners.

Characterisation
----------------

``make lib`` characterises every cell at both corners on the netlist that
``signoff extract`` writes. What is measured for a cell (its arcs with their
``when`` conditions and side states, its constraint and pulse-width pins, its
leakage states and the input sequence that prepares each state) is described in
cells/CELL/CELL_char.py, a small module whose ``PLAN`` class builds on
tessel/characterise/plan.py. The characteriser itself names no cell. Before any
simulation it checks the description against the ports of the netlist, so a
description that names a pin the cell lacks, or leaves a port without a
direction, stops the run.

Each worker of the process pool keeps one ngspice per circuit running in pipe
mode, with one thread, in a folder of its own under build/char/sessions. Loading
the kit's PSP models and expanding the netlist took about 0.45 s of every deck
before, and a ``reset`` between cases about 0.15 s more. Now a case only alters
the PWL sources and the load and runs ``tran``. Every run still writes a deck
that repeats it in batch mode, its log and its usage, in its own folder, and a
test checks that a case run after another one in a session gives the same
waveform, point for point, as its deck run alone.

Setup, hold, recovery and removal are bisected to 2 ps on the kit's 4 by 4
grid (0.0186, 0.51636, 1.263 and 2.5074 ns on both axes), with one more slew
point in dh_hitlatch's recovery and removal tables (see the between-points
check below). The first point of a
table searches the whole range. A point with two neighbours in its row or
column is seeded with the step between them repeated, within 25 ps, and a point
with a left, an upper and an upper-left neighbour with their plane, within
3 ps. A bracket whose ends do not fail and work moves past the wrong end and
doubles, at most six times, and the search fails after that. The bisection runs
on one side state, the one that failed last, and the other side states are
simulated once at its answer. Pulse widths are bisected over the whole range at
0.0186, 0.6408 and 2.5074 ns, because they grow too fast with the slew for a
neighbour to seed them.

dh_cntbit's constraints and pulse widths are each found from two histories,
as side states, and Liberty gives the worse. In the fresh one the preparation's
edges come a few nanoseconds before the measured ones. The held one starts from
the operating point, with the closed latch's nets set by ngspice's ``.ic``, as
after an unbounded hold. A constraint's preparation there stores its bit from
SI held at that bit since the start, with the other bit stored. A pulse comes
straight from the state that it changes. The data mux's PMOS node between the
pairs of SHIFT and SI and of shn and qn floats while SHIFT and SI are high, and
dr's rise waits for it to charge when SI falls. After a store of 1 it sits at
about 0.31 V at the slow corner in the fresh history, and at 0.11 V in the held
one, where leakage had taken it to 0.22 V before qn's edge coupled it lower
(one ngspice run of each, 2026-12-24). So the held history sets the setup of a
falling SI. At 0.51636 ns on both slews it is 133.7 ps at slow and 80.3 ps at
typ in ``make lib`` of 2026-12-24, where the fresh history alone gave 113.3 and
65.3 ps. tests/test_cntbit_history.py writes that case out edge by edge, apart
from the description, and drops SI at Liberty's setup at both corners.

A search asks only whether the cell ends in the expected state, so its
transients leave ngspice's step free up to 100 ps and hold the truncation error
tighter instead (reltol 1e-4, trtol 1). The PWL corners are breakpoints, so the
input edges stay resolved. With ngspice's default tolerances and a 50 ps step
the shortest HIT pulse of dh_hitlatch came out 6 to 8 ps longer than with a
10 ps step, and at the typical corner the tighter setting gave the figure of a
2 ps step, 203 ps. Delay arcs keep
the print step as their largest step, because their output slews need the
points. The edges of pins that switch no output take the search's setting, and
leakage states a 10 ns step.

The table gives the characterisation of both cells at both corners, each from
``make clean; time make lib`` with 8 jobs on the same 8-core machine on
2026-12-22. The earlier row is commit 489e833 (2 by 2 constraint tables and
3-point width tables), the new row the commit that brings this table. Its
ngspice figures are the sums of the runs' usage files, which ``make lib`` and
``make bench-char`` print by cell and corner. The CPU time includes the layout,
LEF and extraction, about half a minute.

.. list-table::
   :header-rows: 1

   * - Characteriser
     - Constraint points
     - ngspice processes
     - Transients
     - user plus system time of ``make lib``
   * - earlier, 2 by 2
     - 72
     - 1,706
     - 4,378
     - 106.8 min (808 s on 8 cores)
   * - now, 4 by 4
     - 288
     - 48
     - 3,958
     - 33.1 min (272 s on 8 cores)

Of the 1,939 s of ngspice CPU in the new run, constraints take 961 s (2,437
transients for 288 points), delay arcs 656 s (658 transients), pulse widths
268 s (703 transients), leakage 31 s and the other input edges 24 s. The total
was over the plan's budget of 12 CPU-minutes. On 2026-12-23, with dh_pswitch
added and dh_hitlatch's finer recovery and removal grid, ``time make lib`` with
4 jobs after the extraction took 11.1 CPU-minutes (user plus system, 169 s of
wall time). A run of the same characterisation into another folder that day
spent 658 s of it in ngspice. With the half minute of layout, LEF
and extraction that is within the budget, so the pending row
plan:budget:characterise was taken out. Each delay arc is 7 transients held to
a 5 to 25 ps step from start to end, the preparation of the state included.

The held history of dh_cntbit (above) doubles the side states of every
constraint and pulse width. On 2026-12-24 the characterisation of all three
cells at both corners, on two cores (``taskset -c 6,7``, ``--jobs 2``), took
11 min 16 s of wall time and 22.1 CPU-minutes of user time, 1,330 s of it in
ngspice, for 4,322 runs (3,512 before the held history, in ``make lib`` with 6
jobs the same day). The two-core budget of the plan for extraction and
characterisation together is 12 minutes. In ``make lib`` with 7 jobs that day,
constraints took 879 s of ngspice time (3,140 transients), delay arcs 404 s
(756), pulse widths 176 s (896), leakage 24 s and the other input edges 16 s.
A point of an SI table that its plane seeds now costs 7 to 9 transients and a
point of the first row or column 10 to 28, and a point of a SHIFT table 8 to 45.

``make compare-char`` repeats one constraint and one pulse width of each cell
with the earlier method (the whole range, ngspice's step held at 10 ps and its
default tolerances) at a grid point, and compares them with build/lib. Its run
of 2026-12-24, after ``make lib`` with both histories of dh_cntbit, gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell, item
     - Grid point (ns)
     - Liberty (ns)
     - Full range, 10 ps step (ns)
   * - typ
     - dh_cntbit, SI setup_rising rise
     - 1.263 / 0.51636
     - 0.3337
     - 0.3344
   * - typ
     - dh_cntbit, SCK min_pulse_width high
     - 0.6408
     - 0.5278
     - 0.5292
   * - typ
     - dh_hitlatch, CLR recovery_rising fall
     - 1.263 / 0.51636
     - -0.0147
     - -0.0142
   * - typ
     - dh_hitlatch, HIT min_pulse_width high
     - 0.6408
     - 0.3568
     - 0.3584
   * - slow
     - dh_cntbit, SI setup_rising rise
     - 1.263 / 0.51636
     - 0.5226
     - 0.5232
   * - slow
     - dh_cntbit, SCK min_pulse_width high
     - 0.6408
     - 0.7373
     - 0.7383
   * - slow
     - dh_hitlatch, CLR recovery_rising fall
     - 1.263 / 0.51636
     - -0.0160
     - -0.0174
   * - slow
     - dh_hitlatch, HIT min_pulse_width high
     - 0.6408
     - 0.5103
     - 0.5114

The largest difference is 1.6 ps, within the 2 ps resolution of both searches.
Both add the same 2 ps margin.

Between the grid points the tables are checked by ``make between``, which CI
runs after ``make lib``. It bisects every setup, hold, recovery and removal
table at four slew pairs between its grid points (the middle of the first cell,
the middles beside it along each index and the middle of the last cell), and at
the pairs that the cell's description adds for one table at one corner
(``between_points``). Each search is seeded from Liberty's bilinear
interpolation, and the two are compared. A point where Liberty asks for less
than the cell needs, by more than the larger of 10 ps and 5%, must stand in
signoff/pending under its own ``between:`` key, and no such key may stand there
without a miss. A check made outside this repository on the earlier 2 by 2
tables had found dh_cntbit's SI setup to SCK 50 to 55 ps optimistic between
their points.

dh_hitlatch's removal table bends along the HIT slew between 0.0186 and
0.51636 ns, and its recovery table along the CLR slew over the same interval.
The middles of the grid cells hardly show it, because along the other slew the
surface bends the other way, but on the grid lines Liberty was optimistic by
more than the allowance. Each of the two tables therefore takes 0.26748 ns as
one more point on its bent axis (``constraint_grid`` in
cells/dh_hitlatch/dh_hitlatch_char.py), so removal is a 4 by 5 table and
recovery a 5 by 4 table, each with a template of its own. The description also
states the middle of the removal cell at CLR 0.88968 ns and HIT 0.26748 ns for
the typical corner, which the check would no longer choose on the finer grid.
The table gives how much less than the cell needs Liberty asks for at the
worst point of each table. The figures come from a bisection to 0.2 ps on the
grid slews and the middles between them (7 by 7 points on the kit's grid, 9 by
7 on the finer one), made on 2026-12-23 with the characteriser's own search
by a one-off script that is not in the repository and not in CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Constraint
     - Kit's 4 by 4 grid
     - With 0.26748 ns
   * - typ
     - removal_rising
     - 14.7 ps (CLR 0.0186, HIT 0.26748 ns)
     - 5.4 ps
   * - typ
     - recovery_rising
     - 13.3 ps (CLR 0.26748, HIT 0.0186 ns)
     - 5.7 ps
   * - slow
     - removal_rising
     - 9.4 ps (CLR 0.0186, HIT 0.26748 ns)
     - 8.6 ps (CLR 0.51636, HIT 0.88968 ns)
   * - slow
     - recovery_rising
     - 14.4 ps (CLR 0.26748, HIT 0.0186 ns)
     - 4.1 ps

At the stated point, Liberty on the kit's grid was 8.0 ps optimistic against
10 ps, and on the finer grid it is 5.7 ps pessimistic. The finer grid adds 85
transients and about 2 s of ngspice time to the characterisation of both
corners. ``python3 -m tessel.characterise.between`` on the Liberty of the finer
grid (2026-12-23) found no miss among its 73 points, and ``make between`` again
none on 2026-12-24, with both histories of dh_cntbit. The most optimistic point
is dh_cntbit's SHIFT setup_rising rise at 0.2675 and 0.8897 ns, typical corner,
where Liberty asks for 23 ps less than the cell needs against an allowance of
29 ps.
