use std::collections::BTreeSet;
use std::fmt::Write;
use std::path::Path;

use sha2::{Digest, Sha256};

use crate::error::{fail, Error, Result};
use crate::session::Session;
use crate::set::window::{self, Bench, Bounds, Limits, Span};

/// The search's settings, written into its run folder beside the deck and hashed with it.
pub const SEARCH: &str = "search.txt";

/// The earliest strike time of every run, so the operating point is taken before anything moves.
pub const STRIKE_START: f64 = 20e-12;

/// A D pulse is back when D lies within this share of vdd of its rail.
const BAND: f64 = 0.1;

/// Stop-time doublings of a pulse run whose D has not come back.
const PULSE_RERUNS: usize = 3;

/// s either side of the least captured charge's span in which a flop holding the other previous value
/// must not be captured.
pub const OTHER_MARGIN: f64 = 16e-12;

/// The search's own code, so a changed search never reuses an old result.
const CODE: &[&str] = &[include_str!("window.rs"), include_str!("capture.rs"), include_str!("../session.rs")];

/// What Q holds before the sampling edge. A flop's slave keeps the previous cycle's value, which a
/// warm-up edge stores; a latch is transparent before its edge, so Q follows D.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Previous {
    /// Q at the opposite of D, the worst case the architecture takes
    Opposite,
    /// Q already at D
    Same,
    Transparent,
}

impl Previous {
    pub fn name(self) -> &'static str {
        match self {
            Previous::Opposite => "opposite",
            Previous::Same => "same",
            Previous::Transparent => "transparent",
        }
    }

    pub fn parse(text: &str) -> Result<Previous> {
        match text {
            "opposite" => Ok(Previous::Opposite),
            "same" => Ok(Previous::Same),
            "transparent" => Ok(Previous::Transparent),
            other => fail(format!("a previous value '{}', not opposite, same or transparent", other)),
        }
    }

    fn code(self) -> f64 {
        match self {
            Previous::Opposite => 0.0,
            Previous::Same => 1.0,
            Previous::Transparent => 2.0,
        }
    }

    fn of_code(value: f64) -> Result<Previous> {
        match value {
            0.0 => Ok(Previous::Opposite),
            1.0 => Ok(Previous::Same),
            2.0 => Ok(Previous::Transparent),
            _ => fail(format!("previous = {} is no previous value", value)),
        }
    }
}

/// One capture bench: D held at `data` by inv_1, a strike on D of the polarity that flips it, the clock's
/// sampling edge rising (flop) or falling (latch), Q judged `judge_delays` clock-to-Q delays after it.
#[derive(Debug, Clone, PartialEq)]
pub struct Search {
    pub vdd: f64,
    pub data: bool,
    pub clock: String,
    pub data_net: String,
    pub out: String,
    pub rising: bool,
    /// a flop, whose previous value a warm-up edge stores before each capture run
    pub flop: bool,
    /// s, the clock's whole ramp
    pub ramp: f64,
    /// s, the nominal clock-to-Q delay
    pub delay: f64,
    pub judge_delays: f64,
    pub tau_rise: f64,
    pub tau_fall: f64,
    /// C, the first charge tried when looking for a span
    pub start_charge: f64,
    pub doublings: usize,
    /// window charges as multiples of the least captured charge; none for a search of the least charge alone
    pub ratios: Vec<f64>,
    pub limits: Limits,
    /// s, the largest time step
    pub tmax: f64,
}

/// Hash of the search's code.
pub fn code_hash() -> String {
    let mut hasher = Sha256::new();
    for text in CODE {
        hasher.update(text.as_bytes());
    }
    hasher.finalize().iter().map(|byte| format!("{:02x}", byte)).collect()
}

impl Search {
    pub fn text(&self) -> String {
        let limits = &self.limits;
        let ratios: Vec<String> = self.ratios.iter().map(|ratio| format!("{:e}", ratio)).collect();
        let lines = [
            ("vdd", format!("{:e}", self.vdd)),
            ("data", (self.data as u8).to_string()),
            ("clock", self.clock.clone()),
            ("data_net", self.data_net.clone()),
            ("out", self.out.clone()),
            ("rising", (self.rising as u8).to_string()),
            ("flop", (self.flop as u8).to_string()),
            ("ramp", format!("{:e}", self.ramp)),
            ("delay", format!("{:e}", self.delay)),
            ("judge_delays", format!("{:e}", self.judge_delays)),
            ("tau_rise", format!("{:e}", self.tau_rise)),
            ("tau_fall", format!("{:e}", self.tau_fall)),
            ("start_charge", format!("{:e}", self.start_charge)),
            ("doublings", self.doublings.to_string()),
            ("ratios", if ratios.is_empty() { "none".to_string() } else { ratios.join(" ") }),
            ("resolution", format!("{:e}", limits.resolution)),
            ("sweep_steps", limits.sweep_steps.to_string()),
            ("edge_steps", limits.edge_steps.to_string()),
            ("charge_tolerance", format!("{:e}", limits.charge_tolerance)),
            ("charge_steps", limits.charge_steps.to_string()),
            ("scan_limit", limits.scan_limit.to_string()),
            ("scan_step", format!("{:e}", limits.scan_step)),
            ("tmax", format!("{:e}", self.tmax)),
            ("code", code_hash()),
        ];
        lines.iter().map(|(key, value)| format!("{} = {}\n", key, value)).collect()
    }

