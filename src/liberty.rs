use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::Path;

use crate::cell::{self, Arc, Cell};
use crate::config::{Config, Corner};
use crate::error::{fail, Result};
use crate::deck::{self, fields, number, vector};
use crate::ngspice::{get, Run, Values};
use crate::table::Table2;

/// Liberty's slew thresholds: a transition is the 20% to 80% time, so a full ramp is 1/0.6 of it.
pub const SLEW_SHARE: f64 = 0.6;

/// The share of an edge's swing at which it meets its first slew threshold, and then the delay threshold.
pub const SLEW_START: f64 = (1.0 - SLEW_SHARE) / 2.0;
pub const DELAY_SHARE: f64 = 0.5;

pub fn ramp(transition: f64) -> f64 {
    transition / SLEW_SHARE
}

#[derive(Debug, Clone, Default)]
pub struct Pins {
    /// charge over the whole swing of each input, rising and falling, in F
    pub capacitance: BTreeMap<String, (f64, f64)>,
    /// rise_capacitance and fall_capacitance of each input: charge from the first slew threshold to the
    /// delay threshold, over that part of the swing, in F
    pub rise_fall: BTreeMap<String, (f64, f64)>,
    /// largest load of each output, in F
    pub max_capacitance: BTreeMap<String, f64>,
}

impl Pins {
    pub fn mean(&self, pin: &str) -> f64 {
        let (rise, fall) = self.capacitance[pin];
        (rise + fall) / 2.0
    }
}

