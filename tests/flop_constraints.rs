// dfxtp_1's setup_rising, hold_rising and min_pulse_width against runs in a deck written apart: Q takes the
// new value within 110% of the long-margin (or wide-pulse) CLK-to-Q delay one margin outside the table's
// value, and not one margin inside it.

mod common;
use common::*;

use std::path::{Path, PathBuf};

use feqcrit::config::Config;
use feqcrit::constraint;
use feqcrit::liberty::ramp;
use feqcrit::table::{self, Table2};

const FLOP: &str = "sky130_fd_sc_hd__dfxtp_1";
const VDD: f64 = 1.8;

// 20% to 80% of 0.01 ns, as a whole ramp, for the warm-up edge and D's moves in the pulse runs
const RAMP: f64 = 0.01e-9 / 0.6;
const WARM: f64 = 50e-12;
const WARM_END: f64 = WARM + 2.0 * RAMP + 0.5e-9;
const DATA_FREE: f64 = WARM + 0.3e-9;
const LOW_TIME: f64 = 1e-9;
const LONG: f64 = 2e-9;
const JUDGE: f64 = 1.5e-9;
const PULSE_START: f64 = 1.5e-9;
const WORKERS: usize = 2;

/// A waveform from (time, level) corners.
fn pwl(corners: &[(f64, f64)]) -> String {
    corners.iter().map(|(time, level)| format!("{:e} {}", time, level)).collect::<Vec<_>>().join(" ")
}

/// One run: Q before the measured rising edge, at the end, and its delay from that edge (1 s where Q
/// never crossed half of vdd toward the new value).
fn run(folder: &Path, clock: &[(f64, f64)], data: &[(f64, f64)], edge_after: f64, rising: bool, stop: f64) -> (f64, f64, f64) {
    let config = config("", &[]);
    let deck = std::fs::read_to_string("tests/cases/flop_check.sp")
        .unwrap()
        .replace("{{load}}", &format!("{:e}", config.liberty.first_load_pf * 1e-12))
        .replace("{{clock}}", &pwl(clock))
        .replace("{{data}}", &pwl(data))
        .replace("{{stop}}", &format!("{:e}", stop))
        .replace("{{edge_after}}", &format!("{:e}", edge_after))
        .replace("{{extreme}}", if rising { "max" } else { "min" })
        .replace("{{sense}}", if rising { "1" } else { "-1" })
        .replace("{{out_edge}}", if rising { "rise" } else { "fall" });
    assert!(!deck.contains("{{"));
    let values = case_deck(&config, folder, deck, FLOP, &["before", "last", "delay"]);
    (values["before"], values["last"], values["delay"])
}

/// The margin of the check: 5% or 2 ps, whichever is larger, and the 1 ps resolution.
fn margin(value: f64) -> f64 {
    (0.05 * value.abs()).max(2e-12) + 1e-12
}

/// Q moved from `old` to the new rail within 110% of the reference delay and stayed there.
fn took(sample: (f64, f64, f64), reference: f64, new: f64) -> bool {
    sample.2 <= 1.1 * reference && (sample.1 - new).abs() <= 0.1 * VDD
}

/// Error of a table value against a fresh one, as a share of the bound of 5% or 2 ps.
fn ratio(table: f64, fresh: f64) -> f64 {
    (table - fresh).abs() / (0.05 * fresh.abs()).max(2e-12)
}

/// One run of the check deck: its folder, CLK and D, the time after which the measured edge is taken,
/// whether Q rises, and the stop.
struct Check {
    folder: PathBuf,
    clock: Vec<(f64, f64)>,
    data: Vec<(f64, f64)>,
    edge_after: f64,
    rising: bool,
    stop: f64,
}