    pub fn parse(text: &str) -> Result<Search> {
        let mut found = std::collections::BTreeMap::new();
        for line in text.lines().filter(|line| !line.trim().is_empty()) {
            let Some((key, value)) = line.split_once(" = ") else {
                return fail(format!("{}: unparsed line '{}'", SEARCH, line));
            };
            if found.insert(key.trim().to_string(), value.trim().to_string()).is_some() {
                return fail(format!("{}: {} is given twice", SEARCH, key));
            }
        }
        let mut take = |key: &str| found.remove(key).ok_or_else(|| Error(format!("{}: no {}", SEARCH, key)));
        let number = |key: &str, text: String| -> Result<f64> {
            match text.parse::<f64>() {
                Ok(value) if value.is_finite() => Ok(value),
                _ => fail(format!("{}: {} = {} is not a number", SEARCH, key, text)),
            }
        };
        let count = |key: &str, text: String| -> Result<usize> {
            text.parse::<usize>().map_err(|_| Error(format!("{}: {} = {} is not a count", SEARCH, key, text)))
        };
        let flag = |key: &str, text: String| -> Result<bool> {
            match text.as_str() {
                "0" => Ok(false),
                "1" => Ok(true),
                _ => fail(format!("{}: {} = {} is neither 0 nor 1", SEARCH, key, text)),
            }
        };
        let ratios = |text: String| -> Result<Vec<f64>> {
            if text == "none" {
                return Ok(Vec::new());
            }
            text.split_whitespace().map(|word| number("ratios", word.to_string())).collect()
        };
        let search = Search {
            vdd: number("vdd", take("vdd")?)?,
            data: flag("data", take("data")?)?,
            clock: take("clock")?,
            data_net: take("data_net")?,
            out: take("out")?,
            rising: flag("rising", take("rising")?)?,
            flop: flag("flop", take("flop")?)?,
            ramp: number("ramp", take("ramp")?)?,
            delay: number("delay", take("delay")?)?,
            judge_delays: number("judge_delays", take("judge_delays")?)?,
            tau_rise: number("tau_rise", take("tau_rise")?)?,
            tau_fall: number("tau_fall", take("tau_fall")?)?,
            start_charge: number("start_charge", take("start_charge")?)?,
            doublings: count("doublings", take("doublings")?)?,
            ratios: ratios(take("ratios")?)?,
            limits: Limits {
                resolution: number("resolution", take("resolution")?)?,
                sweep_steps: count("sweep_steps", take("sweep_steps")?)?,
                edge_steps: count("edge_steps", take("edge_steps")?)?,
                charge_tolerance: number("charge_tolerance", take("charge_tolerance")?)?,
                charge_steps: count("charge_steps", take("charge_steps")?)?,
                scan_limit: count("scan_limit", take("scan_limit")?)?,
                scan_step: number("scan_step", take("scan_step")?)?,
            },
            tmax: number("tmax", take("tmax")?)?,
        };
        let code = take("code")?;
        if code != code_hash() {
            return fail(format!("{} was written by another version of the capture search", SEARCH));
        }
        if let Some(key) = found.keys().next() {
            return fail(format!("{}: unknown key {}", SEARCH, key));
        }
        if search.ratios.iter().any(|ratio| *ratio < 1.0) {
            return fail(format!("{}: window ratios {:?} must be at least 1", SEARCH, search.ratios));
        }
        if !(search.delay > 0.0 && search.ramp > 0.0 && search.tau_fall > search.tau_rise && search.tau_rise > 0.0) {
            return fail(format!("{}: delay {} s, ramp {} s and time constants {} s, {} s", SEARCH, search.delay, search.ramp, search.tau_rise, search.tau_fall));
        }
        Ok(search)
    }

    /// Whether the search checks the other previous value: a flop's search with windows.
    fn checks_other(&self) -> bool {
        self.flop && !self.ratios.is_empty()
    }

    /// The names that a finished search prints.
    pub fn names(&self) -> BTreeSet<String> {
        let mut names: BTreeSet<String> =
            ["q_sweep", "q_min", "q_uncaptured", "pw_min", "h_min", "early_min", "late_min", "previous", "both", "runs", "runs_sweep", "runs_min", "runs_windows", "trials"]
                .iter()
                .map(|name| name.to_string())
                .collect();
        if !self.ratios.is_empty() {
            names.insert("runs_alone".into());
        }
        if self.checks_other() {
            for name in ["other_captured", "other_window", "runs_other"] {
                names.insert(name.into());
            }
        }
        for index in 0..self.ratios.len() {
            for prefix in ["q", "w", "pw", "h", "spans", "early", "late"] {
                names.insert(format!("{}_r{}", prefix, index));
            }
        }
        names
    }

    fn quiet(&self) -> f64 {
        if self.data { self.vdd } else { 0.0 }
    }

    fn inactive(&self) -> f64 {
        if self.rising { 0.0 } else { self.vdd }
    }

    /// The driver's input level that holds D at `value`.
    fn drive(&self, value: bool) -> f64 {
        if value { 0.0 } else { self.vdd }
    }
}

/// D's pulse after a strike with the clock held inactive: width at vdd/2 (0 where D stays short of it),
/// how far D moved, and the time from the strike until D is back within the band for good.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Pulse {
    pub width: f64,
    pub height: f64,
    pub recovery: f64,
}

/// A pulse's crossings of vdd/2 and its width: a pulse crosses exactly twice, or not at all.
pub fn check_pulse(charge: f64, crossings: f64, width: f64) -> Result<()> {
    if crossings > 2.0 || crossings == 1.0 {
        return fail(format!("after a strike of {:e} C, D crosses vdd/2 {} times, where a pulse crosses twice or not at all", charge, crossings));
    }
    if !(width >= 0.0) {
        return fail(format!("D's pulse after {:e} C has a width of {:e} s", charge, width));
    }
    Ok(())
}

/// The lines that count how often a net crosses a level, into `name`.
pub fn crossing_lines(net: &str, level: f64, name: &str) -> Vec<String> {
    vec![
        format!("let crossing_side = v({}) gt {:e}", net, level),
        "let crossing_last = length(crossing_side) - 1".to_string(),
        "let crossing_before = crossing_last - 1".to_string(),
        "let crossing_steps = abs(crossing_side[1,$&crossing_last] - crossing_side[0,$&crossing_before])".to_string(),
        format!("let {} = mean(crossing_steps) * length(crossing_steps)", name),
    ]
}

/// A capture bench as the search drives it.
pub trait Rig: Bench {
    /// D's pulse after a strike of `charge`, with the clock at rest.
    fn pulse(&mut self, charge: f64) -> Result<Pulse>;
    /// Place the sampling edge so that the strike times before it cover the pulse of `charge` and two
    /// clock-to-Q delays more; the lead only grows, so every span found before stays inside them.
    fn cover(&mut self, charge: f64) -> Result<Pulse>;
    fn bounds(&self) -> Bounds;
    /// Store `previous` before the sampling edge of every capture run that follows.
    fn prepare(&mut self, previous: Previous) -> Result<()>;
    fn runs(&self) -> usize;
}

/// The runs of one session, with the sampling edge placed after the lead that the largest charge needs.
struct Capture<'a> {
    search: &'a Search,
    session: Session,
    runs: usize,
    lead: f64,
    previous: Previous,
    /// s, when the warm-up has settled; the earliest strike comes STRIKE_START after it
    quiet: f64,
}

