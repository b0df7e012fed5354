//! Playback targets of the pulse and broadening tables, and how their fresh strikes are judged. The
//! strikes ride on the critical-charge playback: a point one third into a load interval brings a fresh
//! critical charge, and the pulses at that load strike at ratios of it.

use std::collections::{BTreeMap, BTreeSet};

use crate::error::{fail, Result};
use crate::ngspice::{self, Values};
use crate::playback::{CaseRows, Check, Point};
use crate::sidecar::{BroadeningRow, PulseRow, PulseState};
use crate::table::{self, Table2};

/// One case of the pulse table as a grid: rows[load][ratio].
#[derive(Debug, Clone)]
pub struct PulseGrid {
    pub loads: Vec<f64>,
    pub ratios: Vec<f64>,
    pub rows: Vec<Vec<PulseRow>>,
    pub broadening: Vec<BroadeningRow>,
}

/// What the written pulse and broadening tables call for.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Target {
    /// one third into a (load, ratio) cell whose four corners were measured
    Cell { case: usize, load: usize, ratio: usize },
    /// a row on the next stage's filtering edge, replayed at its own charge
    Edge { case: usize, load: usize, ratio: usize },
    /// one third into a load interval whose two broadening rows share their largest ratio
    Interval { case: usize, load: usize },
    /// a broadening row that no interval judges, replayed at its own load
    Row { case: usize, load: usize },
    /// one third into a (load, ratio) cell whose four corners flipped a holding latch: the fresh strike must flip it too
    Flip { case: usize, load: usize, ratio: usize },
}

impl Target {
    /// What the target is, in words.
    pub fn describe(self) -> &'static str {
        match self {
            Target::Cell { .. } => "one third into a load and ratio cell",
            Target::Edge { .. } => "a row on the next stage's filtering edge",
            Target::Interval { .. } => "broadening one third into a load interval",
            Target::Row { .. } => "a broadening row at its own load",
            Target::Flip { .. } => "one third into a cell whose corners flip the stored value",
        }
    }

    pub fn is_pulse(self) -> bool {
        matches!(self, Target::Cell { .. } | Target::Edge { .. } | Target::Flip { .. })
    }
}

/// What the next stage's width is compared with.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Next {
    /// a value interpolated from four pulses, or 0 from four filtered corners
    Value(f64),
    /// corners both filtered and not: at most the widest corner
    AtMost(f64),
}

impl std::fmt::Display for Next {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            Next::Value(width) => write!(f, "{:.1} ps", width),
            Next::AtMost(width) => write!(f, "at most {:.1} ps", width),
        }
    }
}

/// Where a strike is made.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Anchor {
    /// at a critical-charge playback point, at this ratio of its fresh critical charge
    Point { point: usize, ratio: f64 },
    /// at a row's own load and charge
    Grid { case: usize, load_pf: f64, charge_fc: f64 },
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Strike {
    pub target: Target,
    pub anchor: Anchor,
    /// the width the table gives at the struck output, ps, and a stop time long enough for it
    pub out_ps: f64,
    pub next: Next,
}

/// Broadening targets: the expected factor, and the strikes whose widest pulses give the fresh one.
#[derive(Debug, Clone, PartialEq)]
pub struct Broadening {
    pub target: Target,
    pub bf: f64,
    pub strikes: Vec<usize>,
}

#[derive(Debug, Clone, Default)]
pub struct Plan {
    pub strikes: Vec<Strike>,
    pub broadening: Vec<Broadening>,
}

/// Each critical-charge case's pulse grid; the pulse rows must sit at exactly the case's loads, rectangular.
pub fn grids(cases: &[CaseRows], pulses: &[PulseRow], broadening: &[BroadeningRow], cell: &str) -> Result<Vec<PulseGrid>> {
    let same = |case: &CaseRows, when: &str, node: &str, polarity: &str| case.when == when && case.node == node && case.polarity == polarity;
    for row in pulses.iter().filter(|row| row.cell == cell) {
        if !cases.iter().any(|case| same(case, &row.when, &row.node, &row.polarity)) {
            return fail(format!("pulse row {}/{}/{} has no critical-charge case", row.when, row.node, row.polarity));
        }
    }
    let mut found = Vec::new();
    for case in cases {
        let place = format!("{} {}/{}/{}", cell, case.when, case.node, case.polarity);
        let mine: Vec<&PulseRow> = pulses.iter().filter(|row| row.cell == cell && same(case, &row.when, &row.node, &row.polarity)).collect();
        let loads: Vec<f64> = case.rows.iter().map(|row| row.load_pf).collect();
        let mut ratios: Vec<f64> = mine.iter().map(|row| row.ratio).collect();
        ratios.sort_by(f64::total_cmp);
        ratios.dedup();
        if ratios.len() < 2 {
            return fail(format!("{}: the pulse table needs two or more ratios", place));
        }
        let mut rows = Vec::new();
        for load in &loads {
            let mut line = Vec::new();
            for ratio in &ratios {
                let at: Vec<&&PulseRow> = mine.iter().filter(|row| row.load_pf == *load && row.ratio == *ratio).collect();
                let [row] = at.as_slice() else {
                    return fail(format!("{}: {} pulse rows at {} pF and ratio {}, not one", place, at.len(), load, ratio));
                };
                line.push((**row).clone());
            }
            rows.push(line);
        }
        if mine.len() != loads.len() * ratios.len() {
            return fail(format!("{}: pulse rows at loads that the critical-charge table lacks", place));
        }
        let mut bf = Vec::new();
        for load in &loads {
            let at: Vec<&BroadeningRow> =
                broadening.iter().filter(|row| row.cell == cell && same(case, &row.when, &row.node, &row.polarity) && row.load_pf == *load).collect();
            let [row] = at.as_slice() else {
                return fail(format!("{}: {} broadening rows at {} pF, not one", place, at.len(), load));
            };
            bf.push((*row).clone());
        }
        let count = broadening.iter().filter(|row| row.cell == cell && same(case, &row.when, &row.node, &row.polarity)).count();
        if count != loads.len() {
            return fail(format!("{}: broadening rows at loads that the critical-charge table lacks", place));
        }
        found.push(PulseGrid { loads, ratios, rows, broadening: bf });
    }
    Ok(found)
}

