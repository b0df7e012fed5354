use std::collections::BTreeSet;
use std::path::Path;

use crate::deck::{self, vector};
use crate::error::{fail, Result};
use crate::ngspice::{count, get, Run, Values};
use crate::set::qcrit::{extra_capacitance, Bench};
use crate::set::strike::Case;

/// One strike of a case: the total load, the charge and the first stop time.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Strike {
    pub load: f64,
    pub charge: f64,
    pub stop: f64,
}

/// Strikes of one case.
#[derive(Debug, Clone)]
pub struct Request {
    pub case: usize,
    pub strikes: Vec<Strike>,
}

/// What one strike did at the struck output and at the next stage's output.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Pulse {
    /// time between the two crossings of vdd/2 at the struck output, s
    pub width: f64,
    /// the same at the next stage's output; 0 where the next stage filtered the pulse
    pub next_width: f64,
    /// how far the struck output moved from its quiescent level, V
    pub height: f64,
    /// the level that the next stage's output reached, V
    pub next_extreme: f64,
    pub filtered: bool,
    /// how often the stop time was doubled
    pub reruns: usize,
}

const NAMES: [&str; 6] = ["w", "x", "h", "e", "f", "r"];

impl Bench<'_> {
    /// One session a cell: every strike of every request, with the extremes read before any crossing.
    pub fn pulses(&self, cases: &[Case], requests: &[Request], folder: &Path, stage: &str) -> Result<Run> {
        let mut expect = BTreeSet::new();
        let mut blocks = Vec::new();
        for request in requests {
            let case = &cases[request.case];
            let column = |pick: fn(&Strike) -> f64| request.strikes.iter().map(pick).collect::<Vec<f64>>();
            let extras = column(|strike| strike.load).iter().map(|load| extra_capacitance(*load, self.next_capacitance)).collect::<Result<Vec<f64>>>()?;
            let vectors = [vector("extras", &extras), vector("charges", &column(|strike| strike.charge)), vector("stops", &column(|strike| strike.stop))];
            for index in 0..request.strikes.len() {
                for prefix in NAMES {
                    expect.insert(format!("{}_c{}_p{}", prefix, request.case, index));
                }
            }
            let (leading, trailing) = if case.output_high { ("fall", "rise") } else { ("rise", "fall") };
            let mut fields = self.case_fields(request.case, case)?;
            // a finer step than the critical-charge deck's: widths near the next stage's edge are steep
            fields.insert("tmax", "1p".to_string());
            fields.extend([
                ("vectors", vectors.join("\n")),
                ("count", request.strikes.len().to_string()),
                ("next_extreme", if case.output_high { "vecmax" } else { "vecmin" }.to_string()),
                ("leading", leading.to_string()),
                ("trailing", trailing.to_string()),
            ]);
            blocks.push(deck::render("pulse_case.sp", &fields)?);
        }
        self.session("pulse.sp", "pulse", stage, &blocks, &[], folder, expect)
    }
}

fn flag(values: &Values, name: &str) -> Result<bool> {
    match get(values, name)? {
        1.0 => Ok(true),
        0.0 => Ok(false),
        other => fail(format!("{} = {} is not 0 or 1", name, other)),
    }
}

/// Each strike's pulse; a width that is not positive, or a next-stage width that disagrees with its
/// crossing flag, fails.
pub fn read(values: &Values, requests: &[Request]) -> Result<Vec<(usize, Strike, Pulse)>> {
    let mut found = Vec::new();
    for request in requests {
        for (index, strike) in request.strikes.iter().enumerate() {
            let name = |prefix: &str| format!("{}_c{}_p{}", prefix, request.case, index);
            let crossed = flag(values, &name("f"))?;
            let pulse = Pulse {
                width: get(values, &name("w"))?,
                next_width: get(values, &name("x"))?,
                height: get(values, &name("h"))?,
                next_extreme: get(values, &name("e"))?,
                filtered: !crossed,
                reruns: count(values, &name("r"))?,
            };
            let place = || format!("case c{} at {:e} F and {:e} C", request.case, strike.load, strike.charge);
            if pulse.width <= 0.0 {
                return fail(format!("{}: the output's pulse is {:e} s wide", place(), pulse.width));
            }
            if crossed != (pulse.next_width > 0.0) {
                return fail(format!("{}: the next stage crossed {} but its pulse is {:e} s wide", place(), crossed, pulse.next_width));
            }
            if pulse.reruns > 2 {
                return fail(format!("{}: the stop time was doubled {} times", place(), pulse.reruns));
            }
            found.push((request.case, *strike, pulse));
        }
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn values(list: &[(&str, f64)]) -> Values {
        list.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    fn requests() -> Vec<Request> {
        vec![Request { case: 2, strikes: vec![Strike { load: 5e-15, charge: 2e-14, stop: 1e-9 }] }]
    }

    fn one(width: f64, next_width: f64, crossed: f64, reruns: f64) -> Values {
        values(&[
            ("w_c2_p0", width),
            ("x_c2_p0", next_width),
            ("h_c2_p0", 1.2),
            ("e_c2_p0", 0.5),
            ("f_c2_p0", crossed),
            ("r_c2_p0", reruns),
        ])
    }

    #[test]
    fn a_filtered_pulse_reads_as_zero_width_with_its_extreme() {
        let read = read(&one(60e-12, 0.0, 0.0, 0.0), &requests()).unwrap();
        let pulse = read[0].2;
        assert!(pulse.filtered);
        assert_eq!(pulse.next_width, 0.0);
        assert_eq!(pulse.next_extreme, 0.5);
        assert!(!read_one(&one(60e-12, 40e-12, 1.0, 2.0)).filtered);
    }

    fn read_one(values: &Values) -> Pulse {
        read(values, &requests()).unwrap()[0].2
    }

    #[test]
    fn inconsistent_or_garbled_results_fail() {
        // crossed with no width, and a width with no crossing
        assert!(read(&one(60e-12, 0.0, 1.0, 0.0), &requests()).is_err());
        assert!(read(&one(60e-12, 40e-12, 0.0, 0.0), &requests()).is_err());
        assert!(read(&one(0.0, 0.0, 0.0, 0.0), &requests()).is_err());
        assert!(read(&one(-1e-12, 0.0, 0.0, 0.0), &requests()).is_err());
        assert!(read(&one(60e-12, 0.0, 0.5, 0.0), &requests()).is_err());
        // two doublings are allowed, a third is not, and a count must be whole
        assert!(read(&one(60e-12, 0.0, 0.0, 3.0), &requests()).is_err());
        assert!(read(&one(60e-12, 0.0, 0.0, 2.9), &requests()).is_err());
        assert!(read(&one(60e-12, 0.0, 0.0, -1.0), &requests()).is_err());
        let mut missing = one(60e-12, 0.0, 0.0, 0.0);
        missing.remove("e_c2_p0");
        assert!(read(&missing, &requests()).is_err());
    }
}
