//! The stages of a build, each in a module of its own with one shape: plan its jobs from what the stages
//! before it wrote, run them through the job pool, read them back, refine. `flow::characterize` runs them
//! in order.

pub mod capture;
pub mod charge;
pub mod constraints;
pub mod liberty;
pub mod masking;
pub mod probe;
pub mod pulses;
pub mod tables;

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use crate::cell::Cell;
use crate::config::{Config, Corner};
use crate::constraint;
use crate::error::{fail, Result};
use crate::jobs::{self, Mode};
use crate::liberty::{Measured, Pins};
use crate::ngspice::{Run, Values};
use crate::set::probe::short;
use crate::set::pulse::Pulse;
use crate::set::qcrit::{self, Found};
use crate::set::state::StateFacts;
use crate::set::strike::Case;
use crate::table::{self, Interpolation};

use tables::Tables;

/// What every stage reads and none changes.
pub struct Build<'a> {
    pub config: &'a Config,
    pub corner: &'a Corner,
    /// the corner's model lines, at the head of every deck
    pub header: &'a str,
    pub cells: &'a [Cell],
    /// the next stage's index in `cells`
    pub next: usize,
    pub runs_root: &'a Path,
    pub mode: &'a Mode,
    pub sample: Option<&'a str>,
    pub tables: Tables,
    /// a latch's and flop's setup, hold and pulse width
    pub constraints: bool,
    /// the command line that every written file names
    pub command: &'a str,
}

impl Build<'_> {
    /// A job's run folder: the cell's folder in the corner's runs, and the job's name.
    pub fn folder(&self, cell: &Cell, job: &str) -> PathBuf {
        self.runs_root.join(short(&cell.name)).join(job)
    }

    /// The strike bench of a cell, which drives the next stage at its input capacitance.
    pub fn bench<'b>(&'b self, work: &Work, cell: &'b Cell) -> qcrit::Bench<'b> {
        qcrit::Bench { config: self.config, corner: self.corner, cell, next: &self.cells[self.next], next_capacitance: work.next_capacitance, header: self.header }
    }
}

/// One capture search: the cell's index, the search, the load and what it found.
pub type Captured = (usize, crate::set::capture::Search, f64, crate::set::capture::Found);

/// What the stages have measured so far.
pub struct Work {
    pub cells: Vec<CellWork>,
    /// the next stage's input capacitance, the lightest load of every sidecar table
    pub next_capacitance: f64,
    /// every case that the sample leaves out, as cell/corner/case
    pub unsampled: Vec<String>,
    /// the capture searches of the latches and flops, in the order of cell, data value and load
    pub captured: Vec<Captured>,
    /// the cell, corner and data value of each capture search that the sample leaves out
    pub capture_left: Vec<String>,
}

/// One round of a stage's jobs: planned from what the stages before it wrote, then read back.
pub trait Step {
    fn plan(&mut self, build: &Build, work: &Work) -> Result<Vec<Run>>;
    /// the values of the jobs planned, in the order planned
    fn read(&mut self, build: &Build, work: &mut Work, values: Vec<Values>) -> Result<()>;
}

/// Run the jobs of one or more steps in one pool, so that they share the cores, and read each step's
/// back; false when plan mode wrote them out instead.
pub fn run(build: &Build, work: &mut Work, steps: &mut [&mut dyn Step]) -> Result<bool> {
    let mut runs = Vec::new();
    let mut counts = Vec::new();
    for step in steps.iter_mut() {
        let planned = step.plan(build, work)?;
        counts.push(planned.len());
        runs.extend(planned);
    }
    if runs.is_empty() {
        return Ok(true);
    }
    let values = match jobs::run_all(&runs, build.mode)? {
        Ok(values) => values,
        Err(jobs::Planned(count)) => {
            if let Mode::Plan(file) = build.mode {
                eprintln!("planned {} jobs in {}; run each with `feqcrit run-job FOLDER`, then plan again", count, file.display());
            }
            return Ok(false);
        }
    };
    let mut values = values.into_iter();
    for (step, count) in steps.iter_mut().zip(counts) {
        step.read(build, work, values.by_ref().take(count).collect())?;
    }
    Ok(true)
}