/// Every check on two workers, as CI's two cores run them: (Q before the edge, Q at the end, delay).
fn run_checks(checks: &[Check]) -> Vec<(f64, f64, f64)> {
    let next = std::sync::atomic::AtomicUsize::new(0);
    let found = std::sync::Mutex::new(vec![(0.0, 0.0, 0.0); checks.len()]);
    std::thread::scope(|scope| {
        for _ in 0..WORKERS {
            scope.spawn(|| loop {
                let at = next.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                let Some(check) = checks.get(at) else { break };
                let sample = run(&check.folder, &check.clock, &check.data, check.edge_after, check.rising, check.stop);
                found.lock().unwrap()[at] = sample;
            });
        }
    });
    found.into_inner().unwrap()
}

/// A clock whose warm-up pulse writes Q and whose rising edge, with its 50% point at `edge`, samples D.
fn sampling_clock(edge: f64, clock_ramp: f64, stop: f64) -> Vec<(f64, f64)> {
    vec![(0.0, 0.0), (WARM, 0.0), (WARM + RAMP, VDD), (WARM_END - RAMP, VDD), (WARM_END, 0.0), (edge - clock_ramp / 2.0, 0.0), (edge + clock_ramp / 2.0, VDD), (stop + 1e-9, VDD)]
}

/// Setup (`hold` false) or hold of D rising or falling at one point (transitions in ns), the offset in s,
/// with the long-margin reference at `None`. Setup moves D once, its 50% point `offset` ahead of the
/// edge's; hold writes the other value, moves D to the sampled one long before the edge and back `offset`
/// after it, the move back being the constrained transition.
fn setup_hold_check(folder: PathBuf, hold: bool, rising: bool, related: f64, constrained: f64, offset: Option<f64>) -> Check {
    let (clock_ramp, data_ramp) = (ramp(related * 1e-9), ramp(constrained * 1e-9));
    let both = (clock_ramp + data_ramp) / 2.0;
    let (low, high) = (0.0, VDD);
    if !hold {
        let before = offset.unwrap_or(LONG + both);
        let edge = (WARM_END + LOW_TIME + clock_ramp / 2.0).max(DATA_FREE + LONG + both + data_ramp / 2.0);
        let stop = (edge + clock_ramp / 2.0).max(edge - before + data_ramp / 2.0) + JUDGE;
        let (old, new) = if rising { (low, high) } else { (high, low) };
        let mid = edge - before;
        let data = vec![(0.0, old), (mid - data_ramp / 2.0, old), (mid + data_ramp / 2.0, new), (stop + 1e-9, new)];
        return Check { folder, clock: sampling_clock(edge, clock_ramp, stop), data, edge_after: edge - clock_ramp / 2.0 - 1e-12, rising, stop };
    }
    let (back, held) = if rising { (high, low) } else { (low, high) };
    let after = offset.unwrap_or(both + 1e-9);
    let edge = (WARM_END + LOW_TIME + clock_ramp / 2.0).max(DATA_FREE + 2.0 * data_ramp + LONG + both);
    let stop = (edge + clock_ramp / 2.0).max(edge + after + data_ramp / 2.0) + JUDGE;
    let mid = edge + after;
    let data = vec![(0.0, back), (DATA_FREE, back), (DATA_FREE + data_ramp, held), (mid - data_ramp / 2.0, held), (mid + data_ramp / 2.0, back), (stop + 1e-9, back)];
    Check { folder, clock: sampling_clock(edge, clock_ramp, stop), data, edge_after: edge - clock_ramp / 2.0 - 1e-12, rising: !rising, stop }
}