impl Capture<'_> {
    fn edge(&self) -> f64 {
        self.quiet + STRIKE_START + self.lead
    }

    fn stop(&self) -> f64 {
        self.edge() + self.search.judge_delays * self.search.delay
    }

    fn strike_line(&self, charge: f64, at: f64) -> String {
        let search = self.search;
        let sign = if search.data { -1.0 } else { 1.0 };
        let peak = sign * charge / (search.tau_fall - search.tau_rise);
        format!("alter @i_strike[exp] = [ 0 {:e} {:e} {:e} {:e} {:e} ]", peak, at, search.tau_rise, at, search.tau_fall)
    }

    /// The flop's warm-up clock pulse high time.
    fn high(&self) -> f64 {
        2.0 * self.search.delay
    }

    /// When the warm-up pulse has fallen back to the inactive level.
    fn clock_low(&self) -> f64 {
        STRIKE_START + 2.0 * self.search.ramp + self.high()
    }

    /// The flop's warm-up edge, and D moved to its value after it where the stored value is its opposite.
    /// A latch's deck has neither source.
    fn warm_lines(&self, previous: Previous) -> Vec<String> {
        let search = self.search;
        let swing = if search.rising { search.vdd } else { -search.vdd };
        let rest = |level: f64| format!("alter @v_drive[pulse] = [ {} {} 0 1p 1p 1 2 ]", level, level);
        match previous {
            Previous::Transparent => Vec::new(),
            Previous::Same => vec![
                format!("alter @v_warm[pulse] = [ 0 {} {:e} {:e} {:e} {:e} 2 ]", swing, STRIKE_START, search.ramp, search.ramp, self.high()),
                rest(search.drive(search.data)),
            ],
            Previous::Opposite => vec![
                format!("alter @v_warm[pulse] = [ 0 {} {:e} {:e} {:e} {:e} 2 ]", swing, STRIKE_START, search.ramp, search.ramp, self.high()),
                format!(
                    "alter @v_drive[pulse] = [ {} {} {:e} {:e} {:e} 1 2 ]",
                    search.drive(!search.data),
                    search.drive(search.data),
                    STRIKE_START + search.ramp + search.delay,
                    search.ramp,
                    search.ramp
                ),
            ],
        }
    }

    /// A flop's sources at rest, for runs with no warm-up.
    fn rest_lines(&self) -> Vec<String> {
        let search = self.search;
        if !search.flop {
            return Vec::new();
        }
        let level = search.drive(search.data);
        vec!["alter @v_warm[pulse] = [ 0 0 0 1p 1p 1 2 ]".to_string(), format!("alter @v_drive[pulse] = [ {} {} 0 1p 1p 1 2 ]", level, level)]
    }

    /// Q's level with `previous` stored.
    fn held(&self, previous: Previous) -> f64 {
        let search = self.search;
        match previous {
            Previous::Opposite => search.vdd - search.quiet(),
            _ => search.quiet(),
        }
    }

    fn run_pulse(&mut self, charge: f64) -> Result<Pulse> {
        let search = self.search;
        let (quiet, vdd) = (search.quiet(), search.vdd);
        let inactive = search.inactive();
        let (away, back) = if search.data { ("fall", "rise") } else { ("rise", "fall") };
        let extreme = if search.data { "vecmin" } else { "vecmax" };
        let mut stop = STRIKE_START + 10.0 * search.tau_fall + 2.0 * search.delay;
        let mut reruns = 0;
        let height = loop {
            self.runs += 1;
            let mut lines = vec!["destroy all".to_string(), format!("alter @v_{}[pulse] = [ {} {} 0 1p 1p 1 2 ]", search.clock, inactive, inactive)];
            lines.extend(self.rest_lines());
            lines.extend([
                self.strike_line(charge, STRIKE_START),
                format!("tran 0.1p {:e} 0 {:e}", stop, search.tmax),
                format!("let d_extreme = {}(v({}))", extreme, search.data_net),
                format!("let d_last = v({})[length(v({})) - 1]", search.data_net, search.data_net),
                "let t_last = time[length(time) - 1]".to_string(),
            ]);
            let values = self.session.batch(&lines, &["d_extreme", "d_last", "t_last"])?;
            check_stop(values["t_last"], stop)?;
            let last = values["d_last"];
            if (last - quiet).abs() <= BAND * vdd {
                break (values["d_extreme"] - quiet).abs();
            }
            if reruns == PULSE_RERUNS {
                return fail(format!(
                    "after a strike of {:e} C, D is at {:.3} V at {:e} s, {} stop-time doublings, and not back within {} of vdd of {} V",
                    charge, last, stop, PULSE_RERUNS, BAND, quiet
                ));
            }
            reruns += 1;
            stop *= 2.0;
        };
        if height <= BAND * vdd {
            return Ok(Pulse { width: 0.0, height, recovery: 0.0 });
        }
        let band_level = if search.data { (1.0 - BAND) * vdd } else { BAND * vdd };
        let mut lines = vec![format!("meas tran d_back when v({})={:e} {}=LAST", search.data_net, band_level, back)];
        let mut names = vec!["d_back"];
        let crossed = height > 0.5 * vdd;
        if crossed {
            lines.push(format!("meas tran d_away when v({})={:e} {}=1", search.data_net, 0.5 * vdd, away));
            lines.push(format!("meas tran d_return when v({})={:e} {}=1", search.data_net, 0.5 * vdd, back));
            lines.extend(crossing_lines(&search.data_net, 0.5 * vdd, "d_crossings"));
            names.extend(["d_away", "d_return", "d_crossings"]);
        }
        let values = self.session.batch(&lines, &names)?;
        let width = if crossed { values["d_return"] - values["d_away"] } else { 0.0 };
        check_pulse(charge, if crossed { values["d_crossings"] } else { 0.0 }, width)?;
        Ok(Pulse { width, height, recovery: values["d_back"] - STRIKE_START })
    }
}

fn check_stop(last: f64, stop: f64) -> Result<()> {
    if (last - stop).abs() > 1e-13 {
        return fail(format!("the transient ended at {:e} s, not at its stop time {:e} s", last, stop));
    }
    Ok(())
}

fn check_start(clock: f64, inactive: f64, vdd: f64) -> Result<()> {
    if (clock - inactive).abs() > BAND * vdd {
        return fail(format!("the run starts with the clock at {:.3} V, not inactive at {} V", clock, inactive));
    }
    Ok(())
}

impl Bench for Capture<'_> {
    fn captured(&mut self, charge: f64, time: f64) -> Result<bool> {
        let search = self.search;
        let vdd = search.vdd;
        let at = self.edge() + time;
        if at < self.quiet + STRIKE_START - 1e-15 {
            return fail(format!("a strike at {:e} s from the edge would come before the run's earliest strike", time));
        }
        let (inactive, active) = if search.rising { (0.0, vdd) } else { (vdd, 0.0) };
        let stop = self.stop();
        self.runs += 1;
        let mut lines = vec![
            "destroy all".to_string(),
            format!(
                "alter @v_{}[pulse] = [ {} {} {:e} {:e} {:e} 1 2 ]",
                search.clock,
                inactive,
                active,
                self.edge() - search.ramp / 2.0,
                search.ramp,
                search.ramp
            ),
        ];
        lines.extend(self.warm_lines(self.previous));
        lines.extend([
            self.strike_line(charge, at),
            format!("tran 0.1p {:e} 0 {:e}", stop, search.tmax),
            format!("let q_judge = v({})[length(v({})) - 1]", search.out, search.out),
            format!("let clock_start = v({})[0]", search.clock),
        ]);
        let mut names = vec!["q_judge", "clock_start", "t_last"];
        if self.previous == Previous::Transparent {
            lines.push(format!("let data_start = v({})[0]", search.data_net));
            names.push("data_start");
        } else {
            // the warm-up has settled before the earliest strike
            for (name, net) in [("clock_quiet", &search.clock), ("data_quiet", &search.data_net), ("q_quiet", &search.out)] {
                lines.push(format!("meas tran {} find v({}) at={:e}", name, net, self.quiet));
                names.push(name);
            }
        }
        lines.push("let t_last = time[length(time) - 1]".to_string());
        let values = self.session.batch(&lines, &names)?;
        check_stop(values["t_last"], stop)?;
        check_start(values["clock_start"], inactive, vdd)?;
        if self.previous == Previous::Transparent {
            if (values["data_start"] - search.quiet()).abs() > BAND * vdd {
                return fail(format!("the run starts with D at {:.3} V, not at {} V", values["data_start"], search.quiet()));
            }
        } else {
            let held = self.held(self.previous);
            let settled = (values["clock_quiet"] - inactive).abs() <= BAND * vdd
                && (values["data_quiet"] - search.quiet()).abs() <= BAND * vdd
                && (values["q_quiet"] - held).abs() <= BAND * vdd;
            if !settled {
                return fail(format!(
                    "at {:e} s, after the warm-up, the clock is at {:.3} V, D at {:.3} V and Q at {:.3} V, where they should rest at {} V, {} V and {} V",
                    self.quiet, values["clock_quiet"], values["data_quiet"], values["q_quiet"], inactive, search.quiet(), held
                ));
            }
        }
        let judged = values["q_judge"];
        Ok(if search.data { judged < 0.5 * vdd } else { judged > 0.5 * vdd })
    }
}

