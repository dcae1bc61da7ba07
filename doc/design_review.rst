.. ------------------------------------------------------------------
.. design_review.rst   Design review findings, fixes and test status
.. ------------------------------------------------------------------

=====================
Ogtop design review
=====================

The design review of the Ogtop architecture found ten failing cases in the
plan, and one more was found while the plan was written. Each changed the plan.
The table of section 1 gives each fix, the test or run that must show that it
holds, and the state of that test or run at the first part of step 7 of the
build order (the Ogtop architecture, section 11). Steps 1 to 6 built the rule
table, the generator, the first release of cells with its drawn checks,
characterisation, Liberty and Verilog views, the routed block, the Pareto
routines and searches, and the objective benches with the Monte Carlo
evaluation. Step 7a changed the generator for cells of sixteen fingers and
sized variants (section 7). Every test or run not yet built is a row of
signoff/pending.

Section numbers in parentheses refer to the Ogtop architecture. Equation 6.1 is
that of the thesis A Multi-Objective Optimisation Approach to the Sizing of
Resource-Efficient Integrated Circuits, which the study follows.


1 Findings
==========

The findings of section 1 of the design review of the Ogtop architecture are
listed in the following table, worst first, followed by the floor of its
section 2 as row S2.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 25 15 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - ngspice draws mismatch in netlist order, so points batched in one deck
       get judged values that depend on their slot, lose common random
       numbers and make the cache depend on their neighbours. With
       ``.option seed=7`` a diode-connected 0.42 um nfet drew 6.39 uA first in
       a deck and 14.9 uA second. Eight points in one deck also cost 19.8 s a
       point against 13.4 s alone.
     - high
     - Points are not batched. One resident ngspice per worker holds one
       topology at one corner and moves between points with ``alterparam``
       and ``reset``, which keeps the draws. (7.3)
     - Test: a point gives identical figures when it is evaluated first and
       after other points.
     - Exists. tests/study/test_objectives.py evaluates a point first and
       again after other points in one resident session, and requires
       identical figures. The resident deck sends ``setseed`` before every
       ``reset``, because ngspice applies ``.option seed`` again at each
       reset.
   * - 2
     - Extraction misses judged on two independent 8-sample mean + 3 sigma
       estimates are decided by noise. Over eight groups of 8 samples, the NM
       of an inverter spread from 493 to 597 mV against a 10 mV tolerance, and
       the P_stat of an off nfet by a factor of 6.6 against 5%.
     - high
     - Misses are decided on nominal runs without mismatch at each corner,
       and the judged values are reported beside them. (7.5)
     - Run: the extraction loop reports nominal pre- and post-layout values
       for every thinned front point.
     - Not built yet (step 7). A row of signoff/pending.
   * - 3
     - The first-release block contains no buffer and no tie cell, and
       OpenROAD stops in repair_design with RSZ-0022 (no buffers found).
     - high
     - The first-release flow runs without port buffering, tie repair,
       repair_design and timing repair, with inv_1 as the driver cell. Each
       skipped step stays a row of signoff/pending until buf_2 and the tie
       cell exist. (5)
     - Run: ``make block`` in CI with the first-release cells only, and the
       routed check of signoff.
     - Exists. flow/block.tcl calls none of buffer_ports, repair_design,
       repair_timing and repair_tie_fanout, and each stands as a row of
       signoff/pending (``plan:block:*``) that names buf_2 or the tie cell.
       Synthesis maps with ABC's ``map``, because ABC's ``&nf`` mapper stops
       on a library without a buffer.
   * - 4
     - The box sampler cannot reach its own depth in 1500 evaluations. Four
       widths at eps = 0.1 um need 16 bisections, and about 4096 boxes
       survive the last level with four objectives (about 650,000 at a
       resolution of L/64). A continuation step with threefold boxes adds 80
       neighbours per box in four dimensions.
     - high
     - The a22oi topologies search three widths and the chain six. The number
       of evaluations is forecast from equation 6.1 before the run, and a run
       over its budget is refused with the largest eps that fits. Continuation
       tests face neighbours within the same budget. The report gives the
       depth reached beside the depth required. (7.1, 7.4)
     - Test: the forecast and the recomputed depth on a case just past a
       power of two, and a refused run over budget.
     - Exists, with a miss. tests/study/test_gaio.py tests the depth below,
       at and past a power of two, the forecast of equation 6.1 and the
       refusal of a run over budget. With four objectives in four variables
       at eps = L/8 the sampler made 2051 evaluations against 1262
       forecast, which stands as a listed miss and the row
       plan:study:gaio_forecast.
   * - 5
     - The time budget of the study did not close. 24,000 evaluations in two
       hours on eight cores leave 2.4 s each, while one a22oi evaluation took
       13.4 s (8 copies, four inv_1 loads, 1 ps step, 2 mV sweep, 16 static
       states).
     - high
     - Searches run at ss only, and the tt front is taken from the kept
       points, which leaves about 9600 evaluations. Benches use a capacitor
       load, a measured time step and a refined sweep. One evaluation must
       cost at most 4 core-seconds, and the study prints its forecast. (7.4, 9)
     - Run: the smoke run prints the measured cost of one evaluation, and the
       log of the default study gives its wall time.
     - In part. ``make study-smoke`` runs in CI's test stage and prints the
       CPU cost of one evaluation with ngspice (0.68 core-seconds in its run
       here). The default study is step 7 (row plan:study:topologies).
   * - 6
     - A fault that removes only the poly-spacing rule leaves every central
       cell unchanged and is not caught, because some row contacts nearly
       every gap and the contacted pitch binds (nand2_1 needs 0.36 um in the n
       row and 0.43 um in the p row).
     - medium
     - The gate-spacing constraint is the whole family that sets the gap
       between gate columns (poly spacing, contacted pitch, diffusion break,
       and the jog pitch between fingers of unequal width). The fault removes
       that family, and the generator still writes the layout. (3.2, 6)
     - Fault entry with ``fails = "drc"``, and a check in the build of the
       fault that the drawing differs from the clean one.
     - Exists. tests/faults/drop_gate_spacing.patch removes the family from
       ogtop/layout/place.py and keeps the pads' clearance. Both
       ``[[fault]]`` entries in signoff/ogtop.toml build with
       ``make cells-each``, which draws each cell by a run of its own. Since
       the generator of step 7a, the patched a22oi_1 draws, and drc catches
       it (difftap.3) while lvs finds VPWR and Y shorted in it. Section 5
       gives both runs.
   * - 7
     - Folding into equal fingers can give fingers below the 0.42 um model
       floor. An nfet of 0.80 um folds into two fingers of 0.40 um, and
       ngspice stops with "could not find a valid modelname".
     - medium
     - Every finger is at least 0.42 um wide. The generator refuses a width
       between the largest finger of its row half and twice the floor with a
       clear error, and each topology fixes its finger counts and searches
       finger widths. (3.1, 7.1)
     - Test: a width just past the fold point is refused, and one at twice
       the floor is drawn.
     - Exists. tests/test_fold.py refuses an nfet of 0.75 um (the largest n
       finger is 0.745 um) and one of 0.835 um, with every finger count up
       to max_fingers named in the message, and draws one of 0.84 um as two
       fingers of 0.42 um. A netlist may fix the count with nf.
   * - 8
     - The reversed-dominance fault with ``command = pytest`` runs the whole
       suite, smoke study included, on the clean and the patched copy. This
       adds about 20 minutes to CI, and a crash of the patched smoke run would
       pass for a catch.
     - medium
     - The fault runs only the Pareto test file, with ``says`` set to the
       failing assertion. (6)
     - Fault entry in signoff/ogtop.toml.
     - Exists. tests/faults/reverse_dominance.patch reverses the dominance
       test of ogtop/study/pareto.py. Its ``[[fault]]`` entry runs
       ``make test-pareto``, which is the Pareto test file alone, and expects
       "a dominates b".
   * - 9
     - The extraction loop over whole fronts (hundreds of points per topology
       and corner, about 16 s each) took more than one of the two hours of
       the study by itself.
     - medium
     - Each front is thinned to at most 12 points per topology and corner by
       SPEA clustering before layout. (7.5)
     - Run: the report lists the thinned points and the time of the loop.
     - Not built yet (step 7). A row of signoff/pending.
   * - 10
     - Characterisation at a 1 ps step over a 12 ns window costs 0.91 s a
       transient. The library of step 8 needs about 4100 transients, about
       33 minutes on two cores against a line of 15 minutes.
     - medium
     - Window and time step scale with slew and load. Only the slowest side
       state runs on the full grid unless the arc carries a ``when`` for each
       state. (4.3)
     - Run: CI prints the characterisation time, and a22oi_1 at ss is timed
       against its line.
     - Exists. ogtop.charlib scales the window and the largest step with slew
       and load, picks the slowest side state at three grid points, and runs
       only that state on the full grid. The characterisation stage of
       ``make check`` prints each cell's CPU time at each corner and the wall
       time of the whole run. On the RC netlists, with the hidden-power runs,
       the stage took 457 s of its 900 s line in a run of ``.ci/run`` at
       a454715 on two workers, against 293 s on the C-only netlists at
       3e181ee. Since the changes of section 9 the whole stage, with the
       timed characterisation of a22oi_2, took 144 s (3851424) and 187 s
       (23ce1f8, reports/ci.md) of its 1080 s budget on two cores, against
       276 s for the library alone at a0140e5.
   * - S2
     - The kit's DRC allows an nfet of 0.36 um under areaid.sc, but the
       combined models have no nfet_01v8 bin below 0.42 um, so a 0.36 um nfet
       cannot be simulated. The design review checked this with ngspice at 0.36,
       0.37, 0.39 and 0.42 um.
     - not rated
     - 0.42 um is the floor of every nfet in the library and the study, held
       in the rule table with its reason. The 0.36 um bound stays open as a
       row of signoff/pending. (2.1)
     - Rule table entry (``nfet_min_width_um`` with ``min_width_reason`` in
       rules/row.toml), and the pending row.
     - The floor is in the rule table and the generator refuses narrower
       devices. The 0.36 um bound stays open.

