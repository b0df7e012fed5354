# feqcrit

feqcrit characterises single-event transients in sky130_fd_sc_hd standard cells. It drives ngspice on the
C-extracted netlists of the cells, finds the critical charge of every strike case by bisection inside one
ngspice session a cell, measures the pulse that a stronger strike leaves at the cell's output and behind
the next stage, and writes an NLDM Liberty together with sidecar tables of critical charge, pulse width and
broadening against load. Every number comes from our own ngspice runs.

The library covers seven cells at tt_025C_1v80: sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__lpflow_clkinvkapwr_2,
sky130_fd_sc_hd__lpflow_inputiso1p_1, sky130_fd_sc_hd__lpflow_isobufsrc_4, sky130_fd_sc_hd__lpflow_clkbufkapwr_8,
the input isolation latch sky130_fd_sc_hd__lpflow_inputisolatch_1 and the flip-flop sky130_fd_sc_hd__dfxtp_1,
which has a Liberty and no strike cases. What is not built yet, and what missed
and is left out, is listed in [signoff/pending](signoff/pending).

## Set-up on a fresh machine

    make          # extract the cells and build the default library of feqcrit.toml into build/lib/tt/
    make test     # what CI runs: unit and ngspice tests, a fresh library, the mapping, the pending guard and signoff run

Both need Rust (cargo), ngspice, Yosys, OpenSTA (`sta`), the sky130A kit under `$PDK_ROOT`, GNU make and
patch, and the sign-off command `signoff`, which the project needs as its sign-off tool.

`make test` builds the fixed sample `ci` of `feqcrit.toml`, so that CI ends within 45 minutes on 2 cores:
every cell's Liberty, every strike case of inv_1 and lpflow_clkinvkapwr_2, and the cases that the
`[[sample]]` entries name for lpflow_inputiso1p_1 (four of its nine), lpflow_isobufsrc_4,
lpflow_clkbufkapwr_8 and the latch (three of its 38), and the capture searches of dfxtp_1 with D at 1 at its two lightest
loads. `make`
builds every case, and `make signoff` after it judges the whole build. The critical-charge table's
`not_sampled` line names the cases that a sample left out. `.ci/run` installs
make and patch from Debian's packages and then calls `make test`.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/feqcrit.toml` is signed off.

## Outputs

| file in build/lib/tt/ | contents |
|---|---|
| feqcrit_tt.lib | NLDM Liberty: cell_rise, cell_fall, rise_transition and fall_transition, pin capacitance (`capacitance` the charge over the whole swing, `rise_capacitance` and `fall_capacitance` the charge from 20% to the 50% delay threshold), pg_pins; for the latch its latch group, D to Q, SLEEP_B to Q (rising_edge) and min_pulse_width of SLEEP_B; for dfxtp_1 its ff group, CLK to Q (rising_edge) and min_pulse_width of CLK, high and low. The setup and hold of both are left out, as signoff/pending lists them with their errors between grid points, so STA checks no setup or hold at their D pins; the file's second comment line names what is left out |
| feqcrit_tt.qcrit.csv | critical charge for each cell, when, node, polarity and load, with a `#` header |
| feqcrit_tt.pulse.csv | pulse width at the struck output and at the next stage for each case, load and ratio r = Q/qcrit |
| feqcrit_tt.broadening.csv | broadening factor for each case and load |
| feqcrit_tt.window.csv | window of vulnerability of the latch and dfxtp_1 for each data value, load and charge, in multiples of the load's least captured charge, with D's pulse width and height |
| feqcrit_tt.capture.csv | nominal minimum capturable width for each data value and load, with its least captured charge and what Q held before the sampling edge (`previous`) |

A strike is an EXP current source between ground and the node: a positive strike drives current into
the node and a negative one draws it out. It upsets the cell when the output moves toward the other rail by
more than vdd/2 from its quiescent level. A move away from the other rail is no upset, however far it goes:
10 pC drawn out of a_419_21 of lpflow_isobufsrc_4 with !A&SLEEP pulls X about 1.25 V below ground at its
lightest load, and that is not counted.