/// The targets that the written tables call for, counted from the rows alone.
pub fn expected(grids: &[PulseGrid]) -> BTreeSet<Target> {
    let mut found = BTreeSet::new();
    for (case, grid) in grids.iter().enumerate() {
        let measured = |load: usize, ratio: usize| grid.rows[load][ratio].state.measured();
        for load in 0..grid.loads.len() {
            for ratio in 0..grid.ratios.len() {
                if load + 1 < grid.loads.len()
                    && ratio + 1 < grid.ratios.len()
                    && [(0, 0), (0, 1), (1, 0), (1, 1)].iter().all(|(a, b)| measured(load + a, ratio + b))
                {
                    found.insert(Target::Cell { case, load, ratio });
                }
                if load + 1 < grid.loads.len()
                    && ratio + 1 < grid.ratios.len()
                    && [(0, 0), (0, 1), (1, 0), (1, 1)].iter().all(|(a, b)| grid.rows[load + a][ratio + b].state == PulseState::Flip)
                {
                    found.insert(Target::Flip { case, load, ratio });
                }
                if on_edge(grid, load, ratio) {
                    found.insert(Target::Edge { case, load, ratio });
                }
            }
        }
        let mut judged = BTreeSet::new();
        for load in 0..grid.loads.len().saturating_sub(1) {
            let (low, high) = (&grid.broadening[load], &grid.broadening[load + 1]);
            if low.state == PulseState::Pulse && high.state == PulseState::Pulse && low.largest_ratio == high.largest_ratio {
                found.insert(Target::Interval { case, load });
                judged.insert(load);
                judged.insert(load + 1);
            }
        }
        for (load, row) in grid.broadening.iter().enumerate() {
            if row.state == PulseState::Pulse && !judged.contains(&load) {
                found.insert(Target::Row { case, load });
            }
        }
    }
    found
}

/// A measured row whose next stage differs from a measured neighbour's in load or ratio: filtered against pulse.
fn on_edge(grid: &PulseGrid, load: usize, ratio: usize) -> bool {
    let row = &grid.rows[load][ratio];
    if !row.state.measured() {
        return false;
    }
    let neighbours = [(load.wrapping_sub(1), ratio), (load + 1, ratio), (load, ratio.wrapping_sub(1)), (load, ratio + 1)];
    neighbours.iter().any(|(a, b)| {
        grid.rows.get(*a).and_then(|line| line.get(*b)).is_some_and(|other| other.state.measured() && other.state != row.state)
    })
}

/// The strikes that replay the targets: the cells and intervals at the critical-charge points one third
/// into each load interval, the edges and lone broadening rows at their own loads.
pub fn plan(cases: &[CaseRows], points: &[Point], grids: &[PulseGrid]) -> Result<Plan> {
    let targets = expected(grids);
    let mut plan = Plan::default();
    for (case, grid) in grids.iter().enumerate() {
        // the critical-charge point of each load interval whose ends are both charges
        let point_of = |load: usize| -> Option<usize> {
            points.iter().position(|point| {
                point.case == case
                    && point.target == crate::playback::Target::Interval(load)
                    && matches!(point.check, Check::Interpolated { .. })
            })
        };
        for target in targets.iter().filter(|target| target_case(**target) == case) {
            match *target {
                Target::Cell { load, ratio, .. } => {
                    let Some(point) = point_of(load) else {
                        return fail(format!("{}: no critical-charge point in the load interval {}", case_name(&cases[case]), load));
                    };
                    let load_pf = points[point].load_pf;
                    let at = table::geometric_third(grid.ratios[ratio], grid.ratios[ratio + 1]);
                    let corners = [(0, 0), (0, 1), (1, 0), (1, 1)].map(|(a, b)| &grid.rows[load + a][ratio + b]);
                    let surface = |pick: fn(&PulseRow) -> f64| Table2 {
                        index_1: vec![grid.loads[load], grid.loads[load + 1]],
                        index_2: vec![grid.ratios[ratio], grid.ratios[ratio + 1]],
                        values: vec![vec![pick(corners[0]), pick(corners[1])], vec![pick(corners[2]), pick(corners[3])]],
                    };
                    let out_ps = table::bilinear_log_second(&surface(|row| row.pw_out_ps), load_pf, at)?;
                    let filtered = corners.iter().filter(|row| row.state == PulseState::Filtered).count();
                    let next = match filtered {
                        0 | 4 => Next::Value(table::bilinear_log_second(&surface(|row| row.pw_next_ps), load_pf, at)?),
                        _ => Next::AtMost(corners.iter().map(|row| row.pw_next_ps).fold(0.0, f64::max)),
                    };
                    plan.strikes.push(Strike { target: *target, anchor: Anchor::Point { point, ratio: at }, out_ps, next });
                }
                Target::Flip { load, ratio, .. } => {
                    let Some(point) = point_of(load) else {
                        return fail(format!("{}: no critical-charge point in the load interval {}", case_name(&cases[case]), load));
                    };
                    let at = table::geometric_third(grid.ratios[ratio], grid.ratios[ratio + 1]);
                    plan.strikes.push(Strike { target: *target, anchor: Anchor::Point { point, ratio: at }, out_ps: 0.0, next: Next::Value(0.0) });
                }
                Target::Edge { load, ratio, .. } => {
                    let row = &grid.rows[load][ratio];
                    let Some(charge_fc) = row.charge_fc else {
                        return fail(format!("{}: a measured row without its charge", case_name(&cases[case])));
                    };
                    let anchor = Anchor::Grid { case, load_pf: row.load_pf, charge_fc };
                    plan.strikes.push(Strike { target: *target, anchor, out_ps: row.pw_out_ps, next: Next::Value(row.pw_next_ps) });
                }
                Target::Interval { load, .. } => {
                    let Some(point) = point_of(load) else {
                        return fail(format!("{}: no critical-charge point in the load interval {}", case_name(&cases[case]), load));
                    };
                    let load_pf = points[point].load_pf;
                    let (low, high) = (&grid.broadening[load], &grid.broadening[load + 1]);
                    let bf = table::linear(&[low.load_pf, high.load_pf], &[low.bf, high.bf], load_pf)?;
                    let mut strikes = Vec::new();
                    for ratio in grid.ratios.iter().filter(|ratio| **ratio <= low.largest_ratio) {
                        strikes.push(plan.strikes.len());
                        let next = Next::Value(high.pw_next_max_ps);
                        plan.strikes.push(Strike { target: *target, anchor: Anchor::Point { point, ratio: *ratio }, out_ps: high.pw_out_max_ps, next });
                    }
                    plan.broadening.push(Broadening { target: *target, bf, strikes });
                }
                Target::Row { load, .. } => {
                    // every strike that the factor took, listed rows too: they were struck, only their widths are left out
                    let row = &grid.broadening[load];
                    let mut strikes = Vec::new();
                    let struck = grid.rows[load].iter().filter(|pulse| pulse.ratio <= row.largest_ratio && (pulse.state.measured() || pulse.state == PulseState::Listed));
                    for pulse in struck {
                        let Some(charge_fc) = pulse.charge_fc else {
                            return fail(format!("{}: a struck row without its charge", case_name(&cases[case])));
                        };
                        strikes.push(plan.strikes.len());
                        let anchor = Anchor::Grid { case, load_pf: row.load_pf, charge_fc };
                        plan.strikes.push(Strike { target: *target, anchor, out_ps: row.pw_out_max_ps, next: Next::Value(row.pw_next_max_ps) });
                    }
                    plan.broadening.push(Broadening { target: *target, bf: row.bf, strikes });
                }
            }
        }
    }
    Ok(plan)
}

