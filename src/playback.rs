//! Replays the written sidecar at loads that the tables never held, in decks written here and not from
//! decks/, on signoff's own netlist and model header.

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::Path;

use crate::config::Config;
use crate::error::{fail, Error, Result};
use crate::jobs;
use crate::logic;
use crate::netlist::Subckt;
use crate::ngspice::{self, Values};
use crate::pending;
use crate::sidecar::{self, Qcrit, QcritRow};
use crate::table::{self, Interpolation};

pub mod capture;
pub mod replay;

/// What one replayed point checks.
#[derive(Debug, Clone, PartialEq)]
pub enum Check {
    /// a fresh bisection at an unseen load against the interpolated table
    Interpolated { expected_fc: f64 },
    /// between a charge and a none: the critical charge is at least the charge
    AtLeast { floor_fc: f64 },
    /// a none: no upset at the charge that the table tried
    NoUpsetAt { charge_fc: f64 },
    /// between two nones: no upset up to the limit
    NoUpsetUpTo { charge_fc: f64 },
    /// a masked case: the output keeps its level with the node forced past the other rail
    Masked,
}

/// What the written table calls for: a point in an interval between two rows, at a none row, or a masked case.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Target {
    Interval(usize),
    NoneRow(usize),
    Masked,
}

#[derive(Debug, Clone)]
pub struct Point {
    pub case: usize,
    pub target: Target,
    pub load_pf: f64,
    pub check: Check,
}

/// One (state, node, polarity) of the written table, with its rows in load order.
#[derive(Debug, Clone)]
pub struct CaseRows {
    pub when: String,
    pub node: String,
    pub polarity: String,
    pub interpolation: Interpolation,
    pub rows: Vec<QcritRow>,
}

/// The targets that the written rows call for, counted from the rows alone.
pub fn expected(cases: &[CaseRows]) -> BTreeSet<(usize, Target)> {
    let mut found = BTreeSet::new();
    for (index, case) in cases.iter().enumerate() {
        if case.rows.iter().all(|row| row.qcrit == Qcrit::Masked) {
            found.insert((index, Target::Masked));
            continue;
        }
        for interval in 0..case.rows.len() - 1 {
            found.insert((index, Target::Interval(interval)));
        }
        for (at, row) in case.rows.iter().enumerate() {
            if row.qcrit == Qcrit::NoUpset {
                found.insert((index, Target::NoneRow(at)));
            }
        }
    }
    found
}

pub fn group(rows: &[QcritRow], cell: &str) -> Result<Vec<CaseRows>> {
    let mut cases: Vec<CaseRows> = Vec::new();
    for row in rows.iter().filter(|row| row.cell == cell) {
        match cases.iter_mut().find(|case| case.when == row.when && case.node == row.node && case.polarity == row.polarity) {
            Some(case) => case.rows.push(row.clone()),
            None => cases.push(CaseRows {
                when: row.when.clone(),
                node: row.node.clone(),
                polarity: row.polarity.clone(),
                interpolation: row.interpolation,
                rows: vec![row.clone()],
            }),
        }
    }
    if cases.is_empty() {
        return fail(format!("the written table holds no row of {}", cell));
    }
    for case in &mut cases {
        case.rows.sort_by(|a, b| a.load_pf.total_cmp(&b.load_pf));
        if case.rows.len() < 2 || case.rows.windows(2).any(|pair| pair[0].load_pf == pair[1].load_pf) {
            return fail(format!("{} {}/{}/{}: needs two or more distinct loads", cell, case.when, case.node, case.polarity));
        }
        if case.rows.iter().any(|row| row.interpolation != case.interpolation) {
            return fail(format!("{} {}/{}/{}: its rows name more than one interpolation", cell, case.when, case.node, case.polarity));
        }
    }
    Ok(cases)
}

fn limit_of(row: &QcritRow) -> Result<f64> {
    let words: Vec<&str> = row.note.split_whitespace().collect();
    match words.as_slice() {
        ["no", "upset", "up", "to", value, "fC"] => value.parse().map_err(|_| Error(format!("'{}' has no charge", row.note))),
        _ => fail(format!("a none row must note the charge it tried, not '{}'", row.note)),
    }
}

/// The points that replay a case: one third into each interval, the last included, and each none on the grid.
pub fn plan(cases: &[CaseRows]) -> Result<Vec<Point>> {
    let mut points = Vec::new();
    for (index, case) in cases.iter().enumerate() {
        let kinds: BTreeSet<&str> = case
            .rows
            .iter()
            .map(|row| match row.qcrit {
                Qcrit::Masked => "masked",
                _ => "simulated",
            })
            .collect();
        if kinds.len() > 1 {
            return fail(format!("{}/{}/{}: masked at some loads only", case.when, case.node, case.polarity));
        }
        if kinds.contains("masked") {
            // a DC test, so any load of the case serves; the last one is clear of the next stage's input
            let load_pf = case.rows[case.rows.len() - 1].load_pf;
            points.push(Point { case: index, target: Target::Masked, load_pf, check: Check::Masked });
            continue;
        }
        for (at, row) in case.rows.iter().enumerate() {
            if row.qcrit == Qcrit::NoUpset {
                let check = Check::NoUpsetAt { charge_fc: limit_of(row)? };
                points.push(Point { case: index, target: Target::NoneRow(at), load_pf: row.load_pf, check });
            }
        }
        for (at, pair) in case.rows.windows(2).enumerate() {
            let load_pf = table::third(pair[0].load_pf, pair[1].load_pf);
            let check = match (pair[0].qcrit, pair[1].qcrit) {
                (Qcrit::Charge(low), Qcrit::Charge(high)) => Check::Interpolated {
                    expected_fc: case.interpolation.at(&[pair[0].load_pf, pair[1].load_pf], &[low, high], load_pf)?,
                },
                (Qcrit::Charge(low), Qcrit::NoUpset) => Check::AtLeast { floor_fc: low },
                (Qcrit::NoUpset, Qcrit::NoUpset) => Check::NoUpsetUpTo { charge_fc: limit_of(&pair[0])?.min(limit_of(&pair[1])?) },
                _ => return fail(format!("{}/{}/{}: an upset above a none load", case.when, case.node, case.polarity)),
            };
            points.push(Point { case: index, target: Target::Interval(at), load_pf, check });
        }
    }
    Ok(points)
}

/// Error of one point as a share of its bound; `fresh_fc` is None where the fresh run saw no upset up to `limit_fc`.
pub fn judge(check: &Check, fresh_fc: Option<f64>, limit_fc: f64, percent: f64, absolute_fc: f64) -> f64 {
    let bound = |value: f64| (percent / 100.0 * value.abs()).max(absolute_fc);
    match (check, fresh_fc) {
        (Check::Interpolated { expected_fc }, Some(fresh)) => (expected_fc - fresh).abs() / bound(fresh),
        (Check::Interpolated { expected_fc }, None) => ((limit_fc - expected_fc) / bound(*expected_fc)).max(1.0 + f64::EPSILON),
        (Check::AtLeast { floor_fc }, Some(fresh)) => ((floor_fc - fresh) / bound(fresh)).max(0.0),
        (Check::AtLeast { .. }, None) => 0.0,
        (Check::NoUpsetAt { charge_fc } | Check::NoUpsetUpTo { charge_fc }, Some(fresh)) => {
            // an upset where the table says none: by how far the fresh charge lies under the charge tried
            ((charge_fc - fresh) / bound(fresh)).max(1.0 + f64::EPSILON)
        }
        (Check::NoUpsetAt { .. } | Check::NoUpsetUpTo { .. }, None) => 0.0,
        (Check::Masked, _) => 0.0,
    }
}

/// The capacitance of a pin in a Liberty file, in pF.
pub fn liberty_capacitance(text: &str, cell: &str, pin: &str) -> Result<f64> {
    let header = format!("cell (\"{}\")", cell);
    let start = text.find(&header).ok_or_else(|| Error(format!("the Liberty has no cell {}", cell)))?;
    let body = text[start + header.len()..].trim_start();
    if !body.starts_with('{') {
        return fail(format!("the Liberty's cell {} opens no group", cell));
    }

    // the cell's own group, up to the brace that closes it
    let mut depth = 0usize;
    let mut end = None;
    for (at, byte) in body.bytes().enumerate() {
        match byte {
            b'{' => depth += 1,
            b'}' => {
                depth -= 1;
                if depth == 0 {
                    end = Some(at);
                    break;
                }
            }
            _ => {}
        }
    }
    let Some(end) = end else { return fail(format!("the Liberty's cell {} is not closed", cell)) };
    let rest = &body[..end];

    let at = rest.find(&format!("pin (\"{}\")", pin)).ok_or_else(|| Error(format!("{} has no pin {} in the Liberty", cell, pin)))?;
    let rest = &rest[at..];
    let end = rest.find('}').unwrap_or(rest.len());
    for line in rest[..end].lines() {
        if let Some(value) = line.trim().strip_prefix("capacitance :") {
            return value.trim().trim_end_matches(';').trim().parse().map_err(|_| Error(format!("{} {}: capacitance '{}'", cell, pin, value)));
        }
    }
    fail(format!("{} pin {} has no capacitance in the Liberty", cell, pin))
}

/// Which tables a playback replays: the critical charge, the pulse and broadening tables, or both. A
/// signoff bench replays one, so that a fault copy that builds only the critical-charge table reads only
/// what it built.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Part {
    /// the critical-charge, pulse and broadening tables
    All,
    Qcrit,
    Pulse,
    /// the window and capture tables of a latch or flop
    Capture,
}

impl Part {
    pub fn parse(text: &str) -> Result<Part> {
        match text {
            "all" => Ok(Part::All),
            "qcrit" => Ok(Part::Qcrit),
            "pulse" => Ok(Part::Pulse),
            "capture" => Ok(Part::Capture),
            other => fail(format!("playback --tables takes all, qcrit, pulse or capture, not '{}'", other)),
        }
    }