A row of the critical-charge table holds a charge in fC, `masked`, or `none` where the case did not upset
up to the bracket's limit at that load (the load masks it electrically). A case is `masked` where forcing
the node 0.7 V past the other rail in DC leaves the output where it was and a strike at the 10 pC charge
limit upsets it neither at its lightest nor at its heaviest load. A case that passes the DC test but
upsets at the limit is bisected like any other, such as (A&SLEEP, a_419_21, positive) of
lpflow_isobufsrc_4, where 10 pC drives the node far above vdd and couples X up past vdd/2. The load is the
total capacitance on the struck output net, that is the next stage's input (its Liberty `capacitance`, the
charge over the whole swing) and the added capacitor, without the struck cell's own output capacitance. The first row of every case is that input alone (a single inv_1
on a short net). The latch holding (SLEEP_B low) has a state for each stored value, and `when` carries it, as in
D&!SLEEP_B&Q; each such state is written by a write phase and checked on Q before the strike. Each row names
how to read between it and the next row of its case:

| interpolation | between two rows of a case | used for |
|---|---|---|
| `linear` | qcrit is linear in load | a strike on the output node |
| `log` | ln(qcrit) is linear in load | a strike on an inner node, whose charge grows roughly exponentially with load |

Each charge is bisected with the transient's step at most 2 ps and then checked at half that step: a strike
a tenth of the bound (5% or 0.5 fC) above it must upset and one below must not, or it is bisected again at
the finer step, down to a check at 0.125 ps. Between a charge and `none` the critical charge is at least the
lower row's charge. Inner-node cases carry
load points of their own, and the load where a case stops upsetting is bracketed by bisection on load, so
their rows are denser than those of the output node.

The pulse table has a row for every row of the critical-charge table and every ratio of the case's axis
(1.1, 1.25, 1.5, 2, 3, 5 and 10, and up to three more where interpolation needed them). The next stage is
inv_1 driving a second inv_1. Widths are read linearly in load and in ln r. A row's `state` says what it
holds:

| state | values |
|---|---|
| `pulse` | widths at the output (pw_out_ps) and at the next stage (pw_next_ps), the output's height and the next stage's extreme |
| `filtered` | the next stage did not reach vdd/2: pw_next_ps is 0 and next_extreme_v is how far it got |
| `ceiling` | r times qcrit would pass the strike model's limit of 10 pC, so nothing was struck |
| `none`, `masked` | as the critical-charge row |
| `listed` | the row missed in playback and is listed in signoff/pending with its error; no values |
| `flip` | a holding latch's output crossed vdd/2 once and settled at the far rail: the stored value flipped, no width |

A width is the time between the two crossings of vdd/2, and a waveform that crosses more than twice fails
the job. In a (load, ratio) cell whose four corners are neither all `filtered` nor all `pulse`, the next
stage's width lies between 0 and the widest pw_next_ps of the four corners.
The broadening factor is the widest pulse behind the next stage over the widest at the output, over the
load's strikes up to `largest_ratio`; above 1 the next stage widens the pulse.

The capture tables come from one search a cell, data value and load: inv_1 holds D, a strike on D flips
it, and Q is judged well after the sampling edge. Before every capture run a warm-up edge stores Q at the
opposite of D in dfxtp_1; the search then checks Q already at D, and searches that case too and writes
the worse where the check fails, as the `previous` column says. The latch is transparent before its edge
and has no previous value. A window is one span of strike times, and a sweep at the largest ratio fails
the job where it captures a strike outside that span. The least captured charge and the nominal width
are read linearly in load; a search at each load interval's midpoint adds the load where either misses
by more than half its bound. A row of signoff/pending keyed
`feqcrit-capture:CELL/CORNER/dDATA/window` leaves that data value's windows out of the window table, and
one keyed `.../capture` its capture rows and windows; each table's `left_out` line names them.

## Commands

