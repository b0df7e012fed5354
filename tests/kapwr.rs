// The KAPWR cells are supplied from KAPWR alone: they switch with VPWR at 0 V and stop with KAPWR at 0 V.

mod common;
use common::*;

use feqcrit::ngspice::Values;

fn run(vpwr: f64, kapwr: f64, folder: &str) -> Values {
    let config = config("", &[]);
    let deck = std::fs::read_to_string("tests/cases/kapwr.sp")
        .unwrap()
        .replace("{{vpwr}}", &vpwr.to_string())
        .replace("{{kapwr}}", &kapwr.to_string());
    case_deck(&config, &scratch(folder), deck, KAPWR_INV, &["y_low_input", "y_high_input", "y_top"])
}

#[test]
fn switches_with_vpwr_at_zero() {
    let values = run(0.0, 1.8, "kapwr-vpwr-off");
    assert!(values["y_low_input"] > 1.7, "{:?}", values);
    assert!(values["y_high_input"] < 0.1, "{:?}", values);
}

#[test]
fn stops_with_kapwr_at_zero() {
    // with its p-channel sources at 0 V, Y floats and junction leakage from the 1.8 V well holds it
    // near 0.45 V; it never reaches a logic high
    let values = run(1.8, 0.0, "kapwr-kapwr-off");
    assert!(values["y_top"] < 0.9, "{:?}", values);
    assert!(values["y_high_input"] < 0.1, "{:?}", values);
}

#[test]
fn the_liberty_names_kapwr_as_related_power_pin() {
    let config = config("", &[]);
    let cell = kit_cell(&config, KAPWR_INV);
    assert_eq!(cell.power, "KAPWR");
}
