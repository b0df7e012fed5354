// Playback of the window and capture tables: a fresh search one third into each load interval.

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::Path;

use crate::config::Config;
use crate::error::{fail, Error, Result};
use crate::netlist::Subckt;
use crate::ngspice;
use crate::session::Session;
use crate::set::capture::Previous;
use crate::set::window::{self, Bench, Bounds, Limits, Span};
use crate::sidecar::{CaptureRow, WindowRow};

/// Strikes start no earlier than this, so each run's operating point sees D and the clock at rest.
const EARLIEST: f64 = 20e-12;

/// D is back from a pulse within this share of vdd of its rail.
const BAND: f64 = 0.1;

/// One point of the plan: a data value and a load one third into an interval of the table.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub data: u8,
    pub load_pf: f64,
    /// fC, ps and V interpolated linearly in load
    pub least_fc: f64,
    /// ps from the sampling edge: the span at the least captured charge, interpolated as the charge is
    pub least_span_ps: (f64, f64),
    pub nominal_ps: f64,
    pub judge_ps: f64,
    /// ratios between the table's, each with the window interpolated in load and ln(ratio - 1)
    pub windows: Vec<(f64, f64)>,
    /// what Q holds before the edge in the two rows; the worse of both is replayed where they differ
    pub previous: Vec<Previous>,
}

/// The interpolation between two neighbouring rows, `share` of the way from the first.
fn between(first: f64, second: f64, share: f64) -> f64 {
    first + (second - first) * share
}

/// A window row's value at `ratio`, linear in ln(ratio - 1) between its neighbours.
fn at_ratio(rows: &[&WindowRow], ratio: f64) -> Result<f64> {
    let axis: Vec<f64> = rows.iter().map(|row| row.ratio).collect();
    let values: Vec<f64> = rows.iter().map(|row| row.wov_ps).collect();
    crate::table::linear_in_excess(&axis, &values, ratio)
}

/// Points one third into each load interval of each data value of `cell`, with the interpolated values
/// that the fresh search must meet. A data value in `excused` has its windows listed and left out, and
/// replays its least charges and nominal widths alone; one whose window rows are missing does the same,
/// and the shortfall counts the windows it could not replay.
pub fn plan(cell: &str, capture: &[CaptureRow], windows: &[WindowRow], excused: &BTreeSet<u8>) -> Result<Vec<Point>> {
    let mut points = Vec::new();
    for data in [0u8, 1] {
        let mut rows: Vec<&CaptureRow> = capture.iter().filter(|row| row.cell == cell && row.data == data).collect();
        rows.sort_by(|a, b| a.load_pf.total_cmp(&b.load_pf));
        if rows.windows(2).any(|pair| pair[0].load_pf == pair[1].load_pf) {
            return fail(format!("{} with D at {}: two capture rows at one load", cell, data));
        }
        let written = !excused.contains(&data) && windows.iter().any(|row| row.cell == cell && row.data == data);
        for pair in rows.windows(2) {
            let (first, second) = (pair[0], pair[1]);
            let share = 1.0 / 3.0;
            let load_pf = between(first.load_pf, second.load_pf, share);
            let ratios_of = |load: f64| -> Vec<&WindowRow> {
                let mut found: Vec<&WindowRow> = windows.iter().filter(|row| row.cell == cell && row.data == data && row.load_pf == load).collect();
                found.sort_by(|a, b| a.ratio.total_cmp(&b.ratio));
                found
            };
            let (low, high) = (ratios_of(first.load_pf), ratios_of(second.load_pf));
            let axis: Vec<f64> = low.iter().map(|row| row.ratio).collect();
            if written && (axis.len() < 2 || axis != high.iter().map(|row| row.ratio).collect::<Vec<f64>>()) {
                return fail(format!(
                    "{} with D at {}: the windows at {} and {} pF have ratios {:?} and {:?}, not one axis of two or more",
                    cell,
                    data,
                    first.load_pf,
                    second.load_pf,
                    axis,
                    high.iter().map(|row| row.ratio).collect::<Vec<f64>>()
                ));
            }
            let mut between_ratios = Vec::new();
            for ratio_pair in axis.windows(2).filter(|_| written) {
                let ratio = crate::table::excess_third(ratio_pair[0], ratio_pair[1]);
                let window = between(at_ratio(&low, ratio)?, at_ratio(&high, ratio)?, share);
                between_ratios.push((ratio, window));
            }
            if first.judge_ps != second.judge_ps {
                return fail(format!("{} with D at {}: rows judge Q at {} and {} ps", cell, data, first.judge_ps, second.judge_ps));
            }
            let mut previous = vec![Previous::parse(&first.previous)?];
            if second.previous != first.previous {
                previous.push(Previous::parse(&second.previous)?);
            }
            points.push(Point {
                data,
                load_pf,
                least_fc: between(first.charge_fc, second.charge_fc, share),
                least_span_ps: (between(first.early_ps, second.early_ps, share), between(first.late_ps, second.late_ps, share)),
                nominal_ps: between(first.nominal_ps, second.nominal_ps, share),
                judge_ps: first.judge_ps,
                windows: between_ratios,
                previous,
            });
        }
    }
    Ok(points)
}