    /// The files that this part reads from the corner's output folder, named by what follows the file
    /// stem; `inputs` opens these and no others.
    pub fn reads(self) -> &'static [&'static str] {
        match self {
            Part::Qcrit => &["lib", "qcrit.csv"],
            Part::Pulse | Part::All => &["lib", "qcrit.csv", "pulse.csv", "broadening.csv"],
            Part::Capture => &["lib", "capture.csv", "window.csv"],
        }
    }

    /// The figures that this part prints, in order; playback prints exactly these.
    pub fn figures(self) -> Vec<&'static str> {
        const QCRIT: [&str; 5] = ["qcrit_worst_ratio", "qcrit_points", "qcrit_shortfall", "masked_worst_ratio", "masked_points"];
        const PULSE: [&str; 6] = ["pw_worst_ratio", "pulse_points", "pulse_shortfall", "bf_worst_pct", "bf_points", "bf_shortfall"];
        const CAPTURE: [&str; 7] = ["capture_worst_ratio", "capture_points", "capture_shortfall", "charge_worst_ratio", "window_worst_ratio", "window_points", "window_shortfall"];
        if self == Part::Capture {
            return CAPTURE.to_vec();
        }
        let mut names = Vec::new();
        if self.qcrit() {
            names.extend(QCRIT);
        }
        if self.pulse() {
            names.extend(PULSE);
        }
        names
    }

    fn qcrit(self) -> bool {
        self == Part::All || self == Part::Qcrit
    }

    fn pulse(self) -> bool {
        self == Part::All || self == Part::Pulse
    }
}

/// The written tables that a playback reads.
pub struct Inputs {
    pub liberty: String,
    pub qcrit: sidecar::Sidecar<QcritRow>,
    pub pulse: Option<sidecar::Sidecar<sidecar::PulseRow>>,
    pub broadening: Option<sidecar::Sidecar<sidecar::BroadeningRow>>,
}

/// Open and read the files of `part.reads()` in the output folder, and no others.
pub fn inputs(out: &Path, stem: &str, part: Part) -> Result<Inputs> {
    let (mut liberty, mut qcrit, mut pulse, mut broadening) = (None, None, None, None);
    for suffix in part.reads() {
        let path = out.join(format!("{}.{}", stem, suffix));
        let text = std::fs::read_to_string(&path).map_err(|error| Error(format!("{}: {}", path.display(), error)))?;
        let named = |error: Error| Error(format!("{}: {}", path.display(), error));
        match *suffix {
            "lib" => liberty = Some(text),
            "qcrit.csv" => qcrit = Some(sidecar::read_qcrit(&text).map_err(named)?),
            "pulse.csv" => pulse = Some(sidecar::read_pulse(&text).map_err(named)?),
            "broadening.csv" => broadening = Some(sidecar::read_broadening(&text).map_err(named)?),
            other => return fail(format!("playback reads no {} file", other)),
        }
    }
    let (Some(liberty), Some(qcrit)) = (liberty, qcrit) else {
        return fail("playback needs the Liberty and the critical-charge table");
    };
    for (name, header) in [("pulse", pulse.as_ref().map(|table| &table.header)), ("broadening", broadening.as_ref().map(|table| &table.header))] {
        let Some(header) = header else { continue };
        if header.get("vdd_v") != qcrit.header.get("vdd_v") || header.get("tau_fall_ps") != qcrit.header.get("tau_fall_ps") {
            return fail(format!("the {} table was written for another vdd or strike than the critical-charge table", name));
        }
    }
    Ok(Inputs { liberty, qcrit, pulse, broadening })
}

pub fn playback(config_path: &Path, cell_name: &str, corner_name: &str, part: Part) -> Result<()> {
    if part == Part::Capture {
        return playback_capture(config_path, cell_name, corner_name);
    }
    let config = Config::load(config_path)?;
    let corner = config.corner(corner_name)?;
    let cell_config = config.cell(cell_name)?;
    let env = ngspice::bench("playback", "playback")?;
    let stem = config.file_stem(&corner.name);
    let out = config.out_folder(&corner.name);
    let table_path = out.join(format!("{}.qcrit.csv", stem));
    let Inputs { liberty, qcrit: table, pulse, broadening } = inputs(&out, &stem, part)?;
    let table_vdd: f64 = table.header["vdd_v"].parse().map_err(|_| Error("the table's vdd_v is not a number".into()))?;
    if (table_vdd - env.vdd).abs() > 1e-9 {
        return fail(format!("{} is for {} V and signoff runs {} V", table_path.display(), table_vdd, env.vdd));
    }
    let tau_rise: f64 = table.header["tau_rise_ps"].parse().map_err(|_| Error("tau_rise_ps is not a number".into()))?;
    let tau_fall: f64 = table.header["tau_fall_ps"].parse().map_err(|_| Error("tau_fall_ps is not a number".into()))?;

    let netlist_text = std::fs::read_to_string(&env.netlist).map_err(|error| Error(format!("{}: {}", env.netlist.display(), error)))?;
    let cell = Subckt::parse(&netlist_text, cell_name)?;
    let next = Subckt::parse(&netlist_text, &config.library.next_stage)?;
    let next_config = config.cell(&config.library.next_stage)?;
    let cases = group(&table.rows, cell_name)?;
    let points = plan(&cases)?;
    let (grids, strikes) = match (&pulse, &broadening) {
        (Some(pulse), Some(broadening)) => {
            let grids = replay::grids(&cases, &pulse.rows, &broadening.rows, cell_name)?;
            let strikes = replay::plan(&cases, &points, &grids)?;
            (grids, strikes)
        }
        _ => (Vec::new(), replay::Plan::default()),
    };
    // the critical-charge points that this part bisects: all of them, or those that anchor strikes
    let bisected: BTreeSet<usize> = if part.qcrit() {
        (0..points.len()).collect()
    } else {
        strikes.strikes.iter().filter_map(|strike| if let replay::Anchor::Point { point, .. } = strike.anchor { Some(point) } else { None }).collect()
    };

    let [(output, _)] = cell_config.function.iter().collect::<Vec<_>>().as_slice().try_into().map_err(|_| Error(format!("{} needs one output", cell_name)))?;
    let [(next_output, next_function)] = next_config.function.iter().collect::<Vec<_>>().as_slice().try_into().map_err(|_| Error("the next stage needs one output".into()))?;
    let mut next_inputs = Vec::new();
    logic::Expr::parse(next_function)?.pins(&mut next_inputs);
    let [next_input] = next_inputs.as_slice() else { return fail("the next stage needs one input") };
    let next_pf = liberty_capacitance(&liberty, &config.library.next_stage, next_input)?;

    let write = if cell_config.latch.is_some() { WRITE_TIME } else { 0.0 };
    let deck = Deck {
        cell: &cell,
        latch: cell_config.latch.as_ref(),
        next: &next,
        next_input,
        next_output,
        output,
        supplies: &config.supplies,
        vdd: env.vdd,
        tau_rise: tau_rise * 1e-12,
        tau_fall: tau_fall * 1e-12,
        strike_time: config.strike.time_ps * 1e-12 + write,
        next_pf,
        limit: config.qcrit.max_charge_pc * 1e-12,
        judge_only: !part.pulse(),
    };
    // one deck a case that has points or rows to replay, run side by side and always afresh
    let mut runs = Vec::new();
    for (index, case) in cases.iter().enumerate() {
        let has_points = bisected.iter().any(|point| points[*point].case == index);
        let has_rows = strikes.strikes.iter().any(|strike| matches!(strike.anchor, replay::Anchor::Grid { case, .. } if case == index));
        if !has_points && !has_rows {
            continue;
        }
        let (text, copy, expect) = deck.write(&cases, &points, &bisected, &strikes, &env, index)?;
        let folder = env.folder.join(format!("c{}", index));
        let _ = std::fs::remove_file(folder.join(ngspice::RESULT));
        runs.push(ngspice::Run {
            label: format!("playback {} {}/{}/{}", cell_name, case.when, case.node, case.polarity),
            folder,
            deck: text,
            files: vec![("copy.spice".into(), copy)],
            expect,
        });
    }
    let workers = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1);
    let Ok(found) = jobs::run_all(&runs, &jobs::Mode::Run(workers))? else {
        return fail("playback runs its decks and plans none");
    };
    let mut values = Values::new();
    for one in found {
        values.extend(one);
    }
    let mut report = String::new();
    for (index, point) in points.iter().enumerate().filter(|(index, _)| bisected.contains(index)) {
        let case = &cases[point.case];
        let _ = writeln!(report, "{} {} {} {} {} {}", case.when, case.node, case.polarity, point.load_pf, claim(&point.check), fresh_text(&values, index));
    }
    std::fs::write(env.folder.join("points.txt"), report)?;

    let mut figures: Vec<(&str, String)> = Vec::new();
    if part.qcrit() {
        let percent = config.qcrit.bound_pct;
        let absolute = config.qcrit.bound_fc;
        let scored = score(&cases, &points, &values, config.qcrit.max_charge_pc * 1e3, percent, absolute)?;
        let shortfall = shortfall(&expected(&cases), &scored.decided)?;
        for line in &scored.misses {
            eprintln!("miss: {}/{}/{}", cell_name, corner.name, line);
        }
        figures.push(("qcrit_worst_ratio", format!("{:.4}", scored.worst)));
        figures.push(("qcrit_points", scored.charges.to_string()));
        figures.push(("qcrit_shortfall", shortfall.to_string()));
        figures.push(("masked_worst_ratio", format!("{:.4}", scored.masked_worst)));
        figures.push(("masked_points", scored.masked.to_string()));
    }
    if part.pulse() {
        let name = |target: replay::Target| -> String {
            let (case, load, ratio) = match target {
                replay::Target::Cell { case, load, ratio } | replay::Target::Edge { case, load, ratio } | replay::Target::Flip { case, load, ratio } => {
                    (case, load, Some(ratio))
                }
                replay::Target::Interval { case, load } | replay::Target::Row { case, load } => (case, load, None),
            };
            let grid = &grids[case];
            let place = format!("{}/{}/{}/{}/{}", cell_name, corner.name, cases[case].when, cases[case].node, cases[case].polarity);
            // the rows that the claim rests on, as signoff/pending would list them
            let rows: Vec<(usize, Option<usize>)> = match target {
                replay::Target::Cell { .. } | replay::Target::Flip { .. } => {
                    [(0, 0), (0, 1), (1, 0), (1, 1)].iter().map(|(a, b)| (load + a, Some(ratio.unwrap() + b))).collect()
                }
                replay::Target::Edge { .. } => vec![(load, ratio)],
                replay::Target::Interval { .. } => vec![(load, None), (load + 1, None)],
                replay::Target::Row { .. } => vec![(load, None)],
            };
            let keys: Vec<String> = rows
                .iter()
                .map(|(at, ratio)| match ratio {
                    Some(ratio) => pending::row_key(&place, "pulse", grid.loads[*at], Some(grid.ratios[*ratio])),
                    None => pending::row_key(&place, "broadening", grid.loads[*at], None),
                })
                .collect();
            // where the strike was made: one third into the interval, or at the row's own load and charge
            let struck = strikes.strikes.iter().find(|strike| strike.target == target).map(|strike| match strike.anchor {
                replay::Anchor::Point { point, ratio } => match target {
                    replay::Target::Interval { .. } => format!("at {:.7} pF, every ratio up to the largest", points[point].load_pf),
                    _ => format!("at {:.7} pF and ratio {:.5}", points[point].load_pf, ratio),
                },
                replay::Anchor::Grid { load_pf, charge_fc, .. } => format!("at {:.7} pF and {:.4} fC", load_pf, charge_fc),
            });
            format!("{} {} ({}; rows {})", place, struck.unwrap_or_else(|| format!("at {:.7} pF", grid.loads[load])), target.describe(), keys.join(" "))
        };
        let pulses = replay::score(&strikes, &values, config.pulse.bound_pct, config.pulse.bound_ps, config.pulse.bf_bound_pct, &name)?;
        let wanted = replay::expected(&grids);
        let pulse_shortfall = replay::shortfall(&wanted, &pulses.decided, true)?;
        let bf_shortfall = replay::shortfall(&wanted, &pulses.decided, false)?;
        for line in &pulses.misses {
            eprintln!("miss: {}", line);
        }
        eprintln!("worst pulse point: {}", pulses.pw_worst_at);
        eprintln!("worst broadening point: {}", pulses.bf_worst_at);
        figures.push(("pw_worst_ratio", format!("{:.4}", pulses.pw_worst)));
        figures.push(("pulse_points", pulses.pulse_points().to_string()));
        figures.push(("pulse_shortfall", pulse_shortfall.to_string()));
        figures.push(("bf_worst_pct", format!("{:.4}", pulses.bf_worst_pct)));
        figures.push(("bf_points", pulses.bf_points().to_string()));
        figures.push(("bf_shortfall", bf_shortfall.to_string()));
    }
    // the fault test reads Part::figures to know which bench prints a row's figure
    let names: Vec<&str> = figures.iter().map(|(name, _)| *name).collect();
    if names != part.figures() {
        return fail(format!("playback printed {:?}, not the figures of its part {:?}", names, part.figures()));
    }
    for (name, value) in figures {
        println!("{} = {}", name, value);
    }
    Ok(())
}

