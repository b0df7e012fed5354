use std::collections::BTreeMap;
use std::fmt::Write;

use crate::config::{Config, Corner};
use crate::error::{fail, Error, Result};
use crate::table::Interpolation;

/// One row of the critical-charge table.
#[derive(Debug, Clone, PartialEq)]
pub struct QcritRow {
    pub cell: String,
    pub when: String,
    pub node: String,
    pub polarity: String,
    pub load_pf: f64,
    pub interpolation: Interpolation,
    pub qcrit: Qcrit,
    pub note: String,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Qcrit {
    /// a charge seen to upset, in fC
    Charge(f64),
    /// logically masked by the DC test
    Masked,
    /// no upset up to the bracket's limit at this load
    NoUpset,
}

impl Qcrit {
    pub fn charge(self) -> Option<f64> {
        match self {
            Qcrit::Charge(charge) => Some(charge),
            _ => None,
        }
    }
}

pub const QCRIT_COLUMNS: &str = "cell,when,node,polarity,load_pf,interpolation,qcrit_fc,note";

/// How to read the critical-charge table between rows.
pub const QCRIT_LINES: &[(&str, &str)] = &[
    ("qcrit", "the top of the last bisection bracket, at a maximum step of 2 ps, and where a strike a tenth of the bound (5% or 0.5 fC) above it failed to upset or one below it upset at half that step, at the half step, down to 0.25 ps"),
    ("interpolation_linear", "qcrit is linear in load between two neighbouring rows of a case"),
    ("interpolation_log", "ln(qcrit) is linear in load between two neighbouring rows of a case"),
    ("none", "no upset up to the charge in the note; between a charge and none the critical charge is at least the lower row's charge"),
    ("masked", "the node forced 0.7 V past the other rail in DC leaves the output within vdd/2 of its level, and a strike at the charge limit upsets it neither at the case's lightest load nor at its heaviest; the note gives both tests"),
    ("past_clamp_cases", "the DC test masks the cases of the past_clamp line, yet a strike at the charge limit upsets them: their rows rest on the ideal source driving the node far past the 0.7 V clamp at which a real junction stops collecting"),
    ("stored", "a latch holding (its enable low in when) carries its stored value in when, written by a write phase before the strike; the pulse table says which strikes flipped it"),
];

pub const PULSE_LINES: &[(&str, &str)] = &[
    ("ratio", "Q / qcrit, with qcrit the critical charge of the case at the row's load"),
    ("width", "time between the two crossings of vdd/2, at the struck output (pw_out_ps) and at the next stage's output (pw_next_ps); a waveform that crosses vdd/2 more than twice fails the job"),
    ("next_stage", "sky130_fd_sc_hd__inv_1 on the struck output, driving a second inv_1"),
    ("height_v", "how far the struck output moves from its quiescent level"),
    ("next_extreme_v", "the level that the next stage's output reaches"),
    ("interpolation", "widths are linear in load and in ln(ratio) between neighbouring rows of a case"),
    ("filtered", "the next stage's output does not reach vdd/2, so pw_next_ps = 0; in a (load, ratio) cell whose four corners are neither all filtered nor all pulses, the next stage's width lies between 0 and the widest pw_next_ps of the four corners"),
    ("ceiling", "the charge would pass the strike model's limit, and no strike was run; a (load, ratio) cell with a ceiling corner claims nothing"),
    ("none", "the load is none in the critical-charge table"),
    ("listed", "a row that missed in playback, listed in signoff/pending with its error; its values are left out and no interpolation reaches it"),
    ("flip", "a holding latch's output crossed vdd/2 once and stayed: the stored value flipped, and there is no width"),
    ("time_unit", "ps"),
];

pub const BROADENING_LINES: &[(&str, &str)] = &[
    ("bf", "widest pw_next_ps over widest pw_out_ps of every strike of the pulse table at that load, listed rows included, up to largest_ratio; 0 where the next stage filters every pulse"),
    ("interpolation", "bf is linear in load between neighbouring rows of a case with the same largest_ratio"),
    ("none", "the load is none in the critical-charge table"),
    ("ceiling", "every ratio at that load would pass the strike model's charge limit"),
    ("listed", "a row that missed in playback, listed in signoff/pending with its error; its values are left out"),
    ("flip", "every strike at that load flipped a holding latch, so no pulse was measured"),
    ("time_unit", "ps"),
];

/// The lines that every table's header starts with: what it is, the corner, the models, the netlist and
/// the strike's time constants.
fn first_lines(config: &Config, corner: &Corner, what: &str) -> Vec<(String, String)> {
    let strike = &config.strike;
    vec![
        ("table".into(), what.into()),
        ("corner".into(), corner.liberty_name.clone()),
        ("vdd_v".into(), corner.vdd.to_string()),
        ("temp_c".into(), corner.temp.to_string()),
        ("models".into(), format!("{} combined library section {}", config.library.kit, corner.process)),
        ("netlist".into(), format!("{}/CELL.spice from signoff extract (C-extracted layout)", config.library.extracted)),
        ("tau_rise_ps".into(), strike.tau_rise_ps.to_string()),
        ("tau_fall_ps".into(), strike.tau_fall_ps.to_string()),
    ]
}

pub fn header(config: &Config, corner: &Corner, what: &str, lines: &[(&str, &str)], command: &str) -> Vec<(String, String)> {
    let mut header = first_lines(config, corner, what);
    header.extend([
        ("strike".into(), "EXP current source between ground and the node with ipeak = Q / (tau_fall - tau_rise); a positive strike drives current into the node and a negative one draws it out".into()),
        ("upset".into(), "the output moves toward the other rail by more than vdd/2 from its quiescent level; a move away from the other rail (below ground from a low output or above vdd from a high one) is no upset however far it goes".into()),
        ("load".into(), "total capacitance on the struck output net: the next stage's input (its Liberty capacitance, the charge over the whole swing) and the added capacitor; the struck cell's own output capacitance is not counted".into()),
    ]);
    header.extend(lines.iter().map(|(key, value)| (key.to_string(), value.to_string())));
    header.extend([
        ("charge_unit".into(), "fC".into()),
        ("load_unit".into(), "pF".into()),
        ("charge_limit_pc".into(), config.qcrit.max_charge_pc.to_string()),
        ("seed".into(), config.seeds.spice.to_string()),
        ("command".into(), command.into()),
    ]);
    header
}

/// The header of the window and capture tables.
pub fn capture_header(config: &Config, corner: &Corner, what: &str, command: &str) -> Vec<(String, String)> {
    let capture = &config.capture;
    let mut header = first_lines(config, corner, what);
    header.extend([
        ("strike".into(), "EXP current source between ground and D with ipeak = Q / (tau_fall - tau_rise), drawing current out of D when it holds 1 and driving it in when it holds 0".into()),
        ("clock_transition_ps".into(), capture.clock_transition_ps.to_string()),
        ("judge_delays".into(), capture.judge_delays.to_string()),
        ("sweep_steps".into(), capture.sweep_steps.to_string()),
        ("resolution_ps".into(), capture.resolution_ps.to_string()),
        ("charge_tolerance".into(), capture.charge_tolerance.to_string()),
    ]);
    header.extend(CAPTURE_LINES.iter().map(|(key, value)| (key.to_string(), value.to_string())));
    header.extend([
        ("charge_unit".into(), "fC".into()),
        ("load_unit".into(), "pF".into()),
        ("seed".into(), config.seeds.spice.to_string()),
        ("command".into(), command.into()),
    ]);
    header
}

pub fn write_qcrit(header: &[(String, String)], rows: &[QcritRow]) -> String {
    let mut out = String::new();
    for (key, value) in header {
        let _ = writeln!(out, "# {} = {}", key, value);
    }
    let _ = writeln!(out, "{}", QCRIT_COLUMNS);
    for row in rows {
        let value = match row.qcrit {
            Qcrit::Charge(charge) => format!("{:.6}", charge),
            Qcrit::Masked => "masked".into(),
            Qcrit::NoUpset => "none".into(),
        };
        let _ = writeln!(
            out,
            "{},{},{},{},{:.7},{},{},{}",
            row.cell,
            row.when,
            row.node,
            row.polarity,
            row.load_pf,
            row.interpolation.name(),
            value,
            row.note
        );
    }
    out
}

/// What one strike of the pulse table did.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum PulseState {
    /// a pulse at the output and at the next stage
    Pulse,
    /// a pulse at the output that the next stage filters: pw_next_ps = 0
    Filtered,
    /// the charge would pass the strike model's limit, so nothing was run
    Ceiling,
    /// the load is none in the critical-charge table
    NoUpset,
    Masked,
    /// listed in signoff/pending as a miss, so its values are left out
    Listed,
    /// a holding latch flipped: no width
    Flip,
}