pub fn key(value: f64) -> u64 {
    value.to_bits()
}

/// What a cell has measured so far, and the axes that refinement has grown.
pub struct CellWork {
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
    /// each case's ratio axis, the midpoints that the next pulse stage simulates, and the points added
    ratios: Vec<Vec<f64>>,
    ratio_mids: Vec<Vec<f64>>,
    added_ratios: Vec<usize>,
    /// (case, load, ratio)
    pulses: BTreeMap<(usize, u64, u64), Pulse>,
    /// a latch's or flop's setup, hold and pulse width, and the axes of its pulse widths (high, then a
    /// flop's low)
    constraints: Option<constraint::Constraints>,
    pulse_axes: Vec<constraints::PulseAxis>,
    /// cases that the DC test masks and a strike at the charge limit upsets
    unmasked: Vec<usize>,
}

/// Loads of one case beyond the cell's sidecar axis.
#[derive(Debug, Clone, Default)]
pub struct OwnAxis {
    /// midpoints that missed the case's interpolation
    points: Vec<f64>,
    /// trial loads of the bisection on load that upset
    upsets: Vec<f64>,
    /// that bisection's lowest load without an upset, where it lies below the axis's first none
    none: Option<f64>,
    judged: BTreeSet<u64>,
    /// loads added where the pulse widths miss linear interpolation in load, and the midpoints judged for it
    pulse_points: Vec<f64>,
    pulse_judged: BTreeSet<u64>,
}

pub fn with_mids(axis: &[f64], mids: &[f64]) -> Vec<f64> {
    let mut all: Vec<f64> = axis.iter().chain(mids).copied().collect();
    all.sort_by(f64::total_cmp);
    all.dedup();
    all
}

/// The cell's sidecar axis: the next stage's input alone, points added below the Liberty's loads, then
/// every Liberty load above the next stage's input.
pub fn sidecar_axis(one: &CellWork) -> Vec<f64> {
    let first = one.sidecar_low[0];
    let above: Vec<f64> = one.loads.iter().copied().filter(|load| *load > first).collect();
    with_mids(&one.sidecar_low, &above)
}

/// A case's axis: the sidecar axis with the loads of its own.
pub fn case_axis(one: &CellWork, case: usize) -> Vec<f64> {
    let own = &one.own[case];
    let extra: Vec<f64> = own.points.iter().chain(&own.upsets).chain(&own.none).chain(&own.pulse_points).copied().collect();
    with_mids(&sidecar_axis(one), &extra)
}

/// An output node's charge grows about linearly with load; an inner node's roughly exponentially.
pub fn interpolation(case: &Case) -> Interpolation {
    if case.node == case.output {
        Interpolation::Linear
    } else {
        Interpolation::Log
    }
}

pub fn pending_mids(axis: &[f64], judged: &BTreeSet<u64>) -> Vec<f64> {
    axis.windows(2).map(|pair| table::midpoint(pair[0], pair[1])).filter(|mid| !judged.contains(&key(*mid))).collect()
}

pub fn upset_at(one: &CellWork, case: usize, load: f64) -> Option<bool> {
    one.charges.get(&(case, key(load))).map(|found| found.upset)
}

/// The critical charge of a case at a load, where it upset there.
pub fn upset_charge(one: &CellWork, case: usize, load: f64) -> Option<f64> {
    one.charges.get(&(case, key(load))).filter(|found| found.upset).map(|found| found.charge)
}

/// The slowest delay of the cell at the first transition of the grid, at the lightest simulated load not below `load`.
pub fn delay_above(one: &CellWork, load: f64) -> Result<f64> {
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
pub fn stop_time(config: &Config, one: &CellWork, case: usize, load: f64) -> Result<f64> {
    let strike = &config.strike;
    let write = one.cell.write_time(&one.cases[case].inputs);
    Ok(strike.time_ps * 1e-12 + write + 5.0 * strike.tau_fall_ps * 1e-12 + 3.0 * delay_above(one, load)?)
}
