# feqcrit

feqcrit characterises single-event transients in sky130_fd_sc_hd standard cells. It drives ngspice on the
C-extracted netlists of the cells, finds the critical charge of every strike case by bisection inside one
ngspice session a cell, and writes an NLDM Liberty together with sidecar tables of critical charge against
load. Every number in both comes from our own ngspice runs.

This first slice covers three cells at tt_025C_1v80: sky130_fd_sc_hd__inv_1,
sky130_fd_sc_hd__lpflow_clkinvkapwr_2 and sky130_fd_sc_hd__lpflow_inputiso1p_1. What is not built yet is
listed in [signoff/pending](signoff/pending).

## Set-up on a fresh machine

    make          # extract the cells and build the default library of feqcrit.toml into build/lib/tt/
    make test     # what CI runs: unit and ngspice tests, a fresh library, the pending guard and signoff run

Both need Rust (cargo), ngspice, the sky130A kit under `$PDK_ROOT`, GNU make and patch, and the sign-off
command `signoff`, which the project needs as its sign-off tool. `.ci/run` installs make and patch from
Debian's packages and then calls `make test`.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/feqcrit.toml` is signed off.

## Outputs

| file in build/lib/tt/ | contents |
|---|---|
| feqcrit_tt.lib | NLDM Liberty: cell_rise, cell_fall, rise_transition and fall_transition, pin capacitance, pg_pins |
| feqcrit_tt.qcrit.csv | critical charge for each cell, when, node, polarity and load, with a `#` header |

A row of the critical-charge table holds a charge in fC, `masked` where forcing the node to the other rail
in DC leaves the output where it was, or `none` where the case did not upset up to the bracket's limit at
that load (the load masks it electrically). The load is the total capacitance on the struck output net,
the next stage's input included, and the first row of every case is that input alone (a single inv_1 on a
short net). Each row names how to read between it and the next row of its case:

| interpolation | between two rows of a case | used for |
|---|---|---|
| `linear` | qcrit is linear in load | a strike on the output node |
| `log` | ln(qcrit) is linear in load | a strike on an inner node, whose charge grows roughly exponentially with load |

Between a charge and `none` the critical charge is at least the lower row's charge. Inner-node cases carry
load points of their own, and the load where a case stops upsetting is bracketed by bisection on load, so
their rows are denser than those of the output node.

## Commands

| command | what it does |
|---|---|
| `feqcrit characterize feqcrit.toml --corner tt [--jobs N]` | plans, runs and collects every job, then writes the Liberty and the sidecar |
| `feqcrit characterize feqcrit.toml --corner tt --plan` | writes the run folders that are not done and lists them in build/runs/tt/plan.txt |
| `feqcrit run-job FOLDER` | runs one planned folder, for a cluster's scheduler (a Slurm job array over plan.txt) |
| `feqcrit playback feqcrit.toml --cell CELL` | a signoff [[bench]] command: replays the written table at unseen loads |
| `feqcrit pending-guard signoff/pending signoff` | prints the open items and fails if an accuracy gate stands among them |

A run folder keeps its deck, log and result. A folder whose result matches the hash of its deck, netlist
and model header is reused, so an interrupted run resumes where it stopped and a repeated `make`
simulates nothing new. Playback prints each miss by cell, node and error on stderr; one bench runs alone with
`signoff sim signoff/feqcrit.toml playback_inv_1`.

## Layout

| path | contents |
|---|---|
| src/ | the crate: error, config, logic, netlist, cell, deck, ngspice, jobs, set (probe, strike, qcrit), table, liberty, sidecar, playback, pending, flow |
| decks/ | SPICE deck templates with their .control loops |
| signoff/ | feqcrit.toml for signoff, and pending |
| tests/cases/ | inputs written for the tests |
| tests/fixtures/ | netlists taken from `signoff extract`, and one plain kit netlist |
| tests/faults/ | the fault patches |
| doc/ | design notes and the design review |
