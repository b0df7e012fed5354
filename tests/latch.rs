// The latch's holding states: each stored value is a state of its own, written before any strike, and a
// write that fails fails the job.

mod common;
use common::*;

use std::collections::BTreeMap;

use feqcrit::set::probe;
use feqcrit::set::state::StateFacts;
use feqcrit::set::pulse;
use feqcrit::set::qcrit::{self, Request};

pub const LATCH: &str = "sky130_fd_sc_hd__lpflow_inputisolatch_1";

#[test]
fn both_stored_values_are_states_of_their_own() {
    let config = config("", &[]);
    let latch = kit_cell(&config, LATCH);
    let whens: Vec<String> = latch.states().iter().map(|state| latch.when(state)).collect();
    assert_eq!(whens, ["!D&!SLEEP_B&!Q", "!D&!SLEEP_B&Q", "!D&SLEEP_B", "D&!SLEEP_B&!Q", "D&!SLEEP_B&Q", "D&SLEEP_B"]);

    // the probe writes each stored value and finds Q there
    let header = header(&config);
    let folder = scratch("latch-states");
    let facts = probe(&config, &latch, &header, &folder);
    for state in &facts {
        let expected = latch.evaluate("Q", &state.inputs).unwrap();
        let level = state.outputs["Q"];
        assert!((level - if expected { 1.8 } else { 0.0 }).abs() < 0.05, "{} at {} V", latch.when(&state.inputs), level);
    }
    let cases = cases(&config, &latch, &header, &folder);
    for when in ["D&!SLEEP_B&Q", "D&!SLEEP_B&!Q", "!D&!SLEEP_B&Q", "!D&!SLEEP_B&!Q"] {
        assert!(cases.iter().any(|case| case.when == when && case.node == "Q"), "no strike on Q with {}", when);
    }
}

#[test]
fn a_write_phase_that_leaves_the_wrong_value_fails_the_probe() {
    let config = config("", &[]);
    let latch = kit_cell(&config, LATCH);
    let state: Vec<(String, bool)> = vec![("D".into(), true), ("SLEEP_B".into(), false), ("Q".into(), true)];
    let facts = |level: f64| StateFacts { inputs: state.clone(), outputs: BTreeMap::from([("Q".to_string(), level)]), nodes: Vec::new() };
    assert!(probe::check_logic(&latch, &[facts(1.79)], 1.8).is_ok());
    let error = probe::check_logic(&latch, &[facts(0.02)], 1.8).unwrap_err().to_string();
    assert!(error.contains("the write phase left Q at 0.020 V"), "{}", error);
}

#[test]
fn a_stored_value_that_the_write_failed_to_set_fails_the_job() {
    let config = config("", &[]);
    let latch = kit_cell(&config, LATCH);
    let next = kit_cell(&config, INV);
    let header = header(&config);
    let folder = scratch("latch-write");
    let cases = cases(&config, &latch, &header, &folder);
    let loop_node = find(&cases, "D&!SLEEP_B&Q", "a_476_47", "positive");
    let output = find(&cases, "D&!SLEEP_B&Q", "Q", "negative");
    let corner = config.corner("tt").unwrap();
    let bench = qcrit::Bench { config: &config, corner, cell: &latch, next: &next, next_capacitance: 2.4e-15, header: &header };
    let requests = [
        Request { case: loop_node, loads: vec![5e-15], stops: vec![1.5e-9] },
        Request { case: output, loads: vec![5e-15], stops: vec![1.5e-9] },
    ];

    // as written, Q holds 1; at 1.5 times the critical charge a strike on the loop flips it, and one on
    // Q, outside the loop, is a pulse that comes back
    let run = bench.run(&cases, &requests, &folder.join("written"), "test").unwrap();
    let found = qcrit::read(&run.execute().unwrap(), &requests).unwrap();
    assert!(found.iter().all(|(_, _, one)| one.upset), "{:?}", found);
    let strikes: Vec<pulse::Request> = found
        .iter()
        .map(|(case, load, one)| pulse::Request { case: *case, strikes: vec![pulse::Strike { load: *load, charge: 1.5 * one.charge, stop: 1.5e-9 }] })
        .collect();
    let run = bench.pulses(&cases, &strikes, &folder.join("pulses"), "test").unwrap();
    let pulses = pulse::read(&run.execute().unwrap(), &strikes).unwrap();
    assert!(pulses[0].2.flipped && pulses[0].2.width == 0.0, "{:?}", pulses[0]);
    assert!(!pulses[1].2.flipped && pulses[1].2.width > 0.0, "{:?}", pulses[1]);

    // D held low while the latch is open writes 0, which the check before the strike must catch
    let mut broken = bench.run(&cases, &requests, &folder.join("broken"), "test").unwrap();
    let written = "alter @v_d[pulse] = [ 1.8 1.8 ";
    assert!(broken.deck.contains(written), "{}", broken.deck);
    broken.deck = broken.deck.replace(written, "alter @v_d[pulse] = [ 0 1.8 ");
    let error = broken.execute().unwrap_err().to_string();
    assert!(error.contains("before the strike, not at 1.8 V"), "{}", error);
}

#[test]
fn the_feedback_fault_moves_both_sampled_cases_beyond_the_bound() {
    let config = config("", &[]);
    let header = header(&config);
    let lef = std::fs::read_to_string(config.lef()).unwrap();
    let next = kit_cell(&config, INV);
    let clean = kit_cell(&config, LATCH);

    // the patched copy reads the fixture as characterisation would
    let tree = patched_copy("latch_feedback_length", "tests/faults/latch_feedback_length.patch");
    let netlist = std::fs::canonicalize(format!("tests/fixtures/extracted/{}.spice", LATCH)).unwrap();
    let read = tree.join("read.spice");
    let variables = [("FEQCRIT_NETLIST", netlist.as_path()), ("FEQCRIT_READ_NETLIST", read.as_path())];
    let log = check_in_copy(&tree, "src/netlist.rs", "tests/cases/latch_feedback_read.rs", "feedback_read", &variables);
    let text = std::fs::read_to_string(&read).unwrap_or_else(|error| panic!("{}: {}\n{}", read.display(), error, log));
    assert_eq!(text.matches("_stack ").count(), 4, "the fault stacks two devices\n{}", text);

    let faulted = cell(&config, LATCH, &text, &lef);
    let kept = config.sampled(Some("feedback"), LATCH).unwrap().unwrap();
    let load = 5e-15;
    let charge = |latch: &feqcrit::cell::Cell, name: &str| -> Vec<f64> {
        let folder = scratch(name);
        let cases = cases(&config, latch, &header, &folder);
        let asked: Vec<(usize, Vec<f64>)> = kept
            .iter()
            .map(|key| {
                let parts: Vec<&str> = key.split('/').collect();
                (find(&cases, parts[0], parts[1], parts[2]), vec![load])
            })
            .collect();
        let found = bisect(&config, latch, &next, 2.4e-15, &header, &cases, &asked, &folder).unwrap();
        asked.iter().map(|(case, _)| found.iter().find(|(index, _, _)| index == case).unwrap().2.charge * 1e15).collect()
    };
    let (good, bad) = (charge(&clean, "latch-fault-clean"), charge(&faulted, "latch-fault-lengthened"));
    for ((key, a), b) in kept.iter().zip(&good).zip(&bad) {
        println!("{}: {:.2} fC clean, {:.2} fC with the feedback lengthened", key, a, b);
        let bound = (config.qcrit.bound_pct / 100.0 * a).max(config.qcrit.bound_fc);
        assert!((a - b).abs() > bound, "{}: {} and {} fC differ within the bound", key, a, b);
    }
}