/// Replay the window and capture tables of a latch or flop: a fresh search one third into each load
/// interval of each data value, against the nominal width interpolated in load and the windows at ratios
/// between the table's, interpolated in load and ln(ratio - 1).
fn playback_capture(config_path: &Path, cell_name: &str, corner_name: &str) -> Result<()> {
    let config = Config::load(config_path)?;
    let corner = config.corner(corner_name)?;
    let cell_config = config.cell(cell_name)?;
    let (data_pin, clock_pin, rising) = match (&cell_config.flop, &cell_config.latch) {
        (Some(flop), _) => (flop.next_state.clone(), flop.clocked_on.clone(), true),
        (None, Some(latch)) => (latch.data_in.clone(), latch.enable.clone(), false),
        (None, None) => return fail(format!("{} is no latch or flop, so it has no capture table", cell_name)),
    };
    let outputs: Vec<&String> = cell_config.function.keys().collect();
    let [output] = outputs.as_slice() else {
        return fail(format!("{} needs one output", cell_name));
    };
    let output = output.as_str();
    let env = ngspice::bench("playback", "playback")?;
    let stem = config.file_stem(&corner.name);
    let out = config.out_folder(&corner.name);
    let mut texts = BTreeMap::new();
    for suffix in Part::Capture.reads() {
        let path = out.join(format!("{}.{}", stem, suffix));
        let text = std::fs::read_to_string(&path).map_err(|error| Error(format!("{}: {}", path.display(), error)))?;
        texts.insert(*suffix, (path, text));
    }
    let named = |suffix: &str, error: Error| Error(format!("{}: {}", texts[suffix].0.display(), error));
    let nominal = sidecar::read_capture(&texts["capture.csv"].1).map_err(|error| named("capture.csv", error))?;
    let windows = sidecar::read_window(&texts["window.csv"].1).map_err(|error| named("window.csv", error))?;
    for table in [&nominal.header, &windows.header] {
        let vdd: f64 = table["vdd_v"].parse().map_err(|_| Error("the capture table's vdd_v is not a number".into()))?;
        if (vdd - env.vdd).abs() > 1e-9 {
            return fail(format!("the capture tables are for {} V and signoff runs {} V", vdd, env.vdd));
        }
    }
    let d_pin_pf = liberty_capacitance(&texts["lib"].1, cell_name, &data_pin)?;

    let netlist_text = std::fs::read_to_string(&env.netlist).map_err(|error| Error(format!("{}: {}", env.netlist.display(), error)))?;
    let cell = Subckt::parse(&netlist_text, cell_name)?;
    let driver = Subckt::parse(&netlist_text, &config.library.next_stage)?;
    // what the tables call for, less exactly what signoff/pending lists and the tables name as left out
    let pending_rows = crate::pending::read(&config.path(&config.library.pending))?;
    let axes = capture::ratio_axes(&windows.header, cell_name).map_err(|error| named("window.csv", error))?;
    let searched: Vec<u8> = axes.keys().copied().collect();
    let excused = capture::excused(cell_name, &corner.name, &searched, &pending_rows, &windows.header, &nominal.header)?;
    let listed_capture: BTreeSet<u8> =
        searched.iter().copied().filter(|data| crate::pending::capture_left_out(&pending_rows, cell_name, &corner.name, *data, "capture")).collect();
    let (expected_nominal, expected_windows) = capture::expected(cell_name, &nominal.rows, &axes, &excused, &listed_capture)?;
    let points = capture::plan(cell_name, &nominal.rows, &windows.rows, &excused)?;
    let flop = cell_config.flop.is_some();

    // one search a point, side by side
    let workers = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1);
    let next = std::sync::atomic::AtomicUsize::new(0);
    let results: std::sync::Mutex<Vec<(usize, Result<capture::Found>)>> = std::sync::Mutex::new(Vec::new());
    std::thread::scope(|scope| {
        for _ in 0..workers.min(points.len()) {
            scope.spawn(|| loop {
                let at = next.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                let Some(point) = points.get(at) else { break };
                if crate::stop::caught().is_some() {
                    break;
                }
                let folder = env.folder.join(format!("p{}", at));
                let found = capture::search(&env, &config, &cell, &driver, (&data_pin, &clock_pin, output), rising, flop, d_pin_pf, &nominal.header, point, &folder);
                let outcome = match &found {
                    Ok(found) => format!("least charge {:.4} fC, nominal width {:.3} ps, {} runs", found.least_fc, found.nominal_ps, found.runs),
                    Err(error) => format!("failed: {}", error),
                };
                let mut done = results.lock().unwrap();
                done.push((at, found));
                eprintln!("  {}/{} searched: {} d{} {:.7} pF, {}", done.len(), points.len(), cell_name, point.data, point.load_pf, outcome);
            });
        }
    });
    let mut results = results.into_inner().unwrap();
    results.sort_by_key(|(at, _)| *at);
    let bound = &config.capture;
    let (mut nominal_worst, mut window_worst, mut charge_worst) = (0.0f64, 0.0f64, 0.0f64);
    let (mut nominal_points, mut window_points) = (0, 0);
    let mut report = String::new();
    for (at, found) in &results {
        let point = &points[*at];
        let found = found.as_ref().map_err(|error| Error(format!("{} with D at {} and {:.7} pF: {}", cell_name, point.data, point.load_pf, error)))?;
        let ratio = table::ratio(point.nominal_ps, found.nominal_ps, bound.bound_pct, bound.bound_ps);
        nominal_worst = nominal_worst.max(ratio);
        nominal_points += 1;
        let _ = writeln!(report, "{} d{} {:.7} pF nominal table {:.3} ps fresh {:.3} ps ratio {:.3} ({} runs)", cell_name, point.data, point.load_pf, point.nominal_ps, found.nominal_ps, ratio, found.runs);
        if ratio > 1.0 {
            eprintln!("miss: {}/{}/d{}/capture/{:.7} nominal width {:.3} ps where a fresh search gives {:.3} ps, {:.2} of the bound", cell_name, corner.name, point.data, point.load_pf, point.nominal_ps, found.nominal_ps, ratio);
        }

        // the least captured charge, against the charge bound of the critical charge
        let charge = table::ratio(point.least_fc, found.least_fc, config.qcrit.bound_pct, config.qcrit.bound_fc);
        charge_worst = charge_worst.max(charge);
        let _ = writeln!(report, "{} d{} {:.7} pF least charge table {:.4} fC fresh {:.4} fC ratio {:.3}", cell_name, point.data, point.load_pf, point.least_fc, found.least_fc, charge);
        if charge > 1.0 {
            eprintln!("miss: {}/{}/d{}/capture/{:.7} least captured charge {:.4} fC where a fresh search gives {:.4} fC, {:.2} of the bound", cell_name, corner.name, point.data, point.load_pf, point.least_fc, found.least_fc, charge);
        }
        for ((ratio_k, table), fresh) in point.windows.iter().zip(&found.windows) {
            let ratio = table::ratio(*table, *fresh, bound.bound_pct, bound.bound_ps);
            window_worst = window_worst.max(ratio);
            window_points += 1;
            let _ = writeln!(report, "{} d{} {:.7} pF window at {:.4} table {:.3} ps fresh {:.3} ps ratio {:.3}", cell_name, point.data, point.load_pf, ratio_k, table, fresh, ratio);
            if ratio > 1.0 {
                eprintln!("miss: {}/{}/d{}/window/{:.7}/{:.4} window {:.3} ps where a fresh search gives {:.3} ps, {:.2} of the bound", cell_name, corner.name, point.data, point.load_pf, ratio_k, table, fresh, ratio);
            }
        }
    }
    if let Some(signal) = crate::stop::caught() {
        return fail(crate::stop::stopped(signal));
    }
    std::fs::write(env.folder.join("points.txt"), &report)?;
    eprint!("{}", report);
    let figures = [
        ("capture_worst_ratio", format!("{:.4}", nominal_worst)),
        ("capture_points", nominal_points.to_string()),
        ("capture_shortfall", expected_nominal.saturating_sub(nominal_points).to_string()),
        ("charge_worst_ratio", format!("{:.4}", charge_worst)),
        ("window_worst_ratio", format!("{:.4}", window_worst)),
        ("window_points", window_points.to_string()),
        ("window_shortfall", expected_windows.saturating_sub(window_points).to_string()),
    ];
    let names: Vec<&str> = figures.iter().map(|(name, _)| *name).collect();
    if names != Part::Capture.figures() {
        return fail(format!("playback printed {:?}, not the figures of its part {:?}", names, Part::Capture.figures()));
    }
    for (name, value) in figures {
        println!("{} = {}", name, value);
    }
    Ok(())
}