fn target_case(target: Target) -> usize {
    match target {
        Target::Cell { case, .. } | Target::Edge { case, .. } | Target::Interval { case, .. } | Target::Row { case, .. } | Target::Flip { case, .. } => case,
    }
}

fn case_name(case: &CaseRows) -> String {
    format!("{}/{}/{}", case.when, case.node, case.polarity)
}

/// A fresh strike as the playback deck reports it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Fresh {
    /// widths in ps; the next stage's is 0 where it filtered the pulse
    Widths { out_ps: f64, next_ps: f64 },
    /// the struck output did not reach vdd/2
    NoCrossing,
    /// the output or the next stage crossed once, even with the stop time doubled twice
    CrossedOnce,
    /// a holding latch's output crossed once and settled at the far rail: the stored value flipped
    Flipped,
    /// the output or the next stage crossed vdd/2 more than twice, so it has no width
    MoreCrossings,
    /// its critical-charge point did not converge, so nothing was struck
    NotRun,
}

impl std::fmt::Display for Fresh {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            Fresh::Widths { out_ps, next_ps } => write!(f, "{:.1} ps at the output and {:.1} ps at the next stage", out_ps, next_ps),
            Fresh::NoCrossing => write!(f, "no crossing of vdd/2"),
            Fresh::CrossedOnce => write!(f, "one crossing of vdd/2 and no return"),
            Fresh::Flipped => write!(f, "the stored value flipped"),
            Fresh::MoreCrossings => write!(f, "more than two crossings of vdd/2"),
            Fresh::NotRun => write!(f, "not struck"),
        }
    }
}

pub fn fresh(values: &Values, index: usize) -> Result<Fresh> {
    let state = ngspice::get(values, &format!("ks_s{}", index))?;
    let out = ngspice::get(values, &format!("wo_s{}", index))? * 1e12;
    let next = ngspice::get(values, &format!("wn_s{}", index))? * 1e12;
    match state {
        1.0 if out > 0.0 && next >= 0.0 => Ok(Fresh::Widths { out_ps: out, next_ps: next }),
        0.0 => Ok(Fresh::NoCrossing),
        -1.0 => Ok(Fresh::CrossedOnce),
        -3.0 if out == 0.0 && next == 0.0 => Ok(Fresh::Flipped),
        -4.0 if out == 0.0 && next == 0.0 => Ok(Fresh::MoreCrossings),
        -2.0 => Ok(Fresh::NotRun),
        _ => fail(format!("strike {}: state {} with widths {} and {} ps", index, state, out, next)),
    }
}

/// Error of a width against its bound, the larger of `percent` of the fresh width and `absolute` ps.
pub fn width_ratio(expected: f64, fresh: f64, percent: f64, absolute: f64) -> f64 {
    (expected - fresh).abs() / (percent / 100.0 * fresh.abs()).max(absolute)
}

/// The error of one strike as a share of the bound; None where it decides nothing.
pub fn judge(strike: &Strike, fresh: Fresh, percent: f64, absolute: f64) -> Option<f64> {
    let bound = |value: f64| (percent / 100.0 * value).max(absolute);
    if let Target::Flip { .. } = strike.target {
        // a flip is judged by its state alone: a pulse or no crossing where the table flips fails
        return match fresh {
            Fresh::NotRun => None,
            Fresh::Flipped => Some(0.0),
            Fresh::Widths { .. } | Fresh::NoCrossing | Fresh::CrossedOnce | Fresh::MoreCrossings => Some(2.0),
        };
    }
    match fresh {
        Fresh::NotRun => None,
        // a table width where the fresh run has none, or cannot measure one, fails by its size
        Fresh::NoCrossing | Fresh::CrossedOnce | Fresh::Flipped | Fresh::MoreCrossings => Some((strike.out_ps / absolute).max(1.0 + f64::EPSILON)),
        Fresh::Widths { out_ps, next_ps } => {
            let out = width_ratio(strike.out_ps, out_ps, percent, absolute);
            let next = match strike.next {
                Next::Value(expected) => width_ratio(expected, next_ps, percent, absolute),
                Next::AtMost(widest) => ((next_ps - widest) / bound(next_ps)).max(0.0),
            };
            Some(out.max(next))
        }
    }
}

