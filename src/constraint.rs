use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::Path;

use crate::cell::{self, Cell};
use crate::config::{Config, Corner};
use crate::deck::{self, fields, number};
use crate::error::{fail, Result};
use crate::liberty::ramp;
use crate::ngspice::{count, get, Run, Values};
use crate::table::{self, Table2};

/// Every bisection stops at this bracket width, and fails past this many halvings.
pub const RESOLUTION: f64 = 1e-12;
pub const STEPS: usize = 16;

/// Setup passes while Q reaches the new value within this multiple of the long-margin delay.
pub const SLACK: f64 = 1.1;

/// A held or captured Q lies within this share of vdd of its rail.
pub const BAND: f64 = 0.1;

pub const POINTS: usize = 3;
pub const TEMPLATE_TABLE: &str = "feqcrit_constraint_3x3";

// run timing
const LEAD: f64 = 20e-12;
const MARGIN: f64 = 2e-9;
const SETTLE: f64 = 500e-12;
const GAP: f64 = 200e-12;
/// a flop's clock stays low this long after a ramp, so its first stage always takes the data in time
const LOW_TIME: f64 = 1e-9;
const TMAX: &str = "2p";
/// A flop's runs are longer by their warm-up edge; 5 ps left eight of nine setup points of D rising
/// bit-equal to 2 ps and moved the ninth by 0.59 ps, inside the 1 ps resolution, in 56% of the time.
const FLOP_TMAX: &str = "5p";

// pulse width bracket
const NARROW: f64 = 2e-12;
const WIDE: f64 = 1e-9;
const FLAT: f64 = 0.1e-12;

/// D rising, then D falling: the constraint's name and whether D ends high.
const EDGES: [(&str, bool); 2] = [("rise", true), ("fall", false)];

/// A rise_constraint and a fall_constraint table, in ns against (related transition ns, constrained
/// transition ns), the row the related transition.
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeTables {
    pub rise: Table2,
    pub fall: Table2,
}

/// The narrowest pulse of the related pin at each point of the table's own axis, the wider of the two data
/// values, in ns against related transition ns.
#[derive(Debug, Clone, PartialEq)]
pub struct PulseTable {
    pub axis: Vec<f64>,
    pub widths: Vec<f64>,
}

/// A latch's or flop's constraints. Setup or hold is `None` where the build did not characterise it,
/// because signoff/pending leaves it out of the Liberty.
#[derive(Debug, Clone, PartialEq)]
pub struct Constraints {
    /// s, the same points on both axes of setup and hold
    pub transitions: Vec<f64>,
    pub setup: Option<EdgeTables>,
    pub hold: Option<EdgeTables>,
    /// a latch's enable or a flop's clock high
    pub high: PulseTable,
    /// a flop's clock low, none for a latch
    pub low: Option<PulseTable>,
}

/// The two kinds of table against both transitions.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Setup,
    Hold,
}

pub const KINDS: [Kind; 2] = [Kind::Setup, Kind::Hold];

impl Kind {
    /// The Liberty timing_type of a latch (enable falling) or a flop (clock rising).
    pub fn timing_type(self, flop: bool) -> &'static str {
        match (self, flop) {
            (Kind::Setup, false) => "setup_falling",
            (Kind::Hold, false) => "hold_falling",
            (Kind::Setup, true) => "setup_rising",
            (Kind::Hold, true) => "hold_rising",
        }
    }
}

/// The data and related pins of a latch (enable falling) or a flop (clock rising).
pub struct Clocked {
    pub data: String,
    pub related: String,
    pub flop: bool,
}

pub fn clocked(cell: &Cell) -> Result<Clocked> {
    if let Some(latch) = &cell.latch {
        return Ok(Clocked { data: latch.data_in.clone(), related: latch.enable.clone(), flop: false });
    }
    if let Some(flop) = &cell.flop {
        return Ok(Clocked { data: flop.data_in.clone(), related: flop.clock.clone(), flop: true });
    }
    fail(format!("{} is no latch or flop, so it has no setup, hold or pulse width", cell.name))
}

/// The transition axis in ns: both axes of setup and hold, and the pulse widths' axis before refinement.
pub fn transitions(config: &Config) -> Vec<f64> {
    table::geometric(config.liberty.first_transition_ns, config.liberty.last_transition_ns, POINTS)
}

/// How many halvings take a bracket of this width down to the resolution.
pub fn halvings(width: f64) -> usize {
    let mut count = 0;
    let mut left = width;
    while left > RESOLUTION {
        left /= 2.0;
        count += 1;
    }
    count
}

fn check_brackets(cell: &Cell, what: &str, lows: &[f64], highs: &[f64]) -> Result<()> {
    for (low, high) in lows.iter().zip(highs) {
        if !(high > low) {
            return fail(format!("{}: the {} bracket {} s .. {} s is empty", cell.name, what, low, high));
        }
        let needed = halvings(high - low);
        if needed > STEPS {
            return fail(format!("{}: the {} bracket of {} s needs {} halvings, more than {}", cell.name, what, high - low, needed, STEPS));
        }
    }
    Ok(())
}

/// The 3 by 3 points of the setup and hold tables and the ends of each bisection's bracket, in s.
struct Grid {
    /// point i * 3 + j: related ramp i, constrained ramp j
    related: Vec<f64>,
    constrained: Vec<f64>,
    margins: Vec<f64>,
    setup_lows: Vec<f64>,
    hold_highs: Vec<f64>,
    hold_lows: Vec<f64>,
}

/// Setup passes at the long margin and fails with D moving after the related pin's ramp; hold passes with
/// D moving after both ramps and fails with D moving a long margin before the edge.
fn brackets(config: &Config, cell: &Cell) -> Result<Grid> {
    let ramps: Vec<f64> = transitions(config).iter().map(|ns| ramp(ns * 1e-9)).collect();
    let mut related = Vec::new();
    let mut constrained = Vec::new();
    for related_ramp in &ramps {
        for data_ramp in &ramps {
            related.push(*related_ramp);
            constrained.push(*data_ramp);
        }
    }
    let both = |related_ramp: &f64, data_ramp: &f64| (related_ramp + data_ramp) / 2.0;
    let margins: Vec<f64> = related.iter().zip(&constrained).map(|(related_ramp, data_ramp)| MARGIN + both(related_ramp, data_ramp)).collect();
    let setup_lows: Vec<f64> = related.iter().map(|related_ramp| -(related_ramp / 2.0 + GAP)).collect();
    let hold_highs: Vec<f64> = related.iter().zip(&constrained).map(|(related_ramp, data_ramp)| both(related_ramp, data_ramp) + GAP).collect();
    let hold_lows: Vec<f64> = margins.iter().map(|margin| -margin).collect();
    check_brackets(cell, "setup", &setup_lows, &margins)?;
    check_brackets(cell, "hold", &hold_lows, &hold_highs)?;
    Ok(Grid { related, constrained, margins, setup_lows, hold_highs, hold_lows })
}