/// The targets that the table calls for and no decided point met; a decided point that the table does not
/// call for is an error, so an extra point cannot make up for a missing one.
pub fn shortfall(expected: &BTreeSet<(usize, Target)>, decided: &BTreeSet<(usize, Target)>) -> Result<usize> {
    if let Some(extra) = decided.difference(expected).next() {
        return fail(format!("playback decided {:?}, which the written table does not call for", extra));
    }
    Ok(expected.difference(decided).count())
}

/// What the written table claims at a point, in words.
pub fn claim(check: &Check) -> String {
    match check {
        Check::Interpolated { expected_fc } => format!("table {:.4} fC interpolated", expected_fc),
        Check::AtLeast { floor_fc } => format!("table at least {:.4} fC", floor_fc),
        Check::NoUpsetAt { charge_fc } => format!("table no upset at {:.4} fC", charge_fc),
        Check::NoUpsetUpTo { charge_fc } => format!("table no upset up to {:.4} fC", charge_fc),
        Check::Masked => "table masked, the output holds".into(),
    }
}

/// What the fresh run found at a point, in words.
fn fresh_text(values: &Values, index: usize) -> String {
    if let Some(moved) = values.get(&format!("pm_p{}", index)) {
        return format!("fresh output moved {:.3} of vdd/2", moved);
    }
    match (values.get(&format!("pu_p{}", index)), values.get(&format!("pq_p{}", index)), values.get(&format!("pc_p{}", index))) {
        (Some(upset), Some(charge), Some(converged)) => {
            let found = if *upset == 1.0 { format!("fresh {:.4} fC", charge * 1e15) } else { format!("fresh no upset up to {:.4} fC", charge * 1e15) };
            if *converged == 1.0 { found } else { format!("{}, not converged", found) }
        }
        _ => "not replayed".into(),
    }
}

/// What the replayed points show.
#[derive(Debug, Clone, Default)]
pub struct Scored {
    /// the worst error of a charge point as a share of its bound
    pub worst: f64,
    /// points where a fresh critical charge was compared with an interpolated table value
    pub charges: usize,
    /// the largest move of a masked case's output as a share of vdd/2, and how many masked cases were replayed
    pub masked_worst: f64,
    pub masked: usize,
    /// the targets of every point with a decided result
    pub decided: BTreeSet<(usize, Target)>,
    pub misses: Vec<String>,
}

pub fn score(cases: &[CaseRows], points: &[Point], values: &Values, limit_fc: f64, percent: f64, absolute: f64) -> Result<Scored> {
    let mut scored = Scored::default();
    for (index, point) in points.iter().enumerate() {
        let case = &cases[point.case];
        let place = format!("{}/{}/{} at {:.7} pF: {}, {}", case.when, case.node, case.polarity, point.load_pf, claim(&point.check), fresh_text(values, index));
        let ratio = if point.check == Check::Masked {
            // how far the forced node, or a strike at the charge limit, moved the output, as a share of vdd/2
            let moved = ngspice::get(values, &format!("pm_p{}", index))?;
            if moved < 0.0 {
                return fail(format!("pm_p{} = {} is a negative move", index, moved));
            }
            scored.masked += 1;
            scored.masked_worst = scored.masked_worst.max(moved);
            scored.decided.insert((point.case, point.target));
            if moved > 1.0 {
                scored.misses.push(format!("{}, {:.2} of the bound", place, moved));
            }
            continue;
        } else {
            let upset = ngspice::get(values, &format!("pu_p{}", index))?;
            let charge = ngspice::get(values, &format!("pq_p{}", index))? * 1e15;
            if ngspice::get(values, &format!("pc_p{}", index))? != 1.0 {
                // a bisection that ran out of steps decides nothing
                scored.misses.push(format!("{}, which decides nothing", place));
                continue;
            }
            let fresh = match upset {
                1.0 => Some(charge),
                0.0 => None,
                other => return fail(format!("pu_p{} = {} is not 0 or 1", index, other)),
            };
            if matches!(point.check, Check::Interpolated { .. }) && fresh.is_some() {
                scored.charges += 1;
            }
            judge(&point.check, fresh, limit_fc, percent, absolute)
        };
        scored.decided.insert((point.case, point.target));
        if ratio > 1.0 {
            scored.misses.push(format!("{}, {:.2} of the bound", place, ratio));
        }
        scored.worst = scored.worst.max(ratio);
    }
    Ok(scored)
}

/// How far past a rail a masked case's node is forced: a strike drives it there until its junction clamps.
const CLAMP_V: f64 = 0.7;

/// Playback's own write phase of a holding latch: the enable falls at 40 ps and the data moves to its
/// held value at 340 ps; the strike comes 700 ps after the table's strike time.
const WRITE_CLOSE: f64 = 40e-12;
const WRITE_DATA: f64 = 340e-12;
const WRITE_EDGE: f64 = 30e-12;
const WRITE_TIME: f64 = 700e-12;

/// A state of the written table: input levels, and for a holding latch the stored value.
struct State {
    inputs: Vec<(String, bool)>,
    stored: Option<bool>,
}

struct Deck<'a> {
    cell: &'a Subckt,
    latch: Option<&'a crate::config::LatchConfig>,
    next: &'a Subckt,
    next_input: &'a str,
    next_output: &'a str,
    output: &'a str,
    supplies: &'a BTreeMap<String, String>,
    vdd: f64,
    tau_rise: f64,
    tau_fall: f64,
    strike_time: f64,
    next_pf: f64,
    limit: f64,
    /// the deck judges the critical-charge table and strikes no pulse, so its bisections need not anchor one
    judge_only: bool,
}

/// Relative widths at which a playback bisection stops: fine enough to anchor a pulse strike near r = 1.1,
/// or a twentieth of the 5% bound where the charge is only judged.
const ANCHOR_TOLERANCE: f64 = 0.0005;
const JUDGE_TOLERANCE: f64 = 0.0025;

