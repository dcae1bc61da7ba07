# Ogtop

Ogtop is a small SKY130 standard-cell library with a study of how the function
Y = !(A1&A2 | B1&B2) should be built in a 3.33 um, 9-track row. The cells are
drawn by a constraint-solved generator from their netlists, and are signed off
by the installed command `signoff`.

## 1 Cells

<!-- cell table: written by make readme from lef/, lib/ and the kit's hs LEF; do not edit -->
The library holds the following cells. Widths are in sites of 0.48 um, read
from the LEF views in lef/, with the width of the kit's high-speed (hs) cell of
the same name beside them. A logic cell's function is the one given in
lib/ogtop_tt_025C_1v80.lib, and a cell without logic is described by the title
line of its netlist.

| Cell | Function | Sites | hs sites |
|---|---|---|---|
| ogtop__inv_1 | Y = !A | 2 | 3 |
| ogtop__nand2_1 | Y = !(A & B) | 3 | 3 |
| ogtop__a22oi_1 | Y = !((A1 & A2) \| (B1 & B2)) | 5 | 6 |
| ogtop__tap_1 | ties the n well to VPWR and the substrate to VGND | 1 | 1 |
| ogtop__fill_1 | rails and wells only | 1 | 1 |

<!-- end of the cell table -->

Every cell sits in one row template, whose numbers are in rules/row.toml. The
nfet and pfet floor is 0.42 um, because the kit's combined ngspice models have
no nfet_01v8 bin below it. Cells, faults and study parts that are not built yet
are listed in signoff/pending.

## 2 Set-up and use

