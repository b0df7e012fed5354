// Figures that signoff does not simulate, or compares only roughly, checked by a second simulation.

mod common;
use common::*;

use std::path::Path;

use feqcrit::cell::{Arc, Cell};

const O21AI: &str = "sky130_fd_sc_hd__o21ai_0";

/// Each arc with the load that the pins run in this folder searched for it.
fn searched_loads(cell: &Cell, folder: &Path) -> Vec<(Arc, f64)> {
    let result = std::fs::read_to_string(folder.join("pins").join(feqcrit::ngspice::RESULT)).unwrap();
    cell.arcs()
        .unwrap()
        .into_iter()
        .map(|arc| {
            let name = format!("mc_{}", arc.index);
            let load = result
                .lines()
                .find_map(|line| line.strip_prefix(&format!("{} = ", name)))
                .unwrap_or_else(|| panic!("no {} in the pins result", name))
                .parse()
                .unwrap();
            (arc, load)
        })
        .collect()
}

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
fn both_arcs_of_inputiso1p_stay_within_max_transition_at_max_capacitance() {
    // X has two arcs, so the written load must be the lesser of their searched loads: the slower arc
    // reaches max_transition there and the other stays under it
    let config = config("", &[]);
    let header = header(&config);
    let cell = kit_cell(&config, ISO);
    let folder = scratch("max-capacitance-iso");
    let pins = pins(&config, &cell, &header, &folder);
    let load = pins.max_capacitance["X"];

    for (arc, searched) in searched_loads(&cell, &folder) {
        println!("{} to {}: searched {:.5} pF", arc.pin, arc.output, searched * 1e12);
    }

    let deck = std::fs::read_to_string("tests/cases/maxcap_iso.sp").unwrap().replace("{{load}}", &format!("{:e}", load));
    let values = case_deck(&config, &folder.join("check"), deck, ISO, &["a_rise", "a_fall", "sleep_rise", "sleep_fall"]);
    let target = config.liberty.max_transition_ns * 1e-9;
    let arcs = [("A", values["a_rise"], values["a_fall"]), ("SLEEP", values["sleep_rise"], values["sleep_fall"])];
    println!("{:.5} pF", load * 1e12);
    for (pin, rise, fall) in arcs {
        println!("{} to X: rise {:.1} ps, fall {:.1} ps", pin, rise * 1e12, fall * 1e12);
        assert!(rise.max(fall) < 1.01 * target, "{} to X: {} s against {} s", pin, rise.max(fall), target);
    }
    let slowest = arcs.iter().map(|(_, rise, fall)| rise.max(*fall)).fold(0.0, f64::max);
    assert!((slowest / target - 1.0).abs() < 0.01, "{} s against {} s", slowest, target);
}