impl Rig for Capture<'_> {
    fn pulse(&mut self, charge: f64) -> Result<Pulse> {
        self.run_pulse(charge)
    }

    fn cover(&mut self, charge: f64) -> Result<Pulse> {
        let pulse = self.run_pulse(charge)?;
        let lead = pulse.recovery + 2.0 * self.search.delay;
        if lead > self.lead {
            self.lead = lead;
        }
        Ok(pulse)
    }

    fn bounds(&self) -> Bounds {
        Bounds { first: -self.lead, last: self.search.delay }
    }

    fn prepare(&mut self, previous: Previous) -> Result<()> {
        let search = self.search;
        self.previous = previous;
        if previous == Previous::Transparent {
            if search.flop {
                return fail("a flop keeps a previous value, so its capture runs need a warm-up edge");
            }
            self.quiet = 0.0;
            return Ok(());
        }
        if !search.flop {
            return fail("a latch is transparent before its sampling edge, so it stores no previous value");
        }

        // the warm-up alone, with no strike and no sampling edge, until D and Q rest
        let vdd = search.vdd;
        let inactive = search.inactive();
        let held = self.held(previous);
        let mut stop = self.clock_low() + 2.0 * search.delay;
        for reruns in 0..=PULSE_RERUNS {
            self.runs += 1;
            let mut lines = vec!["destroy all".to_string(), format!("alter @v_{}[pulse] = [ {} {} 0 1p 1p 1 2 ]", search.clock, inactive, inactive)];
            lines.extend(self.warm_lines(previous));
            lines.extend([
                self.strike_line(0.0, STRIKE_START),
                format!("tran 0.1p {:e} 0 {:e}", stop, search.tmax),
                format!("let clock_start = v({})[0]", search.clock),
                format!("let d_last = v({})[length(v({})) - 1]", search.data_net, search.data_net),
                format!("let q_last = v({})[length(v({})) - 1]", search.out, search.out),
                "let t_last = time[length(time) - 1]".to_string(),
            ]);
            let values = self.session.batch(&lines, &["clock_start", "d_last", "q_last", "t_last"])?;
            check_stop(values["t_last"], stop)?;
            check_start(values["clock_start"], inactive, vdd)?;
            // D settles to half the band, so that every capture run finds it inside the band before the
            // earliest strike with room to spare
            let (d_last, q_last) = (values["d_last"], values["q_last"]);
            if (d_last - search.quiet()).abs() <= 0.5 * BAND * vdd && (q_last - held).abs() <= BAND * vdd {
                let mut quiet = self.clock_low();
                if previous == Previous::Opposite {
                    let (level, back) = if search.data { ((1.0 - 0.5 * BAND) * vdd, "rise") } else { (0.5 * BAND * vdd, "fall") };
                    let line = format!("meas tran d_settled when v({})={:e} {}=LAST", search.data_net, level, back);
                    quiet = quiet.max(self.session.batch(&[line], &["d_settled"])?["d_settled"]);
                }
                self.quiet = quiet;
                return Ok(());
            }
            if reruns == PULSE_RERUNS {
                return fail(format!(
                    "after the warm-up edge that stores the {} value, D is at {:.3} V and Q at {:.3} V at {:e} s, {} stop-time doublings, \
                     where they should rest within {} and {} of vdd of {} V and {} V",
                    previous.name(),
                    d_last,
                    q_last,
                    stop,
                    PULSE_RERUNS,
                    0.5 * BAND,
                    BAND,
                    search.quiet(),
                    held
                ));
            }
            stop *= 2.0;
        }
        unreachable!("the last rerun returns")
    }

    fn runs(&self) -> usize {
        self.runs
    }
}

/// Run the search of a written run folder and return its `name = value` lines.
pub fn run_folder(folder: &Path) -> Result<String> {
    let read = |name: &str| {
        std::fs::read_to_string(folder.join(name)).map_err(|error| Error(format!("{}: {}", folder.join(name).display(), error)))
    };
    let search = Search::parse(&read(SEARCH)?)?;
    let deck = read(crate::ngspice::DECK)?;
    let session = Session::start(folder, &deck, &[])?;
    let mut capture = Capture { search: &search, session, runs: 0, lead: 0.0, previous: Previous::Transparent, quiet: 0.0 };
    let found = find(&mut capture, &search)?;
    capture.session.finish()?;
    Ok(found)
}

/// One search with one previous value: the least captured charge and the windows above it.
struct Searched {
    previous: Previous,
    swept: f64,
    least: window::Minimum,
    at_least: Pulse,
    /// each window's charge and its one span
    windows: Vec<(f64, Span)>,
    pulses: Vec<Pulse>,
    runs_sweep: usize,
    runs_min: usize,
    runs_windows: usize,
    runs_alone: usize,
}

impl Searched {
    /// The window at the largest ratio, its charge and width.
    fn largest(&self, search: &Search) -> Option<(f64, Span)> {
        let at = search.ratios.iter().enumerate().max_by(|a, b| a.1.total_cmp(b.1))?.0;
        self.windows.get(at).copied()
    }
}

