//! The probe stage: each cell's DC states and its pins, the strike cases that the states give and the
//! sample keeps, and the axes that the later stages start from.

use std::collections::{BTreeMap, BTreeSet};

use crate::error::{fail, Result};
use crate::liberty;
use crate::ngspice::{Run, Values};
use crate::set::probe;
use crate::set::strike;
use crate::table;

use super::{Build, CellWork, OwnAxis, Step, Work};

/// The DC probe of every cell with strike states (a flop has none) and the pin capacitances of every cell.
struct Probe;

impl Step for Probe {
    fn plan(&mut self, build: &Build, _work: &Work) -> Result<Vec<Run>> {
        let mut runs = Vec::new();
        for cell in build.cells {
            if cell.flop.is_none() {
                runs.push(probe::run(build.config, build.corner, cell, build.header, &build.folder(cell, "probe"))?);
            }
            runs.push(liberty::pins_run(build.config, build.corner, cell, build.header, &build.folder(cell, "pins"))?);
        }
        Ok(runs)
    }

    fn read(&mut self, build: &Build, work: &mut Work, values: Vec<Values>) -> Result<()> {
        let (config, corner) = (build.config, build.corner);
        let mut found = values.into_iter();
        for cell in build.cells {
            let states = match cell.flop {
                Some(_) => Vec::new(),
                None => probe::read(cell, config, &found.next().unwrap())?,
            };
            probe::check_logic(cell, &states, corner.vdd)?;
            let mut cases = strike::cases(cell, &states, corner.vdd)?;
            if let Some(kept) = config.sampled(build.sample, &cell.name)? {
                for key in &kept {
                    if !cases.iter().any(|case| case.key() == *key) {
                        return fail(format!("{}: sample case {} is not a strike case of the cell", cell.name, key));
                    }
                }
                for case in cases.iter().filter(|case| !kept.contains(&case.key())) {
                    work.unsampled.push(format!("{}/{}/{}", cell.name, corner.name, case.key()));
                }
                cases.retain(|case| kept.contains(&case.key()));
            }
            let pins = liberty::pins_read(config, cell, &found.next().unwrap())?;
            let transitions =
                table::geometric(config.liberty.first_transition_ns * 1e-9, config.liberty.last_transition_ns * 1e-9, config.liberty.points);
            let [output] = cell.outputs.as_slice() else {
                return fail(format!("{} must have one output", cell.name));
            };
            let loads = table::geometric(config.liberty.first_load_pf * 1e-12, pins.max_capacitance[output], config.liberty.points);
            work.cells.push(CellWork {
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
                ratios: Vec::new(),
                ratio_mids: Vec::new(),
                added_ratios: Vec::new(),
                pulses: BTreeMap::new(),
                constraints: None,
                pulse_axes: Vec::new(),
                unmasked: Vec::new(),
            });
        }
        let next_input = build.cells[build.next].inputs[0].clone();
        work.next_capacitance = table::round(work.cells[build.next].pins.mean(&next_input));
        for one in work.cells.iter_mut() {
            one.sidecar_low = vec![work.next_capacitance];
            one.own = vec![OwnAxis::default(); one.cases.len()];
            one.ratios = vec![config.pulse.ratios.clone(); one.cases.len()];
            one.ratio_mids = vec![ratio_midpoints(&config.pulse.ratios); one.cases.len()];
            one.added_ratios = vec![0; one.cases.len()];
        }
        Ok(())
    }
}

/// Probe every cell; None when plan mode wrote the jobs out instead.
pub fn run(build: &Build) -> Result<Option<Work>> {
    let mut work = Work { cells: Vec::new(), next_capacitance: 0.0, unsampled: Vec::new(), captured: Vec::new(), capture_left: Vec::new() };
    Ok(super::run(build, &mut work, &mut [&mut Probe])?.then_some(work))
}

pub fn ratio_midpoints(axis: &[f64]) -> Vec<f64> {
    axis.windows(2).map(|pair| table::geometric_midpoint(pair[0], pair[1])).collect()
}