impl Deck<'_> {
    /// The deck of one case's points, strikes and rows; the names it prints keep the numbering of the whole plan.
    fn write(&self, cases: &[CaseRows], points: &[Point], bisected: &BTreeSet<usize>, plan: &replay::Plan, env: &ngspice::Bench, only: usize) -> Result<(String, String, BTreeSet<String>)> {
        let nodes: Vec<String> = {
            let mut found: Vec<String> = cases.iter().map(|case| case.node.clone()).collect();
            found.sort();
            found.dedup();
            found
        };
        let inner: Vec<String> = nodes.iter().filter(|node| !self.cell.ports.contains(node)).cloned().collect();
        let copy_name = format!("{}_playback", self.cell.name);
        let copy = self.cell.with_ports(&copy_name, &inner)?;
        let node_net = |node: &str| if self.cell.ports.iter().any(|port| port == node) { format!("p_{}", node.to_lowercase()) } else { format!("i_{}", node.to_lowercase()) };
        let port_net = |port: &str| format!("p_{}", port.to_lowercase());

        let mut deck = String::new();
        let _ = writeln!(deck, "* feqcrit playback of {}", self.cell.name);
        let _ = writeln!(deck, ".include \"{}\"", env.header.display());
        let _ = writeln!(deck, ".include \"{}\"", env.netlist.display());
        let _ = writeln!(deck, ".include copy.spice");
        let mut supply_ports: Vec<&String> = self.cell.ports.iter().chain(&self.next.ports).filter(|port| self.supplies.contains_key(*port)).collect();
        supply_ports.sort();
        supply_ports.dedup();
        for port in &supply_ports {
            let kind = &self.supplies[*port];
            let level = if kind.ends_with("_power") || kind == "nwell" { "{vdd}" } else { "0" };
            let _ = writeln!(deck, "vs_{} {} 0 {}", port.to_lowercase(), port_net(port), level);
        }
        let inputs: Vec<&String> = self.cell.ports.iter().filter(|port| !self.supplies.contains_key(*port) && *port != self.output).collect();
        for input in &inputs {
            let _ = writeln!(deck, "vi_{} {} 0 pulse(0 0 0 1p 1p 1 2)", input.to_lowercase(), port_net(input));
        }
        let mut dut = vec!["xcell".to_string()];
        dut.extend(self.cell.ports.iter().map(|port| port_net(port)));
        dut.extend(inner.iter().map(|node| node_net(node)));
        dut.push(copy_name.clone());
        let _ = writeln!(deck, "{}", dut.join(" "));
        let out_net = port_net(self.output);
        for (name, from, to) in [("xstage1", out_net.as_str(), "stage1_out"), ("xstage2", "stage1_out", "stage2_out")] {
            let mut words = vec![name.to_string()];
            for port in &self.next.ports {
                words.push(if port == self.next_input {
                    from.to_string()
                } else if port == self.next_output {
                    to.to_string()
                } else {
                    port_net(port)
                });
            }
            words.push(self.next.name.clone());
            let _ = writeln!(deck, "{}", words.join(" "));
        }
        let _ = writeln!(deck, "cl {} 0 1e-15", out_net);
        for node in &nodes {
            let net = node_net(node);
            let _ = writeln!(deck, "is_{} 0 {} exp(0 0 {:e} {:e} {:e} {:e})", node.to_lowercase(), net, self.strike_time, self.tau_rise, self.strike_time, self.tau_fall);
            let _ = writeln!(deck, "rf_{} {} hold_{} 1e15", node.to_lowercase(), net, node.to_lowercase());
            let _ = writeln!(deck, "vf_{} hold_{} 0 dc 0", node.to_lowercase(), node.to_lowercase());
            if self.latch.is_some() {
                // a holding latch is forced through a switch that closes after its write phase
                let _ = writeln!(deck, "sw_{n} {} hold_{n} gate_{n} 0 forcing\nvg_{n} gate_{n} 0 pulse(0 0 0 1p 1p 1 2)", net, n = node.to_lowercase());
            }
        }
        if self.latch.is_some() {
            let _ = writeln!(deck, ".model forcing sw vt=0.5 vh=0.1 ron=1 roff=1e15");
        }

        let mut expect = BTreeSet::new();
        let _ = writeln!(deck, ".control");
        let _ = writeln!(deck, "set noaskquit");
        for name in [
            "q_low", "q_high", "q_try", "hit", "vq", "vx", "k", "grown", "stop_at", "found", "amp", "converged", "ok", "tries", "wo", "wn", "ks",
            "nq", "o_last", "n_last", "o_cross", "n_cross", "o_back", "n_back", "o_far", "o_late_at", "toward", "o_count", "n_count",
        ] {
            let _ = writeln!(deck, "let {} = 0", name);
        }
        let stop = whole_picoseconds(self.strike_time + 8.0 * self.tau_fall + 2e-9);
        let span = self.tau_fall - self.tau_rise;
        for (index, point) in points.iter().enumerate() {
            if point.case != only || !bisected.contains(&index) {
                continue;
            }
            let case = &cases[point.case];
            let sign = sign_of(case)?;
            let _ = writeln!(deck, "* point {}: {} {} {} at {} pF", index, case.when, case.node, case.polarity, point.load_pf);
            let state = self.setup(&mut deck, case, point.load_pf, &inputs)?;
            let node = case.node.to_lowercase();
            if point.check == Check::Masked && state.stored.is_some() {
                // forced once the latch holds its value, and judged at the end of a transient
                let rail = if sign < 0.0 { -CLAMP_V } else { self.vdd + CLAMP_V };
                let (forced_at, stop) = (self.strike_time, self.strike_time + 1e-9);
                let _ = writeln!(deck, "alter vf_{} dc = {}\nalter @vg_{}[pulse] = [ 0 1 {:e} 1p 1p 1 2 ]", node, rail, node, forced_at);
                let _ = writeln!(deck, "tran 1p {:e} 0 2p\nmeas tran held find v({}) at={:e}\nlet vx = v({})[length(v({})) - 1]", stop, out_net, forced_at - 2e-12, out_net, out_net);
                let _ = writeln!(deck, "let hit = abs(vx - held) / ({} / 2)\ndestroy $curplot", self.vdd);
                let _ = writeln!(deck, "alter @vg_{}[pulse] = [ 0 0 0 1p 1p 1 2 ]\nalter vf_{} dc = 0", node, node);
                self.limit_strikes(&mut deck, case, point.load_pf, sign, &node)?;
                let _ = writeln!(deck, "echo \"pm_p{} = $&hit\" >> values.txt", index);
                expect.insert(format!("pm_p{}", index));
                continue;
            }
            if point.check == Check::Masked {
                // the node forced past the other rail in DC must leave the output where it was
                let rail = if sign < 0.0 { -CLAMP_V } else { self.vdd + CLAMP_V };
                let _ = writeln!(deck, "op\nlet vq = v({})\ndestroy $curplot", out_net);
                let _ = writeln!(deck, "alter vf_{} dc = {}\nalter rf_{} = 1\nop\nlet vx = v({})\ndestroy $curplot", node, rail, node, out_net);
                let _ = writeln!(deck, "alter rf_{} = 1e15\nalter vf_{} dc = 0\nlet hit = abs(vx - vq) / ({} / 2)", node, node, self.vdd);
                self.limit_strikes(&mut deck, case, point.load_pf, sign, &node)?;
                let _ = writeln!(deck, "echo \"pm_p{} = $&hit\" >> values.txt", index);
                expect.insert(format!("pm_p{}", index));
                continue;
            }
            let trial = |deck: &mut String| {
                let _ = writeln!(deck, "  let amp = {} * q_try / {:e}", sign, span);
                let _ = writeln!(deck, "  alter @is_{}[exp] = [ 0 $&amp {:e} {:e} {:e} {:e} ]", node, self.strike_time, self.tau_rise, self.strike_time, self.tau_fall);
                let _ = writeln!(deck, "  tran 0.2p {} 0 1p", stop);
                let _ = writeln!(deck, "  meas tran out_low min v({}) from=0 to={}", out_net, stop);
                let _ = writeln!(deck, "  meas tran out_high max v({}) from=0 to={}", out_net, stop);
                let _ = writeln!(deck, "  let vq = v({})[0]", out_net);
                if let Some(stored) = state.stored {
                    let level = if stored { self.vdd } else { 0.0 };
                    let _ = writeln!(deck, "  meas tran vw find v({}) at={:e}", out_net, self.strike_time - 2e-12);
                    let _ = writeln!(deck, "  if abs(vw - {l}) > {t}\n    echo \"error point {}: the write phase left {} at $&vw V, not {l} V\" >> values.txt\n    quit\n  end", index, out_net, l = level, t = 0.1 * self.vdd);
                }
                // an upset moves the output toward the other rail; a move away from it is none
                let _ = writeln!(deck, "  let hit = 0");
                let _ = writeln!(deck, "  if vq > {v} / 2\n    if vq - out_low > {v} / 2\n      let hit = 1\n    end\n  else\n    if out_high - vq > {v} / 2\n      let hit = 1\n    end\n  end", v = self.vdd);
                let _ = writeln!(deck, "  destroy $curplot");
            };
            match point.check {
                Check::NoUpsetAt { charge_fc } => {
                    let _ = writeln!(deck, "let q_try = {:e}", charge_fc * 1e-15);
                    trial(&mut deck);
                    let _ = writeln!(deck, "let found = hit\nlet q_high = q_try\nlet converged = 1");
                }
                _ => {
                    let limit = match point.check {
                        Check::NoUpsetUpTo { charge_fc } => charge_fc * 1e-15,
                        _ => self.limit,
                    };
                    let tolerance = if self.judge_only { JUDGE_TOLERANCE } else { ANCHOR_TOLERANCE };
                    match point.check {
                        Check::Interpolated { expected_fc } if self.judge_only => {
                            // 5% either side of the table's charge, each end simulated, then halved to a
                            // twentieth of the bound; a pulse strike needs its anchor to 0.05%, a judgement no finer
                            let (low, high) = (expected_fc * 0.95e-15, (expected_fc * 1.05e-15).min(limit));
                            let _ = writeln!(deck, "let q_low = 0\nlet q_try = {:e}\nlet found = 0\nlet grown = 0", high);
                            trial(&mut deck);
                            let _ = writeln!(deck, "if hit = 1\n  let found = 1\n  let q_high = q_try\n  let q_try = {:e}", low);
                            trial(&mut deck);
                            let _ = writeln!(deck, "  if hit = 1\n    let q_high = q_try\n  else\n    let q_low = q_try\n  end\nelse\n  let q_low = q_try");
                            let _ = writeln!(deck, "  let q_try = 2 * q_try\n  if q_try > {:e}\n    let q_try = {:e}\n  end\nend", limit, limit);
                        }
                        _ => {
                            // own bracket: from the load's charge at vdd, doubled up to the limit, then halved
                            let _ = writeln!(deck, "let q_low = 0\nlet q_try = {:e}\nlet found = 0\nlet grown = 0", (point.load_pf * 1e-12 * self.vdd).min(limit));
                        }
                    }
                    let _ = writeln!(deck, "while found = 0 & grown < 16");
                    trial(&mut deck);
                    let _ = writeln!(deck, "  if hit = 1\n    let found = 1\n    let q_high = q_try\n  else\n    let q_low = q_try");
                    let _ = writeln!(deck, "    if q_try >= {:e}\n      let grown = 16\n    end\n    let q_try = 2 * q_try\n    if q_try > {:e}\n      let q_try = {:e}\n    end\n    let grown = grown + 1\n  end\nend", limit, limit, limit);
                    let _ = writeln!(deck, "let k = 0\nwhile found = 1 & k < 40 & q_high - q_low > {} * q_high & q_high - q_low > 2e-18", tolerance);
                    let _ = writeln!(deck, "  let q_try = (q_low + q_high) / 2");
                    trial(&mut deck);
                    let _ = writeln!(deck, "  if hit = 1\n    let q_high = q_try\n  else\n    let q_low = q_try\n  end\n  let k = k + 1\nend");
                    let _ = writeln!(deck, "if found = 0\n  let q_high = q_low\nend");
                    let _ = writeln!(deck, "let converged = 0\nif found = 0 | q_high - q_low <= {} * q_high | q_high - q_low <= 2e-18\n  let converged = 1\nend", tolerance);
                }
            }
            let _ = writeln!(deck, "echo \"pu_p{} = $&found\" >> values.txt", index);
            let _ = writeln!(deck, "echo \"pq_p{} = $&q_high\" >> values.txt", index);
            let _ = writeln!(deck, "echo \"pc_p{} = $&converged\" >> values.txt", index);
            let _ = writeln!(deck, "alter @is_{}[exp] = [ 0 0 {:e} {:e} {:e} {:e} ]", node, self.strike_time, self.tau_rise, self.strike_time, self.tau_fall);
            expect.insert(format!("pu_p{}", index));
            expect.insert(format!("pq_p{}", index));
            expect.insert(format!("pc_p{}", index));
            let _ = writeln!(deck, "let ok = found * converged");
            for (number, strike) in plan.strikes.iter().enumerate() {
                if let replay::Anchor::Point { point: at, ratio } = strike.anchor {
                    if at == index {
                        self.strike(&mut deck, number, strike, &format!("{:e} * q_high", ratio), sign, &node, state.stored.is_some(), &mut expect);
                    }
                }
            }
        }

        // rows replayed at their own load and charge
        let mut grid: BTreeMap<(usize, u64), Vec<usize>> = BTreeMap::new();
        for (number, strike) in plan.strikes.iter().enumerate() {
            if let replay::Anchor::Grid { case, load_pf, .. } = strike.anchor {
                grid.entry((case, load_pf.to_bits())).or_default().push(number);
            }
        }
        for ((at, load), numbers) in grid.iter().filter(|((at, _), _)| *at == only) {
            let case = &cases[*at];
            let load_pf = f64::from_bits(*load);
            let _ = writeln!(deck, "* rows of {} {} {} at {} pF", case.when, case.node, case.polarity, load_pf);
            let state = self.setup(&mut deck, case, load_pf, &inputs)?;
            let _ = writeln!(deck, "let ok = 1");
            for number in numbers {
                let strike = &plan.strikes[*number];
                let replay::Anchor::Grid { charge_fc, .. } = strike.anchor else { continue };
                let holding = state.stored.is_some();
                self.strike(&mut deck, *number, strike, &format!("{:e}", charge_fc * 1e-15), sign_of(case)?, &case.node.to_lowercase(), holding, &mut expect);
            }
        }
        let _ = writeln!(deck, "quit\n.endc\n.end");
        Ok((deck, copy, expect))
    }
}