fn one<R: Rig>(rig: &mut R, search: &Search, previous: Previous) -> Result<Searched> {
    let limits = search.limits;
    let first_run = rig.runs();
    rig.prepare(previous)?;

    // A charge whose D pulse is wide enough to sweep for its span. The width grows only by about
    // tau_fall ln 2 a doubling, so half a clock-to-Q delay is a width that a few doublings reach.
    let mut charge = search.start_charge;
    let mut spans = Vec::new();
    for doubling in 0..=search.doublings {
        let pulse = rig.cover(charge)?;
        if pulse.width > 0.5 * search.delay {
            let bounds = rig.bounds();
            spans = window::sweep(rig, charge, &bounds, &limits)?;
            if !spans.is_empty() {
                break;
            }
        }
        if doubling == search.doublings {
            return fail(format!(
                "no strike up to {:e} C was captured at any strike time ({} doublings from {:e} C)",
                charge, search.doublings, search.start_charge
            ));
        }
        charge *= 2.0;
    }
    let swept = charge;
    let runs_sweep = rig.runs() - first_run;

    // the least captured charge, from the widest span of the sweep
    let widest = *spans.iter().max_by(|a, b| a.width().total_cmp(&b.width())).unwrap();
    let bounds = rig.bounds();
    let least = window::minimum(rig, swept, &widest, &bounds, &limits)?;
    let at_least = rig.pulse(least.charge)?;
    let runs_min = rig.runs() - first_run - runs_sweep;
    let mut searched = Searched { previous, swept, least, at_least, windows: Vec::new(), pulses: Vec::new(), runs_sweep, runs_min, runs_windows: 0, runs_alone: 0 };
    if search.ratios.is_empty() {
        return Ok(searched);
    }

    // windows at multiples of it, the edge placed for the largest
    let charges: Vec<f64> = search.ratios.iter().map(|ratio| ratio * least.charge).collect();
    let largest = charges.iter().copied().fold(least.charge, f64::max);
    rig.cover(largest)?;
    let bounds = rig.bounds();
    for (charge, spans) in window::windows(rig, &charges, (least.charge, &least.span), &bounds, &limits)? {
        let [span] = spans.as_slice() else {
            return fail(format!("charge {:e} C: tracking from the least captured charge gives {} spans, where a window holds one", charge, spans.len()));
        };
        searched.windows.push((charge, *span));
    }
    for (charge, _) in &searched.windows {
        searched.pulses.push(rig.pulse(*charge)?);
    }
    searched.runs_windows = rig.runs() - first_run - runs_sweep - runs_min;

    // the tracked span must be the only one at the largest ratio
    let (charge, span) = searched.largest(search).expect("the search has ratios");
    searched.runs_alone = window::alone(rig, charge, &span, &bounds, &limits)?;
    Ok(searched)
}

/// The other previous value at the first search's least captured charge and largest window.
struct Other {
    captured: Option<f64>,
    window: f64,
    runs: usize,
}

fn other<R: Rig>(rig: &mut R, search: &Search, first: &Searched) -> Result<Other> {
    let limits = search.limits;
    let start = rig.runs();
    rig.prepare(Previous::Same)?;
    let bounds = rig.bounds();

    // captured anywhere within the least charge's span and the margin either side
    let span = first.least.span;
    let (from, to) = ((span.early - OTHER_MARGIN).max(bounds.first), (span.late + OTHER_MARGIN).min(bounds.last));
    let steps = ((to - from) / limits.resolution).ceil() as usize;
    let times: Vec<f64> = (0..=steps).map(|step| (from + step as f64 * limits.resolution).min(to)).collect();
    let captured = window::first_captured(rig, first.least.charge, &times)?;

    // its window at the largest ratio, from a sweep of its own
    let (charge, _) = first.largest(search).expect("the search has ratios");
    let window: f64 = window::sweep(rig, charge, &bounds, &limits)?.iter().map(Span::width).sum();
    Ok(Other { captured, window, runs: rig.runs() - start })
}

/// The worse of two searches: the lower least captured charge with a window at the largest ratio no
/// narrower, or, where the charges agree within the bisection's tolerance, the wider window. Windows agree
/// within two resolutions, one for each edge.
fn worse(search: &Search, first: Searched, second: Searched) -> Result<Searched> {
    let limits = search.limits;
    let width = |searched: &Searched| searched.largest(search).map(|(_, span)| span.width()).unwrap_or(0.0);
    let (first_width, second_width) = (width(&first), width(&second));
    let (first_charge, second_charge) = (first.least.charge, second.least.charge);
    if (first_charge - second_charge).abs() <= limits.charge_tolerance * first_charge.max(second_charge) {
        return Ok(if second_width > first_width { second } else { first });
    }
    let slack = 2.0 * limits.resolution;
    let (lower, higher) = if second_charge < first_charge { (second, first) } else { (first, second) };
    if width(&lower) + slack >= width(&higher) {
        return Ok(lower);
    }
    fail(format!(
        "neither previous value is the worse: with Q {} the least captured charge is {:e} C and the largest window {:e} s, with Q {} {:e} C and {:e} s",
        lower.previous.name(),
        lower.least.charge,
        width(&lower),
        higher.previous.name(),
        higher.least.charge,
        width(&higher)
    ))
}

/// The whole search of one run folder, with the flop's other previous value checked at the least captured
/// charge and the largest window, and searched too where it is the worse.
pub fn find<R: Rig>(rig: &mut R, search: &Search) -> Result<String> {
    let primary = if search.flop { Previous::Opposite } else { Previous::Transparent };
    let first = one(rig, search, primary)?;
    let mut text = String::new();
    let mut put = |name: &str, value: f64| {
        let _ = writeln!(text, "{} = {:.10e}", name, value);
    };
    let mut both = false;
    let chosen = if search.checks_other() {
        let checked = other(rig, search, &first)?;
        let width = first.largest(search).map(|(_, span)| span.width()).unwrap_or(0.0);
        put("other_captured", checked.captured.is_some() as u8 as f64);
        put("other_window", checked.window);
        put("runs_other", checked.runs as f64);
        if checked.captured.is_some() || checked.window > width + 2.0 * search.limits.resolution {
            both = true;
            let second = one(rig, search, Previous::Same)?;
            worse(search, first, second)?
        } else {
            first
        }
    } else {
        first
    };

    put("q_sweep", chosen.swept);
    put("q_min", chosen.least.charge);
    put("q_uncaptured", chosen.least.uncaptured);
    put("pw_min", chosen.at_least.width);
    put("h_min", chosen.at_least.height);
    put("early_min", chosen.least.span.early);
    put("late_min", chosen.least.span.late);
    put("trials", chosen.least.trials as f64);
    put("previous", chosen.previous.code());
    put("both", both as u8 as f64);
    for (index, ((charge, span), pulse)) in chosen.windows.iter().zip(&chosen.pulses).enumerate() {
        put(&format!("q_r{}", index), *charge);
        put(&format!("w_r{}", index), span.width());
        put(&format!("spans_r{}", index), 1.0);
        put(&format!("early_r{}", index), span.early);
        put(&format!("late_r{}", index), span.late);
        put(&format!("pw_r{}", index), pulse.width);
        put(&format!("h_r{}", index), pulse.height);
    }
    put("runs", rig.runs() as f64);
    put("runs_sweep", chosen.runs_sweep as f64);
    put("runs_min", chosen.runs_min as f64);
    put("runs_windows", chosen.runs_windows as f64);
    if !search.ratios.is_empty() {
        put("runs_alone", chosen.runs_alone as f64);
    }
    Ok(text)
}