/// The window table's ratio axis of each data value of `cell`, from its `ratio_axes` header line.
pub fn ratio_axes(header: &BTreeMap<String, String>, cell: &str) -> Result<BTreeMap<u8, Vec<f64>>> {
    let Some(line) = header.get("ratio_axes") else {
        return fail("the window table's header has no ratio_axes line");
    };
    let mut axes = BTreeMap::new();
    for word in line.split_whitespace().filter(|word| *word != "none") {
        let garbled = || Error(format!("ratio_axes: '{}' is not CELL/dDATA=RATIO,RATIO,...", word));
        let (key, ratios) = word.split_once('=').ok_or_else(garbled)?;
        let (name, data) = key.rsplit_once("/d").ok_or_else(garbled)?;
        let data: u8 = match data {
            "0" => 0,
            "1" => 1,
            _ => return Err(garbled()),
        };
        let axis: Vec<f64> = ratios.split(',').map(|ratio| ratio.parse::<f64>().map_err(|_| garbled())).collect::<Result<_>>()?;
        if axis.len() < 2 || axis.windows(2).any(|pair| !(pair[1] > pair[0])) || axis[0] < 1.0 {
            return Err(garbled());
        }
        if name == cell && axes.insert(data, axis).is_some() {
            return fail(format!("ratio_axes names {} with D at {} twice", cell, data));
        }
    }
    Ok(axes)
}

/// The data values of `cell` whose windows are excused from the replay: those whose windows or capture rows
/// signoff/pending lists. Each table's `left_out` line must name exactly the keys of its kind that the
/// list holds for the data values the build searched.
pub fn excused(
    cell: &str,
    corner: &str,
    searched: &[u8],
    pending_rows: &[crate::pending::Row],
    window_header: &BTreeMap<String, String>,
    capture_header: &BTreeMap<String, String>,
) -> Result<BTreeSet<u8>> {
    let mut excused = BTreeSet::new();
    for (kind, header) in [("window", window_header), ("capture", capture_header)] {
        let Some(line) = header.get("left_out") else {
            return fail(format!("the {} table's header has no left_out line", kind));
        };
        let written: BTreeSet<&str> = line.split_whitespace().filter(|word| *word != "none" && word.starts_with(&format!("{}/", cell))).collect();
        let mut listed = BTreeSet::new();
        for data in searched {
            if crate::pending::capture_left_out(pending_rows, cell, corner, *data, kind) {
                listed.insert(format!("{}/{}/d{}/{}", cell, corner, data, kind));
                excused.insert(*data);
            }
        }
        let listed_words: BTreeSet<&str> = listed.iter().map(String::as_str).collect();
        if written != listed_words {
            return fail(format!(
                "the {} table's left_out line names {:?} for {} and signoff/pending lists {:?}, so the table was not written against this list",
                kind, written, cell, listed_words
            ));
        }
    }
    Ok(excused)
}

/// The points that a written table calls for: least charges and nominal widths one third into each load
/// interval of each data value searched, and windows one third into each interval of its ratio axis there,
/// less the data values excused. A data value of the axes with no capture rows, and not listed, fails.
pub fn expected(cell: &str, capture: &[CaptureRow], axes: &BTreeMap<u8, Vec<f64>>, excused: &BTreeSet<u8>, listed_capture: &BTreeSet<u8>) -> Result<(usize, usize)> {
    let (mut nominal, mut windows) = (0, 0);
    for data in [0u8, 1] {
        let rows = capture.iter().filter(|row| row.cell == cell && row.data == data).count();
        let Some(axis) = axes.get(&data) else {
            if rows > 0 {
                return fail(format!("{} with D at {} has capture rows but no ratio axis in the window table", cell, data));
            }
            continue;
        };
        if listed_capture.contains(&data) {
            if rows > 0 {
                return fail(format!("{} with D at {}: capture rows that signoff/pending lists were written", cell, data));
            }
            continue;
        }
        if rows < 2 {
            return fail(format!("{} with D at {} was searched and has {} capture rows, fewer than two", cell, data, rows));
        }
        nominal += rows - 1;
        if !excused.contains(&data) {
            windows += (rows - 1) * (axis.len() - 1);
        }
    }
    Ok((nominal, windows))
}

/// What the playback search needs beyond the deck.
struct Setting {
    clock_net: String,
    data_net: String,
    out_net: String,
    vdd: f64,
    data: bool,
    rising: bool,
    flop: bool,
    ramp: f64,
    judge: f64,
    judge_delays: f64,
    tau_rise: f64,
    tau_fall: f64,
}

struct Fresh {
    session: Session,
    setting: Setting,
    lead: f64,
    runs: usize,
    previous: Previous,
    /// s, when the flop's warm-up has settled
    settled: f64,
}

/// D's width at vdd/2 after a strike, checked: the transient reached its stop time, and D crossed vdd/2
/// twice or not at all, with a width of at least 0.
pub fn judged_pulse(ended: f64, stop: f64, crossings: f64, width: f64) -> Result<f64> {
    if (ended - stop).abs() > 1e-13 {
        return fail(format!("a playback pulse run ended at {:e} s of {:e} s", ended, stop));
    }
    if !(crossings == 0.0 || crossings == 2.0) {
        return fail(format!("D crosses vdd/2 {} times after the strike, where a pulse crosses twice or not at all", crossings));
    }
    if !(width >= 0.0) {
        return fail(format!("D's pulse has a width of {:e} s", width));
    }
    Ok(width)
}