#[test]
fn every_arc_of_o21ai_stays_within_max_transition_at_max_capacitance() {
    // The A arcs rise through two pfets in series and the B1 arcs through one, so B1's searched loads are
    // about twice A's. Writing any load but the least then pushes an A arc well past max_transition.
    // The kit's plain netlist is enough here because only the load search is checked.
    let extra = format!("\n[[cell]]\nname = \"{}\"\nfunction = {{ Y = \"!((A1|A2)&B1)\" }}\n", O21AI);
    let config = config(&extra, &[]);
    let header = header(&config);
    let netlist = std::fs::read_to_string(format!("tests/fixtures/plain/{}.spice", O21AI)).unwrap();
    let lef = std::fs::read_to_string(config.lef()).unwrap();
    let cell = cell(&config, O21AI, &netlist, &lef);
    let folder = scratch("max-capacitance-o21ai");
    let pins = pins(&config, &cell, &header, &folder);
    let load = pins.max_capacitance["Y"];

    // the deck numbers its arcs as feqcrit does
    let searched = searched_loads(&cell, &folder);
    let order: Vec<String> = searched.iter().map(|(arc, _)| format!("{} {}", arc.pin, cell.when(&arc.side))).collect();
    assert_eq!(order, ["A1 !A2&B1", "A2 !A1&B1", "B1 !A1&A2", "B1 A1&!A2", "B1 A1&A2"]);

    // each arc at the written load
    let mut names = Vec::new();
    for (arc, _) in &searched {
        names.push(format!("rise_{}", arc.index));
        names.push(format!("fall_{}", arc.index));
    }
    let check = folder.join("check");
    let run = feqcrit::ngspice::Run {
        label: check.display().to_string(),
        folder: check.clone(),
        deck: std::fs::read_to_string("tests/cases/maxcap_o21ai.sp").unwrap().replace("{{load}}", &format!("{:e}", load)),
        files: vec![("header.spice".into(), header), ("cell.spice".into(), netlist)],
        expect: names.into_iter().collect(),
    };
    let values = run.execute().unwrap();

    let target = config.liberty.max_transition_ns * 1e-9;
    println!("written {:.5} pF", load * 1e12);
    let mut transitions = Vec::new();
    for (arc, searched) in &searched {
        let (rise, fall) = (values[&format!("rise_{}", arc.index)], values[&format!("fall_{}", arc.index)]);
        let when = cell.when(&arc.side);
        println!("{} to Y with {}: searched {:.5} pF, written load gives rise {:.1} ps, fall {:.1} ps", arc.pin, when, searched * 1e12, rise * 1e12, fall * 1e12);
        transitions.push((format!("{} to Y with {}", arc.pin, when), rise.max(fall)));
    }

    let least = searched.iter().map(|(_, load)| *load).fold(f64::INFINITY, f64::min);
    let greatest = searched.iter().map(|(_, load)| *load).fold(0.0, f64::max);
    let spread = greatest / least - 1.0;
    assert!(spread > 0.02, "the searched loads differ by only {:.2}%, too little to tell the least from the greatest", spread * 100.0);
    for (arc, transition) in &transitions {
        assert!(*transition < 1.01 * target, "{}: {} s against {} s", arc, transition, target);
    }
    let slowest = transitions.iter().map(|(_, transition)| *transition).fold(0.0, f64::max);
    assert!((slowest / target - 1.0).abs() < 0.01, "{} s against {} s", slowest, target);
}

#[test]
fn pin_capacitance_agrees_with_a_second_deck() {
    // signoff compares capacitance only within a factor of 1.35; this deck, with another transition,
    // holds the charge over the whole swing to 2% on each edge
    let Inverter { config, folder, pins, .. } = inverter("pin-capacitance");
    let (rise, fall) = pins.capacitance["A"];
    let deck = std::fs::read_to_string("tests/cases/pincap.sp").unwrap();
    let values = case_deck(&config, &folder.join("check"), deck, INV, &["rise", "fall", "timing_rise", "timing_fall"]);
    println!("rise {:.4} fF against {:.4} fF, fall {:.4} fF against {:.4} fF", rise * 1e15, values["rise"] * 1e15, fall * 1e15, values["fall"] * 1e15);
    assert!((rise / values["rise"] - 1.0).abs() < 0.02);
    assert!((fall / values["fall"] - 1.0).abs() < 0.02);

    // from the first slew threshold to the delay threshold, at the pins run's own ramp; the two edges lie
    // further apart than the 2%
    let (rise, fall) = pins.rise_fall["A"];
    println!("to the delay threshold: rise {:.4} fF against {:.4} fF, fall {:.4} fF against {:.4} fF", rise * 1e15, values["timing_rise"] * 1e15, fall * 1e15, values["timing_fall"] * 1e15);
    assert!((rise / values["timing_rise"] - 1.0).abs() < 0.02);
    assert!((fall / values["timing_fall"] - 1.0).abs() < 0.02);
    assert!(rise / fall > 1.1, "the rise and fall values are too close to catch a swap");
}

