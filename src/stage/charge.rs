//! The critical-charge stage: each unmasked case bisected on the sidecar axis and its midpoints beside the
//! Liberty stage's passes, then each case alone where its upsets stop in load, then the own points of the
//! cases read in log.

use crate::config::Config;
use crate::error::{fail, Error, Result};
use crate::ngspice::{Run, Values};
use crate::pending;
use crate::set::qcrit::{self, Found, Request};
use crate::sidecar::{Qcrit, QcritRow};
use crate::table::{self, Interpolation};

use super::{case_axis, interpolation, key, pending_mids, sidecar_axis, stop_time, upset_at, with_mids, Build, CellWork, Step, Work};

/// One critical-charge job a case for the loads asked and not yet simulated.
pub struct Charges {
    /// the job folder's name in each cell's runs
    name: String,
    label: String,
    /// each cell's cases and loads
    asked: Vec<Vec<(usize, Vec<f64>)>>,
    requests: Vec<(usize, Request)>,
}

impl Charges {
    pub fn new(name: String, label: String, asked: Vec<Vec<(usize, Vec<f64>)>>) -> Charges {
        Charges { name, label, asked, requests: Vec::new() }
    }
}

impl Step for Charges {
    fn plan(&mut self, build: &Build, work: &Work) -> Result<Vec<Run>> {
        let mut runs = Vec::new();
        self.requests.clear();
        for (index, (one, asked)) in work.cells.iter().zip(&self.asked).enumerate() {
            for (case, loads) in asked {
                let mut needed: Vec<f64> = loads.iter().copied().filter(|load| !one.charges.contains_key(&(*case, key(*load)))).collect();
                if needed.is_empty() {
                    continue;
                }
                // heaviest first: each bracket starts from the charge of the load before
                needed.sort_by(|a, b| b.total_cmp(a));
                needed.dedup();
                let stops = needed.iter().map(|load| stop_time(build.config, one, *case, *load)).collect::<Result<Vec<f64>>>()?;
                let request = Request { case: *case, loads: needed, stops };
                let label = format!("{} c{}", self.label, case);
                let case_folder = build.folder(&one.cell, &self.name).join(format!("c{}", case));
                runs.push(build.bench(work, &one.cell).run(&one.cases, std::slice::from_ref(&request), &case_folder, &label)?);
                self.requests.push((index, request));
            }
        }
        Ok(runs)
    }

    fn read(&mut self, _build: &Build, work: &mut Work, values: Vec<Values>) -> Result<()> {
        for (found, (index, request)) in values.into_iter().zip(&self.requests) {
            let one = &mut work.cells[*index];
            let read = qcrit::read(&found, std::slice::from_ref(request)).map_err(|error| Error(format!("{}: {}", one.cell.name, error)))?;
            for (case, load, charge) in read {
                one.charges.insert((case, key(load)), charge);
            }
        }
        Ok(())
    }
}

/// A pass of the critical charge on the sidecar axis and its midpoints not yet judged, beside the Liberty
/// stage's pass of the same number; false in plan mode.
pub fn on_axis(build: &Build, work: &mut Work, pass: usize) -> Result<bool> {
    let asked: Vec<Vec<(usize, Vec<f64>)>> = work.cells.iter().map(shared_loads).collect();
    super::run(build, work, &mut [&mut Charges::new(format!("qcrit-p{}", pass), format!("pass {}", pass), asked)])
}

/// Each case alone: bisection on load where upsets stop, then the own points of log cases; false in plan mode.
pub fn run(build: &Build, work: &mut Work) -> Result<bool> {
    let config = build.config;
    let mask_steps = config.refine.mask_steps;
    for step in 0..mask_steps + config.refine.own_passes {
        let masking = step < mask_steps;
        let asked: Vec<Vec<(usize, Vec<f64>)>> =
            work.cells.iter().map(|one| if masking { mask_loads(one) } else { own_loads(one) }).collect();
        let (name, label) = if masking {
            (format!("qcrit-m{}", step), format!("load bisection {}", step))
        } else {
            (format!("qcrit-o{}", step - mask_steps), format!("own points {}", step - mask_steps))
        };
        if !super::run(build, work, &mut [&mut Charges::new(name, label, asked.clone())])? {
            return Ok(false);
        }
        for (one, asked) in work.cells.iter_mut().zip(&asked) {
            if masking {
                mask_read(one, asked);
            } else {
                own_refine(config, one)?;
            }
        }
    }
    Ok(true)
}

/// Every unmasked case on the sidecar axis and at the midpoints not yet judged.
fn shared_loads(one: &CellWork) -> Vec<(usize, Vec<f64>)> {
    let axis = sidecar_axis(one);
    let loads = with_mids(&axis, &pending_mids(&axis, &one.judged));
    one.cases.iter().enumerate().filter(|(_, case)| case.masked.is_none()).map(|(index, _)| (index, loads.clone())).collect()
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

/// The linear cases' critical-charge misses at the sidecar axis's midpoints not judged yet: those between two
/// Liberty loads, which join the Liberty's list, and those below, which refine the loads below it.
pub fn axis_misses(config: &Config, one: &mut CellWork) -> Result<(Vec<(f64, f64)>, Vec<(f64, f64)>)> {
    let mut load_misses: Vec<(f64, f64)> = Vec::new();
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
    Ok((load_misses, low_misses))
}

/// The loads below the Liberty's that the misses there add, worst first, within the budget.
pub fn refine_low(config: &Config, one: &mut CellWork, low_misses: &[(f64, f64)]) {
    let added_low = one.sidecar_low.len() - 1;
    let (low, _) = table::refine(&one.sidecar_low, low_misses, config.refine.added_points.saturating_sub(added_low));
    one.sidecar_low = low;
}

/// A case that upsets nowhere on the axis contradicts the DC test; one that stops upsetting must stay so at larger loads.
pub fn check_no_upset(one: &CellWork) -> Result<()> {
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

/// The critical-charge rows of a cell's cases that the list does not leave out.
pub fn rows(one: &CellWork, corner: &crate::config::Corner, pending_rows: &[pending::Row]) -> Result<Vec<QcritRow>> {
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
