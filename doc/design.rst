feqcrit design notes
====================

These notes record where the implementation settles a point that the architecture leaves open, and
where it departs from it and why. Figures name the run that made them.

Flow of one corner
------------------

``feqcrit characterize`` runs in stages, each a set of independent run folders under
``build/runs/CORNER/CELL/``:

1. ``probe``: one DC session a cell. Each input state gets an operating point (the level of every
   candidate node and output), a 1 GHz AC probe of each node (its own capacitance, the imaginary part
   of 1/v over omega, with no load and no next stage), and for each node two forced operating points
   (node tied to -0.7 V and to vdd + 0.7 V through 1 ohm). The function in ``feqcrit.toml`` is checked
   against the output levels, and the masking test reads the forced outputs. A holding latch is read at
   the end of a transient instead (see The latch).
2. ``pins``: each input's charge over the whole swing and from 20% to 50% of it, at the grid's middle
   transition (see Pin capacitance), and the largest load of each output (see Largest load). ``constraints``: a latch's or flop's setup and hold, one job a kind and D
   edge, and its pulse widths at the three base points and their two midpoints, one job a D edge, beside
   ``liberty-p0``, since nothing before the Liberty needs them. A setup or hold that ``signoff/pending``
   leaves out of the Liberty is not run. ``constraints-p1`` bisects the pulse widths at the midpoints
   that refinement asks for, beside ``liberty-p1``.
3. ``liberty-pN`` and ``qcrit-pN`` for passes N = 0, 1, 2: delay and slew on the grid and at the
   midpoints of the intervals that pass N checks, then critical charge on the sidecar loads and their
   midpoints, then the refinement decision. Each arc's points run in two jobs, ``liberty-pN-aK-h0`` and
   ``-h1``, and each critical-charge stage runs one job a case, in ``cK``.
   Between ``liberty-p0`` and ``qcrit-p0``, ``masking/cK`` strikes each case that the DC test masks at
   the charge limit (see Masking).
4. ``qcrit-mN`` for N = 0 to 5, the bisection on load where a case stops upsetting, and ``qcrit-oN`` for
   N = 0 to 2, the own points of inner-node cases (see below).
5. ``pulse-pN/cK`` for N = 0 and 1, the pulses of case K on its rows and the ratio axis's midpoints, then
   ``qcrit-wN`` and ``pulse-wN/cK``, the load midpoints of inner-node cases with their critical charge and
   pulses (see Pulses and broadening). Each case's pulses are a job of their own, so the cases of a cell run
   side by side.

A stage with nothing to simulate writes no folder.

Each stage is a module of ``src/stage/`` with one shape: a ``Step`` plans its jobs from what the stages
before it wrote, ``stage::run`` runs them through the job pool and hands each step its values back, and
the module's ``run`` refines where its rule says and plans again. ``flow::characterize`` is the list of
stages in order: ``probe``, then ``liberty`` with ``constraints`` beside its first pass, ``masking`` and
``charge::on_axis`` in each pass, ``liberty::refine``, then ``charge``, ``pulses`` and ``capture``, and
``tables`` writes the files. The Liberty's passes and the critical charge's on the sidecar axis stay one
loop, because a linear case's charge that misses at a Liberty midpoint adds that load to the grid. Steps
that run in one call share the pool, so the constraints' long jobs fill the cores beside the first
pass's arcs. ``src/set/state.rs`` holds what the probe finds of a state and the masking test's forced
levels, below ``set::probe`` and ``set::strike``, which both read them.

A run's deck, netlist and model header are hashed, and a folder whose ``result.txt`` carries that hash
is read back instead of run. The second line of ``result.txt`` holds a hash of the value lines below it,
so a result that was edited after its run, even to a value that still parses, is run again. A result
written before that line was kept has none and is run again too. ``--plan`` writes the folders of the
first stage that is not done and stops, so a cluster can run them with ``feqcrit run-job`` and the next
``--plan`` moves on.

Before the first stage we check what the stages need. A cell listed twice among the ``[[cell]]`` entries
is refused when the configuration is read, since its decks would print every value twice. Each cell name
must be a MACRO of the kit's LEF, because extraction cannot make a netlist of a cell that the kit lacks. A
name that is not (sky130_fd_sc_hd__inv_9, for example) is reported as no cell of the kit, and only a kit
cell whose netlist is missing is sent to ``signoff extract``. The corner's output and runs folders are
created, and a small file is written into each and removed, so a folder that cannot be written fails with
its path before any simulation and not after the last one. A table write that fails later names its
path as well.

A characterisation stopped by SIGINT (Ctrl-C) or SIGTERM kills the ngspice runs that it started, hands
out no further jobs, says how many finished runs the runs folder keeps, and exits with 130 or 143 as a
shell would. A killed run, and any run that ends while the signal is pending, writes no ``result.txt``, so
running the same command again simulates those folders anew and reads the finished ones back. While it
runs, feqcrit holds an exclusive lock on ``build/runs/CORNER/feqcrit.lock``, which the system releases
when the process ends, however it ends. A second characterisation of the same runs folder fails at once
and names the folder. Before the lock, two runs wrote into the same folders and one failed on a value
"printed twice".

Pin capacitance
---------------

An input pin carries three values. ``capacitance`` is the charge over the whole swing, the mean of a
rising and a falling edge, as the architecture says. ``rise_capacitance`` and ``fall_capacitance``, which
OpenSTA takes as a net's load by the net's edge, are the charge that the pin draws while its edge moves
from the first slew threshold (20% of the swing) to the delay threshold (50%), divided by that 30% of vdd.
This departs from the architecture, whose rise and fall values are also charge over the swing. All of them
come from one transient of the ``pins`` deck: an ideal ramp at the grid's middle transition (0.1225 ns
from 20% to 80%), the side state of the first arc that the pin moves (for a flop pin, the other pin low),
and the first Liberty load, 0.5 fF, on each output. The sidecar's lightest load and the capture bench's D
load stay on ``capacitance``, and the tables' headers say so.

A driver's delay ends when the pin reaches 50%, and its table was measured into a linear capacitor, which
takes the same charge per volt all the way. Many pins do not. A falling edge at lpflow_clkinvkapwr_2's A
draws 5.50 fF over the swing but only 4.2 fF from 20% to 50%, since most of its Miller charge comes after
50%. With the charge over the swing as its fall value, STA timed inv_1 into that cell 11.9% slower than
ngspice with a 1.0 ns input transition and 13.5% slower with four inv_1 as the load (the short-path benches
on the whole build's Liberty of de2f04b, see Mapping and timed paths). The charge from the very start of
the edge to 50% follows the driver's delay a little closer, but it gave lpflow_clkinvkapwr_2's A 3.999 fF,
1.376 times below the charge over the swing, and signoff's arcs check, which allows 1.35, failed on a
scratch Liberty with those values. On that Liberty the short paths came out up to 4.1% fast, and on one with
the window from 20% within 2.4% (``signoff sim`` of the five short-path benches, 2026-12-22). The values
of the sample ``ci`` (``doc/samples/feqcrit_tt.lib``), in fF:

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - capacitance
     - rise_capacitance
     - fall_capacitance
   * - inv_1
     - A
     - 2.428
     - 2.354
     - 2.010
   * - lpflow_clkinvkapwr_2
     - A
     - 5.502
     - 5.509
     - 4.213
   * - lpflow_inputiso1p_1
     - A
     - 1.616
     - 1.413
     - 1.351
   * - lpflow_inputiso1p_1
     - SLEEP
     - 1.623
     - 1.375
     - 1.326
   * - lpflow_isobufsrc_4
     - A
     - 2.506
     - 2.337
     - 2.065
   * - lpflow_isobufsrc_4
     - SLEEP
     - 9.318
     - 8.892
     - 7.618
   * - lpflow_clkbufkapwr_8
     - A
     - 4.247
     - 4.060
     - 3.352
   * - lpflow_inputisolatch_1
     - D
     - 1.686
     - 1.699
     - 1.505
   * - lpflow_inputisolatch_1
     - SLEEP_B
     - 1.899
     - 1.625
     - 1.512
   * - dfxtp_1
     - CLK
     - 2.036
     - 1.751
     - 1.597
   * - dfxtp_1
     - D
     - 1.829
     - 1.640
     - 1.563

The farthest from ``capacitance`` is lpflow_clkinvkapwr_2's fall value, 1.306 times below it. The test
a_driver_into_a_pin_has_the_delay_of_its_written_capacitance (``tests/second_simulation.rs``, run on
2026-12-22) drives that pin from inv_1 with input ramps of 0.05, 0.4 and 1.0 ns and compares the delay to
50% with inv_1 driving a capacitor of the written value. The capacitor is 1.9% to 2.5% slow for the
falling pin (40.94 against 40.16 ps at 0.05 ns, 97.33 against 94.92 ps at 1.0 ns) and within 2.0% for the
rising one, where the charge over the swing makes the falling pin 12.5% to 25.9% slow. The same file
checks inv_1's values against a deck of its own at the pins run's ramp, within 0.3%.

Largest load
------------

Each output's ``max_capacitance``, the last point of its load axis, is found by a secant search in the
``pins`` deck: the load at which the slower output transition, driven by the slowest input transition
of the grid (1.5 ns), equals the library's max_transition of 1.5 ns. The search stops within 0.01% and
the job fails unless the last transition is within 0.5% of the target. It gives 0.1403 pF for inv_1,
0.4225 pF for lpflow_clkinvkapwr_2 and 0.1412 pF for lpflow_inputiso1p_1 (characterize run of
2026-12-19).

A cell with several arcs takes the least of their loads, so that no arc passes max_transition. The two arcs
of lpflow_inputiso1p_1 search to loads only 0.009% apart, so its second simulation cannot tell the least
from the greatest. ``tests/second_simulation.rs`` therefore also runs the search on o21ai_0 from the kit's
plain netlist, whose A1 and A2 arcs rise through two p-channel devices in series and reach 1.5 ns at about
44 fF, against about 90 fF for B1. Keeping the greatest there would make the A arcs rise in about 3 ns.

Loads and refinement
--------------------

The Liberty's load axis of an output pin starts on a 7-point geometric grid and gains at most three points
over two passes, where a midpoint misses bilinear interpolation by more than half the bound. The sidecar's
axis is built on it: its first load is the next stage's input capacitance alone (2.4277 fF, inv_1's
``capacitance``, the mean of its rise and fall charge over the whole swing from our own pins run), simulated
with no added capacitor, and then
every Liberty load above that. A load below the next stage's input cannot be built, so the deck fails on
one instead of clamping it.

Output-node cases (``linear``) share the sidecar axis of their cell, so the rows of the two polarities of X
sit at the same loads. In the two shared passes their midpoint misses join the Liberty's list where the
interval is a Liberty interval, and refine the loads below the Liberty's first sidecar load otherwise (at
most three more points). An interval with a ``none`` end takes no part; the bisection on load below deals
with it.

Inner nodes
-----------