impl Deck<'_> {
    /// A masked case struck at the charge limit at three loads: `hit` becomes the largest move of the output
    /// toward the other rail over vdd/2 where that exceeds the DC test's.
    fn limit_strikes(&self, deck: &mut String, case: &CaseRows, heavy_pf: f64, sign: f64, node: &str) -> Result<()> {
        let out = format!("p_{}", self.output.to_lowercase());
        let before = self.strike_time - 2e-12;
        let stop = whole_picoseconds(self.strike_time + 8.0 * self.tau_fall + 2e-9);
        let amp = sign * self.limit / (self.tau_fall - self.tau_rise);
        // the heaviest and lightest loads that characterisation struck, and one third into the first interval, which it never did
        for load_pf in [heavy_pf, case.rows[0].load_pf, table::third(case.rows[0].load_pf, case.rows[1].load_pf)] {
            let _ = writeln!(deck, "alter cl = {:e}", (added_pf(load_pf, self.next_pf)? * 1e-12).max(1e-21));
            let _ = writeln!(deck, "alter @is_{}[exp] = [ 0 {:e} {:e} {:e} {:e} {:e} ]", node, amp, self.strike_time, self.tau_rise, self.strike_time, self.tau_fall);
            let _ = writeln!(deck, "tran 0.2p {} 0 1p", stop);
            let _ = writeln!(deck, "meas tran vq find v({}) at={:e}", out, before);
            let _ = writeln!(deck, "meas tran out_low min v({}) from={:e} to={}\nmeas tran out_high max v({}) from={:e} to={}", out, before, stop, out, before, stop);
            let _ = writeln!(deck, "let toward = out_high - vq\nif vq > {} / 2\n  let toward = vq - out_low\nend", self.vdd);
            let _ = writeln!(deck, "if toward / ({v} / 2) > hit\n  let hit = toward / ({v} / 2)\nend\ndestroy $curplot", v = self.vdd);
            let _ = writeln!(deck, "alter @is_{}[exp] = [ 0 0 {:e} {:e} {:e} {:e} ]", node, self.strike_time, self.tau_rise, self.strike_time, self.tau_fall);
        }
        Ok(())
    }
}

/// A stop time rounded up to a whole picosecond, written as such. A stop 2 fs past the point where the
/// 1 ps steps had landed (3.450502 ns, at the end of a pulse of 625.25 ps) left ngspice a 2 fs last step,
/// which failed as "timestep too small" and stopped the latch's playback.
pub fn whole_picoseconds(seconds: f64) -> String {
    format!("{}p", (seconds * 1e12 - 1e-6).ceil())
}

/// The capacitor beside the next stage's input. The Liberty prints that input to 1e-6 pF, so a row at the
/// input alone may lie up to half of that below it, and takes no capacitor.
pub fn added_pf(load_pf: f64, next_pf: f64) -> Result<f64> {
    let extra = load_pf - next_pf;
    if extra < -0.5e-6 {
        return fail(format!("{} pF lies below the next stage's input of {} pF", load_pf, next_pf));
    }
    Ok(extra.max(0.0))
}

fn sign_of(case: &CaseRows) -> Result<f64> {
    match case.polarity.as_str() {
        "positive" => Ok(1.0),
        "negative" => Ok(-1.0),
        other => fail(format!("polarity {}", other)),
    }
}

