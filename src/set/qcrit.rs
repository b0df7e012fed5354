use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use crate::cell::{self, Cell};
use crate::config::{Config, Corner};
use crate::error::Result;
use crate::deck::{self, fields, number, vector};
use crate::ngspice::{count, get, Run, Values};
use crate::set::probe::{strike_copy, supply_names};
use crate::set::strike::{self, Case};

/// Loads of one strike case to bisect, with the stop time of each.
#[derive(Debug, Clone)]
pub struct Request {
    pub case: usize,
    pub loads: Vec<f64>,
    pub stops: Vec<f64>,
}

/// Each written charge is checked at half the maximum step it was bisected at, a tenth of its bound either
/// side, and bisected again at that step where the check fails, down to this many halvings of the first step.
pub const FIRST_STEP: f64 = 2e-12;
pub const HALVINGS: usize = 4;
pub const STEP_SHARE: f64 = 0.1;

#[derive(Debug, Clone, Copy)]
pub struct Found {
    /// the top of the last bracket, or where no upset was seen, the largest charge tried
    pub charge: f64,
    pub upset: bool,
    pub steps: usize,
    pub doublings: usize,
    /// the last bracket is narrower than its tolerance; false where the bisection ran out of steps
    pub converged: bool,
    /// the maximum step the charge was bisected (or a none decided) at; a check at half of it held
    pub step: f64,
}

pub struct Bench<'a> {
    pub config: &'a Config,
    pub corner: &'a Corner,
    pub cell: &'a Cell,
    pub next: &'a Cell,
    pub next_capacitance: f64,
    pub header: &'a str,
}

/// The next stage: inv_1 on the struck output, driving a second inv_1.
pub fn next_stage_lines(next: &Cell, output_net: &str) -> Result<String> {
    let [input] = next.inputs.as_slice() else {
        return crate::error::fail(format!("the next stage {} must have one input", next.name));
    };
    let [out] = next.outputs.as_slice() else {
        return crate::error::fail(format!("the next stage {} must have one output", next.name));
    };
    let first: BTreeMap<String, String> =
        [(input.clone(), output_net.to_string()), (out.clone(), "next_y".to_string())].into_iter().collect();
    let second: BTreeMap<String, String> =
        [(input.clone(), "next_y".to_string()), (out.clone(), "next2_y".to_string())].into_iter().collect();
    Ok(format!(
        "xnext {}\nxnext2 {}",
        cell::connections(next, &next.name, &[], &first),
        cell::connections(next, &next.name, &[], &second)
    ))
}

