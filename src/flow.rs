use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::cell::Cell;
use crate::config::{Config, Corner};
use crate::error::{fail, Error, Result};
use crate::deck;
use crate::jobs::{self, Mode};
use crate::liberty::{self, Measured, Pins, Point, Timing};
use crate::ngspice::{Run, Values};
use crate::pending;
use crate::set::probe::{self, short, StateFacts};
use crate::set::qcrit::{self, Found, Request};
use crate::set::strike::{self, Case};
use crate::sidecar::{self, Qcrit, QcritRow};
use crate::table::{self, Table2};

fn key(value: f64) -> u64 {
    value.to_bits()
}

/// What a cell has measured so far, and the axes that refinement has grown.
struct CellWork {
    cell: Cell,
    states: Vec<StateFacts>,
    cases: Vec<Case>,
    pins: Pins,
    transitions: Vec<f64>,
    loads: Vec<f64>,
    transition_mids: Vec<f64>,
    load_mids: Vec<f64>,
    added_transitions: usize,
    added_loads: usize,
    timing: BTreeMap<(usize, u64, u64), Measured>,
    charges: BTreeMap<(usize, u64), Found>,
}

pub struct Characterized {
    pub liberty: PathBuf,
    pub qcrit: PathBuf,
}

/// Run a stage's jobs; None when plan mode wrote them out instead.
fn stage(runs: &[Run], mode: &Mode) -> Result<Option<Vec<Values>>> {
    match jobs::run_all(runs, mode)? {
        Ok(values) => Ok(Some(values)),
        Err(jobs::Planned(count)) => {
            if let Mode::Plan(file) = mode {
                eprintln!("planned {} jobs in {}; run each with `feqcrit run-job FOLDER`, then plan again", count, file.display());
            }
            Ok(None)
        }
    }
}