/// The related ramps in s of pulse width points in ns, each bracket from a narrow pulse that fails to one a
/// ramp and a nanosecond wide that passes.
fn pulse_ramps(cell: &Cell, points: &[f64]) -> Result<Vec<f64>> {
    if let Some(bad) = points.iter().find(|point| !(**point > 0.0 && point.is_finite())) {
        return fail(format!("{}: a pulse width point of {} ns", cell.name, bad));
    }
    let ramps: Vec<f64> = points.iter().map(|ns| ramp(ns * 1e-9)).collect();
    let highs: Vec<f64> = ramps.iter().map(|related_ramp| related_ramp + WIDE).collect();
    check_brackets(cell, "pulse width", &vec![NARROW; ramps.len()], &highs)?;
    Ok(ramps)
}

/// Setup and hold jobs of the kinds asked, one for each kind and D edge, in folders named after `folder`.
pub fn runs(config: &Config, corner: &Corner, cell: &Cell, header: &str, folder: &Path, kinds: &[Kind]) -> Result<Vec<Run>> {
    let (template, shared, jobs) = if clocked(cell)?.flop { flop_jobs(config, corner, cell, kinds, &[], &[])? } else { latch_jobs(config, corner, cell, kinds, &[])? };
    job_runs(template, shared, jobs, cell, header, folder)
}

/// Pulse width jobs, one for each D edge: the high pulse of a latch's enable or a flop's clock at `high`,
/// and a flop's low clock pulse at `low`, related transitions in ns.
pub fn pulse_runs(config: &Config, corner: &Corner, cell: &Cell, header: &str, folder: &Path, high: &[f64], low: &[f64]) -> Result<Vec<Run>> {
    if high.is_empty() && low.is_empty() {
        return Ok(Vec::new());
    }
    let (template, shared, jobs) = if clocked(cell)?.flop {
        flop_jobs(config, corner, cell, &[], high, low)?
    } else if low.is_empty() {
        latch_jobs(config, corner, cell, &[], high)?
    } else {
        return fail(format!("{} is a latch, so it has no low pulse width", cell.name));
    };
    job_runs(template, shared, jobs, cell, header, folder)
}

/// Setup, hold and pulse width jobs on the base axis, without refinement, for a bench of its own that
/// reads them with `read_base`.
pub fn base_runs(config: &Config, corner: &Corner, cell: &Cell, header: &str, folder: &Path) -> Result<Vec<Run>> {
    let axis = transitions(config);
    let low = if clocked(cell)?.flop { axis.clone() } else { Vec::new() };
    let mut all = runs(config, corner, cell, header, folder, &KINDS)?;
    all.extend(pulse_runs(config, corner, cell, header, folder, &axis, &low)?);
    Ok(all)
}

/// Every table of `base_runs`.
pub fn read_base(config: &Config, cell: &Cell, values: &Values) -> Result<Constraints> {
    let (setup, hold) = read(config, cell, values, &KINDS)?;
    let axis = transitions(config);
    let low_axis = if clocked(cell)?.flop { axis.clone() } else { Vec::new() };
    let (high, low) = pulse_read(cell, values, &axis, &low_axis)?;
    let low = if low_axis.is_empty() { None } else { Some(PulseTable { axis: low_axis, widths: low }) };
    Ok(Constraints { transitions: axis.iter().map(|ns| ns * 1e-9).collect(), setup, hold, high: PulseTable { axis, widths: high }, low })
}

/// A template, its fields for every job, and each job's name, block and names.
type Jobs = (&'static str, BTreeMap<&'static str, String>, Vec<(String, String, BTreeSet<String>)>);

/// A latch's setup and hold of the kinds asked and its enable's pulse width at `high`.
fn latch_jobs(config: &Config, corner: &Corner, cell: &Cell, kinds: &[Kind], high: &[f64]) -> Result<Jobs> {
    let clocked = clocked(cell)?;
    let vdd = corner.vdd;
    let out = cell::net(&cell.outputs[0]);
    let data = cell::net(&clocked.data);
    let enable = cell::net(&clocked.related);
    let Grid { related, constrained, margins, setup_lows, hold_highs, hold_lows } = brackets(config, cell)?;
    let pulse_ramps = pulse_ramps(cell, high)?;
    let data_ramp = ramp(config.liberty.first_transition_ns * 1e-9);

    let common = |edge: &str, rising: bool| {
        let (old, new) = if rising { (0.0, vdd) } else { (vdd, 0.0) };
        fields([
            ("data", data.clone()),
            ("enable", enable.clone()),
            ("out", out.clone()),
            ("edge", edge.to_string()),
            ("old", old.to_string()),
            ("new", new.to_string()),
            ("vdd", vdd.to_string()),
            ("middle", number(0.5 * vdd)),
            ("band", number(BAND * vdd)),
            ("high_level", number(0.99 * vdd)),
            ("lead", number(LEAD)),
            ("settle", number(SETTLE)),
            ("resolution", number(RESOLUTION)),
            ("steps", STEPS.to_string()),
            ("tmax", TMAX.to_string()),
            ("count", related.len().to_string()),
        ])
    };

    let mut jobs = Vec::new();
    for (edge, rising) in EDGES {
        let extreme = if rising { "max" } else { "min" };

        if kinds.contains(&Kind::Setup) {
            let mut setup = common(edge, rising);
            setup.insert("vectors", [deck::vector("related", &related), deck::vector("constrained", &constrained), deck::vector("lows", &setup_lows), deck::vector("highs", &margins)].join("\n"));
            setup.insert("slack", SLACK.to_string());
            setup.insert("extreme", extreme.into());
            setup.insert("sense", (if rising { "1" } else { "-1" }).into());
            jobs.push((format!("setup-{}", edge), deck::render("constraint_setup.sp", &setup)?, names(&SETUP, &["sd"], edge, related.len())));
        }

        if kinds.contains(&Kind::Hold) {
            let mut hold = common(edge, rising);
            hold.insert("vectors", [deck::vector("related", &related), deck::vector("constrained", &constrained), deck::vector("lows", &hold_lows), deck::vector("highs", &hold_highs)].join("\n"));
            hold.insert("extreme", extreme.into());
            jobs.push((format!("hold-{}", edge), deck::render("constraint_hold.sp", &hold)?, names(&HOLD, &[], edge, related.len())));
        }

        if !pulse_ramps.is_empty() {
            let mut pulse = common(edge, rising);
            pulse.insert("count", pulse_ramps.len().to_string());
            pulse.insert("vectors", deck::vector("related", &pulse_ramps));
            pulse.insert("narrow", number(NARROW));
            pulse.insert("wide", number(WIDE));
            pulse.insert("flat", number(FLAT));
            pulse.insert("gap", number(GAP));
            pulse.insert("data_ramp", number(data_ramp));
            jobs.push((format!("pulse-{}", edge), deck::render("constraint_pulse.sp", &pulse)?, names(&PULSE, &[], edge, pulse_ramps.len())));
        }
    }

    let shared = fields([
        ("cell", cell.name.clone()),
        ("corner", corner.name.clone()),
        ("supplies", cell::supply_lines(&[cell], vdd)),
        ("data", data),
        ("enable", enable),
        ("out", out),
        ("vdd", vdd.to_string()),
        ("ports", cell::connections(cell, &cell.name, &[], &BTreeMap::new())),
        ("load", number(config.liberty.first_load_pf * 1e-12)),
    ]);
    Ok(("constraint.sp", shared, jobs))
}