The critical charge of an inner node grows roughly exponentially with load, because the struck node holds
the output stage on for a time that grows only with the logarithm of the charge. On lpflow_inputiso1p_1,
(!A&!SLEEP, a_68_297, negative) goes from 7.9 fC at 2.43 fF to 19 fC at 55 fF, 292 fC at 98 fF and 8.3 pC
at 130 fF, and from 132 fF nothing up to 10 pC upsets it (the table written in ``.ci/run`` on 9281929).
We read such cases as linear in load of ln Q (``log``), decided by the node and not by the data: a strike
on the output port is ``linear``, one on an inner node ``log``.

After the shared passes each case is refined on its own, in stages that are each one ngspice session a
cell:

1. Where a case goes from a charge at one load to ``none`` at the next, the interval is bisected on load
   for six stages, each trial load with a full charge search. Every trial load that upset becomes a row,
   and so does the final bracket's load without an upset. The rows of that case at 0.0982, 0.1197,
   0.1305 and 0.1318 pF came this way, the first a midpoint that a shared pass had already simulated.
2. Then, for at most three stages, each ``log`` case simulates the midpoint of every interval of its rows
   that it has not judged, reusing a midpoint that a shared pass already simulated. A midpoint that misses
   ln-Q interpolation by more than half the bound becomes a row of that case, worst first, at most eight
   over the stages. Intervals made in the last stage are left to playback.

Between the last charge and the first ``none`` the table only says that the critical charge is at least
that charge, which is the safe side because the charge grows with load. The header says so, and playback
checks it one third into the gap and checks the ``none`` row at its own load.

A dense sweep of the same case, 92 loads 1 fF apart above 55 fF, was run through these rules offline before
they were built: 21 rows, a worst error one third into an interval of 0.53 of the bound with ``log``
against 1.56 with ``linear``. It was a scratch run and is not kept.

No upset at the bracket's limit
-------------------------------

The architecture fails the job when a case that passed the DC masking test shows no upset at the
bracket's limit. Simulation showed that this is not always a contradiction. On lpflow_inputiso1p_1,
(!A&!SLEEP, a_68_297, negative) has a critical charge of 8.1 fC at 3.3 fF and 19 fC at 55 fF, but at
141 fF X peaks at 0.85 V even with 10 pC, because a_68_297 recovers within about 0.7 ns whatever the
charge. The node is sensitive in logic and masked electrically by the load.

Such a load is now written as ``none``, with the largest charge tried in the note. The deck prints an
upset flag beside the top of the last bracket for every (case, load), so ``none`` is a measurement. The
job still fails where a case shows no upset at its smallest load (a strike that does nothing, such as a
source on an unconnected node) or where a larger load upset at or below the charge that a smaller load
tried without upset. Playback judges ``none`` too: a ``none`` load is replayed at its own charge and must
not upset, an interval between two ``none`` loads must not upset up to the limit, and an interval from a
charge to ``none`` is a one-sided claim that the critical charge is at least that charge. A fresh reviewer
read the change before it was built; the findings are rows R1 to R5 of the design review.

Masking and the direction of an upset
-------------------------------------

The DC test forces a node 0.7 V past the other rail, where a strike's junction would clamp it. A strike
source is not clamped, though. 10 pC into a_419_21 of lpflow_isobufsrc_4 with A&SLEEP drives the node far
above vdd, and X, which SLEEP holds low in DC, is coupled 3.19 V up at the next stage's input alone
(``tests/masking.rs``). ``masked`` claims that no charge up to the 10 pC limit upsets the output, so the DC
test alone cannot make that claim. A case that it masks is struck at the limit at its lightest load (the
next stage's input) and at its heaviest (the output's max_capacitance), in one ``masking/cK`` job of two
transients. It stays ``masked`` only where neither strike upsets, and its note then gives the DC test and
how far each strike moved the output toward the other rail. Otherwise it is bisected like any other case,
with the interpolation of its node, the bisection on load, pulse rows and playback. Playback replays a
masked case the same way: the DC test, then a strike at the limit at the case's lightest and heaviest
row and one third into its first interval, a load that characterisation never struck. The point's error
is the largest of the four moves over vdd/2, and it has figures and [[spec]] rows of its own
(``masked_worst_ratio`` and ``masked_points``).

An upset is the output moving toward the other rail by more than vdd/2, in the critical-charge, pulse and
masking decks and in playback. A move away from the other rail does not count, however far it goes. 10 pC
drawn out of a_419_21 with !A&SLEEP pulls X 1.25 V below ground at the next stage's input alone, and that
case stays masked (``tests/masking.rs`` shows it in the masking deck and in the critical-charge deck).
Playback counted a move of vdd/2 either way until this change.

A width is the time between two crossings of vdd/2. The pulse deck counts the crossings of both waveforms
over the whole run, and a waveform that crosses more than twice fails the job (``tests/pulses.rs``, a
second current pulse that makes the output cross four times). Playback counts them again and calls such a
strike a miss.

Pulses and broadening
---------------------

The pulse stages run after the critical-charge stages, in one ngspice session a cell (``decks/pulse.sp``
and ``decks/pulse_case.sp``). Every row of a case that upset is struck at each ratio of the case's ratio
axis, Q = r times the row's critical charge, with inv_1 on the struck output driving a second inv_1. For
each strike the deck first reads the extreme and the last value of the struck output and of the next
stage's output, and only then measures the crossings of vdd/2 whose existence the extremes show. The
struck output must cross (r is above 1), or the job fails. A next stage that does not reach vdd/2 has
filtered the pulse: the row is ``filtered`` with pw_next_ps = 0 and the level it reached in
``next_extreme_v``. The stop time is the critical-charge deck's, and a strike whose output or next stage
has not come back by then is run again with the stop doubled, at most twice, before it fails the job as a
pulse that crosses once. The pulse deck steps at most 1 ps, where the critical-charge deck steps at most
2 ps, because the next stage's width near its filtering edge moves by several picoseconds with the step.

A row whose charge would pass 10 pC, the strike model's limit, is written as ``ceiling`` and not struck, so
the upper ratios of the steepest inner-node case stop at its heaviest loads. Rows at a ``none`` load are
``none``, and a masked case has ``masked`` rows, so every row of the critical-charge table has its pulse
rows. The broadening factor of a load is the widest next-stage pulse over the widest output pulse of its
strikes, and ``largest_ratio`` says up to which ratio they reached.

Refinement follows the architecture's rule on both axes of a case's table. The ratio axis is refined first:
each interval's midpoint in ln r is struck at every load, and the midpoints that miss linear interpolation
in ln r by more than half the bound join the case's axis, worst first, at most three a case over two passes.
The next stage's width is judged there only where both ends and the midpoint pass the next stage. Then each
inner-node case, whose load axis may gain points of its own, gets the midpoint of every load interval with
its critical charge and pulses, and up to three loads a case over two passes where a width misses linear
interpolation in load. Such a load is a row of the critical-charge table too. Output-node cases keep the
cell's one sidecar axis.

Playback of the pulse tables rides on a critical-charge playback. At each point one third into a load
interval whose two rows are charges, the pulse bench bisects the critical charge afresh, and the pulses are
struck at ratios of it. Each cell has two signoff benches: ``playback_qcrit_CELL`` replays the
critical-charge table (``feqcrit playback --tables qcrit``, which reads the Liberty and that table alone),
and ``playback_pulse_CELL`` the pulse and broadening tables (``--tables pulse``, which reads all three and
the Liberty). The points that anchor strikes are so bisected in both benches. A fault copy whose row
judges the critical charge then builds and replays that table alone, and cannot fail its row on a pulse
table that it never built (design review, finding 24). Using the fresh
charge and not the table's interpolated one judges the pulse table on its own claim. Near r = 1.1 the
output's width rises by 150 to 1600 ps per unit of ln r, so a 2% error of the interpolated critical charge,
well within its own bound, would alone move a pulse by more than the pulse bound. The targets are:

.. list-table::
   :header-rows: 1

   * - target
     - where
     - compared with
   * - cell
     - one third into a (load, ln r) cell whose four rows were struck
     - pw_out_ps bilinear in load and ln r; pw_next_ps the same where all four corners pass the next stage
       or all four are filtered, and at most the widest corner where they differ (the header says so)
   * - edge
     - a struck row next to one of the other kind (filtered against pulse), at its own load and charge
     - both widths of the row, so a row written ``filtered`` that is not fails
   * - interval
     - one third into a load interval whose broadening rows share their largest ratio
     - bf linear in load, against the fresh widest pulses over the case's ratios up to that ratio
   * - row
     - a broadening row that no interval judges, at its own load with every charge up to its
       ``largest_ratio`` that the pulse table struck, listed rows included
     - its bf

Each case's points and strikes are a deck of their own, and the decks of a cell run side by side. The bound
of a width is the larger of 5% of the fresh width and 2 ps, that of the broadening factor 5% of the fresh
factor. ``pulse_points`` and ``bf_points`` count the decided targets, and their shortfalls the
targets of the written tables with no decided point. A point whose fresh bisection did not converge
decides nothing. The minimum counts in ``signoff/feqcrit.toml`` are the counts of the tables written in the
run named below, so a change that turns rows into ``ceiling``, ``none`` or ``listed`` fails them.

What misses, and why
~~~~~~~~~~~~~~~~~~~~

Most misses are the next stage's width just above its filtering edge. There the next stage's output only
just passes vdd/2, and its width rises from zero much faster than linearly in ln r: on inv_1 at 8.4 fF
(!A, Y, negative) it is 0 at r = 1.25, 28 ps at 1.37 and 119 ps at 1.5. Three ratio points a case cannot
follow an edge that moves across the whole load axis. The others are output widths of the inner node
a_68_297 of lpflow_inputiso1p_1 at light loads. Each row that such a claim rests on is listed in
``signoff/pending`` with the worst error of its claims and written as ``listed``, with no values, so no
interpolation reaches it. The other rows keep their claims.

Keys of the open items
----------------------

signoff reads every row of ``signoff/pending`` whose name is a configuration's name as one of its own
items, and refuses one whose check is not one of its checks. The architecture's key
``feqcrit:set:CELL/CORNER/WHEN/NODE/POLARITY`` is therefore written ``feqcrit-set:CELL/...``, and parts
not built yet are keyed ``feqcrit-unbuilt:ITEM``. Timing groups left out of the Liberty are keyed
``feqcrit-liberty:CELL/CORNER/PIN/TIMING_TYPE``. These three kinds of row are the project's own, and
the guard lets them stand.

``feqcrit pending-guard`` fails on every row that holds one of signoff's checks open under a
configuration's name, whether it names the check or reaches it with a ``*``. The checks of kind models are
lock, logic, liberty, arcs, reference, spec (playback and timed paths alike), rebuilt, goals and faults.
Without the guard a fault that no longer fails, or a committed table that no longer matches the build,
would end in SIGNOFF OPEN with exit 0, and CI would stay green. Two kinds of row may stand. A row whose
reason starts with ``tool:`` says that signoff itself is wrong, which is signoff's convention for it. A row
``feqcrit:liberty:CELL/CORNER/present`` or ``feqcrit:liberty:CORNER/present`` leaves a cell or a corner
out of the Liberty, as signoff's models page allows, and is written without a ``*``. The error lists every
refused key and says whether it holds an accuracy gate (arcs, reference or spec) or another check.

Bisection limits
----------------