impl Bench<'_> {
    pub fn run(&self, cases: &[Case], requests: &[Request], folder: &Path, stage: &str) -> Result<Run> {
        let limits = &self.config.qcrit;
        let mut expect = BTreeSet::new();
        let mut blocks = Vec::new();
        for request in requests {
            let case = &cases[request.case];
            if request.loads.windows(2).any(|pair| pair[1] >= pair[0]) {
                return crate::error::fail(format!("case c{}: loads must fall, so each bracket starts from a heavier load's charge", request.case));
            }
            let extras = request.loads.iter().map(|load| extra_capacitance(*load, self.next_capacitance)).collect::<Result<Vec<f64>>>()?;
            let vectors = [vector("loads", &request.loads), vector("extras", &extras), vector("stops", &request.stops)].join("\n");
            for index in 0..request.loads.len() {
                for prefix in ["q", "u", "n", "d", "c", "s"] {
                    expect.insert(format!("{}_c{}_l{}", prefix, request.case, index));
                }
            }
            // a holding latch's upset is decided at the first stop, since a flip never comes back; the
            // pulse table says which strikes flipped it
            let mut fields = self.case_fields(request.case, case)?;
            let once = match self.cell.holding(&case.inputs) {
                Some(_) => indented(10, &["let done = 1"]),
                None => failing(10, &format!("c{}", request.case), "load $&load_index", "the output crosses once, at $&charge C"),
            };
            fields.remove("tmax");
            let case_name = format!("c{}", request.case);
            let place = "load $&load_index";
            fields.extend([
                ("once", once),
                ("first_step", number(FIRST_STEP)),
                ("halvings", HALVINGS.to_string()),
                ("bound_share", number(STEP_SHARE * limits.bound_pct / 100.0)),
                ("bound_floor", number(STEP_SHARE * limits.bound_fc * 1e-15)),
                ("unsettled", failing(10, &case_name, place, "the charge still moves by more than a tenth of its bound when the step is halved to $&tmax s, from $&bisected C")),
                ("unsettled_none", failing(10, &case_name, place, "no upset up to $&charge C, but an upset there when the step is halved to $&tmax s")),
                ("non_monotonic", failing(10, &case_name, place, "at a step of $&tmax s a tenth of the bound above $&bisected C does not upset and a tenth below does")),
                ("vectors", vectors),
                ("count", request.loads.len().to_string()),
                ("start", if case.from_limit { "charge_limit".to_string() } else { format!("(loads[load_index] + {}) * vdd", number(case.node_capacitance)) }),
                ("start_from", if case.from_limit { "the charge limit, where alone the case was seen to upset" } else { "the load's charge at vdd" }.to_string()),
                ("doublings", limits.doublings.to_string()),
                ("rel_tol", number(limits.rel_tol)),
                ("abs_tol", number(limits.abs_tol_fc * 1e-15)),
                ("steps", limits.steps.to_string()),
            ]);
            blocks.push(deck::render("qcrit_case.sp", &fields)?);
        }
        let asked: Vec<usize> = requests.iter().map(|request| request.case).collect();
        let extra = [("charge_limit", number(limits.max_charge_pc * 1e-12)), ("time", number(self.session_time(cases, &asked)?))];
        self.session("qcrit.sp", "qcrit", stage, &blocks, &extra, folder, expect)
    }

    /// Strikes at the charge limit on a case that the DC test masks, one at each load.
    pub fn masking(&self, cases: &[Case], index: usize, loads: &[f64], stops: &[f64], folder: &Path, stage: &str) -> Result<Run> {
        let case = &cases[index];
        let extras = loads.iter().map(|load| extra_capacitance(*load, self.next_capacitance)).collect::<Result<Vec<f64>>>()?;
        let mut expect = BTreeSet::new();
        for at in 0..loads.len() {
            for prefix in ["u", "x", "y"] {
                expect.insert(format!("{}_c{}_l{}", prefix, index, at));
            }
        }
        let mut fields = self.case_fields(index, case)?;
        fields.remove("reruns");
        fields.insert("beyond", if case.output_high { "vecmax" } else { "vecmin" }.to_string());
        fields.extend([("vectors", [vector("extras", &extras), vector("stops", stops)].join("\n")), ("count", loads.len().to_string())]);
        let block = deck::render("masking_case.sp", &fields)?;
        let extra = [("charge_limit", number(self.config.qcrit.max_charge_pc * 1e-12)), ("time", number(self.strike_time(case)))];
        self.session("qcrit.sp", "masking", stage, &[block], &extra, folder, expect)
    }

    /// The strike's time in a case's transients: after the write phase where its state has one.
    pub fn strike_time(&self, case: &Case) -> f64 {
        self.config.strike.time_ps * 1e-12 + self.cell.write_time(&case.inputs)
    }

    /// The one strike time of a session's cases.
    pub fn session_time(&self, cases: &[Case], asked: &[usize]) -> Result<f64> {
        let times: Vec<f64> = asked.iter().map(|case| self.strike_time(&cases[*case])).collect();
        match times.first() {
            Some(first) if times.iter().all(|time| time == first) => Ok(*first),
            Some(_) => crate::error::fail(format!("{}: one session cannot hold cases with different strike times", self.cell.name)),
            None => crate::error::fail(format!("{}: a session with no case", self.cell.name)),
        }
    }


    /// The fields of a case block that every strike deck shares.
    pub fn case_fields(&self, index: usize, case: &Case) -> Result<BTreeMap<&'static str, String>> {
        let [output] = self.cell.outputs.as_slice() else {
            return crate::error::fail(format!("{} must have one output", self.cell.name));
        };
        Ok(fields([
            ("case", format!("c{}", index)),
            ("polarity", case.polarity.name().to_string()),
            ("node", case.node.clone()),
            ("when", case.when.clone()),
            ("set_inputs", self.cell.state_lines(&case.inputs, self.corner.vdd)?),
            ("quiet", if case.output_high { self.corner.vdd } else { 0.0 }.to_string()),
            ("reruns", if self.cell.holding(&case.inputs).is_some() { "0" } else { "2" }.to_string()),
            ("sign", case.polarity.sign().to_string()),
            ("node_index", case.node_index.to_string()),
            ("tmax", "2p".to_string()),
            ("out", cell::net(output)),
            ("extreme", if case.output_high { "vecmin" } else { "vecmax" }.to_string()),
            ("level", if case.output_high { "1" } else { "-1" }.to_string()),
        ]))
    }

    /// One ngspice session of the cell with the next stage, every strike source at zero, and the case blocks.
    #[allow(clippy::too_many_arguments)]
    pub fn session(
        &self,
        template: &str,
        kind: &str,
        stage: &str,
        blocks: &[String],
        extra: &[(&'static str, String)],
        folder: &Path,
        expect: BTreeSet<String>,
    ) -> Result<Run> {
        let copy = strike_copy(self.cell, &supply_names(self.config))?;
        let vdd = self.corner.vdd;
        let [output] = self.cell.outputs.as_slice() else {
            return crate::error::fail(format!("{} must have one output", self.cell.name));
        };
        let inner: Vec<String> = copy.inner.iter().map(|node| cell::inner_net(node)).collect();
        let strikes: Vec<String> =
            copy.nets.iter().enumerate().map(|(index, (_, net))| strike::source_line(index, net, &self.config.strike)).collect();
        let strike = &self.config.strike;
        let mut fields = fields([
            ("cell", self.cell.name.clone()),
            ("corner", self.corner.name.clone()),
            ("stage", stage.to_string()),
            ("supplies", cell::supply_lines(&[self.cell, self.next], vdd)),
            ("inputs", cell::input_lines(self.cell)),
            ("ports", cell::connections(self.cell, &copy.subckt, &inner, &BTreeMap::new())),
            ("next", next_stage_lines(self.next, &cell::net(output))?),
            ("out", cell::net(output)),
            ("strikes", strikes.join("\n")),
            ("vdd", vdd.to_string()),
            ("tau_rise", number(strike.tau_rise_ps * 1e-12)),
            ("tau_fall", number(strike.tau_fall_ps * 1e-12)),
            ("cases", blocks.join("\n")),
        ]);
        fields.extend(extra.iter().cloned());
        let text = deck::render(template, &fields)?;
        let cells = format!("{}{}", copy.text, self.next.netlist.text());
        Ok(Run {
            label: format!("{} {} {}", kind, crate::set::probe::short(&self.cell.name), stage),
            folder: folder.to_path_buf(),
            deck: text,
            files: vec![("header.spice".into(), self.header.to_string()), ("cells.spice".into(), cells)],
            expect,
        })
    }
}

/// Deck lines at a block's depth.
pub fn indented(depth: usize, lines: &[&str]) -> String {
    lines.iter().map(|line| format!("{}{}", " ".repeat(depth), line)).collect::<Vec<_>>().join("\n")
}

/// Deck lines that fail the job with a message naming the case.
pub fn failing(depth: usize, case: &str, place: &str, message: &str) -> String {
    let echo = format!("echo \"error case {} {}: {}\" >> values.txt", case, place, message);
    indented(depth, &[&echo, "quit"])
}

/// The rail that a flipped output ends at.
pub fn far_level(case: &Case, vdd: f64) -> f64 {
    if case.output_high { 0.0 } else { vdd }
}

/// Deck lines for an output still across vdd/2 at the last stop: a flip where it sits within 10% of vdd
/// of the far rail, and a failed job where it is still on its way, which decides nothing.
pub fn flip_lines(depth: usize, case: &str, place: &str, far: f64, flip: &[&str]) -> String {
    let check = format!("if abs(last - {}) > 0.1 * vdd", far);
    let message = format!("the output sits at $&last V at the last stop, neither back nor at the far rail {} V", far);
    let mut text = indented(depth, &[&check]);
    text.push('\n');
    text.push_str(&failing(depth + 2, case, place, &message));
    text.push('\n');
    text.push_str(&indented(depth, &["end"]));
    text.push('\n');
    text.push_str(&indented(depth, flip));
    text
}

/// The capacitor beside the next stage's input that makes up a total load; a load below that input cannot be built.
pub fn extra_capacitance(load: f64, next_capacitance: f64) -> Result<f64> {
    if load < next_capacitance {
        return crate::error::fail(format!("a load of {:e} F lies below the next stage's input of {:e} F", load, next_capacitance));
    }
    Ok(load - next_capacitance)
}

/// Where a case shows no upset: never at the smallest load, which would contradict the DC test (a strike
/// that does nothing), and never where a larger load upset at or below the charge tried there. The limit
/// is 8 doublings at light loads and 10 pC at heavy ones, so the charges tried differ by load.
pub fn check_order(seen: &[(f64, Found)]) -> std::result::Result<(), String> {
    if let Some((load, found)) = seen.first() {
        if !found.upset {
            return Err(format!(
                "no upset up to {:e} C at the smallest load {:e} F, although the DC test finds the case not masked",
                found.charge, load
            ));
        }
    }
    for (at, (load, found)) in seen.iter().enumerate() {
        if found.upset {
            continue;
        }
        for (larger, later) in &seen[at + 1..] {
            if later.upset && later.charge <= found.charge {
                return Err(format!(
                    "no upset up to {:e} C at {:e} F, but an upset at {:e} C at the larger load {:e} F",
                    found.charge, load, later.charge, larger
                ));
            }
        }
    }
    Ok(())
}

fn flag(values: &Values, name: &str) -> Result<bool> {
    match get(values, name)? {
        1.0 => Ok(true),
        0.0 => Ok(false),
        other => crate::error::fail(format!("{} = {} is not 0 or 1", name, other)),
    }
}

/// What a strike at the charge limit did at one load.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct AtLimit {
    pub upset: bool,
    /// how far the output moved toward the other rail, and away from it, V
    pub toward: f64,
    pub away: f64,
}