/// Charge over swing on each input, and the load at which the slowest output transition reaches max_transition.
pub fn pins_run(config: &Config, corner: &Corner, cell: &Cell, header: &str, folder: &Path) -> Result<Run> {
    let vdd = corner.vdd;
    let grid = &config.liberty;
    let arcs = cell.arcs()?;
    let mut expect = BTreeSet::new();
    let loads: Vec<String> = cell.outputs.iter().map(|out| format!("c_{} {} 0 {}", cell::net(out), cell::net(out), grid.first_load_pf * 1e-12)).collect();
    let set_loads: Vec<String> = cell.outputs.iter().map(|out| format!("alter c_{} = {}", cell::net(out), number(grid.first_load_pf * 1e-12))).collect();

    // capacitance at the middle transition of the grid
    let transition = crate::table::geometric(grid.first_transition_ns, grid.last_transition_ns, grid.points)[grid.points / 2] * 1e-9;
    let rise = ramp(transition);
    let (delay, width) = (20e-12, 1e-9);
    let stop = delay + 2.0 * rise + width + 1e-9;
    let mut caps = Vec::new();
    for pin in &cell.inputs {
        // a flop's pins are taken with the other one low; an arc's pin with its side state
        let flop_side = cell.flop.as_ref().map(|flop| {
            let other = if *pin == flop.clock { &flop.data_in } else { &flop.clock };
            cell::Arc { index: 0, pin: pin.clone(), output: cell.outputs[0].clone(), side: vec![(other.clone(), false)], positive: true, edge: false }
        });
        let Some(arc) = flop_side.as_ref().or_else(|| arcs.iter().find(|arc| &arc.pin == pin)) else {
            return fail(format!("{}: input {} moves no output", cell.name, pin));
        };
        // a latch's enable starts high, so the first operating point is the open latch's, which is unique
        let half = delay + rise + width / 2.0;
        let (from, to, rise_window, fall_window) =
            if arc.edge { (vdd, 0.0, (half, stop), (0.0, half)) } else { (0.0, vdd, (0.0, half), (half, stop)) };
        let (first, second) = (delay, delay + rise + width);
        let (rise_start, fall_start) = if arc.edge { (second, first) } else { (first, second) };
        caps.push(deck::render(
            "pins_cap.sp",
            &fields([
                ("pin", cell::net(pin)),
                ("when", cell.when(&arc.side)),
                ("set_inputs", cell::set_inputs(&arc.side, vdd)),
                ("set_loads", set_loads.join("\n")),
                ("from", from.to_string()),
                ("to", to.to_string()),
                ("delay", number(delay)),
                ("ramp", number(rise)),
                ("width", number(width)),
                ("period", number(2.0 * stop)),
                ("step", "1p".into()),
                ("stop", number(stop)),
                ("tmax", number(rise / 20.0)),
                ("rise_from", number(rise_window.0)),
                ("rise_to", number(rise_window.1)),
                ("fall_from", number(fall_window.0)),
                ("fall_to", number(fall_window.1)),
                ("rise_slew", number(rise_start + SLEW_START * rise)),
                ("rise_delay", number(rise_start + DELAY_SHARE * rise)),
                ("fall_slew", number(fall_start + SLEW_START * rise)),
                ("fall_delay", number(fall_start + DELAY_SHARE * rise)),
                ("part", number(DELAY_SHARE - SLEW_START)),
            ]),
        )?);
        for name in ["cr", "cf", "tr", "tf"] {
            expect.insert(format!("{}_{}", name, cell::net(pin)));
        }
    }

    // largest load, by secant on the slowest input transition
    let rise = ramp(grid.last_transition_ns * 1e-9);
    let settle = 16e-9;
    let mut maxcaps = Vec::new();
    if let Some(flop) = &cell.flop {
        // three clock edges: one writes 0, then Q rises and falls
        let arc = &arcs[0];
        let settle = 8e-9;
        let high_time = rise + settle;
        let period = 2.0 * rise + 2.0 * high_time;
        let hold = 500e-12;
        let mut search = secant(config, arc, vdd, delay, rise);
        search.extend([
            ("data", cell::net(&flop.data_in)),
            ("high_time", number(high_time)),
            ("period", number(period)),
            ("data_rise", number(delay + rise + hold)),
            ("edge", number(delay)),
            ("data_high", number(period - delay)),
            ("second", number(delay + period)),
            ("third", number(delay + 2.0 * period)),
            ("second_load", number(0.2e-12)),
            ("stop", number(delay + 2.0 * period + rise + settle)),
        ]);
        maxcaps.push(deck::render("pins_maxcap_flop.sp", &search)?);
        expect.insert(format!("mc_{}", arc.index));
        expect.insert(format!("ms_{}", arc.index));
    }
    for arc in arcs.iter().filter(|arc| !arc.edge) {
        let mut search = secant(config, arc, vdd, delay, rise);
        search.extend([
            ("when", cell.when(&arc.side)),
            ("set_inputs", cell::set_inputs(&arc.side, vdd)),
            ("width", number(rise + settle)),
            ("period", number(1.0)),
            ("second", number(0.2e-12)),
            ("stop", number(delay + 3.0 * rise + 2.0 * settle)),
        ]);
        maxcaps.push(deck::render("pins_maxcap.sp", &search)?);
        expect.insert(format!("mc_{}", arc.index));
        expect.insert(format!("ms_{}", arc.index));
    }
    let text = deck::render(
        "pins.sp",
        &fields([
            ("cell", cell.name.clone()),
            ("corner", corner.name.clone()),
            ("supplies", cell::supply_lines(&[cell], vdd)),
            ("inputs", cell::input_lines(cell)),
            ("ports", cell::connections(cell, &cell.name, &[], &BTreeMap::new())),
            ("loads", loads.join("\n")),
            ("vdd", vdd.to_string()),
            ("caps", caps.join("\n")),
            ("maxcaps", maxcaps.join("\n")),
        ]),
    )?;
    Ok(Run {
        label: format!("pins {}", crate::set::probe::short(&cell.name)),
        folder: folder.to_path_buf(),
        deck: text,
        files: vec![("header.spice".into(), header.to_string()), ("cells.spice".into(), cell.netlist.text())],
        expect,
    })
}

