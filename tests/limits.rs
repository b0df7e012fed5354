// Bracket and bisection limits of the critical-charge deck, each with a case just inside and one just past.

mod common;
use common::*;

use feqcrit::cell::Cell;
use feqcrit::config::Config;
use feqcrit::set::qcrit::Found;

const HELD: &str = "
[[cell]]
name = \"feq_held_12\"
function = { Y = \"!A\" }
[[cell]]
name = \"feq_held_25\"
function = { Y = \"!A\" }
[[cell]]
name = \"feq_held_6\"
function = { Y = \"!A\" }
[[cell]]
name = \"feq_held_8\"
function = { Y = \"!A\" }
";

fn held(config: &Config, name: &str) -> Cell {
    let netlist = std::fs::read_to_string("tests/cases/limits.spice").unwrap();
    let lef = std::fs::read_to_string("tests/cases/limits.lef").unwrap();
    cell(config, name, &netlist, &lef)
}

fn try_strike_y(config: &Config, struck: &Cell, load: f64, folder: &str) -> Result<Found, String> {
    let header = header(config);
    let next = kit_cell(config, INV);
    let folder = scratch(folder);
    let cases = cases(config, struck, &header, &folder);
    let index = find(&cases, "!A", "Y", "negative");
    let found = bisect(config, struck, &next, 2.4e-15, &header, &cases, &[(index, vec![load])], &folder)?;
    Ok(found[0].2)
}

fn strike_y(config: &Config, struck: &Cell, load: f64, folder: &str) -> Found {
    try_strike_y(config, struck, load, folder).unwrap()
}

#[test]
fn eight_doublings_reach_an_upset_and_a_ninth_is_not_tried() {
    let config = config(HELD, &[]);
    let within = strike_y(&config, &held(&config, "feq_held_25"), 5e-15, "limits-doubling-within");
    assert!(within.upset && within.doublings == 8, "{:?}", within);

    let past = strike_y(&config, &held(&config, "feq_held_12"), 5e-15, "limits-doubling-past");
    assert!(!past.upset && past.doublings == 8, "{:?}", past);
    // the largest charge tried is the eighth doubling of (load + node) * vdd, not a ninth
    let first = (5e-15 + 1.718e-15) * 1.8;
    assert!((past.charge / (256.0 * first) - 1.0).abs() < 0.01, "{:?}", past);

    // the same case with a ninth doubling allowed does upset, so it lies just past the limit
    let nine = config_with_limit("doublings = 8", "doublings = 9");
    let ninth = strike_y(&nine, &held(&nine, "feq_held_12"), 5e-15, "limits-doubling-ninth");
    assert!(ninth.upset && ninth.doublings == 9, "{:?}", ninth);
}

fn config_with_limit(from: &str, to: &str) -> Config {
    config(HELD, &[(from, to)])
}

#[test]
fn the_bracket_never_passes_ten_picocoulomb() {
    let config = config(HELD, &[]);
    let within = strike_y(&config, &held(&config, "feq_held_8"), 2e-12, "limits-charge-within");
    assert!(within.upset && within.charge <= 10e-12 && within.charge > 9e-12, "{:?}", within);

    let past = strike_y(&config, &held(&config, "feq_held_6"), 2e-12, "limits-charge-past");
    assert!(!past.upset, "{:?}", past);
    assert_eq!(past.charge, 10e-12, "the last charge tried is clamped to 10 pC: {:?}", past);

    // a bracket whose first top, (load + node) * vdd, is already past 10 pC starts at 10 pC
    let heavy = strike_y(&config, &held(&config, "feq_held_6"), 6e-12, "limits-charge-first");
    assert!(heavy.charge <= 10e-12 && heavy.doublings == 0, "{:?}", heavy);
}

#[test]
fn a_bisection_that_runs_out_of_steps_fails_the_job() {
    // with the default tolerances the case meets 0.2% after some steps well under 24
    let default = config("", &[]);
    let plain = strike_y(&default, &kit_cell(&default, INV), 5e-15, "limits-steps-default");
    assert!(plain.upset && plain.converged && plain.steps < 24, "{:?}", plain);

    // a limit of exactly that count still meets the tolerance on its last step
    let count = format!("steps = {}", plain.steps);
    let exact = config("", &[("steps = 24", count.as_str())]);
    let within = strike_y(&exact, &kit_cell(&exact, INV), 5e-15, "limits-steps-exact");
    assert!(within.converged && within.steps == plain.steps && within.charge == plain.charge, "{:?} {:?}", within, plain);

    // one step fewer leaves the bracket wider than the tolerance, and the job fails
    let fewer = format!("steps = {}", plain.steps - 1);
    let short = config("", &[("steps = 24", fewer.as_str())]);
    let error = try_strike_y(&short, &kit_cell(&short, INV), 5e-15, "limits-steps-short").unwrap_err();
    assert!(error.contains(&format!("stopped after {} steps", plain.steps - 1)), "{}", error);

    // tolerances so fine that only the step count can end the bisection fail at 24 steps
    let fine = config("", &[("rel_tol = 0.002", "rel_tol = 1e-12"), ("abs_tol_fc = 0.01", "abs_tol_fc = 1e-9")]);
    let error = try_strike_y(&fine, &kit_cell(&fine, INV), 5e-15, "limits-steps-fine").unwrap_err();
    assert!(error.contains("stopped after 24 steps"), "{}", error);
}

#[test]
fn a_pulse_that_outlasts_the_stop_time_is_run_again_twice_then_fails() {
    // inv_1 at 140 fF recovers about 1 ns after a strike well above its critical charge
    let config = config("", &[]);
    let header = header(&config);
    let inverter = kit_cell(&config, INV);
    let corner = config.corner("tt").unwrap();
    let folder = scratch("limits-stop");
    let cases = cases(&config, &inverter, &header, &folder);
    let index = find(&cases, "!A", "Y", "negative");
    let bench = feqcrit::set::qcrit::Bench {
        config: &config,
        corner,
        cell: &inverter,
        next: &inverter,
        next_capacitance: 2.4e-15,
        header: &header,
    };
    let at = |stop: f64, name: &str| {
        let requests = [feqcrit::set::qcrit::Request { case: index, loads: vec![140e-15], stops: vec![stop] }];
        bench.run(&cases, &requests, &folder.join(name), "test").unwrap().execute()
    };
    // 0.4 ns, doubled to 1.6 ns, sees the second crossing
    assert!(at(0.4e-9, "long").is_ok());
    // 0.15 ns doubled twice is 0.6 ns, which is not enough: a single crossing fails the job
    let error = at(0.15e-9, "short").unwrap_err().to_string();
    assert!(error.contains("crosses once"), "{}", error);
}
