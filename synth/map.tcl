# Map iso_parity onto the feqcrit Liberty: yosys -c synth/map.tcl, with FEQCRIT_LIBERTY and FEQCRIT_SYNTH set
set liberty $::env(FEQCRIT_LIBERTY)
set out $::env(FEQCRIT_SYNTH)
set here [file dirname [info script]]
file mkdir $out

# scorr is left out of the ABC script because it warns on a network without flip-flops
yosys read_liberty -lib $liberty
yosys read_verilog $here/iso_parity.v
yosys synth -top iso_parity -flatten -noabc
yosys abc -liberty $liberty -script {+strash;dc2;map;topo}
yosys opt_clean
yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr $out/iso_parity.v

# equivalence with the RTL, the cells read with their Liberty functions
yosys design -reset
yosys read_verilog $here/iso_parity.v
yosys proc
yosys rename iso_parity gold
yosys read_liberty $liberty
yosys read_verilog $out/iso_parity.v
yosys rename iso_parity gate
yosys flatten gate
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys equiv_simple
yosys equiv_status -assert