/// The pins run's values read back, then each of the four of a pin missing, at zero and at 1 pF.
#[test]
fn missing_or_garbled_pin_values_fail() {
    let Inverter { config, cell, folder, pins, .. } = inverter("pin-values");
    let text = std::fs::read_to_string(folder.join("pins").join(feqcrit::ngspice::RESULT)).unwrap();
    let values: feqcrit::ngspice::Values = text
        .lines()
        .filter(|line| !line.starts_with('#'))
        .map(|line| {
            let (name, value) = line.split_once(" = ").unwrap();
            (name.to_string(), value.trim().parse().unwrap())
        })
        .collect();
    let read = feqcrit::liberty::pins_read(&config, &cell, &values).unwrap();
    assert_eq!((read.capacitance["A"], read.rise_fall["A"]), (pins.capacitance["A"], pins.rise_fall["A"]));
    for name in ["cr_a", "cf_a", "tr_a", "tf_a"] {
        let mut missing = values.clone();
        missing.remove(name);
        assert!(feqcrit::liberty::pins_read(&config, &cell, &missing).is_err(), "{} missing was read", name);
        for bad in [0.0, 1e-12] {
            let mut garbled = values.clone();
            garbled.insert(name.to_string(), bad);
            let error = feqcrit::liberty::pins_read(&config, &cell, &garbled).unwrap_err().to_string();
            assert!(error.contains("pin A shows"), "{} at {}: {}", name, bad, error);
        }
    }
}

/// inv_1 driving the real A of lpflow_clkinvkapwr_2 must have, to 50%, the delay of inv_1 driving a capacitor
/// of the written rise or fall capacitance, within the arcs' bound; the charge over the whole swing, or the
/// two values swapped, must miss on the falling pin.
#[test]
fn a_driver_into_a_pin_has_the_delay_of_its_written_capacitance() {
    let config = config("", &[]);
    let pin = |name: &str| sample_pin_value(KAPWR_INV, "A", name) * 1e-12;
    let (rise, fall, swing) = (pin("rise_capacitance"), pin("fall_capacitance"), pin("capacitance"));
    let run = |name: &str, rise: f64, fall: f64| -> Vec<[f64; 4]> {
        let folder = scratch(&format!("driver-delay-{}", name));
        let deck = std::fs::read_to_string("tests/cases/driver_delay.sp").unwrap().replace("{{rise}}", &format!("{:e}", rise)).replace("{{fall}}", &format!("{:e}", fall));
        let names: Vec<String> = (0..3).flat_map(|k| ["pin_falling", "cap_falling", "pin_rising", "cap_rising"].map(|name| format!("{}_{}", name, k))).collect();
        let run = feqcrit::ngspice::Run {
            label: folder.display().to_string(),
            folder,
            deck,
            files: vec![("header.spice".into(), header(&config)), ("cells.spice".into(), fixture(KAPWR_INV) + &fixture(INV))],
            expect: names.iter().cloned().collect(),
        };
        let values = run.execute().unwrap();
        (0..3).map(|k| ["pin_falling", "cap_falling", "pin_rising", "cap_rising"].map(|name| values[&format!("{}_{}", name, k)] * 1e12)).collect()
    };
    let bound = |real: f64| (config.liberty.bound_pct / 100.0 * real).max(config.liberty.bound_ps);
    let ramps = ["0.05", "0.4", "1.0"];

    let written = run("written", rise, fall);
    for (ramp, [pin_falling, cap_falling, pin_rising, cap_rising]) in ramps.iter().zip(&written) {
        println!("{} ns: pin falling {:.2} ps, {:.4} fF gives {:.2} ps; pin rising {:.2} ps, {:.4} fF gives {:.2} ps", ramp, pin_falling, fall * 1e15, cap_falling, pin_rising, rise * 1e15, cap_rising);
        assert!((cap_falling - pin_falling).abs() <= bound(*pin_falling), "{} ns, falling: {} ps against {} ps", ramp, cap_falling, pin_falling);
        assert!((cap_rising - pin_rising).abs() <= bound(*pin_rising), "{} ns, rising: {} ps against {} ps", ramp, cap_rising, pin_rising);
    }
    for (name, rise, fall) in [("swing", swing, swing), ("swapped", fall, rise)] {
        let delays = run(name, rise, fall);
        for (ramp, [pin_falling, cap_falling, ..]) in ramps.iter().zip(&delays) {
            println!("{}, {} ns: pin falling {:.2} ps, {:.4} fF gives {:.2} ps", name, ramp, pin_falling, fall * 1e15, cap_falling);
        }
        let missed = delays.iter().any(|[pin_falling, cap_falling, ..]| (cap_falling - pin_falling).abs() > bound(*pin_falling));
        assert!(missed, "{} values give the falling pin's delay within the bound, so the test cannot tell them apart", name);
    }
}