The bracket doubles at most 8 times and never past 10 pC, and the bisection stops below 0.2% of the
bracket's top or 0.01 fC, or after 24 steps. The deck prints whether the last bracket met its tolerance, and
a bisection that stopped on its step count instead fails the job with the case and load named. With the
default tolerances that never happens, since even a 10 pC bracket reaches 0.01 fC in 20 steps.
``tests/limits.rs`` shows each limit with a case just inside and one just past it, on inverters whose
output is held by a resistor (``tests/cases/limits.spice``) and on inv_1 with the step count set to the
steps a case needs and to one fewer.

Time step of the critical charge
--------------------------------

The critical-charge transients step at most 2 ps. That is fine for most cases, but where the output's peak
hardly moves with the charge, millivolts decide the upset and the step decides the charge. The case
(!A&!SLEEP, a_68_297, negative) of lpflow_inputiso1p_1 at 0.1304540 pF, next to the load where it stops
upsetting, moves X's peak by about 1 mV over 500 fC. Its row held 8327.98 fC, where a bisection at 2 ps
from another bracket gives 9162.7 fC and bisections at 1, 0.5 and 0.25 ps give 8804.8, 8935.5 and
8914.5 fC (``tests/second_simulation.rs``, the_last_inner_row_agrees_with_a_step_converged_bisection).

So each charge is checked once its bisection has converged. The case block strikes a tenth of the bound (5%
or 0.5 fC) above the charge and a tenth below it, at half the step. Above must upset and below must not, and
then halving the step moves the charge by less than a tenth of its bound, so the charge is written. Where a
check fails, the charge is bisected again at the half step, from what the checks found, and checked at half
of that. The last check runs at 0.125 ps, after a bisection at 0.25 ps. A charge that still fails there
fails the job, as does a check that upsets below and not above, since the case is then not monotonic in
charge. A ``none`` is checked at its largest charge at half the step, and bisected at that step if it upsets
there. Every critical-charge stage uses the same case block, so the passes, the bisection on load, the own
points and the load midpoints are all checked. The deck echoes the step at which each charge was found, and
the stage's report counts the charges bisected again. The table still holds the top of the last bracket,
a charge seen to upset at that step.

On the sample ``ci`` 12 charges were bisected again (``make lib SAMPLE=ci`` at 8585f60): four of that case,
whose last row is now 8876.65 fC, 0.09 of the bound from the test's step-converged 8914.55 fC, and eight of
lpflow_isobufsrc_4's (A&SLEEP, a_419_21, positive), which moved by up to 1.1%. That case drives the node
far past the rail (see Masking and the direction of an upset). The other rows of the a_68_297 case start
their brackets from a moved charge and moved in the fourth digit. Its own points are now 0.0425282 and
0.1223840 pF in place of 0.1143140 and 0.1291090 pF. The check does not make playback's own bisections,
which step at 1 ps, any finer.

Playback counts
---------------

The two benches bisect to different ends. A pulse strike near r = 1.1 needs its anchor to 0.05%, so the
pulse bench brackets each anchor as characterisation does, from the load's charge at vdd doubled upward,
and halves the bracket to 0.05%. The critical-charge bench only judges the charge against its 5% bound, so
it starts 5% either side of the table's value, simulates both ends, widens the bracket where an end does
not hold, and stops at 0.25%, a twentieth of the bound. A fault that moves the table far still gets its
fresh charge, since a bracket whose ends both upset is bisected down from zero, and one whose ends both
pass doubles upward. ``tests/bracket.rs`` replays one interval of inv_1 with the table's charges, 30%
above them and 30% below, and the three fresh charges agree within 0.5% (13.0018, 13.0151 and 12.9906 fC). On playback_qcrit_inputiso1p_1 of the sample (eight cases) this cut the transients from
1089 to 640, and its ratio moved from 0.535 to 0.513 (signoff run on 1833d07 and signoff sim on
8fb28a1).

Playback prints ``qcrit_points``, the points where a fresh critical charge was compared with an
interpolated table value, and ``qcrit_shortfall``. The shortfall is counted target by target: every
interval between two rows of a case, every ``none`` row and every masked case that the written table holds
is a target, and the shortfall is the number of targets with no decided point. A playback bisection that
runs out of steps decides nothing, and a decided point that the table does not call for fails the bench, so
an extra point cannot make up for a missing one.

The latch
---------

lpflow_inputisolatch_1 is transparent while SLEEP_B is 1. Its ``[[cell]]`` entry gives ``function = { Q =
"IQ" }`` and ``latch = { data_in = "D", enable = "SLEEP_B" }``, the Liberty's own names, and the Liberty
writes the ``latch ("IQ", "IQ_N")`` group with SLEEP_B as a clock pin.

**States.** With SLEEP_B = 1 the latch has one state for each value of D. With SLEEP_B = 0 its loop has two
stable solutions, so the stored value is part of the state and ``when`` carries it under the output's
name, as the kit's Liberty does: !D&!SLEEP_B&!Q, !D&!SLEEP_B&Q, !D&SLEEP_B, D&!SLEEP_B&!Q, D&!SLEEP_B&Q and
D&SLEEP_B. A holding state is written in every transient that uses it. SLEEP_B starts high with D at the
stored value, so the first operating point is the open latch's and unique, falls at 20 ps, and D moves to
the state's value at 220 ps. The strike comes 500 ps later than the configured time, and the deck fails
the job when Q is more than 10% of vdd off its level 2 ps before the strike. Open states have no write
phase and strike at the configured time.

The probe reads a holding state at the end of that write phase's transient instead of from ``op``, and
forces each node through a switch that closes only after the write, since a node forced from time zero
would write the latch through it. AC analysis needs a unique operating point, so a holding state takes
its nodes' capacitance, which only starts the bracket, from the open state that passes the same value.

**Upsets and flips.** The upset rule is the other cells': Q moves by more than vdd/2. In a holding state
an upset of a node of the loop never comes back, so the critical-charge deck decides it at the first stop
time without doubling. In the pulse table a holding state's strike is a ``flip`` when Q sits within 10% of
vdd of the far rail and has moved less than 2% of vdd over the last tenth of the run, so it needs no longer
run. Otherwise the stop is doubled as in the other cells, and an output still across after two doublings
but short of the far rail fails the job. A strike on Q itself, which lies outside the loop, comes back
like a logic cell's pulse (``tests/latch.rs``). A broadening row whose strikes all flipped is ``flip``.
Playback replays a cell whose four corners flipped one third into it, and the fresh strike must flip too,
by the same settled-at-the-far-rail rule written again in the playback deck; an output that crossed once
but never settled there fails the cell.

**Timing.** D to Q is the combinational arc of the open latch. SLEEP_B to Q (``rising_edge``,
``non_unate``) has a deck of its own (``decks/liberty_edge.sp``): the latch closes holding 0, D rises,
SLEEP_B opens with the grid's transition and Q rises, then the same with the values exchanged, Q checked
before each edge. SLEEP_B's capacitance is measured with SLEEP_B starting high for the same reason as the
write phase. setup_falling, hold_falling and min_pulse_width follow the architecture's definitions in one
session (``decks/constraint*.sp``), each by bisection to 1 ps. A setup trial passes only if Q also stays
within 10% of vdd of the new rail to the end of the run: at 0.01 ns of SLEEP_B, 1.5 ns of D, D rising and
an offset of 167 ps, Q crossed 50% in time and then fell back to 0 V as the latch closed.

The setup and hold tables are 3 by 3 as the architecture says, on 0.01, 0.1225 and 1.5 ns of each
transition. ``tests/setup_hold.rs`` checks capture just outside and failure just inside the interpolated
value, with a margin of max(5%, 2 ps) plus the 1 ps resolution, in a deck of its own. It holds off the grid
in the first intervals and misses in the last interval of D's transition, because setup against D's
transition is concave (at 0.0475 ns of SLEEP_B: -37.6, -5.4, 36.4, 70.8, 107.4, 132.3 and 155.8 ps at
0.01, 0.122, 0.3, 0.5, 0.8, 1.1 and 1.5 ns of D). So setup_falling and hold_falling are left out of the
Liberty and listed on ``signoff/pending`` with their errors, the build does not characterise them, and the
last-interval test stays in as an ignored, listed miss. The same test characterises them for itself.

The pulse width of SLEEP_B is refined on its axis as every pulse width table is (see The flip-flop). The
three base points missed the midpoint at 0.8112 ns by 1.7 times the bound (253.7 ps interpolated against
277.4 ps), so the written table holds 0.01, 0.1225, 0.8112 and 1.5 ns (``make lib SAMPLE=ci`` of issue
35). ``tests/setup_hold.rs`` checks the written table one third into its first and last intervals.

**Masking.** The DC masking test forces a node 0.7 V past the rail, where a strike clamps it at its
junction, in the probe and in playback. Forced only to the rail, a_381_47 of the latch (!D&!SLEEP_B&!Q)
looked masked, yet driven below ground it turns on the transmission nFET that holds the latch closed, and a
strike of 52 fC flips it. Four of the latch's cases changed this way.

The flip-flop
-------------

dfxtp_1 takes D at the rising edge of CLK. Its ``[[cell]]`` entry gives ``function = { Q = "IQ" }`` and
``flop = { next_state = "D", clocked_on = "CLK" }``, and the Liberty writes the ``ff ("IQ", "IQ_N")``
group with CLK as a clock pin. It has no strike cases, since the capture bench strikes the net that drives
D, so it is not probed and has no critical-charge or pulse rows.

With CLK low the operating point leaves the second stage's loop unset, so every flop transient starts with
a warm-up edge that writes a known value. CLK to Q (``rising_edge``, ``non_unate``,
``decks/liberty_flop.sp``) then takes two more edges: D rises, the second edge gives Q rising, D falls,
the third gives Q falling, with Q checked before each edge. The largest load is found by the same secant
search on those two transitions with the slowest CLK ramp (``decks/pins_maxcap_flop.sp``). CLK's and D's
capacitance are measured with the other pin low.

setup_rising and hold_rising follow the architecture's definition, the offset at which the CLK-to-Q delay
grows by 10% over its long-margin value, and each trial must also leave Q within 10% of vdd of the new
rail at the end of the run. Setup moves D once, at the offset before the sampling edge. Hold writes the
old value, moves D to the new one long before the edge and back at the offset after it, so the move back
is the constrained transition (``rise_constraint`` is D rising after the edge). min_pulse_width has both
groups: ``rise_constraint`` is the narrowest CLK high pulse and ``fall_constraint`` the narrowest low pulse
after which Q takes the new value within 110% of a wide pulse's delay, the wider of the two D values at
each transition. CLK stays low for at least 1 ns after every ramp before the sampling edge. With a shorter
low time the first stage had not yet taken D, and setup came out as that low time: 534 ps at the fastest
point with D falling, where it is 114 ps with 1 ns.