/// The strikes at the charge limit, one a load in the order asked; an upset flag that disagrees with the
/// move toward the other rail fails.
pub fn masking_read(values: &Values, case: usize, loads: usize, vdd: f64) -> Result<Vec<AtLimit>> {
    let mut found = Vec::new();
    for at in 0..loads {
        let name = |prefix: &str| format!("{}_c{}_l{}", prefix, case, at);
        let one = AtLimit { upset: flag(values, &name("u"))?, toward: get(values, &name("x"))?, away: get(values, &name("y"))? };
        if one.upset != (one.toward > vdd / 2.0) {
            return crate::error::fail(format!("case c{} load {}: upset {} with a move of {} V toward the other rail", case, at, one.upset, one.toward));
        }
        found.push(one);
    }
    Ok(found)
}

/// Each request's charges; an upset whose bisection ran out of steps before its tolerance fails.
pub fn read(values: &Values, requests: &[Request]) -> Result<Vec<(usize, f64, Found)>> {
    let mut found = Vec::new();
    for request in requests {
        for (index, load) in request.loads.iter().enumerate() {
            let name = |prefix: &str| format!("{}_c{}_l{}", prefix, request.case, index);
            let one = Found {
                charge: get(values, &name("q"))?,
                upset: flag(values, &name("u"))?,
                steps: count(values, &name("n"))?,
                doublings: count(values, &name("d"))?,
                converged: flag(values, &name("c"))?,
                step: get(values, &name("s"))?,
            };
            let halvings = (FIRST_STEP / one.step).log2();
            if !(halvings.is_finite() && (halvings - halvings.round()).abs() < 1e-6 && halvings.round() >= 0.0 && halvings.round() < HALVINGS as f64) {
                return crate::error::fail(format!("case c{} at {:e} F: a step of {:e} s is not the first step halved fewer than {} times", request.case, load, one.step, HALVINGS));
            }
            if one.upset && !one.converged {
                return crate::error::fail(format!(
                    "case c{} at {:e} F: the bisection stopped after {} steps with its bracket wider than the tolerance, at {:e} C",
                    request.case, load, one.steps, one.charge
                ));
            }
            found.push((request.case, *load, one));
        }
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn found(charge: f64, upset: bool) -> Found {
        Found { charge, upset, steps: 0, doublings: 0, converged: true, step: FIRST_STEP }
    }

    #[test]
    fn none_only_above_the_loads_that_upset() {
        let good = [(1.0, found(8.0, true)), (2.0, found(19.0, true)), (3.0, found(1e4, false))];
        assert!(check_order(&good).is_ok());
        let first = [(1.0, found(3e3, false)), (2.0, found(19.0, true))];
        assert!(check_order(&first).unwrap_err().contains("smallest load"));
        // no upset up to 3.9 pC at a light load, and 5 pC at a heavier one: the limits differ, no contradiction
        let limits = [(0.5, found(1.0, true)), (1.0, found(3.9e3, false)), (2.0, found(5e3, true))];
        assert!(check_order(&limits).is_ok());
        // but an upset at 3 pC where 3.9 pC did not upset at a lighter load is one
        let wrong = [(0.5, found(1.0, true)), (1.0, found(3.9e3, false)), (2.0, found(3e3, true))];
        assert!(check_order(&wrong).unwrap_err().contains("larger load"));
        assert!(check_order(&[]).is_ok());
    }

    #[test]
    fn strikes_at_the_limit_read_with_their_direction() {
        let values = |first: (f64, f64, f64), second: (f64, f64, f64)| -> Values {
            let mut found = Values::new();
            for (at, (upset, toward, away)) in [first, second].into_iter().enumerate() {
                found.insert(format!("u_c4_l{}", at), upset);
                found.insert(format!("x_c4_l{}", at), toward);
                found.insert(format!("y_c4_l{}", at), away);
            }
            found
        };
        // an upset at either load, in either order, is seen; a move away from the other rail is not one
        for (first, second) in [((1.0, 0.901, 0.0), (0.0, 0.3, 1.25)), ((0.0, 0.3, 1.25), (1.0, 0.901, 0.0))] {
            let read = masking_read(&values(first, second), 4, 2, 1.8).unwrap();
            assert_eq!(read.iter().filter(|one| one.upset).count(), 1, "{:?}", read);
            assert!(read.iter().any(|one| !one.upset && one.away > 0.9));
        }
        // a flag that disagrees with the move, just either side of vdd/2
        assert!(masking_read(&values((1.0, 0.899, 0.0), (0.0, 0.3, 0.0)), 4, 2, 1.8).is_err());
        assert!(masking_read(&values((0.0, 0.901, 0.0), (0.0, 0.3, 0.0)), 4, 2, 1.8).is_err());
        // garbled or missing
        assert!(masking_read(&values((0.5, 0.3, 0.0), (0.0, 0.3, 0.0)), 4, 2, 1.8).is_err());
        let mut missing = values((0.0, 0.3, 0.0), (0.0, 0.3, 0.0));
        missing.remove("y_c4_l1");
        assert!(masking_read(&missing, 4, 2, 1.8).is_err());
    }

    #[test]
    fn a_load_below_the_next_stage_fails() {
        assert_eq!(extra_capacitance(2.43e-15, 2.43e-15).unwrap(), 0.0);
        assert!((extra_capacitance(3.0e-15, 2.43e-15).unwrap() - 0.57e-15).abs() < 1e-24);
        let error = extra_capacitance(2.4299e-15, 2.43e-15).unwrap_err().to_string();
        assert!(error.contains("below the next stage's input"), "{}", error);
    }

    #[test]
    fn an_unconverged_upset_fails_and_garbled_flags_fail() {
        let requests = [Request { case: 3, loads: vec![5e-15], stops: vec![1e-9] }];
        let values = |upset: f64, converged: f64| -> Values {
            [("q_c3_l0", 2e-14), ("u_c3_l0", upset), ("n_c3_l0", 24.0), ("d_c3_l0", 1.0), ("c_c3_l0", converged), ("s_c3_l0", 2e-12)]
                .into_iter()
                .map(|(name, value)| (name.to_string(), value))
                .collect()
        };
        assert!(read(&values(1.0, 1.0), &requests).unwrap()[0].2.converged);
        let error = read(&values(1.0, 0.0), &requests).unwrap_err().to_string();
        assert!(error.contains("case c3") && error.contains("24 steps"), "{}", error);
        // a none has no bracket to converge
        assert!(!read(&values(0.0, 0.0), &requests).unwrap()[0].2.upset);
        assert!(read(&values(1.0, 0.5), &requests).is_err());
        assert!(read(&values(2.0, 1.0), &requests).is_err());
        let mut missing = values(1.0, 1.0);
        missing.remove("c_c3_l0");
        assert!(read(&missing, &requests).is_err());
    }

    #[test]
    fn steps_from_the_first_to_the_last_halving_read_and_others_fail() {
        let requests = [Request { case: 3, loads: vec![5e-15], stops: vec![1e-9] }];
        let values = |step: f64| -> Values {
            [("q_c3_l0", 2e-14), ("u_c3_l0", 1.0), ("n_c3_l0", 9.0), ("d_c3_l0", 1.0), ("c_c3_l0", 1.0), ("s_c3_l0", step)]
                .into_iter()
                .map(|(name, value)| (name.to_string(), value))
                .collect()
        };
        for (step, good) in [(2e-12, true), (1e-12, true), (0.25e-12, true), (0.125e-12, false), (4e-12, false), (1.5e-12, false), (0.0, false), (-1e-12, false)] {
            let read = read(&values(step), &requests);
            assert_eq!(read.is_ok(), good, "{:e} s: {:?}", step, read.err());
            if good {
                assert_eq!(read.unwrap()[0].2.step, step);
            }
        }
        let mut missing = values(1e-12);
        missing.remove("s_c3_l0");
        assert!(read(&missing, &requests).is_err());
    }
}