| command | what it does |
|---|---|
| `feqcrit characterize feqcrit.toml --corner tt [--jobs N] [--cells A,B] [--sample NAME] [--no-constraints] [--tables all\|qcrit]` | plans, runs and collects every job, then writes the Liberty and the sidecar; `--cells` (`make lib CELLS=A,B`) builds only those cells and the next stage, `--sample` (`SAMPLE=`) only the cases of a `[[sample]]` for the cells it names, `--no-constraints` (`NO_CONSTRAINTS=1`) leaves the setup, hold and pulse width of the latch and the flip-flop out of the Liberty, and `--tables qcrit` (`TABLES=qcrit`) writes the Liberty's delays and slews and the critical-charge table alone, with no constraints, pulse, broadening, window or capture tables (it removes those tables of an earlier build from the output folder, since they no longer match) |
| `feqcrit characterize feqcrit.toml --corner tt --plan` | writes the run folders that are not done and lists them in build/runs/tt/plan.txt |
| `feqcrit run-job FOLDER` | runs one planned folder, for a cluster's scheduler (a Slurm job array over plan.txt) |
| `feqcrit playback feqcrit.toml --cell CELL [--tables qcrit\|pulse\|capture]` | a signoff [[bench]] command: replays the written critical-charge table (`qcrit`, reading the Liberty and that table), or the pulse and broadening tables (`pulse`, which bisects afresh the critical charges that anchor its strikes), or both (the default), at points they never held; `capture` replays a latch's or flop's least captured charge, nominal width and windows with a fresh search one third into each load interval |
| `feqcrit map feqcrit.toml --corner tt` | maps synth/iso_parity.v onto the corner's Liberty with Yosys into build/synth/, and fails on any warning or error in the log, a cell that is not in the Liberty or an unmapped one |
| `feqcrit paths feqcrit.toml [--netlist FILE --transition NS --load PF]` | a signoff [[bench]] command: maps the design, times it with sta/paths.tcl and simulates its three longest paths in ngspice; with `--netlist`, times a short netlist of sta/short/ with sta/short_paths.tcl at that input transition and output load, and simulates the path from each edge of each input to each output |
| `feqcrit pending-guard signoff/pending signoff` | prints the open items and fails if a row holds a signoff check of a configuration open, unless its reason starts with `tool:` or it leaves a cell or corner out of the Liberty (`feqcrit:liberty:CELL/CORNER/present`, `feqcrit:liberty:CORNER/present`) |

A run folder keeps its deck, log and result. A folder whose result matches the hash of its deck, netlist
and model header is reused, so an interrupted run resumes where it stopped and a repeated `make`
simulates nothing new. Ctrl-C or SIGTERM ends the ngspice runs of `feqcrit characterize`, which exits
with 130 or 143 and names the runs folder, and the same command run again resumes. A second
characterisation of a runs folder is refused while one is running there. Playback prints each miss on
stderr as one line: cell, corner, state, node and polarity, load, what the table claims, the fresh value,
and the error as a share of the bound. One bench runs alone with
`signoff sim signoff/feqcrit.toml playback_qcrit_inv_1` (or `playback_pulse_inv_1`). The paths bench
prints each path with its STA and ngspice delays on stderr, and keeps the mapping, the STA report and one
run folder a path under `paths/` of its signoff folder.

## Layout

| path | contents |
|---|---|
| src/ | the crate: error, config, logic, netlist, cell, deck, ngspice, session, jobs, set (benches and searches: state, probe, strike, qcrit, pulse, window, capture), stage (one module a stage: probe, liberty, constraints, masking, charge, pulses, capture, and tables, which writes the files), table, liberty, constraint, sidecar, playback (replay, capture), mapping, paths, pending, stop, flow (the stages in order) |
| decks/ | SPICE deck templates with their .control loops; capture.sp has none, since feqcrit drives its session over a pipe |
| synth/ | iso_parity.v and the Yosys script map.tcl, which maps it onto the Liberty with `abc -liberty` |
| sta/ | paths.tcl and short_paths.tcl, the OpenSTA scripts of the timed-path benches, and short/, the netlists of the short paths |
| signoff/ | feqcrit.toml for signoff, and pending |
| tests/cases/ | inputs written for the tests |
| tests/fixtures/ | netlists taken from `signoff extract`, and one plain kit netlist |
| tests/faults/ | the fault patches |
| doc/ | design notes and the design review |