The pulse width tables depart from the architecture's 3 by 3 constraint tables. Each is refined on its
related transition by the rule of the Liberty's delay tables: the first pass bisects the base points
0.01, 0.1225 and 1.5 ns and the two midpoints, each midpoint that linear interpolation misses by more than
half the bound (5% or 2 ps) joins the axis, worst first, the midpoints of the intervals that a new point
bounds are bisected in the next pass and judged the same way, and a table gains at most three points in
two rounds. The high and the low pulse each have an axis of their own and write it as their ``index_1``,
under a template named for its size (``feqcrit_constraint_6``). With ``make lib SAMPLE=ci`` of issue 35
the high pulse holds 0.01, 0.0662, 0.1225, 0.4669, 0.8112 and 1.5 ns and the low pulse 0.01, 0.1225,
0.4669, 0.8112 and 1.5 ns. Their base points are bit-equal to the 3-point tables before, which missed at
0.8112 ns by 3.04 (high, 320.3 against 377.8 ps) and 1.87 (low, 592.7 against 653.8 ps) times the bound.

setup_rising and hold_rising stay 3 by 3, and they miss between their points. A run of 8491d8e's
constraint decks with the transition axis set to 13 points (0.01 to 1.5 ns, with 0.0662, 0.467, 0.8112,
1.0, 1.156 and 1.328 ns among them; a change not kept in the repository, 2026-12-22) gave both tables of
both D edges at 169 points. Both curve strongly in CLK's transition (setup with D rising at 0.01 ns of D:
73.6, 55.7, 35.4, 14.1, 2.2, -7.7 and -5.7 ps at 0.01, 0.053, 0.1225, 0.2823, 0.467, 0.8112 and 1.5 ns of
CLK), and near zero the 2 ps floor is the bound. Read with a local cubic through the four nearest of its
points (a short script, not kept), that run put the worst midpoint of the four tables at 2.2 times the
bound for the best common axis of 6 points, and at 1.6 times for 7, 8 and 9 points, the rest between
0.1225 and 0.2823 ns of CLK, where the run had no point. A table that holds would need 10 or more points
on each axis, about 100 bisections of about 3 s a table, about 1,200 core-seconds a build against about
110 for the 3 by 3 tables. So both groups are left out of the Liberty and listed on ``signoff/pending``
with their errors, as the latch's are, and the build does not characterise them. The Liberty's second
comment line names every group that is left out, so a reader sees that OpenSTA checks no setup or hold at
D.

``tests/flop_constraints.rs`` checks the Liberty in a deck of its own with piecewise-linear sources: one
margin (5% or 2 ps, and the 1 ps resolution) outside the value Q takes the new value within 110% of the
long-margin delay and ends within 10% of vdd of the new rail, one margin inside it does not. For
min_pulse_width it checks the committed sample at the fastest point, at the point one third into and the
midpoint of every interval, and at the two midpoints of the base axis, with both D values; the table holds
the wider of the two, so only one must fail inside. Every point holds. Run on the 3-point sample before
the change, the same test bisected the two misses at 0.8112 ns afresh to 377.8 and 653.8 ps, the values
that the characterisation gives there. Its setup and hold test characterises the 3 by 3 tables with the
product's decks and checks the midpoint of every interval on either axis and on both, 16 points a table,
where 33 of the 64 miss, worst setup_rising with D falling at 0.8112 ns of CLK and 0.0662 ns of D, 33.0 ps
against a fresh 1.1 ps, 15.9 times the bound. That test is ignored as the listed miss, and a test that
runs in CI fails if the sample writes either group without it holding at every such point, or leaves one
out that ``signoff/pending`` does not list.

A flop's constraint transients step at most 5 ps, where the latch's step 2 ps: on the nine setup points of
D rising, 5 ps left eight bit-equal and moved one by 0.59 ps, inside the 1 ps resolution, in 56% of the
time. Its delay transients settle for three output transitions after a hold of 500 ps in each of the
three clock periods, where the other arcs settle for six. The delay transients keep their step of a
fortieth of the expected output transition: twice that moved the flop's delays by up to 2.1% (19 ps).

Each constraint kind and D edge is a job of its own (``constraints-setup-rise`` and so on), for the latch
too, and the Liberty runs one job an arc, so the long jobs share the cores. Each point of a block is its
own loop of transients, so the values do not depend on how the points are split into jobs.

Capture bench, window and nominal width
---------------------------------------

The capture bench follows the architecture: inv_1 drives D to the data value from its own extracted
netlist, a capacitor sets the D net's load, the clock is a ramp of 20 ps (20% to 80%) from its inactive
level, and a strike on D of the polarity that flips it makes the transient. Q is judged at the sampling
edge plus four times the clock-to-Q delay that our own Liberty gives at a 20 ps clock and the least load
(1162 ps for dfxtp_1 at tt). The loads are inv_1's Y axis above the D pin's capacitance, led by the D pin
alone (1.8294 fF for dfxtp_1). Each (cell, data value, load) is one job, one ngspice session driven over a
pipe (``src/session.rs``): feqcrit sends ``alter`` and ``tran`` lines and reads tagged values back, so the
search itself is Rust code (``src/set/window.rs`` and ``find`` in ``src/set/capture.rs``) that the tests
drive with a capture oracle. A run folder holds the deck and ``search.txt``, the search's settings with a
hash of its code, so a changed delay, ratio axis or search is run again rather than reused.

A flop's slave keeps the previous cycle's value, and with CLK low the DC point leaves its loop at whichever
solution ngspice finds. So every capture run of dfxtp_1 first stores Q by a warm-up edge: a clock pulse
in series with the sampling edge's source rises at 20 ps and stays high for two clock-to-Q delays, and
where Q is to hold the opposite of D, inv_1's input steps one clock-to-Q delay after the warm-up edge, so
D reaches its value while the master is closed. A run with no strike measures when D is back within 10%
of vdd for good and Q rests at the stored level, and the earliest strike comes 20 ps after that. Every
capture run then checks there that the clock is at rest, D at its value and Q at the stored level. The
latch is transparent before its falling edge, so Q follows D and its runs have no warm-up, as before.

The sampling edge sits at a fixed time in every run and the strike moves. The edge is placed after a
lead equal to the time D takes to come back within 10% of vdd after the largest charge of the phase, plus
two clock-to-Q delays, and every run checks at t = 0 that the clock is at rest. A span that touches the
earliest strike time, or the latest one (one clock-to-Q delay after the edge), fails the job.

A job first doubles the charge from C·vdd until D's pulse is wider than half a clock-to-Q delay, and
sweeps that charge over the strike times in 64 steps; each span's edges are bisected to 1 ps. The minimum
is then bisected on charge to 1%, each trial tracking the span from the least captured charge so far: the
old centre first, then the old span scanned from its late edge, then both edges bisected to 1 ps. The scan
steps 4 ps. The span opens steeply above the minimum, so a span narrower than 4 ps lies within a fraction
of the 1% charge bracket, and on the test's oracle a 4 ps scan finds the same minimum within its tolerance
as a 1 ps scan (``set::window::tests::a_coarser_scan_finds_the_same_minimum_within_its_tolerance``). The
windows are found by tracking from the minimum's span, never by a sweep. A window holds one span, so at
the largest ratio the job sweeps the 64 strike times once more, outside the tracked span, and fails where
one of them is captured, naming both (``set::window::tests::a_second_span_at_the_largest_charge_fails_and_one_span_passes``).
Before this check the job kept the widest span of its first sweep and tracked only that one, while the
header called wov_ps the total length of the spans.

The search takes Q at the opposite of D, the case that the architecture calls the worse, and then checks
Q already at D at each load: at the least captured charge no strike within the span and 16 ps either side,
1 ps apart, may be captured, and its window at the largest ratio, from a sweep of its own, may not be
wider by more than two resolutions, one for each edge. Where the check fails, both are searched and the
worse is written: the lower least captured charge with a window at the largest ratio no narrower, or the
wider window where both charges agree within the 1% bracket. Where neither is the worse on both counts
the job fails, since one row cannot say both. The capture table's ``previous`` column names the value
written (``opposite``, ``same``, or ``transparent`` for the latch), and the window rows come from the same
search (``set::capture::tests::a_worse_other_previous_value_is_searched_and_written``).

The window's ratio axis is 1.1, 1.5, 2, 3 and 5 times the load's least captured charge, and the window
is read linear in load and in ln(ratio - 1): a span opens with the logarithm of the charge above the
least captured one, steeply near 1.1, so ln(ratio) bent the first interval. Every job also strikes the
midpoints of the intervals in ln(ratio - 1) and the midpoints of their halves, and refinement runs the
architecture's two passes on those: a midpoint joins the axis of its cell and data value, at every load,
where linear interpolation misses it by more than half the bound at some load, and the second pass looks
only next to the points that the first added, three points at most in all. Read in ln(ratio), the whole
build's playback at 37b801f missed one third into the first interval at three points, by up to 1.24 of
the bound (dfxtp_1 with D at 0 at 1.98 fF), and one pass of refinement had spent its three points
elsewhere. Offline, on the windows that the whole build's jobs struck at 0553492, the two passes in
ln(ratio - 1) leave every struck ratio off the axis within 0.50 of the bound, against 1.29 in ln(ratio).

The least captured charge and the nominal width are read linearly in load. After the searches on the
load axis, a search of the least captured charge alone runs at each load interval's midpoint, and the
midpoint joins the table, with a full search of its own, where either value misses the interpolation by
more than half its bound (5% or 0.5 fC, and 5% or 2 ps). Two passes add three loads at most to each cell
and data value, and the second looks only next to the loads that the first added
(``stage::capture::tests::capture_loads_are_added_where_the_charge_or_the_width_misses_its_midpoint``). A midpoint
that still misses is printed at the end of the characterisation, and a data value whose rows miss in
playback is listed on ``signoff/pending`` as ``feqcrit-capture:CELL/CORNER/dDATA/capture``, which leaves
its capture rows and its windows out.

The minimum capturable width at a load is D's width at vdd/2 after the least captured strike with the
clock held at rest. The strike drives D past ground (by 0.6 V at the least charge of dfxtp_1 at
1.8294 fF, 1.2 V at five times it), and the sampling aperture narrows as it does, so the window at twice
the least charge is not D's width less the minimum width (``tests/capture.rs``, a listed miss). From 2 to
5 times the charge the window grows by about the width's growth, within the test's tolerance of 3 ps and
a quarter of that growth. The tables also carry D's height, since the thesis takes a pulse of fixed
height vdd. Two decks written apart check the sample's row at the lightest load with D at 1
(``tests/capture.rs``): one strikes D with the clock at rest and compares D's width and height at twice
the least charge, and one stores Q by a warm-up edge of its own and strikes at the row's charges and
times: the least captured charge at the middle of its span is captured, the greatest uncaptured charge at
the middle and 4 ps either side is not, and at the ratio-2 window strikes 2 ps outside either edge are not
captured and 2 ps inside are.