Note that the gate contact pads on the gate track also keep gates apart, through
a pad-clearance constraint that the planted fault of finding 6 leaves in place.
Before the generator repair, the fault closed the contacted gap of nand2_1 to
0.36 um and the drawing broke licon.11, so drc caught it. Since the repair, the
placement also keeps each net's crossing of the gate track clear of the pads,
and the fault instead closes the diffusion break between the two pfets of
nand2_1 to the pad spacing of 0.48 um. Section 5 gives what drc and lvs make of
that drawing.


2 Cases from a second reading of the plan
=========================================

The project issue "Cases from a second review of the plan" raised three more
cases. All three concern the study, which is not built yet, so none of them was
simulated. They are listed in the following table with the rule that the study
must follow.

.. list-table::
   :header-rows: 1
   :widths: 5 45 35 15

   * - No.
     - Failing case
     - Rule for the study
     - Status
   * - R1
     - Rival topologies are ranked on 8-sample estimates whose error exceeds
       their likely difference. With 8 samples the standard error of
       mean + 3 sigma is about 0.88 sigma (0.35 sigma from the mean and
       0.80 sigma from the 3 sigma term). Between two topologies, which share
       no random numbers, it is about 1.24 sigma, or 6% of t_pd when sigma is
       5% of t_pd.
     - Keep 8 samples for the search. Compare topologies on the extracted
       front points, simulated again at ss with at least 200 fresh draws, and
       give confidence intervals.
     - Not built yet. A row of signoff/pending.
   * - R2
     - Fronts are decided before extraction and not recomputed, while the
       kit's cell exists only as an extracted netlist. For example, a22oi_out
       at 100 ps and a22oi_rail at 104 ps become 109 ps and 106 ps when
       extraction adds 9% and 2%. Both stay within the 10% tolerance, but
       their order reverses.
     - After extraction, recompute dominance over all topologies and the
       kit's cell from extracted mean + 3 sigma values at ss, and draw the
       reported fronts and the conclusion from that. Label pre-layout fronts
       as search results.
     - Not built yet. A row of signoff/pending.
   * - R3
     - Area counted in sites flatters Ogtop against the kit's hd cell,
       because an Ogtop site covers 28% more than an hd site. The sizes are
       given in section 3.
     - Report area in um2 (cell width times row height) for every front point
       and the kit's cell, with the site count only as an extra column.
     - Not built yet. A row of signoff/pending.