#[test]
fn log_interpolation_of_an_inner_node_agrees_with_a_fresh_bisection() {
    use feqcrit::table::{ratio, third, Interpolation};

    let node = "a_68_297";
    let text = std::fs::read_to_string("doc/samples/feqcrit_tt.qcrit.csv").unwrap();
    let table = feqcrit::sidecar::read_qcrit(&text).unwrap();
    let rows: Vec<_> = table
        .rows
        .iter()
        .filter(|row| row.cell == ISO && row.when == "!A&!SLEEP" && row.node == node && row.polarity == "negative")
        .collect();
    assert!(!rows.is_empty(), "no rows for {} !A&!SLEEP {} negative", ISO, node);
    assert!(rows.iter().all(|row| row.interpolation == Interpolation::Log), "the {} rows are not all log", node);

    // the interval whose third point tells log from linear best
    let mut best: Option<(usize, f64)> = None;
    for (index, pair) in rows.windows(2).enumerate() {
        let (Some(low), Some(high)) = (pair[0].qcrit.charge(), pair[1].qcrit.charge()) else {
            continue;
        };
        let axis = [pair[0].load_pf, pair[1].load_pf];
        let point = third(axis[0], axis[1]);
        let log = Interpolation::Log.at(&axis, &[low, high], point).unwrap();
        let linear = Interpolation::Linear.at(&axis, &[low, high], point).unwrap();
        let apart = ratio(linear, log, 5.0, 0.5);
        if best.map_or(true, |(_, most)| apart > most) {
            best = Some((index, apart));
        }
    }
    let (index, apart) = best.expect("no interval between two charges");
    let (lower, upper) = (rows[index], rows[index + 1]);
    let axis = [lower.load_pf, upper.load_pf];
    let charges = [lower.qcrit.charge().unwrap(), upper.qcrit.charge().unwrap()];
    let load = third(axis[0], axis[1]);
    let log = Interpolation::Log.at(&axis, &charges, load).unwrap();
    let linear = Interpolation::Linear.at(&axis, &charges, load).unwrap();
    println!("interval {:.7} .. {:.7} pF ({:.3} .. {:.3} fC): log and linear {:.2} bounds apart", axis[0], axis[1], charges[0], charges[1], apart);
    assert!(apart > 1.0, "log and linear are only {:.2} bounds apart", apart);

    // load on X less the next stage's input
    let liberty = std::fs::read_to_string("doc/samples/feqcrit_tt.lib").unwrap();
    let next_input = feqcrit::playback::liberty_capacitance(&liberty, INV, "A").unwrap();
    let added = load - next_input;
    assert!(added > 0.0, "{} pF is below inv_1's input capacitance of {} pF", load, next_input);

    // a fresh bisection on a copy of the cell with the node brought out
    let config = config("", &[]);
    let struck = feqcrit::netlist::Subckt::parse(&fixture(ISO), ISO).unwrap().with_ports("inputiso1p_struck", &[node.into()]).unwrap();
    let folder = scratch("inner-node-qcrit");
    let run = feqcrit::ngspice::Run {
        label: folder.display().to_string(),
        folder: folder.clone(),
        deck: std::fs::read_to_string("tests/cases/inner_qcrit.sp").unwrap().replace("{{added}}", &format!("{:e}", added * 1e-12)),
        files: vec![("header.spice".into(), header(&config)), ("struck.spice".into(), struck), ("next.spice".into(), fixture(INV))],
        expect: ["qcrit", "converged", "quiet"].iter().map(|name| name.to_string()).collect(),
    };
    let values = run.execute().unwrap();
    let fresh = values["qcrit"] * 1e15;
    println!("fresh bisection: {:.3} fC, converged {}, X quiet at {:.4} V", fresh, values["converged"] == 1.0, values["quiet"]);
    assert!(values["converged"] == 1.0, "the bracket did not converge below 10 pC");
    assert!(values["quiet"].abs() < 0.1, "X sits at {} V, not low", values["quiet"]);

    let log_ratio = ratio(log, fresh, 5.0, 0.5);
    let linear_ratio = ratio(linear, fresh, 5.0, 0.5);
    println!(
        "{:.7} pF ({:e} F added): log {:.3} fC, linear {:.3} fC, fresh {:.3} fC, ratio log {:.3}, linear {:.3}",
        load, added * 1e-12, log, linear, fresh, log_ratio, linear_ratio
    );
    assert!(log_ratio <= 1.0, "log {} fC misses the fresh {} fC by {:.2} bounds", log, fresh, log_ratio);
    assert!(linear_ratio > 1.0, "linear {} fC is within {:.2} bounds of the fresh {} fC", linear, linear_ratio, fresh);
}