impl Fresh {
    fn delay(&self) -> f64 {
        self.setting.judge / self.setting.judge_delays
    }

    fn edge(&self) -> f64 {
        self.settled + EARLIEST + self.lead
    }

    fn bounds(&self) -> Bounds {
        Bounds { first: -self.lead, last: self.delay() }
    }

    fn strike(&self, charge: f64, at: f64) -> String {
        let setting = &self.setting;
        let peak = if setting.data { -charge } else { charge } / (setting.tau_fall - setting.tau_rise);
        format!("alter @i_hit[exp] = [ 0 {:e} {:e} {:e} {:e} {:e} ]", peak, at, setting.tau_rise, at, setting.tau_fall)
    }

    fn rail(&self) -> f64 {
        if self.setting.data { self.setting.vdd } else { 0.0 }
    }

    fn rest(&self) -> f64 {
        if self.setting.rising { 0.0 } else { self.setting.vdd }
    }

    /// The input of the driver that holds D at `value`.
    fn input(&self, value: bool) -> f64 {
        if value { 0.0 } else { self.setting.vdd }
    }

    /// The warm-up pulse's top and when it is back at rest.
    fn warm_times(&self) -> (f64, f64) {
        let high = 2.0 * self.delay();
        (high, EARLIEST + 2.0 * self.setting.ramp + high)
    }

    /// The flop's warm-up clock pulse and D's input, or both at rest.
    fn warm(&self, previous: Previous) -> Vec<String> {
        if !self.setting.flop {
            return Vec::new();
        }
        let setting = &self.setting;
        let (high, _) = self.warm_times();
        let swing = if setting.rising { setting.vdd } else { -setting.vdd };
        let held = self.input(setting.data);
        match previous {
            Previous::Transparent => vec!["alter @v_warm[pulse] = [ 0 0 0 1p 1p 1 2 ]".to_string(), format!("alter @v_in[pulse] = [ {} {} 0 1p 1p 1 2 ]", held, held)],
            Previous::Same => vec![
                format!("alter @v_warm[pulse] = [ 0 {} {:e} {:e} {:e} {:e} 2 ]", swing, EARLIEST, setting.ramp, setting.ramp, high),
                format!("alter @v_in[pulse] = [ {} {} 0 1p 1p 1 2 ]", held, held),
            ],
            Previous::Opposite => vec![
                format!("alter @v_warm[pulse] = [ 0 {} {:e} {:e} {:e} {:e} 2 ]", swing, EARLIEST, setting.ramp, setting.ramp, high),
                format!(
                    "alter @v_in[pulse] = [ {} {} {:e} {:e} {:e} 1 2 ]",
                    self.input(!setting.data),
                    held,
                    EARLIEST + setting.ramp + self.delay(),
                    setting.ramp,
                    setting.ramp
                ),
            ],
        }
    }

    /// Q's level with `previous` held.
    fn held(&self, previous: Previous) -> f64 {
        match previous {
            Previous::Opposite => self.setting.vdd - self.rail(),
            _ => self.rail(),
        }
    }

    /// Store `previous` before each capture run: the warm-up alone, until D and Q rest.
    fn hold(&mut self, previous: Previous) -> Result<()> {
        self.previous = previous;
        if previous == Previous::Transparent {
            if self.setting.flop {
                return fail("the table claims no previous value for a flop");
            }
            self.settled = 0.0;
            return Ok(());
        }
        if !self.setting.flop {
            return fail(format!("the table claims the previous value {} for a latch", previous.name()));
        }
        let vdd = self.setting.vdd;
        let (_, low) = self.warm_times();
        let mut stop = low + 2.0 * self.delay();
        for _ in 0..4 {
            self.runs += 1;
            let rest = self.rest();
            let mut lines = vec!["destroy all".to_string(), format!("alter @v_clock[pulse] = [ {} {} 0 1p 1p 1 2 ]", rest, rest)];
            lines.extend(self.warm(previous));
            lines.extend([
                self.strike(0.0, EARLIEST),
                format!("tran 0.1p {:e} 0 2p", stop),
                format!("let clock_zero = v({})[0]", self.setting.clock_net),
                format!("let data_end = v({})[length(v({})) - 1]", self.setting.data_net, self.setting.data_net),
                format!("let out_end = v({})[length(v({})) - 1]", self.setting.out_net, self.setting.out_net),
            ]);
            let values = self.session.batch(&lines, &["clock_zero", "data_end", "out_end"])?;
            if (values["clock_zero"] - rest).abs() > BAND * vdd {
                return fail(format!("a playback warm-up run starts with the clock at {} V", values["clock_zero"]));
            }
            // D within half the band here leaves it inside the band at every capture run's check
            if (values["data_end"] - self.rail()).abs() <= 0.5 * BAND * vdd && (values["out_end"] - self.held(previous)).abs() <= BAND * vdd {
                let mut settled = low;
                if previous == Previous::Opposite {
                    let (level, back) = if self.setting.data { ((1.0 - 0.5 * BAND) * vdd, "rise") } else { (0.5 * BAND * vdd, "fall") };
                    let line = format!("meas tran data_in_band when v({})={:e} {}=LAST", self.setting.data_net, level, back);
                    settled = settled.max(self.session.batch(&[line], &["data_in_band"])?["data_in_band"]);
                }
                self.settled = settled;
                return Ok(());
            }
            stop *= 2.0;
        }
        fail(format!("after the playback warm-up edge D and Q do not rest at {} V and {} V", self.rail(), self.held(previous)))
    }