3 Site area against the kit's hd cell
=====================================

The sizes behind case R3 are given in the following table. The kit's values were
read from the LEF files of the hd platform under $FLOW_HOME.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Entry
     - Source
     - Size (um)
   * - SITE ogtop_site
     - rules/row.toml, lef/site.lef
     - 0.48 by 3.33
   * - SITE unithd
     - platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
     - 0.46 by 2.72
   * - MACRO sky130_fd_sc_hd__a22oi_1
     - platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef
     - 2.76 by 2.72 (6 sites)

An Ogtop site covers 1.598 um2 and an hd site 1.251 um2, a ratio of 1.28. The
following table compares the hd a22oi_1 with Ogtop cells of 6 and 8 sites.

.. list-table::
   :header-rows: 1
   :widths: 34 10 14 14 14 14

   * - Cell
     - Sites
     - Width (um)
     - Area (um2)
     - Sites against hd
     - Area against hd
   * - sky130_fd_sc_hd__a22oi_1
     - 6
     - 2.76
     - 7.507
     - 1.00
     - 1.00
   * - Ogtop cell of 6 sites
     - 6
     - 2.88
     - 9.590
     - 1.00
     - 1.28
   * - Ogtop cell of 8 sites
     - 8
     - 3.84
     - 12.787
     - 1.33
     - 1.70

Counted in sites, the 8-site cell seems 33% larger than the hd cell, while its
area is 70% larger. A 6-site cell seems equal in sites and is 28% larger in area.

The second reading gave the hd a22oi_1 as 9 sites and 11.3 um2. The kit's LEF
gives 6 sites and 7.5 um2, so that figure was wrong, but the case holds, because
it rests on the ratio of the site areas.


4 Review of the generator and study changes after step 1
========================================================

Section 3 of the design review read the plan's changes after step 1, whose
generator could not draw cells of eight fingers. Its five findings are listed
in the following table with their state after the generator repair. G2, G3
and G5 belong to later steps and stay open as rows of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 25 15 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - G1
     - A generator that moves to the next width after a stated number of
       tries reports W + 1 sites when its first tries at the least width W
       fail and a later one would route, while the enumeration reports W.
     - high
     - The generator leaves a width only when the placement model, with
       every ordering tried there excluded, has none left. Tries that run out
       give "width not proven", which must stand as a pending row. A routing
       solve at its limit is undecided, never unroutable. (3.3, 3.4)
     - Test: the solver's width equals the enumeration on inv_1, nand2_1 and
       a22oi_1, each reported as proven.
     - Exists. tests/test_enumerate.py requires the width of every logic
       cell of at most eight fingers in build/report/cells.json
       (``make cells``), and of the case nor4_1, to equal the least width of
       ogtop.layout.enumerate (``make enumerate``), both proven. In the run of
       reports/cells.md they are equal: inv_1 2, nand2_1 3, a22oi_1 5 and
       nor4_1 6 sites. tests/test_cells.py requires a pending row for any
       library cell whose width is not proven. Section 8 gives what "proven"
       covers.
   * - G2
     - The study budget closes at about 121 minutes on eight cores with 4
       core-seconds an evaluation, once the 200-draw runs and 144 layouts are
       counted.
     - high
     - An evaluation must cost at most 3 core-seconds. (9)
     - Run: the smoke run prints the cost of one evaluation against
       3 core-seconds, and the default study's log gives its wall time.
     - In part. The smoke run prints the cost against 3 core-seconds. In the
       run of reports/evaluation.md one resident evaluation took a median of
       1.28 core-seconds and one deck a point 7.38. The default study is
       step 7 (row plan:study:topologies).
   * - G3
     - A bootstrap interval over the search's 8 draws covers the true
       mean + 3 sigma only 77% of the time at a nominal 95%.
     - medium
     - Intervals are given only on the 200-draw extracted figures. (7.6)
     - Test: the interval routine on a fixed-seed normal sample of 200 draws
       covers a known value.
     - Not built yet (step 7). Row plan:study:ranking_draws.
   * - G4
     - Excluding an ordering leaves the 255 twins of a22oi_2 (two equal
       fingers per device) that draw the same layout.
     - medium
     - Equal fingers of one device keep a fixed order in the model and the
       enumeration. (3.3)
     - Test: a 16-finger case draws within its try count.
     - Exists. Equal fingers of one device keep their index order in the
       placement model (tests/test_place.py, on inv_4 of 8 fingers) and in
       the enumeration (tests/test_enumerate.py, on two fingers). The
       16-finger case ogtop__a22oi_2 draws at 10 sites in 3 tries (section 7).
   * - G5
     - Plain enumeration of a22oi_2 is about 10^14 candidates, so its width
       would go unchecked.
     - medium
     - Above eight fingers the enumeration is branch and bound over device
       sequences, and a width it cannot settle stays a pending row. (3.4)
     - Run: the enumeration on a22oi_2 in step 7, with its count and result.
     - In part. The enumeration lists each row by branch and bound, dropping
       a partial ordering once its width bound passes the width being tried,
       and stops at a count of rows, packed pairs and routing tries with the
       answer not proven. The run on a22oi_2 is in section 7.