impl PulseState {
    pub fn name(self) -> &'static str {
        match self {
            PulseState::Pulse => "pulse",
            PulseState::Filtered => "filtered",
            PulseState::Ceiling => "ceiling",
            PulseState::NoUpset => "none",
            PulseState::Masked => "masked",
            PulseState::Listed => "listed",
            PulseState::Flip => "flip",
        }
    }

    pub fn parse(text: &str) -> Result<PulseState> {
        [PulseState::Pulse, PulseState::Filtered, PulseState::Ceiling, PulseState::NoUpset, PulseState::Masked, PulseState::Listed, PulseState::Flip]
            .into_iter()
            .find(|state| state.name() == text)
            .ok_or_else(|| Error(format!("state '{}' is not pulse, filtered, ceiling, none, masked, listed or flip", text)))
    }

    /// A strike was run and its widths measured.
    pub fn measured(self) -> bool {
        matches!(self, PulseState::Pulse | PulseState::Filtered)
    }
}

/// One row of the pulse table; the widths and levels are there only for measured rows.
#[derive(Debug, Clone, PartialEq)]
pub struct PulseRow {
    pub cell: String,
    pub when: String,
    pub node: String,
    pub polarity: String,
    pub load_pf: f64,
    pub ratio: f64,
    /// r times the row's critical charge; none for none and masked rows
    pub charge_fc: Option<f64>,
    pub state: PulseState,
    pub pw_out_ps: f64,
    pub pw_next_ps: f64,
    pub height_v: f64,
    pub next_extreme_v: f64,
}