    /// D's width at vdd/2 and the time until it is back within the band, with the clock at rest.
    fn pulse(&mut self, charge: f64) -> Result<(f64, f64)> {
        let vdd = self.setting.vdd;
        let rail = self.rail();
        let rest = self.rest();
        let mut stop = EARLIEST + 10.0 * self.setting.tau_fall + 2.0 * self.delay();
        for _ in 0..4 {
            self.runs += 1;
            let mut lines = vec!["destroy all".to_string(), format!("alter @v_clock[pulse] = [ {} {} 0 1p 1p 1 2 ]", rest, rest)];
            lines.extend(self.warm(Previous::Transparent));
            lines.extend([
                self.strike(charge, EARLIEST),
                format!("tran 0.1p {:e} 0 2p", stop),
                format!("let far = {}(v({}))", if self.setting.data { "vecmin" } else { "vecmax" }, self.setting.data_net),
                format!("let end = v({})[length(v({})) - 1]", self.setting.data_net, self.setting.data_net),
                "let ended = time[length(time) - 1]".to_string(),
            ]);
            let values = self.session.batch(&lines, &["far", "end", "ended"])?;
            judged_pulse(values["ended"], stop, 0.0, 0.0)?;
            if (values["end"] - rail).abs() > BAND * vdd {
                stop *= 2.0;
                continue;
            }
            let height = (values["far"] - rail).abs();
            if height <= BAND * vdd {
                return Ok((0.0, 0.0));
            }
            let (away, back) = if self.setting.data { ("fall", "rise") } else { ("rise", "fall") };
            let band = if self.setting.data { (1.0 - BAND) * vdd } else { BAND * vdd };
            let data_net = &self.setting.data_net;
            let mut lines = vec![format!("meas tran t_back when v({})={:e} {}=LAST", data_net, band, back)];
            let mut names = vec!["t_back"];
            if height > 0.5 * vdd {
                lines.push(format!("meas tran t_away when v({})={:e} {}=1", data_net, 0.5 * vdd, away));
                lines.push(format!("meas tran t_return when v({})={:e} {}=1", data_net, 0.5 * vdd, back));
                // D's crossings of vdd/2, from the steps of its side of the level
                lines.push(format!("let above = v({}) gt {:e}", data_net, 0.5 * vdd));
                lines.push("let top = length(above) - 1".to_string());
                lines.push("let below_top = top - 1".to_string());
                lines.push("let changes = abs(above[1,$&top] - above[0,$&below_top])".to_string());
                lines.push("let crossed = mean(changes) * length(changes)".to_string());
                names.extend(["t_away", "t_return", "crossed"]);
            }
            let values = self.session.batch(&lines, &names)?;
            let width = if height > 0.5 * vdd { judged_pulse(stop, stop, values["crossed"], values["t_return"] - values["t_away"])? } else { 0.0 };
            return Ok((width, values["t_back"] - EARLIEST));
        }
        fail(format!("D does not come back within {} of vdd after {:e} C", BAND, charge))
    }

    fn reach(&mut self, charge: f64) -> Result<()> {
        let (_, back) = self.pulse(charge)?;
        self.lead = self.lead.max(back + 2.0 * self.delay());
        Ok(())
    }
}

impl Bench for Fresh {
    fn captured(&mut self, charge: f64, time: f64) -> Result<bool> {
        let vdd = self.setting.vdd;
        let rest = self.rest();
        let active = if self.setting.rising { vdd } else { 0.0 };
        let stop = self.edge() + self.setting.judge;
        self.runs += 1;
        let mut lines = vec![
            "destroy all".to_string(),
            format!("alter @v_clock[pulse] = [ {} {} {:e} {:e} {:e} 1 2 ]", rest, active, self.edge() - self.setting.ramp / 2.0, self.setting.ramp, self.setting.ramp),
        ];
        lines.extend(self.warm(self.previous));
        lines.extend([
            self.strike(charge, self.edge() + time),
            format!("tran 0.1p {:e} 0 2p", stop),
            format!("let judged = v({})[length(v({})) - 1]", self.setting.out_net, self.setting.out_net),
            format!("let clock_zero = v({})[0]", self.setting.clock_net),
            "let ended = time[length(time) - 1]".to_string(),
        ]);
        let at = self.settled.max(0.0);
        for (name, net) in [("clock_rest", &self.setting.clock_net), ("data_rest", &self.setting.data_net), ("out_rest", &self.setting.out_net)] {
            lines.push(if at > 0.0 { format!("meas tran {} find v({}) at={:e}", name, net, at) } else { format!("let {} = v({})[0]", name, net) });
        }
        let values = self.session.batch(&lines, &["judged", "clock_zero", "ended", "clock_rest", "data_rest", "out_rest"])?;
        let out_wrong = self.previous != Previous::Transparent && (values["out_rest"] - self.held(self.previous)).abs() > BAND * vdd;
        if (values["ended"] - stop).abs() > 1e-13
            || (values["clock_zero"] - rest).abs() > BAND * vdd
            || (values["clock_rest"] - rest).abs() > BAND * vdd
            || (values["data_rest"] - self.rail()).abs() > BAND * vdd
            || out_wrong
        {
            return fail(format!(
                "a playback capture run ended at {:e} s of {:e} s, starting with the clock at {} V, and before the earliest strike the clock was at {} V, D at {} V and Q at {} V",
                values["ended"], stop, values["clock_zero"], values["clock_rest"], values["data_rest"], values["out_rest"]
            ));
        }
        // captured: Q sits past vdd/2 on the side opposite to the data value
        let judged = values["judged"];
        Ok(if self.setting.data { judged < vdd / 2.0 } else { judged > vdd / 2.0 })
    }
}