5 Review of the generator and study changes after step 6
========================================================

Section 4 of the design review read the plan's changes after step 6. Its
finding H1 concerns the planted fault of finding 6 and is listed in the
following table. Its other findings belong to step 7 of the build order.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 25 15 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - H1
     - With the gate-spacing family removed and the pads' clearance kept,
       nand2_1 draws its two pfets 0.48 um apart across a VPWR and Y break
       that needs 0.95 um. The diffusions merge, drc passes the cell and lvs
       fails it. inv_4, whose fingers share one pad, was refused by the
       generator's own li.3 test, so no layout reached drc. a22oi_1 stops
       after 32 tries.
     - high
     - The fault keeps the pads' clearance and its build draws each cell on
       its own. The entry names drc, and if drc does not fail, it is a listed
       miss and a pending row with what was seen, beside a second entry that
       names the check that catches the fault. The generator's own tests of
       kit rules go, because drc is signoff's. The design is not changed.
       (3.2, 3.5, 6)
     - Run: the fault entries in ``signoff run``, and the pending row if drc
       does not fail.
     - Exists. The generator no longer refuses li1 that breaks li.3 or li.6,
       and leaves both rules to drc. The first run below gave the result
       that the review found. Since step 7a the drc entry catches the fault
       on a22oi_1 (the second run below).

The run was made on a copy of the working tree after the lock commit
(485d853), with the patch applied, ``make cells-each``, and
``signoff run signoff/ogtop.toml --only drc,lvs -v``. Its results are given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Cell
     - Build under the patch
     - drc
     - lvs
   * - ogtop__inv_1
     - drawn, unchanged (one gate)
     - pass
     - pass
   * - ogtop__nand2_1
     - drawn in one try, 12 of 16 licons
     - pass
     - fail, VPWR and Y shorted
   * - ogtop__a22oi_1
     - no placement routed in 32 tries (5 min 40 s for the whole build); the
       earlier clean drawing stays in build/gds
     - pass (clean drawing)
     - pass (clean drawing)
   * - ogtop__tap_1, ogtop__fill_1
     - drawn, no transistor
     - pass
     - pass

The second run is CI's ``signoff run`` on a clean clone at b0cf05a, after the
generator changes of step 7a (section 7). Under the patch, a22oi_1 now draws,
with two diffusion gaps under difftap.3's 0.27 um at x = 2.445 um (y = 0.645
and 2.467 um), which drc reports, and lvs finds VPWR and Y shorted in the same
drawing. The drc entry therefore catches the fault, and its pending row is gone.
The library's first cells whose neighbouring fingers share a gate net and one
pad (nand2_2 and a22oi_2) are held apart by the gate-spacing family alone, and
the entries are run again when they join the library.


6 Liberty figures and RC extraction
===================================

The plan's sections 4.1 and 4.2 were changed after step 6. Cells with
transistors are now extracted with resistance, and every input pin carries
hidden-power tables for its edges that leave the outputs unchanged. signoff
re-simulates the delay and slew tables closely, but pin capacitance, leakage
and each pin's rise plus fall energy only within a factor of 1.35, so the
project's tests compare each of those kinds with a deck of their own. The
following table gives each figure and how it is compared.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Figure
     - Compared by
     - Point
     - Tolerance
   * - Delay and slew
     - signoff's arcs check
     - one grid point and each sharp bend
     - 5% or 2 ps
   * - Pin capacitance, rise and fall
     - tests/test_second_simulation.py
     - nand2_1 A at the middle slew and the least load, at tt
     - 2% + 0.02 fF
   * - Leakage
     - tests/test_second_simulation.py
     - a22oi_1 in two input states whose leakage differs, so that swapped
       states fail, at tt
     - 2% + 2 pW
   * - Arc energy of each edge
     - tests/test_second_simulation.py
     - a22oi_1 A1 to Y rise_power and fall_power at one grid point, in the
       slowest side state, at tt
     - 3% + 0.05 fJ
   * - Hidden power
     - tests/test_hidden_power.py
     - a22oi_1 A1 rise with A2, B1 and B2 low at the middle slew, at tt
     - 5% or 0.1 fJ

Each test writes its own deck and reads the figure from the committed Liberty
of lib/, so a swapped edge, a swapped state or a factor of 2 fails. The rise
energy of an a22oi_1 A1 edge depends on the window, because an inner node of
the B nfet stack keeps charging below threshold after Y has risen (14.45 fJ
over the characterisation's window against 14.56 fJ over 8.5 ns, on the C-only
netlist). The tolerances hold this spread.


7 The generator at sixteen fingers and sized variants
=====================================================

Step 7a asked for six generator changes (the Ogtop architecture, section 3.3),
sized variants that draw in seconds, and the enumeration of the 16-finger case.
What was built, and the runs that judge it, are given here, and section 4's rows
G4 and G5 and section 5's rows H2 to H7 point to this section.

