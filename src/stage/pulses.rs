//! The pulse stage: the widths at the output and at the next stage's output of every upset row at each
//! ratio of the case's axis, the ratio axis refined where ln-r interpolation misses, then, for the inner-node
//! cases, load midpoints with their critical charge and pulses where the widths bend in load.

use crate::config::{Config, Corner};
use crate::error::{fail, Error, Result};
use crate::ngspice::{Run, Values};
use crate::pending;
use crate::set::pulse::{self, Pulse, Strike};
use crate::sidecar::{BroadeningRow, PulseRow, PulseState};
use crate::table::{self, Interpolation};

use super::charge::Charges;
use super::tables::Tables;
use super::{case_axis, interpolation, key, stop_time, upset_at, upset_charge, with_mids, Build, CellWork, Step, Work};

/// One pulse job a case: every upset row of the case, and the loads in `extra`, at each ratio of its axis
/// and its pending midpoints, below the charge limit and not yet simulated.
struct Pulses {
    /// the job folder's name in each cell's runs
    name: String,
    label: String,
    /// each cell's cases and the loads beyond their axes
    extra: Vec<Vec<(usize, Vec<f64>)>>,
    /// (cell index, request, the ratio of each strike)
    asked: Vec<(usize, pulse::Request, Vec<f64>)>,
}

impl Step for Pulses {
    fn plan(&mut self, build: &Build, work: &Work) -> Result<Vec<Run>> {
        let limit = build.config.qcrit.max_charge_pc * 1e-12;
        let mut runs = Vec::new();
        self.asked.clear();
        for (index, (one, extra)) in work.cells.iter().zip(&self.extra).enumerate() {
            let bench = build.bench(work, &one.cell);
            for (case, _) in one.cases.iter().enumerate().filter(|(_, case)| case.masked.is_none()) {
                let mut strikes = Vec::new();
                let mut ratios = Vec::new();
                let more: Vec<f64> = extra.iter().filter(|(at, _)| *at == case).flat_map(|(_, loads)| loads.clone()).collect();
                for load in with_mids(&case_axis(one, case), &more) {
                    let Some(charge) = upset_charge(one, case, load) else { continue };
                    for ratio in with_mids(&one.ratios[case], &one.ratio_mids[case]) {
                        if ratio * charge > limit || one.pulses.contains_key(&(case, key(load), key(ratio))) {
                            continue;
                        }
                        strikes.push(Strike { load, charge: ratio * charge, stop: stop_time(build.config, one, case, load)? });
                        ratios.push(ratio);
                    }
                }
                if strikes.is_empty() {
                    continue;
                }
                let request = pulse::Request { case, strikes };
                let label = format!("{} c{}", self.label, case);
                let folder = build.folder(&one.cell, &self.name).join(format!("c{}", case));
                runs.push(bench.pulses(&one.cases, std::slice::from_ref(&request), &folder, &label)?);
                self.asked.push((index, request, ratios));
            }
        }
        Ok(runs)
    }

    fn read(&mut self, _build: &Build, work: &mut Work, values: Vec<Values>) -> Result<()> {
        for (found, (index, request, ratios)) in values.into_iter().zip(&self.asked) {
            let one = &mut work.cells[*index];
            let read = pulse::read(&found, std::slice::from_ref(request)).map_err(|error| Error(format!("{}: {}", one.cell.name, error)))?;
            // read gives the strikes in the order asked
            for ((case, strike, measured), ratio) in read.into_iter().zip(ratios) {
                one.pulses.insert((case, key(strike.load), key(*ratio)), measured);
            }
        }
        Ok(())
    }
}

/// The pulse passes on each case's rows and ratio axis, then the load midpoints of the inner-node cases;
/// none in a build of the critical-charge table alone. False in plan mode.
pub fn run(build: &Build, work: &mut Work) -> Result<bool> {
    let config = build.config;
    let passes = if build.tables == Tables::All { config.refine.passes } else { 0 };
    for pass in 0..passes {
        let none: Vec<Vec<(usize, Vec<f64>)>> = work.cells.iter().map(|_| Vec::new()).collect();
        let mut pulses = Pulses { name: format!("pulse-p{}", pass), label: format!("pass {}", pass), extra: none, asked: Vec::new() };
        if !super::run(build, work, &mut [&mut pulses])? {
            return Ok(false);
        }
        for one in work.cells.iter_mut() {
            refine_ratios(config, one)?;
        }
    }

    for one in work.cells.iter_mut() {
        one.ratio_mids = vec![Vec::new(); one.cases.len()];
    }

    // inner-node cases: load midpoints, each with its critical charge and pulses, where widths bend in load
    for pass in 0..passes {
        let asked: Vec<Vec<(usize, Vec<f64>)>> = work.cells.iter().map(|one| pulse_load_mids(config, one)).collect();
        let label = format!("pulse loads {}", pass);
        if !super::run(build, work, &mut [&mut Charges::new(format!("qcrit-w{}", pass), label.clone(), asked.clone())])? {
            return Ok(false);
        }
        let mut pulses = Pulses { name: format!("pulse-w{}", pass), label, extra: asked.clone(), asked: Vec::new() };
        if !super::run(build, work, &mut [&mut pulses])? {
            return Ok(false);
        }
        for (one, asked) in work.cells.iter_mut().zip(&asked) {
            refine_pulse_loads(config, one, asked)?;
        }
    }
    Ok(true)
}

