//! The Liberty stage: delay and slew of every arc at each grid point not yet simulated, one job an arc so
//! that a cell's arcs share the cores, and the refinement of the grid where interpolation misses.

use crate::error::{fail, Result};
use crate::liberty::{self, Point, Timing};
use crate::ngspice::{Run, Values};
use crate::table::{self, Table2};

use super::{charge, key, with_mids, Build, CellWork, Step, Work};

/// One pass's delays and slews.
pub struct Pass {
    pub pass: usize,
    asked: Vec<Vec<(usize, Vec<Point>)>>,
}

impl Pass {
    pub fn new(pass: usize) -> Pass {
        Pass { pass, asked: Vec::new() }
    }
}

impl Step for Pass {
    fn plan(&mut self, build: &Build, work: &Work) -> Result<Vec<Run>> {
        let mut runs = Vec::new();
        self.asked.clear();
        for one in &work.cells {
            let mut requests = Vec::new();
            for (name, request) in halves(timing_requests(one)?) {
                let job = build.folder(&one.cell, &format!("liberty-p{}-{}", self.pass, name));
                runs.push(liberty::liberty_run(build.config, build.corner, &one.cell, &one.pins, std::slice::from_ref(&request), build.header, &job, self.pass)?);
                requests.push(request);
            }
            self.asked.push(requests);
        }
        Ok(runs)
    }

    fn read(&mut self, _build: &Build, work: &mut Work, values: Vec<Values>) -> Result<()> {
        let mut found = values.into_iter();
        for (one, requests) in work.cells.iter_mut().zip(&self.asked) {
            for request in requests {
                for (arc, point, measured) in liberty::liberty_read(&one.cell, std::slice::from_ref(request), &found.next().unwrap())? {
                    one.timing.insert((arc, key(point.transition), key(point.load)), measured);
                }
            }
        }
        Ok(())
    }
}

/// After a pass's delays, slews and critical charges: the midpoints that interpolation misses by more than
/// half the bound join the grid, worst first, within the budget; after the last pass, no midpoints are left.
pub fn refine(build: &Build, work: &mut Work, pass: usize) -> Result<()> {
    for one in work.cells.iter_mut() {
        if pass < build.config.refine.passes {
            refine_cell(build.config, one)?;
        } else {
            one.transition_mids.clear();
            one.load_mids.clear();
        }
    }
    Ok(())
}

/// Add the midpoints that interpolation of the delays and slews, or of the linear cases' critical charges
/// on the Liberty's loads, misses by more than half the bound, worst first, within the budget.
fn refine_cell(config: &crate::config::Config, one: &mut CellWork) -> Result<()> {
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
    let (on_liberty, low_misses) = charge::axis_misses(config, one)?;
    load_misses.extend(on_liberty);
    charge::refine_low(config, one, &low_misses);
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

/// Each arc's points in two jobs of about half each, so that a cell with one slow arc, or an odd number of
/// them, does not end its pass on one job alone; each named by its arc and half.
fn halves(requests: Vec<(usize, Vec<Point>)>) -> Vec<(String, (usize, Vec<Point>))> {
    let mut split = Vec::new();
    for (arc, points) in requests {
        let size = points.len().div_ceil(2).max(1);
        for (half, chunk) in points.chunks(size).enumerate() {
            split.push((format!("a{}-h{}", arc, half), (arc, chunk.to_vec())));
        }
    }
    split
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

/// The value of one Liberty table of a group of arcs (the slowest side state) at a simulated point.
pub fn timing_value(one: &CellWork, arcs: &[usize], table: usize, transition: f64, load: f64) -> Result<f64> {
    let mut slowest = f64::NEG_INFINITY;
    for arc in arcs {
        match one.timing.get(&(*arc, key(transition), key(load))) {
            Some(measured) => slowest = slowest.max(measured.get(table)),
            None => return fail(format!("{}: arc {} has no value at {} s and {} F", one.cell.name, arc, transition, load)),
        }
    }
    Ok(slowest)
}

pub fn timings(one: &CellWork) -> Result<Vec<Timing>> {
    let arcs = one.cell.arcs()?;
    let mut found = Vec::new();
    for (pin, output, group) in liberty::slowest(&arcs) {
        let positive = arcs[group[0]].positive;
        let edge = arcs[group[0]].edge;
        if group.iter().any(|index| arcs[*index].positive != positive || arcs[*index].edge != edge) {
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
        found.push(Timing { pin, output, positive, edge, tables: tables.try_into().unwrap() });
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn points(count: usize) -> Vec<Point> {
        (0..count).map(|at| Point { transition: 1e-11 * (at + 1) as f64, load: 1e-15 }).collect()
    }

    #[test]
    fn each_arc_splits_into_two_jobs_that_keep_every_point_once() {
        for (count, sizes) in [(49, vec![25, 24]), (2, vec![1, 1]), (1, vec![1]), (9, vec![5, 4])] {
            let split = halves(vec![(3, points(count)), (0, points(4))]);
            let ours: Vec<usize> = split.iter().filter(|(_, (arc, _))| *arc == 3).map(|(_, (_, points))| points.len()).collect();
            assert_eq!(ours, sizes, "{} points", count);
            let again: Vec<Point> = split.iter().filter(|(_, (arc, _))| *arc == 3).flat_map(|(_, (_, points))| points.clone()).collect();
            assert_eq!(again, points(count));
            let names: Vec<&str> = split.iter().map(|(name, _)| name.as_str()).collect();
            assert_eq!(names[0], "a3-h0");
            assert_eq!(*names.last().unwrap(), "a0-h1");
        }
        assert!(halves(Vec::new()).is_empty());
    }
}
