// The DC masking test forces a node 0.7 V past the other rail, where a strike's junction clamps it. On
// lpflow_isobufsrc_4, SLEEP = 1 holds X low whatever a_419_21 does; on the latch, a_381_47 forced below
// ground opens the transmission nFET that holds it closed, so that case is not masked.

mod common;
use common::*;

const ISOBUF: &str = "sky130_fd_sc_hd__lpflow_isobufsrc_4";
const LATCH: &str = "sky130_fd_sc_hd__lpflow_inputisolatch_1";

/// The level that a masked case's reason says the node was forced to.
fn forced_to(reason: &str) -> f64 {
    let after = reason.split("forced to ").nth(1).unwrap_or_else(|| panic!("no forced level in '{}'", reason));
    let value = after.split(" V").next().unwrap();
    value.parse().unwrap_or_else(|_| panic!("'{}' of '{}' is not a level", value, reason))
}

#[test]
fn a_419_21_is_masked_while_sleep_holds_the_output() {
    let config = config("", &[]);
    let header = header(&config);
    let folder = scratch("masking-isobuf");
    let cell = kit_cell(&config, ISOBUF);
    let cases = cases(&config, &cell, &header, &folder);
    for when in ["!A&SLEEP", "A&SLEEP"] {
        let masked: Vec<_> = cases.iter().filter(|case| case.when == when && case.node == "a_419_21").collect();
        assert!(!masked.is_empty(), "no a_419_21 case with {}", when);
        for case in masked {
            let reason = case.masked.as_deref().unwrap_or_else(|| panic!("{} is not masked", case.key()));
            // past the rail by the junction's 0.7 V, X stays low
            let expected = if case.polarity.name() == "positive" { 1.8 + 0.7 } else { -0.7 };
            assert!((forced_to(reason) - expected).abs() < 1e-9, "{}: {}", case.key(), reason);
            assert!(reason.contains("leaves X at 0.0"), "{}", reason);
        }
    }
    for when in ["!A&!SLEEP", "A&!SLEEP"] {
        let open: Vec<_> = cases.iter().filter(|case| case.when == when && case.node == "a_419_21").collect();
        assert!(!open.is_empty() && open.iter().all(|case| case.masked.is_none()), "{}: {:?}", when, open);
    }
}

#[test]
fn a_381_47_of_the_holding_latch_is_not_masked_at_the_clamp() {
    // forced only to ground, this node looked masked, yet a strike of about 52 fC flips the latch
    let config = config("", &[]);
    let header = header(&config);
    let folder = scratch("masking-latch");
    let cell = kit_cell(&config, LATCH);
    let cases = cases(&config, &cell, &header, &folder);
    let case = &cases[find(&cases, "!D&!SLEEP_B&!Q", "a_381_47", "negative")];
    assert!(case.masked.is_none(), "{} is masked: {:?}", case.key(), case.masked);
    let masked: Vec<_> = cases.iter().filter_map(|case| case.masked.as_deref()).collect();
    assert!(!masked.is_empty(), "no case of the latch is masked");
    for reason in masked {
        let level = forced_to(reason);
        assert!((level + 0.7).abs() < 1e-9 || (level - 2.5).abs() < 1e-9, "{}", reason);
    }
}

#[test]
fn a_dc_masked_case_stays_masked_only_where_the_charge_limit_does_not_upset() {
    let config = config("", &[]);
    let header = header(&config);
    let folder = scratch("masking-limit");
    let cell = kit_cell(&config, ISOBUF);
    let next = kit_cell(&config, INV);
    let cases = cases(&config, &cell, &header, &folder);
    let corner = config.corner("tt").unwrap();
    let bench = feqcrit::set::qcrit::Bench { config: &config, corner, cell: &cell, next: &next, next_capacitance: 2.4277e-15, header: &header };
    // the heaviest load of X and the next stage's input alone
    let loads = [0.2788650e-12, 2.4277e-15];
    let stops = [2e-9, 2e-9];
    let strike = |when: &str, polarity: &str| {
        let case = find(&cases, when, "a_419_21", polarity);
        assert!(cases[case].masked.is_some(), "{} is not masked in DC", cases[case].key());
        let run = bench.masking(&cases, case, &loads, &stops, &folder.join(format!("c{}", case)), "test").unwrap();
        feqcrit::set::qcrit::masking_read(&run.execute().unwrap(), case, loads.len(), 1.8).unwrap()
    };

    // SLEEP holds X low in DC, yet 10 pC drives a_419_21 far above vdd and couples X up past vdd/2
    let up = strike("A&SLEEP", "positive");
    println!("A&SLEEP a_419_21 positive at 10 pC: {:?}", up);
    assert!(up.iter().any(|one| one.upset), "{:?}", up);

    // a negative strike pulls X below ground, away from the other rail: no upset, however far
    let down = strike("!A&SLEEP", "negative");
    println!("!A&SLEEP a_419_21 negative at 10 pC: {:?}", down);
    assert!(down.iter().all(|one| !one.upset && one.toward < 0.9), "{:?}", down);
    assert!(down.iter().any(|one| one.away > 0.9), "X did not move more than vdd/2 below ground: {:?}", down);

    // the critical-charge deck, by the same rule, finds no upset for it up to its bracket's top
    let case = find(&cases, "!A&SLEEP", "a_419_21", "negative");
    let mut open = cases.clone();
    open[case].masked = None;
    let found = bisect(&config, &cell, &next, 2.4277e-15, &header, &open, &[(case, vec![2.4277e-15])], &folder).unwrap();
    println!("!A&SLEEP a_419_21 negative in the critical-charge deck: {:?}", found[0].2);
    assert!(!found[0].2.upset && found[0].2.charge > 1e-12, "{:?}", found[0].2);
}

#[test]
fn a_case_that_only_the_limit_upsets_starts_its_bracket_there() {
    // eight doublings from the load's charge at vdd stop near 3 pC, short of this case's critical charge
    let config = config("", &[]);
    let header = header(&config);
    let folder = scratch("masking-from-limit");
    let cell = kit_cell(&config, LATCH);
    let next = kit_cell(&config, INV);
    let mut cases = cases(&config, &cell, &header, &folder);
    let case = find(&cases, "!D&!SLEEP_B&!Q", "a_27_47", "negative");
    assert!(cases[case].masked.is_some(), "{} is not masked in DC", cases[case].key());
    cases[case].masked = None;
    let load = 2.4277e-15;
    let short = bisect(&config, &cell, &next, load, &header, &cases, &[(case, vec![load])], &folder.join("short")).unwrap();
    println!("from the load's charge: {:?}", short[0].2);
    assert!(!short[0].2.upset && short[0].2.charge < 4e-12, "{:?}", short[0].2);
    cases[case].from_limit = true;
    let found = bisect(&config, &cell, &next, load, &header, &cases, &[(case, vec![load])], &folder.join("limit")).unwrap();
    println!("from the limit: {:?}", found[0].2);
    assert!(found[0].2.upset && found[0].2.charge > short[0].2.charge && found[0].2.charge < 10e-12, "{:?}", found[0].2);
}
