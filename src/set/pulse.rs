use std::collections::BTreeSet;
use std::path::Path;

use crate::deck::{self, vector};
use crate::error::{fail, Result};
use crate::ngspice::{count, get, Run, Values};
use crate::set::qcrit::{extra_capacitance, failing, far_level, flip_lines, indented, Bench};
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
    /// the next stage did not reach vdd/2; never set on a flip, which has no pulse to filter
    pub filtered: bool,
    /// how often the stop time was doubled
    pub reruns: usize,
    /// a latch's output crossed once and stayed: its stored value flipped, and no width is measured
    pub flipped: bool,
}

const NAMES: [&str; 7] = ["w", "x", "h", "e", "f", "r", "k"];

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
            // a holding latch still across vdd/2 after two doublings has flipped; elsewhere that fails the job
            let flip = ["let flipped = 1", "let done = 1", "let width = 0", "let next_width = 0", "let next_crosses = 0"];
            let name = format!("c{}", request.case);
            let (once, settled) = if self.cell.holding(&case.inputs).is_some() {
                // an output settled at the far rail has flipped the latch, and needs no longer run
                let far = far_level(case, self.corner.vdd);
                let mut settled = indented(6, &["let late_at = 0.9 * stop", &format!("meas tran late find v({}) at=$&late_at", fields["out"])]);
                settled.push('\n');
                settled.push_str(&indented(6, &[&format!("if abs(last - {}) < 0.1 * vdd & abs(last - late) < 0.02 * vdd", far)]));
                settled.push('\n');
                settled.push_str(&indented(8, &flip));
                settled.push('\n');
                settled.push_str(&indented(6, &["end"]));
                (flip_lines(10, &name, "point $&point", far, &flip), settled)
            } else {
                (failing(10, &name, "point $&point", "a pulse crosses once, at $&charge C"), String::new())
            };
            fields.insert("once", once);
            fields.insert("settled", settled);
            fields.insert("reruns", "2".to_string());
            fields.extend([
                ("vectors", vectors.join("\n")),
                ("count", request.strikes.len().to_string()),
                ("next_extreme", if case.output_high { "vecmax" } else { "vecmin" }.to_string()),
                ("leading", leading.to_string()),
                ("trailing", trailing.to_string()),
            ]);
            blocks.push(deck::render("pulse_case.sp", &fields)?);
        }
        let asked: Vec<usize> = requests.iter().map(|request| request.case).collect();
        let time = [("time", crate::deck::number(self.session_time(cases, &asked)?))];
        self.session("pulse.sp", "pulse", stage, &blocks, &time, folder, expect)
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
            let flipped = flag(values, &name("k"))?;
            let pulse = Pulse {
                width: get(values, &name("w"))?,
                next_width: get(values, &name("x"))?,
                height: get(values, &name("h"))?,
                next_extreme: get(values, &name("e"))?,
                filtered: !crossed && !flipped,
                reruns: count(values, &name("r"))?,
                flipped,
            };
            let place = || format!("case c{} at {:e} F and {:e} C", request.case, strike.load, strike.charge);
            if pulse.flipped {
                if pulse.width != 0.0 || pulse.next_width != 0.0 || crossed {
                    return fail(format!("{}: a flip with widths {:e} s and {:e} s", place(), pulse.width, pulse.next_width));
                }
                found.push((request.case, *strike, pulse));
                continue;
            }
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
            ("k_c2_p0", 0.0),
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
    fn a_flip_reads_without_widths() {
        let mut flip = one(0.0, 0.0, 0.0, 0.0);
        flip.insert("k_c2_p0".into(), 1.0);
        let pulse = read_one(&flip);
        assert!(pulse.flipped && pulse.width == 0.0);
        // a flip is counted apart, never as a pulse that the next stage filtered
        assert!(!pulse.filtered);
        // a flip with a width, or one whose next stage crossed, is garbled
        let mut wide = one(60e-12, 0.0, 0.0, 0.0);
        wide.insert("k_c2_p0".into(), 1.0);
        assert!(read(&wide, &requests()).is_err());
        let mut crossed = one(0.0, 0.0, 1.0, 0.0);
        crossed.insert("k_c2_p0".into(), 1.0);
        assert!(read(&crossed, &requests()).is_err());
        let mut half = one(0.0, 0.0, 0.0, 0.0);
        half.insert("k_c2_p0".into(), 0.5);
        assert!(read(&half, &requests()).is_err());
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