/// The playback deck: signoff's models and netlist, inv_1 driving D with the capacitor, the clock and
/// the strike on D. A flop's clock carries a warm-up pulse in series, and its driver's input can step.
#[allow(clippy::too_many_arguments)]
fn deck(env: &ngspice::Bench, config: &Config, cell: &Subckt, driver: &Subckt, data_pin: &str, clock_pin: &str, output: &str, extra: f64, data: bool, rest: f64, flop: bool) -> Result<String> {
    let net = |port: &str| format!("n_{}", port.to_lowercase());
    let mut text = String::new();
    let _ = writeln!(text, "* feqcrit capture playback of {}", cell.name);
    let _ = writeln!(text, ".include \"{}\"", env.header.display());
    let _ = writeln!(text, ".include \"{}\"", env.netlist.display());
    let mut supplies: Vec<&String> = cell.ports.iter().chain(&driver.ports).filter(|port| config.supplies.contains_key(*port)).collect();
    supplies.sort();
    supplies.dedup();
    for port in supplies {
        let kind = &config.supplies[port];
        let level = if kind.ends_with("_power") || kind == "nwell" { "{vdd}" } else { "0" };
        let _ = writeln!(text, "vs_{} {} 0 {}", port.to_lowercase(), net(port), level);
    }
    let input = if data { "0" } else { "{vdd}" };
    if flop {
        let _ = writeln!(text, "v_in n_in 0 pulse({} {} 0 1p 1p 1 2)", input, input);
        let _ = writeln!(text, "v_clock {} n_warm pulse({} {} 0 1p 1p 1 2)", net(clock_pin), rest, rest);
        let _ = writeln!(text, "v_warm n_warm 0 pulse(0 0 0 1p 1p 1 2)");
    } else {
        let _ = writeln!(text, "v_in n_in 0 {}", input);
        let _ = writeln!(text, "v_clock {} 0 pulse({} {} 0 1p 1p 1 2)", net(clock_pin), rest, rest);
    }

    // the driver is the next stage of the configuration, whose one output drives D
    let driver_function = &config.cell(&driver.name)?.function;
    let [driver_output] = driver_function.keys().collect::<Vec<_>>()[..] else {
        return fail(format!("the driver {} needs one output", driver.name));
    };
    let mut words = vec!["xdrive".to_string()];
    for port in &driver.ports {
        words.push(if config.supplies.contains_key(port) {
            net(port)
        } else if port == driver_output {
            net(data_pin)
        } else {
            "n_in".to_string()
        });
    }
    words.push(driver.name.clone());
    let _ = writeln!(text, "{}", words.join(" "));
    let _ = writeln!(text, "c_d {} 0 {:e}", net(data_pin), extra);
    let mut words = vec!["xcell".to_string()];
    words.extend(cell.ports.iter().map(|port| net(port)));
    words.push(cell.name.clone());
    let _ = writeln!(text, "{}", words.join(" "));
    let _ = writeln!(text, "c_q {} 0 {:e}", net(output), config.liberty.first_load_pf * 1e-12);
    let _ = writeln!(text, "i_hit 0 {} exp(0 0 1n 5p 1n 50p)", net(data_pin));
    let _ = writeln!(text, ".end");
    Ok(text)
}

/// What one fresh search found at a point: the least captured charge, D's width there, and the windows
/// at the point's ratios.
#[derive(Debug, Clone, PartialEq)]
pub struct Found {
    pub least_fc: f64,
    pub nominal_ps: f64,
    pub windows: Vec<f64>,
    pub runs: usize,
}

