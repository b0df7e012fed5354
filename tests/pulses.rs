// The pulse-width deck on inv_1, and the broadening table against a deck of our own.

mod common;
use common::*;

use std::path::Path;

use feqcrit::cell::Cell;
use feqcrit::config::Config;
use feqcrit::set::pulse::{self, Pulse, Request, Strike};
use feqcrit::set::qcrit::Bench;
use feqcrit::set::strike::Case;

/// Loads (F) and critical charges (C) of one case of the committed critical-charge table, lightest first.
fn qcrit_rows(cell: &str, when: &str, node: &str, polarity: &str) -> Vec<(f64, f64)> {
    let text = std::fs::read_to_string("doc/samples/feqcrit_tt.qcrit.csv").unwrap();
    let table = feqcrit::sidecar::read_qcrit(&text).unwrap();
    let rows: Vec<(f64, f64)> = table
        .rows
        .iter()
        .filter(|row| row.cell == cell && row.when == when && row.node == node && row.polarity == polarity)
        .map(|row| {
            let charge = row.qcrit.charge().unwrap_or_else(|| panic!("{} {}/{}/{} at {} pF has no charge", cell, when, node, polarity, row.load_pf));
            (row.load_pf * 1e-12, charge * 1e-15)
        })
        .collect();
    assert!(!rows.is_empty(), "no rows for {} {}/{}/{}", cell, when, node, polarity);
    assert!(rows.windows(2).all(|pair| pair[0].0 < pair[1].0), "the loads of {} {}/{}/{} are not in order", cell, when, node, polarity);
    rows
}

/// inv_1 struck on Y with A low, with inv_1 as its next stage, whose input is the case's first load.
struct Setup {
    config: Config,
    header: String,
    inverter: Cell,
    cases: Vec<Case>,
    case: usize,
    rows: Vec<(f64, f64)>,
    folder: std::path::PathBuf,
}

fn setup(name: &str) -> Setup {
    let config = config("", &[]);
    let header = header(&config);
    let inverter = kit_cell(&config, INV);
    let folder = scratch(name);
    let cases = cases(&config, &inverter, &header, &folder);
    let case = find(&cases, "!A", "Y", "negative");
    let rows = qcrit_rows(INV, "!A", "Y", "negative");
    Setup { config, header, inverter, cases, case, rows, folder }
}

impl Setup {
    fn bench(&self) -> Bench<'_> {
        Bench {
            config: &self.config,
            corner: self.config.corner("tt").unwrap(),
            cell: &self.inverter,
            next: &self.inverter,
            next_capacitance: self.rows[0].0,
            header: &self.header,
        }
    }

    fn strike(&self, strikes: Vec<Strike>, name: &str) -> Result<Vec<Pulse>, String> {
        let requests = [Request { case: self.case, strikes }];
        let run = self.bench().pulses(&self.cases, &requests, &self.folder.join(name), "test").map_err(|error| error.to_string())?;
        let values = run.execute().map_err(|error| error.to_string())?;
        let read = pulse::read(&values, &requests).map_err(|error| error.to_string())?;
        Ok(read.into_iter().map(|(_, _, pulse)| pulse).collect())
    }
}

fn show(label: &str, strike: &Strike, pulse: &Pulse) {
    println!(
        "{}: {:.4} pF, {:.3} fC, stop {:.2} ns: out {:.3} ps, next {:.3} ps, height {:.4} V, next extreme {:.4} V, filtered {}, reruns {}",
        label,
        strike.load * 1e12,
        strike.charge * 1e15,
        strike.stop * 1e9,
        pulse.width * 1e12,
        pulse.next_width * 1e12,
        pulse.height,
        pulse.next_extreme,
        pulse.filtered,
        pulse.reruns
    );
}