pub const PULSE_COLUMNS: &str = "cell,when,node,polarity,load_pf,ratio,charge_fc,state,pw_out_ps,pw_next_ps,height_v,next_extreme_v";

/// One row of the broadening table.
#[derive(Debug, Clone, PartialEq)]
pub struct BroadeningRow {
    pub cell: String,
    pub when: String,
    pub node: String,
    pub polarity: String,
    pub load_pf: f64,
    /// pulse, none, masked, ceiling (every ratio past the charge limit) or listed
    pub state: PulseState,
    pub bf: f64,
    pub pw_out_max_ps: f64,
    pub pw_next_max_ps: f64,
    /// the largest ratio measured at this load, below the charge limit
    pub largest_ratio: f64,
}

pub const BROADENING_COLUMNS: &str = "cell,when,node,polarity,load_pf,state,bf,pw_out_max_ps,pw_next_max_ps,largest_ratio";

fn optional(value: Option<f64>, digits: usize) -> String {
    value.map(|value| format!("{:.*}", digits, value)).unwrap_or_default()
}

pub fn write_pulse(header: &[(String, String)], rows: &[PulseRow]) -> String {
    let mut out = header_text(header, PULSE_COLUMNS);
    for row in rows {
        let measured = row.state.measured();
        let value = |value: f64, digits: usize| optional(measured.then_some(value), digits);
        let _ = writeln!(
            out,
            "{},{},{},{},{:.7},{},{},{},{},{},{},{}",
            row.cell,
            row.when,
            row.node,
            row.polarity,
            row.load_pf,
            crate::table::round(row.ratio),
            optional(row.charge_fc, 6),
            row.state.name(),
            value(row.pw_out_ps, 3),
            value(row.pw_next_ps, 3),
            value(row.height_v, 4),
            value(row.next_extreme_v, 4)
        );
    }
    out
}

pub fn write_broadening(header: &[(String, String)], rows: &[BroadeningRow]) -> String {
    let mut out = header_text(header, BROADENING_COLUMNS);
    for row in rows {
        let measured = row.state == PulseState::Pulse;
        let value = |value: f64, digits: usize| optional(measured.then_some(value), digits);
        let _ = writeln!(
            out,
            "{},{},{},{},{:.7},{},{},{},{},{}",
            row.cell,
            row.when,
            row.node,
            row.polarity,
            row.load_pf,
            row.state.name(),
            value(row.bf, 5),
            value(row.pw_out_max_ps, 3),
            value(row.pw_next_max_ps, 3),
            value(row.largest_ratio, 4)
        );
    }
    out
}

fn header_text(header: &[(String, String)], columns: &str) -> String {
    let mut out = String::new();
    for (key, value) in header {
        let _ = writeln!(out, "# {} = {}", key, value);
    }
    let _ = writeln!(out, "{}", columns);
    out
}

/// The header and the data lines of a table with the given columns; the header must hold `keys`.
fn split<'a>(text: &'a str, columns: &str, keys: &[&str]) -> Result<(BTreeMap<String, String>, Vec<(usize, Vec<&'a str>)>)> {
    let mut header = BTreeMap::new();
    let mut lines = text.lines().enumerate();
    let mut found = None;
    for (number, line) in lines.by_ref() {
        if let Some(rest) = line.strip_prefix('#') {
            let Some((key, value)) = rest.split_once('=') else {
                return fail(format!("line {}: a header line is not `# key = value`", number + 1));
            };
            header.insert(key.trim().to_string(), value.trim().to_string());
        } else {
            found = Some(line);
            break;
        }
    }
    if found != Some(columns) {
        return fail(format!("the columns are not {}", columns));
    }
    for key in keys {
        if !header.contains_key(*key) {
            return fail(format!("the header has no {}", key));
        }
    }
    let count = columns.split(',').count();
    let mut rows = Vec::new();
    for (number, line) in lines {
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != count {
            return fail(format!("line {}: {} fields, not {}", number + 1, fields.len(), count));
        }
        rows.push((number + 1, fields));
    }
    if rows.is_empty() {
        return fail("the table has no rows");
    }
    Ok((header, rows))
}

fn positive(line: usize, text: &str) -> Result<f64> {
    match text.parse::<f64>() {
        Ok(value) if value.is_finite() && value > 0.0 => Ok(value),
        _ => fail(format!("line {}: '{}' is not a positive number", line, text)),
    }
}

fn finite(line: usize, text: &str) -> Result<f64> {
    match text.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => fail(format!("line {}: '{}' is not a number", line, text)),
    }
}

/// Fields that a state must fill and must leave empty.
fn filled(line: usize, state: PulseState, fields: &[&str], measured: bool) -> Result<()> {
    if fields.iter().any(|field| field.is_empty() == measured) {
        let want = if measured { "values" } else { "no values" };
        return fail(format!("line {}: a {} row must have {}", line, state.name(), want));
    }
    Ok(())
}