/// Midpoints of each log case's load intervals whose ends both upset, not judged for the pulse widths yet,
/// of the cases whose budget of added loads is not spent.
fn pulse_load_mids(config: &Config, one: &CellWork) -> Vec<(usize, Vec<f64>)> {
    let mut asked = Vec::new();
    for (case, facts) in one.cases.iter().enumerate() {
        if facts.masked.is_some() || interpolation(facts) != Interpolation::Log || one.own[case].pulse_points.len() >= config.refine.added_points {
            continue;
        }
        let axis = case_axis(one, case);
        let mids: Vec<f64> = axis
            .windows(2)
            .filter(|pair| upset_at(one, case, pair[0]) == Some(true) && upset_at(one, case, pair[1]) == Some(true))
            .map(|pair| table::midpoint(pair[0], pair[1]))
            .filter(|mid| !one.own[case].pulse_judged.contains(&key(*mid)))
            .collect();
        if !mids.is_empty() {
            asked.push((case, mids));
        }
    }
    asked
}

/// The midpoints where a width misses linear interpolation in load by more than half the bound join the
/// case's loads, worst first, at most `added_points` a case.
fn refine_pulse_loads(config: &Config, one: &mut CellWork, asked: &[(usize, Vec<f64>)]) -> Result<()> {
    let bound = &config.pulse;
    for (case, mids) in asked {
        let axis = case_axis(one, *case);
        let mut misses = Vec::new();
        for mid in mids {
            one.own[*case].pulse_judged.insert(key(*mid));
            let Some(at) = axis.windows(2).position(|pair| pair[0] < *mid && *mid < pair[1]) else {
                return fail(format!("{} {}: load {} lies in no interval", one.cell.name, one.cases[*case].key(), mid));
            };
            let ends = [axis[at], axis[at + 1]];
            for ratio in &one.ratios[*case] {
                let get = |load: f64| one.pulses.get(&(*case, key(load), key(*ratio)));
                // past the charge limit at an end, or no upset at the midpoint: nothing to judge
                let (Some(low), Some(high), Some(middle)) = (get(ends[0]), get(ends[1]), get(*mid)) else { continue };
                if low.flipped || high.flipped || middle.flipped {
                    continue;
                }
                let interpolated = table::linear(&ends, &[low.width, high.width], *mid)?;
                misses.push((*mid, table::miss(interpolated, middle.width, bound.bound_pct, bound.bound_ps * 1e-12)));
                if !low.filtered && !high.filtered && !middle.filtered {
                    let interpolated = table::linear(&ends, &[low.next_width, high.next_width], *mid)?;
                    misses.push((*mid, table::miss(interpolated, middle.next_width, bound.bound_pct, bound.bound_ps * 1e-12)));
                }
            }
        }
        let own = &mut one.own[*case];
        let budget = config.refine.added_points.saturating_sub(own.pulse_points.len());
        let (_, added) = table::refine(&[], &misses, budget);
        own.pulse_points.extend(added);
    }
    Ok(())
}