/// One run for each (job, block, names), the block placed in the template's deck.
fn job_runs(template: &str, shared: BTreeMap<&'static str, String>, jobs: Vec<(String, String, BTreeSet<String>)>, cell: &Cell, header: &str, folder: &Path) -> Result<Vec<Run>> {
    let mut runs = Vec::new();
    for (job, block, expect) in jobs {
        let mut fields = shared.clone();
        fields.insert("blocks", block);
        let text = deck::render(template, &fields)?;
        runs.push(job_run(cell, header, folder, &job, text, expect));
    }
    Ok(runs)
}

/// The names that one bisection block prints at each point.
fn names(bisection: &[&str], more: &[&str], edge: &str, points: usize) -> BTreeSet<String> {
    let mut found = BTreeSet::new();
    for point in 0..points {
        for prefix in bisection.iter().chain(more) {
            found.insert(format!("{}_{}_p{}", prefix, edge, point));
        }
    }
    found
}

fn job_run(cell: &Cell, header: &str, folder: &Path, job: &str, deck: String, expect: BTreeSet<String>) -> Run {
    let name = folder.file_name().map(|name| name.to_string_lossy().to_string()).unwrap_or_default();
    Run {
        label: format!("{} {} {}", name, crate::set::probe::short(&cell.name), job),
        folder: folder.with_file_name(format!("{}-{}", name, job)),
        deck,
        files: vec![("header.spice".into(), header.to_string()), ("cells.spice".into(), cell.netlist.text())],
        expect,
    }
}

/// A flop's setup and hold of the kinds asked against its clock's rising edge, and its high and low clock
/// pulses at `high` and `low`. Every run starts with a warm-up edge that writes the old value, because the
/// operating point leaves a flop's loops unset.
fn flop_jobs(config: &Config, corner: &Corner, cell: &Cell, kinds: &[Kind], high: &[f64], low: &[f64]) -> Result<Jobs> {
    let clocked = clocked(cell)?;
    let vdd = corner.vdd;
    let out = cell::net(&cell.outputs[0]);
    let data = cell::net(&clocked.data);
    let clock = cell::net(&clocked.related);
    let Grid { related, constrained, margins, setup_lows, hold_highs, hold_lows } = brackets(config, cell)?;
    let pulse_ramps = [pulse_ramps(cell, high)?, pulse_ramps(cell, low)?];
    let data_ramp = ramp(config.liberty.first_transition_ns * 1e-9);

    let common = |edge: &str, old: f64, new: f64| {
        let rising = new > old;
        fields([
            ("data", data.clone()),
            ("clock", clock.clone()),
            ("out", out.clone()),
            ("edge", edge.to_string()),
            ("old", old.to_string()),
            ("new", new.to_string()),
            ("vdd", vdd.to_string()),
            ("middle", number(0.5 * vdd)),
            ("band", number(BAND * vdd)),
            ("lead", number(LEAD)),
            ("settle", number(SETTLE)),
            ("gap", number(GAP)),
            ("low_time", number(LOW_TIME)),
            ("slack", SLACK.to_string()),
            ("resolution", number(RESOLUTION)),
            ("steps", STEPS.to_string()),
            ("tmax", FLOP_TMAX.to_string()),
            ("count", related.len().to_string()),
            ("extreme", (if rising { "max" } else { "min" }).to_string()),
            ("sense", (if rising { "1" } else { "-1" }).to_string()),
        ])
    };
    let out_edge = |old: f64, new: f64| (if new > old { "rise" } else { "fall" }).to_string();

    let mut jobs = Vec::new();
    for (edge, rising) in EDGES {
        // setup: Q follows D's edge; hold: D's edge is the move back, so Q goes the other way
        let (setup_old, setup_new) = if rising { (0.0, vdd) } else { (vdd, 0.0) };
        if kinds.contains(&Kind::Setup) {
            let mut setup = common(edge, setup_old, setup_new);
            setup.insert("vectors", [deck::vector("related", &related), deck::vector("constrained", &constrained), deck::vector("lows", &setup_lows), deck::vector("highs", &margins)].join("\n"));
            jobs.push((format!("setup-{}", edge), deck::render("flop_setup.sp", &setup)?, names(&SETUP, &["sd"], edge, related.len())));
        }

        if kinds.contains(&Kind::Hold) {
            let mut hold = common(edge, setup_new, setup_old);
            hold.insert("margin", number(MARGIN));
            hold.insert("out_edge", out_edge(setup_new, setup_old));
            hold.insert("vectors", [deck::vector("related", &related), deck::vector("constrained", &constrained), deck::vector("lows", &hold_lows), deck::vector("highs", &hold_highs)].join("\n"));
            jobs.push((format!("hold-{}", edge), deck::render("flop_hold.sp", &hold)?, names(&HOLD, &["hd"], edge, related.len())));
        }

        let mut pulses = Vec::new();
        let mut expect = BTreeSet::new();
        for ((kind, prefix, sign, warm_high, warm_fall, first), ramps) in
            [("high", "m", "", number(SETTLE), "1", ("rise", "2", "fall", "2")), ("low", "l", "-", "1".to_string(), "0", ("fall", "1", "rise", "2"))].into_iter().zip(&pulse_ramps)
        {
            if ramps.is_empty() {
                continue;
            }
            let mut pulse = common(edge, setup_old, setup_new);
            pulse.insert("count", ramps.len().to_string());
            pulse.insert("vectors", deck::vector("related", ramps));
            pulse.insert("kind", kind.into());
            pulse.insert("out_edge", out_edge(setup_old, setup_new));
            pulse.insert("prefix", prefix.into());
            pulse.insert("sign", sign.into());
            pulse.insert("warm_high", warm_high);
            pulse.insert("warm_fall", warm_fall.into());
            pulse.insert("peak", (if kind == "high" { "max" } else { "min" }).into());
            pulse.insert("peak_sense", (if kind == "high" { "1" } else { "-1" }).into());
            pulse.insert("first", first.0.into());
            pulse.insert("first_count", first.1.into());
            pulse.insert("second", first.2.into());
            pulse.insert("second_count", first.3.into());
            pulse.insert("narrow", number(NARROW));
            pulse.insert("wide", number(WIDE));
            pulse.insert("flat", number(FLAT));
            pulse.insert("data_ramp", number(data_ramp));
            pulses.push(deck::render("flop_pulse.sp", &pulse)?);
            expect.extend(names(if kind == "high" { &PULSE } else { &LOW }, &[], edge, ramps.len()));
        }
        if !pulses.is_empty() {
            jobs.push((format!("pulse-{}", edge), pulses.join("\n"), expect));
        }
    }

    let shared = fields([
        ("cell", cell.name.clone()),
        ("corner", corner.name.clone()),
        ("supplies", cell::supply_lines(&[cell], vdd)),
        ("data", data),
        ("clock", clock),
        ("out", out),
        ("ports", cell::connections(cell, &cell.name, &[], &BTreeMap::new())),
        ("load", number(config.liberty.first_load_pf * 1e-12)),
    ]);
    Ok(("flop_constraint.sp", shared, jobs))
}