pub fn read_pulse(text: &str) -> Result<Sidecar<PulseRow>> {
    let (header, lines) = split(text, PULSE_COLUMNS, &["corner", "vdd_v", "tau_rise_ps", "tau_fall_ps", "charge_unit", "load_unit", "time_unit"])?;
    let mut rows = Vec::new();
    for (line, fields) in lines {
        let state = PulseState::parse(fields[7]).map_err(|error| Error(format!("line {}: {}", line, error)))?;
        filled(line, state, &fields[8..12], state.measured())?;
        let charge_fc = match state {
            PulseState::NoUpset | PulseState::Masked => {
                filled(line, state, &fields[6..7], false)?;
                None
            }
            _ => Some(positive(line, fields[6])?),
        };
        let value = |at: usize| if state.measured() { finite(line, fields[at]) } else { Ok(0.0) };
        let row = PulseRow {
            cell: fields[0].to_string(),
            when: fields[1].to_string(),
            node: fields[2].to_string(),
            polarity: fields[3].to_string(),
            load_pf: positive(line, fields[4])?,
            ratio: positive(line, fields[5])?,
            charge_fc,
            state,
            pw_out_ps: value(8)?,
            pw_next_ps: value(9)?,
            height_v: value(10)?,
            next_extreme_v: value(11)?,
        };
        if state.measured() && (row.pw_out_ps <= 0.0 || (state == PulseState::Filtered) != (row.pw_next_ps == 0.0) || row.pw_next_ps < 0.0) {
            return fail(format!("line {}: widths {} and {} ps do not fit state {}", line, row.pw_out_ps, row.pw_next_ps, state.name()));
        }
        rows.push(row);
    }
    Ok(Sidecar { header, rows })
}

pub fn read_broadening(text: &str) -> Result<Sidecar<BroadeningRow>> {
    let (header, lines) = split(text, BROADENING_COLUMNS, &["corner", "vdd_v", "load_unit", "time_unit"])?;
    let mut rows = Vec::new();
    for (line, fields) in lines {
        let state = PulseState::parse(fields[5]).map_err(|error| Error(format!("line {}: {}", line, error)))?;
        if state == PulseState::Filtered {
            return fail(format!("line {}: a broadening row is not filtered", line));
        }
        let measured = state == PulseState::Pulse;
        filled(line, state, &fields[6..10], measured)?;
        let value = |at: usize| if measured { finite(line, fields[at]) } else { Ok(0.0) };
        let row = BroadeningRow {
            cell: fields[0].to_string(),
            when: fields[1].to_string(),
            node: fields[2].to_string(),
            polarity: fields[3].to_string(),
            load_pf: positive(line, fields[4])?,
            state,
            bf: value(6)?,
            pw_out_max_ps: value(7)?,
            pw_next_max_ps: value(8)?,
            largest_ratio: value(9)?,
        };
        if measured && (row.bf < 0.0 || row.pw_out_max_ps <= 0.0 || row.largest_ratio <= 1.0) {
            return fail(format!("line {}: bf {} over a widest pulse of {} ps up to ratio {}", line, row.bf, row.pw_out_max_ps, row.largest_ratio));
        }
        rows.push(row);
    }
    Ok(Sidecar { header, rows })
}

/// One window of the capture bench, at a multiple of its load's least captured charge.
#[derive(Debug, Clone, PartialEq)]
pub struct WindowRow {
    pub cell: String,
    pub data: u8,
    pub load_pf: f64,
    pub ratio: f64,
    pub charge_fc: f64,
    pub pw_d_ps: f64,
    pub height_v: f64,
    pub wov_ps: f64,
    pub spans: usize,
    pub early_ps: f64,
    pub late_ps: f64,
}

pub const WINDOW_COLUMNS: &str = "cell,data,load_pf,ratio,charge_fc,pw_d_ps,height_v,wov_ps,spans,early_ps,late_ps";

/// The least captured strike of one load, the nominal minimum capturable width.
#[derive(Debug, Clone, PartialEq)]
pub struct CaptureRow {
    pub cell: String,
    pub data: u8,
    pub load_pf: f64,
    pub pair: String,
    pub previous: String,
    pub charge_fc: f64,
    pub uncaptured_fc: f64,
    pub nominal_ps: f64,
    pub height_v: f64,
    pub early_ps: f64,
    pub late_ps: f64,
    pub judge_ps: f64,
}

pub const CAPTURE_COLUMNS: &str = "cell,data,load_pf,pair,previous,charge_fc,uncaptured_fc,nominal_ps,height_v,early_ps,late_ps,judge_ps";