/// Judge this pass's ratio midpoints of every case; the worst misses join its ratio axis, within the budget.
fn refine_ratios(config: &Config, one: &mut CellWork) -> Result<()> {
    let bound = &config.pulse;
    for case in 0..one.cases.len() {
        if one.cases[case].masked.is_some() {
            continue;
        }
        let mut misses = Vec::new();
        for load in case_axis(one, case) {
            for mid in &one.ratio_mids[case] {
                let axis = &one.ratios[case];
                let Some(at) = axis.windows(2).position(|pair| pair[0] < *mid && *mid < pair[1]) else {
                    return fail(format!("{} {}: ratio {} lies in no interval", one.cell.name, one.cases[case].key(), mid));
                };
                let ends = [axis[at], axis[at + 1]];
                let get = |ratio: f64| one.pulses.get(&(case, key(load), key(ratio)));
                // an interval with an end past the charge limit, or at a none load, is not judged
                let (Some(low), Some(high), Some(middle)) = (get(ends[0]), get(ends[1]), get(*mid)) else { continue };
                if low.flipped || high.flipped || middle.flipped {
                    continue;
                }
                let interpolated = table::linear_in_log(&ends, &[low.width, high.width], *mid)?;
                misses.push((*mid, table::miss(interpolated, middle.width, bound.bound_pct, bound.bound_ps * 1e-12)));
                if !low.filtered && !high.filtered && !middle.filtered {
                    let interpolated = table::linear_in_log(&ends, &[low.next_width, high.next_width], *mid)?;
                    misses.push((*mid, table::miss(interpolated, middle.next_width, bound.bound_pct, bound.bound_ps * 1e-12)));
                }
            }
        }
        let budget = config.refine.added_points.saturating_sub(one.added_ratios[case]);
        let (axis, added) = table::refine(&one.ratios[case], &misses, budget);
        one.added_ratios[case] += added.len();
        one.ratio_mids[case] = next_ratio_mids(&axis, &added, config.refine.added_points.saturating_sub(one.added_ratios[case]));
        one.ratios[case] = axis;
    }
    Ok(())
}

/// The ratio midpoints that the next pass strikes: those beside the points just added, and none where the
/// case's budget is spent, since refinement could keep none of them.
fn next_ratio_mids(axis: &[f64], added: &[f64], budget_left: usize) -> Vec<f64> {
    if budget_left == 0 {
        return Vec::new();
    }
    axis.windows(2)
        .filter(|pair| added.contains(&pair[0]) || added.contains(&pair[1]))
        .map(|pair| table::geometric_midpoint(pair[0], pair[1]))
        .collect()
}