The generator now screens every placement before its routing model is solved.
The screen searches each net on the grid items that no other terminal blocks in
every drawing, checks the order of the contacts that close off their rail (every
n contact, and the p contacts of fingers up to 0.965 um), and routes the three
longest nets alone among every terminal. Each is a relaxation of the routing
model, so a net that fails one proves the placement unroutable. The placement
model carries the same rim order as a rule, at any width: no contact of a net
that crosses the rows may stand between two contacts of a net of one row whose
contacts are all on the rim. A failed try excludes its row orderings and
orientations at its width, whatever columns the rows share. The arrangement
after the width proof has a small count, and is solved again within the full
count for an ordering that routed. Licons and pin crossings are improved in one
solve with a count, and a route at that count is reported as found. Cells whose
devices share a finger count above one start from seeds built from the
one-finger ordering: side by side, and, for two fingers, each part of a row
followed by its mirror image. A gate pad may stand on the gate track or one li1
row up, a choice of the router, where every p finger of the cell is at most
1.12 um. Routed orderings are kept in a cache for sized variants, keyed as the
architecture's section 3.3 asks.

The track-density bound of each gap (plan:layout:density_bound) is not built,
because it removes no failed try. It was written as a screen on the plan of
each try. At any vertical line across the cell, a net with a terminal wholly on
each side must cross the line on li1, and unless it holds a terminal on the
line it takes a routing row there of its own. A row is lost to the other nets
where the drawings chosen for the contacts and pads on the line stand within
li.3 of it, and the screen takes the choice that loses fewest rows. A net may
pass through its own contact, because the router's flow enters and leaves a
terminal at any grid node that its drawing touches, so a net with a terminal
on the line needs no row. A signal contact may keep only its licon nearest the
rail or nearest the gate track, so a 0.74 um n contact loses the first row in
every drawing, and a 1.12 um p contact drawn with its rail-side licon alone
loses only the top row. The screen, a probe that is not kept, was run on the
plan of every try of the generator at 90f8a9d (the tries that ``python -m
ogtop.layout --trace`` lists, one cell at a time on one core, and a22oi_2 with
the ordering cache of ``make cases``), with the results in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 14 16 18 18 18

   * - Cell
     - Tries (arrangements)
     - Failed arrangements
     - CPU of failed arrangements
     - Removed by the bound
     - Tightest line of a failed arrangement (nets needing a row, rows left)
   * - a22oi_1
     - 1 (1)
     - 0
     - 0 s
     - 0
     - none failed
   * - o22ai_1
     - 3 (4)
     - 3
     - 7.2 s
     - 0
     - 3 nets, 6 rows
   * - a22oi_2
     - 3 (4)
     - 3
     - 10.6 s
     - 0
     - 3 nets, 5 rows
   * - xor2_1
     - 3 (6)
     - 5
     - 33.2 s
     - 0
     - 3 nets, 5 rows
   * - mux2i_1
     - 3 (4)
     - 3
     - 0.4 s
     - 0
     - 4 nets, 6 rows

No line of these cells asks more than four rows, and every line leaves at least
five. At the join of the mirrored a22oi_2 seed only Y and p0 have terminals on
both sides, and each holds a contact there. The seven nets of finding J2
include nets that end at the join and need not cross it. The same screen cut
none of the 23 routed plans of the library's cells and the generator's cases
(maj3_1 left out, which routes nothing), and a count that denies a net passage
through its own contact cut none either, routed or failed. The cuts learned
from CP-SAT's infeasible subset, first planned as the second change, are
dropped from the plan.

Three changes then let a22oi_2 draw. Probes here held the kit-like mirrored
stacks at 10 sites and forced their gate columns to chosen places. The packed
arrangement (every gap at its least, the slack at the right) was proven
unroutable, and so were even spreads of the slack. The kit's own column places
routed, but only after more than the routing solve's count. A grid of trials
showed what the route needs: about 0.25 um past the least at each place where Y's
n contacts (both ends and the middle of the walled n row) must leave across the
gate track, and room beside the pad of the inner A2 pair, which stood on the
pair's left column next to A1's pad. So a try whose packed arrangement fails is
arranged once more at its width with room at those places, up to that 0.25 um
each (two pad clearances of li.1 + li.3 past the contacted pitch). A group's pad
may stand at any column of its poly bars. And the routing model, solved first by
propagation alone within a count of 0.5, is solved again with presolve where
that leaves it open: on the kit's places the feasibility solve took 8.4 s of
CPU with presolve against 54 s without. With these, ``make cases`` drew a22oi_2
at 10 sites, its width proven, in 3 tries: 9 sites had two orderings left, each
proven unroutable, and at 10 sites the packed try failed and the same ordering
with room routed.

