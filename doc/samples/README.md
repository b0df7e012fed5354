# Samples

feqcrit_tt.lib, feqcrit_tt.qcrit.csv, feqcrit_tt.broadening.csv, feqcrit_tt.window.csv and
feqcrit_tt.capture.csv are generated files, copied from
build/lib/tt/ after `feqcrit characterize feqcrit.toml --corner tt --sample ci` (run by `make test` and CI),
so they hold the sample `ci`: every cell's Liberty and the strike cases that the sample keeps. signoff's rebuilt check
compares each committed file with the one that its run builds, so a change that moves the library must renew
the samples. The pulse table (about 150 kB) is not committed.

`tests/second_simulation.rs` reads the committed critical-charge table and drives lpflow_clkinvkapwr_2's A
against capacitors of its committed rise and fall capacitance, `tests/pulses.rs` the critical-charge and
broadening tables, `tests/paths.rs` maps iso_parity onto the committed Liberty and times the short paths on
it, and `tests/capture.rs` and
`tests/capture_folders.rs` strike dfxtp_1 again at the rows of the window and capture tables, and
`tests/flop_constraints.rs` and `tests/setup_hold.rs` check the pulse widths of dfxtp_1's CLK and the
latch's SLEEP_B in the committed Liberty between their grid points.
