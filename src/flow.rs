use std::collections::{BTreeMap, BTreeSet};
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
use crate::table::{self, Interpolation, Table2};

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
    /// sidecar loads below the Liberty's: the next stage's input alone, and points refinement added there
    sidecar_low: Vec<f64>,
    /// sidecar midpoints already judged for the linear cases
    judged: BTreeSet<u64>,
    own: Vec<OwnAxis>,
}

/// Loads of one case beyond the cell's sidecar axis.
#[derive(Debug, Clone, Default)]
struct OwnAxis {
    /// midpoints that missed the case's interpolation
    points: Vec<f64>,
    /// trial loads of the bisection on load that upset
    upsets: Vec<f64>,
    /// that bisection's lowest load without an upset, where it lies below the axis's first none
    none: Option<f64>,
    judged: BTreeSet<u64>,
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
            sidecar_low: Vec::new(),
            judged: BTreeSet::new(),
            own: Vec::new(),
        });
    }
    let next_index = cells.iter().position(|cell| cell.name == config.library.next_stage).unwrap();
    let next_input = cells[next_index].inputs[0].clone();
    let next_capacitance = table::round(work[next_index].pins.mean(&next_input));
    for one in work.iter_mut() {
        one.sidecar_low = vec![next_capacitance];
        one.own = vec![OwnAxis::default(); one.cases.len()];
    }

    let context = ChargeStage { config: &config, corner: &corner, next: &cells[next_index], next_capacitance, header: &header };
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

        // critical charge on the sidecar axis and its midpoints
        let asked: Vec<Vec<(usize, Vec<f64>)>> = work.iter().map(shared_loads).collect();
        let name = format!("qcrit-p{}", pass);
        if !charge_stage(&context, &mut work, &asked, &|cell| folder(cell, &name), &format!("pass {}", pass), mode)? {
            return Ok(None);
        }

        if pass < config.refine.passes {
            for one in work.iter_mut() {
                refine(&config, one)?;
            }
        } else {
            for one in work.iter_mut() {
                one.transition_mids.clear();
                one.load_mids.clear();
            }
        }
    }

    // each case alone: bisection on load where upsets stop, then the own points of log cases
    let mask_steps = config.refine.mask_steps;
    for step in 0..mask_steps + config.refine.own_passes {
        let masking = step < mask_steps;
        let asked: Vec<Vec<(usize, Vec<f64>)>> =
            work.iter().map(|one| if masking { mask_loads(one) } else { own_loads(one) }).collect();
        let (name, label) = if masking {
            (format!("qcrit-m{}", step), format!("load bisection {}", step))
        } else {
            (format!("qcrit-o{}", step - mask_steps), format!("own points {}", step - mask_steps))
        };
        if !charge_stage(&context, &mut work, &asked, &|cell| folder(cell, &name), &label, mode)? {
            return Ok(None);
        }
        for (one, asked) in work.iter_mut().zip(&asked) {
            if masking {
                mask_read(one, asked);
            } else {
                own_refine(&config, one)?;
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
        check_no_upset(one)?;
        let left_out = pending_rows.iter().any(|row| {
            row.check == "liberty" && pending::matches(&row.item, &format!("{}/{}/present", one.cell.name, corner.name))
        });
        if !left_out {
            liberty_cells.push(liberty::LibertyCell { cell: &one.cell, pins: &one.pins, timings: timings(one)? });
        }
        rows.extend(qcrit_rows(one, &corner, &pending_rows)?);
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

/// The cell's sidecar axis: the next stage's input alone, points added below the Liberty's loads, then
/// every Liberty load above the next stage's input.
fn sidecar_axis(one: &CellWork) -> Vec<f64> {
    let first = one.sidecar_low[0];
    let above: Vec<f64> = one.loads.iter().copied().filter(|load| *load > first).collect();
    with_mids(&one.sidecar_low, &above)
}

/// A case's axis: the sidecar axis with the loads of its own.
fn case_axis(one: &CellWork, case: usize) -> Vec<f64> {
    let own = &one.own[case];
    let extra: Vec<f64> = own.points.iter().chain(&own.upsets).chain(&own.none).copied().collect();
    with_mids(&sidecar_axis(one), &extra)
}

/// An output node's charge grows about linearly with load; an inner node's roughly exponentially.
fn interpolation(case: &Case) -> Interpolation {
    if case.node == case.output {
        Interpolation::Linear
    } else {
        Interpolation::Log
    }
}

fn pending_mids(axis: &[f64], judged: &BTreeSet<u64>) -> Vec<f64> {
    axis.windows(2).map(|pair| table::midpoint(pair[0], pair[1])).filter(|mid| !judged.contains(&key(*mid))).collect()
}

/// Every unmasked case on the sidecar axis and at the midpoints not yet judged.
fn shared_loads(one: &CellWork) -> Vec<(usize, Vec<f64>)> {
    let axis = sidecar_axis(one);
    let loads = with_mids(&axis, &pending_mids(&axis, &one.judged));
    one.cases.iter().enumerate().filter(|(_, case)| case.masked.is_none()).map(|(index, _)| (index, loads.clone())).collect()
}

fn upset_at(one: &CellWork, case: usize, load: f64) -> Option<bool> {
    one.charges.get(&(case, key(load))).map(|found| found.upset)
}

/// The interval where a case stops upsetting: its last upset load below the first load without one.
fn mask_bracket(one: &CellWork, case: usize) -> Option<(f64, f64)> {
    let axis = case_axis(one, case);
    let first_none = axis.iter().position(|load| upset_at(one, case, *load) == Some(false))?;
    (first_none > 0).then(|| (axis[first_none - 1], axis[first_none]))
}

fn mask_loads(one: &CellWork) -> Vec<(usize, Vec<f64>)> {
    (0..one.cases.len())
        .filter(|case| one.cases[*case].masked.is_none())
        .filter_map(|case| mask_bracket(one, case).map(|(low, high)| (case, vec![table::midpoint(low, high)])))
        .collect()
}

fn mask_read(one: &mut CellWork, asked: &[(usize, Vec<f64>)]) {
    for (case, loads) in asked {
        for load in loads {
            match upset_at(one, *case, *load) {
                Some(true) => one.own[*case].upsets.push(*load),
                _ => one.own[*case].none = Some(*load),
            }
        }
    }
}

/// Intervals of a log case whose two ends upset and whose midpoint is not judged yet.
fn own_intervals(one: &CellWork, case: usize) -> Vec<(f64, f64)> {
    if one.cases[case].masked.is_some() || interpolation(&one.cases[case]) != Interpolation::Log {
        return Vec::new();
    }
    let axis = case_axis(one, case);
    axis.windows(2)
        .filter(|pair| upset_at(one, case, pair[0]) == Some(true) && upset_at(one, case, pair[1]) == Some(true))
        .filter(|pair| !one.own[case].judged.contains(&key(table::midpoint(pair[0], pair[1]))))
        .map(|pair| (pair[0], pair[1]))
        .collect()
}

fn own_loads(one: &CellWork) -> Vec<(usize, Vec<f64>)> {
    (0..one.cases.len())
        .map(|case| {
            let mids: Vec<f64> = own_intervals(one, case)
                .iter()
                .map(|(low, high)| table::midpoint(*low, *high))
                .filter(|mid| upset_at(one, case, *mid).is_none())
                .collect();
            (case, mids)
        })
        .filter(|(_, mids)| !mids.is_empty())
        .collect()
}

/// Judge the new intervals of each log case; the worst misses become its own points, within the budget.
fn own_refine(config: &Config, one: &mut CellWork) -> Result<()> {
    let limits = &config.qcrit;
    for case in 0..one.cases.len() {
        let mut misses = Vec::new();
        for (low, high) in own_intervals(one, case) {
            let mid = table::midpoint(low, high);
            let charge = |load: f64| one.charges.get(&(case, key(load))).copied();
            let (Some(a), Some(b), Some(m)) = (charge(low), charge(high), charge(mid)) else {
                return fail(format!("{} {}: no charge at {} F to judge", one.cell.name, one.cases[case].key(), mid));
            };
            one.own[case].judged.insert(key(mid));
            if !m.upset {
                // no upset between two loads that upset is left to check_no_upset
                continue;
            }
            let interpolated = Interpolation::Log.at(&[low, high], &[a.charge, b.charge], mid)?;
            misses.push((mid, table::miss(interpolated, m.charge, limits.bound_pct, limits.bound_fc * 1e-15)));
        }
        let budget = config.refine.own_points.saturating_sub(one.own[case].points.len());
        let (_, added) = table::refine(&[], &misses, budget);
        one.own[case].points.extend(added);
    }
    Ok(())
}

/// What the charge stages share.
struct ChargeStage<'a> {
    config: &'a Config,
    corner: &'a Corner,
    next: &'a Cell,
    next_capacitance: f64,
    header: &'a str,
}

/// One critical-charge job a cell for the (case, loads) asked and not yet simulated; false in plan mode.
fn charge_stage(
    context: &ChargeStage,
    work: &mut [CellWork],
    asked: &[Vec<(usize, Vec<f64>)>],
    folder: &dyn Fn(&Cell) -> PathBuf,
    stage_label: &str,
    mode: &Mode,
) -> Result<bool> {
    let mut runs = Vec::new();
    let mut requests_of = Vec::new();
    for (one, asked) in work.iter().zip(asked) {
        let mut requests = Vec::new();
        for (case, loads) in asked {
            let needed: Vec<f64> = loads.iter().copied().filter(|load| !one.charges.contains_key(&(*case, key(*load)))).collect();
            if needed.is_empty() {
                continue;
            }
            let stops = needed.iter().map(|load| stop_time(context.config, one, *load)).collect::<Result<Vec<f64>>>()?;
            requests.push(Request { case: *case, loads: needed, stops });
        }
        if !requests.is_empty() {
            let bench = qcrit::Bench {
                config: context.config,
                corner: context.corner,
                cell: &one.cell,
                next: context.next,
                next_capacitance: context.next_capacitance,
                header: context.header,
            };
            runs.push(bench.run(&one.cases, &requests, &folder(&one.cell), stage_label)?);
        }
        requests_of.push(requests);
    }
    if runs.is_empty() {
        return Ok(true);
    }
    let Some(values) = stage(&runs, mode)? else { return Ok(false) };
    let mut found = values.into_iter();
    for (one, requests) in work.iter_mut().zip(&requests_of) {
        if requests.is_empty() {
            continue;
        }
        let read = qcrit::read(&found.next().unwrap(), requests).map_err(|error| Error(format!("{}: {}", one.cell.name, error)))?;
        for (case, load, charge) in read {
            one.charges.insert((case, key(load)), charge);
        }
    }
    Ok(true)
}

/// The slowest delay of the cell at the first transition of the grid, at the lightest simulated load not below `load`.
fn delay_above(one: &CellWork, load: f64) -> Result<f64> {
    let transition = key(one.transitions[0]);
    let mut slowest: f64 = 0.0;
    for arc in one.cell.arcs()? {
        let at = one
            .timing
            .iter()
            .filter(|((index, at_transition, at_load), _)| *index == arc.index && *at_transition == transition && f64::from_bits(*at_load) >= load)
            .min_by(|a, b| f64::from_bits(a.0 .2).total_cmp(&f64::from_bits(b.0 .2)));
        let Some((_, measured)) = at else {
            return fail(format!("{}: no delay at or above {} F for the transient stop time", one.cell.name, load));
        };
        slowest = slowest.max(measured.cell_rise).max(measured.cell_fall);
    }
    Ok(slowest)
}

/// The strike time plus 5 tau_fall plus three delays at the load; delay grows with load, so the delay at
/// the next simulated load above is a safe bound.
fn stop_time(config: &Config, one: &CellWork, load: f64) -> Result<f64> {
    let strike = &config.strike;
    Ok(strike.time_ps * 1e-12 + 5.0 * strike.tau_fall_ps * 1e-12 + 3.0 * delay_above(one, load)?)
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
fn refine(config: &Config, one: &mut CellWork) -> Result<()> {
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
    // linear cases on the sidecar axis: misses at the Liberty's midpoints join its list, the others refine the loads below it
    let limits = &config.qcrit;
    let axis = sidecar_axis(one);
    let mut low_misses: Vec<(f64, f64)> = Vec::new();
    for pair in axis.windows(2) {
        let mid = table::midpoint(pair[0], pair[1]);
        if !one.judged.insert(key(mid)) {
            continue;
        }
        let on_liberty = one.loads.contains(&pair[0]) && one.loads.contains(&pair[1]);
        for (index, case) in one.cases.iter().enumerate() {
            if case.masked.is_some() || interpolation(case) != Interpolation::Linear {
                continue;
            }
            let found: Vec<Found> = [pair[0], pair[1], mid].iter().map(|load| one.charges[&(index, key(*load))]).collect();
            // an interval with an end that does not upset is left to the bisection on load
            if found.iter().any(|one| !one.upset) {
                continue;
            }
            let interpolated = table::linear(&[pair[0], pair[1]], &[found[0].charge, found[1].charge], mid)?;
            let miss = table::miss(interpolated, found[2].charge, limits.bound_pct, limits.bound_fc * 1e-15);
            if on_liberty {
                load_misses.push((mid, miss));
            } else {
                low_misses.push((mid, miss));
            }
        }
    }
    let added_low = one.sidecar_low.len() - 1;
    let (low, _) = table::refine(&one.sidecar_low, &low_misses, config.refine.added_points.saturating_sub(added_low));
    one.sidecar_low = low;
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
fn check_no_upset(one: &CellWork) -> Result<()> {
    for (index, case) in one.cases.iter().enumerate() {
        if case.masked.is_some() {
            continue;
        }
        let seen: Vec<(f64, Found)> =
            one.charges.iter().filter(|((at, _), _)| *at == index).map(|((_, load), found)| (f64::from_bits(*load), *found)).collect();
        let mut seen = seen;
        seen.sort_by(|a, b| a.0.total_cmp(&b.0));
        qcrit::check_order(&seen).map_err(|error| Error(format!("{} {}: {}", one.cell.name, case.key(), error)))?;
    }
    Ok(())
}

fn qcrit_rows(one: &CellWork, corner: &Corner, pending_rows: &[pending::Row]) -> Result<Vec<QcritRow>> {
    let mut rows = Vec::new();
    for (index, case) in one.cases.iter().enumerate() {
        if pending::left_out(pending_rows, &one.cell.name, &corner.name, &case.when, &case.node, case.polarity.name()) {
            continue;
        }
        for load in case_axis(one, index) {
            let (qcrit, note) = match &case.masked {
                Some(reason) => (Qcrit::Masked, reason.clone()),
                None => {
                    let Some(found) = one.charges.get(&(index, key(load))) else {
                        return fail(format!("{} {}: no charge at {} F", one.cell.name, case.key(), load));
                    };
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
                interpolation: interpolation(case),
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
        for (index, case) in one.cases.iter().enumerate().filter(|(_, case)| case.masked.is_none()) {
            let own = &one.own[index];
            eprintln!(
                "  {} ({}): {} loads, {} own points, {} loads of the bisection on load",
                case.key(),
                interpolation(case).name(),
                case_axis(one, index).len(),
                own.points.len(),
                own.upsets.len() + own.none.iter().count()
            );
        }
    }
}