/// One fresh search with one previous value.
fn search_with(fresh: &mut Fresh, point: &Point, previous: Previous, spread: f64, limits: &Limits) -> Result<Found> {
    fresh.hold(previous)?;
    let start = fresh.runs;

    // the least charge from the table's, both ends of its bracket run and widened where the table is
    // wrong, with room before the edge for every charge struck
    let hint = point.least_fc * 1e-15;
    let largest = point.windows.iter().map(|(ratio, _)| *ratio).fold(2.0, f64::max) * hint * 1.5;
    fresh.reach(largest)?;
    let bounds = fresh.bounds();
    let (early, late) = point.least_span_ps;
    let span = Span { early: (early * 1e-12).max(bounds.first), late: (late * 1e-12).min(bounds.last) };
    let least = window::minimum_near(fresh, hint, &span, spread, &bounds, limits)
        .map_err(|error| Error(format!("from the table's least charge {:e} C and span {} to {} ps: {}", hint, early, late, error)))?;
    let (width, _) = fresh.pulse(least.charge)?;
    let charges: Vec<f64> = point.windows.iter().map(|(ratio, _)| ratio * least.charge).collect();
    if charges.iter().any(|charge| *charge > largest) {
        fresh.reach(charges.iter().copied().fold(0.0, f64::max))?;
    }
    let bounds = fresh.bounds();
    let found = window::windows(fresh, &charges, (least.charge, &least.span), &bounds, limits)?;

    // one span a window: the largest one's is the only one a sweep captures
    if let Some((charge, spans)) = found.iter().max_by(|a, b| a.0.total_cmp(&b.0)) {
        let [span] = spans.as_slice() else {
            return fail(format!("{} spans at {:e} C where a window holds one", spans.len(), charge));
        };
        window::alone(fresh, *charge, span, &bounds, limits)?;
    }
    let windows = found.iter().map(|(_, spans)| spans.iter().map(Span::width).sum::<f64>() * 1e12).collect();
    Ok(Found { least_fc: least.charge * 1e15, nominal_ps: width * 1e12, windows, runs: fresh.runs - start })
}