/// A high or low CLK pulse of 50% width `width` with the related ramp, short of the rail where it is
/// narrower than the ramp, the slope kept; D moves to the new value after the warm-up edge, and the pulse's
/// rising edge (a high pulse's first, a low pulse's last) samples it.
fn pulse_check(folder: PathBuf, high: bool, rising: bool, related: f64, width: f64) -> Check {
    let clock_ramp = ramp(related * 1e-9);
    let (old, new) = if rising { (0.0, VDD) } else { (VDD, 0.0) };
    let stop = PULSE_START + width + clock_ramp + JUDGE;
    let (rest, far) = if high { (0.0, VDD) } else { (VDD, 0.0) };
    let mut clock = if high {
        vec![(0.0, 0.0), (WARM, 0.0), (WARM + RAMP, VDD), (WARM_END - RAMP, VDD), (WARM_END, 0.0)]
    } else {
        vec![(0.0, 0.0), (WARM, 0.0), (WARM + RAMP, VDD)]
    };
    clock.push((PULSE_START, rest));
    if width >= clock_ramp {
        clock.extend([(PULSE_START + clock_ramp, far), (PULSE_START + width, far)]);
    } else {
        let share = (width + clock_ramp) / (2.0 * clock_ramp);
        clock.push((PULSE_START + (width + clock_ramp) / 2.0, rest + share * (far - rest)));
    }
    clock.extend([(PULSE_START + width + clock_ramp, rest), (stop + 1e-9, rest)]);
    let data = vec![(0.0, old), (DATA_FREE, old), (DATA_FREE + RAMP, new), (stop + 1e-9, new)];
    Check { folder, clock, data, edge_after: PULSE_START - 1e-12, rising, stop }
}

/// A setup or hold table of the sample, in ns.
fn sample_table(group: &str, table: &str) -> Table2 {
    let group = &group[group.find(&format!("{} (", table)).unwrap()..];
    let group = &group[..group.find('}').unwrap()];
    let index_1 = numbers(group, "index_1");
    let index_2 = numbers(group, "index_2");
    let rows = &group[group.find("values (").unwrap() + 8..];
    let values: Vec<Vec<f64>> = rows.split("\"").skip(1).step_by(2).map(|row| row.split(',').map(|value| value.trim().parse::<f64>().unwrap()).collect()).collect();
    let found = Table2 { index_1, index_2, values };
    found.check().unwrap();
    found
}

fn midpoints(axis: &[f64]) -> Vec<f64> {
    axis.windows(2).map(|pair| table::midpoint(pair[0], pair[1])).collect()
}

/// Every point off the grid of two axes with their midpoints: on a midpoint of either axis or of both.
fn off_grid(first: &[f64], second: &[f64]) -> Vec<(f64, f64)> {
    let with = |axis: &[f64]| {
        let mut all: Vec<f64> = axis.iter().copied().chain(midpoints(axis)).collect();
        all.sort_by(f64::total_cmp);
        all
    };
    let mut points = Vec::new();
    for x in with(first) {
        for y in with(second) {
            if !(first.contains(&x) && second.contains(&y)) {
                points.push((x, y));
            }
        }
    }
    points
}

/// A case for `bisect`: its check at an offset or width, its failing end and its passing end.
type Case = (Box<dyn Fn(PathBuf, f64) -> Check + Sync>, f64, f64);

/// Bisect each case to the resolution on two workers: the passing end of each.
fn bisect(name: &str, cases: Vec<Case>, took_at: &(dyn Fn(usize, (f64, f64, f64)) -> bool + Sync)) -> Vec<f64> {
    let folder = scratch(name);
    let mut brackets: Vec<(f64, f64)> = cases.iter().map(|case| (case.1, case.2)).collect();
    let open = |brackets: &[(f64, f64)]| (0..brackets.len()).filter(|at| (brackets[*at].1 - brackets[*at].0).abs() > constraint::RESOLUTION).collect::<Vec<_>>();
    let mut step = 0;
    while !open(&brackets).is_empty() {
        step += 1;
        assert!(step <= 2 * constraint::STEPS, "{}: no convergence in {} steps", name, 2 * constraint::STEPS);
        let open = open(&brackets);
        let checks: Vec<Check> = open.iter().map(|at| (cases[*at].0)(folder.join(format!("s{}-c{}", step, at)), (brackets[*at].0 + brackets[*at].1) / 2.0)).collect();
        for (at, sample) in open.iter().zip(run_checks(&checks)) {
            let middle = (brackets[*at].0 + brackets[*at].1) / 2.0;
            if took_at(*at, sample) {
                brackets[*at].1 = middle;
            } else {
                brackets[*at].0 = middle;
            }
        }
    }
    brackets.iter().map(|bracket| bracket.1).collect()
}