/// The names of a bisection's result, step count and last bracket width.
const SETUP: [&str; 3] = ["su", "sn", "sw"];
const HOLD: [&str; 3] = ["ho", "hn", "hw"];
const PULSE: [&str; 3] = ["mp", "mn", "mw"];
const LOW: [&str; 3] = ["lp", "ln", "lw"];

/// One bisection's result in s, after checking that it converged.
fn bisected(values: &Values, cell: &Cell, names: [&str; 3], what: &str, edge: &str, point: usize, at: &str) -> Result<f64> {
    let name = |prefix: &str| format!("{}_{}_p{}", prefix, edge, point);
    let value = get(values, &name(names[0]))?;
    let steps = count(values, &name(names[1]))?;
    let width = get(values, &name(names[2]))?;
    if !value.is_finite() || !width.is_finite() {
        return fail(format!("{}: {} of D {} at {} is {} s with a bracket of {} s", cell.name, what, edge, at, value, width));
    }
    if steps > STEPS || !(width >= 0.0 && width <= RESOLUTION) {
        return fail(format!(
            "{}: {} of D {} at {} did not converge: the bracket is {:.3} ps after {} steps, where {} ps in at most {} is asked",
            cell.name, what, edge, at, width * 1e12, steps, RESOLUTION * 1e12, STEPS
        ));
    }
    Ok(value)
}

/// A 3 by 3 table in ns from each point's value in s, row the related transition.
fn grid(axis: &[f64], mut value: impl FnMut(usize, usize) -> Result<f64>) -> Result<Table2> {
    let mut rows = Vec::new();
    for i in 0..POINTS {
        let mut row = Vec::new();
        for j in 0..POINTS {
            row.push(table::round(value(i, j)? * 1e9));
        }
        rows.push(row);
    }
    Ok(Table2 { index_1: axis.to_vec(), index_2: axis.to_vec(), values: rows })
}

/// The setup or hold tables of both D edges.
fn kind_tables(axis: &[f64], cell: &Cell, values: &Values, kind: Kind) -> Result<EdgeTables> {
    let at = |i: usize, j: usize| format!("related {} ns, constrained {} ns", axis[i], axis[j]);
    let mut tables = Vec::new();
    for (edge, _) in EDGES {
        let table = match kind {
            Kind::Setup => grid(axis, |i, j| {
                let point = i * POINTS + j;
                let delay = get(values, &format!("sd_{}_p{}", edge, point))?;
                if !(delay > 0.0 && delay.is_finite()) {
                    return fail(format!("{}: the long-margin delay of D {} at {} is {} s", cell.name, edge, at(i, j), delay));
                }
                bisected(values, cell, SETUP, "setup", edge, point, &at(i, j))
            })?,
            Kind::Hold => grid(axis, |i, j| bisected(values, cell, HOLD, "hold", edge, i * POINTS + j, &at(i, j)))?,
        };
        tables.push(table);
    }
    let fall = tables.pop().unwrap();
    let rise = tables.pop().unwrap();
    Ok(EdgeTables { rise, fall })
}

/// The setup and hold tables of the kinds asked, from the values of `runs`.
pub fn read(config: &Config, cell: &Cell, values: &Values, kinds: &[Kind]) -> Result<(Option<EdgeTables>, Option<EdgeTables>)> {
    let clocked = clocked(cell)?;
    let axis = transitions(config);
    let setup = if kinds.contains(&Kind::Setup) { Some(kind_tables(&axis, cell, values, Kind::Setup)?) } else { None };
    let hold = if kinds.contains(&Kind::Hold) { Some(kind_tables(&axis, cell, values, Kind::Hold)?) } else { None };
    if clocked.flop && hold.is_some() {
        hold_references(&axis, cell, values)?;
    }

    // a D change cannot pass both setup and hold, so the window between them is never empty
    if let (Some(setup), Some(hold)) = (&setup, &hold) {
        for (edge, setup, hold) in [("rise", &setup.rise, &hold.rise), ("fall", &setup.fall, &hold.fall)] {
            for i in 0..POINTS {
                for j in 0..POINTS {
                    if !(setup.values[i][j] + hold.values[i][j] > 0.0) {
                        return fail(format!(
                            "{}: setup {} ns and hold {} ns of D {} at related {} ns, constrained {} ns leave no window",
                            cell.name, setup.values[i][j], hold.values[i][j], edge, axis[i], axis[j]
                        ));
                    }
                }
            }
        }
    }
    Ok((setup, hold))
}

/// The pulse widths at `high` and `low` (related transitions in ns) from the values of `pulse_runs`, each
/// the wider of the two data values, in ns.
pub fn pulse_read(cell: &Cell, values: &Values, high: &[f64], low: &[f64]) -> Result<(Vec<f64>, Vec<f64>)> {
    if !clocked(cell)?.flop && !low.is_empty() {
        return fail(format!("{} is a latch, so it has no low pulse width", cell.name));
    }
    Ok((pulse_widths(high, cell, values, PULSE, "high")?, pulse_widths(low, cell, values, LOW, "low")?))
}

/// The wider of the two data values' pulse widths at each related transition, in ns.
fn pulse_widths(axis: &[f64], cell: &Cell, values: &Values, names: [&str; 3], kind: &str) -> Result<Vec<f64>> {
    let mut found = Vec::new();
    for (i, transition) in axis.iter().enumerate() {
        let mut widths = Vec::new();
        for (edge, _) in EDGES {
            let width = bisected(values, cell, names, &format!("{} pulse width", kind), edge, i, &format!("related {} ns", transition))?;
            if !(width > 0.0) {
                return fail(format!("{}: the {} pulse width for D {} at related {} ns is {} s", cell.name, kind, edge, transition, width));
            }
            widths.push(width);
        }
        found.push(table::round(wider(&widths) * 1e9));
    }
    Ok(found)
}

