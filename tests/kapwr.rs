// The KAPWR cells are supplied from KAPWR alone: they switch with VPWR at 0 V and stop with KAPWR at 0 V.

mod common;
use common::*;

use feqcrit::ngspice::Values;

const KAPWR_BUF: &str = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8";

fn run(cell: &str, vpwr: f64, kapwr: f64, folder: &str) -> Values {
    let config = config("", &[]);
    let kit = kit_cell(&config, cell);
    let output = kit.outputs[0].clone();
    let ports: Vec<String> =
        kit.netlist.ports.iter().map(|port| if *port == output { "out".to_string() } else { port.to_lowercase() }).collect();
    let deck = std::fs::read_to_string("tests/cases/kapwr.sp")
        .unwrap()
        .replace("{{cell}}", cell)
        .replace("{{ports}}", &ports.join(" "))
        .replace("{{vpwr}}", &vpwr.to_string())
        .replace("{{kapwr}}", &kapwr.to_string());
    case_deck(&config, &scratch(folder), deck, cell, &["out_low_input", "out_high_input", "out_top"])
}

#[test]
fn the_inverter_switches_with_vpwr_at_zero() {
    let values = run(KAPWR_INV, 0.0, 1.8, "kapwr-inv-vpwr-off");
    assert!(values["out_low_input"] > 1.7, "{:?}", values);
    assert!(values["out_high_input"] < 0.1, "{:?}", values);
}

#[test]
fn the_inverter_stops_with_kapwr_at_zero() {
    // with its p-channel sources at 0 V, Y floats and junction leakage from the 1.8 V well holds it
    // near 0.45 V; it never reaches a logic high
    let values = run(KAPWR_INV, 1.8, 0.0, "kapwr-inv-kapwr-off");
    assert!(values["out_top"] < 0.9, "{:?}", values);
    assert!(values["out_high_input"] < 0.1, "{:?}", values);
}

#[test]
fn the_buffer_switches_with_vpwr_at_zero() {
    let values = run(KAPWR_BUF, 0.0, 1.8, "kapwr-buf-vpwr-off");
    assert!(values["out_low_input"] < 0.1, "{:?}", values);
    assert!(values["out_high_input"] > 1.7, "{:?}", values);
}

#[test]
fn the_buffer_stops_with_kapwr_at_zero() {
    // both stages lose their p-channel supply, so X never rises to a logic high
    let values = run(KAPWR_BUF, 1.8, 0.0, "kapwr-buf-kapwr-off");
    assert!(values["out_top"] < 0.9, "{:?}", values);
    assert!(values["out_high_input"] < 0.9, "{:?}", values);
}

#[test]
fn the_liberty_names_kapwr_as_related_power_pin() {
    let config = config("", &[]);
    for name in [KAPWR_INV, KAPWR_BUF] {
        assert_eq!(kit_cell(&config, name).power, "KAPWR", "{}", name);
    }
    let inverter = kit_cell(&config, INV);
    assert_eq!(inverter.power, "VPWR");
}