/// The fields of a secant search for the load at which an arc's output transition reaches max_transition.
fn secant(config: &Config, arc: &Arc, vdd: f64, delay: f64, rise: f64) -> BTreeMap<&'static str, String> {
    let grid = &config.liberty;
    fields([
        ("arc", arc.index.to_string()),
        ("pin", cell::net(&arc.pin)),
        ("out", cell::net(&arc.output)),
        ("vdd", vdd.to_string()),
        ("delay", number(delay)),
        ("ramp", number(rise)),
        ("target", number(grid.max_transition_ns * 1e-9)),
        ("first", number(0.05e-12)),
        ("rounds", "8".into()),
        ("tolerance", "1e-4".into()),
        ("step", "1p".into()),
        ("tmax", "20p".into()),
        ("low", number(0.2 * vdd)),
        ("high", number(0.8 * vdd)),
        ("rest_load", number(grid.first_load_pf * 1e-12)),
    ])
}

pub fn pins_read(config: &Config, cell: &Cell, values: &Values) -> Result<Pins> {
    let mut pins = Pins::default();
    for pin in &cell.inputs {
        let value = |name: &str, what: &str| -> Result<f64> {
            let value = get(values, &format!("{}_{}", name, cell::net(pin)))?;
            if !(value > 0.0 && value < 1e-12) {
                return fail(format!("{}: pin {} shows {} F by {}", cell.name, pin, value, what));
            }
            Ok(value)
        };
        let swing = "charge over swing";
        pins.capacitance.insert(pin.clone(), (value("cr", swing)?, value("cf", swing)?));
        let part = "charge up to the delay threshold";
        pins.rise_fall.insert(pin.clone(), (value("tr", part)?, value("tf", part)?));
    }
    let target = config.liberty.max_transition_ns * 1e-9;
    let mut found = Vec::new();
    for arc in cell.arcs()?.into_iter().filter(|arc| !arc.edge || cell.flop.is_some()) {
        let load = get(values, &format!("mc_{}", arc.index))?;
        let slew = get(values, &format!("ms_{}", arc.index))?;
        if (slew - target).abs() > 0.005 * target || load <= config.liberty.first_load_pf * 1e-12 {
            return fail(format!(
                "{}: the search for the largest load of {} to {} ended at {} F with a transition of {} s, not {} s",
                cell.name, arc.pin, arc.output, load, slew, target
            ));
        }
        found.push((arc.output.clone(), load));
    }
    let least = least_load(&found);
    for output in &cell.outputs {
        let Some(load) = least.get(output) else {
            return fail(format!("{}: output {} has no arc, so no largest load", cell.name, output));
        };
        pins.max_capacitance.insert(output.clone(), crate::table::round(*load));
    }
    Ok(pins)
}

/// The least of each output's arc loads: any larger load breaks max_transition on the arc that gave the least.
fn least_load(loads: &[(String, f64)]) -> BTreeMap<String, f64> {
    let mut least = BTreeMap::new();
    for (output, load) in loads {
        let entry = least.entry(output.clone()).or_insert(*load);
        *entry = entry.min(*load);
    }
    least
}

/// One simulated point of an arc: delays and output transitions, in s.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Measured {
    pub cell_rise: f64,
    pub cell_fall: f64,
    pub rise_transition: f64,
    pub fall_transition: f64,
}

impl Measured {
    pub fn get(&self, table: usize) -> f64 {
        [self.cell_rise, self.cell_fall, self.rise_transition, self.fall_transition][table]
    }
}

pub const TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub transition: f64,
    pub load: f64,
}

/// A rough output transition, so that each point runs long enough and steps finely enough.
fn transition_guess(config: &Config, load: f64, max_load: f64) -> f64 {
    20e-12 + config.liberty.max_transition_ns * 1e-9 * load / max_load
}