/// The last charge of (!A&!SLEEP, a_68_297, negative) before the case stops upsetting, bisected afresh at
/// 2 ps and then at each half step until halving moves it by less than a tenth of its bound, must agree
/// with the written row within the bound.
#[test]
fn the_last_inner_row_agrees_with_a_step_converged_bisection() {
    use feqcrit::sidecar::Qcrit;
    use feqcrit::table::ratio;

    let node = "a_68_297";
    let table = feqcrit::sidecar::read_qcrit(&std::fs::read_to_string("doc/samples/feqcrit_tt.qcrit.csv").unwrap()).unwrap();
    let rows: Vec<_> = table.rows.iter().filter(|row| row.cell == ISO && row.when == "!A&!SLEEP" && row.node == node && row.polarity == "negative").collect();
    let last = rows.iter().rev().find(|row| matches!(row.qcrit, Qcrit::Charge(_))).expect("no charge in the case");
    let written = last.qcrit.charge().unwrap();
    let liberty = std::fs::read_to_string("doc/samples/feqcrit_tt.lib").unwrap();
    let added = last.load_pf - feqcrit::playback::liberty_capacitance(&liberty, INV, "A").unwrap();

    let config = config("", &[]);
    let struck = feqcrit::netlist::Subckt::parse(&fixture(ISO), ISO).unwrap().with_ports("inputiso1p_struck", &[node.into()]).unwrap();
    let folder = scratch("step-converged-qcrit");
    let deck = std::fs::read_to_string("tests/cases/step_qcrit.sp")
        .unwrap()
        .replace("{{added}}", &format!("{:e}", added * 1e-12))
        .replace("{{low}}", &format!("{:e}", written * 0.5e-15))
        .replace("{{high}}", &format!("{:e}", written * 1e-15));
    let names: Vec<String> = (0..5).map(|k| format!("q_{}", k)).chain(["steps_run".to_string()]).collect();
    let run = feqcrit::ngspice::Run {
        label: folder.display().to_string(),
        folder,
        deck,
        files: vec![("header.spice".into(), header(&config)), ("struck.spice".into(), struck), ("next.spice".into(), fixture(INV))],
        expect: names.into_iter().collect(),
    };
    let values = run.execute().unwrap();

    // the first half step that moves the charge by less than a tenth of its bound
    let bound = |charge: f64| (0.05 * charge).max(0.5);
    let steps_run = values["steps_run"] as usize;
    let charges: Vec<f64> = (0..steps_run).map(|k| values[&format!("q_{}", k)] * 1e15).collect();
    for (k, charge) in charges.iter().enumerate() {
        println!("{} ps: {:.1} fC", 2.0 / f64::powi(2.0, k as i32), charge);
    }
    let converged = (1..charges.len()).find(|&k| (charges[k] - charges[k - 1]).abs() < bound(charges[k]) / 10.0);
    let Some(k) = converged else {
        panic!("no half step down to 0.125 ps moved the charge by less than a tenth of its bound: {:?}", charges);
    };
    let fresh = charges[k];
    let error = ratio(written, fresh, 5.0, 0.5);
    println!("{:.7} pF: written {:.2} fC, step-converged {:.2} fC at {} ps, {:.2} of the bound", last.load_pf, written, fresh, 2.0 / f64::powi(2.0, k as i32), error);
    assert!(error <= 1.0, "the written {} fC misses the step-converged {} fC by {:.2} of the bound", written, fresh, error);
}