/// The driver's input and the clock. A flop's clock is the sampling edge in series with its warm-up pulse,
/// and its driver's input can move D after the warm-up edge; feqcrit sets both with alter before each run.
fn sources(search: &Search) -> String {
    let drive = search.drive(search.data);
    let inactive = search.inactive();
    if search.flop {
        format!(
            "v_drive drive 0 pulse({} {} 0 1p 1p 1 2)\nv_{} {} warm pulse({} {} 0 1p 1p 1 2)\nv_warm warm 0 pulse(0 0 0 1p 1p 1 2)",
            drive, drive, search.clock, search.clock, inactive, inactive
        )
    } else {
        format!("v_drive drive 0 {}\nv_{} {} 0 pulse({} {} 0 1p 1p 1 2)", drive, search.clock, search.clock, inactive, inactive)
    }
}

/// The run folder of one capture search: `cell` with D driven by `driver` (inv_1) and `extra` farads
/// added on D, so that the net holds `load` farads in all.
#[allow(clippy::too_many_arguments)]
pub fn job(
    cell: &crate::cell::Cell,
    driver: &crate::cell::Cell,
    corner: &crate::config::Corner,
    search: &Search,
    load: f64,
    extra: f64,
    out_load: f64,
    header: &str,
    folder: &Path,
) -> Result<crate::ngspice::Run> {
    use crate::cell;
    use crate::deck::{fields, number};
    let data_pin = match (&cell.flop, &cell.latch) {
        (Some(flop), _) => flop.data_in.clone(),
        (None, Some(latch)) => latch.data_in.clone(),
        (None, None) => return fail(format!("{} is no latch or flop, so it has no capture bench", cell.name)),
    };
    if !(extra >= 0.0) {
        return fail(format!("{}: a load of {:e} F lies below the D pin's own capacitance", cell.name, load));
    }
    let [driver_in] = driver.inputs.as_slice() else {
        return fail(format!("{} drives D and must have one input", driver.name));
    };
    let mut renamed = std::collections::BTreeMap::new();
    renamed.insert(driver_in.clone(), "drive".to_string());
    renamed.insert(driver.outputs[0].clone(), search.data_net.clone());
    let vdd = search.vdd;
    let deck = crate::deck::render(
        "capture.sp",
        &fields([
            ("cell", cell.name.clone()),
            ("corner", corner.name.clone()),
            ("data", (if search.data { vdd } else { 0.0 }).to_string()),
            ("load", number(load)),
            ("supplies", cell::supply_lines(&[cell, driver], vdd)),
            ("sources", sources(search)),
            ("driver_ports", cell::connections(driver, &driver.name, &[], &renamed)),
            ("data_net", search.data_net.clone()),
            ("extra", number(extra)),
            ("ports", cell::connections(cell, &cell.name, &[], &std::collections::BTreeMap::from([(data_pin, search.data_net.clone())]))),
            ("out", search.out.clone()),
            ("out_load", number(out_load)),
            ("tau_rise", number(search.tau_rise)),
            ("tau_fall", number(search.tau_fall)),
        ]),
    )?;
    let netlists = format!("{}\n{}", cell.netlist.text(), driver.netlist.text());
    Ok(crate::ngspice::Run {
        label: format!("capture {} d{} {:.4} fF", crate::set::probe::short(&cell.name), search.data as u8, load * 1e15),
        folder: folder.to_path_buf(),
        deck,
        files: vec![("header.spice".into(), header.to_string()), ("cells.spice".into(), netlists), (SEARCH.into(), search.text())],
        expect: search.names(),
    })
}

/// One window of a finished search: at `ratio` times the least captured charge.
#[derive(Debug, Clone, PartialEq)]
pub struct WindowPoint {
    pub ratio: f64,
    pub charge: f64,
    pub window: f64,
    pub spans: usize,
    pub early: f64,
    pub late: f64,
    pub width: f64,
    pub height: f64,
}

/// What one search found, in C, s and V.
#[derive(Debug, Clone, PartialEq)]
pub struct Found {
    pub previous: Previous,
    /// both previous values were searched, the other having failed its check
    pub both: bool,
    pub least: f64,
    pub uncaptured: f64,
    pub width: f64,
    pub height: f64,
    pub early: f64,
    pub late: f64,
    pub windows: Vec<WindowPoint>,
    pub runs: usize,
}

pub fn read(search: &Search, values: &crate::ngspice::Values) -> Result<Found> {
    use crate::ngspice::{count, get};
    let least = get(values, "q_min")?;
    let uncaptured = get(values, "q_uncaptured")?;
    if !(least > 0.0 && uncaptured > 0.0 && uncaptured < least) {
        return fail(format!("the least captured charge {:e} C lies at or below the greatest uncaptured one {:e} C", least, uncaptured));
    }
    if least - uncaptured > search.limits.charge_tolerance * least * (1.0 + 1e-9) {
        return fail(format!("the charge bracket {:e} C to {:e} C is wider than {} of its top", uncaptured, least, search.limits.charge_tolerance));
    }
    let (early, late) = (get(values, "early_min")?, get(values, "late_min")?);
    if !(late >= early) {
        return fail(format!("the span at the least charge runs from {:e} s to {:e} s", early, late));
    }
    let mut windows = Vec::new();
    for (index, ratio) in search.ratios.iter().enumerate() {
        let value = |prefix: &str| get(values, &format!("{}_r{}", prefix, index));
        let point = WindowPoint {
            ratio: *ratio,
            charge: value("q")?,
            window: value("w")?,
            spans: count(values, &format!("spans_r{}", index))?,
            early: value("early")?,
            late: value("late")?,
            width: value("pw")?,
            height: value("h")?,
        };
        if (point.charge / (ratio * least) - 1.0).abs() > 1e-6 {
            return fail(format!("window {} was struck with {:e} C, not {} times {:e} C", index, point.charge, ratio, least));
        }
        if point.spans != 1 || !(point.window > 0.0) || !(point.late - point.early >= point.window - 1e-15) {
            return fail(format!("window {} at {:e} C: {} spans of {:e} s in all from {:e} s to {:e} s", index, point.charge, point.spans, point.window, point.early, point.late));
        }
        if !(point.width >= 0.0 && point.height >= 0.0) {
            return fail(format!("window {} at {:e} C: D's pulse is {:e} s wide and {} V high", index, point.charge, point.width, point.height));
        }
        windows.push(point);
    }
    let width = get(values, "pw_min")?;
    if !(width >= 0.0) {
        return fail(format!("D's pulse at the least captured charge is {:e} s wide", width));
    }
    let previous = Previous::of_code(get(values, "previous")?)?;
    let expected = if search.flop { [Previous::Opposite, Previous::Same].as_slice() } else { [Previous::Transparent].as_slice() };
    if !expected.contains(&previous) {
        return fail(format!("a {} search wrote the previous value {}", if search.flop { "flop's" } else { "latch's" }, previous.name()));
    }
    let both = match get(values, "both")? {
        0.0 => false,
        1.0 if search.checks_other() => true,
        other => return fail(format!("both = {} where the search {} the other previous value", other, if search.checks_other() { "checks" } else { "never checks" })),
    };
    if previous == Previous::Same && !both {
        return fail("the search wrote Q at D before the edge without searching both previous values");
    }
    Ok(Found { previous, both, least, uncaptured, width, height: get(values, "h_min")?, early, late, windows, runs: count(values, "runs")? })
}