pub fn liberty_run(
    config: &Config,
    corner: &Corner,
    cell: &Cell,
    pins: &Pins,
    requests: &[(usize, Vec<Point>)],
    header: &str,
    folder: &Path,
    pass: usize,
) -> Result<Run> {
    let vdd = corner.vdd;
    let arcs = cell.arcs()?;
    let mut expect = BTreeSet::new();
    let mut blocks = Vec::new();
    for (arc_index, points) in requests {
        let arc = &arcs[*arc_index];
        let max_load = pins.max_capacitance[&arc.output];
        let ramps: Vec<f64> = points.iter().map(|point| ramp(point.transition)).collect();
        let loads: Vec<f64> = points.iter().map(|point| point.load).collect();
        let guesses: Vec<f64> = points.iter().map(|point| transition_guess(config, point.load, max_load)).collect();
        // A flop's Q settles within its clock-to-Q delay and a few transitions, in each of three periods of
        // its clock after a hold of 500 ps; other arcs keep six transitions.
        let transitions = if cell.flop.is_some() { 3.0 } else { 6.0 };
        let settles: Vec<f64> = guesses.iter().zip(&ramps).map(|(guess, ramp)| 200e-12 + transitions * guess + ramp).collect();
        let steps: Vec<f64> = guesses.iter().map(|guess| (guess / 40.0).max(0.2e-12)).collect();
        let vectors = [vector("ramps", &ramps), vector("loads", &loads), vector("settles", &settles), vector("steps", &steps)].join("\n");
        // both templates measure the same four names at each point
        let mut shared = fields([
            ("arc", arc.index.to_string()),
            ("pin", cell::net(&arc.pin)),
            ("out", cell::net(&arc.output)),
            ("vectors", vectors),
            ("count", points.len().to_string()),
            ("vdd", vdd.to_string()),
            ("middle", number(0.5 * vdd)),
            ("low", number(0.2 * vdd)),
            ("high", number(0.8 * vdd)),
        ]);
        if arc.edge && cell.flop.is_some() {
            let flop = cell.flop.as_ref().unwrap();
            shared.extend([("data", cell::net(&flop.data_in)), ("lead", number(20e-12)), ("edge", number(20e-12)), ("hold", number(500e-12))]);
            blocks.push(deck::render("liberty_flop.sp", &shared)?);
        } else if arc.edge {
            let Some(latch) = &cell.latch else {
                return fail(format!("{}: an edge arc needs a latch", cell.name));
            };
            let (close, edge, open) = (20e-12, 20e-12, 500e-12);
            shared.extend([
                ("data", cell::net(&latch.data_in)),
                ("close", number(close)),
                ("edge", number(edge)),
                ("open", number(open)),
                ("low_time", number(open - close - edge)),
                ("data_at", number(close + 10.0 * edge)),
            ]);
            blocks.push(deck::render("liberty_edge.sp", &shared)?);
        } else {
            let (after_rise, after_fall) = if arc.positive { ("rise", "fall") } else { ("fall", "rise") };
            let (level_a, level_b) = if arc.positive { (vdd, 0.0) } else { (0.0, vdd) };
            shared.extend([
                ("when", cell.when(&arc.side)),
                ("set_inputs", cell::set_inputs(&arc.side, vdd)),
                ("after_rise", after_rise.into()),
                ("after_fall", after_fall.into()),
                ("level_a", level_a.to_string()),
                ("level_b", level_b.to_string()),
            ]);
            blocks.push(deck::render("liberty_arc.sp", &shared)?);
        }
        for index in 0..points.len() {
            for prefix in ["da", "db", "sr", "sf"] {
                expect.insert(format!("{}_{}_p{}", prefix, arc.index, index));
            }
        }
    }
    let loads: Vec<String> = cell.outputs.iter().map(|out| format!("c_{} {} 0 1f", cell::net(out), cell::net(out))).collect();
    let text = deck::render(
        "liberty.sp",
        &fields([
            ("cell", cell.name.clone()),
            ("corner", corner.name.clone()),
            ("pass", pass.to_string()),
            ("supplies", cell::supply_lines(&[cell], vdd)),
            ("inputs", cell::input_lines(cell)),
            ("ports", cell::connections(cell, &cell.name, &[], &BTreeMap::new())),
            ("loads", loads.join("\n")),
            ("vdd", vdd.to_string()),
            ("arcs", blocks.join("\n")),
        ]),
    )?;
    Ok(Run {
        label: format!(
            "liberty {} pass {} arc {}",
            crate::set::probe::short(&cell.name),
            pass,
            requests.iter().map(|(arc, _)| arc.to_string()).collect::<Vec<_>>().join(" ")
        ),
        folder: folder.to_path_buf(),
        deck: text,
        files: vec![("header.spice".into(), header.to_string()), ("cells.spice".into(), cell.netlist.text())],
        expect,
    })
}