#[test]
fn a_filtered_pulse_is_recorded_with_its_extreme() {
    let setup = setup("pulses-filtered");
    let half = setup.config.corner("tt").unwrap().vdd / 2.0;
    let (load, qcrit) = setup.rows[0];

    // the first load is the next stage's input alone, as the Liberty gives it
    let liberty = std::fs::read_to_string("doc/samples/feqcrit_tt.lib").unwrap();
    let next_input = feqcrit::playback::liberty_capacitance(&liberty, INV, "A").unwrap() * 1e-12;
    assert!((load / next_input - 1.0).abs() < 1e-3, "the first load {} F is not inv_1's input {} F", load, next_input);

    // a load just below the next stage's input cannot be built
    let below = [Request { case: setup.case, strikes: vec![Strike { load: load * (1.0 - 1e-6), charge: 1.1 * qcrit, stop: 1e-9 }] }];
    let error = setup.bench().pulses(&setup.cases, &below, &setup.folder.join("below"), "test").err().expect("a load below the next stage's input was accepted");
    assert!(error.to_string().contains("below the next stage's input"), "{}", error);

    let ratios = [1.1, 1.25, 1.5, 2.0];
    let strikes: Vec<Strike> = ratios.iter().map(|ratio| Strike { load, charge: ratio * qcrit, stop: 1e-9 }).collect();
    let pulses = setup.strike(strikes.clone(), "pulse").unwrap();
    assert_eq!(pulses.len(), ratios.len());
    for ((ratio, strike), pulse) in ratios.iter().zip(&strikes).zip(&pulses) {
        show(&format!("r = {}", ratio), strike, pulse);
    }

    for (ratio, pulse) in ratios.iter().zip(&pulses) {
        assert_eq!(pulse.reruns, 0, "r = {}: {:?}", ratio, pulse);
        assert!(pulse.height > half, "r = {}: the output moved only {} V", ratio, pulse.height);
        assert_eq!(pulse.filtered, pulse.next_extreme < half, "r = {}: filtered {} with the next stage at {} V", ratio, pulse.filtered, pulse.next_extreme);
    }
    assert!(pulses.windows(2).all(|pair| pair[0].width < pair[1].width), "the output's pulse does not widen with charge: {:?}", pulses);

    // r = 1.1: the next stage's output moves but stays well below vdd/2
    let filtered = pulses[0];
    assert!(filtered.filtered, "{:?}", filtered);
    assert_eq!(filtered.next_width, 0.0);
    assert!(filtered.next_extreme > 0.01 && filtered.next_extreme < half / 2.0, "next stage extreme {} V", filtered.next_extreme);

    // r = 2: the next stage passes the pulse
    let passed = pulses[3];
    assert!(!passed.filtered, "{:?}", passed);
    assert!(passed.next_width > 0.0 && passed.next_extreme > half, "{:?}", passed);
}

#[test]
fn a_single_crossing_fails_the_job() {
    // At r = 10 and inv_1's largest load the output comes back at 2.28 ns and the next stage at 2.32 ns.
    // A first stop of 0.585 ns reaches 2.34 ns after two doublings and passes. 0.575 ns reaches 2.30 ns,
    // where only the next stage is still out, and 0.5 ns reaches 2 ns, where both are.
    let setup = setup("pulses-crosses-once");
    let (load, qcrit) = *setup.rows.last().unwrap();
    let at = |stop: f64| Strike { load, charge: 10.0 * qcrit, stop };

    let error = setup.strike(vec![at(0.585e-9), at(0.575e-9)], "next").err().expect("a next stage still out at 2.30 ns was accepted");
    println!("{}", error);
    assert!(error.contains("point 1: a pulse crosses once"), "{}", error);

    let error = setup.strike(vec![at(0.5e-9)], "output").err().expect("an output still out at 2 ns was accepted");
    println!("{}", error);
    assert!(error.contains("point 0: a pulse crosses once"), "{}", error);
}