impl Deck<'_> {
    /// The state that a `when` gives: every input, and for a latch whose enable is low the stored value
    /// under the output's name.
    fn state(&self, when: &str, inputs: &[&String]) -> Result<State> {
        let mut state = logic::parse_when(when)?;
        let holding = self.latch.is_some_and(|latch| state.iter().any(|(pin, value)| *pin == latch.enable && !*value));
        let stored = match state.iter().position(|(pin, _)| pin == self.output) {
            Some(at) if holding => Some(state.remove(at).1),
            Some(_) => return fail(format!("'{}' names the output {} of an open latch or a logic cell", when, self.output)),
            None if holding => return fail(format!("'{}' holds the latch but names no stored value", when)),
            None => None,
        };
        for (pin, _) in &state {
            if !inputs.iter().any(|input| *input == pin) {
                return fail(format!("{} is not an input of {}", pin, self.cell.name));
            }
        }
        if inputs.len() != state.len() {
            return fail(format!("'{}' does not set every input of {}", when, self.cell.name));
        }
        Ok(State { inputs: state, stored })
    }

    /// Inputs of the case's state, written first where a latch holds, and the capacitor that makes up the load.
    fn setup(&self, deck: &mut String, case: &CaseRows, load_pf: f64, inputs: &[&String]) -> Result<State> {
        let state = self.state(&case.when, inputs)?;
        let level = |value: bool| if value { self.vdd } else { 0.0 };
        for (pin, value) in &state.inputs {
            let (from, to, at) = match (self.latch, state.stored) {
                (Some(latch), Some(_)) if *pin == latch.enable => (self.vdd, 0.0, WRITE_CLOSE),
                (Some(latch), Some(stored)) if *pin == latch.data_in => (level(stored), level(*value), WRITE_DATA),
                _ => (level(*value), level(*value), 0.0),
            };
            let _ = writeln!(deck, "alter @vi_{}[pulse] = [ {} {} {:e} {:e} {:e} 1 2 ]", pin.to_lowercase(), from, to, at, WRITE_EDGE, WRITE_EDGE);
        }
        let _ = writeln!(deck, "alter cl = {:e}", (added_pf(load_pf, self.next_pf)? * 1e-12).max(1e-21));
        Ok(state)
    }

    /// One pulse strike where `ok` is 1: widths at vdd/2 from two crossings each, the stop time doubled at
    /// most twice until both waveforms are back; ks says what was seen.
    #[allow(clippy::too_many_arguments)]
    fn strike(&self, deck: &mut String, number: usize, strike: &replay::Strike, charge: &str, sign: f64, node: &str, holding: bool, expect: &mut BTreeSet<String>) {
        let out = format!("p_{}", self.output.to_lowercase());
        let next = "stage1_out";
        let half = self.vdd / 2.0;
        let span = self.tau_fall - self.tau_rise;
        let stop = whole_picoseconds(self.strike_time + 8.0 * self.tau_fall + 2.0 * strike.out_ps * 1e-12 + 1e-9);
        let exp = |amplitude: &str| format!("alter @is_{}[exp] = [ 0 {} {:e} {:e} {:e} {:e} ]", node, amplitude, self.strike_time, self.tau_rise, self.strike_time, self.tau_fall);
        let _ = writeln!(deck, "* strike {}: {:?}", number, strike.target);
        let _ = writeln!(deck, "let wo = 0\nlet wn = 0\nlet ks = -2\nif ok = 1");
        let _ = writeln!(deck, "  let amp = {} * {} / {:e}\n  {}", sign, charge, span, exp("$&amp"));
        let _ = writeln!(deck, "  let stop_at = {}\n  let tries = 0\n  let ks = 2\n  while ks = 2", stop);
        let _ = writeln!(deck, "    tran 0.2p $&stop_at 0 1p");
        for (wave, prefix) in [(out.as_str(), "o"), (next, "n")] {
            let _ = writeln!(deck, "    meas tran {p}_min min v({w})\n    meas tran {p}_max max v({w})", p = prefix, w = wave);
            let _ = writeln!(deck, "    let {p}_last = v({w})[length(v({w})) - 1]", p = prefix, w = wave);
        }
        let _ = writeln!(deck, "    let vq = v({})[0]\n    let nq = v({})[0]", out, next);
        // crossing and return, from the quiescent side of each waveform
        for (prefix, quiet) in [("o", "vq"), ("n", "nq")] {
            let _ = writeln!(deck, "    let {p}_cross = 0\n    let {p}_back = 0", p = prefix);
            let _ = writeln!(deck, "    if {q} > {h}\n      if {p}_min < {h}\n        let {p}_cross = 1\n      end\n      if {p}_last > {h}\n        let {p}_back = 1\n      end", p = prefix, q = quiet, h = half);
            let _ = writeln!(deck, "    else\n      if {p}_max > {h}\n        let {p}_cross = 1\n      end\n      if {p}_last < {h}\n        let {p}_back = 1\n      end\n    end", p = prefix, h = half);
        }
        let _ = writeln!(deck, "    if o_cross = 0\n      let ks = 0\n    else");
        let _ = writeln!(deck, "      if o_back = 1 & (n_cross = 0 | n_back = 1)");
        let _ = writeln!(deck, "        meas tran o_t1 when v({o})={h} cross=1\n        meas tran o_t2 when v({o})={h} cross=2\n        let wo = o_t2 - o_t1", o = out, h = half);
        let _ = writeln!(deck, "        if n_cross = 1\n          meas tran n_t1 when v({n})={h} cross=1\n          meas tran n_t2 when v({n})={h} cross=2\n          let wn = n_t2 - n_t1\n        end", n = next, h = half);
        // a width lies between exactly two crossings; a waveform that crosses again has none
        for (wave, prefix) in [(out.as_str(), "o"), (next, "n")] {
            let _ = writeln!(deck, "        let side = v({}) gt {}\n        let last_index = length(side) - 1\n        let before_last = last_index - 1", wave, half);
            let _ = writeln!(deck, "        let steps = abs(side[1,$&last_index] - side[0,$&before_last])\n        let {}_count = mean(steps) * length(steps)", prefix);
        }
        let _ = writeln!(deck, "        let ks = 1\n        if o_count > 2 | n_count > 2\n          let ks = -4\n          let wo = 0\n          let wn = 0\n        end\n      else");
        if holding {
            // a holding latch has flipped where its output sits within 10% of vdd of the far rail and has
            // moved less than 2% of vdd over the last tenth of the run; anything else is run longer
            let _ = writeln!(deck, "        let o_far = {v}\n        if vq > {h}\n          let o_far = 0\n        end", v = self.vdd, h = half);
            let _ = writeln!(deck, "        let o_late_at = 0.9 * stop_at\n        meas tran o_late find v({}) at=$&o_late_at", out);
            let _ = writeln!(deck, "        if o_back = 0 & abs(o_last - o_far) < {a} & abs(o_last - o_late) < {b}\n          let ks = -3\n        end", a = 0.1 * self.vdd, b = 0.02 * self.vdd);
        }
        let _ = writeln!(deck, "        if ks = 2\n          let tries = tries + 1\n          if tries > 2\n            let ks = -1\n          else\n            let stop_at = 2 * stop_at\n          end\n        end\n      end\n    end");
        let _ = writeln!(deck, "    destroy $curplot\n  end\n  {}\nend", exp("0"));
        for (name, value) in [("ks", "ks"), ("wo", "wo"), ("wn", "wn")] {
            let _ = writeln!(deck, "echo \"{}_s{} = $&{}\" >> values.txt", name, number, value);
            expect.insert(format!("{}_s{}", name, number));
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(load_pf: f64, qcrit: Qcrit, note: &str) -> QcritRow {
        QcritRow {
            cell: "c".into(),
            when: "!A".into(),
            node: "Y".into(),
            polarity: "negative".into(),
            load_pf,
            interpolation: Interpolation::Linear,
            qcrit,
            note: note.into(),
        }
    }

    fn log_row(load_pf: f64, qcrit: Qcrit) -> QcritRow {
        QcritRow { node: "a_1".into(), interpolation: Interpolation::Log, ..row(load_pf, qcrit, "") }
    }

    fn values(list: &[(String, f64)]) -> Values {
        list.iter().cloned().collect()
    }

    /// A fresh upset at `charge` fC for every point, converged.
    fn fresh(points: &[Point], charge: f64) -> Values {
        let mut list = Vec::new();
        for (index, point) in points.iter().enumerate() {
            if point.check == Check::Masked {
                list.push((format!("pm_p{}", index), 0.0));
                continue;
            }
            list.push((format!("pu_p{}", index), 1.0));
            list.push((format!("pq_p{}", index), charge * 1e-15));
            list.push((format!("pc_p{}", index), 1.0));
        }
        values(&list)
    }

    #[test]
    fn points_lie_one_third_into_every_interval_the_last_included() {
        let rows = vec![row(0.004, Qcrit::Charge(10.0), ""), row(0.01, Qcrit::Charge(16.0), ""), row(0.1, Qcrit::Charge(106.0), "")];
        let cases = group(&rows, "c").unwrap();
        let points = plan(&cases).unwrap();
        assert_eq!(points.len(), 2);
        assert!((points[0].load_pf - 0.006).abs() < 1e-12);
        assert!((points[1].load_pf - 0.04).abs() < 1e-12);
        let Check::Interpolated { expected_fc } = points[1].check else { panic!("{:?}", points[1].check) };
        assert!((expected_fc - 46.0).abs() < 1e-9);
    }

    #[test]
    fn none_rows_give_one_sided_and_grid_checks() {
        let rows = vec![
            row(0.004, Qcrit::Charge(8.0), ""),
            row(0.1, Qcrit::Charge(292.0), ""),
            row(0.14, Qcrit::NoUpset, "no upset up to 10000 fC"),
            row(0.2, Qcrit::NoUpset, "no upset up to 10000 fC"),
        ];
        let points = plan(&group(&rows, "c").unwrap()).unwrap();
        let checks: Vec<&Check> = points.iter().map(|point| &point.check).collect();
        assert!(checks.contains(&&Check::NoUpsetAt { charge_fc: 10000.0 }));
        assert!(checks.contains(&&Check::AtLeast { floor_fc: 292.0 }));
        assert!(checks.contains(&&Check::NoUpsetUpTo { charge_fc: 10000.0 }));
        assert_eq!(points.len(), 5);
        let upset_above_none = vec![row(0.004, Qcrit::NoUpset, "no upset up to 10000 fC"), row(0.1, Qcrit::Charge(292.0), "")];
        assert!(plan(&group(&upset_above_none, "c").unwrap()).is_err());
        let bad_note = vec![row(0.004, Qcrit::Charge(8.0), ""), row(0.1, Qcrit::NoUpset, "nothing")];
        assert!(plan(&group(&bad_note, "c").unwrap()).is_err());
    }

    #[test]
    fn between_two_nones_the_smaller_limit_is_replayed_in_either_order() {
        for (first, second) in [(3000.0, 10000.0), (10000.0, 3000.0)] {
            let rows = vec![
                row(0.004, Qcrit::Charge(8.0), ""),
                row(0.1, Qcrit::NoUpset, &format!("no upset up to {} fC", first)),
                row(0.2, Qcrit::NoUpset, &format!("no upset up to {} fC", second)),
            ];
            let points = plan(&group(&rows, "c").unwrap()).unwrap();
            let between: Vec<&Check> = points.iter().filter(|point| point.load_pf > 0.1 && point.load_pf < 0.2).map(|point| &point.check).collect();
            assert_eq!(between, vec![&Check::NoUpsetUpTo { charge_fc: 3000.0 }], "{} then {}", first, second);
        }
    }

    #[test]
    fn miss_lines_are_plain_words() {
        let rows = vec![row(0.004, Qcrit::Charge(10.0), ""), row(0.01, Qcrit::Charge(16.0), "")];
        let cases = group(&rows, "c").unwrap();
        let points = plan(&cases).unwrap();
        let over = score(&cases, &points, &fresh(&points, 20.0), 1e4, 5.0, 0.5).unwrap();
        assert_eq!(over.misses, vec!["!A/Y/negative at 0.0060000 pF: table 12.0000 fC interpolated, fresh 20.0000 fC, 8.00 of the bound".to_string()]);
        let mut unsettled = fresh(&points, 20.0);
        unsettled.insert("pc_p0".into(), 0.0);
        let over = score(&cases, &points, &unsettled, 1e4, 5.0, 0.5).unwrap();
        assert_eq!(over.misses, vec!["!A/Y/negative at 0.0060000 pF: table 12.0000 fC interpolated, fresh 20.0000 fC, not converged, which decides nothing".to_string()]);
        assert_eq!(claim(&Check::NoUpsetUpTo { charge_fc: 10000.0 }), "table no upset up to 10000.0000 fC");
        assert_eq!(claim(&Check::AtLeast { floor_fc: 292.0 }), "table at least 292.0000 fC");
    }

    #[test]
    fn judging_just_past_the_bound() {
        let check = Check::Interpolated { expected_fc: 105.01 };
        assert!(judge(&check, Some(100.0), 1e4, 5.0, 0.5) > 1.0);
        assert!(judge(&Check::Interpolated { expected_fc: 104.99 }, Some(100.0), 1e4, 5.0, 0.5) < 1.0);
        // below 10 fC the 0.5 fC floor rules
        assert!(judge(&Check::Interpolated { expected_fc: 8.51 }, Some(8.0), 1e4, 5.0, 0.5) > 1.0);
        assert!(judge(&Check::Interpolated { expected_fc: 8.49 }, Some(8.0), 1e4, 5.0, 0.5) < 1.0);
        // one-sided: a fresh charge above the floor passes, one far below fails
        assert_eq!(judge(&Check::AtLeast { floor_fc: 292.0 }, Some(500.0), 1e4, 5.0, 0.5), 0.0);
        assert_eq!(judge(&Check::AtLeast { floor_fc: 292.0 }, None, 1e4, 5.0, 0.5), 0.0);
        assert!(judge(&Check::AtLeast { floor_fc: 292.0 }, Some(250.0), 1e4, 5.0, 0.5) > 1.0);
        // an upset where the table says none always fails
        assert!(judge(&Check::NoUpsetAt { charge_fc: 10000.0 }, Some(9999.0), 1e4, 5.0, 0.5) > 1.0);
        assert_eq!(judge(&Check::NoUpsetAt { charge_fc: 10000.0 }, None, 1e4, 5.0, 0.5), 0.0);
        // a table charge where the fresh run finds none fails
        assert!(judge(&Check::Interpolated { expected_fc: 100.0 }, None, 1e4, 5.0, 0.5) > 1.0);
    }

    #[test]
    fn worst_is_taken_in_either_order() {
        let rows = vec![row(0.004, Qcrit::Charge(10.0), ""), row(0.01, Qcrit::Charge(16.0), ""), row(0.1, Qcrit::Charge(106.0), "")];
        let cases = group(&rows, "c").unwrap();
        let points = plan(&cases).unwrap();
        let two = |first: f64, second: f64| -> Values {
            let mut found = fresh(&points, 0.0);
            found.insert("pq_p0".into(), first * 1e-15);
            found.insert("pq_p1".into(), second * 1e-15);
            found
        };
        // point 0 expects 12 fC, point 1 expects 46 fC
        let a = score(&cases, &points, &two(12.0, 40.0), 1e4, 5.0, 0.5).unwrap();
        let b = score(&cases, &points, &two(10.0, 46.0), 1e4, 5.0, 0.5).unwrap();
        assert!((a.worst - 6.0 / 2.0).abs() < 1e-9, "{}", a.worst);
        assert!((b.worst - 2.0 / 0.5).abs() < 1e-9, "{}", b.worst);
        assert_eq!((a.misses.len(), b.misses.len()), (1, 1));
        assert_eq!((a.charges, b.charges), (2, 2));
        let missing = values(&[("pu_p0".to_string(), 1.0)]);
        assert!(score(&cases, &points, &missing, 1e4, 5.0, 0.5).is_err());
        let mut garbled = two(12.0, 46.0);
        garbled.insert("pu_p1".into(), 0.5);
        assert!(score(&cases, &points, &garbled, 1e4, 5.0, 0.5).is_err());
    }

    #[test]
    fn log_cases_are_replayed_in_log() {
        let rows = vec![log_row(0.003, Qcrit::Charge(8.0)), log_row(0.055, Qcrit::Charge(19.0)), log_row(0.1, Qcrit::Charge(290.0))];
        let cases = group(&rows, "c").unwrap();
        let points = plan(&cases).unwrap();
        let Check::Interpolated { expected_fc } = points[1].check else { panic!("{:?}", points[1].check) };
        // one third into [55, 100] fF in ln Q: 19 * (290 / 19)^(1/3), where linear would give 109
        assert!((expected_fc - 19.0 * (290.0f64 / 19.0).powf(1.0 / 3.0)).abs() < 1e-6, "{}", expected_fc);
        let mut mixed = rows.clone();
        mixed[1].interpolation = Interpolation::Linear;
        assert!(group(&mixed, "c").unwrap_err().to_string().contains("more than one interpolation"));
    }

    #[test]
    fn shortfall_counts_each_target_of_the_table() {
        let rows = vec![
            row(0.003, Qcrit::Charge(8.0), ""),
            row(0.05, Qcrit::Charge(60.0), ""),
            row(0.1, Qcrit::Charge(120.0), ""),
            row(0.14, Qcrit::NoUpset, "no upset up to 10000 fC"),
        ];
        let mut masked = vec![row(0.003, Qcrit::Masked, "forced"), row(0.1, Qcrit::Masked, "forced")];
        for one in &mut masked {
            one.node = "a_2".into();
        }
        let all: Vec<QcritRow> = rows.iter().chain(&masked).cloned().collect();
        let cases = group(&all, "c").unwrap();
        let wanted = expected(&cases);
        // three intervals and one none row, and the masked case
        assert_eq!(wanted.len(), 5);
        let points = plan(&cases).unwrap();
        let mut found = fresh(&points, 60.0);
        let none_at = points.iter().position(|point| point.target == Target::NoneRow(3)).unwrap();
        found.insert(format!("pu_p{}", none_at), 0.0);
        let scored = score(&cases, &points, &found, 1e4, 5.0, 0.5).unwrap();
        assert_eq!(shortfall(&wanted, &scored.decided).unwrap(), 0);

        // one interval's point dropped from the plan
        let mut dropped = points.clone();
        let at = dropped.iter().position(|point| point.target == Target::Interval(1)).unwrap();
        dropped.remove(at);
        let scored = score(&cases, &dropped, &fresh(&dropped, 60.0), 1e4, 5.0, 0.5).unwrap();
        assert_eq!(shortfall(&wanted, &scored.decided).unwrap(), 1);

        // an extra point cannot stand in for a missing one
        let mut swapped = dropped.clone();
        let mut extra = swapped[0].clone();
        extra.target = Target::Interval(7);
        swapped.push(extra);
        let scored = score(&cases, &swapped, &fresh(&swapped, 60.0), 1e4, 5.0, 0.5).unwrap();
        assert!(shortfall(&wanted, &scored.decided).unwrap_err().to_string().contains("does not call for"));

        // a bisection that ran out of steps decides nothing
        let mut unconverged = found.clone();
        unconverged.insert("pc_p0".into(), 0.0);
        let scored = score(&cases, &points, &unconverged, 1e4, 5.0, 0.5).unwrap();
        assert_eq!(shortfall(&wanted, &scored.decided).unwrap(), 1);
        assert!(scored.misses.iter().any(|line| line.contains("not converged")));
    }

    #[test]
    fn a_row_at_the_next_stage_input_takes_no_capacitor() {
        assert_eq!(added_pf(0.0024277, 0.002428).unwrap(), 0.0);
        assert!((added_pf(0.0032737, 0.002428).unwrap() - 0.0008457).abs() < 1e-12);
        assert!(added_pf(0.0024274, 0.002428).unwrap_err().to_string().contains("below the next stage's input"));
    }

    #[test]
    fn liberty_pin_capacitance() {
        let text = "cell (\"inv\") {\n pin (\"A\") {\n  direction : input;\n  capacitance : 0.002400;\n }\n}\n";
        assert_eq!(liberty_capacitance(text, "inv", "A").unwrap(), 0.0024);
        assert!(liberty_capacitance(text, "inv", "B").is_err());
        assert!(liberty_capacitance(text, "nand", "A").is_err());
        assert!(liberty_capacitance(&text.replace("0.002400", "x"), "inv", "A").is_err());
    }

    #[test]
    fn stop_times_are_whole_picoseconds() {
        assert_eq!(whole_picoseconds(3.450502e-9), "3451p");
        assert_eq!(whole_picoseconds(3.2e-9), "3200p");
        assert_eq!(whole_picoseconds(3.2000001e-9), "3201p");
        assert_eq!(whole_picoseconds(1e-12), "1p");
    }

    #[test]
    fn liberty_pins_are_read_in_their_own_cell() {
        let inv = "  cell (\"inv\") {\n    pin (\"Y\") {\n      direction : output;\n      timing () {\n        related_pin : \"A\";\n      }\n    }\n    pin (\"A\") {\n      capacitance : 0.002400;\n    }\n  }\n";
        let nand = "  cell (\"nand\") {\n    pin (\"B\") {\n      capacitance : 0.005000;\n    }\n  }\n";
        for text in [format!("library (\"t\") {{\n{}{}}}\n", inv, nand), format!("library (\"t\") {{\n{}{}}}\n", nand, inv)] {
            assert_eq!(liberty_capacitance(&text, "inv", "A").unwrap(), 0.0024);
            assert_eq!(liberty_capacitance(&text, "nand", "B").unwrap(), 0.005);
            assert!(liberty_capacitance(&text, "inv", "B").unwrap_err().to_string().contains("inv has no pin B"), "{}", text);
            assert!(liberty_capacitance(&text, "nand", "A").unwrap_err().to_string().contains("nand has no pin A"), "{}", text);
            assert!(liberty_capacitance(&text, "inv", "C").is_err());
            assert!(liberty_capacitance(&text, "nor", "A").unwrap_err().to_string().contains("no cell nor"));
            assert!(liberty_capacitance(&text.replace("0.005000", "0.00 5"), "nand", "B").is_err());
            assert!(liberty_capacitance(&text.replace("0.002400", ""), "inv", "A").is_err());
        }

        // a cell that is never closed
        let open = "cell (\"inv\") {\n  pin (\"A\") {\n    capacitance : 0.002400;\n  }\n";
        assert!(liberty_capacitance(open, "inv", "A").unwrap_err().to_string().contains("not closed"));
    }

    #[test]
    fn a_masked_point_misses_past_half_the_swing() {
        let rows = vec![row(0.003, Qcrit::Masked, "forced"), row(0.1, Qcrit::Masked, "forced")];
        let cases = group(&rows, "c").unwrap();
        let points = plan(&cases).unwrap();
        assert_eq!(points.iter().map(|point| &point.check).collect::<Vec<_>>(), vec![&Check::Masked]);
        let moved = |share: f64| values(&[("pm_p0".to_string(), share)]);

        let over = score(&cases, &points, &moved(1.01), 1e4, 5.0, 0.5).unwrap();
        assert_eq!(over.misses.len(), 1, "{:?}", over.misses);
        assert_eq!(over.misses[0], "!A/Y/negative at 0.1000000 pF: table masked, the output holds, fresh output moved 1.010 of vdd/2, 1.01 of the bound");
        assert!((over.masked_worst - 1.01).abs() < 1e-12 && over.worst == 0.0, "{} {}", over.masked_worst, over.worst);

        let under = score(&cases, &points, &moved(0.99), 1e4, 5.0, 0.5).unwrap();
        assert!(under.misses.is_empty(), "{:?}", under.misses);
        assert!((under.masked_worst - 0.99).abs() < 1e-12 && under.masked == 1, "{} {}", under.masked_worst, under.masked);
        assert_eq!(under.decided, [(0, Target::Masked)].into_iter().collect());

        // missing, or garbled in the values file that the deck writes
        assert!(score(&cases, &points, &Values::new(), 1e4, 5.0, 0.5).unwrap_err().to_string().contains("pm_p0"));
        let promised: BTreeSet<String> = ["pm_p0".to_string()].into_iter().collect();
        for text in ["", "pm_p0 = x\n", "pm_p0 = 1.01.0\n", "pm_p0 = nan\n", "pm_p0 = inf\n", "pm_p0 =\n", "pm_p0 = 0.5\npm_p0 = 0.5\n"] {
            let found = ngspice::read_values(text, &promised).and_then(|found| score(&cases, &points, &found, 1e4, 5.0, 0.5));
            assert!(found.is_err(), "{:?}", text);
        }
        let read = ngspice::read_values("pm_p0 = 1.01\n", &promised).unwrap();
        assert_eq!(score(&cases, &points, &read, 1e4, 5.0, 0.5).unwrap().misses.len(), 1);
        assert!(score(&cases, &points, &moved(-0.5), 1e4, 5.0, 0.5).is_err());
        assert!(over.misses[0].contains("moved 1.010 of vdd/2"), "{}", over.misses[0]);
    }
}
