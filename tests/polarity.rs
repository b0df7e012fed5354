// The two rows that the polarity_swapped fault exchanges differ beyond the playback bound at every load
// of the base sidecar axis, so the fault can fail on a value.

mod common;
use common::*;

use feqcrit::playback::{judge, Check};

#[test]
fn swapped_rows_differ_beyond_the_bound() {
    let config = config("", &[]);
    let header = header(&config);
    let folder = scratch("polarity");
    let iso = kit_cell(&config, ISO);
    let inverter = kit_cell(&config, INV);
    let next_input = pins(&config, &inverter, &header, &folder.join("inv")).mean("A");
    let max_load = pins(&config, &iso, &header, &folder).max_capacitance["X"];
    // the next stage's input alone, then the base grid above it
    let next_input = feqcrit::table::round(next_input);
    let mut loads = vec![next_input];
    loads.extend(feqcrit::table::geometric(config.liberty.first_load_pf * 1e-12, max_load, config.liberty.points).into_iter().filter(|load| *load > next_input));
    assert!(loads.len() >= 4, "{:?}", loads);

    let cases = cases(&config, &iso, &header, &folder);
    let high = find(&cases, "A&!SLEEP", "X", "negative");
    let low = find(&cases, "!A&!SLEEP", "X", "positive");
    let found = bisect(&config, &iso, &inverter, next_input, &header, &cases, &[(high, loads.clone()), (low, loads.clone())], &folder).unwrap();
    for load in &loads {
        let at = |case: usize| found.iter().find(|(index, l, _)| *index == case && l == load).unwrap().2;
        let (a, b) = (at(high), at(low));
        assert!(a.upset && b.upset);
        let (a, b) = (a.charge * 1e15, b.charge * 1e15);
        let bound = (config.qcrit.bound_pct, config.qcrit.bound_fc);
        let limit = config.qcrit.max_charge_pc * 1e3;
        // either row written in the other's place misses, whichever of the two the fresh run gives
        assert!(judge(&Check::Interpolated { expected_fc: a }, Some(b), limit, bound.0, bound.1) > 1.0, "{} fF: {} and {} fC", load * 1e15, a, b);
        assert!(judge(&Check::Interpolated { expected_fc: b }, Some(a), limit, bound.0, bound.1) > 1.0, "{} fF: {} and {} fC", load * 1e15, a, b);
        println!("{:.2} fF: (A&!SLEEP, X, negative) {:.2} fC, (!A&!SLEEP, X, positive) {:.2} fC", load * 1e15, a, b);
    }
}
