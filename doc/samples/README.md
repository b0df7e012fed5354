# Samples

feqcrit_tt.lib, feqcrit_tt.qcrit.csv and feqcrit_tt.broadening.csv are generated files, copied from
build/lib/tt/ after `feqcrit characterize feqcrit.toml --corner tt --sample ci` (run by `make test` and CI),
so they hold the sample `ci`: every cell's Liberty and the strike cases that the sample keeps. signoff's rebuilt check
compares each committed file with the one that its run builds, so a change that moves the library must renew
the samples. The pulse table (about 150 kB) is not committed.

`tests/second_simulation.rs` reads the committed critical-charge table, `tests/pulses.rs` the critical-charge
and broadening tables, and `tests/paths.rs` maps iso_parity onto the committed Liberty.