Playback (``feqcrit playback --tables capture``) runs a fresh search one third into each load interval of
each data value, in a deck of its own on signoff's models and netlist, with the previous value that the
rows name (both where the two rows differ, the worse kept), and compares the least captured charge
within 5% or 0.5 fC, the nominal width within 5% or 2 ps, both interpolated linearly in load, and the
windows at ratios one third into each interval of the axis in ln(ratio - 1), interpolated in load and
ln(ratio - 1), within 5% or 2 ps. It sweeps its largest window's charge outside the tracked span as the
characterisation does. It reuses the search of ``src/set/window.rs`` and writes its own bench: the strike,
the clock and its warm-up, the judging rule and the pulse measurement, whose run must reach its stop time
with D crossing vdd/2 twice or not at all. The fresh least charge starts from the table's, interpolated
with its span (``early_ps`` and ``late_ps``) one third into the interval: the top of the bracket, 2.5%
(half the charge bound) above the table's charge, is tracked from that span, and the bottom, 2.5% below,
from the top's span, both run; an end that the table puts on the wrong side is widened by doubling its
distance from the table's charge until it is right, and the bracket is then bisected to 1% as before
(``window::minimum_near``). A table whose span lies where nothing is captured widens the top until the
charge steps run out and fails. Before issue 25 the search swept every strike time at twice the table's
charge and halved down from there: on the test's oracle (``set::window::tests::a_search_from_the_known_least_charge_agrees_with_the_cold_search_in_fewer_runs``)
the new start takes 51 runs where the sweep and halvings took 140, for the same charge within 1%, and on
the sample's point between its two loads with D at 1 (``capture_folders::playback_replays_a_least_charge_between_the_sample_rows``,
16 sweep steps) 85 runs and 25 s where the old search took 103 runs and 33 s. The old start also
returned the table's charge wherever 0.8% below it was not captured, so its charge figure read 0 or
about 0.15; the new bracket lies across the table's charge, and the figure resolves the 1% bracket, a
fifth of the bound. Each point prints a line as its search ends.

The expected counts come from the written tables: each data value that the window table's ``ratio_axes``
line names has its capture rows' load intervals, and as many windows as those intervals times the
intervals of its axis, less exactly the data values whose windows or capture rows ``signoff/pending``
lists. The tables' ``left_out`` lines must name exactly those, so a table written against another list
fails the bench, and a window row deleted from the table is a shortfall
(``playback::capture::tests::deleted_window_rows_leave_a_shortfall``). The pending guard refuses a
``feqcrit-capture`` row that no ``left_out`` line names, unless the capture table's
``capture_not_sampled`` line names its search as left out of the sample.

Jobs and the bracket
--------------------

Each critical-charge job is one ngspice session a case, in ``qcrit-*/cK``, as the pulse jobs are; the
session still loads the models once and loops over its loads with ``alter`` only. One session a cell had
made the latch's 27 cases a single job of about 8 minutes while other cores waited. A session takes its
loads heaviest first, and each bracket starts from the charge that the heavier load upset at, or from the
load's charge at vdd where it did not. (D&SLEEP_B, a_193_47, negative) of the latch needs about 4 pC at
every load; started from the light loads' own charge at vdd, 8 doublings stopped short of it and the job
failed on "no upset at the smallest load".

Against the committed table of 24be295 (three cells, each bracket started from the load's own charge,
the masking test at the rail), the 118 charges that both tables hold differ by 0.16% at most, 20 of them
bit-equal, and every masked and ``none`` row is the same: within a tenth of the bound (build of
2026-12-20, every case).

Issue 25 tried brackets started from a guess, as playback's critical-charge bench starts them: the case's
charge read between the nearest bisected loads either side, or extrapolated in load from the session's
two heavier loads that upset, with both ends 2.5% either side run and widened by doubling. On inv_1's
(!A, Y, negative) at six loads it took 54 transients against 66, and 35 against 55 at the five
midpoints, with every charge within 0.13% of the cold search (tests/warm_bracket.rs at 788c2ec). But a bracket that ends elsewhere within
the same 0.2% tolerance moves the pulse rows struck at 1.1 to 1.37 times the charge by about five times
as much: in the sample ``ci`` (.ci/run at 788c2ec against d305c3a, 2026-12-21) the 156 critical charges
moved by at most 0.029 of their bound, but 42 width figures of the 1482 pulse rows moved by more than a
tenth of theirs (at most 0.161), one next-stage width at the filtering edge of lpflow_clkinvkapwr_2
(!A, Y, negative) at 9.63 fF and r = 1.369 went from 5.018 ps to filtered, and playback_pulse_isobufsrc_4
failed at 1.0098 of the bound on (A&!SLEEP, X, negative) at 54.98 fF and r = 1.41, where the table's
next-stage width interpolated from r = 1.369 fell from 199.8 to 199.1 ps against 209.7 ps fresh (0.94
of the bound before). So the lever was taken out again and the brackets start as before; it waits for
an anchor that ends at the same charge whatever the bracket, or for issue 17's pass charge, which takes
the next stage's widths off the r axis.

What issue 25 keeps strikes less and leaves the tables as they were: ``feqcrit characterize feqcrit.toml
--corner tt --sample ci`` at af1e909, over the run folders of .ci/run at d305c3a, wrote the five committed
samples and the pulse table byte-equal to that run's. The midpoints of a case whose budget
of added points is spent are no longer struck, since refinement could keep none of them: the pulse
stage's ratio midpoints after its budget of three ratios
(``stage::pulses::tests::a_spent_budget_strikes_no_midpoint_and_keeps_the_axis``), and its load
midpoints, with their critical charges, after three added loads. Each arc's Liberty points run in two
jobs of about half each, so that a cell with slow arcs, the latch above all, no longer ends a pass on one
job alone (``stage::liberty::tests::each_arc_splits_into_two_jobs_that_keep_every_point_once``).

The fixed sample ``ci``
-----------------------

With six cells the whole build took about 10,250 core-seconds of characterisation (the latch 8,026, most
of it in its pulse stages), and the playback of lpflow_isobufsrc_4 alone 615, against 5,400 core-seconds
for all of CI in 45 minutes on 2 cores. So ``make test`` builds the fixed sample ``ci`` of
``feqcrit.toml``: every cell's Liberty, every case of inv_1 and lpflow_clkinvkapwr_2, and only the cases
that its ``[[sample]]`` entries name for the other four. These are four of the nine cases of
lpflow_inputiso1p_1, the two output-node cases and the two masked cases of lpflow_isobufsrc_4, the two output-node cases of
lpflow_clkbufkapwr_8, a node of the latch's loop at each stored value, (!D&!SLEEP_B&!Q, a_476_47,
negative) and (!D&!SLEEP_B&Q, a_476_47, positive), which the latch fault moves beyond the bound, and the
latch's Q holding, (!D&!SLEEP_B&!Q, Q, positive). Every strike of the two loop cases flips the latch,
while a strike on Q, which lies outside the loop, comes back as a pulse, so this case gives CI pulses
and broadening points of the latch to replay. They were the two
cheapest of its six Q cases in the whole build. The latch fault's copy builds the sample ``feedback``
instead, the two loop cases alone, since its row judges only their critical charge. Of
lpflow_inputiso1p_1 the sample keeps two of the four a_68_297 cases, (!A&!SLEEP, a_68_297, negative) and
(!A&SLEEP, a_68_297, positive), and the two X cases that polarity_swapped exchanges, (!A&!SLEEP, X,
positive) and (A&!SLEEP, X, negative). It leaves out (!A&SLEEP, a_150_297,
positive), which upsets only past the clamp and whose pC-scale bisections cost about 150 core-seconds of
playback in CI and as much again in the polarity_swapped copy, and the two X cases that SLEEP holds high,
(!A&SLEEP, X, negative) and (A&SLEEP, X, negative). Those two were left out in issue 16, when playback was
split into two benches a cell and CI took 2990 s on 2 cores (run on 14bdffe); they cost about 110 s of
its sign-off. In issue 9, when dfxtp_1 and the capture tables took CI to 2836 s (run on 37b801f) and still about
2770 s after the flop's decks were made cheaper (run on 3230199), the sample left out (A&SLEEP, a_68_297,
positive) and (A&!SLEEP, a_68_297, positive) of lpflow_inputiso1p_1, about 60 core-seconds of the build
each and their shares of the two benches, and the latch's Q open, (!D&SLEEP_B, Q, positive), about 50
core-seconds and its shares; the kept cases of each kind stand for them. The minimum counts of those
benches hold the points that ``signoff sim`` of the benches replayed on the smaller sample (at 3230199 with this change): 313 pulse and 42 broadening points
of lpflow_inputiso1p_1, and 18 critical-charge, 117 pulse and 6 broadening points of the latch. The
critical-charge bench of lpflow_inputiso1p_1 replayed 43 points, above its minimum of 29. Of the capture
tables CI builds dfxtp_1 with D at 1 at the two lightest loads, 1.8294 and 2.2766 fF, and none of the
latch, whose tables the whole build writes. ``make`` builds
every case, and ``make signoff`` after it judges the whole build; the figures below name which build they
come from. Every sidecar header names the sample and the cases it left out (``not_sampled``), and the
pending guard accepts a listed row of such a case, since the whole build writes it. A job that builds
and signs off every case on each merge is an open row of ``signoff/pending``.

Faults
------