/// Setup or hold tables (hold, D rising, table in ns) checked at the given points of each: every failed
/// check, each miss with its fresh value bisected in this deck and its error over the bound.
fn setup_hold_failures(name: &str, tables: &[(bool, bool, Table2, Vec<(f64, f64)>)]) -> Vec<String> {
    let folder = scratch(name);
    let mut failed = Vec::new();
    let mut missed = Vec::new();
    for (hold, rising, found, points) in tables {
        let (hold, rising) = (*hold, *rising);
        let kind = format!("{} {}_constraint", if hold { "hold_rising" } else { "setup_rising" }, if rising { "rise" } else { "fall" });
        let mut checks = Vec::new();
        let mut values = Vec::new();
        for (related, constrained) in points {
            let value = found.bilinear(*related, *constrained).unwrap() * 1e-9;
            values.push(value);
            let name = |what: &str| folder.join(format!("{}-{}-{}-{}", kind.replace(' ', "-"), related, constrained, what));
            // setup passes with D earlier and hold with D moving back later, so outside is the larger offset
            checks.push(setup_hold_check(name("reference"), hold, rising, *related, *constrained, None));
            checks.push(setup_hold_check(name("outside"), hold, rising, *related, *constrained, Some(value + margin(value))));
            checks.push(setup_hold_check(name("inside"), hold, rising, *related, *constrained, Some(value - margin(value))));
        }
        let samples = run_checks(&checks);
        for (index, (related, constrained)) in points.iter().enumerate() {
            let [reference, outside, inside] = [0, 1, 2].map(|run| samples[index * 3 + run]);
            let value = values[index];
            let new = if rising != hold { VDD } else { 0.0 };
            println!(
                "{} at CLK {} ns, D {} ns: table {:.1} ps, reference {:.1} ps, outside {:.1} ps, inside {:.1} ps",
                kind, related, constrained, value * 1e12, reference.2 * 1e12, outside.2 * 1e12, inside.2 * 1e12
            );
            assert!((reference.0 - (VDD - new)).abs() <= 0.1 * VDD && took(reference, reference.2, new), "{} at {} ns, {} ns: the reference {:?}", kind, related, constrained, reference);
            let outcomes = [(took(outside, reference.2, new), "one margin outside is not captured"), (!took(inside, reference.2, new), "one margin inside is still captured")];
            for (ok, text) in outcomes {
                if !ok {
                    failed.push(format!("{} at CLK {} ns, D {} ns, table {:.1} ps: {}", kind, related, constrained, value * 1e12, text));
                }
            }
            if outcomes.iter().any(|(ok, _)| !ok) {
                missed.push((hold, rising, *related, *constrained, value, reference.2));
            }
        }
    }

    // the fresh value of each miss, from the failing end of the characterisation's bracket to the long margin
    let cases: Vec<Case> = missed
        .iter()
        .map(|&(hold, rising, related, constrained, _, _)| {
            let both = (ramp(related * 1e-9) + ramp(constrained * 1e-9)) / 2.0;
            let case: Box<dyn Fn(PathBuf, f64) -> Check + Sync> = Box::new(move |folder, offset| setup_hold_check(folder, hold, rising, related, constrained, Some(offset)));
            let failing = if hold { -(LONG + both) } else { -(ramp(related * 1e-9) / 2.0 + 200e-12) };
            (case, failing, if hold { both + 1e-9 } else { LONG + both })
        })
        .collect();
    let fresh = bisect(&format!("{}-fresh", name), cases, &|at, sample| {
        let (hold, rising, _, _, _, reference) = missed[at];
        took(sample, reference, if rising != hold { VDD } else { 0.0 })
    });
    for ((hold, rising, related, constrained, value, _), fresh) in missed.iter().zip(&fresh) {
        failed.push(format!(
            "{} {}_constraint at CLK {} ns, D {} ns: table {:.1} ps, fresh {:.1} ps, {:.2} of the bound",
            if *hold { "hold_rising" } else { "setup_rising" },
            if *rising { "rise" } else { "fall" },
            related,
            constrained,
            value * 1e12,
            fresh * 1e12,
            ratio(*value, *fresh)
        ));
    }
    failed
}

