# inv_1 alone on a 3-point grid with one refinement pass (with none, no pulses are measured), for
# tests/stop.rs. The test writes a copy into each of its folders under target/feqcrit-tests/stop/ with the
# two paths of the crate made whole, so that out and runs land beside the copy.

[library]
name = "feqcrit"
kit = "sky130hd"
extracted = "tests/fixtures/extracted"
out = "lib"
runs = "runs"
pending = "signoff/pending"
next_stage = "sky130_fd_sc_hd__inv_1"

# pg_pin types, as the kit's Liberty gives them
[supplies]
VPWR = "primary_power"
KAPWR = "backup_power"
VGND = "primary_ground"
VPB = "nwell"
VNB = "pwell"

[[cell]]
name = "sky130_fd_sc_hd__inv_1"
function = { Y = "!A" }

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25
liberty_name = "tt_025C_1v80"

[strike]
tau_rise_ps = 5.0
tau_fall_ps = 50.0
time_ps = 100.0

[liberty]
first_transition_ns = 0.01
last_transition_ns = 1.5
first_load_pf = 0.0005
points = 3
max_transition_ns = 1.5
bound_pct = 5.0
bound_ps = 2.0

[refine]
passes = 1
added_points = 3
mask_steps = 6
own_passes = 3
own_points = 8

[qcrit]
doublings = 8
max_charge_pc = 10.0
rel_tol = 0.002
abs_tol_fc = 0.01
steps = 24
bound_pct = 5.0
bound_fc = 0.5

[pulse]
ratios = [1.1, 1.25, 1.5, 2.0, 3.0, 5.0, 10.0]
bound_pct = 5.0
bound_ps = 2.0
bf_bound_pct = 5.0

[seeds]
spice = 1