/// What the capture bench is and how to read both of its tables.
pub const CAPTURE_LINES: &[(&str, &str)] = &[
    ("bench", "sky130_fd_sc_hd__inv_1 drives D to the data value; a capacitor on D sets the load; a strike on D of the polarity that flips it; the clock is a ramp of clock_transition_ps (20% to 80%) from its inactive level, and Q is judged at the sampling edge plus judge_delays times the nominal clock-to-Q delay"),
    ("load", "total capacitance on the D net: the D pin (its Liberty capacitance, the charge over the whole swing) and the added capacitor; inv_1's own output capacitance is not counted"),
    ("captured", "Q holds the opposite of the data value at the judging time, past vdd/2"),
    ("sampling_edge", "the rising CLK edge of a flip-flop, the falling enable edge of a latch"),
    ("strike_time", "early_ps and late_ps are strike times from the sampling edge's 50% point, negative before it"),
    ("pw_d_ps", "width of D's pulse at vdd/2 after the strike with the clock held inactive, 0 where D stays short of vdd/2"),
    ("height_v", "how far D moves from its rail"),
    ("wov_ps", "window of vulnerability: the length of the one span of strike times that are captured, each edge found by bisection to 1 ps; at the largest ratio a sweep over the run's strike times captures nothing outside it, or the job fails"),
    ("nominal_ps", "the minimum capturable pulse width: pw_d_ps of the least charge captured at any strike time (charge_fc), bisected on charge above uncaptured_fc"),
    ("pair", "min at the least load, max at the largest, middle between them"),
    ("previous", "what Q holds before the sampling edge: opposite (the opposite of D, which a warm-up edge of the flop stores before every capture run, the case that each search takes first), same (D, searched too where the check of the other value failed, and written where it is the worse: the lower least captured charge with a window at the largest ratio no narrower, or the wider window where both charges agree within charge_tolerance; a job where neither is the worse fails), or transparent (a latch, whose Q follows D before its edge); every flop search checks the value it did not write: at charge_fc it is captured nowhere within the span and 16 ps either side, and its window at the largest ratio is no wider by more than two resolutions; the window table's rows come from the search that the capture row names"),
    ("judge_ps", "the judging time after the sampling edge: judge_delays times the clock-to-Q delay of this Liberty at clock_transition_ps and its least load"),
    ("ratio", "charge_fc over the least captured charge of the row's load"),
    ("interpolation", "charge_fc and nominal_ps are linear in load between neighbouring rows of a cell and data value, which gain a load point where a search at an interval's midpoint misses either by more than half its bound (5% or 0.5 fC, and 5% or 2 ps); wov_ps is linear in load and in ln(ratio - 1), since a span opens with the logarithm of the charge above the least captured one"),
    ("time_unit", "ps"),
];

pub fn write_window(header: &[(String, String)], rows: &[WindowRow]) -> String {
    let mut out = header_text(header, WINDOW_COLUMNS);
    for row in rows {
        let _ = writeln!(
            out,
            "{},{},{:.7},{},{:.6},{:.3},{:.4},{:.3},{},{:.3},{:.3}",
            row.cell, row.data, row.load_pf, crate::table::round(row.ratio), row.charge_fc, row.pw_d_ps, row.height_v, row.wov_ps, row.spans, row.early_ps, row.late_ps
        );
    }
    out
}

pub fn write_capture(header: &[(String, String)], rows: &[CaptureRow]) -> String {
    let mut out = header_text(header, CAPTURE_COLUMNS);
    for row in rows {
        let _ = writeln!(
            out,
            "{},{},{:.7},{},{},{:.6},{:.6},{:.3},{:.4},{:.3},{:.3},{:.3}",
            row.cell, row.data, row.load_pf, row.pair, row.previous, row.charge_fc, row.uncaptured_fc, row.nominal_ps, row.height_v, row.early_ps, row.late_ps, row.judge_ps
        );
    }
    out
}

fn data_value(line: usize, text: &str) -> Result<u8> {
    match text {
        "0" => Ok(0),
        "1" => Ok(1),
        _ => fail(format!("line {}: data value '{}' is neither 0 nor 1", line, text)),
    }
}

fn not_negative(line: usize, text: &str) -> Result<f64> {
    match text.parse::<f64>() {
        Ok(value) if value.is_finite() && value >= 0.0 => Ok(value),
        _ => fail(format!("line {}: '{}' is not a number of at least 0", line, text)),
    }
}

pub fn read_window(text: &str) -> Result<Sidecar<WindowRow>> {
    let (header, lines) = split(text, WINDOW_COLUMNS, &["corner", "vdd_v", "tau_rise_ps", "tau_fall_ps", "charge_unit", "load_unit", "time_unit"])?;
    let mut rows = Vec::new();
    for (line, fields) in lines {
        let spans: usize = fields[8].parse().map_err(|_| Error(format!("line {}: '{}' is not a count of spans", line, fields[8])))?;
        let row = WindowRow {
            cell: fields[0].to_string(),
            data: data_value(line, fields[1])?,
            load_pf: positive(line, fields[2])?,
            ratio: positive(line, fields[3])?,
            charge_fc: positive(line, fields[4])?,
            pw_d_ps: not_negative(line, fields[5])?,
            height_v: not_negative(line, fields[6])?,
            wov_ps: positive(line, fields[7])?,
            spans,
            early_ps: finite(line, fields[9])?,
            late_ps: finite(line, fields[10])?,
        };
        if row.spans == 0 || row.ratio < 1.0 || row.late_ps < row.early_ps {
            return fail(format!("line {}: {} spans at ratio {} from {} to {} ps", line, row.spans, row.ratio, row.early_ps, row.late_ps));
        }
        rows.push(row);
    }
    Ok(Sidecar { header, rows })
}