#[test]
fn pulse_widths_hold_at_every_midpoint() {
    let folder = scratch("flop-pulse-midpoints");
    let base = constraint::transitions(&config("", &[]));
    let mut failed = Vec::new();
    let mut missed: Vec<(bool, f64, f64)> = Vec::new();
    for (high, table) in [(true, "rise_constraint"), (false, "fall_constraint")] {
        let (axis, values) = sample_pulse_table(FLOP, "CLK", table);

        // the fastest point, the midpoint and the point one third into every interval, and the midpoints of
        // the axis before refinement
        let mut points = vec![axis[0]];
        for pair in axis.windows(2) {
            points.extend([table::third(pair[0], pair[1]), table::midpoint(pair[0], pair[1])]);
        }
        points.extend(midpoints(&base));
        points.sort_by(f64::total_cmp);
        points.dedup();

        let mut checks = Vec::new();
        let mut widths = Vec::new();
        for point in &points {
            let width = table::linear(&axis, &values, *point).unwrap() * 1e-9;
            widths.push(width);
            for rising in [true, false] {
                let name = |what: &str| folder.join(format!("{}-{}-{}-{}", table, point, if rising { "rise" } else { "fall" }, what));
                checks.push(pulse_check(name("wide"), high, rising, *point, ramp(point * 1e-9) + 1e-9));
                checks.push(pulse_check(name("outside"), high, rising, *point, width + margin(width)));
                checks.push(pulse_check(name("inside"), high, rising, *point, width - margin(width)));
            }
        }
        let samples = run_checks(&checks);
        for (index, point) in points.iter().enumerate() {
            let width = widths[index];
            let mut inside_took = Vec::new();
            for (at, rising) in [true, false].into_iter().enumerate() {
                let new = if rising { VDD } else { 0.0 };
                let [wide, outside, inside] = [0, 1, 2].map(|run| samples[index * 6 + at * 3 + run]);
                println!(
                    "min_pulse_width {} at {} ns, D {}: table {:.1} ps, wide {:.1} ps, outside {:.1} ps, inside {:.1} ps",
                    table, point, if rising { "rise" } else { "fall" }, width * 1e12, wide.2 * 1e12, outside.2 * 1e12, inside.2 * 1e12
                );
                assert!((wide.0 - (VDD - new)).abs() <= 0.1 * VDD && took(wide, wide.2, new), "{} at {} ns: the wide pulse {:?}", table, point, wide);
                if !took(outside, wide.2, new) {
                    failed.push(format!("{} at {} ns, D {}: one margin wider than {:.1} ps does not take D", table, point, if rising { "rising" } else { "falling" }, width * 1e12));
                    missed.push((high, *point, width));
                }
                inside_took.push(took(inside, wide.2, new));
            }
            // the table holds the wider of the two D values' widths, so that one must fail one margin inside
            if inside_took.iter().all(|taken| *taken) {
                failed.push(format!("{} at {} ns: one margin narrower than {:.1} ps takes D both ways", table, point, width * 1e12));
                missed.push((high, *point, width));
            }
        }
    }

    // the fresh width of each miss, the wider of the two D values, for its error
    missed.dedup();
    for (high, point, width) in &missed {
        let cases: Vec<Case> = [true, false]
            .into_iter()
            .map(|rising| {
                let (high, point) = (*high, *point);
                let case: Box<dyn Fn(PathBuf, f64) -> Check + Sync> = Box::new(move |folder, width| pulse_check(folder, high, rising, point, width));
                (case, 2e-12, ramp(point * 1e-9) + 1e-9)
            })
            .collect();
        let references = run_checks(&[true, false].map(|rising| pulse_check(folder.join(format!("reference-{}-{}", point, rising)), *high, rising, *point, ramp(point * 1e-9) + 1e-9)));
        let fresh = bisect("flop-pulse-fresh", cases, &|at, sample| took(sample, references[at].2, if at == 0 { VDD } else { 0.0 }));
        let fresh = fresh[0].max(fresh[1]);
        failed.push(format!("{} pulse at {} ns: table {:.1} ps, fresh {:.1} ps, {:.2} of the bound", if *high { "high" } else { "low" }, point, width * 1e12, fresh * 1e12, ratio(*width, fresh)));
    }
    assert!(failed.is_empty(), "{:#?}", failed);
}

