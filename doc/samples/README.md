# Samples

feqcrit_tt.lib and feqcrit_tt.qcrit.csv are generated files, copied from build/lib/tt/ after
`feqcrit characterize feqcrit.toml --corner tt` (run by `make`). signoff's rebuilt check compares both
committed files with the ones each run builds, so a change that moves the library must renew the samples.
`tests/second_simulation.rs` reads the committed critical-charge table.