Three netlists written here, drawn with the same code, joined the cases of
signoff/cases.toml to show that the changes are general (o22ai_1 and a211oi_1
are cells of the plan's step 9, drawn here as cases only, not as library cells):
o22ai_1 (6 sites, 3 tries), a211oi_1 (5 sites, 1 try) and xor2_1, a nor2 and
an a21oi of unequal widths in one cell (7 sites, 3 tries, its route found with
room), each width proven, and clean in drc, lvs, lef and abutment here. Three
more followed, each width proven: nor4_1 (four p fingers in series, 6 sites,
routed with room), a32oi_1 (6 sites) and buf_2 (an inverter driving two
fingers, 4 sites). A fourth, maj3_1, Y = !(A & B | C & (A | B)), whose A and B
each drive four gates, is a listed miss (plan:layout:case:ogtop__maj3_1). One
run drew it at 8 sites in 20 tries and 202 s of CPU, not proven; three later
runs of the same code, two with fixed hash seeds, routed nothing in 32 tries,
and their tries parted from the first run's at the first try of 7 sites. The
cause of that difference was not found, so a drawing of this cell is not yet
known to repeat.

The improvement of licons and pins was also tried with CP-SAT's whole linear
relaxation. It proved a22oi_1's best route in 11.4 s of CPU against 22 s, with
the same 16 licons, but its route left A1 rather than A2 one met1 crossing
short, and the block's detailed route on the new drawings still had 5
violations in its seventh iteration after 15 minutes, where today's drawings
reach none in the fourth. It was not taken, and a22oi_1 stayed over its aim
in the bench run at 90227c4.

The upper pad row stands at 1.615 um, not at the 1.66 um of finding H5. H5 set
the licon 0.19 um from a 1.12 um p finger, which licon.14 allows, but Magic's
rule for a poly contact to p diffusion (licon.9 + psdm.5a) asks 0.235 um, so
the licon's top must stay at 1.70 um. The npc band then rises to 1.80 um,
0.135 um from the p gate against npc.4's 0.09 um. The rule table derives both
and checks npc.2 and npc.4. The pad's li1 still covers the fourth li1 row.

The findings are listed in the following table with their state.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - No.
     - Fix in the plan
     - Test or run
     - Status
   * - G4
     - Equal fingers of one device keep a fixed order.
     - Test: a 16-finger case draws within its try count.
     - Exists. ogtop__a22oi_2 is a case of signoff/cases.toml, drawn by
       ``make cases`` and clean in drc, lvs, lef and abutment in CI at
       0b37347; tests/test_cases.py holds it at 10 sites or fewer with its
       route found in an arrangement with room. In the bench run of
       reports/generator.md (90227c4) it drew at 10 sites, its width proven,
       in 3 tries and 97.6 s of CPU, and in 65.8 s in a bench run at 0b37347
       on the same code. Before the changes above, the bench run at 9fd1a88
       routed nothing in 32 tries and 564.1 s.
   * - G5
     - Above eight fingers the enumeration is branch and bound, and a width
       it cannot settle stays a pending row.
     - Run: the enumeration on a22oi_2, with its count and result.
     - Met outside CI. ``make enumerate-cases`` at 84c9217, with each
       candidate routed packed and then with room (section 8), reached 5256
       row orderings and packed 17,280 pairs. None of the 40 pairs that fit
       9 sites routed (30 failed by the rim order, 8 are refused by the
       placement model, 2 failed packed and with room), and at 10 sites a
       pair routed with room, so 10 sites is proven, equal to the generator's
       width, in 41 tries and 698.7 s of CPU. At 8dc2191, routing packed
       places only, the same search had stopped at its limit of 20,000 packed
       pairs after 1465 s. The run takes longer than CI's tests stage allows,
       so no test in CI compares the two widths.
   * - H2
     - The seed places each device's fingers side by side and is screened;
       the width proof still comes from the model.
     - Run: a22oi_2 drawn within 120 s with its tries reported.
     - Met, not by the seed. At 0b37347 the mirrored seed is tried first at
       9 sites and proven unroutable; the search's second ordering at 9 sites
       fails too, which leaves 9 sites proven. At 10 sites the search's first
       ordering fails packed and routes with room (3 tries, 97.6 s of CPU in
       reports/generator.md). The rest of this row is the finding at
       9fd1a88. Side-by-side seeds of a22oi_2 break the rim order in the n row,
       where n0 and n1 each have four contacts and Y may not stand between
       two of them, so the model refuses them at once. The mirrored seeds
       (Y [B1] n1 [B2] VGND [B2] n1 [B1] Y in the n row and p0 [B1] VPWR [B2]
       p0 [B2] VPWR [B1] p0 in the p row, as the kit's hs cell orders its
       stacks) share every column and fit 9 sites, but no try routed at 9 or
       10 sites, with or without upper pads. Before the upper pads, a probe
       of the 10-site seed routed nets alone and in small groups, and B1 and
       Y together could not be routed: pads of different nets 0.48 um apart
       cannot both take the wide drawing on the gate track, so Y could not
       run under them, and B1's two pads with the li1 between them, and A1's
       on the other half, left Y no other way from its n to its p contacts.
       The kit's cell staggers its pads and runs li1 off any grid.
   * - H3
     - The cache key holds the licon count of every contact, and a proof is
       reused only on an exact match.
     - Test: a variant across the 1.31 um boundary proves its width again or
       reports it not proven.
     - Exists. tests/test_order.py finds four p licons at 1.31 um and three
       at 1.305 um. ogtop__a22oi_out_largest (p fingers 1.44 um, four
       licons) is drawn in a22oi_1's stored ordering with "width not proven"
       (tests/test_cases.py), and tests/test_variants.py proves a variant of
       another key again with --prove.
   * - H4
     - Each learned cut holds only at its try's width and gap sizes.
     - Test: the solver's width equals the enumeration's on every library
       cell of eight fingers or fewer.
     - Exists. No cut is learned. The rim rule holds at every width, because
       it follows from the order of contacts on the rim and not from their
       positions. The widths are equal on inv_1 (2 sites), nand2_1 (3) and
       a22oi_1 (5) in tests/test_enumerate.py, and on the cases nor3_1 (4), o211ai_1
       (5), inv_4 (5), nand3_1 (4) and a31oi_1 (5) in a run of
       ogtop.layout.enumerate here at 8dc2191.
   * - H5
     - Upper pads only where licon.14 and npc.4 are met, for p fingers up to
       1.12 um, with npc.2 and npc.4 in the rule table.
     - Run: drc on a22oi_2 and on the sized variants with upper pads.
     - Exists. The row is at 1.615 um (above). a22oi_1, which draws at 5
       sites with pads on both rows, the floor variant, whose p fingers of
       0.42 um allow upper pads, and a22oi_2, whose 1.12 um p fingers allow
       them too, are clean in signoff's drc, lvs and abutment (CI at
       0b37347).
   * - H6
     - The pad row is a router choice, which exclusions never hold.
     - Test: the solver's width equals the enumeration's on every library
       cell of eight fingers or fewer.
     - Exists. Both rows are drawings of one pad terminal, chosen by the
       router, and the widths are equal (H4).
   * - H7
     - The cache key holds whether every p finger is at most 1.12 um.
     - Test: a variant at W_p = 1.20 um is drawn without upper pads and is
       clean in drc.
     - Exists. tests/test_variants.py finds only gate-track pads and the low
       npc band in the placements of ogtop__a22oi_out_mixed (W_p = 1.20 um)
       and ogtop__a22oi_out_largest, and both are clean in drc through
       signoff/cases.toml. Their keys differ from a22oi_1's, so the stored
       5-site ordering is tried one site wider first, where it routes without
       upper pads.