/// A flop's hold is judged on the clock-to-Q delay with D moving back late, which must be positive.
fn hold_references(axis: &[f64], cell: &Cell, values: &Values) -> Result<()> {
    for (edge, _) in EDGES {
        for i in 0..POINTS {
            for j in 0..POINTS {
                let delay = get(values, &format!("hd_{}_p{}", edge, i * POINTS + j))?;
                if !(delay > 0.0 && delay.is_finite()) {
                    return fail(format!(
                        "{}: the reference delay of the hold of D {} at related {} ns, constrained {} ns is {} s",
                        cell.name, edge, axis[i], axis[j], delay
                    ));
                }
            }
        }
    }
    Ok(())
}

fn wider(widths: &[f64]) -> f64 {
    widths.iter().copied().fold(f64::NEG_INFINITY, f64::max)
}

fn list(values: &[f64]) -> String {
    values.iter().map(|value| format!("{:.7}", value)).collect::<Vec<_>>().join(", ")
}

fn table_text(out: &mut String, name: &str, table: &Table2) -> Result<()> {
    table.check()?;
    if table.index_1.len() != POINTS || table.index_2.len() != POINTS {
        return fail(format!("a constraint table is {} by {}, not {} by {}", table.index_1.len(), table.index_2.len(), POINTS, POINTS));
    }
    let _ = writeln!(out, "        {} (\"{}\") {{", name, TEMPLATE_TABLE);
    let _ = writeln!(out, "          index_1 (\"{}\");", list(&table.index_1));
    let _ = writeln!(out, "          index_2 (\"{}\");", list(&table.index_2));
    let rows: Vec<String> = table.values.iter().map(|row| format!("\"{}\"", list(row))).collect();
    let _ = writeln!(out, "          values ({});", rows.join(", \\\n            "));
    let _ = writeln!(out, "        }}");
    Ok(())
}

/// The template of a pulse width table of this many points.
pub fn list_template(points: usize) -> String {
    format!("feqcrit_constraint_{}", points)
}

fn pulse_text(out: &mut String, cell: &Cell, name: &str, table: &PulseTable) -> Result<()> {
    let rising = table.axis.windows(2).all(|pair| pair[1] > pair[0]);
    if table.axis.len() < 2 || table.axis.len() != table.widths.len() || !rising {
        return fail(format!("{}: a pulse width table needs two or more widths on a rising axis of as many points, not {} on {}", cell.name, table.widths.len(), table.axis.len()));
    }
    let _ = writeln!(out, "        {} (\"{}\") {{", name, list_template(table.axis.len()));
    let _ = writeln!(out, "          index_1 (\"{}\");", list(&table.axis));
    let _ = writeln!(out, "          values (\"{}\");", list(&table.widths));
    let _ = writeln!(out, "        }}");
    Ok(())
}

/// The timing groups of pin D (setup_falling and hold_falling of a latch, setup_rising and hold_rising of a
/// flop) and of the enable or clock pin (min_pulse_width), less the timing types in `left_out`.
pub fn liberty_groups(constraints: &Constraints, cell: &Cell, left_out: &[String]) -> Result<(String, String)> {
    let clocked = clocked(cell)?;
    let mut data = String::new();
    for (kind, tables) in [(Kind::Setup, &constraints.setup), (Kind::Hold, &constraints.hold)] {
        let timing_type = kind.timing_type(clocked.flop);
        if left_out.iter().any(|other| other == timing_type) {
            continue;
        }
        let Some(tables) = tables else {
            return fail(format!("{}: {} is written, but it was not characterised", cell.name, timing_type));
        };
        let _ = writeln!(data, "      timing () {{");
        let _ = writeln!(data, "        related_pin : \"{}\";", clocked.related);
        let _ = writeln!(data, "        timing_type : {};", timing_type);
        table_text(&mut data, "rise_constraint", &tables.rise)?;
        table_text(&mut data, "fall_constraint", &tables.fall)?;
        let _ = writeln!(data, "      }}");
    }

    if clocked.flop != constraints.low.is_some() {
        return fail(format!("{}: a {} has {} low pulse width", cell.name, if clocked.flop { "flop" } else { "latch" }, if clocked.flop { "no" } else { "a" }));
    }
    let mut related = String::new();
    if left_out.iter().any(|other| other == "min_pulse_width") {
        return Ok((data, related));
    }
    let _ = writeln!(related, "      timing () {{");
    let _ = writeln!(related, "        related_pin : \"{}\";", clocked.related);
    let _ = writeln!(related, "        timing_type : min_pulse_width;");
    pulse_text(&mut related, cell, "rise_constraint", &constraints.high)?;
    if let Some(low) = &constraints.low {
        pulse_text(&mut related, cell, "fall_constraint", low)?;
    }
    let _ = writeln!(related, "      }}");
    Ok((data, related))
}