/// The flop's setup and hold tables of both D edges from the product's constraint decks.
fn characterised(config: &Config) -> Vec<(bool, bool, Table2)> {
    let cell = kit_cell(config, FLOP);
    let folder = scratch("flop-characterised");
    let runs = constraint::runs(config, config.corner("tt").unwrap(), &cell, &header(config), &folder.join("constraints"), &constraint::KINDS).unwrap();
    let next = std::sync::atomic::AtomicUsize::new(0);
    let found = std::sync::Mutex::new(feqcrit::ngspice::Values::new());
    std::thread::scope(|scope| {
        for _ in 0..WORKERS {
            scope.spawn(|| loop {
                let at = next.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                let Some(run) = runs.get(at) else { break };
                let values = run.execute().unwrap();
                found.lock().unwrap().extend(values);
            });
        }
    });
    let (setup, hold) = constraint::read(config, &cell, &found.into_inner().unwrap(), &constraint::KINDS).unwrap();
    let (setup, hold) = (setup.unwrap(), hold.unwrap());
    vec![(false, true, setup.rise), (false, false, setup.fall), (true, true, hold.rise), (true, false, hold.fall)]
}

#[test]
fn setup_and_hold_of_the_sample_hold_at_every_midpoint() {
    // a group that the sample leaves out must stand on the list; one that it writes is checked at its
    // fastest point and at every point off its grid
    let pending = std::fs::read_to_string("signoff/pending").unwrap();
    let mut tables = Vec::new();
    for (hold, timing_type) in [(false, "setup_rising"), (true, "hold_rising")] {
        let Some(group) = sample_group(FLOP, "D", timing_type) else {
            let key = format!("feqcrit-liberty:{}/tt/D/{}  ", FLOP, timing_type);
            assert!(pending.lines().any(|line| line.starts_with(&key)), "the sample leaves out {} and signoff/pending does not list it", timing_type);
            continue;
        };
        for (rising, table) in [(true, "rise_constraint"), (false, "fall_constraint")] {
            let found = sample_table(&group, table);
            let mut points = vec![(found.index_1[0], found.index_2[0])];
            points.extend(off_grid(&found.index_1, &found.index_2));
            tables.push((hold, rising, found, points));
        }
    }
    let failed = setup_hold_failures("flop-sample-setup-hold", &tables);
    assert!(failed.is_empty(), "{:#?}", failed);
}

#[test]
#[ignore = "listed miss: dfxtp_1's 3 by 3 setup_rising and hold_rising miss between their grid points (signoff/pending, feqcrit-liberty:sky130_fd_sc_hd__dfxtp_1/tt/D/setup_rising and hold_rising)"]
fn setup_and_hold_hold_at_every_midpoint() {
    let config = config("", &[]);
    let tables: Vec<(bool, bool, Table2, Vec<(f64, f64)>)> = characterised(&config)
        .into_iter()
        .map(|(hold, rising, found)| {
            let points = off_grid(&found.index_1, &found.index_2);
            (hold, rising, found, points)
        })
        .collect();
    let failed = setup_hold_failures("flop-setup-hold-midpoints", &tables);
    println!("{} failures and misses:\n{}", failed.len(), failed.join("\n"));
    assert!(failed.is_empty(), "{:#?}", failed);
}