pub fn liberty_read(cell: &Cell, requests: &[(usize, Vec<Point>)], values: &Values) -> Result<Vec<(usize, Point, Measured)>> {
    let arcs = cell.arcs()?;
    let mut found = Vec::new();
    for (arc_index, points) in requests {
        let arc = &arcs[*arc_index];
        for (index, point) in points.iter().enumerate() {
            let value = |prefix: &str| get(values, &format!("{}_{}_p{}", prefix, arc.index, index));
            let (after_rise, after_fall) = (value("da")?, value("db")?);
            let (cell_rise, cell_fall) = if arc.positive { (after_rise, after_fall) } else { (after_fall, after_rise) };
            let measured = Measured { cell_rise, cell_fall, rise_transition: value("sr")?, fall_transition: value("sf")? };
            // a delay may be negative (a slow input and a light load), a transition not
            for table in 2..4 {
                if measured.get(table) <= 0.0 {
                    return fail(format!(
                        "{}: {} of {} to {} at {} s and {} F is {} s",
                        cell.name, TABLES[table], arc.pin, arc.output, point.transition, point.load, measured.get(table)
                    ));
                }
            }
            found.push((*arc_index, *point, measured));
        }
    }
    Ok(found)
}

/// The timing of one input to one output: the slowest side state at each point.
#[derive(Debug, Clone)]
pub struct Timing {
    pub pin: String,
    pub output: String,
    pub positive: bool,
    /// a latch's opening edge (rising_edge, non_unate) rather than a combinational arc
    pub edge: bool,
    /// cell_rise, cell_fall, rise_transition, fall_transition, in ns against (ns, pF)
    pub tables: [Table2; 4],
}

pub struct LibertyCell<'a> {
    pub cell: &'a Cell,
    pub pins: &'a Pins,
    pub timings: Vec<Timing>,
    /// timing groups written inside an input pin, such as a latch's constraints, by pin
    pub pin_groups: BTreeMap<String, String>,
}

pub fn slowest(arcs: &[Arc]) -> Vec<(String, String, Vec<usize>)> {
    let mut groups: Vec<(String, String, Vec<usize>)> = Vec::new();
    for arc in arcs {
        match groups.iter_mut().find(|(pin, output, _)| *pin == arc.pin && *output == arc.output) {
            Some(group) => group.2.push(arc.index),
            None => groups.push((arc.pin.clone(), arc.output.clone(), vec![arc.index])),
        }
    }
    groups
}

fn list(values: &[f64]) -> String {
    values.iter().map(|value| format!("{:.7}", value)).collect::<Vec<_>>().join(", ")
}

fn table_text(out: &mut String, name: &str, table: &Table2) {
    let template = format!("feqcrit_{}x{}", table.index_1.len(), table.index_2.len());
    let _ = writeln!(out, "        {} (\"{}\") {{", name, template);
    let _ = writeln!(out, "          index_1 (\"{}\");", list(&table.index_1));
    let _ = writeln!(out, "          index_2 (\"{}\");", list(&table.index_2));
    let rows: Vec<String> = table.values.iter().map(|row| format!("\"{}\"", list(row))).collect();
    let _ = writeln!(out, "          values ({});", rows.join(", \\\n            "));
    let _ = writeln!(out, "        }}");
}