The four faults are patches in ``tests/faults/``, planted by signoff in a copy of the project. Each is built
there with ``make lib CELLS=...``, which characterises only the cell whose row must fail and the next
stage, on the cases that the row judges: the sample ``ci`` for lpflow_clkinvkapwr_2, ``swap`` (the two X
cases that polarity_swapped exchanges) for lpflow_inputiso1p_1, and ``feedback`` (the two loop cases)
for the latch. Every row that a fault fails is a critical-charge row, so each copy builds with
``TABLES=qcrit`` (``--tables qcrit``): the pins, the delay and slew grid and the critical-charge table,
without the latch's constraints, the pulse stages, the load points that the pulse stages add to an
inner-node case, and the pulse and broadening tables. The row's bench, ``playback_qcrit_CELL``, reads
the Liberty and the critical-charge table and nothing else. ``playback::inputs`` opens the files of
``Part::reads`` and no others, ``characterize`` names its outputs from ``Tables::written``, and
``tests/fault_inputs.rs`` checks for each ``[[fault]]`` that the first list lies within the second, that
the build characterises the bench's cell, that its sample is in the configuration and that the bench
prints the row's figure. A ``--tables qcrit`` build removes the pulse and broadening tables of an earlier
build from the output folder once its own files are written, since they no longer match its critical
charge; the Liberty and the critical-charge table name the option in their command line. Without the
faults' patches, each copy's build and bench met their ratio row on 1833d07 (``make lib ... TABLES=qcrit``
and ``signoff sim`` of the row's bench, on 2 cores): 0.0627 for the latch's two loop cases, 0.1346 for
the two X cases of lpflow_inputiso1p_1 and 0.094 for lpflow_clkinvkapwr_2, so a patched copy fails its
row on the patch's values and not on the narrower build. signoff runs two copies side by side on 2 cores, so the
latch's copy, the longest, comes first in ``signoff/feqcrit.toml``. In ``.ci/run`` on a2bbecb the four
faults took 760 s, of which the latch's copy ran for about 9 minutes, 210 s of it in the constraints,
and the polarity copy for 8, most of it replaying all eight cases of lpflow_inputiso1p_1. Characterising a cell reads no other cell's netlist but the next stage's, so the copy writes that
cell's rows as the main build does. latch_feedback_length doubles the drawn length of the two devices of
the latch's feedback inverter gated by a_629_21 (X4 and X8 of the extraction) in the netlist that
characterisation reads, while playback reads signoff's own. The kit bins special_nfet_01v8 for 0.15 to
0.18 um only, so a device at 0.3 um has no model; each of the two becomes two devices of the drawn length
in series, which is the same channel twice as long. charge_scaled_1000 makes the characterisation deck report
1000 times the charge that it saw upset. The other reading, a deck that injects 1000 times the charge,
was tried first: its bracket then starts near 260 pC on lpflow_inputiso1p_1 at 141 fF, and a single
transient of that strike ran for more than 9 minutes without finishing, so the fault could not run
within CI. threshold_at_rail compares the output with the far rail instead of vdd/2, and
polarity_swapped exchanges two rows once at each load when the table is assembled. ``tests/runs.rs``
checks that every patch still applies and begins with its notice, and ``tests/faults.rs`` builds a
patched copy of polarity_swapped and shows that the exchange holds with two, three and four rows at a load
(the first version exchanged once a row, and undid itself where a load held an even number of rows).
``tests/latch.rs`` builds a patched copy of latch_feedback_length in the same way, takes the latch's
netlist as the patched reader gives it, and shows that both cases of the sample ``feedback``, which that
fault's copy builds, move by more than the bound.

Figures
-------

From ``.ci/run`` on a clean clone of commit f0b88f3, alone on 2 cores (``taskset -c 0,1``) with an empty
HOME (2026-12-20), which ended in SIGNOFF PASS after 2567 s in all (4635 core-seconds of user time), on
the sample ``ci``. The tests took 389 s with the build of the crate, the build of the sample 919 s, and of
the sign-off the spec check with its thirteen benches 836 s and the four faults 422 s. Of the faults, the
latch's copy took 419 s, most of it in its two Liberty passes (128 and 141 s), each a single job, and the
other three copies took 89 to 140 s beside it. Before issue 16, on ee362fe, CI took 2586 s (4641
core-seconds), with the spec check at 726 s and the faults at 530 s. With playback split into two
benches a cell, the fault copies narrowed to the critical-charge table and the new tests, but before the
savings below, CI took 2990 s on 14bdffe (5306 core-seconds): the spec check rose to 1080 s, since the pulse bench bisects
again the charges that anchor its strikes, and the faults fell to 389 s. The critical-charge bench's
bracket at the table's charge, the largest jobs first in each stage, and the two X cases of
lpflow_inputiso1p_1 left out of the sample brought CI back to 2567 s.

.. list-table::
   :header-rows: 1

   * - figure
     - inv_1
     - clkinvkapwr_2
     - inputiso1p_1
     - isobufsrc_4
     - clkbufkapwr_8
     - inputisolatch_1
   * - cases built (of all)
     - 2
     - 2
     - 6 of 9
     - 4 of 9
     - 2 of 4
     - 4 of 38
   * - qcrit_worst_ratio (at most 1)
     - 0.155
     - 0.093
     - 0.513
     - 0.428
     - 0.247
     - 0.186
   * - qcrit_points
     - 12
     - 16
     - 66
     - 22
     - 16
     - 24
   * - pw_worst_ratio (at most 1)
     - 0.978
     - 0.921
     - 0.958
     - 0.939
     - 0.942
     - 0.763
   * - pulse_points
     - 97
     - 137
     - 443
     - 159
     - 121
     - 158
   * - bf_worst_pct (at most 5)
     - 0.33
     - 0.39
     - 0.70
     - 1.02
     - 0.34
     - 0.18
   * - bf_points
     - 12
     - 16
     - 65
     - 19
     - 16
     - 12

Every shortfall was 0. The masked case of lpflow_isobufsrc_4, (!A&SLEEP, a_419_21, negative), moved X by at
most 0.598 of vdd/2 (``masked_worst_ratio``, one point). The median error of delays and slews against the
kit's tt tables was 5.71% (at most 10%), and all 82 arcs items passed, among them the latch's D to Q,
SLEEP_B to Q and min_pulse_width. The faults were caught with ratios of 19976 (charge_scaled_1000),
17.4 (threshold_at_rail), 19.1 (polarity_swapped) and 2.62 (latch_feedback_length). The timed paths agree
within 1.36%. The pulse and broadening figures are those of ee362fe, since the pulse bench bisects its
anchors as the single bench did. The critical-charge ratios moved by at most 0.022 of the bound, since
that bench now starts at the table's charge and stops its bisections at 0.25%.

Rows that missed are listed on ``signoff/pending``: the rows of issues 3 and 4, and the latch's rows of
the whole build's playback below.

Runs of issue 9
---------------

``.ci/run`` on a clean clone of 37b801f, alone on 2 cores with an empty HOME, ended in SIGNOFF PASS after
2836 s (5168 core-seconds of user time), against 2467 s and 4372 core-seconds on 87c92cb before the
issue. The tests took 427 s, the sample's build 1196 s, of which the first Liberty stage took 483 s
against 188 s, the spec check with fourteen benches 826 s, signoff's logic and arcs checks 134 and
204 s (29 and 120 s before, dfxtp_1 being sequential and clocked), and the faults 386 s. Over 45
minutes, so the flop's decks were made cheaper (about 200 core-seconds in CI) and the sample lost
(A&SLEEP, a_68_297, positive) of lpflow_inputiso1p_1 (The fixed sample ``ci``). The closing note of the
issue gives the time of the final run.

The whole build (``make``) ran at 37b801f in 1131 s on 6 cores (5011 core-seconds of user time). Its
capture stage took 3819 core-seconds in 18508 runs for 32 searches, and dfxtp_1's Liberty and
constraints 685, against the architecture's budget of about 700 and 300. ``signoff run
signoff/feqcrit.toml --only spec`` then passed 63 of 64 rows in 1270 s on 6 cores, every critical-charge,
pulse and broadening bench with the figures of the table below, and missed window_ratio_dfxtp_1 at 1.24
(windows read in ln(ratio)). At 63801c7, with windows read in ln(ratio - 1), the capture stage was run
again (``make`` 945 s on 6 cores, 4287 core-seconds, of which the capture stage 4390 core-seconds of job
time in 22226 runs), the other tables' runs being reused unchanged, and ``signoff sim`` of
playback_capture_dfxtp_1 on it gave 0.561 of the bound on 14 nominal widths and 0.741 on 98 windows.
The same command for the latch, run from a configuration of its own since no bench of
``signoff/feqcrit.toml`` judges the latch's capture tables, gave 0.353 on 14 nominal widths and 0.68 on
the windows with D at 0, and missed the windows with D at 1 by up to 6.50 of the bound between 8.38 and
21.43 fF. Those windows are listed on ``signoff/pending`` (``feqcrit-capture:CELL/CORNER/dDATA/window``)
and left out of the written window table, whose header names them on its ``left_out`` line, and
playback then replays that data value's nominal widths alone.

.. list-table::
   :header-rows: 1

   * - cell, D
     - least load: charge, nominal width
     - largest load (140.3 fF): charge, nominal width
     - window at twice the least charge, least and largest load
   * - dfxtp_1, 0
     - 31.28 fC, 64.9 ps
     - 195.4 fC, 196.2 ps
     - 182.5 and 1199.9 ps
   * - dfxtp_1, 1
     - 22.64 fC, 123.4 ps
     - 211.2 fC, 678.2 ps
     - 166.1 and 2203.6 ps
   * - lpflow_inputisolatch_1, 0
     - 34.14 fC, 76.8 ps
     - 207.2 fC, 248.0 ps
     - 302.4 and 1396.9 ps
   * - lpflow_inputisolatch_1, 1
     - 424.9 fC, 286.3 ps
     - 215.1 fC, 710.7 ps
     - listed, left out

The latch with D at 1 needs a wide pulse on D (about 285 ps at every load up to 8.4 fF), and D's width
grows only with the logarithm of the charge, so at the least load it takes 425 fC, where 8.4 fF of slower
recovery needs 83 fC. Its least captured charge therefore falls with load before it rises.

Runs of issue 23
----------------

The whole build before the issue (``feqcrit characterize`` of every case at b90b108, 6 jobs, run
2026-12-21) took 65:47 and 17,353 core-seconds of user time, on a machine whose other 2 cores were
busy for part of it. The build after it reused every run folder of that build but the capture searches
(whose code hash changed) and ran the capture stage with its load refinement in 68:31 on 5 jobs and 6
cores, 16,922 core-seconds, with CI on the other 2 cores. The Liberty and the critical-charge, pulse and
broadening tables of the two builds are bit-equal.

Every search of dfxtp_1 found the other previous value, Q already at D, no worse: never captured at the
least captured charge within the span and 16 ps either side, and its window at the largest ratio 19 to
34 ps narrower, so every row is written as ``opposite`` and no load searched both. With D at 0 the least
captured charges and nominal widths are bit-equal to the rows before, whose DC point had left Q at the
opposite of D. With D at 1 the warm-up moves the light loads:

.. list-table::
   :header-rows: 1

   * - dfxtp_1, D at 1
     - least captured charge before, after
     - nominal width before, after
   * - 1.8294 fF
     - 22.64, 22.23 fC (-1.8%)
     - 123.4, 121.5 ps
   * - 2.2766 fF
     - 23.31, 23.05 fC (-1.1%)
     - 128.7, 127.1 ps
   * - 3.2737 fF
     - 25.41, 25.04 fC (-1.4%)
     - 141.1, 138.6 ps
   * - 5.8253 fF
     - 30.31, 29.98 fC (-1.1%)
     - 166.1, 163.7 ps
   * - 8.3768 fF
     - 34.87, 34.63 fC (-0.7%)
     - 186.7, 185.0 ps
   * - 21.43, 54.85 and 140.3 fF
     - unchanged
     - unchanged

The latch's rows are bit-equal to those before, since its runs have no warm-up. The load midpoints
added 14.91 and 97.60 fF to the latch with D at 0, and 4.55, 7.10 and 14.91 fF to the latch with D at 1,
where the least captured charge falls from 424.9 fC at the D pin alone to 83.4 fC at 8.38 fF and then
dips to about 56 fC before it rises to 66.3 fC at 21.43 fF. With the three points spent, the midpoint at
11.64 fF still missed: 70.63 fC read linearly against 55.99 fC searched, 5.23 of the charge bound. Those
rows are listed on ``signoff/pending`` as ``feqcrit-capture:sky130_fd_sc_hd__lpflow_inputisolatch_1/tt/d1/capture``
and left out with their windows. No midpoint of dfxtp_1 missed by half a bound.

``signoff sim`` of the capture benches of both cells on that build, from a configuration of the same
benches with a longer time-out (not committed, since ``signoff/feqcrit.toml`` judges the sample ``ci``
and the latch's capture bench waits for the release configuration), gave on cores 2 to 7:

.. list-table::
   :header-rows: 1

   * - bench
     - nominal width (points)
     - least captured charge
     - windows (points)
     - time
   * - dfxtp_1
     - 0.379 (14)
     - 0.155
     - 0.739 (98)
     - 20:51, 3,526 core-seconds
   * - lpflow_inputisolatch_1, D at 0 (D at 1 listed)
     - 0.314 (9)
     - 0.155
     - 0.549 (63)
     - 7:55, 1,006 core-seconds

At 63801c7, before the issue, the same benches gave 0.561 and 0.741 for dfxtp_1 and 0.353 and 0.68
(D at 0) for the latch, and compared no least captured charge.

``signoff run signoff/feqcrit.toml --only spec -j 6`` on the same build (cores 2 to 7, 37:44) passed every
critical-charge, pulse, broadening and timed-path row with the figures of b90b108's whole build (worst
ratios 0.746 for the critical charge and 0.995 for the widths, 1.02% for the broadening factor), and
failed the capture rows of dfxtp_1 because playback_capture_dfxtp_1 had not finished after signoff's
30 minutes beside the other thirteen benches, as at b90b108. The faster capture playback of issue 25
is meant to end it.

``.ci/run`` on a clean clone of 4213ce1 ended in SIGNOFF PASS after 4362 s and 7,985 core-seconds of
user time, while the whole build's capture stage and its playback ran on the other 6 cores, so its times
are those of a loaded machine (the spec check 1011 s and the faults 663 s, against 672 and 459 s alone on
b90b108). Its capture searches of dfxtp_1 with D at 1 took 300 and 309 s at 1.8294 and 2.2766 fF, and
the midpoint's search of the least charge alone 130 s. A capture run with the warm-up costs about 1.4
times one without (20 runs at one strike time, 8.73 against 6.15 s of ngspice), and a search makes about
680 runs where it made about 500, of which about 125 check the other previous value and 51 sweep for a
second span.

CI's core-seconds before and after the issue, from ``.ci/run`` on clean clones of b90b108 and 0c0ab93
started together on this machine (2026-12-21, cores 0 and 1 and cores 2 and 3, with an empty HOME, while
``cargo test`` of issue 24 ran on cores 4 to 7 for part of the time): before, SIGNOFF PASS in 3332 s with
6,207 core-seconds of user time; after, SIGNOFF PASS in 3682 s with 6,727, so the issue adds about 520
core-seconds (8%). Most of it is the sample's capture stage: the two searches of dfxtp_1 took 116 s each
before and 238 and 255 s after, and the midpoint's search 94 s more; the spec check took 839 and 878 s and
the faults 538 and 550 s. The landing's CI of 0c0ab93 passed in 2364 s.

Runs of issue 24
----------------

``characterize`` went from 439 lines at 0c0ab93 to 62 (``src/flow.rs``, 106 lines in all), with one module
a stage under ``src/stage/`` (lines without tests): ``mod.rs`` 234 (the build's context, the work of each
cell, ``Step`` and ``run``, and the axes and stop times that the strike stages share), ``probe.rs`` 103,
``liberty.rs`` 179, ``constraints.rs`` 53, ``masking.rs`` 66, ``charge.rs`` 276, ``pulses.rs`` 297,
``capture.rs`` 335 and ``tables.rs`` 241. ``src/set/state.rs`` (31 lines) takes ``StateFacts``,
``NodeFacts`` and the forced levels from ``set::probe`` and ``set::strike``, which no longer import each
other. The ``polarity_swapped`` patch now plants its exchange in ``src/stage/tables.rs``.

Two runs show the stages write what ``characterize`` wrote before, with ``ngspice`` off the PATH so that a
run folder that could not be read back would have failed the build (2026-12-21, at 18d47c2):

* ``feqcrit characterize feqcrit.toml --corner tt --sample ci`` (``make lib SAMPLE=ci``) over the run
  folders of the clean clone of 0c0ab93 that ran ``.ci/run``: 0.37 s, nothing simulated, the Liberty and
  the critical-charge, broadening, window and capture tables byte-equal to ``doc/samples/`` and all six
  files and the report on stderr equal to that clone's.
* ``feqcrit characterize feqcrit.toml --corner tt`` over the run folders of the whole build of issue 23:
  2.2 s, nothing simulated, all six files and the report equal to what the binary of 0c0ab93 wrote over the
  same folders.

Runs of issue 25
----------------

The first lever is built: playback's capture search starts its least charge from the table's (see The
capture bench). ``signoff run signoff/feqcrit.toml --only spec -j 6`` on the whole build's tables (those of
issue 23, rewritten by the stages of issue 24 from the same run folders) at e706b17, on cores 2 to 7 with CI on
cores 0 and 1, passed all 65 rows in 1680 s with 9,602 core-seconds of user time: the first whole-build
spec run in which every row passed. playback_capture_dfxtp_1 ended after 25:11 of signoff's 30 minutes,
14 searches and 4,223 runs in all (244 to 446 a search, most of them in the windows and the one-span
sweep), and printed a line as each search ended; at b90b108 and 0c0ab93 it had printed nothing when
the time-out stopped it. Its figures: nominal width 0.288 of the bound (14 points), least captured
charge 0.129, windows 0.735 (98 points), each shortfall 0. The other rows kept the figures of issue 23's
run: critical charge at worst 0.746 (lpflow_inputisolatch_1), widths 0.995 (lpflow_isobufsrc_4),
broadening 1.02%, timed paths 1.358%. 25 of 30 minutes is not yet well inside the time-out; the windows'
tracking and the one-span sweep are what is left of the bench's runs.