/// The 3 by 3 template where a setup or hold table is written, and a template for each size of pulse
/// width table.
pub fn templates(two_d: bool, sizes: &BTreeSet<usize>) -> String {
    let indices = |count: usize| (1..=count).map(|i| i.to_string()).collect::<Vec<_>>().join(", ");
    let mut out = String::new();
    if two_d {
        let _ = writeln!(out, "  lu_table_template (\"{}\") {{", TEMPLATE_TABLE);
        let _ = writeln!(out, "    variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;");
        let _ = writeln!(out, "    index_1 (\"{}\");\n    index_2 (\"{}\");\n  }}", indices(POINTS), indices(POINTS));
    }
    for size in sizes {
        let _ = writeln!(out, "  lu_table_template (\"{}\") {{", list_template(*size));
        let _ = writeln!(out, "    variable_1 : related_pin_transition;");
        let _ = writeln!(out, "    index_1 (\"{}\");\n  }}", indices(*size));
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Subckt;

    const LATCH: &str = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
    const FLOP: &str = "sky130_fd_sc_hd__dfxtp_1";
    const EXTRA: &str = "\n[[cell]]\nname = \"sky130_fd_sc_hd__lpflow_inputisolatch_1\"\nfunction = { Q = \"IQ\" }\nlatch = { data_in = \"D\", enable = \"SLEEP_B\" }\n";
    const FLOP_EXTRA: &str = "\n[[cell]]\nname = \"sky130_fd_sc_hd__dfxtp_1\"\nfunction = { Q = \"IQ\" }\nflop = { next_state = \"D\", clocked_on = \"CLK\" }\n";

    fn config() -> Config {
        let mut text = include_str!("../feqcrit.toml").to_string();
        if !text.contains(LATCH) {
            text.push_str(EXTRA);
        }
        if !text.contains(FLOP) {
            text.push_str(FLOP_EXTRA);
        }
        Config::parse(&text).unwrap()
    }

    fn kit_cell(config: &Config, name: &str) -> Cell {
        let netlist = std::fs::read_to_string(format!("tests/fixtures/extracted/{}.spice", name)).unwrap();
        let lef = std::fs::read_to_string(config.lef()).unwrap();
        Cell::from_netlist(config, name, Subckt::parse(&netlist, name).unwrap(), &lef).unwrap()
    }

    /// A converged result for every point, each value its own: setup 100 + 10 i + j ps, hold 50 + 10 i + j ps,
    /// pulse width 200 + i ps for D rising and 190 + 20 i ps for D falling, so neither edge is always the wider.
    fn sample() -> Values {
        let mut values = Values::new();
        for (edge, _) in EDGES {
            for i in 0..POINTS {
                for j in 0..POINTS {
                    let point = i * POINTS + j;
                    let shift = (10 * i + j) as f64 * 1e-12;
                    values.insert(format!("su_{}_p{}", edge, point), 100e-12 + shift);
                    values.insert(format!("sd_{}_p{}", edge, point), 120e-12);
                    values.insert(format!("ho_{}_p{}", edge, point), 50e-12 + shift);
                    for (steps, width) in [("sn", "sw"), ("hn", "hw")] {
                        values.insert(format!("{}_{}_p{}", steps, edge, point), 12.0);
                        values.insert(format!("{}_{}_p{}", width, edge, point), 0.7e-12);
                    }
                }
            }
            for i in 0..POINTS {
                let width = if edge == "rise" { 200e-12 + i as f64 * 1e-12 } else { 190e-12 + 20.0 * i as f64 * 1e-12 };
                values.insert(format!("mp_{}_p{}", edge, i), width);
                values.insert(format!("mn_{}_p{}", edge, i), 11.0);
                values.insert(format!("mw_{}_p{}", edge, i), 0.8e-12);
            }
        }
        values
    }

    fn error(values: &Values) -> String {
        let config = config();
        read_base(&config, &kit_cell(&config, LATCH), values).unwrap_err().to_string()
    }

    #[test]
    fn reads_tables_in_ns_on_the_transition_axis() {
        let config = config();
        let cell = kit_cell(&config, LATCH);
        let found = read_base(&config, &cell, &sample()).unwrap();
        assert_eq!(found.setup.as_ref().unwrap().rise.index_1, vec![0.01, 0.122474, 1.5]);
        assert_eq!(found.setup.as_ref().unwrap().rise.index_2, found.setup.as_ref().unwrap().rise.index_1);
        for (found, expected) in found.transitions.iter().zip([0.01e-9, 0.122474e-9, 1.5e-9]) {
            assert!((found / expected - 1.0).abs() < 1e-12, "{} {}", found, expected);
        }
        // row is the related transition, column the constrained one
        assert_eq!(found.setup.as_ref().unwrap().rise.values[1][2], 0.112);
        assert_eq!(found.setup.as_ref().unwrap().fall.values[2][0], 0.12);
        assert_eq!(found.hold.as_ref().unwrap().rise.values[0][1], 0.051);
        assert_eq!(found.hold.as_ref().unwrap().fall.values[2][2], 0.072);
    }

    #[test]
    fn pulse_width_is_the_wider_edge_in_either_order() {
        let config = config();
        let found = read_base(&config, &kit_cell(&config, LATCH), &sample()).unwrap();
        // rising wider at the first point, falling wider at the last two
        assert_eq!(found.high.widths, vec![0.2, 0.21, 0.23]);
        assert_eq!(wider(&[3.0, 2.0]), 3.0);
        assert_eq!(wider(&[2.0, 3.0]), 3.0);
        assert_eq!(wider(&[-2.0, -3.0]), -2.0);
    }

    #[test]
    fn steps_just_past_the_limit_fail() {
        let mut values = sample();
        values.insert("sn_rise_p4".into(), STEPS as f64);
        values.insert("mn_fall_p2".into(), STEPS as f64);
        let config = config();
        assert!(read_base(&config, &kit_cell(&config, LATCH), &values).is_ok());
        for name in ["sn_rise_p4", "hn_fall_p8", "mn_fall_p2"] {
            let mut past = values.clone();
            past.insert(name.into(), STEPS as f64 + 1.0);
            assert!(error(&past).contains("did not converge"), "{}", name);
        }
    }

    #[test]
    fn a_bracket_just_past_the_resolution_fails() {
        let mut values = sample();
        values.insert("hw_fall_p3".into(), RESOLUTION);
        let config = config();
        assert!(read_base(&config, &kit_cell(&config, LATCH), &values).is_ok());
        for name in ["sw_rise_p0", "hw_fall_p3", "mw_rise_p1"] {
            let mut past = values.clone();
            past.insert(name.into(), RESOLUTION * 1.001);
            let message = error(&past);
            assert!(message.contains("did not converge") && message.contains("1.001 ps"), "{}", message);
        }
    }

    #[test]
    fn missing_and_garbled_values_fail() {
        for name in ["su_fall_p8", "sd_rise_p0", "ho_rise_p5", "hn_fall_p1", "mp_fall_p0", "mw_rise_p2"] {
            let mut values = sample();
            values.remove(name);
            assert!(error(&values).contains(&format!("no value {}", name)), "{}", name);
        }
        for (name, value) in [("su_rise_p1", f64::NAN), ("ho_fall_p2", f64::INFINITY), ("sw_fall_p0", f64::NAN), ("sn_rise_p0", 2.5), ("hn_rise_p0", -1.0)] {
            let mut values = sample();
            values.insert(name.into(), value);
            assert!(read_base(&config(), &kit_cell(&config(), LATCH), &values).is_err(), "{} = {}", name, value);
        }
        let mut values = sample();
        values.insert("sw_rise_p3".into(), -0.5e-12);
        assert!(error(&values).contains("did not converge"));
    }

    #[test]
    fn a_missing_long_margin_delay_or_pulse_fails() {
        let mut values = sample();
        values.insert("sd_fall_p7".into(), 0.0);
        assert!(error(&values).contains("long-margin delay"));
        let mut values = sample();
        values.insert("mp_rise_p1".into(), -1e-12);
        assert!(error(&values).contains("pulse width"));
    }

    #[test]
    fn setup_and_hold_must_leave_a_window() {
        // setup 0.1 ns at point 0 of D falling: hold -0.1 ns closes the window, -0.099 ns leaves 1 ps
        let mut values = sample();
        values.insert("ho_fall_p0".into(), -99e-12);
        let config = config();
        assert!(read_base(&config, &kit_cell(&config, LATCH), &values).is_ok());
        values.insert("ho_fall_p0".into(), -100e-12);
        assert!(error(&values).contains("leave no window"));
    }

    #[test]
    fn halvings_just_past_the_step_limit() {
        let limit = RESOLUTION * 2f64.powi(STEPS as i32);
        assert_eq!(halvings(limit), STEPS);
        assert_eq!(halvings(limit * 1.001), STEPS + 1);
        assert_eq!(halvings(RESOLUTION), 0);
        let config = config();
        let cell = kit_cell(&config, LATCH);
        assert!(check_brackets(&cell, "setup", &[0.0], &[limit]).is_ok());
        assert!(check_brackets(&cell, "setup", &[0.0], &[limit * 1.001]).unwrap_err().to_string().contains("halvings"));
        assert!(check_brackets(&cell, "hold", &[1e-12], &[1e-12]).unwrap_err().to_string().contains("empty"));
    }

    #[test]
    fn negative_vector_values_are_bracketed() {
        assert_eq!(deck::vector("lows", &[1e-10, -2e-10]), "compose lows values 1.0000000e-10 (-2.0000000e-10)");
    }

    #[test]
    fn decks_promise_every_name() {
        let config = config();
        let cell = kit_cell(&config, LATCH);
        let folder = std::env::temp_dir().join("feqcrit-constraint-deck").join("constraints");
        let corner = config.corner("tt").unwrap();
        let runs = base_runs(&config, corner, &cell, "* header\n", &folder).unwrap();
        assert_eq!(runs.len(), 6);
        let mut all = BTreeSet::new();
        for run in &runs {
            assert!(!run.deck.contains("{{"));
            assert!(run.deck.contains("c_q q 0 5.0000000e-16"));
            assert!(run.folder.file_name().unwrap().to_string_lossy().starts_with("constraints-"), "{}", run.folder.display());
            for name in run.expect.iter() {
                let prefix = name.split('_').next().unwrap();
                assert!(run.deck.contains(&format!("echo \"{}_", prefix)), "{}", name);
                assert!(all.insert(name.clone()), "{} in two jobs", name);
            }
        }
        assert_eq!(all.len(), 2 * (POINTS * POINTS * 7 + POINTS * 3));
    }

    #[test]
    fn flop_decks_promise_every_name() {
        let config = config();
        let cell = kit_cell(&config, FLOP);
        let folder = std::env::temp_dir().join("feqcrit-constraint-flop").join("constraints");
        let corner = config.corner("tt").unwrap();
        let runs = base_runs(&config, corner, &cell, "* header\n", &folder).unwrap();
        assert_eq!(runs.len(), 6);
        let mut all = BTreeSet::new();
        for run in &runs {
            assert!(!run.deck.contains("{{"), "{}", run.label);
            assert!(run.deck.contains("v_clk clk clock_pulse"));
            for name in run.expect.iter() {
                let prefix = &name[..2];
                assert!(run.deck.contains(&format!("echo \"{}_", prefix)) || run.deck.contains(&format!("echo \"{}", &prefix[..1])), "{}", name);
                assert!(all.insert(name.clone()), "{} in two jobs", name);
            }
        }
        // setup and hold with their reference delays, two pulse kinds
        assert_eq!(all.len(), 2 * (POINTS * POINTS * 8 + POINTS * 6));
    }

    #[test]
    fn liberty_groups_of_pin_d_and_the_enable() {
        let config = config();
        let cell = kit_cell(&config, LATCH);
        let found = read_base(&config, &cell, &sample()).unwrap();
        let (data, enable) = liberty_groups(&found, &cell, &[]).unwrap();
        assert!(data.starts_with("      timing () {\n        related_pin : \"SLEEP_B\";\n        timing_type : setup_falling;\n"));
        assert_eq!(data.matches("rise_constraint (\"feqcrit_constraint_3x3\")").count(), 2);
        assert_eq!(data.matches("fall_constraint (\"feqcrit_constraint_3x3\")").count(), 2);
        assert!(data.contains("timing_type : hold_falling;"));
        assert!(data.contains("          index_2 (\"0.0100000, 0.1224740, 1.5000000\");"));
        assert!(data.contains("values (\"0.1000000, 0.1010000, 0.1020000\", \\\n            \"0.1100000, 0.1110000, 0.1120000\""));
        assert!(enable.contains("        timing_type : min_pulse_width;\n        rise_constraint (\"feqcrit_constraint_3\") {\n"));
        assert!(enable.contains("          values (\"0.2000000, 0.2100000, 0.2300000\");"));
        assert!(!enable.contains("index_2"));

        // listed timing types are left out
        let (data, enable) = liberty_groups(&found, &cell, &["setup_falling".to_string(), "min_pulse_width".to_string()]).unwrap();
        assert!(!data.contains("setup_falling") && data.contains("hold_falling") && enable.is_empty());
        let text = templates(true, &BTreeSet::from([3]));
        assert!(text.contains("variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;"));
        assert_eq!(text.matches("lu_table_template").count(), 2);
        let text = templates(false, &BTreeSet::from([3, 6]));
        assert_eq!(text.matches("lu_table_template").count(), 2);
        assert!(!text.contains(TEMPLATE_TABLE));
        assert!(text.contains("  lu_table_template (\"feqcrit_constraint_6\") {\n    variable_1 : related_pin_transition;\n    index_1 (\"1, 2, 3, 4, 5, 6\");\n  }"));

        let mut short = found.clone();
        short.high.widths.pop();
        assert!(liberty_groups(&short, &cell, &[]).is_err());
        let mut ragged = found.clone();
        ragged.hold.as_mut().unwrap().fall.values[1].pop();
        assert!(liberty_groups(&ragged, &cell, &[]).is_err());
    }

    /// The latch's sample with a flop's hold reference delays and low pulse widths, 210 + 10 i ps for D
    /// rising and 230 - 10 i ps for D falling, so each edge is the wider somewhere.
    fn flop_sample() -> Values {
        let mut values = sample();
        for (edge, _) in EDGES {
            for point in 0..POINTS * POINTS {
                values.insert(format!("hd_{}_p{}", edge, point), 300e-12);
            }
            for i in 0..POINTS {
                let width = if edge == "rise" { 210e-12 + 10.0 * i as f64 * 1e-12 } else { 230e-12 - 10.0 * i as f64 * 1e-12 };
                values.insert(format!("lp_{}_p{}", edge, i), width);
                values.insert(format!("ln_{}_p{}", edge, i), 11.0);
                values.insert(format!("lw_{}_p{}", edge, i), 0.8e-12);
            }
        }
        values
    }

    #[test]
    fn a_flop_has_rising_constraints_and_both_pulse_widths() {
        let config = config();
        let cell = kit_cell(&config, FLOP);
        let found = read_base(&config, &cell, &flop_sample()).unwrap();
        assert_eq!(found.high.widths, vec![0.2, 0.21, 0.23]);
        assert_eq!(found.low.as_ref().unwrap().widths, vec![0.23, 0.22, 0.23]);
        let (data, clock) = liberty_groups(&found, &cell, &[]).unwrap();
        assert!(data.starts_with("      timing () {\n        related_pin : \"CLK\";\n        timing_type : setup_rising;\n"));
        assert!(data.contains("timing_type : hold_rising;") && !data.contains("falling"));
        assert!(clock.contains("        related_pin : \"CLK\";\n        timing_type : min_pulse_width;\n        rise_constraint (\"feqcrit_constraint_3\") {\n"));
        assert!(clock.contains("        fall_constraint (\"feqcrit_constraint_3\") {\n          index_1 (\"0.0100000, 0.1224740, 1.5000000\");\n          values (\"0.2300000, 0.2200000, 0.2300000\");"));

        // a latch's pulse widths on a flop, or a flop's on a latch, fail
        let mut latch_like = found.clone();
        latch_like.low = None;
        assert!(liberty_groups(&latch_like, &cell, &[]).is_err());
        assert!(liberty_groups(&found, &kit_cell(&config, LATCH), &[]).is_err());
    }

    #[test]
    fn a_flop_without_its_hold_reference_or_low_pulse_fails() {
        let config = config();
        let cell = kit_cell(&config, FLOP);
        for name in ["hd_rise_p4", "lp_fall_p2", "ln_rise_p0", "lw_fall_p1"] {
            let mut values = flop_sample();
            values.remove(name);
            let message = read_base(&config, &cell, &values).unwrap_err().to_string();
            assert!(message.contains(&format!("no value {}", name)), "{}", message);
        }
        let mut values = flop_sample();
        values.insert("hd_fall_p3".into(), -1e-12);
        assert!(read_base(&config, &cell, &values).unwrap_err().to_string().contains("reference delay of the hold"));
        let mut values = flop_sample();
        values.insert("ln_rise_p1".into(), STEPS as f64 + 1.0);
        assert!(read_base(&config, &cell, &values).unwrap_err().to_string().contains("low pulse width"));
    }

    #[test]
    fn a_cell_without_a_latch_has_no_constraints() {
        let config = config();
        let inverter = kit_cell(&config, "sky130_fd_sc_hd__inv_1");
        let folder = std::env::temp_dir().join("feqcrit-constraint-inverter");
        assert!(runs(&config, config.corner("tt").unwrap(), &inverter, "", &folder, &KINDS).unwrap_err().to_string().contains("no latch"));
        assert!(pulse_runs(&config, config.corner("tt").unwrap(), &inverter, "", &folder, &[0.01], &[]).unwrap_err().to_string().contains("no latch"));
        assert!(read_base(&config, &inverter, &sample()).is_err());
        let latch = kit_cell(&config, LATCH);
        let found = read_base(&config, &latch, &sample()).unwrap();
        assert!(liberty_groups(&found, &inverter, &[]).is_err());
    }

    #[test]
    fn kinds_and_pulse_points_are_asked_apart() {
        let config = config();
        let corner = config.corner("tt").unwrap();
        let flop = kit_cell(&config, FLOP);
        let folder = std::env::temp_dir().join("feqcrit-constraint-kinds").join("constraints");

        // hold alone: its two jobs and their names, and no pulse
        let hold = runs(&config, corner, &flop, "", &folder, &[Kind::Hold]).unwrap();
        assert_eq!(hold.iter().map(|run| run.folder.file_name().unwrap().to_string_lossy().to_string()).collect::<Vec<_>>(), ["constraints-hold-rise", "constraints-hold-fall"]);
        assert!(hold.iter().all(|run| run.expect.iter().all(|name| name.starts_with('h'))));
        assert!(runs(&config, corner, &flop, "", &folder, &[]).unwrap().is_empty());

        // unequal high and low axes, each its own count of points; none at all asks no job
        let pulses = pulse_runs(&config, corner, &flop, "", &folder, &[0.066237, 0.811237], &[0.3]).unwrap();
        assert_eq!(pulses.len(), 2);
        for run in &pulses {
            assert_eq!(run.expect.iter().filter(|name| name.starts_with("mp_")).count(), 2);
            assert_eq!(run.expect.iter().filter(|name| name.starts_with("lp_")).count(), 1);
            assert!(run.deck.contains("compose related values 1.1039500e-10 1.3520617e-9") && run.deck.contains("compose related values 5.0000000e-10 5.0000000e-10"));
        }
        assert!(pulse_runs(&config, corner, &flop, "", &folder, &[], &[]).unwrap().is_empty());
        assert!(pulse_runs(&config, corner, &flop, "", &folder, &[0.0], &[]).is_err());

        // a latch has no low pulse
        let latch = kit_cell(&config, LATCH);
        assert!(pulse_runs(&config, corner, &latch, "", &folder, &[0.01], &[0.01]).unwrap_err().to_string().contains("no low pulse"));
        assert!(pulse_read(&latch, &sample(), &[0.01], &[0.01]).is_err());

        assert_eq!(KINDS.map(|kind| kind.timing_type(true)), ["setup_rising", "hold_rising"]);
        assert_eq!(KINDS.map(|kind| kind.timing_type(false)), ["setup_falling", "hold_falling"]);
    }

    #[test]
    fn pulse_widths_are_read_at_their_own_points() {
        let config = config();
        let flop = kit_cell(&config, FLOP);
        let values = flop_sample();
        // the high pulse at two points and the low pulse at three
        let (high, low) = pulse_read(&flop, &values, &[0.05, 0.7], &[0.01, 0.05, 0.7]).unwrap();
        assert_eq!(high, vec![0.2, 0.21]);
        assert_eq!(low, vec![0.23, 0.22, 0.23]);
        let mut missing = values.clone();
        missing.remove("mp_fall_p1");
        assert!(pulse_read(&flop, &missing, &[0.05, 0.7], &[]).unwrap_err().to_string().contains("mp_fall_p1"));
    }

    #[test]
    fn refined_pulse_tables_write_their_own_axis() {
        let config = config();
        let cell = kit_cell(&config, FLOP);
        let mut found = read_base(&config, &cell, &flop_sample()).unwrap();
        found.high = PulseTable { axis: vec![0.01, 0.066237, 0.122474, 0.46686, 0.811237, 1.5], widths: vec![0.16, 0.17, 0.19, 0.31, 0.38, 0.45] };
        let (_, clock) = liberty_groups(&found, &cell, &[]).unwrap();
        assert!(clock.contains("        rise_constraint (\"feqcrit_constraint_6\") {\n          index_1 (\"0.0100000, 0.0662370, 0.1224740, 0.4668600, 0.8112370, 1.5000000\");\n          values (\"0.1600000, 0.1700000, 0.1900000, 0.3100000, 0.3800000, 0.4500000\");"));
        assert!(clock.contains("        fall_constraint (\"feqcrit_constraint_3\") {"));

        // an axis that does not rise, or widths that do not fit it, fail
        let mut falling = found.clone();
        falling.high.axis.swap(1, 2);
        assert!(liberty_groups(&falling, &cell, &[]).is_err());
        let mut short = found.clone();
        short.high.widths.pop();
        assert!(liberty_groups(&short, &cell, &[]).is_err());

        // setup that was not characterised is written only where it is left out
        let mut unbuilt = found.clone();
        unbuilt.setup = None;
        assert!(liberty_groups(&unbuilt, &cell, &[]).unwrap_err().to_string().contains("setup_rising is written, but it was not characterised"));
        let (data, _) = liberty_groups(&unbuilt, &cell, &["setup_rising".to_string()]).unwrap();
        assert!(!data.contains("setup_rising") && data.contains("hold_rising"));
    }
}