#[test]
fn a_pulse_that_crosses_again_fails_the_job() {
    // a second current pulse 400 ps after the strike pulls Y low again, so it crosses vdd/2 four times
    let setup = setup("pulses-crosses-again");
    let (load, qcrit) = setup.rows[0];
    let requests = [Request { case: setup.case, strikes: vec![Strike { load, charge: 2.0 * qcrit, stop: 1e-9 }] }];
    let mut run = setup.bench().pulses(&setup.cases, &requests, &setup.folder.join("again"), "test").unwrap();
    let line = run.deck.lines().find(|line| line.starts_with("c_load ")).unwrap().to_string();
    let net = line.split_whitespace().nth(1).unwrap().to_string();
    run.deck = run.deck.replace(".control\n", &format!("i_again 0 {} pulse(0 -0.5m 500p 5p 5p 50p 1)\n.control\n", net));
    let error = run.execute().unwrap_err().to_string();
    println!("{}", error);
    assert!(error.contains("crosses vdd/2 4 times"), "{}", error);

    // the same strike alone crosses twice and gives its width
    let pulses = setup.strike(requests[0].strikes.clone(), "once").unwrap();
    assert!(pulses[0].width > 0.0, "{:?}", pulses[0]);
}

#[test]
fn a_pulse_at_the_largest_load_needs_the_doubled_stop_time() {
    let setup = setup("pulses-rerun");
    let (load, qcrit) = *setup.rows.last().unwrap();
    let stops = [0.6e-9, 1.2e-9, 6e-9];
    let strikes: Vec<Strike> = stops.iter().map(|stop| Strike { load, charge: 10.0 * qcrit, stop: *stop }).collect();
    let pulses = setup.strike(strikes.clone(), "pulse").unwrap();
    for (strike, pulse) in strikes.iter().zip(&pulses) {
        show("r = 10", strike, pulse);
    }

    let [twice, once, long] = pulses.as_slice() else { panic!("{} pulses", pulses.len()) };
    assert_eq!(twice.reruns, 2, "{:?}", twice);
    assert!(once.reruns >= 1, "{:?}", once);
    assert_eq!(long.reruns, 0, "{:?}", long);
    for pulse in [twice, once] {
        assert!((pulse.width - long.width).abs() < 0.5e-12, "{} ps after {} reruns, {} ps with none", pulse.width * 1e12, pulse.reruns, long.width * 1e12);
        assert!(
            (pulse.next_width - long.next_width).abs() < 0.5e-12,
            "next stage {} ps after {} reruns, {} ps with none",
            pulse.next_width * 1e12,
            pulse.reruns,
            long.next_width * 1e12
        );
    }
}

fn run_broadening_deck(config: &Config, folder: &Path, added: f64, charges: &[f64]) -> feqcrit::ngspice::Values {
    let deck = std::fs::read_to_string("tests/cases/pulse_broadening.sp")
        .unwrap()
        .replace("{{added}}", &format!("{:e}", added))
        .replace("{{charges}}", &charges.iter().map(|charge| format!("{:e}", charge)).collect::<Vec<_>>().join(" "));
    let mut expect = Vec::new();
    for point in 0..charges.len() {
        for prefix in ["w", "x", "q", "y", "n"] {
            expect.push(format!("{}_{}", prefix, point));
        }
    }
    let run = feqcrit::ngspice::Run {
        label: folder.display().to_string(),
        folder: folder.to_path_buf(),
        deck,
        files: vec![("header.spice".into(), header(config)), ("cell.spice".into(), fixture(KAPWR_INV)), ("next.spice".into(), fixture(INV))],
        expect: expect.into_iter().collect(),
    };
    run.execute().unwrap()
}