The levers that keep the tables (see Jobs and the bracket) were measured in CI, where the sample's build
is the part they touch. Every run below ran on cores 0 and 1 of this machine with an empty HOME, while
whole builds of 6 jobs ran on cores 2 to 7, so the core-seconds carry the load of the shared cores and are
not comparable with the runs of other days. ``.ci/run`` on a clean clone of d305c3a passed in 4751 s with
8,404 core-seconds of user time; its sample build took 2,092 s, of which the Liberty's first pass with the
constraints 620 s, the critical-charge stages 248 s, the pulse stages with their load midpoints' charges
432 s and the capture searches 438 s (each stage's wall time from its last progress line). On a clean
clone of 788c2ec, which also held the guessed critical-charge brackets, it took 4571 s with 7,606
core-seconds and failed on the renewed samples and on pw_ratio_isobufsrc_4 (1.0098); its sample build took
1,886 s: the pulse stage's second pass fell from 94 to 2 s, since all cases but one had spent their three
ratios in the first, and its second round of load midpoints (32 s) ran no job; the pulse stages took 356 s
in all, the Liberty's first pass with the constraints 560 s in 32 jobs in place of 22, and the
critical-charge stages 186 s with the brackets that were then taken out. The four faults
took 795 and 932 s, so splitting the latch's Liberty jobs shows no gain there that the load of the
machine does not hide. CI stays well above 3,000 core-seconds on this machine, and the sample keeps the
cases it has. The whole build of d305c3a (``feqcrit characterize feqcrit.toml --corner tt --jobs 6`` on a
clean clone, cores 2 to 7) took 8,496 s and 27,064 core-seconds of user time, about 95 minutes of it beside
a second whole build of 6 jobs on the same cores; b90b108's took 14,033 beside CI alone. So the load of
the machine roughly doubles a build's core-seconds here, and a before and after of the whole build must
run under the same load to say anything.

Runs of issue 35
----------------

``.ci/run`` on clean clones of 8491d8e (before) and d913f6f (after) ran side by side with empty HOMEs, on
cores 4 and 5 and on cores 6 and 7 of this machine, while the whole build below ran on cores 0 to 3. Both
ended in SIGNOFF PASS: before in 2350 s with 4,284 core-seconds of user time, after in 2398 s with 4,335.
The pulse widths' refinement (the two midpoints in the first pass and up to four a table in the second)
and the pulse width test between grid points (53 s on two workers, against 10 s for the fastest point
alone) cost a little more than the build saves by not characterising the setup and hold that
``signoff/pending`` leaves out; the flop's four setup and hold jobs had run until 161 s into the sample's
first Liberty pass. signoff's arcs check now simulates 94 items where it simulated 98, since the four
setup and hold groups are out of the Liberty.

The whole build (``make`` at d913f6f, on cores 0 to 3, reusing the run folders of the sample's build) took
3,182 s and 11,184 core-seconds of user time, and wrote the same Liberty as the sample's but for its first
line. ``signoff run signoff/feqcrit.toml --only spec`` on its tables, with the machine otherwise idle,
passed all 65 rows in 705 s (5,309 core-seconds) with the figures of issue 25's run: critical charge at
worst 0.746 of the bound (lpflow_inputisolatch_1), widths 0.995 (lpflow_isobufsrc_4), broadening 1.02%,
the masked case 0.598, nominal capture width 0.288, least captured charge 0.129, windows 0.735 and timed
paths 1.358%, every shortfall 0. The sidecar tables do not depend on the constraints, so those figures
were expected to stay as they were.

Runs of issue 36
----------------

``.ci/run`` on clean clones of de2f04b (before) and 6363ed8 (after) ran side by side with empty HOMEs, on
cores 2 and 3 and on cores 0 and 1 of this machine, while the whole build below ran on cores 4 to 7. Both
ended in SIGNOFF PASS: before in 2201 s with 3,970 core-seconds of user time, after in 2180 s with 3,973.
The five short-path benches add ten spec rows (75 in all) and cost too little to show beside the run to
run spread; the spec check took 544 s after and 570 s before. The pins runs measure two more integrals in
the same transients.

The whole build (``make`` at 6363ed8, on cores 4 to 7, reusing the run folders of the sample's build) took
77 s and 179 core-seconds of user time, since only 21 critical-charge, pulse and masking jobs, whose
folders the sample's build had used for its own cases and loads, ran again. It wrote the same Liberty as
the sample's but for its first line.
``signoff run signoff/feqcrit.toml --only spec -j 4`` on its tables, on cores 4 to 7 beside the two CI
runs, passed all 75 rows in 1560 s (6,039 core-seconds) with the figures of issue 35's run, but for the
timed paths: critical charge at worst 0.746 of the bound (lpflow_inputisolatch_1), widths 0.995
(lpflow_isobufsrc_4), broadening 1.02%, the masked case 0.598, nominal capture width 0.288, least
captured charge 0.129, windows 0.735, timed paths 1.150% and the short paths 2.348% at worst
(short_inv_inv_fanout_1000ps), every shortfall 0. The sidecar tables rest on ``capacitance``, which did not
change, so those figures were expected to stay as they were.

Runs of issue 37
----------------

``.ci/run`` on clean clones of df2720f (before) and 8585f60 (after) ran side by side with empty HOMEs, on
cores 2 and 3 and on cores 0 and 1, while the whole build below ran on cores 4 to 7. Before ended in SIGNOFF
PASS in 2106 s with 3,773 core-seconds of user time. After stopped at ``make guard``, since two
``feqcrit-set`` rows of ``signoff/pending`` named pulse rows at 0.1291090 pF, a load that the case's own
points no longer hold; the rows were removed. In the two runs' sample builds the critical-charge jobs took
956 and 1393 job-seconds, so the checks at half the step cost about 440 core-seconds a build, and the
fault copies, which build critical-charge tables, pay their share too. The closing note of issue 37 gives
CI's core-seconds on the head that carries these notes.

The whole build (``make`` at 8585f60, on cores 4 to 7) took 666 s and 2,350 core-seconds of user time, and
bisected 90 charges again at a finer step: 62 of the latch's (42 of them in holding states) and 28 of
lpflow_inputiso1p_1, lpflow_isobufsrc_4 and lpflow_clkbufkapwr_8, all on inner nodes. Its Liberty is the
sample's but for the first line. ``signoff run signoff/feqcrit.toml --only spec -j 4`` on its tables, on
cores 4 to 7, passed all 75 rows in 1371 s: critical charge at worst 0.779 of the bound
(lpflow_inputiso1p_1, at 0.128661 pF, one third into the interval that now ends at the moved row; issue 36's
run had 0.746, lpflow_inputisolatch_1, which is unchanged), widths 0.995, broadening 2.01%
(lpflow_inputisolatch_1; 1.02% before), the masked case 0.598, nominal capture width 0.288, least captured
charge 0.129, windows 0.735, timed paths 1.150% and the short paths 2.348%, every shortfall 0.

The whole build's playback
--------------------------

CI judges the sample ``ci`` only, so the whole build (``make``, every case) was built and replayed once
for issue 15 with ``signoff run signoff/feqcrit.toml --only spec``, on 6 cores of this machine. At 50eda0d
that run had failed on two benches.

* playback_isobufsrc_4 failed bf_pct at 100% on (!A&!SLEEP, a_419_21, negative) at 0.1795 pF. Its
  broadening row takes the widest pulses of every strike up to ``largest_ratio``, listed rows included
  (45.9 ps out and 39.1 ps behind the next stage, at r = 1.25 to 1.5), but playback replayed a lone row
  only at the rows it had values for, r = 1.1 and 1.1726, whose next stage filters. Playback now strikes
  such a row at every charge the factor took, listed rows too
  (``playback::replay::tests::a_lone_broadening_row_is_struck_at_every_charge_it_took``), and the case
  passes at 1.02%.
* playback_inputisolatch_1 stopped on (!D&SLEEP_B, a_381_47, negative) with ngspice's "timestep too
  small" at 3.4505 ns. The strike's stop was 3.450502 ns, the pulse table's 625.25 ps width carried into
  the stop time, and the 1 ps steps had landed exactly on 3.4505 ns, which left a last step of 2 fs that
  did not converge. The failure depended on the deck's history, since the same strike alone ran through.
  Playback's stop times are now whole picoseconds, and with the same table the deck runs to its end.

With those two changes and the masking rule of this issue, the whole build (``make`` at e5018eb, reusing
the run folders of the first build where decks were unchanged) replayed as below, in 810 s on 6 cores.
Every shortfall was 0,
and the timed paths agreed within 1.358%.

.. list-table::
   :header-rows: 1

   * - bench
     - qcrit ratio (points)
     - width ratio (points)
     - bf, % (points)
   * - playback_inv_1
     - 0.138 (12)
     - 0.978 (97)
     - 0.33 (12)
   * - playback_clkinvkapwr_2
     - 0.094 (16)
     - 0.921 (137)
     - 0.39 (16)
   * - playback_inputiso1p_1
     - 0.535 (91)
     - 0.958 (639)
     - 0.70 (86)
   * - playback_isobufsrc_4
     - 0.418 (77), masked 0.598 (1)
     - 0.995 (536)
     - 1.02 (72)
   * - playback_clkbufkapwr_8
     - 0.283 (30)
     - 0.942 (209)
     - 0.84 (30)
   * - playback_inputisolatch_1
     - 1.096 (263)
     - 3.630 (1856)
     - 100 (143)

The latch missed on 69 points. Three were critical-charge points of cases that upset only past the clamp
(``past_clamp``), at 7 to 10 pC. The other 66 were pulse and broadening claims: on Q in each of its six
states, where most are the next stage's width near its filtering edge as on the logic cells, on inner
nodes of the open states, and on the cases past the clamp. This was the first time the latch's whole
table was replayed. The rows that they rest on are listed on ``signoff/pending`` with their errors (185 rows), and the
whole build was replayed again with them left out:

the latch then gave a qcrit ratio of 0.774 (239 points), a width ratio of 0.969 (1401 points) and a
broadening error of 1.01% (120 points), with no shortfall, and the other five benches the figures above,
so all 58 rows passed (``signoff run --only spec`` at e66c586 on the whole build, 18 minutes on 6 cores,
4,575 core-seconds of user time). The build itself reused the first build's run folders wherever a deck
was unchanged, so its user time measures only what changed and is not a figure of the whole build.

Issue 16 split playback into a critical-charge and a pulse bench a cell and gave the critical-charge
bench its own bracket and tolerance, so the whole build was built and replayed again, at 57b3819. Since
result files now carry a hash of their values, no earlier run folder was reused. ``make`` took 981 s on
8 cores (5,849 core-seconds of user time), and ``signoff run signoff/feqcrit.toml --only spec`` passed
all 58 rows in 743 s on 8 cores, with every shortfall 0, the masked case at 0.598 of vdd/2 and the timed
paths within 1.358%.

.. list-table::
   :header-rows: 1

   * - cell
     - qcrit ratio (points)
     - width ratio (points)
     - bf, % (points)
   * - inv_1
     - 0.155 (12)
     - 0.978 (97)
     - 0.33 (12)
   * - clkinvkapwr_2
     - 0.093 (16)
     - 0.921 (137)
     - 0.39 (16)
   * - inputiso1p_1
     - 0.513 (91)
     - 0.958 (639)
     - 0.70 (86)
   * - isobufsrc_4
     - 0.428 (77)
     - 0.995 (536)
     - 1.02 (72)
   * - clkbufkapwr_8
     - 0.308 (30)
     - 0.942 (209)
     - 0.84 (30)
   * - inputisolatch_1
     - 0.746 (239)
     - 0.969 (1401)
     - 1.01 (120)

The pulse and broadening figures and counts are those of the run at e66c586. The critical-charge ratios
moved by at most 0.03 of the bound.

Mapping and timed paths
-----------------------

We check the library on a small design as well as cell by cell. ``synth/iso_parity.v`` holds six data
bits at 1 through OR isolation while SLEEP is asserted (``held = data | {6{sleep}}``) and computes the
parity of the held bits. ``feqcrit map`` runs ``synth/map.tcl`` in Yosys 0.69 and fails on any warning or
error in the log, on a cell that is not in the Liberty, on an unmapped internal cell and on a missing log or
netlist. The script also proves the mapped netlist equal to the RTL, with the cells read from their
Liberty functions.

``synth/map.tcl`` maps with ``abc -liberty`` onto the written Liberty. With four functions (NOT, buffer,
OR and A&!SLEEP) ABC's ``read_lib`` accepts it; with the first two cells' two functions it had refused the
library ("Library with only 2 cell classes cannot be used"), and a work-around mapped onto Yosys's own NOT
and OR gates. The latch is in the Liberty as well, and the log shows no warning for it. ``scorr`` is left
out of the ABC script because it warns on a network without flip-flops. The mapping has 24 cells: 12
lpflow_inputiso1p_1, 9 lpflow_isobufsrc_4 and 3 inv_1; the two KAPWR cells are not used.

``sta/paths.tcl`` gives every input a 50 ps transition and every output a 5 fF load, sets no clock, and
reports the three longest unconstrained paths with distinct pins. The ``timed_paths`` bench
(``feqcrit paths``) maps the design again in its own folder, reads the report strictly, and simulates each
path on signoff's header and netlist. The deck holds the whole mapped design, so every fanout of a path net
is a real load with its own load behind it. The start is a straight ramp with 50 ps from 20% to 80%, every
other input is held, and each output carries 5 fF. The delay is taken from 50% to 50%, and every net of the
path must start and end within 10% of vdd of the level that the logic gives.

A path is sensitised by a search over the other inputs in binary order. With the start input unknown, a
vector must leave every net of the path unknown and every side input of a path cell known, and the path's
nets must then move with the edges that STA reports. A known side input of an OR cell is 0, its
non-controlling level, and because a cell's output is known only when every value of its unknown inputs
gives the same level, the side input cannot glitch while the start moves. A path that no vector sensitises
fails the bench.

From the ``timed_paths`` bench of ``.ci/run`` on a clean clone of commit 6363ed8 (2026-12-22), whose
Liberty equals ``doc/samples/feqcrit_tt.lib``:

.. list-table::
   :header-rows: 1

   * - path (7 cells each)
     - side inputs held
     - STA, ns
     - ngspice, ns
     - error
   * - data[5] rising to parity falling
     - data[4] = 1, others 0
     - 1.2735
     - 1.2883
     - 1.15%
   * - sleep rising to parity falling
     - data[4] = 1, others 0
     - 1.2696
     - 1.2842
     - 1.14%
   * - data[1] rising to parity falling
     - data[0] = 1, others 0
     - 1.2578
     - 1.2705
     - 1.00%

``path_worst_pct`` is 1.150 (at most 10) and ``path_count`` 3 (at least 3). With the rise and fall
capacitance taken over the whole swing (72ea374) the same paths were 1.2% to 1.4% slow in STA, and now they
are 1.0% to 1.2% fast (see Pin capacitance). With the OR-and-NOT mapping of issue 3 the three paths were
1.48 to 1.50 ns long and within 0.41%; each crossed seven OR cells and five inverters. In a scratch run with every cell_rise and cell_fall value of the Liberty scaled by 1.15, the bench gave
``path_worst_pct`` of 15.5, so the check does see a delay error of that size. ``tests/paths.rs`` also runs
one inv_1 as a path of one stage against a plain deck. Both give 43.560 ps with A rising, and the test's
bound is 0.5%, while A falling takes 76.741 ps, so a swapped edge or a factor of 2 would fail.

These paths start at 50 ps and run mostly through OR cells, where the load of one stage is a small part of
the delay. Five more benches time short netlists of our own (``sta/short/``) with slow inputs. ``feqcrit
paths --netlist FILE --transition NS --load PF`` reads the netlist, in the form Yosys writes, times it with
``sta/short_paths.tcl`` at that input transition and output load, checks that the report holds exactly a
path from the rising and one from the falling edge of each input to each output, and simulates each path
as above. ``inv_clkinv.v`` is inv_1 into lpflow_clkinvkapwr_2 with 9.71 fF on the port (four inv_1 inputs
by their ``capacitance``), ``inv_clkinv_fanout.v`` the same pair with four real inv_1 on its output and
no port load, and ``inv_inv_fanout.v`` inv_1 into inv_1 with four inv_1. Each bench must agree within 10%
on both edges. Before the change to the rise and fall capacitance, on the whole build's Liberty of
de2f04b (``signoff sim``, 2026-12-22), the rising input missed, and after it, in the ``.ci/run`` of 6363ed8
above:

.. list-table::
   :header-rows: 1

   * - bench
     - input transition, ns
     - rising input, before
     - rising input, after
     - falling input, before
     - falling input, after
   * - short_inv_clkinv_400ps
     - 0.4
     - 8.70%
     - 1.80%
     - 1.53%
     - 1.57%
   * - short_inv_clkinv_1000ps
     - 1.0
     - 11.85%
     - 1.81%
     - 0.85%
     - 0.89%
   * - short_inv_clkinv_fanout_400ps
     - 0.4
     - 10.71%
     - 0.54%
     - 3.76%
     - 1.59%
   * - short_inv_clkinv_fanout_1000ps
     - 1.0
     - 13.49%
     - 0.95%
     - 2.47%
     - 0.66%
   * - short_inv_inv_fanout_1000ps
     - 1.0
     - 9.995%
     - 2.35%
     - 4.28%
     - 1.68%

Before, STA was slower than ngspice on every path. After, it is faster on the four rising inputs through
lpflow_clkinvkapwr_2 and slower on the other six paths, at most 2.35% either way.
