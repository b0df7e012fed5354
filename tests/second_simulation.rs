// Figures that signoff does not simulate, or compares only roughly, checked by a second simulation.

mod common;
use common::*;

#[test]
fn the_slowest_transition_at_max_capacitance_is_max_transition() {
    let Inverter { config, folder, pins, .. } = inverter("max-capacitance");
    let load = pins.max_capacitance["Y"];
    let deck = std::fs::read_to_string("tests/cases/maxcap.sp").unwrap().replace("{{load}}", &format!("{:e}", load));
    let values = case_deck(&config, &folder.join("check"), deck, INV, &["fall", "rise"]);
    let slowest = values["fall"].max(values["rise"]);
    let target = config.liberty.max_transition_ns * 1e-9;
    println!("{:.4} pF: rise {:.1} ps, fall {:.1} ps", load * 1e12, values["rise"] * 1e12, values["fall"] * 1e12);
    assert!((slowest / target - 1.0).abs() < 0.01, "{} s against {} s", slowest, target);
}

#[test]
fn pin_capacitance_agrees_with_a_second_deck() {
    // signoff compares capacitance only within a factor of 1.35; this deck, with another transition,
    // holds it to 2% on each edge
    let Inverter { config, folder, pins, .. } = inverter("pin-capacitance");
    let (rise, fall) = pins.capacitance["A"];
    let deck = std::fs::read_to_string("tests/cases/pincap.sp").unwrap();
    let values = case_deck(&config, &folder.join("check"), deck, INV, &["rise", "fall"]);
    println!("rise {:.4} fF against {:.4} fF, fall {:.4} fF against {:.4} fF", rise * 1e15, values["rise"] * 1e15, fall * 1e15, values["fall"] * 1e15);
    assert!((rise / values["rise"] - 1.0).abs() < 0.02);
    assert!((fall / values["fall"] - 1.0).abs() < 0.02);
}