Two faults of the drawings were found by signoff's drc on the new cases and
fixed. At the largest p finger of the rule table, 1.485 um, the gate contacts
stood 0.19 um from the p diffusion, which licon.14 allows but licon.9 +
psdm.5a does not, so every p finger of ogtop__a22oi_out_largest failed. The rule
table now takes the largest p finger from both rules, 1.44 um, so the study's
box for W_p ends there. The seed of inv_4 put a pad 0.16 um short of the next
column of its own poly bar, a notch under poly.2, which the router's check of
pad spacing let pass because both were one net. A pad may now overlap its own
net's poly but not stop short of it.

The sized variants of a22oi_out at three corners of its box were drawn by
``make cases`` from a22oi_1's stored ordering. The following table gives their
figures in the bench run of reports/generator.md.

.. list-table::
   :header-rows: 1
   :widths: 26 14 8 10 10 12 20

   * - Case
     - Widths (um)
     - Sites
     - Start
     - Tries
     - CPU s
     - Width
   * - ogtop__a22oi_out_floor
     - 0.42, 0.42, 0.42
     - 6
     - search
     - 2
     - 40.1
     - proven
   * - ogtop__a22oi_out_mixed
     - 0.745, 0.42, 1.2
     - 6
     - cached
     - 1
     - 6.1
     - not proven
   * - ogtop__a22oi_out_largest
     - 0.745, 0.745, 1.44
     - 6
     - cached
     - 1
     - 6.1
     - not proven

The widths are W_n1, W_n and W_p, and the CPU seconds are those of the whole
process. The mixed and largest corners lose the upper pads that a22oi_1 uses at
5 sites, so they take its ordering one site wider, in 5.9 s and 6.1 s against
the 10 s aim (bench run of reports/generator.md at 90227c4). Their widths are not proven, because their keys differ from
a22oi_1's, and each stands in signoff/pending.

The floor corner does not start from a22oi_1's ordering: at 0.42 um every p
contact is on the rim, and that ordering puts Y between two p0 contacts, so the
model refuses it and the variant is searched like a new cell. With room for the
crossing nets it routes at 6 sites on its second try, its width proven, in
40.1 s against the aim of 10 s; at 9fd1a88 it took 7 sites, 10 tries and
132.5 s, unproven.

CPU seconds moved by a third between two bench runs of the same drawing code on
this machine, each drawing alone on its core (other cores drew other cells in the
first run and were idle in the second): a22oi_1
took 19.8 s at 0b37347 and 23.1 s at 90227c4, a31oi_1 15.6 s and 25.6 s,
nand3_1 20.0 s and 25.3 s, and a22oi_2 65.8 s and 97.6 s. A third bench run,
at 3851424 on core 7 of the machine that ran reports/ci.md, took about half as
long: a22oi_1 10.9 s, a31oi_1 8.7 s, nand3_1 10.4 s, o22ai_1 17.3 s and a22oi_2
37.3 s, each within its aim. The committed report is that run. Only the floor
variant (18.4 s against 10 s) and maj3_1 miss their aims there, and both stand
in signoff/pending. The aims of 20 s and 120 s therefore hold on that machine
and not on the one of the earlier runs.


8 The width proof's scope and CI on two cores
=============================================

Section 5 of the design review read the plan with the project's reports and
code after step 7a's first part, and found the faults J1 to J5. A width is
"proven" when no ordering and orientation of the fingers routes at a narrower
width in either of two arrangements: the packed one, every gap at its least and
the slack at the right, and the arrangement with room of section 7. Other
spreads of the slack are not tried, and reports/cells.md, reports/generator.md
and the README say so. The enumeration now routes each candidate in the same
two arrangements. Its packed places are its own arithmetic, and its arrangement
with room is taken from the placement model with the pair of row orderings held
at its width, because an arrangement computed apart gave less room than the
model and proved a22oi_out_floor at 7 sites, where the generator draws it at 6
with room.