/// Broadening error in percent of the fresh factor: both 0 is no error, a factor against 0 is 100%.
pub fn bf_error_pct(expected: f64, fresh: f64) -> f64 {
    if fresh == 0.0 {
        return if expected == 0.0 { 0.0 } else { 100.0 };
    }
    (expected - fresh).abs() / fresh * 100.0
}

/// What the replayed pulse and broadening points show.
#[derive(Debug, Clone, Default)]
pub struct Scored {
    pub pw_worst: f64,
    pub bf_worst_pct: f64,
    /// where each worst lies, with the table's and the fresh values
    pub pw_worst_at: String,
    pub bf_worst_at: String,
    pub decided: BTreeSet<Target>,
    pub misses: Vec<String>,
}

impl Scored {
    pub fn pulse_points(&self) -> usize {
        self.decided.iter().filter(|target| target.is_pulse()).count()
    }

    pub fn bf_points(&self) -> usize {
        self.decided.iter().filter(|target| !target.is_pulse()).count()
    }
}

pub fn score(plan: &Plan, values: &Values, percent: f64, absolute: f64, bf_percent: f64, names: &dyn Fn(Target) -> String) -> Result<Scored> {
    let mut scored = Scored::default();
    let mut read = BTreeMap::new();
    for (index, strike) in plan.strikes.iter().enumerate() {
        let found = fresh(values, index)?;
        read.insert(index, found);
        if !strike.target.is_pulse() {
            continue;
        }
        let Some(ratio) = judge(strike, found, percent, absolute) else {
            scored.misses.push(format!("{}: not replayed, its critical charge did not converge", names(strike.target)));
            continue;
        };
        scored.decided.insert(strike.target);
        let line = match strike.target {
            Target::Flip { .. } => format!("{}: table flips the stored value, fresh {}, {:.2} of the bound", names(strike.target), found, ratio),
            _ => format!("{}: table {:.1} ps at the output and {} at the next stage, fresh {}, {:.2} of the bound", names(strike.target), strike.out_ps, strike.next, found, ratio),
        };
        if ratio > scored.pw_worst || scored.pw_worst_at.is_empty() {
            scored.pw_worst = ratio;
            scored.pw_worst_at = line.clone();
        }
        if ratio > 1.0 {
            scored.misses.push(line);
        }
    }
    for broadening in &plan.broadening {
        let mut widest = (0.0f64, 0.0f64);
        let mut decided = true;
        let mut lost = false;
        for index in &broadening.strikes {
            match read[index] {
                Fresh::Widths { out_ps, next_ps } => widest = (widest.0.max(out_ps), widest.1.max(next_ps)),
                Fresh::NotRun => decided = false,
                // kept apart because f64::max drops a NaN, so a later width would hide it
                Fresh::NoCrossing | Fresh::CrossedOnce | Fresh::Flipped | Fresh::MoreCrossings => lost = true,
            }
        }
        if !decided {
            scored.misses.push(format!("{}: not replayed, its critical charge did not converge", names(broadening.target)));
            continue;
        }
        scored.decided.insert(broadening.target);
        let error = if lost || widest.0 <= 0.0 { 100.0 } else { bf_error_pct(broadening.bf, widest.1 / widest.0) };
        let line = format!(
            "{}: table bf {:.4}, fresh {:.4} ({:.1} over {:.1} ps), error {:.2}%",
            names(broadening.target),
            broadening.bf,
            widest.1 / widest.0,
            widest.1,
            widest.0,
            error
        );
        if error > scored.bf_worst_pct || scored.bf_worst_at.is_empty() {
            scored.bf_worst_pct = error;
            scored.bf_worst_at = line.clone();
        }
        if error > bf_percent {
            scored.misses.push(line);
        }
    }
    Ok(scored)
}