#[test]
fn broadening_factor_agrees_with_a_second_simulation() {
    let config = config("", &[]);
    let rows = qcrit_rows(KAPWR_INV, "A", "Y", "positive");
    let (load, qcrit) = rows[rows.len() / 2];

    let path = "doc/samples/feqcrit_tt.broadening.csv";
    let text = std::fs::read_to_string(path).unwrap_or_else(|error| panic!("{}: {}", path, error));
    let table = feqcrit::sidecar::read_broadening(&text).unwrap();
    let row = table
        .rows
        .iter()
        .find(|row| row.cell == KAPWR_INV && row.when == "A" && row.node == "Y" && row.polarity == "positive" && (row.load_pf * 1e-12 / load - 1.0).abs() < 1e-6)
        .unwrap_or_else(|| panic!("no broadening row for {} A/Y/positive at {} pF", KAPWR_INV, load * 1e12));
    assert_eq!(row.state, feqcrit::sidecar::PulseState::Pulse, "{:?}", row);
    assert!((row.bf - 1.0).abs() > 0.1, "bf {} lies too close to 1 to tell a ratio upside down", row.bf);

    // the pulse table's ratio axis up to the largest ratio measured at this load
    let ratios: Vec<f64> = config.pulse.ratios.iter().copied().filter(|ratio| *ratio <= row.largest_ratio).collect();
    assert_eq!(ratios.last(), Some(&row.largest_ratio), "the largest ratio {} is not on the axis {:?}", row.largest_ratio, config.pulse.ratios);
    let charges: Vec<f64> = ratios.iter().map(|ratio| ratio * qcrit).collect();

    let liberty = std::fs::read_to_string("doc/samples/feqcrit_tt.lib").unwrap();
    let next_input = feqcrit::playback::liberty_capacitance(&liberty, INV, "A").unwrap() * 1e-12;
    let added = load - next_input;
    assert!(added > 0.0, "{} F is below inv_1's input of {} F", load, next_input);

    let values = run_broadening_deck(&config, &scratch("pulses-broadening"), added, &charges);
    let mut widest = (0.0_f64, 0.0_f64);
    for (point, (ratio, charge)) in ratios.iter().zip(&charges).enumerate() {
        let get = |prefix: &str| values[&format!("{}_{}", prefix, point)];
        println!(
            "r = {}: {:.3} fC (delivered {:.3} fC), out {:.3} ps, next {:.3} ps, Y at rest {:.4} V, next at rest {:.4} V",
            ratio,
            charge * 1e15,
            get("q") * 1e15,
            get("w") * 1e12,
            get("x") * 1e12,
            get("y"),
            get("n")
        );
        assert!((get("q") / charge - 1.0).abs() < 0.01, "r = {}: {} C delivered for {} C", ratio, get("q"), charge);
        assert!(get("y") < 0.1 && get("n") > 1.7, "r = {}: Y at {} V and the next stage at {} V before the strike", ratio, get("y"), get("n"));
        assert!(get("w") > 0.0 && get("x") > 0.0, "r = {}: widths {} s and {} s", ratio, get("w"), get("x"));
        widest = (widest.0.max(get("w")), widest.1.max(get("x")));
    }

    let (out, next) = widest;
    let quotient = next / out;
    let upside_down = out / next;
    println!(
        "{} A/Y/positive at {:.7} pF: widest out {:.3} ps (table {:.3}), next {:.3} ps (table {:.3}); next/out {:.5}, out/next {:.5}, table bf {:.5}",
        KAPWR_INV,
        load * 1e12,
        out * 1e12,
        row.pw_out_max_ps,
        next * 1e12,
        row.pw_next_max_ps,
        quotient,
        upside_down,
        row.bf
    );
    // the widest pulses themselves, within the pulse bound: a factor of 2 or the two waveforms swapped would fail
    let width_bound = |fresh: f64| (config.pulse.bound_pct / 100.0 * fresh).max(config.pulse.bound_ps);
    assert!((out * 1e12 - row.pw_out_max_ps).abs() < width_bound(out * 1e12), "out {} ps against {} ps", out * 1e12, row.pw_out_max_ps);
    assert!((next * 1e12 - row.pw_next_max_ps).abs() < width_bound(next * 1e12), "next {} ps against {} ps", next * 1e12, row.pw_next_max_ps);
    assert!((out * 1e12 - row.pw_next_max_ps).abs() > width_bound(out * 1e12), "the output's width lies within the bound of the next stage's");

    let bound = config.pulse.bf_bound_pct / 100.0;
    assert!((quotient / row.bf - 1.0).abs() < bound, "next/out {} against bf {}", quotient, row.bf);
    assert!((upside_down / row.bf - 1.0).abs() > bound, "out/next {} also lies within {}% of bf {}", upside_down, config.pulse.bf_bound_pct, row.bf);
}
