// A hand calculation that brackets the critical charge of inv_1's output at its largest load, within a
// factor well under 2, so that a charge off by a factor of 2 cannot pass.

mod common;
use common::*;

/// Share of an EXP strike's charge delivered by time t after it starts.
fn delivered(t: f64, tau_rise: f64, tau_fall: f64) -> f64 {
    1.0 - (tau_fall * (-t / tau_fall).exp() - tau_rise * (-t / tau_rise).exp()) / (tau_fall - tau_rise)
}

#[test]
fn critical_charge_of_inv_1_at_its_largest_load() {
    let Inverter { config, header, cell: inverter, folder, pins } = inverter("hand-calc");
    let load = pins.max_capacitance["Y"];
    let next_input = pins.mean("A");

    // the restoring current never exceeds the p-channel current with Y at 0 V (a second simulation)
    let deck = std::fs::read_to_string("tests/cases/pmos_current.sp").unwrap();
    let current = case_deck(&config, &folder.join("current"), deck, INV, &["current"])["current"];
    assert!(current > 50e-6 && current < 1e-3, "{}", current);

    // Y must lose at least the load capacitor's charge for half of vdd
    let vdd = 1.8;
    let lower = (load - next_input) * vdd / 2.0;

    // Y surely falls by vdd/2 once the delivered charge, less all the current that could restore it,
    // covers a generous total capacitance: the load, plus 10 fF for Y's own wiring (0.4 fF extracted),
    // its drain junctions and the next stage's gate
    let (tau_rise, tau_fall) = (5e-12, 50e-12);
    let capacitance = load + 10e-15;
    let upper = (1..=100)
        .map(|step| {
            let t = step as f64 * 10e-12;
            (capacitance * vdd / 2.0 + current * t) / delivered(t, tau_rise, tau_fall)
        })
        .fold(f64::INFINITY, f64::min);
    assert!(upper < 2.0 * lower, "the hand bounds {} and {} are too far apart to catch a factor of 2", lower, upper);

    let cases = cases(&config, &inverter, &header, &folder);
    let index = find(&cases, "!A", "Y", "negative");
    let found = bisect(&config, &inverter, &inverter, next_input, &header, &cases, &[(index, vec![load])], &folder).unwrap();
    let charge = found[0].2.charge;
    println!("load {:.4} pF, current {:.1} uA: {:.1} fC <= qcrit {:.1} fC <= {:.1} fC", load * 1e12, current * 1e6, lower * 1e15, charge * 1e15, upper * 1e15);
    assert!(found[0].2.upset);
    assert!(lower <= charge && charge <= upper, "{} fC lies outside {} to {} fC", charge * 1e15, lower * 1e15, upper * 1e15);
}