These tools must be on PATH: `signoff` (the project's sign-off), Magic, Netgen,
KLayout, OpenROAD, OpenSTA (`sta`), Yosys and ngspice, with the kit in $PDK_ROOT
and OpenROAD-flow-scripts in $FLOW_HOME. Python 3.11 and `make` are needed as well. Both commands below
create the Python environment in .venv on their first run.

| Command | What it does |
|---|---|
| `make` | the main job: draws every cell and runs `signoff run signoff/ogtop.toml` |
| `make check` | the tests and sign-off, each stage timed against its budget on two cores; this is what CI runs (.ci/run) |

Every stage runs as many workers as the cores that the run may use (`nproc`,
which taskset narrows), or `JOBS=N` on the make command line. The drawings,
Liberty and routed block are the same at any count. `make check` prints each
stage's time against its budget, and `.venv/bin/python reports/ci.py LOG --build FOLDER`
turns the log and build folder of one run into reports/ci.md, with each stage
projected to the library of step 9 of the build order. The committed report is
a run on two cores.

Other targets are listed in the following table.

| Target | What it does |
|---|---|
| `make cells` | GDS and LEF in build/, and each cell's drawing figures in build/report/cells.json |
| `make cells-each` | each cell drawn by a run of its own into build/, naming those that do not draw; the build of the gate-spacing fault |
| `make extract` | the netlists that `signoff extract` writes, in build/extracted/ |
| `make charlib` | ngspice characterisation of every cell at every corner, in build/charlib/ |
| `make libs` | Liberty of each corner in build/lib/, and Verilog models in build/verilog/ |
| `make charlib-speed` | a22oi_2, drawn from its case, extracted with resistance and characterised at both corners on JOBS workers, with its time; CI runs it in the characterisation stage |
| `make views` | copies the built LEF, Liberty and Verilog into lef/, lib/ and verilog/, and removes from them every view that the build no longer writes |
| `make block` | the block of section 6, synthesised, placed and routed into build/block/ |
| `make datasheet` | doc/datasheet.rst, from the committed views and the kit's |
| `make readme` | the cell table of section 1, from the committed views and the kit's |
| `make cases` | the generator's own cases of 6 to 12 fingers and three sized variants of a22oi_1, listed in signoff/cases.toml, drawn into build/cases/ |
| `make signoff-cases` | drc, lvs, lef and abutment of those cases |
| `make enumerate` | the least width of each logic cell of at most eight fingers and of the case nor4_1, by listing every ordering, in build/enumerate/ |
| `make enumerate-cases` | the same, to its count limits, for larger cells and the 16-finger case a22oi_2, in build/enumerate-cases/; about 700 s of CPU for a22oi_2, not part of CI |
| `make pin-access` | OpenROAD's pin access on a small placement of the cells, in build/pin_access/ |
| `make report` | reports/cells.md, from the drawing and enumeration figures, the 16-finger case included |
| `make test` | the cases, the enumeration and the pin access, then pytest on JOBS workers (pytest-xdist) |

`bench/generator.py` draws every cell and case one at a time on one core and
writes reports/generator.md. It is not part of CI.

The environment puts the repository on its Python path, so
`.venv/bin/python -m ogtop.layout` runs from any folder.

## 3 Cell generator

`python -m ogtop.layout NETLIST... --gds FOLDER --lef FOLDER [--report FILE]`
reads every netlist and the rule table, draws every cell, and only then writes
the GDS and LEF views, each under a temporary name that is renamed into place.
`--report` adds a JSON file of each cell's figures. A bad input ends the run
with exit status 1 and one line that names the file, the file line where there
is one, and the cause. The output folders are then left as they were.

A cell is named ogtop__NAME after its netlist file, in lower-case letters,
digits and underscores. Tap and fill cells are named ogtop__tap_N and
ogtop__fill_N, where N is the width in sites, and hold no transistor. Every other
cell must hold transistors of the kit's nfet_01v8 and pfet_01v8, with nfet bodies
on VNB and pfet bodies on VPB. A device card gives w (the total width) and l,
and may fix its finger count with nf. Without nf, a device wider than the
largest finger of its row half is folded into the least count of equal fingers,
up to max_fingers of the rule table, that lies on the grid and above the
0.42 um floor.

Placement is one CP-SAT model of the orderings and orientations of both rows.
Fingers of one device keep a fixed order. Neighbours of one row on one gate net
are joined by a poly bar along the gate track, and the group has one gate pad.
Each net with diffusion in both rows must cross the gate track clear of every
other net's pad. Where every contact of a row reaches so close to its rail that
no li1 row passes between (every n contact, and p contacts of fingers up to
0.965 um), those contacts lie in order along the rim of the routing area, and
no contact of a net that crosses the rows may stand between two contacts of a
net of that row alone, because li1 could not join it to its other row. Both
rules prune placements that no route can join, at any width. Each solve first
proves the least width left, then shortens the nets and packs the gates at that
width within a small count. Placements are tried in order of width. A try whose
packed arrangement does not route is arranged once more at its width with room
where nets of both rows must pass the gate track: beside each contact of such a
net in a row whose contacts all lie on the rim, the gap to the next gate (or
the cell's edge) counts up to 0.25 um past its least, the room that a vertical
li1 wire needs between two pads (li.1 + li.3 from each), and the packing takes
what is left. A failure by the rim order holds in every arrangement and skips
this. A try that routes in neither is excluded at its width with its ordering
and orientations of both rows, whatever columns the rows share. The same ordering
may come back at a greater width, where its gates have room to spread. A width
is left as proven when the placement model has no ordering left there. A proven
width is therefore the least over every ordering and orientation of the fingers
in two arrangements, packed and with room. Other spreads of the slack are not
tried, and an ordering that fails in both can still route in a third. A probe
of a22oi_2 at 10 sites in the review of the Ogtop architecture (section 5,
finding J1) routed the kit's column places where the packed arrangement and
even spreads of the slack did not. When the
stated count of tries at one width runs out first, the cell is drawn wider and
reported with "width not proven", which must then stand as a row of
signoff/pending. A try that routes is arranged again within the full count
with its ordering held, and the tidier arrangement is kept where it routes too.

Routing is a CP-SAT model on li1 over a grid of the met1 track, contact and
pad columns and seven li1 rows. A gate pad stands on the gate track or, where
every p finger of the cell is at most 1.12 um, one li1 row up at 1.615 um,
with its poly reaching down over the gate track; the router chooses, as it
chooses each pad's shift. The pad of a group joined by poly bars may stand at
any column of the group, so that it need not crowd the group's left neighbour. Before the model is solved, a screen looks for
a net that cannot be joined: alone on the grid items that no other terminal
blocks in every drawing, by the order of rim contacts, and routed alone among
every terminal. Each is a relaxation of the whole model, so a net that fails
one cannot be routed, and the try is reported as unroutable with that net.
Once a route is found, the licons left out and the pins short of two met1
track crossings are lowered in one solve, licons first, within its own count.
A route at that count is reported as found, and one proven best as least.

A cell whose devices all share one finger count above one is first tried from
seeds: its one-finger ordering is drawn, and each device's fingers are placed
side by side in it, or (with two fingers) each part of a row is followed by its
mirror image. A seed that routes bounds the search from above, and the search
then looks only at narrower widths within its counts.

`--cache FILE` keeps the routed ordering of each cell under a key of its
structure (devices, nets and finger counts), the pairs of devices of one row
whose finger widths differ, the licons that fit each device's contacts, and
whether every p finger is at most 1.12 um. A sized variant of a stored cell
(the same netlist with other widths) is placed in the stored ordering at the
stored width or wider and routed with a short improvement. Its width is proven
only where its whole key equals a stored proven one; otherwise it is drawn
with "width not proven", or proven again with `--prove`. Where the stored
ordering does not route, the variant is searched like any cell.
`--read-only` leaves the file unchanged, for drawings run side by side. The
file is a build product: `make cases` keeps a22oi_1's ordering in
build/cache/orderings.json, drawn anew whenever the generator changes, and it
can be deleted at any time. The study calls the same drawing as
`ogtop.layout.cell.generate(name, path, rules, cache=FILE, read_only=True)`.

Every solve stops at a fixed count of deterministic time (ogtop/layout/solver.py),
so that a cell draws the same on any machine. One run of the case maj3_1 took
other tries than three later runs of the same code, for a reason not found
(plan:layout:case:ogtop__maj3_1 in signoff/pending). The routing model is solved first by
propagation alone within a small count, which proves most placements
unroutable soonest, and where that leaves it open, again with presolve, which
finds the routes of large cells far sooner. A try whose second routing solve
reaches its limit is undecided. An undecided try at a narrower width also makes the width
"not proven". Each cell is printed with its width, tries, CPU seconds, licons
drawn beside licons that fit, met1 track crossings per pin and where its
drawing started. `--trace` prints each try as it ends, and `--report` keeps
the same list of tries.

## 4 Enumeration and pin access

`python -m ogtop.layout.enumerate NETLIST... [--report FILE]` finds each cell's
least width a second way, apart from the CP-SAT search. It lists the orderings
and orientations of each row's fingers, with the fingers of one device in a
fixed order, and works out each row's width from the rule table. Each pair of
rows is then packed on the gate track, over every interleaving of their gate
columns, with the same pad, poly bar and crossing rules as the placement. Every
pair that fits a width goes to the same router before the next width is opened,
and each is tried again at every greater width, as the placement model offers an
excluded ordering again. A try routes the packed columns and, where they do not
route, the same pair arranged with room by the placement model (section 3), with
the pair's ordering held at that width. This second arrangement is shared with
the generator rather than worked out apart, so that both searches arrange alike.
Shares of the slack worked out by the enumeration itself, the most room at each
place in turn with the edges first, proved a22oi_out_floor 7 sites wide (`python
-m ogtop.layout.enumerate tests/cases/cells/ogtop__a22oi_out_floor.spice
--unproven` at c40fcf6, 126.5 s of CPU), where the model's arrangement routes it
at 6. A pair that the model does not place at that width, because its rim-order
rule refuses the ordering, has no arrangement with room. A failure that the
router proves by the rim order skips the second arrangement and drops the pair
at every width.

The first width where a try routes is the least in the same sense as the
generator's proven width, the least over every ordering and orientation in the
packed arrangement and the arrangement with room, with other spreads of the
slack not tried. A routing solve at its limit is undecided, as is a try whose
arrangement with room reaches the placement solve's limit, and an undecided try
at a narrower width leaves the answer not proven. The rows, pairs and routing
tries are each limited by a count. A cell whose width is not routed or not
proven ends the run with status 1 and writes no report, so an earlier report
stays as it was and make runs the enumeration again. `--unproven` writes the
report and exits 0 all the same, for a cell past eight fingers whose search may
stop at its count limits.

`make enumerate`, which CI runs, covers the logic cells of at most eight
fingers, as `python -m ogtop.layout.fingers` counts them from the folded
netlists, and the case nor4_1, which the generator routes only with room. The
test requires the solver's width to equal the enumeration's for each of them,
both proven. Library cells of more than eight fingers and the case a22oi_2 are
enumerated by `make enumerate-cases` outside CI, because their branch and bound
takes longer than the tests stage, and each stands as a row of signoff/pending.
That target's command for a22oi_2, run at 84c9217 on one core, proved 10 sites,
the generator's width, in 41 tries and 698.7 s of CPU (reports/cells.md).

`make pin-access` places every logic cell in four rows (N, FS, FN and S),
abutting each other and the tap and fill cells, with the rule table's met1
tracks and the hs platform's other tracks. It runs the detailed router's
`pin_access` and reports the access points of each instance pin. The check
fails on a pin without an access point, a pin missing from the report, an
unreadable line, or a router message of a pin left without access.

## 5 Characterisation

Every cell is characterised on the netlist that `signoff extract` writes, with
the kit's models from libs.tech/combined, at the corners of
signoff/ogtop.limits.toml. Cells with transistors are extracted with resistance
(`parasitics = "rc"` in signoff/ogtop.toml), because the C-only netlist was 8
to 12% faster on the library's cells. Tap and fill keep C only, as Magic's
resistance extraction is not made for cells with no MOS. signoff's model checks
simulate the same netlists. `python -m ogtop.charlib NETLIST... --jobs N`
characterises each input pin of a cell at a corner as one task, spread over N
workers (by default the cores that the process may use). Each task runs one
ngspice process in pipe mode, which loads the models once and moves between grid
points with `alter`, in a run folder of its own under
build/charlib/run/CORNER/CELL/PIN/, with one thread, the kit's .spiceinit
settings (`ngbehavior=hsa`) and the KLU solver. The deck holds the lines of the
corner's section of the kit's model library, with each included file named in
full, because ngspice's `.lib` takes about 6 s to read that library and the same
lines load in about 0.4 s. The records of the library's cells are the same byte
for byte either way. No task depends on another, so the result does not depend
on N, and the leakage that each pin's task measures must agree exactly between
the tasks of a cell. The records are written only when every run has ended well,
so a failed run leaves build/charlib/CORNER/ as it was. The netlists and
abstracts are read from build/extracted/ and build/lef/, or from the folders
that `--extracted` and `--lef` name, as for a case cell.

Each transient drives one input with a straight ramp, up and then down, with the
other inputs at a side state. The window follows the input slew and the load,
and a window whose output has not settled is doubled, three times at most,
before the run fails. The largest time step is a 200th of the half window. A
ramp shorter than 20 such steps is written as 4 equal segments, whose corners
ngspice must step on, so that a fast ramp into a large load is resolved without
a fine step over the whole window. Waveforms come back from ngspice as binary
raw files. Delay is taken at 50% of VDD and slew from 20% to 80%, each output
crossing on the cubic through the four nearest points. The slowest side state
of each output edge is found at three grid points (both corners of the grid and
its middle), and only that state runs on the full grid. A state that is chosen
only for the output edge of the input's rise runs the rise alone. The grid holds
7 slews from 0.01 to 1.5 ns and 7 loads from 0.5 to 100 fF, in equal ratios. A
midpoint whose delay strays from the straight line between its neighbours by
more than 2% and 1 ps is added, at most three on each axis. The search and the
bend checks need delays alone, so their runs stop once the output of the last
half they need has passed 80% of its swing. ngspice takes the same steps up to
there, so those delays equal a whole run's bit for bit.

Internal energy is the energy drawn from VPWR over the edge, less leakage, and
less the load's C VDD^2 on a rising output. Pin capacitance is the input's charge
over the swing at the middle slew and the least load. Leakage is drawn from VPWR
and VPB in each input state, and the cell's figure is their mean. Every input pin
with an edge that leaves the outputs unchanged also carries hidden-power tables
(`internal_power` over the input slew, at the least load), in the first such
state of the other inputs in binary order, which is all of them low where that
state serves. inv_1's A has none.

The Liberty figures are compared with fresh simulations as the following table
shows. signoff re-simulates the delay and slew tables closely, but pin
capacitance, three leakage states and each pin's rise plus fall energy only
within a factor of 1.35, so the project's tests compare each of those kinds at
one point with a deck of their own on the extracted netlist at tt.

| Figure | Compared by | Point | Tolerance |
|---|---|---|---|
| delay and slew | signoff arcs | one grid point and each sharp bend | 5% or 2 ps |
| pin capacitance, rise and fall | tests/test_second_simulation.py | nand2_1 A, middle slew, least load | 2% + 0.02 fF |
| leakage | tests/test_second_simulation.py | a22oi_1 in two states of unequal leakage | 2% + 2 pW |
| arc energy, each edge | tests/test_second_simulation.py | a22oi_1 A1 to Y rise_power and fall_power at one grid point | 3% + 0.05 fJ |
| hidden power | tests/test_hidden_power.py | a22oi_1 A1 with A2, B1 and B2 low, middle slew | 5% or 0.1 fJ |

`python -m ogtop.charlib.liberty` writes the Liberty of one corner from those
figures. It refuses a folder that lacks a logic cell of cells/ or holds the
record of a cell that is not there. `python -m ogtop.charlib.verilog` writes each
cell's Verilog model, whose specify delays are the typical Liberty's tables at
their middle point, and removes the models of cells that the Liberty no longer
holds.
Committed copies stand in lib/ and verilog/, and `signoff run` compares them
with the ones just built.
`python -m ogtop.charlib.compare REFERENCE FOUND` compares two Liberty files
value by value and gives the largest difference of each kind. Delays and slews
must agree within 0.5% or 0.5 ps, energies within 0.5% or 0.05 fJ and every
other value within 0.5%, and a group or table in one file alone fails.

## 6 Block

The block in block/rtl/ogtop_block.v picks two of eight 8-bit words and compares
them, which maps onto and-or-invert logic. `make block` runs the whole flow,
with the detailed router on JOBS threads:

1. Yosys (block/synth.tcl) maps the RTL onto the typical Liberty with ABC's
   `map` mapper, because ABC's other mappers stop on a library without a buffer.
   The netlist must hold no constant, since there is no tie cell, and every
   logic cell must appear in it.
2. flow/block.py writes build/platform/: the technology LEF, KLayout layer files
   and RC settings of the kit's sky130hs platform under $FLOW_HOME, copied at
   run time, and the library's own LEF, Liberty and GDS.
3. OpenROAD (flow/block.tcl, with the settings of block/settings.tcl) makes the
   floorplan, tracks, pins and taps at the rule table's spacing, a power grid of
   met1 followpins of the rail width with met4 and met5 straps, and then places,
   fills and routes the block.
4. KLayout streams out build/block/6_final.gds from the DEF and the cells' GDS,
   and the final netlist must hold every row cell.

Port buffering, repair_design, timing repair and tie repair are left out of the
flow, because the library has no buffer and no tie cell. Each stands as a row of
signoff/pending. `signoff run` judges build/block/6_final.odb and 6_final.gds in
its routed check.

## 7 Study

The study sizes rival topologies of Y = !(A1&A2 | B1&B2) with the
multi-objective method of the thesis A Multi-Objective Optimisation Approach to
the Sizing of Resource-Efficient Integrated Circuits. ogtop.study.pareto holds
dominance for minimised objectives, non-dominated sorting, SPEA's strength
fitness and its clustering. ogtop.study.gaio is the box sampler of the thesis's
section 2.1 with the continuation of its section 2.2, and ogtop.study.spea the
evolutionary search of its section 3.2. Both searches evaluate through one
cache keyed by grid point, corner and seed (ogtop.study.evaluate), behind a
concurrent.futures Executor, with limits given as counts. The sampler forecasts
its evaluations from equation 6.1 and refuses a run over its budget.

A point is judged by ogtop.study.resident, which keeps one ngspice in pipe mode
for each worker, topology and corner. The session holds 8 copies of the cell on
the kit's tt_mm or ss_mm models, each drawing its own mismatch, with the widths
as parameters, and moves from point to point with `alterparam`, `setseed` and
`reset`, so the models load once and every point is judged on the same draws. A point
is refused before it reaches ngspice when a width is not a finite number, lies
below the floor of its row, or cannot be folded into equal fingers between the
floor and the largest finger of its row half, up to max_fingers. ngspice's own
cause line is given when it fails to load a deck, and a session that gives no
answer for 600 s is stopped as hung.
It measures t_pd, the energy of one rise and one fall of A1, the static power
over the 16 input states and the noise margin of the transfer curve (with V_OH
and V_OL taken at the unity-gain points), in the slowest side state of B1 and
B2. The judged value is the mean plus 3 sigma, or the mean less it for NM.
`make study-smoke` evaluates one point of a22oi_1 at ss and prints its CPU cost
against the ceiling of 3 core-seconds. `make objectives` writes
reports/objectives.md for the kit's a22oi_1 and the library's a22oi_1, both
extracted with resistance by `signoff extract`, the kit's through a configuration
under build/study/. The library's cell is also extracted with capacitance alone
and given beside its schematic, because the study's extraction tolerances
compare a schematic with its C-only layout, which is what the templates model.
bench/evaluation.py compares the resident session with one deck a point and
writes reports/evaluation.md.

`bench/search.py` compares the sampler, the evolutionary search and pymoo's
NSGA-II on DTLZ2 with four objectives by hypervolume, and writes
reports/search_benchmark.md. It needs the bench extra (`pip install pymoo==0.6.2`)
and is not part of CI.

## 8 Sign-off

Only SIGNOFF PASS, the last line of `signoff run`, is signed off. A run that
ends in SIGNOFF OPEN passes CI only because everything that failed is a row of
signoff/pending, with its reason. SIGNOFF FAIL and SIGNOFF ERROR fail CI.