The findings are listed in the following table with their state.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - No.
     - Fix in the plan
     - Test or run
     - Status
   * - J1
     - "Proven" is least over every ordering and orientation in the packed
       arrangement and the arrangement with room, and the reports say that
       other spreads are not tried. The enumeration routes each candidate in
       the same two arrangements.
     - Test: the enumeration of a22oi_1 and of nor4_1 (which routes only with
       room) tries both and equals the solver.
     - Exists. tests/test_enumerate.py requires the widths of a22oi_1 (5
       sites) and nor4_1 (6 sites, 5 tries again with room) to equal the
       generator's, both proven. a22oi_1's one failed try is an ordering that
       the placement model's rim rule refuses, so it has no arrangement with
       room to try, and the test counts such refusals beside the tries with
       room. Of the generator's cases of eight fingers or fewer, all twelve
       gave the generator's width in a run at 84c9217.
   * - J2
     - The track-density bound is judged on the failed tries of a22oi_1,
       o22ai_1, a22oi_2, xor2_1 and mux2i_1.
     - Run: the count of failed tries that the bound removes and the CPU
       seconds saved.
     - Run, bound not built. It removed none of the 14 failed arrangements
       (section 7), so it would save nothing, and its pending row stays.
   * - J3
     - CI enumerates only cells of at most eight fingers; larger cells have
       their own target.
     - Run: CI with a22oi_2 in the library, the tests stage within its
       budget.
     - Exists, not yet run with a22oi_2 in cells/, which is step 7a's second
       part. The make lists of ``enumerate`` and ``enumerate-cases`` are read
       from the netlists' finger counts (ogtop.layout.fingers), and
       tests/test_enumerate.py keeps a 16-finger and a 9-finger cell out of
       CI's list and an 8-finger one in it.
   * - J4
     - At most 60 s of two cores a cell, measured on a22oi_2.
     - Run: characterisation of a22oi_2 on two cores, timed in the CI log.
     - Run in CI. ``make charlib-speed`` draws a22oi_2 from its case,
       extracts it with resistance and characterises it at both corners, and
       CI runs it in its characterisation stage. Before the change a22oi_2
       took 551.7 s on two cores (a0140e5). After it, CI's run at 3851424
       took 57.4 s on two workers and that of reports/ci.md at 23ce1f8 took
       70.7 s, with 108 s and 132 s of ngspice CPU for the same work. Five
       runs on two cores of a machine that other runs shared took 49.9 to
       72.0 s (median 53.8 s). The line is therefore met in some runs only,
       and stands as a row of signoff/pending
       (plan:charlib:speed:ogtop__a22oi_2). Section 9 gives where the time
       went and what changed.
   * - J5
     - The extraction loop first draws one variant of each key its box can
       reach and stores their orderings.
     - Run: the extraction loop's layout times, each under 10 s after the
       seeding draws.
     - Open. The extraction loop is step 7c's, and the row waits for it
       (plan:study:extraction).


9 Characterisation at 60 s of two cores a cell
==============================================

The plan's section 9 asks that characterisation cost at most 60 s of two cores
a cell, measured on a22oi_2, before step 8. A profile of the code at a0140e5,
one session a cell and corner on one core each, gave the following figures in
seconds of CPU, with the count of transients.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Part
     - a22oi_1 at tt
     - a22oi_2 at tt
     - a22oi_2 at ss
   * - Whole session (wall)
     - 293
     - 593
     - 520
   * - Model load
     - 7.3
     - 6.3
     - 6.5
   * - Side-state search
     - 36 runs, 7.0
     - 36 runs, 16.3
     - 36 runs, 16.3
   * - Full grid
     - 294 runs, 118.5
     - 294 runs, 269.7
     - 294 runs, 245.2
   * - Bend checks
     - 216 runs, 94.9
     - 216 runs, 193.7
     - 216 runs, 189.2
   * - Added points
     - 192 runs, 52.9
     - 152 runs, 86.1
     - 87 runs, 43.5
   * - Hidden power
     - 28 runs, 5.5
     - 28 runs, 11.8
     - 28 runs, 13.1

The time went into time points, not into fixed costs: an ``alter`` took 2 ms,
an operating point 4 ms, and a transient of 860 points 86 ms. A grid transient
averaged 2600 points, and a 0.01 ns ramp into 100 fF took 33,000, because the
largest step followed the ramp over a window that the load set. Several copies
of the cell at different loads in one transient would therefore save little,
and would need the finest step over the longest window, so that lead was not
built. Reading the text waveforms took 3 s a cell and corner.

The runs were changed as follows, with every table, arc, side-state search,
bend check, hidden-power group and leakage state kept and no tolerance changed.
The largest step is a 200th of the half window, and a ramp shorter than 20 such
steps is written as 4 equal segments whose corners ngspice steps onto. Output
crossings are taken on the cubic through the four nearest points. Waveforms
return as binary raw files, and the KLU solver is used (about 1.5 times faster
on a22oi_2, with figures equal to 5e-7). A side state chosen only for the
output edge of the input's rise runs the rise alone. The search and the bend
checks need delays alone, and their runs stop once the last edge they need has
passed 80% of its swing, which gives the same delays as a whole run bit for bit.
The deck holds the corner's section of the kit's model library with its files
named in full, which loads in 0.4 s against 6 s through ``.lib``. Each input
pin of a cell at a corner is a task with a session of its own, so two workers
stay busy to the end and the result does not depend on their count.

Tried and not taken: runs of the input's fall alone from the operating point
(pin charge moved 0.9% and new bend points appeared on a22oi_1's B1 and B2),
a coarse step with ngspice's error control alone (slews off by 1 to 4%), ramps
of 8 segments (one energy moved 0.054 fJ), and a step of a 100th of the half
window (slews off by 0.33% on one arc).

Every Liberty value after the change agrees with the committed one of a0140e5
within 0.5%, or 0.5 ps of delay and slew, or 0.05 fJ of energy
(``python -m ogtop.charlib.compare``). The largest differences are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Kind
     - tt_025C_1v80
     - ss_100C_1v60
   * - Delay and slew
     - 1.117 ps (0.175%), inv_1 fall_transition at 1.5 ns and 100 fF
     - 0.622 ps (0.095%)
   * - Energy
     - 0.0427 fJ (0.325%), nand2_1 B rise_power at 0.186 ns and 100 fF
     - 0.0301 fJ (0.393%)
   * - Other values
     - 0.020%
     - 0.010%

On two cores (taskset) of this machine, a22oi_2 at both corners took 551.7 s at
a0140e5, and 49.9 to 72.0 s over five runs after the change (median 53.8 s);
the ngspice CPU of the same runs moved from 94 to 138 s. The library's three
logic cells with tap and fill took 348.8 s before and 46.7 to 54.9 s after. In
two CI runs on a clean clone, a22oi_2 took 57.4 s (3851424) and 70.7 s
(23ce1f8), so the 60 s line is met in some runs only and stays a row of
signoff/pending.