/// Targets with no decided strike; a decided target that the tables do not call for is an error.
pub fn shortfall(expected: &BTreeSet<Target>, decided: &BTreeSet<Target>, pulse: bool) -> Result<usize> {
    if let Some(extra) = decided.difference(expected).next() {
        return fail(format!("playback decided {:?}, which the written tables do not call for", extra));
    }
    Ok(expected.difference(decided).filter(|target| target.is_pulse() == pulse).count())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sidecar::{Qcrit, QcritRow};
    use crate::table::Interpolation;

    fn qcrit_rows(loads: &[f64]) -> Vec<QcritRow> {
        loads
            .iter()
            .map(|load| QcritRow {
                cell: "c".into(),
                when: "!A".into(),
                node: "Y".into(),
                polarity: "negative".into(),
                load_pf: *load,
                interpolation: Interpolation::Linear,
                qcrit: Qcrit::Charge(10.0 + 1000.0 * load),
                note: String::new(),
            })
            .collect()
    }

    fn pulse(load: f64, ratio: f64, state: PulseState, out: f64, next: f64) -> PulseRow {
        PulseRow {
            cell: "c".into(),
            when: "!A".into(),
            node: "Y".into(),
            polarity: "negative".into(),
            load_pf: load,
            ratio,
            charge_fc: Some(ratio * (10.0 + 1000.0 * load)),
            state,
            pw_out_ps: out,
            pw_next_ps: next,
            height_v: 1.0,
            next_extreme_v: 0.5,
        }
    }

    fn bf(load: f64, state: PulseState, value: f64, largest: f64) -> BroadeningRow {
        BroadeningRow {
            cell: "c".into(),
            when: "!A".into(),
            node: "Y".into(),
            polarity: "negative".into(),
            load_pf: load,
            state,
            bf: value,
            pw_out_max_ps: 200.0,
            pw_next_max_ps: 200.0 * value,
            largest_ratio: largest,
        }
    }

    /// Two loads by three ratios; the next stage filters the first ratio at the first load only.
    fn sample() -> (Vec<CaseRows>, Vec<PulseRow>, Vec<BroadeningRow>) {
        use PulseState::*;
        let cases = crate::playback::group(&qcrit_rows(&[0.003, 0.03]), "c").unwrap();
        let pulses = vec![
            pulse(0.003, 1.1, Filtered, 40.0, 0.0),
            pulse(0.003, 2.0, Pulse, 140.0, 130.0),
            pulse(0.003, 10.0, Pulse, 230.0, 240.0),
            pulse(0.03, 1.1, Pulse, 90.0, 20.0),
            pulse(0.03, 2.0, Pulse, 350.0, 360.0),
            pulse(0.03, 10.0, Pulse, 530.0, 560.0),
        ];
        let broadening = vec![bf(0.003, Pulse, 1.04, 10.0), bf(0.03, Pulse, 1.06, 10.0)];
        (cases, pulses, broadening)
    }

    #[test]
    fn targets_are_counted_from_the_rows() {
        let (cases, pulses, broadening) = sample();
        let grids = grids(&cases, &pulses, &broadening, "c").unwrap();
        let found = expected(&grids);
        // two cells, the filtered row and its two pulse neighbours on the edge, one broadening interval
        assert!(found.contains(&Target::Cell { case: 0, load: 0, ratio: 0 }));
        assert!(found.contains(&Target::Cell { case: 0, load: 0, ratio: 1 }));
        assert!(found.contains(&Target::Edge { case: 0, load: 0, ratio: 0 }));
        assert!(found.contains(&Target::Edge { case: 0, load: 0, ratio: 1 }));
        assert!(found.contains(&Target::Edge { case: 0, load: 1, ratio: 0 }));
        assert!(found.contains(&Target::Interval { case: 0, load: 0 }));
        assert_eq!(found.len(), 6);

        // a ceiling corner takes the cell's claim away, and a listed broadening row its interval, whose other row is then replayed alone
        let mut ceiling = pulses.clone();
        ceiling[5] = pulse(0.03, 10.0, PulseState::Ceiling, 0.0, 0.0);
        let mut listed = broadening.clone();
        listed[0].state = PulseState::Listed;
        let found = expected(&grids_of(&cases, &ceiling, &listed));
        assert!(!found.contains(&Target::Cell { case: 0, load: 0, ratio: 1 }));
        assert!(!found.contains(&Target::Interval { case: 0, load: 0 }));
        assert!(found.contains(&Target::Row { case: 0, load: 1 }));

        // two broadening rows up to different ratios are judged each at its own load
        let mut apart = broadening.clone();
        apart[1].largest_ratio = 5.0;
        let found = expected(&grids_of(&cases, &pulses, &apart));
        assert!(found.contains(&Target::Row { case: 0, load: 0 }) && found.contains(&Target::Row { case: 0, load: 1 }));
    }

    #[test]
    fn a_lone_broadening_row_is_struck_at_every_charge_it_took() {
        use PulseState::*;
        // the rows up to largest_ratio that were struck, a listed one among them, and none above it
        let cases = crate::playback::group(&qcrit_rows(&[0.003, 0.03]), "c").unwrap();
        let pulses = vec![
            pulse(0.003, 1.1, Filtered, 31.0, 0.0),
            pulse(0.003, 1.5, Listed, 0.0, 0.0),
            pulse(0.003, 2.0, Ceiling, 0.0, 0.0),
            pulse(0.03, 1.1, Pulse, 90.0, 20.0),
            pulse(0.03, 1.5, Pulse, 350.0, 360.0),
            pulse(0.03, 2.0, Pulse, 530.0, 560.0),
        ];
        let broadening = vec![bf(0.003, Pulse, 0.85, 1.5), bf(0.03, Pulse, 1.06, 2.0)];
        let grids = grids_of(&cases, &pulses, &broadening);
        let points = crate::playback::plan(&cases).unwrap();
        let plan = plan(&cases, &points, &grids).unwrap();
        let row = plan.broadening.iter().find(|one| one.target == Target::Row { case: 0, load: 0 }).unwrap();
        let charges: Vec<f64> = row
            .strikes
            .iter()
            .map(|index| match plan.strikes[*index].anchor {
                Anchor::Grid { charge_fc, .. } => charge_fc,
                other => panic!("{:?}", other),
            })
            .collect();
        assert_eq!(charges, vec![1.1 * 13.0, 1.5 * 13.0]);

        // a listed row's wider pulse decides the fresh factor, as it decided the table's
        let mut values = Values::new();
        for (index, strike) in plan.strikes.iter().enumerate() {
            let (state, out, next) = match strike.anchor {
                Anchor::Grid { charge_fc, .. } if charge_fc > 15.0 => (1.0, 45.9e-12, 39.1e-12),
                Anchor::Grid { .. } => (1.0, 31.0e-12, 0.0),
                _ => (-2.0, 0.0, 0.0),
            };
            values.insert(format!("ks_s{}", index), state);
            values.insert(format!("wo_s{}", index), out);
            values.insert(format!("wn_s{}", index), next);
        }
        let scored = score(&plan, &values, 5.0, 2.0, 5.0, &|target| format!("{:?}", target)).unwrap();
        assert!(scored.decided.contains(&Target::Row { case: 0, load: 0 }));
        let own: Vec<&String> = scored.misses.iter().filter(|line| line.contains("Row { case: 0, load: 0 }")).collect();
        assert!(own.is_empty(), "{:?}", own);
        let other: Vec<&String> = scored.misses.iter().filter(|line| line.contains("Row { case: 0, load: 1 }")).collect();
        assert!(other.len() == 1 && other[0].contains("fresh 0.8519"), "{:?}", other);
    }

    #[test]
    fn flip_cells_must_flip() {
        use PulseState::*;
        let (cases, pulses, broadening) = sample();
        let flips: Vec<PulseRow> = pulses.iter().map(|row| PulseRow { state: Flip, pw_out_ps: 0.0, pw_next_ps: 0.0, ..row.clone() }).collect();
        let none: Vec<BroadeningRow> = broadening.iter().map(|row| BroadeningRow { state: Flip, ..row.clone() }).collect();
        let found = expected(&grids_of(&cases, &flips, &none));
        assert_eq!(found, [Target::Flip { case: 0, load: 0, ratio: 0 }, Target::Flip { case: 0, load: 0, ratio: 1 }].into_iter().collect());

        // a cell with a pulse corner among flips is claimed by neither rule
        let mut mixed = flips.clone();
        mixed[0] = pulses[3].clone();
        mixed[0].load_pf = 0.003;
        let found = expected(&grids_of(&cases, &mixed, &none));
        assert!(!found.contains(&Target::Flip { case: 0, load: 0, ratio: 0 }) && !found.contains(&Target::Cell { case: 0, load: 0, ratio: 0 }));
        assert!(found.contains(&Target::Flip { case: 0, load: 0, ratio: 1 }));

        // only a fresh flip passes; a pulse, no crossing or a crossing that never settles fails, and a
        // point not run decides nothing
        let strike = Strike { target: Target::Flip { case: 0, load: 0, ratio: 0 }, anchor: Anchor::Point { point: 0, ratio: 1.5 }, out_ps: 0.0, next: Next::Value(0.0) };
        assert_eq!(judge(&strike, Fresh::Flipped, 5.0, 2.0), Some(0.0));
        assert!(judge(&strike, Fresh::CrossedOnce, 5.0, 2.0).unwrap() > 1.0);
        assert!(judge(&strike, Fresh::Widths { out_ps: 80.0, next_ps: 70.0 }, 5.0, 2.0).unwrap() > 1.0);
        assert!(judge(&strike, Fresh::NoCrossing, 5.0, 2.0).unwrap() > 1.0);
        assert_eq!(judge(&strike, Fresh::NotRun, 5.0, 2.0), None);
    }

    #[test]
    fn a_settled_flip_reads_without_widths() {
        let values = |state: f64, out: f64| -> Values {
            [("ks_s4", state), ("wo_s4", out), ("wn_s4", 0.0)].into_iter().map(|(name, value)| (name.to_string(), value)).collect()
        };
        assert_eq!(fresh(&values(-3.0, 0.0), 4).unwrap(), Fresh::Flipped);
        assert_eq!(fresh(&values(-1.0, 0.0), 4).unwrap(), Fresh::CrossedOnce);
        assert!(fresh(&values(-3.0, 50e-12), 4).is_err());
        assert_eq!(fresh(&values(-4.0, 0.0), 4).unwrap(), Fresh::MoreCrossings);
        assert!(fresh(&values(-4.0, 50e-12), 4).is_err());
        assert!(fresh(&values(-5.0, 0.0), 4).is_err());
    }

    #[test]
    fn a_strike_that_crosses_more_than_twice_misses() {
        let cell = strike(100.0, Next::Value(110.0));
        assert!(judge(&cell, Fresh::MoreCrossings, 5.0, 2.0).unwrap() > 1.0);
        let flip = Strike { target: Target::Flip { case: 0, load: 0, ratio: 0 }, ..cell };
        assert!(judge(&flip, Fresh::MoreCrossings, 5.0, 2.0).unwrap() > 1.0);
    }

    fn grids_of(cases: &[CaseRows], pulses: &[PulseRow], broadening: &[BroadeningRow]) -> Vec<PulseGrid> {
        grids(cases, pulses, broadening, "c").unwrap()
    }

    #[test]
    fn rows_that_do_not_fit_the_critical_charge_table_fail() {
        let (cases, pulses, broadening) = sample();
        let mut missing = pulses.clone();
        missing.pop();
        assert!(grids(&cases, &missing, &broadening, "c").is_err());
        let mut doubled = pulses.clone();
        doubled.push(pulses[0].clone());
        assert!(grids(&cases, &doubled, &broadening, "c").is_err());
        let mut stray = pulses.clone();
        stray.iter_mut().for_each(|row| if row.load_pf == 0.03 { row.load_pf = 0.04 });
        assert!(grids(&cases, &stray, &broadening, "c").is_err());
        let mut other = pulses.clone();
        other[0].node = "a_1".into();
        assert!(grids(&cases, &other, &broadening, "c").is_err());
        assert!(grids(&cases, &pulses, &broadening[..1], "c").is_err());
    }

    #[test]
    fn cells_interpolate_and_mixed_cells_bound_the_next_stage() {
        let (cases, pulses, broadening) = sample();
        let points = crate::playback::plan(&cases).unwrap();
        let grids = grids(&cases, &pulses, &broadening, "c").unwrap();
        let plan = plan(&cases, &points, &grids).unwrap();
        let cell = |ratio: usize| plan.strikes.iter().find(|strike| strike.target == Target::Cell { case: 0, load: 0, ratio }).unwrap();
        // the first cell has a filtered corner: the next stage is bounded by the widest corner
        assert_eq!(cell(0).next, Next::AtMost(360.0));
        // the second has four pulses: bilinear in load and ln r, one third into both axes
        let load = table::third(0.003, 0.03);
        let ratio = table::geometric_third(2.0, 10.0);
        let Anchor::Point { ratio: at, .. } = cell(1).anchor else { panic!() };
        assert!((at - ratio).abs() < 1e-9);
        let share = (ratio.ln() - 2f64.ln()) / (10f64.ln() - 2f64.ln());
        let low = 140.0 + share * 90.0;
        let high = 350.0 + share * 180.0;
        let expected = low + (load - 0.003) / 0.027 * (high - low);
        assert!((cell(1).out_ps - expected).abs() < 1e-6, "{} {}", cell(1).out_ps, expected);
        // the broadening interval strikes every ratio up to the largest at the interval's point
        let interval = plan.broadening.iter().find(|one| one.target == Target::Interval { case: 0, load: 0 }).unwrap();
        assert_eq!(interval.strikes.len(), 3);
        assert!((interval.bf - (1.04 + (load - 0.003) / 0.027 * 0.02)).abs() < 1e-9);
    }

    #[test]
    fn a_mixed_cell_is_bounded_by_its_widest_corner_listed_first() {
        use PulseState::*;
        let cases = crate::playback::group(&qcrit_rows(&[0.003, 0.03]), "c").unwrap();
        // corners in the order the plan reads them: (0, 0), (0, 1), (1, 0), (1, 1)
        let pulses = vec![
            pulse(0.003, 1.1, Pulse, 300.0, 410.0),
            pulse(0.003, 2.0, Pulse, 350.0, 260.0),
            pulse(0.03, 1.1, Filtered, 200.0, 0.0),
            pulse(0.03, 2.0, Pulse, 500.0, 150.0),
        ];
        let broadening = vec![bf(0.003, Pulse, 1.04, 2.0), bf(0.03, Pulse, 1.06, 2.0)];
        let points = crate::playback::plan(&cases).unwrap();
        let plan = plan(&cases, &points, &grids_of(&cases, &pulses, &broadening)).unwrap();
        let cell = plan.strikes.iter().find(|strike| strike.target == Target::Cell { case: 0, load: 0, ratio: 0 }).unwrap();
        assert_eq!(cell.next, Next::AtMost(410.0));
    }

    #[test]
    fn a_broadening_strike_without_widths_fails_in_either_order() {
        let row = Strike { target: Target::Row { case: 0, load: 0 }, ..strike(100.0, Next::Value(110.0)) };
        let plan = Plan {
            strikes: vec![row, row],
            broadening: vec![Broadening { target: Target::Row { case: 0, load: 0 }, bf: 1.1, strikes: vec![0, 1] }],
        };
        let name = |target: Target| format!("{:?}", target);
        let both = score(&plan, &values(&[(0, 1.0, 100.0, 110.0), (1, 1.0, 90.0, 99.0)]), 5.0, 2.0, 5.0, &name).unwrap();
        assert_eq!((both.bf_worst_pct, both.misses.len()), (0.0, 0));

        // no crossing, crossed once, flipped, crossed more than twice
        for state in [0.0, -1.0, -3.0, -4.0] {
            for list in [[(0, 1.0, 100.0, 110.0), (1, state, 0.0, 0.0)], [(0, state, 0.0, 0.0), (1, 1.0, 100.0, 110.0)]] {
                let scored = score(&plan, &values(&list), 5.0, 2.0, 5.0, &name).unwrap();
                assert_eq!(scored.bf_worst_pct, 100.0, "{:?}", list);
                assert_eq!(scored.misses.len(), 1, "{:?}", list);
                assert_eq!(scored.bf_points(), 1);
            }
        }
    }

    fn strike(out: f64, next: Next) -> Strike {
        Strike { target: Target::Cell { case: 0, load: 0, ratio: 0 }, anchor: Anchor::Point { point: 0, ratio: 1.2 }, out_ps: out, next }
    }

    #[test]
    fn miss_lines_are_plain_words() {
        let values: Values = [("ks_s0", 1.0), ("wo_s0", 80e-12), ("wn_s0", 90e-12), ("ks_s1", 0.0), ("wo_s1", 0.0), ("wn_s1", 0.0)]
            .into_iter()
            .map(|(name, value)| (name.to_string(), value))
            .collect();
        let flip = Strike { target: Target::Flip { case: 0, load: 0, ratio: 0 }, ..strike(0.0, Next::Value(0.0)) };
        let plan = Plan { strikes: vec![strike(100.0, Next::AtMost(110.0)), flip], broadening: Vec::new() };
        let scored = score(&plan, &values, 5.0, 2.0, 5.0, &|target| format!("c/tt/!A/Y/negative at 0.0100000 pF and ratio 1.2 ({})", target.describe())).unwrap();
        assert_eq!(
            scored.misses,
            vec![
                "c/tt/!A/Y/negative at 0.0100000 pF and ratio 1.2 (one third into a load and ratio cell): table 100.0 ps at the output and at most 110.0 ps at the next stage, fresh 80.0 ps at the output and 90.0 ps at the next stage, 5.00 of the bound".to_string(),
                "c/tt/!A/Y/negative at 0.0100000 pF and ratio 1.2 (one third into a cell whose corners flip the stored value): table flips the stored value, fresh no crossing of vdd/2, 2.00 of the bound".to_string(),
            ]
        );
    }

    #[test]
    fn judging_just_past_the_bound() {
        let widths = |out: f64, next: f64| Fresh::Widths { out_ps: out, next_ps: next };
        // 5% of 100 ps, and 2 ps below 40 ps
        assert!(judge(&strike(105.01, Next::Value(100.0)), widths(100.0, 100.0), 5.0, 2.0).unwrap() > 1.0);
        assert!(judge(&strike(104.99, Next::Value(100.0)), widths(100.0, 100.0), 5.0, 2.0).unwrap() < 1.0);
        assert!(judge(&strike(20.0, Next::Value(22.01)), widths(20.0, 20.0), 5.0, 2.0).unwrap() > 1.0);
        assert!(judge(&strike(20.0, Next::Value(21.99)), widths(20.0, 20.0), 5.0, 2.0).unwrap() < 1.0);
        // a filtered row whose fresh strike passes the next stage
        assert!(judge(&strike(40.0, Next::Value(0.0)), widths(40.0, 2.01), 5.0, 2.0).unwrap() > 1.0);
        assert!(judge(&strike(40.0, Next::Value(0.0)), widths(40.0, 0.0), 5.0, 2.0).unwrap() == 0.0);
        // one-sided: under the widest corner passes, over it by more than the bound fails
        assert_eq!(judge(&strike(40.0, Next::AtMost(100.0)), widths(40.0, 60.0), 5.0, 2.0).unwrap(), 0.0);
        assert!(judge(&strike(40.0, Next::AtMost(100.0)), widths(40.0, 105.3), 5.0, 2.0).unwrap() > 1.0);
        assert!(judge(&strike(40.0, Next::AtMost(100.0)), widths(40.0, 105.2), 5.0, 2.0).unwrap() < 1.0);
        // no crossing where the table has a pulse fails; an unconverged point decides nothing
        assert!(judge(&strike(40.0, Next::Value(0.0)), Fresh::NoCrossing, 5.0, 2.0).unwrap() > 1.0);
        assert!(judge(&strike(40.0, Next::Value(0.0)), Fresh::CrossedOnce, 5.0, 2.0).unwrap() > 1.0);
        assert!(judge(&strike(40.0, Next::Value(0.0)), Fresh::NotRun, 5.0, 2.0).is_none());
    }

    #[test]
    fn broadening_error_in_either_sense() {
        assert!((bf_error_pct(1.2, 1.0) - 20.0).abs() < 1e-9);
        assert!((bf_error_pct(1.0, 1.2) - 100.0 / 6.0).abs() < 1e-9);
        // the factor taken upside down misses by far more than 5%
        assert!(bf_error_pct(1.0 / 1.2, 1.2) > 5.0);
        assert_eq!(bf_error_pct(0.0, 0.0), 0.0);
        assert_eq!(bf_error_pct(0.5, 0.0), 100.0);
        assert!(bf_error_pct(1.0505, 1.0) > 5.0 && bf_error_pct(1.0495, 1.0) < 5.0);
    }

    fn values(list: &[(usize, f64, f64, f64)]) -> Values {
        let mut found = Values::new();
        for (index, state, out, next) in list {
            found.insert(format!("ks_s{}", index), *state);
            found.insert(format!("wo_s{}", index), out * 1e-12);
            found.insert(format!("wn_s{}", index), next * 1e-12);
        }
        found
    }

    #[test]
    fn the_worst_is_taken_in_either_order_and_garbled_results_fail() {
        let plan = Plan {
            strikes: vec![
                strike(100.0, Next::Value(100.0)),
                Strike { target: Target::Cell { case: 0, load: 0, ratio: 1 }, ..strike(200.0, Next::Value(200.0)) },
            ],
            broadening: Vec::new(),
        };
        let name = |target: Target| format!("{:?}", target);
        let a = score(&plan, &values(&[(0, 1.0, 110.0, 100.0), (1, 1.0, 200.0, 200.0)]), 5.0, 2.0, 5.0, &name).unwrap();
        let b = score(&plan, &values(&[(0, 1.0, 100.0, 100.0), (1, 1.0, 220.0, 200.0)]), 5.0, 2.0, 5.0, &name).unwrap();
        assert!((a.pw_worst - 10.0 / 5.5).abs() < 1e-9, "{}", a.pw_worst);
        assert!((b.pw_worst - 20.0 / 11.0).abs() < 1e-9, "{}", b.pw_worst);
        assert_eq!((a.pulse_points(), b.pulse_points()), (2, 2));
        // an unconverged point is not decided and counts as a shortfall
        let c = score(&plan, &values(&[(0, -2.0, 0.0, 0.0), (1, 1.0, 200.0, 200.0)]), 5.0, 2.0, 5.0, &name).unwrap();
        assert_eq!(c.pulse_points(), 1);
        let wanted: BTreeSet<Target> = plan.strikes.iter().map(|strike| strike.target).collect();
        assert_eq!(shortfall(&wanted, &c.decided, true).unwrap(), 1);
        let mut extra = c.decided.clone();
        extra.insert(Target::Edge { case: 3, load: 0, ratio: 0 });
        assert!(shortfall(&wanted, &extra, true).is_err());
        // garbled: a state the deck never prints, a missing width
        assert!(score(&plan, &values(&[(0, 3.0, 100.0, 100.0), (1, 1.0, 200.0, 200.0)]), 5.0, 2.0, 5.0, &name).is_err());
        assert!(score(&plan, &values(&[(0, 1.0, 0.0, 100.0), (1, 1.0, 200.0, 200.0)]), 5.0, 2.0, 5.0, &name).is_err());
        let mut missing = values(&[(0, 1.0, 100.0, 100.0), (1, 1.0, 200.0, 200.0)]);
        missing.remove("wn_s1");
        assert!(score(&plan, &missing, 5.0, 2.0, 5.0, &name).is_err());
    }

    #[test]
    fn the_worst_broadening_is_taken_in_either_order() {
        let row = |load: usize| Strike { target: Target::Row { case: 0, load }, ..strike(100.0, Next::Value(100.0)) };
        let plan = Plan {
            strikes: vec![row(0), row(1)],
            broadening: vec![
                Broadening { target: Target::Row { case: 0, load: 0 }, bf: 1.0, strikes: vec![0] },
                Broadening { target: Target::Row { case: 0, load: 1 }, bf: 1.2, strikes: vec![1] },
            ],
        };
        let name = |target: Target| format!("{:?}", target);
        // fresh factors 1.1 and 1.2, then 1.0 and 1.32: 10% at the first, then at the second
        let a = score(&plan, &values(&[(0, 1.0, 100.0, 110.0), (1, 1.0, 100.0, 120.0)]), 5.0, 2.0, 5.0, &name).unwrap();
        let b = score(&plan, &values(&[(0, 1.0, 100.0, 100.0), (1, 1.0, 100.0, 132.0)]), 5.0, 2.0, 5.0, &name).unwrap();
        assert!((a.bf_worst_pct - 100.0 / 11.0).abs() < 1e-9 && a.bf_worst_at.contains("load: 0"), "{} {}", a.bf_worst_pct, a.bf_worst_at);
        assert!((b.bf_worst_pct - 100.0 * 0.12 / 1.32).abs() < 1e-9 && b.bf_worst_at.contains("load: 1"), "{} {}", b.bf_worst_pct, b.bf_worst_at);
        assert_eq!((a.bf_points(), a.pulse_points()), (2, 0));
        assert_eq!((a.misses.len(), b.misses.len()), (1, 1));
    }
}