pub fn characterize(config_path: &Path, corner_name: &str, mode: &Mode) -> Result<Option<Characterized>> {
    let config = Config::load(config_path)?;
    let corner = config.corner(corner_name)?.clone();
    let command = format!("feqcrit characterize {} --corner {}", config_path.display(), corner.name);
    let header = deck::model_header(&config, &corner)?;
    let lef_path = config.lef();
    let lef = std::fs::read_to_string(&lef_path).map_err(|error| Error(format!("{}: {}", lef_path.display(), error)))?;
    let cells: Vec<Cell> = config.cells.iter().map(|cell| Cell::load(&config, &cell.name, &lef)).collect::<Result<_>>()?;
    let runs_root = config.runs_folder(&corner.name);
    if let Mode::Plan(file) = mode {
        let _ = std::fs::remove_file(file);
    }
    let folder = |cell: &Cell, job: &str| runs_root.join(short(&cell.name)).join(job);

    // probe and pins
    let mut runs = Vec::new();
    for cell in &cells {
        runs.push(probe::run(&config, &corner, cell, &header, &folder(cell, "probe"))?);
        runs.push(liberty::pins_run(&config, &corner, cell, &header, &folder(cell, "pins"))?);
    }
    let Some(values) = stage(&runs, mode)? else { return Ok(None) };
    let mut work = Vec::new();
    for (index, cell) in cells.iter().enumerate() {
        let states = probe::read(cell, &config, &values[2 * index])?;
        probe::check_logic(cell, &states, corner.vdd)?;
        let cases = strike::cases(cell, &states, corner.vdd)?;
        let pins = liberty::pins_read(&config, cell, &values[2 * index + 1])?;
        let transitions =
            table::geometric(config.liberty.first_transition_ns * 1e-9, config.liberty.last_transition_ns * 1e-9, config.liberty.points);
        let [output] = cell.outputs.as_slice() else {
            return fail(format!("{} must have one output", cell.name));
        };
        let loads = table::geometric(config.liberty.first_load_pf * 1e-12, pins.max_capacitance[output], config.liberty.points);
        work.push(CellWork {
            cell: cell.clone(),
            states,
            cases,
            pins,
            transition_mids: table::all_midpoints(&transitions),
            load_mids: table::all_midpoints(&loads),
            transitions,
            loads,
            added_transitions: 0,
            added_loads: 0,
            timing: BTreeMap::new(),
            charges: BTreeMap::new(),
        });
    }
    let next_index = cells.iter().position(|cell| cell.name == config.library.next_stage).unwrap();
    let next_input = cells[next_index].inputs[0].clone();
    let next_capacitance = work[next_index].pins.mean(&next_input);

    for pass in 0..=config.refine.passes {
        // delay and slew
        let mut runs = Vec::new();
        let mut asked = Vec::new();
        for one in &work {
            let requests = timing_requests(one)?;
            if !requests.is_empty() {
                runs.push(liberty::liberty_run(&config, &corner, &one.cell, &one.pins, &requests, &header, &folder(&one.cell, &format!("liberty-p{}", pass)), pass)?);
            }
            asked.push(requests);
        }
        let Some(values) = stage(&runs, mode)? else { return Ok(None) };
        let mut found = values.into_iter();
        for (one, requests) in work.iter_mut().zip(&asked) {
            if requests.is_empty() {
                continue;
            }
            for (arc, point, measured) in liberty::liberty_read(&one.cell, requests, &found.next().unwrap())? {
                one.timing.insert((arc, key(point.transition), key(point.load)), measured);
            }
        }

        // critical charge
        let mut runs = Vec::new();
        let mut asked = Vec::new();
        for one in &work {
            let requests = charge_requests(&config, one, next_capacitance)?;
            if !requests.is_empty() {
                let bench = qcrit::Bench {
                    config: &config,
                    corner: &corner,
                    cell: &one.cell,
                    next: &cells[next_index],
                    next_capacitance,
                    header: &header,
                };
                runs.push(bench.run(&one.cases, &requests, &folder(&one.cell, &format!("qcrit-p{}", pass)), pass)?);
            }
            asked.push(requests);
        }
        let Some(values) = stage(&runs, mode)? else { return Ok(None) };
        let mut found = values.into_iter();
        for (one, requests) in work.iter_mut().zip(&asked) {
            if requests.is_empty() {
                continue;
            }
            for (case, load, charge) in qcrit::read(&found.next().unwrap(), requests)? {
                one.charges.insert((case, key(load)), charge);
            }
        }

        if pass < config.refine.passes {
            for one in work.iter_mut() {
                refine(&config, one, next_capacitance)?;
            }
        } else {
            for one in work.iter_mut() {
                one.transition_mids.clear();
                one.load_mids.clear();
            }
        }
    }

    // tables
    let pending_rows = pending::read(&config.path(&config.library.pending))?;
    let out = config.out_folder(&corner.name);
    std::fs::create_dir_all(&out)?;
    let mut liberty_cells = Vec::new();
    let mut rows = Vec::new();
    for one in &work {
        let mut all_loads: Vec<f64> = one.charges.keys().map(|(_, load)| f64::from_bits(*load)).collect();
        all_loads.sort_by(f64::total_cmp);
        all_loads.dedup();
        check_no_upset(one, &all_loads)?;
        let left_out = pending_rows.iter().any(|row| {
            row.check == "liberty" && pending::matches(&row.item, &format!("{}/{}/present", one.cell.name, corner.name))
        });
        if !left_out {
            liberty_cells.push(liberty::LibertyCell { cell: &one.cell, pins: &one.pins, timings: timings(one)? });
        }
        rows.extend(qcrit_rows(one, &corner, next_capacitance, &pending_rows)?);
    }
    let stem = config.file_stem(&corner.name);
    let liberty_path = out.join(format!("{}.lib", stem));
    write_atomic(&liberty_path, &liberty::write(&config, &corner, &liberty_cells, &command)?)?;
    let qcrit_path = out.join(format!("{}.qcrit.csv", stem));
    let header = sidecar::header(&config, &corner, "critical charge", &command);
    write_atomic(&qcrit_path, &sidecar::write_qcrit(&header, &rows))?;
    report(&work, &corner);
    Ok(Some(Characterized { liberty: liberty_path, qcrit: qcrit_path }))
}

fn write_atomic(path: &Path, text: &str) -> Result<()> {
    let temporary = path.with_extension("part");
    std::fs::write(&temporary, text)?;
    std::fs::rename(&temporary, path)?;
    Ok(())
}

fn with_mids(axis: &[f64], mids: &[f64]) -> Vec<f64> {
    let mut all: Vec<f64> = axis.iter().chain(mids).copied().collect();
    all.sort_by(f64::total_cmp);
    all.dedup();
    all
}

fn timing_requests(one: &CellWork) -> Result<Vec<(usize, Vec<Point>)>> {
    let mut requests = Vec::new();
    for arc in one.cell.arcs()? {
        let mut points = Vec::new();
        for transition in with_mids(&one.transitions, &one.transition_mids) {
            for load in with_mids(&one.loads, &one.load_mids) {
                if !one.timing.contains_key(&(arc.index, key(transition), key(load))) {
                    points.push(Point { transition, load });
                }
            }
        }
        if !points.is_empty() {
            requests.push((arc.index, points));
        }
    }
    Ok(requests)
}

/// Loads of the sidecar: the Liberty's load axis from the first point that is not below the next stage's input.
fn sidecar_loads(axis: &[f64], next_capacitance: f64) -> Vec<f64> {
    axis.iter().copied().filter(|load| *load >= next_capacitance).collect()
}

