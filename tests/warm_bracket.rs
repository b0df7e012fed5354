// The critical-charge bracket started from a guess (the stage's interpolation between bisected loads, or
// the session's extrapolation from its heavier loads) gives the charge of the unchanged cold search,
// which starts from the load's charge at vdd with no guess, within the bisection's tolerance, and with
// fewer transients.

mod common;
use common::*;

use feqcrit::set::qcrit::{self, Found, Request};
use feqcrit::table::Interpolation;

fn run(setup: &Inverter, cases: &[feqcrit::set::strike::Case], request: Request, name: &str) -> Vec<(f64, Found)> {
    let corner = setup.config.corner("tt").unwrap();
    let next_input = feqcrit::table::round(setup.pins.mean("A"));
    let bench = qcrit::Bench { config: &setup.config, corner, cell: &setup.cell, next: &setup.cell, next_capacitance: next_input, header: &setup.header };
    let requests = [request];
    let run = bench.run(cases, &requests, &setup.folder.join(name), "test").unwrap();
    let values = run.execute().unwrap();
    qcrit::read(&values, &requests).unwrap().into_iter().map(|(_, load, found)| (load, found)).collect()
}

#[test]
fn a_guessed_bracket_gives_the_cold_search_charge_with_fewer_transients() {
    let setup = inverter("warm-bracket");
    let config = &setup.config;
    let cases = cases(config, &setup.cell, &setup.header, &setup.folder);
    let case = find(&cases, "!A", "Y", "negative");
    let next_input = feqcrit::table::round(setup.pins.mean("A"));
    let max_load = setup.pins.max_capacitance["Y"];
    // heaviest first, as the stage asks
    let mut loads = feqcrit::table::geometric(next_input, max_load, 6);
    loads.reverse();
    let stops = |count: usize| vec![1.5e-9; count];

    // the unchanged search: each load alone, from its charge at vdd
    let mut cold = Vec::new();
    for (at, load) in loads.iter().enumerate() {
        cold.extend(run(&setup, &cases, Request::cold(case, vec![*load], stops(1)), &format!("cold{}", at)));
    }
    let tolerance = config.qcrit.rel_tol;
    let agree = |label: &str, warm: &[(f64, Found)], against: &[(f64, Found)]| {
        for ((load, a), (_, b)) in warm.iter().zip(against) {
            assert!(a.upset && b.upset && a.converged && b.converged, "{} at {:e} F: {:?} {:?}", label, load, a, b);
            let gap = (a.charge - b.charge).abs() / a.charge.max(b.charge);
            println!("{} {:.3} fF: {:.4} fC against {:.4} fC cold ({:.3}%), {} and {} transients", label, load * 1e15, a.charge * 1e15, b.charge * 1e15, 100.0 * gap, a.transients, b.transients);
            assert!(gap < tolerance, "{} at {:e} F: {} and {} C differ by more than {}", label, load, a.charge, b.charge, tolerance);
        }
    };
    let total = |found: &[(f64, Found)]| found.iter().map(|(_, one)| one.transients).sum::<usize>();

    // one session: the first two loads start cold, the others around the extrapolation of the two before
    let chain = run(&setup, &cases, Request::cold(case, loads.clone(), stops(loads.len())), "chain");
    agree("chain", &chain, &cold);
    println!("chain: {} transients, cold: {}", total(&chain), total(&cold));
    assert!(total(&chain) < total(&cold), "{} against {}", total(&chain), total(&cold));

    // guesses too low and too high by far: the bracket widens by doubling and finds the same charge
    for (label, scale) in [("low", 0.6), ("high", 1.7)] {
        let guesses = cold.iter().map(|(_, one)| scale * one.charge).collect();
        let found = run(&setup, &cases, Request { case, loads: loads.clone(), stops: stops(loads.len()), guesses }, label);
        agree(label, &found, &cold);
        assert!(found.iter().all(|(_, one)| one.doublings > 0) == (scale < 1.0), "{}: {:?}", label, found);
    }

    // a guess past the charge limit: both ends stay at or below it, and the bracket widens down to the charge
    let limit = config.qcrit.max_charge_pc * 1e-12;
    let far = run(&setup, &cases, Request { case, loads: vec![loads[5]], stops: stops(1), guesses: vec![2.0 * limit] }, "past-limit");
    agree("past the limit", &far, &cold[5..]);

    // the stage's guess at the midpoints, read linearly between the cold loads either side
    let mids: Vec<f64> = loads.windows(2).map(|pair| feqcrit::table::midpoint(pair[1], pair[0])).collect();
    let mut mid_cold = Vec::new();
    for (at, load) in mids.iter().enumerate() {
        mid_cold.extend(run(&setup, &cases, Request::cold(case, vec![*load], stops(1)), &format!("mid{}", at)));
    }
    let guesses: Vec<f64> = mids.iter().map(|load| feqcrit::stage::charge::guess_between(&cold, Interpolation::Linear, *load).unwrap()).collect();
    assert!(guesses.iter().all(|guess| *guess > 0.0), "{:?}", guesses);
    let guessed = run(&setup, &cases, Request { case, loads: mids.clone(), stops: stops(mids.len()), guesses }, "guessed");
    agree("midpoint", &guessed, &mid_cold);
    println!("midpoints: {} transients guessed, {} cold", total(&guessed), total(&mid_cold));
    assert!(total(&guessed) < total(&mid_cold), "{} against {}", total(&guessed), total(&mid_cold));
}