pub fn read_capture(text: &str) -> Result<Sidecar<CaptureRow>> {
    let (header, lines) = split(text, CAPTURE_COLUMNS, &["corner", "vdd_v", "tau_rise_ps", "tau_fall_ps", "charge_unit", "load_unit", "time_unit"])?;
    let mut rows = Vec::new();
    for (line, fields) in lines {
        let pair = fields[3].to_string();
        if !["min", "max", "middle"].contains(&pair.as_str()) {
            return fail(format!("line {}: pair '{}' is not min, max or middle", line, pair));
        }
        let previous = crate::set::capture::Previous::parse(fields[4]).map_err(|error| Error(format!("line {}: {}", line, error)))?;
        let row = CaptureRow {
            cell: fields[0].to_string(),
            data: data_value(line, fields[1])?,
            load_pf: positive(line, fields[2])?,
            pair,
            previous: previous.name().to_string(),
            charge_fc: positive(line, fields[5])?,
            uncaptured_fc: positive(line, fields[6])?,
            nominal_ps: not_negative(line, fields[7])?,
            height_v: not_negative(line, fields[8])?,
            early_ps: finite(line, fields[9])?,
            late_ps: finite(line, fields[10])?,
            judge_ps: positive(line, fields[11])?,
        };
        if row.uncaptured_fc >= row.charge_fc || row.late_ps < row.early_ps {
            return fail(format!("line {}: uncaptured {} fC against captured {} fC, span {} to {} ps", line, row.uncaptured_fc, row.charge_fc, row.early_ps, row.late_ps));
        }
        rows.push(row);
    }
    Ok(Sidecar { header, rows })
}

pub struct Sidecar<R> {
    pub header: BTreeMap<String, String>,
    pub rows: Vec<R>,
}