fn sidecar_mids(one: &CellWork, next_capacitance: f64) -> Vec<f64> {
    let loads = sidecar_loads(&one.loads, next_capacitance);
    let first = loads.first().copied().unwrap_or(f64::INFINITY);
    one.load_mids.iter().copied().filter(|mid| *mid > first).collect()
}

/// The slowest delay of the cell at a load, at the first transition of the grid.
fn slowest_delay(one: &CellWork, load: f64) -> Result<f64> {
    let transition = one.transitions[0];
    let mut slowest: f64 = 0.0;
    for arc in one.cell.arcs()? {
        let Some(measured) = one.timing.get(&(arc.index, key(transition), key(load))) else {
            return fail(format!("{}: no delay at {} F for the transient stop time", one.cell.name, load));
        };
        slowest = slowest.max(measured.cell_rise).max(measured.cell_fall);
    }
    Ok(slowest)
}

fn charge_requests(config: &Config, one: &CellWork, next_capacitance: f64) -> Result<Vec<Request>> {
    let strike = &config.strike;
    let loads = with_mids(&sidecar_loads(&one.loads, next_capacitance), &sidecar_mids(one, next_capacitance));
    if loads.len() < 2 {
        return fail(format!("{}: the sidecar load axis holds fewer than two loads", one.cell.name));
    }
    let mut requests = Vec::new();
    for (index, case) in one.cases.iter().enumerate() {
        if case.masked.is_some() {
            continue;
        }
        let needed: Vec<f64> = loads.iter().copied().filter(|load| !one.charges.contains_key(&(index, key(*load)))).collect();
        if needed.is_empty() {
            continue;
        }
        let stops = needed
            .iter()
            .map(|load| Ok(strike.time_ps * 1e-12 + 5.0 * strike.tau_fall_ps * 1e-12 + 3.0 * slowest_delay(one, *load)?))
            .collect::<Result<Vec<f64>>>()?;
        requests.push(Request { case: index, loads: needed, stops });
    }
    Ok(requests)
}

/// The value of one Liberty table of a group of arcs (the slowest side state) at a simulated point.
fn timing_value(one: &CellWork, arcs: &[usize], table: usize, transition: f64, load: f64) -> Result<f64> {
    let mut slowest = f64::NEG_INFINITY;
    for arc in arcs {
        match one.timing.get(&(*arc, key(transition), key(load))) {
            Some(measured) => slowest = slowest.max(measured.get(table)),
            None => return fail(format!("{}: arc {} has no value at {} s and {} F", one.cell.name, arc, transition, load)),
        }
    }
    Ok(slowest)
}

fn timings(one: &CellWork) -> Result<Vec<Timing>> {
    let arcs = one.cell.arcs()?;
    let mut found = Vec::new();
    for (pin, output, group) in liberty::slowest(&arcs) {
        let positive = arcs[group[0]].positive;
        if group.iter().any(|index| arcs[*index].positive != positive) {
            return fail(format!("{}: {} to {} is not unate", one.cell.name, pin, output));
        }
        let mut tables = Vec::new();
        for table in 0..4 {
            let mut values = Vec::new();
            for transition in &one.transitions {
                let mut row = Vec::new();
                for load in &one.loads {
                    row.push(timing_value(one, &group, table, *transition, *load)? * 1e9);
                }
                values.push(row);
            }
            tables.push(Table2 {
                index_1: one.transitions.iter().map(|t| table::round(t * 1e9)).collect(),
                index_2: one.loads.iter().map(|l| table::round(l * 1e12)).collect(),
                values,
            });
        }
        found.push(Timing { pin, output, positive, tables: tables.try_into().unwrap() });
    }
    Ok(found)
}

