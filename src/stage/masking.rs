//! The masking stage: a case that the DC test masks stays masked only where strikes at the charge limit
//! upset it neither at the lightest nor at the heaviest load; otherwise it is bisected like any other case.

use crate::error::{Error, Result};
use crate::ngspice::{Run, Values};
use crate::set::qcrit;
use crate::table;

use super::{stop_time, Build, Step, Work};

/// The strikes at the charge limit of every case masked in DC.
#[derive(Default)]
struct Masking {
    /// (cell index, case, loads)
    asked: Vec<(usize, usize, [f64; 2])>,
}

impl Step for Masking {
    fn plan(&mut self, build: &Build, work: &Work) -> Result<Vec<Run>> {
        let mut runs = Vec::new();
        self.asked.clear();
        for (index, one) in work.cells.iter().enumerate() {
            let loads = [*one.loads.last().unwrap(), one.sidecar_low[0]];
            for case in (0..one.cases.len()).filter(|case| one.cases[*case].masked.is_some()) {
                let stops = loads.iter().map(|load| stop_time(build.config, one, case, *load)).collect::<Result<Vec<f64>>>()?;
                let label = format!("masking c{}", case);
                let folder = build.folder(&one.cell, "masking").join(format!("c{}", case));
                runs.push(build.bench(work, &one.cell).masking(&one.cases, case, &loads, &stops, &folder, &label)?);
                self.asked.push((index, case, loads));
            }
        }
        Ok(runs)
    }

    fn read(&mut self, build: &Build, work: &mut Work, values: Vec<Values>) -> Result<()> {
        let limit = build.config.qcrit.max_charge_pc;
        for (found, (index, case, loads)) in values.into_iter().zip(&self.asked) {
            let (index, case) = (*index, *case);
            let one = &mut work.cells[index];
            let read = qcrit::masking_read(&found, case, loads.len(), build.corner.vdd).map_err(|error| Error(format!("{}: {}", one.cell.name, error)))?;
            let facts = &mut one.cases[case];
            if read.iter().any(|one| one.upset) {
                facts.masked = None;
                facts.from_limit = true;
                one.unmasked.push(case);
                continue;
            }
            let dc = facts.masked.take().unwrap_or_default();
            facts.masked = Some(format!(
                "{}; struck with {} pC it moves at most {:.3} V toward the other rail at {:.7} pF and {:.3} V at {:.7} pF",
                dc,
                limit,
                read[1].toward,
                table::round(loads[1] * 1e12),
                read[0].toward,
                table::round(loads[0] * 1e12)
            ));
        }
        Ok(())
    }
}

/// Strike every case masked in DC at the charge limit; false in plan mode.
pub fn run(build: &Build, work: &mut Work) -> Result<bool> {
    super::run(build, work, &mut [&mut Masking::default()])
}
