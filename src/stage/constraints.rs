//! The constraints stage: the setup, hold and pulse width of each latch and flop, long jobs that nothing
//! before the Liberty needs, so they run beside the Liberty stage's passes. Setup and hold run in the first
//! pass, except a kind that signoff/pending leaves out of the Liberty; the pulse widths are refined on
//! their related transition as the Liberty's tables are.

use std::collections::BTreeMap;

use crate::config::Config;
use crate::constraint::{self, Constraints as Tables, Kind, PulseTable, KINDS};
use crate::error::{fail, Result};
use crate::ngspice::{Run, Values};
use crate::pending;
use crate::table;

use super::{key, with_mids, Build, Step, Work};

/// A pulse width table under refinement: its axis, the midpoints that the next pass bisects, the points
/// added so far, and every width bisected, by related transition in ns.
#[derive(Debug, Clone, Default)]
pub struct PulseAxis {
    pub axis: Vec<f64>,
    pub mids: Vec<f64>,
    pub added: usize,
    pub widths: BTreeMap<u64, f64>,
}

impl PulseAxis {
    /// The base axis with every midpoint to be bisected beside it where refinement follows.
    fn new(base: &[f64], refined: bool) -> PulseAxis {
        let mids = if refined { table::all_midpoints(base) } else { Vec::new() };
        PulseAxis { axis: base.to_vec(), mids, added: 0, widths: BTreeMap::new() }
    }

    fn width(&self, point: f64) -> Result<f64> {
        match self.widths.get(&key(point)) {
            Some(width) => Ok(*width),
            None => fail(format!("no pulse width was bisected at {} ns", point)),
        }
    }

    pub fn table(&self) -> Result<PulseTable> {
        Ok(PulseTable { axis: self.axis.clone(), widths: self.axis.iter().map(|point| self.width(*point)).collect::<Result<_>>()? })
    }

    /// After a pass: each midpoint bisected in it that linear interpolation misses by more than half the
    /// bound joins the axis, worst first, within the budget of added points; while another round follows,
    /// the midpoints of the intervals that a new point bounds are bisected next.
    pub fn refine(&mut self, config: &Config, another: bool) -> Result<()> {
        let bound = &config.liberty;
        let values: Vec<f64> = self.axis.iter().map(|point| self.width(*point)).collect::<Result<_>>()?;
        let mut misses = Vec::new();
        for mid in &self.mids {
            let interpolated = table::linear(&self.axis, &values, *mid)?;
            misses.push((*mid, table::miss(interpolated, self.width(*mid)?, bound.bound_pct, bound.bound_ps * 1e-3)));
        }
        let (axis, added) = table::refine(&self.axis, &misses, config.refine.added_points - self.added);
        self.added += added.len();
        self.mids = if another { table::new_midpoints(&axis, &added) } else { Vec::new() };
        self.axis = axis;
        Ok(())
    }
}

/// What one cell asked of a pass: its kinds of setup and hold, the pulse points, and its count of jobs.
struct Asked {
    index: usize,
    kinds: Vec<Kind>,
    high: Vec<f64>,
    low: Vec<f64>,
    jobs: usize,
}

/// The constraint jobs of every latch and flop in one pass, where the build asks for constraints.
pub struct Constraints {
    pass: usize,
    asked: Vec<Asked>,
}

impl Constraints {
    pub fn in_pass(pass: usize) -> Constraints {
        Constraints { pass, asked: Vec::new() }
    }
}

impl Step for Constraints {
    fn plan(&mut self, build: &Build, work: &Work) -> Result<Vec<Run>> {
        let mut runs = Vec::new();
        self.asked.clear();
        if !build.constraints {
            return Ok(runs);
        }
        let rows = if self.pass == 0 { pending::read(&build.config.path(&build.config.library.pending))? } else { Vec::new() };
        for (index, cell) in build.cells.iter().enumerate().filter(|(_, cell)| cell.latch.is_some() || cell.flop.is_some()) {
            let clocked = constraint::clocked(cell)?;
            let (kinds, high, low, folder) = if self.pass == 0 {
                let left = pending::liberty_left_out(&rows, &cell.name, &build.corner.name, &clocked.data);
                let kinds: Vec<Kind> = KINDS.into_iter().filter(|kind| !left.iter().any(|listed| listed == kind.timing_type(clocked.flop))).collect();
                let base = PulseAxis::new(&constraint::transitions(build.config), build.config.refine.passes > 0);
                let points = with_mids(&base.axis, &base.mids);
                let low = if clocked.flop { points.clone() } else { Vec::new() };
                (kinds, points, low, build.folder(cell, "constraints"))
            } else {
                let axes = &work.cells[index].pulse_axes;
                let low = axes.get(1).map(|axis| axis.mids.clone()).unwrap_or_default();
                (Vec::new(), axes[0].mids.clone(), low, build.folder(cell, &format!("constraints-p{}", self.pass)))
            };
            let mut jobs = if kinds.is_empty() { Vec::new() } else { constraint::runs(build.config, build.corner, cell, build.header, &folder, &kinds)? };
            jobs.extend(constraint::pulse_runs(build.config, build.corner, cell, build.header, &folder, &high, &low)?);
            if jobs.is_empty() {
                continue;
            }
            self.asked.push(Asked { index, kinds, high, low, jobs: jobs.len() });
            runs.extend(jobs);
        }
        Ok(runs)
    }