pub fn read_qcrit(text: &str) -> Result<Sidecar<QcritRow>> {
    let (header, lines) = split(text, QCRIT_COLUMNS, &["corner", "vdd_v", "tau_rise_ps", "tau_fall_ps", "charge_unit", "load_unit"])?;
    let mut rows = Vec::new();
    for (number, fields) in lines {
        let [cell, when, node, polarity, load, interpolation, value, note] = fields.as_slice() else {
            return fail(format!("line {}: {} fields, not 8", number, fields.len()));
        };
        let interpolation = Interpolation::parse(interpolation).map_err(|error| Error(format!("line {}: {}", number, error)))?;
        let bad = |what: &str| Error(format!("line {}: {} is not a number", number, what));
        let load_pf: f64 = load.parse().map_err(|_| bad(load))?;
        let qcrit = match *value {
            "masked" => Qcrit::Masked,
            "none" => Qcrit::NoUpset,
            text => Qcrit::Charge(text.parse::<f64>().map_err(|_| bad(text))?),
        };
        if !load_pf.is_finite() || load_pf <= 0.0 || qcrit.charge().is_some_and(|q| !q.is_finite() || q <= 0.0) {
            return fail(format!("line {}: a load or charge is not positive", number));
        }
        rows.push(QcritRow {
            cell: cell.to_string(),
            when: when.to_string(),
            node: node.to_string(),
            polarity: polarity.to_string(),
            load_pf,
            interpolation,
            qcrit,
            note: note.to_string(),
        });
    }
    Ok(Sidecar { header, rows })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample() -> String {
        let header = vec![
            ("corner".to_string(), "tt_025C_1v80".to_string()),
            ("vdd_v".into(), "1.8".into()),
            ("tau_rise_ps".into(), "5".into()),
            ("tau_fall_ps".into(), "50".into()),
            ("interpolation_linear".into(), "qcrit is linear in load between two neighbouring rows of a case".into()),
        ("interpolation_log".into(), "ln(qcrit) is linear in load between two neighbouring rows of a case".into()),
        ("none".into(), "no upset up to the charge in the note; between a charge and none the critical charge is at least the lower row's charge".into()),
        ("charge_unit".into(), "fC".into()),
            ("load_unit".into(), "pF".into()),
        ];
        let rows = vec![
            QcritRow {
                cell: "c".into(),
                when: "A&!SLEEP".into(),
                node: "X".into(),
                polarity: "negative".into(),
                load_pf: 0.0036,
                interpolation: Interpolation::Linear,
                qcrit: Qcrit::Charge(10.5),
                note: String::new(),
            },
            QcritRow {
                cell: "c".into(),
                when: "!A&SLEEP".into(),
                node: "a_150_297".into(),
                polarity: "positive".into(),
                load_pf: 0.0036,
                interpolation: Interpolation::Log,
                qcrit: Qcrit::Masked,
                note: "forced".into(),
            },
        ];
        write_qcrit(&header, &rows)
    }

    #[test]
    fn round_trip() {
        let table = read_qcrit(&sample()).unwrap();
        assert_eq!(table.rows.len(), 2);
        assert_eq!(table.rows[0].qcrit, Qcrit::Charge(10.5));
        assert_eq!(table.rows[1].qcrit, Qcrit::Masked);
        assert_eq!(table.rows[0].interpolation, Interpolation::Linear);
        assert_eq!(table.rows[1].interpolation, Interpolation::Log);
        assert_eq!(table.header["tau_fall_ps"], "50");
    }

    #[test]
    fn the_header_says_how_to_read_between_rows() {
        let config = Config::parse(include_str!("../feqcrit.toml")).unwrap();
        let lines = header(&config, config.corner("tt").unwrap(), "critical charge", QCRIT_LINES, "feqcrit characterize");
        let keys: Vec<&str> = lines.iter().map(|(key, _)| key.as_str()).collect();
        for key in ["qcrit", "interpolation_linear", "interpolation_log", "none", "masked", "tau_rise_ps", "tau_fall_ps", "strike", "upset", "load"] {
            assert!(keys.contains(&key), "{}", key);
        }
        let line = |name: &str| lines.iter().find(|(key, _)| key == name).unwrap().1.clone();
        assert!(line("upset").contains("toward the other rail") && line("upset").contains("is no upset"), "{}", line("upset"));
        assert!(line("strike").contains("negative one draws it out"), "{}", line("strike"));
        assert!(line("load").contains("own output capacitance is not counted"), "{}", line("load"));
        assert!(line("load").contains("Liberty capacitance, the charge over the whole swing"), "{}", line("load"));
        assert!(line("masked").contains("charge limit"), "{}", line("masked"));
        let pulse = header(&config, config.corner("tt").unwrap(), "pulse widths", PULSE_LINES, "feqcrit characterize");
        let pulse_line = |name: &str| pulse.iter().find(|(key, _)| key == name).unwrap().1.clone();
        assert!(pulse_line("width").contains("more than twice fails the job"), "{}", pulse_line("width"));
        assert!(pulse_line("filtered").contains("widest pw_next_ps of the four corners"), "{}", pulse_line("filtered"));
        let none = &lines.iter().find(|(key, _)| key == "none").unwrap().1;
        assert!(none.contains("at least the lower row's charge"), "{}", none);
    }

    #[test]
    fn garbled_tables_fail() {
        let text = sample();
        assert!(read_qcrit(&text.replace("10.500000", "ten")).is_err());
        assert!(read_qcrit(&text.replace(",negative,", ",negative")).is_err());
        assert!(read_qcrit(&text.replace("# tau_fall_ps = 50\n", "")).is_err());
        assert!(read_qcrit(&text.replace("qcrit_fc", "charge")).is_err());
        assert!(read_qcrit(&text.replace("10.500000", "nan")).is_err());
        assert!(read_qcrit(&text.replace(",linear,", ",cubic,")).is_err());
        assert!(read_qcrit(&text.replace(",linear,", ",")).is_err());
        let header_only: String = text.lines().take_while(|line| !line.starts_with("c,")).map(|l| format!("{}\n", l)).collect();
        assert!(read_qcrit(&header_only).is_err());
        assert!(read_qcrit("").is_err());
    }

    fn pulse_sample() -> String {
        let row = |ratio: f64, state: PulseState, out: f64, next: f64| PulseRow {
            cell: "c".into(),
            when: "!A".into(),
            node: "Y".into(),
            polarity: "negative".into(),
            load_pf: 0.0024277,
            ratio,
            charge_fc: if state == PulseState::NoUpset { None } else { Some(12.6 * ratio) },
            state,
            pw_out_ps: out,
            pw_next_ps: next,
            height_v: 1.04,
            next_extreme_v: 0.06,
        };
        let header: Vec<(String, String)> = ["corner", "vdd_v", "tau_rise_ps", "tau_fall_ps", "charge_unit", "load_unit", "time_unit"]
            .iter()
            .map(|key| (key.to_string(), "1".to_string()))
            .collect();
        let rows = vec![
            row(1.1, PulseState::Filtered, 42.6, 0.0),
            row(2.0, PulseState::Pulse, 138.9, 138.9),
            row(10.0, PulseState::Ceiling, 0.0, 0.0),
            row(5.0, PulseState::Listed, 0.0, 0.0),
            row(3.0, PulseState::Flip, 0.0, 0.0),
        ];
        write_pulse(&header, &rows)
    }

    #[test]
    fn pulse_rows_round_trip_with_their_states() {
        let table = read_pulse(&pulse_sample()).unwrap();
        let states: Vec<PulseState> = table.rows.iter().map(|row| row.state).collect();
        assert_eq!(states, vec![PulseState::Filtered, PulseState::Pulse, PulseState::Ceiling, PulseState::Listed, PulseState::Flip]);
        // a flip carries its charge and no values
        assert!((table.rows[4].charge_fc.unwrap() - 37.8).abs() < 1e-9 && table.rows[4].pw_out_ps == 0.0);
        assert_eq!(table.rows[0].pw_next_ps, 0.0);
        assert_eq!(table.rows[0].next_extreme_v, 0.06);
        assert_eq!(table.rows[1].pw_out_ps, 138.9);
        assert!((table.rows[2].charge_fc.unwrap() - 126.0).abs() < 1e-9);
    }

    #[test]
    fn garbled_pulse_rows_fail() {
        let text = pulse_sample();
        // a filtered row with a next-stage width, a pulse row without one, values on a ceiling row
        assert!(read_pulse(&text.replace(",filtered,42.600,0.000,", ",filtered,42.600,3.000,")).is_err());
        assert!(read_pulse(&text.replace(",pulse,138.900,138.900,", ",pulse,138.900,0.000,")).is_err());
        assert!(read_pulse(&text.replace(",ceiling,,,,", ",ceiling,1,2,3,4")).is_err());
        assert!(read_pulse(&text.replace(",pulse,138.900,", ",pulse,,")).is_err());
        assert!(read_pulse(&text.replace(",pulse,", ",spike,")).is_err());
        assert!(read_pulse(&text.replace("# time_unit = 1\n", "")).is_err());
        assert!(read_pulse(&text.replace(",filtered,", ",filtered,,")).is_err());
        assert!(read_pulse(&text.replace("138.900,138.900", "nan,138.900")).is_err());
        let broadening = write_broadening(
            &[("corner".into(), "1".into()), ("vdd_v".into(), "1".into()), ("load_unit".into(), "pF".into()), ("time_unit".into(), "ps".into())],
            &[BroadeningRow {
                cell: "c".into(),
                when: "!A".into(),
                node: "Y".into(),
                polarity: "negative".into(),
                load_pf: 0.0024277,
                state: PulseState::Pulse,
                bf: 1.049,
                pw_out_max_ps: 232.2,
                pw_next_max_ps: 243.6,
                largest_ratio: 10.0,
            }],
        );
        assert_eq!(read_broadening(&broadening).unwrap().rows[0].bf, 1.049);
        assert!(read_broadening(&broadening.replace(",pulse,", ",filtered,")).is_err());
        assert!(read_broadening(&broadening.replace("1.04900", "")).is_err());
        assert!(read_broadening(&broadening.replace(",10.0000", ",1.0000")).is_err());
    }

    fn capture_header() -> Vec<(String, String)> {
        ["corner", "vdd_v", "tau_rise_ps", "tau_fall_ps", "charge_unit", "load_unit", "time_unit"]
            .iter()
            .zip(["tt_025C_1v80", "1.8", "5", "50", "fC", "pF", "ps"])
            .map(|(key, value)| (key.to_string(), value.to_string()))
            .collect()
    }

    #[test]
    fn window_and_capture_rows_round_trip_and_garbled_rows_fail() {
        let windows = vec![
            WindowRow { cell: "f".into(), data: 1, load_pf: 0.0018294, ratio: 1.1, charge_fc: 24.903116, pw_d_ps: 130.724, height_v: 2.6104, wov_ps: 86.051, spans: 1, early_ps: -149.217, late_ps: -63.166 },
            WindowRow { cell: "f".into(), data: 0, load_pf: 0.0022766, ratio: 5.0, charge_fc: 116.531927, pw_d_ps: 224.778, height_v: 3.0107, wov_ps: 238.112, spans: 2, early_ps: -271.812, late_ps: -33.2 },
        ];
        let text = write_window(&capture_header(), &windows);
        assert_eq!(read_window(&text).unwrap().rows, windows);
        let rows = vec![CaptureRow {
            cell: "f".into(),
            data: 1,
            load_pf: 0.0018294,
            pair: "min".into(),
            previous: "opposite".into(),
            charge_fc: 22.639196,
            uncaptured_fc: 22.433385,
            nominal_ps: 123.377,
            height_v: 2.4692,
            early_ps: -126.217,
            late_ps: -118.666,
            judge_ps: 1162.306,
        }];
        let nominal = write_capture(&capture_header(), &rows);
        assert_eq!(read_capture(&nominal).unwrap().rows, rows);

        for (from, to) in [(",1,0.0018294,1.1,", ",2,0.0018294,1.1,"), (",86.051,1,", ",-86.051,1,"), (",238.112,2,", ",238.112,0,"), (",-149.217,-63.166", ",-49.217,-63.166")] {
            assert!(text.contains(from), "{}", from);
            assert!(read_window(&text.replace(from, to)).is_err(), "{}", to);
        }
        for (from, to) in [(",min,", ",least,"), (",opposite,", ",previous,"), (",opposite,", ",,"), (",22.433385,", ",22.639196,"), (",1162.306", ",0"), (",1162.306", "")] {
            assert!(nominal.contains(from), "{}", from);
            assert!(read_capture(&nominal.replace(from, to)).is_err(), "{}", to);
        }
        assert!(read_capture(&write_capture(&capture_header(), &[])).err().unwrap().to_string().contains("no rows"));
    }

}