/// Add the midpoints that interpolation misses by more than half the bound, worst first, within the budget.
fn refine(config: &Config, one: &mut CellWork, next_capacitance: f64) -> Result<()> {
    let arcs = one.cell.arcs()?;
    let groups = liberty::slowest(&arcs);
    let bound = &config.liberty;
    let mut load_misses: Vec<(f64, f64)> = Vec::new();
    let mut transition_misses: Vec<(f64, f64)> = Vec::new();
    let all_transitions = with_mids(&one.transitions, &one.transition_mids);
    let all_loads = with_mids(&one.loads, &one.load_mids);
    for (_, _, group) in &groups {
        for table in 0..4 {
            let mut grid = Vec::new();
            for transition in &one.transitions {
                let mut row = Vec::new();
                for load in &one.loads {
                    row.push(timing_value(one, group, table, *transition, *load)?);
                }
                grid.push(row);
            }
            let grid = Table2 { index_1: one.transitions.clone(), index_2: one.loads.clone(), values: grid };
            for transition in &all_transitions {
                for load in &all_loads {
                    let on_transition = one.transitions.contains(transition);
                    let on_load = one.loads.contains(load);
                    if on_transition && on_load {
                        continue;
                    }
                    let simulated = timing_value(one, group, table, *transition, *load)?;
                    let interpolated = grid.bilinear(*transition, *load)?;
                    let miss = table::miss(interpolated, simulated, bound.bound_pct, bound.bound_ps * 1e-12);
                    if !on_load {
                        load_misses.push((*load, miss));
                    }
                    if !on_transition {
                        transition_misses.push((*transition, miss));
                    }
                }
            }
        }
    }
    let limits = &config.qcrit;
    let loads = sidecar_loads(&one.loads, next_capacitance);
    for (index, case) in one.cases.iter().enumerate() {
        if case.masked.is_some() {
            continue;
        }
        let charges: Vec<f64> = loads.iter().map(|load| one.charges[&(index, key(*load))].charge).collect();
        for mid in sidecar_mids(one, next_capacitance) {
            // an interval with an end that does not upset has nothing to interpolate
            let at = loads.windows(2).position(|pair| mid > pair[0] && mid < pair[1]).unwrap();
            let ends = [loads[at], loads[at + 1], mid];
            let upsets: Vec<bool> = ends.iter().map(|load| one.charges[&(index, key(*load))].upset).collect();
            if upsets[0] != upsets[1] {
                // the load where upsets stop lies inside: its midpoint goes in first, a bisection on load
                load_misses.push((mid, f64::MAX));
                continue;
            }
            if !upsets[0] {
                continue;
            }
            let simulated = one.charges[&(index, key(mid))].charge;
            let interpolated = table::linear(&loads, &charges, mid)?;
            load_misses.push((mid, table::miss(interpolated, simulated, limits.bound_pct, limits.bound_fc * 1e-15)));
        }
    }
    let budget = config.refine.added_points;
    let (loads, added) = table::refine(&one.loads, &load_misses, budget - one.added_loads);
    one.added_loads += added.len();
    one.load_mids = table::new_midpoints(&loads, &added);
    one.loads = loads;
    let (transitions, added) = table::refine(&one.transitions, &transition_misses, budget - one.added_transitions);
    one.added_transitions += added.len();
    one.transition_mids = table::new_midpoints(&transitions, &added);
    one.transitions = transitions;
    Ok(())
}

/// A case that upsets nowhere on the axis contradicts the DC test; one that stops upsetting must stay so at larger loads.
fn check_no_upset(one: &CellWork, loads: &[f64]) -> Result<()> {
    for (index, case) in one.cases.iter().enumerate() {
        if case.masked.is_some() {
            continue;
        }
        let seen: Vec<(f64, Found)> = loads.iter().map(|load| (*load, one.charges[&(index, key(*load))])).collect();
        qcrit::check_order(&seen).map_err(|error| Error(format!("{} {}: {}", one.cell.name, case.key(), error)))?;
    }
    Ok(())
}

fn qcrit_rows(one: &CellWork, corner: &Corner, next_capacitance: f64, pending_rows: &[pending::Row]) -> Result<Vec<QcritRow>> {
    let mut rows = Vec::new();
    for (index, case) in one.cases.iter().enumerate() {
        if pending::left_out(pending_rows, &one.cell.name, &corner.name, &case.when, &case.node, case.polarity.name()) {
            continue;
        }
        for load in sidecar_loads(&one.loads, next_capacitance) {
            let (qcrit, note) = match &case.masked {
                Some(reason) => (Qcrit::Masked, reason.clone()),
                None => {
                    let found = one.charges[&(index, key(load))];
                    if found.upset {
                        (Qcrit::Charge(found.charge * 1e15), String::new())
                    } else {
                        (Qcrit::NoUpset, format!("no upset up to {:.0} fC", found.charge * 1e15))
                    }
                }
            };
            rows.push(QcritRow {
                cell: one.cell.name.clone(),
                when: case.when.clone(),
                node: case.node.clone(),
                polarity: case.polarity.name().to_string(),
                load_pf: table::round(load * 1e12),
                qcrit,
                note,
            });
        }
    }
    Ok(rows)
}

fn report(work: &[CellWork], corner: &Corner) {
    for one in work {
        let masked = one.cases.iter().filter(|case| case.masked.is_some()).count();
        eprintln!(
            "{} at {}: {} strike cases ({} masked), {} transitions by {} loads ({} and {} added), {} states",
            short(&one.cell.name),
            corner.name,
            one.cases.len(),
            masked,
            one.transitions.len(),
            one.loads.len(),
            one.added_transitions,
            one.added_loads,
            one.states.len()
        );
    }
}