/// The library of `cells`; `left_out` names the timing groups that signoff/pending leaves out, as CELL PIN
/// TIMING_TYPE, for a comment under the first line.
pub fn write(config: &Config, corner: &Corner, cells: &[LibertyCell], templates: &str, command: &str, left_out: &[String]) -> Result<String> {
    let name = config.file_stem(&corner.name);
    let mut out = String::new();
    let mut sizes = BTreeSet::new();
    for one in cells {
        for timing in &one.timings {
            for table in &timing.tables {
                table.check()?;
                sizes.insert((table.index_1.len(), table.index_2.len()));
            }
        }
    }
    let _ = writeln!(out, "/* Written by `{}` from feqcrit's own ngspice runs. */", command);
    if !left_out.is_empty() {
        let _ = writeln!(out, "/* Left out, as signoff/pending lists them: {}. */", left_out.join(", "));
    }
    let _ = writeln!(out, "library (\"{}\") {{", name);
    let _ = writeln!(out, "  technology (cmos);");
    let _ = writeln!(out, "  delay_model : table_lookup;");
    let _ = writeln!(out, "  time_unit : \"1ns\";");
    let _ = writeln!(out, "  voltage_unit : \"1V\";");
    let _ = writeln!(out, "  current_unit : \"1mA\";");
    let _ = writeln!(out, "  pulling_resistance_unit : \"1kohm\";");
    let _ = writeln!(out, "  leakage_power_unit : \"1nW\";");
    let _ = writeln!(out, "  capacitive_load_unit (1, pf);");
    let _ = writeln!(out, "  nom_process : 1;");
    let _ = writeln!(out, "  nom_temperature : {};", corner.temp);
    let _ = writeln!(out, "  nom_voltage : {};", corner.vdd);
    let _ = writeln!(out, "  operating_conditions (\"{}\") {{", corner.liberty_name);
    let _ = writeln!(out, "    process : 1;\n    temperature : {};\n    voltage : {};\n  }}", corner.temp, corner.vdd);
    let _ = writeln!(out, "  default_operating_conditions : \"{}\";", corner.liberty_name);
    for (pin, kind) in &config.supplies {
        let _ = writeln!(out, "  voltage_map (\"{}\", {});", pin, cell::supply_level(kind, corner.vdd));
    }
    for (key, value) in [
        ("input_threshold_pct_rise", 50),
        ("input_threshold_pct_fall", 50),
        ("output_threshold_pct_rise", 50),
        ("output_threshold_pct_fall", 50),
        ("slew_lower_threshold_pct_rise", 20),
        ("slew_lower_threshold_pct_fall", 20),
        ("slew_upper_threshold_pct_rise", 80),
        ("slew_upper_threshold_pct_fall", 80),
    ] {
        let _ = writeln!(out, "  {} : {};", key, value);
    }
    let _ = writeln!(out, "  slew_derate_from_library : 1;");
    let _ = writeln!(out, "  default_max_transition : {};", config.liberty.max_transition_ns);
    let _ = writeln!(out, "  default_input_pin_cap : 0;\n  default_output_pin_cap : 0;\n  default_inout_pin_cap : 0;");
    let _ = writeln!(out, "  default_leakage_power_density : 0;\n  default_cell_leakage_power : 0;\n  default_fanout_load : 1;");
    for (rows, columns) in &sizes {
        let _ = writeln!(out, "  lu_table_template (\"feqcrit_{}x{}\") {{", rows, columns);
        let _ = writeln!(out, "    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;");
        let _ = writeln!(out, "    index_1 (\"{}\");", (1..=*rows).map(|i| i.to_string()).collect::<Vec<_>>().join(", "));
        let _ = writeln!(out, "    index_2 (\"{}\");\n  }}", (1..=*columns).map(|i| i.to_string()).collect::<Vec<_>>().join(", "));
    }
    out.push_str(templates);
    for one in cells {
        let cell = one.cell;
        let ground = cell
            .supplies
            .iter()
            .find(|(_, kind)| kind == "primary_ground")
            .map(|(pin, _)| pin.clone())
            .ok_or_else(|| crate::error::Error(format!("{} has no primary ground", cell.name)))?;
        let _ = writeln!(out, "  cell (\"{}\") {{", cell.name);
        let _ = writeln!(out, "    area : {:.6};", cell.area);
        for (pin, kind) in &cell.supplies {
            let _ = writeln!(out, "    pg_pin (\"{}\") {{\n      pg_type : {};\n      voltage_name : \"{}\";\n    }}", pin, kind, pin);
        }
        if let Some(latch) = &cell.latch {
            let state = cell::LATCH_STATE;
            let _ = writeln!(out, "    latch (\"{}\", \"{}_N\") {{\n      data_in : \"{}\";\n      enable : \"{}\";\n    }}", state, state, latch.data_in, latch.enable);
        }
        if let Some(flop) = &cell.flop {
            let state = cell::LATCH_STATE;
            let _ = writeln!(out, "    ff (\"{}\", \"{}_N\") {{\n      clocked_on : \"{}\";\n      next_state : \"{}\";\n    }}", state, state, flop.clock, flop.data_in);
        }
        for pin in &cell.inputs {
            let (rise, fall) = one.pins.rise_fall[pin];
            let _ = writeln!(out, "    pin (\"{}\") {{", pin);
            let _ = writeln!(out, "      direction : input;");
            let _ = writeln!(out, "      capacitance : {:.6};", one.pins.mean(pin) * 1e12);
            let _ = writeln!(out, "      rise_capacitance : {:.6};", rise * 1e12);
            let _ = writeln!(out, "      fall_capacitance : {:.6};", fall * 1e12);
            let _ = writeln!(out, "      max_transition : {};", config.liberty.max_transition_ns);
            if cell.latch.as_ref().is_some_and(|latch| latch.enable == *pin) || cell.flop.as_ref().is_some_and(|flop| flop.clock == *pin) {
                let _ = writeln!(out, "      clock : true;");
            }
            let _ = writeln!(out, "      related_power_pin : \"{}\";\n      related_ground_pin : \"{}\";", cell.power, ground);
            if let Some(groups) = one.pin_groups.get(pin) {
                out.push_str(groups);
            }
            let _ = writeln!(out, "    }}");
        }
        for (output, expr) in &cell.function_texts {
            let _ = writeln!(out, "    pin (\"{}\") {{", output);
            let _ = writeln!(out, "      direction : output;");
            let _ = writeln!(out, "      function : \"{}\";", expr);
            let _ = writeln!(out, "      max_capacitance : {:.7};", one.pins.max_capacitance[output] * 1e12);
            let _ = writeln!(out, "      max_transition : {};", config.liberty.max_transition_ns);
            let _ = writeln!(out, "      related_power_pin : \"{}\";\n      related_ground_pin : \"{}\";", cell.power, ground);
            for timing in one.timings.iter().filter(|timing| &timing.output == output) {
                let _ = writeln!(out, "      timing () {{");
                let _ = writeln!(out, "        related_pin : \"{}\";", timing.pin);
                let (sense, kind) = match (timing.edge, timing.positive) {
                    (true, _) => ("non_unate", "rising_edge"),
                    (false, true) => ("positive_unate", "combinational"),
                    (false, false) => ("negative_unate", "combinational"),
                };
                let _ = writeln!(out, "        timing_sense : {};\n        timing_type : {};", sense, kind);
                for (index, table) in timing.tables.iter().enumerate() {
                    table_text(&mut out, TABLES[index], table);
                }
                let _ = writeln!(out, "      }}");
            }
            let _ = writeln!(out, "    }}");
        }
        let _ = writeln!(out, "  }}");
    }
    let _ = writeln!(out, "}}");
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pairs(list: &[(&str, f64)]) -> Vec<(String, f64)> {
        list.iter().map(|(output, load)| (output.to_string(), *load)).collect()
    }

    #[test]
    fn max_capacitance_is_the_least_over_arcs() {
        // either order
        for list in [[("X", 0.21e-12), ("X", 0.2e-12)], [("X", 0.2e-12), ("X", 0.21e-12)]] {
            let least = least_load(&pairs(&list));
            assert_eq!(least.len(), 1);
            assert_eq!(least["X"], 0.2e-12, "{:?}", list);
        }

        // outputs kept apart
        let least = least_load(&pairs(&[("X", 0.3e-12), ("Y", 0.1e-12), ("X", 0.2e-12), ("Y", 0.4e-12)]));
        assert_eq!(least.len(), 2);
        assert_eq!(least["X"], 0.2e-12);
        assert_eq!(least["Y"], 0.1e-12);

        // no arc, no value
        assert!(least_load(&[]).is_empty());
    }
}