#[allow(clippy::too_many_arguments)]
pub fn search(
    env: &ngspice::Bench,
    config: &Config,
    cell: &Subckt,
    driver: &Subckt,
    pins: (&str, &str, &str),
    rising: bool,
    flop: bool,
    d_pin_pf: f64,
    header: &BTreeMap<String, String>,
    point: &Point,
    folder: &Path,
) -> Result<Found> {
    let number = |key: &str| -> Result<f64> {
        header.get(key).and_then(|text| text.parse::<f64>().ok()).ok_or_else(|| Error(format!("the capture table's header has no number {}", key)))
    };
    let (data_pin, clock_pin, output) = pins;
    let extra = (point.load_pf - d_pin_pf) * 1e-12;
    if extra < 0.0 {
        return fail(format!("a load of {} pF lies below the D pin's {} pF", point.load_pf, d_pin_pf));
    }
    let net = |port: &str| format!("n_{}", port.to_lowercase());
    let setting = Setting {
        clock_net: net(clock_pin),
        data_net: net(data_pin),
        out_net: net(output),
        vdd: env.vdd,
        data: point.data == 1,
        rising,
        flop,
        ramp: number("clock_transition_ps")? * 1e-12 / crate::liberty::SLEW_SHARE,
        judge: point.judge_ps * 1e-12,
        judge_delays: number("judge_delays")?,
        tau_rise: number("tau_rise_ps")? * 1e-12,
        tau_fall: number("tau_fall_ps")? * 1e-12,
    };
    let rest = if rising { 0.0 } else { env.vdd };
    let text = deck(env, config, cell, driver, data_pin, clock_pin, output, extra, setting.data, rest, flop)?;
    std::fs::create_dir_all(folder)?;
    let session = Session::start(folder, &text, &[])?;
    let mut fresh = Fresh { session, setting, lead: 0.0, runs: 0, previous: Previous::Transparent, settled: 0.0 };
    let limits = Limits::of(&config.capture);
    // half the charge bound either side of the table's least charge
    let spread = config.qcrit.bound_pct / 200.0;

    // the table's previous value, or the worse of the two where its rows differ
    let mut best: Option<Found> = None;
    for previous in &point.previous {
        let found = search_with(&mut fresh, point, *previous, spread, &limits)?;
        if best.as_ref().is_none_or(|known| found.least_fc < known.least_fc) {
            best = Some(found);
        }
    }
    fresh.session.finish()?;
    let mut found = best.ok_or_else(|| Error("a playback point with no previous value".into()))?;
    found.runs = fresh.runs;
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CELL: &str = "sky130_fd_sc_hd__dfxtp_1";

    fn nominal(data: u8, load_pf: f64, charge_fc: f64, nominal_ps: f64) -> CaptureRow {
        CaptureRow {
            cell: CELL.into(),
            data,
            load_pf,
            pair: "middle".into(),
            previous: "opposite".into(),
            charge_fc,
            uncaptured_fc: 0.99 * charge_fc,
            nominal_ps,
            height_v: 2.4,
            early_ps: -120.0,
            late_ps: -110.0,
            judge_ps: 1160.0,
        }
    }

    fn window(load_pf: f64, ratio: f64, wov_ps: f64) -> WindowRow {
        WindowRow { cell: CELL.into(), data: 1, load_pf, ratio, charge_fc: 20.0 * ratio, pw_d_ps: 130.0, height_v: 2.6, wov_ps, spans: 1, early_ps: -150.0, late_ps: -60.0 }
    }

    /// Three loads by three ratios, every value its own: 10 + 100 load + 20 ln(ratio - 1) + load ratio.
    fn table() -> (Vec<CaptureRow>, Vec<WindowRow>) {
        let loads = [0.002, 0.005, 0.02];
        let ratios = [1.1, 2.0, 5.0];
        let rows = loads.iter().enumerate().map(|(at, load)| nominal(1, *load, 20.0 + at as f64, 120.0 + 7.0 * at as f64 + (at * at) as f64)).collect();
        let mut windows = Vec::new();
        for load in loads {
            for ratio in ratios {
                windows.push(window(load, ratio, 10.0 + 100.0 * load * 1e3 + 20.0 * f64::ln(ratio - 1.0) + load * 1e3 * ratio));
            }
        }
        (rows, windows)
    }

    #[test]
    fn points_lie_one_third_into_each_interval_in_both_axes() {
        let (rows, windows) = table();
        let points = plan(CELL, &rows, &windows, &BTreeSet::new()).unwrap();
        assert_eq!(points.len(), 2);

        // the last load interval, one third in: 0.005 + 0.015 / 3 = 0.01 pF
        let last = &points[1];
        assert!((last.load_pf - 0.01).abs() < 1e-12);
        assert!((last.nominal_ps - (128.0 + (138.0 - 128.0) / 3.0)).abs() < 1e-9);
        assert!((last.least_fc - (21.0 + 1.0 / 3.0)).abs() < 1e-9);

        // the last ratio interval, one third in ln(ratio - 1), read at both loads and then in load
        let (ratio, wov) = last.windows[1];
        let expected_ratio = 1.0 + (f64::ln(1.0) + (f64::ln(4.0) - f64::ln(1.0)) / 3.0).exp();
        assert!((ratio / expected_ratio - 1.0).abs() < 1e-5, "{}", ratio);
        let at = |load: f64| {
            let low = 10.0 + 100.0 * load * 1e3 + 20.0 * f64::ln(1.0) + load * 1e3 * 2.0;
            let high = 10.0 + 100.0 * load * 1e3 + 20.0 * f64::ln(4.0) + load * 1e3 * 5.0;
            low + (high - low) * ((ratio - 1.0).ln() - f64::ln(1.0)) / (f64::ln(4.0) - f64::ln(1.0))
        };
        let expected = at(0.005) + (at(0.02) - at(0.005)) / 3.0;
        assert!((wov - expected).abs() < 1e-9, "{} {}", wov, expected);
        // off the grid in both axes, not a corner's value
        assert!(windows.iter().all(|row| (row.wov_ps - wov).abs() > 1.0));
    }

    #[test]
    fn ragged_or_duplicated_tables_fail() {
        let (rows, mut windows) = table();
        windows.retain(|row| !(row.load_pf == 0.02 && row.ratio == 2.0));
        assert!(plan(CELL, &rows, &windows, &BTreeSet::new()).unwrap_err().to_string().contains("not one axis"));

        let (mut rows, windows) = table();
        rows.push(rows[0].clone());
        assert!(plan(CELL, &rows, &windows, &BTreeSet::new()).unwrap_err().to_string().contains("two capture rows at one load"));

        let (mut rows, windows) = table();
        rows[1].judge_ps = 1000.0;
        assert!(plan(CELL, &rows, &windows, &BTreeSet::new()).unwrap_err().to_string().contains("judge Q"));

        // a data value whose windows are listed replays its nominal widths alone
        let (mut rows, windows) = table();
        rows.extend(rows.clone().into_iter().map(|mut row| {
            row.data = 0;
            row
        }));
        let points = plan(CELL, &rows, &windows, &BTreeSet::from([0])).unwrap();
        assert_eq!(points.len(), 4);
        assert!(points.iter().filter(|point| point.data == 0).all(|point| point.windows.is_empty()));
        assert!(points.iter().filter(|point| point.data == 1).all(|point| point.windows.len() == 2));

        // one load has no interval to replay
        let (rows, windows) = table();
        assert!(plan(CELL, &rows[..1], &windows, &BTreeSet::new()).unwrap().is_empty());
    }

    fn header(lines: &[(&str, &str)]) -> BTreeMap<String, String> {
        lines.iter().map(|(key, value)| (key.to_string(), value.to_string())).collect()
    }

    /// Both data values searched at three loads, with windows on three ratios.
    fn both_values() -> (Vec<CaptureRow>, Vec<WindowRow>, BTreeMap<u8, Vec<f64>>) {
        let (mut rows, mut windows) = table();
        rows.extend(rows.clone().into_iter().map(|mut row| {
            row.data = 0;
            row
        }));
        windows.extend(windows.clone().into_iter().map(|mut row| {
            row.data = 0;
            row
        }));
        let axes = ratio_axes(&header(&[("ratio_axes", &format!("{}/d0=1.1,2,5 {}/d1=1.1,2,5 other/d0=1.1,3", CELL, CELL))]), CELL).unwrap();
        (rows, windows, axes)
    }

    #[test]
    fn deleted_window_rows_leave_a_shortfall() {
        let (rows, windows, axes) = both_values();
        let none = BTreeSet::new();
        let (nominal, called) = expected(CELL, &rows, &axes, &none, &none).unwrap();
        assert_eq!((nominal, called), (4, 8));
        let replayed = |windows: &[WindowRow]| plan(CELL, &rows, windows, &none).unwrap().iter().map(|point| point.windows.len()).sum::<usize>();
        assert_eq!(replayed(&windows), 8);

        // every D at 0 row deleted from the window table: the replay falls short and window_shortfall fails
        let deleted: Vec<WindowRow> = windows.iter().filter(|row| row.data != 0).cloned().collect();
        let shortfall = called - replayed(&deleted);
        assert!(shortfall >= 1, "{}", shortfall);

        // listed, the same rows are excused, in either data value
        for data in [0u8, 1] {
            let excused = BTreeSet::from([data]);
            let kept: Vec<WindowRow> = windows.iter().filter(|row| row.data != data).cloned().collect();
            let (_, listed) = expected(CELL, &rows, &axes, &excused, &none).unwrap();
            assert_eq!(plan(CELL, &rows, &kept, &excused).unwrap().iter().map(|point| point.windows.len()).sum::<usize>(), listed);
            assert_eq!(listed, 4);
        }

        // capture rows deleted too, or a data value with one row left, fail
        let one_value: Vec<CaptureRow> = rows.iter().filter(|row| row.data == 1).cloned().collect();
        assert!(expected(CELL, &one_value, &axes, &none, &none).unwrap_err().to_string().contains("fewer than two"));
        let mut short = rows.clone();
        short.retain(|row| !(row.data == 0 && row.load_pf > 0.002));
        assert!(expected(CELL, &short, &axes, &none, &none).is_err());
        // listed capture rows that were written anyway
        assert!(expected(CELL, &rows, &axes, &BTreeSet::from([0]), &BTreeSet::from([0])).unwrap_err().to_string().contains("were written"));
    }

    #[test]
    fn the_left_out_lines_must_match_the_list() {
        let rows = crate::pending::parse(&format!("feqcrit-capture:{}/tt/d1/window  missed by six bounds\n", CELL)).unwrap();
        let key = format!("{}/tt/d1/window", CELL);
        let windows = header(&[("left_out", &key)]);
        let nominal = header(&[("left_out", "none")]);
        assert_eq!(excused(CELL, "tt", &[0, 1], &rows, &windows, &nominal).unwrap(), BTreeSet::from([1]));

        // the table names a row the list does not hold, or the other way round, or has no line
        let none = header(&[("left_out", "none")]);
        assert!(excused(CELL, "tt", &[0, 1], &rows, &none, &nominal).unwrap_err().to_string().contains("not written against this list"));
        let other = header(&[("left_out", &format!("{}/tt/d0/window", CELL))]);
        assert!(excused(CELL, "tt", &[0, 1], &crate::pending::parse("").unwrap(), &other, &nominal).is_err());
        assert!(excused(CELL, "tt", &[0, 1], &rows, &header(&[]), &nominal).unwrap_err().to_string().contains("no left_out"));

        // a data value that was not searched is no row of the table
        assert!(excused(CELL, "tt", &[0], &rows, &windows, &nominal).is_err());
    }

    #[test]
    fn garbled_ratio_axes_fail() {
        for line in ["x/d1=1.1", "x/d2=1.1,2", "x/d1=2,1.1", "x/d1", "x/d1=1.1,,2", "x/d1=0.5,2"] {
            assert!(ratio_axes(&header(&[("ratio_axes", line)]), "x").is_err(), "{}", line);
        }
        assert!(ratio_axes(&header(&[("ratio_axes", "x/d1=1.1,2 x/d1=1.1,3")]), "x").is_err());
        assert!(ratio_axes(&header(&[]), "x").is_err());
        assert_eq!(ratio_axes(&header(&[("ratio_axes", "none")]), "x").unwrap(), BTreeMap::new());
    }

    #[test]
    fn a_pulse_run_is_checked_before_its_width_is_taken() {
        assert_eq!(judged_pulse(1e-9, 1e-9, 2.0, 5e-12).unwrap(), 5e-12);
        assert_eq!(judged_pulse(1e-9, 1e-9, 0.0, 0.0).unwrap(), 0.0);
        for (ended, crossings, width, words) in [(0.99e-9, 2.0, 5e-12, "ended at"), (1e-9, 3.0, 5e-12, "3 times"), (1e-9, 1.0, 5e-12, "1 times"), (1e-9, 2.0, -1e-15, "width of")] {
            let text = judged_pulse(ended, 1e-9, crossings, width).unwrap_err().to_string();
            assert!(text.contains(words), "{}", text);
        }
    }

    #[test]
    fn rows_of_two_previous_values_replay_both() {
        let (mut rows, windows) = table();
        rows[1].previous = "same".into();
        let points = plan(CELL, &rows, &windows, &BTreeSet::new()).unwrap();
        assert_eq!(points[0].previous, vec![Previous::Opposite, Previous::Same]);
        assert_eq!(points[1].previous, vec![Previous::Same, Previous::Opposite]);
        rows[1].previous = "earlier".into();
        assert!(plan(CELL, &rows, &windows, &BTreeSet::new()).is_err());
    }
}