    fn read(&mut self, build: &Build, work: &mut Work, values: Vec<Values>) -> Result<()> {
        let config = build.config;
        let mut found = values.into_iter();
        for asked in &self.asked {
            let cell = &build.cells[asked.index];
            let mut values = Values::new();
            for _ in 0..asked.jobs {
                for (name, value) in found.next().unwrap() {
                    if values.insert(name.clone(), value).is_some() {
                        return fail(format!("{}: two constraint jobs printed {}", cell.name, name));
                    }
                }
            }
            let one = &mut work.cells[asked.index];
            if self.pass == 0 {
                let (setup, hold) = constraint::read(config, cell, &values, &asked.kinds)?;
                let base = PulseAxis::new(&constraint::transitions(config), config.refine.passes > 0);
                one.pulse_axes = if cell.flop.is_some() { vec![base.clone(), base] } else { vec![base] };
                one.constraints = Some(Tables {
                    transitions: constraint::transitions(config).iter().map(|ns| ns * 1e-9).collect(),
                    setup,
                    hold,
                    high: PulseTable { axis: Vec::new(), widths: Vec::new() },
                    low: None,
                });
            }

            // the widths bisected, then refinement while a round is left
            let (high, low) = constraint::pulse_read(cell, &values, &asked.high, &asked.low)?;
            for (axis, (points, widths)) in one.pulse_axes.iter_mut().zip([(&asked.high, high), (&asked.low, low)]) {
                for (point, width) in points.iter().zip(widths) {
                    axis.widths.insert(key(*point), width);
                }
                if self.pass < config.refine.passes {
                    axis.refine(config, self.pass + 1 < config.refine.passes)?;
                } else {
                    axis.mids.clear();
                }
            }
            let tables = one.constraints.as_mut().unwrap();
            tables.high = one.pulse_axes[0].table()?;
            tables.low = one.pulse_axes.get(1).map(PulseAxis::table).transpose()?;
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn config() -> Config {
        Config::parse(include_str!("../../feqcrit.toml")).unwrap()
    }

    /// An axis whose widths at the base points and midpoints come from `width`.
    fn measured(config: &Config, width: impl Fn(f64) -> f64) -> PulseAxis {
        let mut axis = PulseAxis::new(&constraint::transitions(config), true);
        for point in with_mids(&axis.axis, &axis.mids) {
            axis.widths.insert(key(point), table::round(width(point)));
        }
        axis
    }

    #[test]
    fn a_midpoint_just_past_half_the_bound_joins_the_axis() {
        let config = config();
        // bound 5% or 2 ps; a straight line in ns, but for a step at the last midpoint (0.811237 ns)
        let line = |x: f64| 0.2 + 0.1 * x;
        let at = |step: f64| {
            let mut axis = measured(&config, |x| if x == 0.811237 { line(x) + step } else { line(x) });
            axis.refine(&config, true).unwrap();
            axis
        };
        // half the bound is 2.5% of the simulated width: a step of 7.20 ps on 281.1 ps stays out, 7.22 ps joins
        // with its two new midpoints
        let short = at(0.0072);
        assert_eq!(short.axis, constraint::transitions(&config));
        assert!(short.mids.is_empty() && short.added == 0);
        let past = at(0.00722);
        assert_eq!(past.axis, vec![0.01, 0.122474, 0.811237, 1.5]);
        assert_eq!(past.mids, vec![table::midpoint(0.122474, 0.811237), table::midpoint(0.811237, 1.5)]);
        assert_eq!(past.added, 1);
    }

    #[test]
    fn the_last_round_adds_points_and_bisects_no_more() {
        let config = config();
        let mut axis = measured(&config, |x| 0.2 + 0.3 * x.sqrt());
        axis.refine(&config, false).unwrap();
        assert_eq!(axis.axis.len(), 5);
        assert!(axis.mids.is_empty());
    }

    #[test]
    fn the_budget_takes_the_worst_misses_in_either_order() {
        let mut config = config();
        config.refine.added_points = 1;
        // both midpoints miss, by unequal amounts; the worse joins whichever it is
        let first = |x: f64| if x == 0.066237 { 0.3 } else if x == 0.811237 { 0.6 } else { 0.2 + 0.1 * x };
        let second = |x: f64| if x == 0.066237 { 0.6 } else if x == 0.811237 { 0.3 } else { 0.2 + 0.1 * x };
        let mut axis = measured(&config, first);
        axis.refine(&config, true).unwrap();
        assert_eq!(axis.axis, vec![0.01, 0.122474, 0.811237, 1.5]);
        let mut axis = measured(&config, second);
        axis.refine(&config, true).unwrap();
        assert_eq!(axis.axis, vec![0.01, 0.066237, 0.122474, 1.5]);

        // a spent budget adds nothing, however far its new midpoints miss
        for mid in axis.mids.clone() {
            axis.widths.insert(key(mid), 0.9);
        }
        axis.refine(&config, true).unwrap();
        assert_eq!(axis.added, 1);
        assert_eq!(axis.axis.len(), 4);
    }

    #[test]
    fn a_midpoint_never_bisected_fails() {
        let config = config();
        let mut axis = measured(&config, |x| 0.2 + x);
        axis.widths.remove(&key(0.811237));
        assert!(axis.refine(&config, true).unwrap_err().to_string().contains("0.811237"));
        let axis = measured(&config, |x| 0.2 + x);
        let mut short = axis.clone();
        short.axis.push(2.0);
        assert!(short.table().is_err());
        assert_eq!(axis.table().unwrap().widths, vec![0.21, 0.322474, 1.7]);
    }
}