/// The pulse rows of every case at every row of its critical-charge table, and the broadening row of each load.
pub fn tables(config: &Config, one: &CellWork, corner: &Corner, pending_rows: &[pending::Row]) -> Result<(Vec<PulseRow>, Vec<BroadeningRow>)> {
    let limit = config.qcrit.max_charge_pc * 1e-12;
    let mut pulses = Vec::new();
    let mut broadening = Vec::new();
    for (index, case) in one.cases.iter().enumerate() {
        if pending::left_out(pending_rows, &one.cell.name, &corner.name, &case.when, &case.node, case.polarity.name()) {
            continue;
        }
        let name = format!("{}/{}/{}/{}/{}", one.cell.name, corner.name, case.when, case.node, case.polarity.name());
        let listed = |table: &str, load: f64, ratio: Option<f64>| pending::lists(pending_rows, &pending::row_key(&name, table, table::round(load * 1e12), ratio));
        for load in case_axis(one, index) {
            let charge = match &case.masked {
                Some(_) => None,
                None => match one.charges.get(&(index, key(load))) {
                    Some(found) => found.upset.then_some(found.charge),
                    None => return fail(format!("{} {}: no charge at {} F", one.cell.name, case.key(), load)),
                },
            };
            let unmeasured = if case.masked.is_some() { PulseState::Masked } else { PulseState::NoUpset };
            let row = |ratio: f64, charge_fc: Option<f64>, state: PulseState, pulse: Option<&Pulse>| PulseRow {
                cell: one.cell.name.clone(),
                when: case.when.clone(),
                node: case.node.clone(),
                polarity: case.polarity.name().to_string(),
                load_pf: table::round(load * 1e12),
                ratio,
                charge_fc,
                state,
                pw_out_ps: pulse.map_or(0.0, |pulse| pulse.width * 1e12),
                pw_next_ps: pulse.map_or(0.0, |pulse| pulse.next_width * 1e12),
                height_v: pulse.map_or(0.0, |pulse| pulse.height),
                next_extreme_v: pulse.map_or(0.0, |pulse| pulse.next_extreme),
            };
            let mut widest: Option<(f64, f64, f64)> = None;
            let mut flips = 0;
            for ratio in &one.ratios[index] {
                let Some(charge) = charge else {
                    pulses.push(row(*ratio, None, unmeasured, None));
                    continue;
                };
                if ratio * charge > limit {
                    pulses.push(row(*ratio, Some(ratio * charge * 1e15), PulseState::Ceiling, None));
                    continue;
                }
                let Some(pulse) = one.pulses.get(&(index, key(load), key(*ratio))) else {
                    return fail(format!("{} {}: no pulse at {} F and ratio {}", one.cell.name, case.key(), load, ratio));
                };
                if pulse.flipped {
                    pulses.push(row(*ratio, Some(ratio * charge * 1e15), PulseState::Flip, None));
                    flips += 1;
                    continue;
                }
                let state = if pulse.filtered { PulseState::Filtered } else { PulseState::Pulse };
                if listed("pulse", load, Some(*ratio)) {
                    pulses.push(row(*ratio, Some(ratio * charge * 1e15), PulseState::Listed, None));
                } else {
                    pulses.push(row(*ratio, Some(ratio * charge * 1e15), state, Some(pulse)));
                }
                let (out, next, _) = widest.unwrap_or((0.0, 0.0, 0.0));
                widest = Some((out.max(pulse.width), next.max(pulse.next_width), *ratio));
            }
            let (state, (out, next, largest)) = match widest {
                Some(_) if listed("broadening", load, None) => (PulseState::Listed, (1.0, 0.0, 0.0)),
                Some(found) => (PulseState::Pulse, found),
                None if flips > 0 => (PulseState::Flip, (1.0, 0.0, 0.0)),
                None if charge.is_some() => (PulseState::Ceiling, (1.0, 0.0, 0.0)),
                None => (unmeasured, (1.0, 0.0, 0.0)),
            };
            broadening.push(BroadeningRow {
                cell: one.cell.name.clone(),
                when: case.when.clone(),
                node: case.node.clone(),
                polarity: case.polarity.name().to_string(),
                load_pf: table::round(load * 1e12),
                state,
                bf: next / out,
                pw_out_max_ps: out * 1e12,
                pw_next_max_ps: next * 1e12,
                largest_ratio: largest,
            });
        }
    }
    Ok((pulses, broadening))
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Two passes of ratio refinement on one case with a width that bends in ln r, striking the midpoints
    /// that `mids` picks after the first; gives the axis and the strikes of the second pass.
    fn two_passes(mids: impl Fn(&[f64], &[f64], usize) -> Vec<f64>) -> (Vec<f64>, usize) {
        let width = |ratio: f64| 100e-12 * (1.0 + 3.0 * (ratio.ln() - 0.8).powi(2)).sqrt() * ratio.powf(0.3);
        let (budget, bound_pct, bound_s) = (3, 5.0, 2e-12);
        let mut axis = vec![1.1, 1.25, 1.5, 2.0, 3.0, 5.0, 10.0];
        let mut pending = crate::stage::probe::ratio_midpoints(&axis);
        let mut added_total = 0;
        let mut struck = 0;
        for pass in 0..2 {
            if pass == 1 {
                struck = pending.len();
            }
            let mut misses = Vec::new();
            for mid in &pending {
                let at = axis.windows(2).position(|pair| pair[0] < *mid && *mid < pair[1]).unwrap();
                let ends = [axis[at], axis[at + 1]];
                let interpolated = table::linear_in_log(&ends, &[width(ends[0]), width(ends[1])], *mid).unwrap();
                misses.push((*mid, table::miss(interpolated, width(*mid), bound_pct, bound_s)));
            }
            let (refined, added) = table::refine(&axis, &misses, budget - added_total);
            added_total += added.len();
            pending = mids(&refined, &added, budget - added_total);
            axis = refined;
        }
        (axis, struck)
    }

    #[test]
    fn a_spent_budget_strikes_no_midpoint_and_keeps_the_axis() {
        let unchanged = |axis: &[f64], added: &[f64], _: usize| next_ratio_mids(axis, added, 1);
        let (before, struck_before) = two_passes(unchanged);
        let (after, struck_after) = two_passes(next_ratio_mids);
        // the first pass spends the budget of 3, so the second pass's midpoints could add nothing
        assert_eq!(before.len(), 10, "{:?}", before);
        assert_eq!(before, after);
        assert!(struck_before >= 3 && struck_after == 0, "{} and {}", struck_before, struck_after);
        // with budget left, the midpoints beside each added point are struck, in both orders of the ends
        assert_eq!(next_ratio_mids(&[1.0, 2.0, 4.0], &[2.0], 1).len(), 2);
        assert_eq!(next_ratio_mids(&[1.0, 2.0, 4.0], &[4.0], 1).len(), 1);
        assert_eq!(next_ratio_mids(&[1.0, 2.0, 4.0], &[1.0], 1).len(), 1);
        assert!(next_ratio_mids(&[1.0, 2.0, 4.0], &[2.0], 0).is_empty());
    }
}