/// A search of dfxtp_1 with D at 1 at the bench's usual settings, for tests.
#[cfg(test)]
pub fn example(ratios: Vec<f64>) -> Search {
    Search {
        vdd: 1.8,
        data: true,
        clock: "clk".into(),
        data_net: "d".into(),
        out: "q".into(),
        rising: true,
        flop: true,
        ramp: 33e-12,
        delay: 290e-12,
        judge_delays: 4.0,
        tau_rise: 5e-12,
        tau_fall: 50e-12,
        start_charge: 3.3e-15,
        doublings: 8,
        ratios,
        limits: Limits { resolution: 1e-12, sweep_steps: 64, edge_steps: 16, charge_tolerance: 0.01, charge_steps: 12, scan_limit: 400, scan_step: 4e-12 },
        tmax: 2e-12,
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ngspice::Values;

    fn search() -> Search {
        example(vec![1.1, 1.5, 2.0])
    }

    /// A finished search whose every value is its own.
    fn values() -> Values {
        let mut values = Values::new();
        for (name, value) in [
            ("q_sweep", 50e-15),
            ("q_min", 22.6e-15),
            ("q_uncaptured", 22.5e-15),
            ("pw_min", 123e-12),
            ("h_min", 2.47),
            ("early_min", -127e-12),
            ("late_min", -119e-12),
            ("runs", 341.0),
            ("runs_sweep", 81.0),
            ("runs_min", 149.0),
            ("runs_windows", 106.0),
            ("runs_alone", 52.0),
            ("trials", 8.0),
            ("previous", 0.0),
            ("both", 0.0),
            ("other_captured", 0.0),
            ("other_window", 150e-12),
            ("runs_other", 120.0),
        ] {
            values.insert(name.into(), value);
        }
        for (index, ratio) in [1.1, 1.5, 2.0].iter().enumerate() {
            let shift = index as f64;
            values.insert(format!("q_r{}", index), ratio * 22.6e-15);
            values.insert(format!("w_r{}", index), (86.0 + 40.0 * shift) * 1e-12);
            values.insert(format!("spans_r{}", index), 1.0);
            values.insert(format!("early_r{}", index), (-149.0 - 30.0 * shift) * 1e-12);
            values.insert(format!("late_r{}", index), (-63.0 + 10.0 * shift) * 1e-12);
            values.insert(format!("pw_r{}", index), (130.0 + 15.0 * shift) * 1e-12);
            values.insert(format!("h_r{}", index), 2.6 + 0.1 * shift);
        }
        values
    }

    #[test]
    fn settings_round_trip_and_garbled_ones_fail() {
        let written = search().text();
        assert_eq!(Search::parse(&written).unwrap(), search());
        assert_eq!(search().names(), values().keys().cloned().collect());

        let missing = written.lines().filter(|line| !line.starts_with("delay ")).collect::<Vec<_>>().join("\n");
        assert!(Search::parse(&missing).unwrap_err().to_string().contains("no delay"));
        let twice = format!("{}delay = 1e-10\n", written);
        assert!(Search::parse(&twice).unwrap_err().to_string().contains("twice"));
        for (from, to) in [("data = 1", "data = 2"), ("doublings = 8", "doublings = -8"), ("vdd = 1.8e0", "vdd = nan"), ("ramp = 3.3e-11", "ramp 3.3e-11")] {
            assert!(written.contains(from), "{}", from);
            assert!(Search::parse(&written.replace(from, to)).is_err(), "{}", to);
        }
        let other = written.lines().map(|line| if line.starts_with("code = ") { "code = 0".to_string() } else { line.to_string() }).collect::<Vec<_>>().join("\n");
        assert!(Search::parse(&other).unwrap_err().to_string().contains("another version"));
        assert!(Search::parse(&format!("{}colour = red\n", written)).unwrap_err().to_string().contains("unknown key colour"));
    }

    #[test]
    fn a_finished_search_reads_back() {
        let found = read(&search(), &values()).unwrap();
        assert_eq!(found.least, 22.6e-15);
        assert_eq!(found.windows.len(), 3);
        assert_eq!(found.windows[2].window, 166e-12);
        assert_eq!(found.windows[1].early, -179e-12);
        assert_eq!(found.runs, 341);
        assert_eq!((found.previous, found.both), (Previous::Opposite, false));

        // both searched, the other written; a latch's search names no other value
        let mut other = values();
        other.insert("previous".into(), 1.0);
        other.insert("both".into(), 1.0);
        assert_eq!(read(&search(), &other).unwrap().previous, Previous::Same);
        let latch = Search { flop: false, rising: false, ..search() };
        let names = latch.names();
        assert!(!names.contains("other_window") && names.contains("runs_alone"), "{:?}", names);
        let mut transparent = values();
        transparent.insert("previous".into(), 2.0);
        assert_eq!(read(&latch, &transparent).unwrap().previous, Previous::Transparent);
        transparent.insert("both".into(), 1.0);
        assert!(read(&latch, &transparent).unwrap_err().to_string().contains("never checks"));
        assert!(read(&latch, &values()).unwrap_err().to_string().contains("latch's search wrote the previous value opposite"));

        // the least charge alone, with no windows
        let alone = Search { ratios: Vec::new(), ..search() };
        assert!(!alone.names().iter().any(|name| name.ends_with("_r0") || name == "runs_alone" || name == "other_window"));
        assert_eq!(Search::parse(&alone.text()).unwrap(), alone);
        assert!(alone.text().contains("ratios = none\n"));
    }

    #[test]
    fn a_garbled_or_missing_result_fails() {
        for name in ["q_min", "w_r2", "spans_r0", "pw_min"] {
            let mut garbled = values();
            garbled.remove(name);
            assert!(read(&search(), &garbled).unwrap_err().to_string().contains(&format!("no value {}", name)), "{}", name);
        }
        for (name, value, words) in [
            ("q_uncaptured", 22.6e-15, "at or below"),
            ("q_uncaptured", 22.3e-15, "wider than"),
            ("q_r1", 1.4 * 22.6e-15, "not 1.5 times"),
            ("spans_r1", 0.0, "0 spans"),
            ("spans_r1", 2.0, "2 spans"),
            ("previous", 2.0, "previous value transparent"),
            ("previous", 0.5, "no previous value"),
            ("previous", 1.0, "without searching both"),
            ("both", 2.0, "both = 2"),
            ("spans_r1", 1.5, "not a count"),
            ("w_r0", 200e-12, "spans of"),
            ("late_min", -130e-12, "span at the least charge"),
            ("pw_r2", -1e-12, "wide"),
        ] {
            let mut garbled = values();
            garbled.insert(name.into(), value);
            let message = read(&search(), &garbled).unwrap_err().to_string();
            assert!(message.contains(words), "{} = {}: {}", name, value, message);
        }
    }

    /// A capture bench in closed form, fC and ps. The span of a previous value opens above its least
    /// charge around a point 100 ps before the edge, `spread` ps early for each unit of the square root of the
    /// charge's excess; a second span may open at the same charge 600 ps before the edge.
    struct Oracle {
        flop: bool,
        previous: Option<Previous>,
        lead: f64,
        runs: usize,
        opposite: (f64, f64),
        same: (f64, f64),
        /// ps by which the span with Q at D is moved
        offset: f64,
        second: bool,
    }

    impl Oracle {
        fn new(flop: bool, opposite: (f64, f64), same: (f64, f64)) -> Self {
            Oracle { flop, previous: None, lead: 0.0, runs: 0, opposite, same, offset: 0.0, second: false }
        }

        fn spans(&self, charge: f64) -> Vec<(f64, f64)> {
            let (least, spread, offset) = match self.previous {
                Some(Previous::Same) => (self.same.0, self.same.1, self.offset),
                _ => (self.opposite.0, self.opposite.1, 0.0),
            };
            if charge < least * 1e-15 {
                return Vec::new();
            }
            let opening = ((charge * 1e15 - least) / least).sqrt();
            let point = -100.0 + offset;
            let mut spans = vec![((point - spread * opening) * 1e-12, (point + 2.0 * opening) * 1e-12)];
            if self.second {
                spans.push(((-600.0 - 20.0 * opening) * 1e-12, (-600.0 + 20.0 * opening) * 1e-12));
            }
            spans
        }
    }

    impl Bench for Oracle {
        fn captured(&mut self, charge: f64, time: f64) -> Result<bool> {
            self.runs += 1;
            if self.previous.is_none() {
                return fail("a capture run before the previous value was set");
            }
            Ok(self.spans(charge).iter().any(|(early, late)| *early <= time && time <= *late))
        }
    }

    impl Rig for Oracle {
        fn pulse(&mut self, charge: f64) -> Result<Pulse> {
            self.runs += 1;
            let width = 50e-12 * (charge * 1e15).ln().max(0.0);
            Ok(Pulse { width, height: 2.5, recovery: width + 100e-12 })
        }

        fn cover(&mut self, charge: f64) -> Result<Pulse> {
            let pulse = self.pulse(charge)?;
            self.lead = self.lead.max(pulse.recovery + 2.0 * 290e-12);
            Ok(pulse)
        }

        fn bounds(&self) -> Bounds {
            Bounds { first: -self.lead, last: 290e-12 }
        }

        fn prepare(&mut self, previous: Previous) -> Result<()> {
            if self.flop == (previous == Previous::Transparent) {
                return fail(format!("a {} value on a {}", previous.name(), if self.flop { "flop" } else { "latch" }));
            }
            self.previous = Some(previous);
            Ok(())
        }

        fn runs(&self) -> usize {
            self.runs
        }
    }

    fn searched_by(oracle: &mut Oracle, search: &Search) -> Result<Found> {
        let text = find(oracle, search)?;
        let values = crate::ngspice::read_values(&text, &search.names())?;
        read(search, &values)
    }

    #[test]
    fn one_span_passes_and_a_second_span_fails_the_search() {
        let mut one = Oracle::new(true, (8.0, 60.0), (8.5, 55.0));
        let found = searched_by(&mut one, &search()).unwrap();
        assert!(found.least >= 8e-15 && found.least <= 8.1e-15, "{:e}", found.least);
        assert_eq!((found.previous, found.both), (Previous::Opposite, false));
        assert!(found.windows.iter().all(|point| point.spans == 1));

        let mut two = Oracle { second: true, ..Oracle::new(true, (8.0, 60.0), (8.5, 55.0)) };
        let text = found_error(&mut two, &search());
        assert!(text.contains("more than one span"), "{}", text);
    }

    fn found_error(oracle: &mut Oracle, search: &Search) -> String {
        find(oracle, search).unwrap_err().to_string()
    }

    #[test]
    fn a_worse_other_previous_value_is_searched_and_written() {
        // held at D the flop needs less charge and opens wider: both are searched, and that one written
        let mut worse = Oracle::new(true, (8.0, 60.0), (7.0, 70.0));
        let found = searched_by(&mut worse, &search()).unwrap();
        assert_eq!((found.previous, found.both), (Previous::Same, true));
        assert!(found.least >= 7e-15 && found.least <= 7.1e-15, "{:e}", found.least);

        // with the two the other way round the opposite is written, and the other only checked
        let mut swapped = Oracle::new(true, (7.0, 70.0), (8.0, 60.0));
        let found = found_of(&mut swapped);
        assert_eq!((found.previous, found.both), (Previous::Opposite, false));

        // equal charges: the wider window wins in either order
        let mut wider = Oracle::new(true, (8.0, 60.0), (8.0, 75.0));
        assert_eq!(found_of(&mut wider).previous, Previous::Same);
        let mut narrower = Oracle::new(true, (8.0, 75.0), (8.0, 60.0));
        assert_eq!(found_of(&mut narrower).previous, Previous::Opposite);

        // less charge but a narrower window: neither is the worse, and the job fails
        let mut mixed = Oracle::new(true, (8.0, 60.0), (7.0, 30.0));
        let text = found_error(&mut mixed, &search());
        assert!(text.contains("neither previous value is the worse"), "{}", text);

        // a latch has no previous value to check
        let latch = Search { flop: false, rising: false, ..search() };
        let mut transparent = Oracle::new(false, (8.0, 60.0), (1.0, 200.0));
        let found = searched_by(&mut transparent, &latch).unwrap();
        assert_eq!((found.previous, found.both), (Previous::Transparent, false));
    }

    fn found_of(oracle: &mut Oracle) -> Found {
        searched_by(oracle, &search()).unwrap()
    }

    #[test]
    fn the_other_previous_value_just_past_the_margin_is_not_captured() {
        // the span with Q at D, at the least charge of the search with Q opposite, placed just past and
        // just inside the margin after that search's span
        for (past, captured) in [(0.5, false), (-0.5, true)] {
            let mut oracle = Oracle::new(true, (8.0, 60.0), (7.9, 10.0));
            let first = one(&mut oracle, &search(), Previous::Opposite).unwrap();
            let charge = first.least.charge * 1e15;
            let opening = ((charge - 7.9) / 7.9).sqrt();
            let early = (first.least.span.late + OTHER_MARGIN) * 1e12 + past;
            oracle.offset = early + 100.0 + 10.0 * opening;
            let checked = other(&mut oracle, &search(), &first).unwrap();
            assert_eq!(checked.captured.is_some(), captured, "{} ps past: {:?}", past, checked.captured);
        }
    }

    #[test]
    fn a_pulse_crosses_twice_or_not_at_all() {
        check_pulse(1e-15, 2.0, 1e-12).unwrap();
        check_pulse(1e-15, 0.0, 0.0).unwrap();
        for (crossings, width, words) in [(3.0, 1e-12, "3 times"), (1.0, 1e-12, "1 times"), (2.0, -1e-15, "width of")] {
            let text = check_pulse(1e-15, crossings, width).unwrap_err().to_string();
            assert!(text.contains(words), "{}", text);
        }
    }

}
