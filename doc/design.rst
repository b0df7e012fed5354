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
   (node tied to 0 V and to vdd through 1 ohm). The function in ``feqcrit.toml`` is checked against the
   output levels, and the masking test reads the forced outputs.
2. ``pins``: charge over swing on each input at the grid's middle transition, and the largest load of
   each output (see below).
3. ``liberty-pN`` and ``qcrit-pN`` for passes N = 0, 1, 2: delay and slew on the grid and at the
   midpoints of the intervals that pass N checks, then critical charge on the sidecar loads and their
   midpoints, then the refinement decision.

A run's deck, netlist and model header are hashed, and a folder whose ``result.txt`` carries that hash
is read back instead of run. ``--plan`` writes the folders of the first stage that is not done and
stops, so a cluster can run them with ``feqcrit run-job`` and the next ``--plan`` moves on.

Largest load
------------

Each output's ``max_capacitance``, the last point of its load axis, is found by a secant search in the
``pins`` deck: the load at which the slower output transition, driven by the slowest input transition
of the grid (1.5 ns), equals the library's max_transition of 1.5 ns. The search stops within 0.01% and
the job fails unless the last transition is within 0.5% of the target. It gives 0.1403 pF for inv_1,
0.4225 pF for lpflow_clkinvkapwr_2 and 0.1412 pF for lpflow_inputiso1p_1 (characterize run of
2026-12-19).

Loads and refinement
--------------------

The sidecar's load axis is the Liberty's axis of the output pin from the first load that is not below
the next stage's input capacitance (2.43 fF for inv_1's A). Because the two share one axis, the Liberty
tables and the critical-charge table refine it together: at each pass the delay, slew and charge misses
of every midpoint are put on one scale (miss divided by half the bound) and the worst are added, at
most three points in all on each axis over the two passes. A midpoint whose interval has a charge at one
end and ``none`` at the other always goes in first, which moves that interval towards the load where
upsets stop.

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

Keys of the open items
----------------------

signoff reads every row of ``signoff/pending`` whose name is a configuration's name as one of its own
items, and refuses one whose check is not one of its checks. The architecture's key
``feqcrit:set:CELL/CORNER/WHEN/NODE/POLARITY`` is therefore written ``feqcrit-set:CELL/...``, and parts
not built yet are keyed ``feqcrit-unbuilt:ITEM``. ``feqcrit pending-guard`` fails when a row of a
signoff configuration names arcs, reference or spec (playback and timed-path rows alike), with or
without a ``*``.

Bisection limits
----------------

The bracket doubles at most 8 times and never past 10 pC, and the bisection stops below 0.2% of the
bracket's top or 0.01 fC, or after 24 steps. With the default tolerances the step count never binds:
even a 10 pC bracket reaches 0.01 fC in 20 steps. ``tests/limits.rs`` shows each limit with a case just
inside and one just past it, on inverters whose output is held by a resistor (``tests/cases/limits.spice``).

Faults
------

The three faults of this slice are patches in ``tests/faults/``, planted by signoff in a copy of the
project and built there with ``make lib``. charge_scaled_1000 makes the characterisation deck report
1000 times the charge that it saw upset. The other reading, a deck that injects 1000 times the charge,
was tried first: its bracket then starts near 260 pC on lpflow_inputiso1p_1 at 141 fF, and a single
transient of that strike ran for more than 9 minutes without finishing, so the fault could not run
within CI. threshold_at_rail compares the output with the far rail instead of vdd/2, and
polarity_swapped exchanges two rows when the table is assembled. ``tests/runs.rs`` checks that every
patch still applies and begins with its notice.

Figures of the first slice
--------------------------

From ``.ci/run`` on a clean clone of commit 41f60cc, on 2 cores with an empty HOME (2026-12-19), which
ended in SIGNOFF PASS after 425 s in all (the run on db6db22 gave the same figures in 474 s):

.. list-table::
   :header-rows: 1

   * - figure
     - inv_1
     - lpflow_clkinvkapwr_2
     - lpflow_inputiso1p_1
   * - qcrit_worst_ratio (playback, at most 1)
     - 0.140
     - 0.101
     - 0.130
   * - points replayed
     - 10
     - 14
     - 25
   * - max_capacitance, pF
     - 0.1403
     - 0.4225
     - 0.1412

The median error of delays and slews against the kit's tt tables was 6.55% over 1560 entries (at most
10%), with inv_1 furthest at 9.41%. All 36 arcs items passed. The faults were caught with ratios of
19982 (charge_scaled_1000), 17.4 (threshold_at_rail) and 16.4 (polarity_swapped). Four rows of
lpflow_inputiso1p_1, the four strike cases on a_68_297, miss and are left out; signoff/pending
gives their errors.
