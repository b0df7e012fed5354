//! The constraints stage: the setup, hold and pulse width of each latch and flop, long jobs that nothing
//! before the Liberty needs, so they run beside the Liberty stage's first pass.

use crate::constraint;
use crate::error::{fail, Result};
use crate::ngspice::{Run, Values};

use super::{Build, Step, Work};

/// The constraint jobs of every latch and flop, in the first pass where the build asks for constraints.
pub struct Constraints {
    pass: usize,
    /// each clocked cell's index and its count of jobs
    asked: Vec<(usize, usize)>,
}

impl Constraints {
    pub fn in_pass(pass: usize) -> Constraints {
        Constraints { pass, asked: Vec::new() }
    }
}

impl Step for Constraints {
    fn plan(&mut self, build: &Build, _work: &Work) -> Result<Vec<Run>> {
        let mut runs = Vec::new();
        self.asked.clear();
        if self.pass > 0 || !build.constraints {
            return Ok(runs);
        }
        for (index, cell) in build.cells.iter().enumerate().filter(|(_, cell)| cell.latch.is_some() || cell.flop.is_some()) {
            let jobs = constraint::runs(build.config, build.corner, cell, build.header, &build.folder(cell, "constraints"))?;
            self.asked.push((index, jobs.len()));
            runs.extend(jobs);
        }
        Ok(runs)
    }

    fn read(&mut self, build: &Build, work: &mut Work, values: Vec<Values>) -> Result<()> {
        let mut found = values.into_iter();
        for (index, jobs) in &self.asked {
            let mut values = Values::new();
            for _ in 0..*jobs {
                for (name, value) in found.next().unwrap() {
                    if values.insert(name.clone(), value).is_some() {
                        return fail(format!("{}: two constraint jobs printed {}", build.cells[*index].name, name));
                    }
                }
            }
            work.cells[*index].constraints = Some(constraint::read(build.config, &build.cells[*index], &values)?);
        }
        Ok(())
    }
}
