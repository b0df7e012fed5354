use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use crate::cell::Cell;
use crate::config::{Config, Corner};
use crate::constraint;
use crate::error::{fail, Error, Result};
use crate::deck;
use crate::jobs::{self, Mode};
use crate::liberty::{self, Measured, Pins, Point, Timing};
use crate::ngspice::{Run, Values};
use crate::pending;
use crate::set::capture;
use crate::set::probe::{self, short, StateFacts};
use crate::set::pulse::{self, Pulse, Strike};
use crate::set::qcrit::{self, Found, Request};
use crate::set::strike::{self, Case};
use crate::sidecar::{self, BroadeningRow, PulseRow, PulseState, Qcrit, QcritRow};
use crate::stop;
use crate::table::{self, Interpolation, Table2};

fn key(value: f64) -> u64 {
    value.to_bits()
}

/// What a cell has measured so far, and the axes that refinement has grown.
struct CellWork {
    cell: Cell,
    states: Vec<StateFacts>,
    cases: Vec<Case>,
    pins: Pins,
    transitions: Vec<f64>,
    loads: Vec<f64>,
    transition_mids: Vec<f64>,
    load_mids: Vec<f64>,
    added_transitions: usize,
    added_loads: usize,
    timing: BTreeMap<(usize, u64, u64), Measured>,
    charges: BTreeMap<(usize, u64), Found>,
    /// sidecar loads below the Liberty's: the next stage's input alone, and points refinement added there
    sidecar_low: Vec<f64>,
    /// sidecar midpoints already judged for the linear cases
    judged: BTreeSet<u64>,
    own: Vec<OwnAxis>,
    /// each case's ratio axis, the midpoints that the next pulse stage simulates, and the points added
    ratios: Vec<Vec<f64>>,
    ratio_mids: Vec<Vec<f64>>,
    added_ratios: Vec<usize>,
    /// (case, load, ratio)
    pulses: BTreeMap<(usize, u64, u64), Pulse>,
    /// a latch's setup, hold and pulse width
    constraints: Option<constraint::Constraints>,
    /// cases that the DC test masks and a strike at the charge limit upsets
    unmasked: Vec<usize>,
}

/// Loads of one case beyond the cell's sidecar axis.
#[derive(Debug, Clone, Default)]
struct OwnAxis {
    /// midpoints that missed the case's interpolation
    points: Vec<f64>,
    /// trial loads of the bisection on load that upset
    upsets: Vec<f64>,
    /// that bisection's lowest load without an upset, where it lies below the axis's first none
    none: Option<f64>,
    judged: BTreeSet<u64>,
    /// loads added where the pulse widths miss linear interpolation in load, and the midpoints judged for it
    pulse_points: Vec<f64>,
    pulse_judged: BTreeSet<u64>,
}

/// Which tables a build makes: every one, or the Liberty's delays and slews with the critical-charge table
/// alone (no latch constraints, no pulse stages and no pulse or broadening tables).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Tables {
    All,
    Qcrit,
}

impl Tables {
    pub fn parse(text: &str) -> Result<Tables> {
        match text {
            "all" => Ok(Tables::All),
            "qcrit" => Ok(Tables::Qcrit),
            other => fail(format!("--tables takes all or qcrit, not '{}'", other)),
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Tables::All => "all",
            Tables::Qcrit => "qcrit",
        }
    }

    /// The files that a build writes into the corner's output folder, each named by what follows the file
    /// stem; characterize names its outputs from this list.
    pub fn written(self) -> &'static [&'static str] {
        match self {
            Tables::All => &["lib", "qcrit.csv", "pulse.csv", "broadening.csv", "window.csv", "capture.csv"],
            Tables::Qcrit => &["lib", "qcrit.csv"],
        }
    }
}

/// The files that a build wrote, in the order of `Tables::written`.
#[derive(Debug)]
pub struct Characterized {
    pub written: Vec<PathBuf>,
}

/// Run a stage's jobs; None when plan mode wrote them out instead.
fn stage(runs: &[Run], mode: &Mode) -> Result<Option<Vec<Values>>> {
    match jobs::run_all(runs, mode)? {
        Ok(values) => Ok(Some(values)),
        Err(jobs::Planned(count)) => {
            if let Mode::Plan(file) = mode {
                eprintln!("planned {} jobs in {}; run each with `feqcrit run-job FOLDER`, then plan again", count, file.display());
            }
            Ok(None)
        }
    }
}

/// Characterise the configuration's cells at a corner; `only` narrows them to the cells named and the
/// next stage, whose input sets the lightest load.
/// `constraints` false skips a latch's setup, hold and pulse width, so its Liberty carries no constraint
/// groups; a fault copy whose row judges a sidecar table needs none. `Tables::Qcrit` skips them too, and
/// the pulse stages with the load points that they add, and writes the Liberty and the critical-charge
/// table alone; a fault copy whose row judges the critical charge builds that.
pub fn characterize(
    config_path: &Path,
    corner_name: &str,
    mode: &Mode,
    only: Option<&[String]>,
    sample: Option<&str>,
    constraints: bool,
    tables: Tables,
) -> Result<Option<Characterized>> {
    let constraints = constraints && tables == Tables::All;
    let mut config = Config::load(config_path)?;
    let corner = config.corner(corner_name)?.clone();
    let mut command = format!("feqcrit characterize {} --corner {}", config_path.display(), corner.name);
    if let Some(names) = only {
        for name in names {
            config.cell(name)?;
        }
        let next = config.library.next_stage.clone();
        config.cells.retain(|cell| cell.name == next || names.contains(&cell.name));
        command.push_str(&format!(" --cells {}", names.join(",")));
    }
    if let Some(name) = sample {
        command.push_str(&format!(" --sample {}", name));
    }
    if tables != Tables::All {
        command.push_str(&format!(" --tables {}", tables.name()));
    } else if !constraints {
        command.push_str(" --no-constraints");
    }
    let header = deck::model_header(&config, &corner)?;
    let lef_path = config.lef();
    let lef = std::fs::read_to_string(&lef_path).map_err(|error| Error(format!("{}: {}", lef_path.display(), error)))?;
    let cells: Vec<Cell> = config.cells.iter().map(|cell| Cell::load(&config, &cell.name, &lef)).collect::<Result<_>>()?;
    let runs_root = config.runs_folder(&corner.name);
    writable(&config.out_folder(&corner.name), "output", "out", config_path)?;
    writable(&runs_root, "runs", "runs", config_path)?;
    let _held = stop::lock(&runs_root)?;
    if let Mode::Plan(file) = mode {
        let _ = std::fs::remove_file(file);
    }
    let folder = |cell: &Cell, job: &str| runs_root.join(short(&cell.name)).join(job);

    // probe and pins
    let mut runs = Vec::new();
    for cell in &cells {
        // a flop has no strike states, so nothing to probe
        if cell.flop.is_none() {
            runs.push(probe::run(&config, &corner, cell, &header, &folder(cell, "probe"))?);
        }
        runs.push(liberty::pins_run(&config, &corner, cell, &header, &folder(cell, "pins"))?);
    }
    let clocked_cells: Vec<usize> = (0..cells.len()).filter(|index| cells[*index].latch.is_some() || cells[*index].flop.is_some()).collect();
    let Some(values) = stage(&runs, mode)? else { return Ok(None) };
    let mut found = values.into_iter();
    let mut work = Vec::new();
    let mut unsampled = Vec::new();
    for cell in &cells {
        let states = match cell.flop {
            Some(_) => Vec::new(),
            None => probe::read(cell, &config, &found.next().unwrap())?,
        };
        probe::check_logic(cell, &states, corner.vdd)?;
        let mut cases = strike::cases(cell, &states, corner.vdd)?;
        if let Some(kept) = config.sampled(sample, &cell.name)? {
            for key in &kept {
                if !cases.iter().any(|case| case.key() == *key) {
                    return fail(format!("{}: sample case {} is not a strike case of the cell", cell.name, key));
                }
            }
            for case in cases.iter().filter(|case| !kept.contains(&case.key())) {
                unsampled.push(format!("{}/{}/{}", cell.name, corner.name, case.key()));
            }
            cases.retain(|case| kept.contains(&case.key()));
        }
        let pins = liberty::pins_read(&config, cell, &found.next().unwrap())?;
        let transitions =
            table::geometric(config.liberty.first_transition_ns * 1e-9, config.liberty.last_transition_ns * 1e-9, config.liberty.points);
        let [output] = cell.outputs.as_slice() else {
            return fail(format!("{} must have one output", cell.name));
        };
        let loads = table::geometric(config.liberty.first_load_pf * 1e-12, pins.max_capacitance[output], config.liberty.points);
        work.push(CellWork {
            cell: cell.clone(),
            states,
            cases,
            pins,
            transition_mids: table::all_midpoints(&transitions),
            load_mids: table::all_midpoints(&loads),
            transitions,
            loads,
            added_transitions: 0,
            added_loads: 0,
            timing: BTreeMap::new(),
            charges: BTreeMap::new(),
            sidecar_low: Vec::new(),
            judged: BTreeSet::new(),
            own: Vec::new(),
            ratios: Vec::new(),
            ratio_mids: Vec::new(),
            added_ratios: Vec::new(),
            pulses: BTreeMap::new(),
            constraints: None,
            unmasked: Vec::new(),
        });
    }
    let next_index = cells.iter().position(|cell| cell.name == config.library.next_stage).unwrap();
    let next_input = cells[next_index].inputs[0].clone();
    let next_capacitance = table::round(work[next_index].pins.mean(&next_input));
    for one in work.iter_mut() {
        one.sidecar_low = vec![next_capacitance];
        one.own = vec![OwnAxis::default(); one.cases.len()];
        one.ratios = vec![config.pulse.ratios.clone(); one.cases.len()];
        one.ratio_mids = vec![ratio_midpoints(&config.pulse.ratios); one.cases.len()];
        one.added_ratios = vec![0; one.cases.len()];
    }

    let context = ChargeStage { config: &config, corner: &corner, next: &cells[next_index], next_capacitance, header: &header };
    for pass in 0..=config.refine.passes {
        // delay and slew; the constraints of latches and flops, long jobs that nothing before the Liberty
        // needs, run beside the first pass
        let mut runs = Vec::new();
        let mut constraint_jobs = Vec::new();
        if pass == 0 && constraints {
            for index in &clocked_cells {
                let jobs = constraint::runs(&config, &corner, &cells[*index], &header, &folder(&cells[*index], "constraints"))?;
                constraint_jobs.push(jobs.len());
                runs.extend(jobs);
            }
        }
        // one job an arc, so a cell's arcs share the cores
        let mut asked = Vec::new();
        for one in &work {
            let requests = timing_requests(one)?;
            for request in &requests {
                let job = folder(&one.cell, &format!("liberty-p{}-a{}", pass, request.0));
                runs.push(liberty::liberty_run(&config, &corner, &one.cell, &one.pins, std::slice::from_ref(request), &header, &job, pass)?);
            }
            asked.push(requests);
        }
        let Some(values) = stage(&runs, mode)? else { return Ok(None) };
        let mut found = values.into_iter();
        if pass == 0 && constraints {
            for (index, jobs) in clocked_cells.iter().zip(&constraint_jobs) {
                let mut values = Values::new();
                for _ in 0..*jobs {
                    for (name, value) in found.next().unwrap() {
                        if values.insert(name.clone(), value).is_some() {
                            return fail(format!("{}: two constraint jobs printed {}", cells[*index].name, name));
                        }
                    }
                }
                let read = constraint::read(&config, &cells[*index], &values)?;
                work[*index].constraints = Some(read);
            }
        }
        for (one, requests) in work.iter_mut().zip(&asked) {
            for request in requests {
                for (arc, point, measured) in liberty::liberty_read(&one.cell, std::slice::from_ref(request), &found.next().unwrap())? {
                    one.timing.insert((arc, key(point.transition), key(point.load)), measured);
                }
            }
        }

        // cases masked in DC, struck at the charge limit at the lightest and heaviest load
        if pass == 0 && !masking_stage(&context, &mut work, &|cell| folder(cell, "masking"), mode)? {
            return Ok(None);
        }

        // critical charge on the sidecar axis and its midpoints
        let asked: Vec<Vec<(usize, Vec<f64>)>> = work.iter().map(shared_loads).collect();
        let name = format!("qcrit-p{}", pass);
        if !charge_stage(&context, &mut work, &asked, &|cell| folder(cell, &name), &format!("pass {}", pass), mode)? {
            return Ok(None);
        }

        if pass < config.refine.passes {
            for one in work.iter_mut() {
                refine(&config, one)?;
            }
        } else {
            for one in work.iter_mut() {
                one.transition_mids.clear();
                one.load_mids.clear();
            }
        }
    }

    // each case alone: bisection on load where upsets stop, then the own points of log cases
    let mask_steps = config.refine.mask_steps;
    for step in 0..mask_steps + config.refine.own_passes {
        let masking = step < mask_steps;
        let asked: Vec<Vec<(usize, Vec<f64>)>> =
            work.iter().map(|one| if masking { mask_loads(one) } else { own_loads(one) }).collect();
        let (name, label) = if masking {
            (format!("qcrit-m{}", step), format!("load bisection {}", step))
        } else {
            (format!("qcrit-o{}", step - mask_steps), format!("own points {}", step - mask_steps))
        };
        if !charge_stage(&context, &mut work, &asked, &|cell| folder(cell, &name), &label, mode)? {
            return Ok(None);
        }
        for (one, asked) in work.iter_mut().zip(&asked) {
            if masking {
                mask_read(one, asked);
            } else {
                own_refine(&config, one)?;
            }
        }
    }

    // pulses on each case's rows, then the ratio axis refined where ln-r interpolation misses
    let pulse_passes = if tables == Tables::All { config.refine.passes } else { 0 };
    for pass in 0..pulse_passes {
        let name = format!("pulse-p{}", pass);
        let none: Vec<Vec<(usize, Vec<f64>)>> = work.iter().map(|_| Vec::new()).collect();
        if !pulse_stage(&context, &mut work, &none, &|cell| folder(cell, &name), &format!("pass {}", pass), mode)? {
            return Ok(None);
        }
        for one in work.iter_mut() {
            refine_ratios(&config, one)?;
        }
    }

    for one in work.iter_mut() {
        one.ratio_mids = vec![Vec::new(); one.cases.len()];
    }

    // inner-node cases: load midpoints, each with its critical charge and pulses, where widths bend in load
    for pass in 0..pulse_passes {
        let asked: Vec<Vec<(usize, Vec<f64>)>> = work.iter().map(pulse_load_mids).collect();
        let name = format!("qcrit-w{}", pass);
        if !charge_stage(&context, &mut work, &asked, &|cell| folder(cell, &name), &format!("pulse loads {}", pass), mode)? {
            return Ok(None);
        }
        let name = format!("pulse-w{}", pass);
        if !pulse_stage(&context, &mut work, &asked, &|cell| folder(cell, &name), &format!("pulse loads {}", pass), mode)? {
            return Ok(None);
        }
        for (one, asked) in work.iter_mut().zip(&asked) {
            refine_pulse_loads(&config, one, asked)?;
        }
    }

    // capture searches of the latches and flops, on the driver's load axis, with load points added where
    // the least captured charge or the nominal width misses its midpoint
    let mut captured = Vec::new();
    let mut capture_left: Vec<String> = Vec::new();
    if tables == Tables::All {
        let mut planned = Vec::new();
        for index in &clocked_cells {
            let (searches, left) = capture_plan(&config, &corner, &work[*index], &work[next_index], sample)?;
            planned.extend(searches.into_iter().map(|(search, load, extra)| (*index, search, load, extra)));
            capture_left.extend(left);
        }
        let capture_folder = |index: usize, search: &capture::Search, load: f64| {
            let kind = if search.ratios.is_empty() { "capture-mid" } else { "capture" };
            folder(&work[index].cell, &format!("{}-d{}-{:.7}", kind, search.data as u8, load * 1e12))
        };
        let run_searches = |planned: &[(usize, capture::Search, f64, f64)]| -> Result<Option<Vec<(usize, capture::Search, f64, capture::Found)>>> {
            let mut runs = Vec::new();
            for (index, search, load, extra) in planned {
                let job = capture_folder(*index, search, *load);
                runs.push(capture::job(&work[*index].cell, &cells[next_index], &corner, search, *load, *extra, config.liberty.first_load_pf * 1e-12, &header, &job)?);
            }
            let Some(values) = stage(&runs, mode)? else { return Ok(None) };
            let mut found = Vec::new();
            for ((index, search, load, _), values) in planned.iter().zip(values) {
                let read = capture::read(search, &values).map_err(|error| Error(format!("{} capture with D at {} and {} pF: {}", work[*index].cell.name, search.data as u8, load * 1e12, error)))?;
                found.push((*index, search.clone(), *load, read));
            }
            Ok(Some(found))
        };
        let Some(base) = run_searches(&planned)? else { return Ok(None) };
        captured = base;

        let mut added: BTreeMap<(usize, bool), Vec<f64>> = BTreeMap::new();
        let mut last_misses: Vec<String> = Vec::new();
        for pass in 0..config.refine.passes {
            let mids = capture_midpoints(&captured, &added, pass == 0);
            if mids.is_empty() {
                break;
            }
            let asked: Vec<(usize, capture::Search, f64, f64)> = mids
                .iter()
                .map(|(index, data, load)| {
                    let pin = capture_pin(&work[*index])?;
                    let search = capture_search(&config, &corner, &work[*index], *data, *load, Vec::new())?;
                    Ok((*index, search, *load, load - pin))
                })
                .collect::<Result<_>>()?;
            let Some(fresh) = run_searches(&asked)? else { return Ok(None) };
            let names: Vec<String> = work.iter().map(|one| one.cell.name.clone()).collect();
            let (new, misses) = capture_refine(&config, &captured, &fresh, &added, &names)?;
            last_misses = misses;
            if new.is_empty() {
                break;
            }
            let mut full = Vec::new();
            for (index, data, load) in &new {
                let pin = capture_pin(&work[*index])?;
                let search = capture_search(&config, &corner, &work[*index], *data, *load, window_ratios(&config.capture.ratios))?;
                full.push((*index, search, *load, load - pin));
                added.entry((*index, *data)).or_default().push(*load);
            }
            let Some(found) = run_searches(&full)? else { return Ok(None) };
            captured.extend(found);
        }
        for line in &last_misses {
            eprintln!("capture midpoint still missing after refinement: {}", line);
        }
        captured.sort_by(|a, b| (a.0, a.1.data).cmp(&(b.0, b.1.data)).then(a.2.total_cmp(&b.2)));
    }

    // tables
    let pending_rows = pending::read(&config.path(&config.library.pending))?;
    let out = config.out_folder(&corner.name);
    std::fs::create_dir_all(&out).map_err(|error| Error(format!("{}: {}", out.display(), error)))?;
    let mut liberty_cells = Vec::new();
    let mut rows = Vec::new();
    let mut pulse_rows = Vec::new();
    let mut broadening_rows = Vec::new();
    for one in &work {
        check_no_upset(one)?;
        let left_out = pending_rows.iter().any(|row| {
            row.check == "liberty" && pending::matches(&row.item, &format!("{}/{}/present", one.cell.name, corner.name))
        });
        if !left_out {
            let mut pin_groups = BTreeMap::new();
            let clocked = match (&one.cell.latch, &one.cell.flop) {
                (Some(latch), _) => Some((latch.data_in.clone(), latch.enable.clone())),
                (None, Some(flop)) => Some((flop.data_in.clone(), flop.clock.clone())),
                (None, None) => None,
            };
            if let (Some((data_pin, related_pin)), Some(constraints)) = (clocked, &one.constraints) {
                let mut left = pending::liberty_left_out(&pending_rows, &one.cell.name, &corner.name, &data_pin);
                left.extend(pending::liberty_left_out(&pending_rows, &one.cell.name, &corner.name, &related_pin));
                let (data, related) = constraint::liberty_groups(constraints, &one.cell, &left)?;
                pin_groups.insert(data_pin, data);
                pin_groups.insert(related_pin, related);
            }
            liberty_cells.push(liberty::LibertyCell { cell: &one.cell, pins: &one.pins, timings: timings(one)?, pin_groups });
        }
        rows.extend(qcrit_rows(one, &corner, &pending_rows)?);
        if tables == Tables::All {
            let (pulses, broadening) = pulse_tables(&config, one, &corner, &pending_rows)?;
            pulse_rows.extend(pulses);
            broadening_rows.extend(broadening);
        }
    }
    let stem = config.file_stem(&corner.name);
    let written: Vec<PathBuf> = tables.written().iter().map(|suffix| out.join(format!("{}.{}", stem, suffix))).collect();
    let path_of = |suffix: &str| -> Result<PathBuf> {
        match tables.written().iter().position(|one| *one == suffix) {
            Some(at) => Ok(written[at].clone()),
            None => fail(format!("a build of the {} tables writes no {} file", tables.name(), suffix)),
        }
    };
    let liberty_path = path_of("lib")?;
    let templates = if liberty_cells.iter().any(|one| !one.pin_groups.is_empty()) { constraint::templates() } else { String::new() };
    write_atomic(&liberty_path, &liberty::write(&config, &corner, &liberty_cells, &templates, &command)?)?;
    let qcrit_path = path_of("qcrit.csv")?;
    let mut left: Vec<String> = Vec::new();
    for one in &work {
        for case in &one.cases {
            if pending::left_out(&pending_rows, &one.cell.name, &corner.name, &case.when, &case.node, case.polarity.name()) {
                left.push(format!("{}/{}/{}/{}/{}", one.cell.name, corner.name, case.when, case.node, case.polarity.name()));
            }
        }
    }
    // every table names the sample it was built for and the cases that the sample left out
    let with_sample = |mut header: Vec<(String, String)>| {
        let at = header.len() - 1;
        header.insert(at, ("sample".into(), sample.unwrap_or("none, every case").to_string()));
        header.insert(at + 1, ("not_sampled".into(), if unsampled.is_empty() { "none".into() } else { unsampled.join(" ") }));
        header
    };
    let mut header = with_sample(sidecar::header(&config, &corner, "critical charge", sidecar::QCRIT_LINES, &command));
    let at = header.len() - 1;
    header.insert(at, ("left_out".into(), if left.is_empty() { "none".into() } else { left.join(" ") }));
    let beyond: Vec<String> = work
        .iter()
        .flat_map(|one| one.unmasked.iter().map(move |case| (one, &one.cases[*case])))
        .map(|(one, case)| format!("{}/{}/{}/{}/{}", one.cell.name, corner.name, case.when, case.node, case.polarity.name()))
        .collect();
    header.insert(at + 1, ("past_clamp".into(), if beyond.is_empty() { "none".into() } else { beyond.join(" ") }));
    write_atomic(&qcrit_path, &sidecar::write_qcrit(&header, &rows))?;
    if tables == Tables::All {
        let header = with_sample(sidecar::header(&config, &corner, "pulse widths", sidecar::PULSE_LINES, &command));
        write_atomic(&path_of("pulse.csv")?, &sidecar::write_pulse(&header, &pulse_rows))?;
        let header = with_sample(sidecar::header(&config, &corner, "broadening factor", sidecar::BROADENING_LINES, &command));
        write_atomic(&path_of("broadening.csv")?, &sidecar::write_broadening(&header, &broadening_rows))?;
        let axes = window_axes(&config, &captured)?;
        let (mut window_rows, mut capture_rows) = capture_tables(&work, &captured, &axes);

        // a data value whose capture rows are listed loses its windows too, since they stand on its least charges
        let listed = |cell: &str, data: u8, kind: &str| pending::capture_left_out(&pending_rows, cell, &corner.name, data, kind);
        let mut windows_left = Vec::new();
        let mut captures_left = Vec::new();
        for (index, search, _, _) in &captured {
            let cell = &work[*index].cell.name;
            for (kind, left) in [("window", &mut windows_left), ("capture", &mut captures_left)] {
                let key = format!("{}/{}/d{}/{}", cell, corner.name, search.data as u8, kind);
                if listed(cell, search.data as u8, kind) && !left.contains(&key) {
                    left.push(key);
                }
            }
        }
        window_rows.retain(|row| !listed(&row.cell, row.data, "window") && !listed(&row.cell, row.data, "capture"));
        capture_rows.retain(|row| !listed(&row.cell, row.data, "capture"));
        let words = |list: &[String]| if list.is_empty() { "none".to_string() } else { list.join(" ") };
        let axes_line: Vec<String> = axes
            .iter()
            .map(|((index, data), axis)| {
                let ratios: Vec<String> = axis.iter().map(|ratio| table::round(*ratio).to_string()).collect();
                format!("{}/d{}={}", work[*index].cell.name, *data as u8, ratios.join(","))
            })
            .collect();
        let mut header = with_sample(sidecar::capture_header(&config, &corner, "window of vulnerability", &command));
        let at = header.len() - 1;
        header.insert(at, ("left_out".into(), words(&windows_left)));
        header.insert(at + 1, ("ratio_axes".into(), words(&axes_line)));
        write_atomic(&path_of("window.csv")?, &sidecar::write_window(&header, &window_rows))?;
        let mut header = with_sample(sidecar::capture_header(&config, &corner, "nominal minimum capturable width", &command));
        let at = header.len() - 1;
        header.insert(at, ("left_out".into(), words(&captures_left)));
        header.insert(at + 1, ("capture_not_sampled".into(), words(&capture_left)));
        write_atomic(&path_of("capture.csv")?, &sidecar::write_capture(&header, &capture_rows))?;
    }
    // tables of an earlier build that this one did not write no longer match its critical charge
    for suffix in Tables::All.written().iter().filter(|suffix| !tables.written().contains(suffix)) {
        let stale = out.join(format!("{}.{}", stem, suffix));
        if stale.exists() {
            std::fs::remove_file(&stale).map_err(|error| Error(format!("{}: {}", stale.display(), error)))?;
            eprintln!("removed {}, which an earlier build wrote and which no longer matches the critical-charge table", stale.display());
        }
    }
    report(&work, &corner);
    Ok(Some(Characterized { written }))
}

/// The D pin's capacitance of a latch or flop, the least load of its capture bench.
fn capture_pin(one: &CellWork) -> Result<f64> {
    let cell = &one.cell;
    let data_pin = match (&cell.flop, &cell.latch) {
        (Some(flop), _) => &flop.data_in,
        (None, Some(latch)) => &latch.data_in,
        (None, None) => return fail(format!("{} is no latch or flop, so it has no capture bench", cell.name)),
    };
    Ok(table::round(one.pins.mean(data_pin)))
}

/// The capture searches of a latch or flop: each data value and load that the sample keeps, the loads
/// being the driver's Liberty loads above the D pin's capacitance, led by the D pin alone; and the cell,
/// corner and data value of each search that the sample leaves out.
fn capture_plan(config: &Config, corner: &Corner, one: &CellWork, driver: &CellWork, sample: Option<&str>) -> Result<(Vec<(capture::Search, f64, f64)>, Vec<String>)> {
    let cell = &one.cell;
    let pin = capture_pin(one)?;
    let mut loads = vec![pin];
    loads.extend(driver.loads.iter().copied().filter(|load| *load > pin));
    let kept = config.capture_sampled(sample, &cell.name)?;
    let data: Vec<bool> = match &kept {
        Some(kept) => kept.data.iter().map(|value| *value == 1).collect(),
        None => vec![false, true],
    };
    let left = [false, true].iter().filter(|value| !data.contains(value)).map(|value| format!("{}/{}/d{}", cell.name, corner.name, *value as u8)).collect();
    match kept.as_ref().map(|kept| kept.loads.as_str()) {
        Some("ends") if loads.len() > 2 => loads = vec![loads[0], loads[loads.len() - 1]],
        Some("lightest") => loads.truncate(2),
        _ => {}
    }
    let mut planned = Vec::new();
    for value in data {
        for load in &loads {
            let search = capture_search(config, corner, one, value, *load, window_ratios(&config.capture.ratios))?;
            planned.push((search, *load, load - pin));
        }
    }
    Ok((planned, left))
}

/// One capture search of a cell at a data value and load; no ratios search the least captured charge alone.
fn capture_search(config: &Config, corner: &Corner, one: &CellWork, data: bool, load: f64, ratios: Vec<f64>) -> Result<capture::Search> {
    let cell = &one.cell;
    let (data_pin, clock_pin, rising) = match (&cell.flop, &cell.latch) {
        (Some(flop), _) => (flop.data_in.clone(), flop.clock.clone(), true),
        (None, Some(latch)) => (latch.data_in.clone(), latch.enable.clone(), false),
        (None, None) => return fail(format!("{} is no latch or flop, so it has no capture bench", cell.name)),
    };

    // the nominal clock-to-Q delay: the slower Q edge at the bench's clock transition and Q load
    let capture = &config.capture;
    let transition = capture.clock_transition_ps * 1e-3;
    let timing = timings(one)?.into_iter().find(|timing| timing.edge).ok_or_else(|| Error(format!("{} has no clock-to-Q arc", cell.name)))?;
    let q_load = config.liberty.first_load_pf;
    let delay = timing.tables[0].bilinear(transition, q_load)?.max(timing.tables[1].bilinear(transition, q_load)?) * 1e-9;
    if !(delay > 0.0) {
        return fail(format!("{}: a clock-to-Q delay of {:e} s", cell.name, delay));
    }
    Ok(capture::Search {
        vdd: corner.vdd,
        data,
        clock: crate::cell::net(&clock_pin),
        data_net: crate::cell::net(&data_pin),
        out: crate::cell::net(&cell.outputs[0]),
        rising,
        flop: cell.flop.is_some(),
        ramp: liberty::ramp(capture.clock_transition_ps * 1e-12),
        delay,
        judge_delays: capture.judge_delays,
        tau_rise: config.strike.tau_rise_ps * 1e-12,
        tau_fall: config.strike.tau_fall_ps * 1e-12,
        start_charge: load * corner.vdd,
        doublings: capture.doublings,
        ratios,
        limits: crate::set::window::Limits::of(capture),
        tmax: 2e-12,
    })
}

/// The load midpoints of each cell and data value to search: every interval in the first pass, then only
/// the intervals next to a load that refinement added.
fn capture_midpoints(captured: &[(usize, capture::Search, f64, capture::Found)], added: &BTreeMap<(usize, bool), Vec<f64>>, first: bool) -> Vec<(usize, bool, f64)> {
    let keys: BTreeSet<(usize, bool)> = captured.iter().map(|(index, search, _, _)| (*index, search.data)).collect();
    let mut mids = Vec::new();
    for key in keys {
        let mut loads: Vec<f64> = captured.iter().filter(|entry| (entry.0, entry.1.data) == key).map(|entry| entry.2).collect();
        loads.sort_by(f64::total_cmp);
        let points = if first { table::all_midpoints(&loads) } else { table::new_midpoints(&loads, added.get(&key).map(Vec::as_slice).unwrap_or(&[])) };
        mids.extend(points.into_iter().filter(|load| !loads.contains(load)).map(|load| (key.0, key.1, load)));
    }
    mids
}

/// The midpoints that join the capture table: where the least captured charge (the charge bound) or the
/// nominal width (the capture bound), read linearly in load, misses the fresh search by more than half its
/// bound, worst first and within the budget of added points of each cell and data value. Also the misses
/// that the budget left, in words.
#[allow(clippy::type_complexity)]
fn capture_refine(
    config: &Config,
    captured: &[(usize, capture::Search, f64, capture::Found)],
    fresh: &[(usize, capture::Search, f64, capture::Found)],
    added: &BTreeMap<(usize, bool), Vec<f64>>,
    names: &[String],
) -> Result<(Vec<(usize, bool, f64)>, Vec<String>)> {
    let mut new = Vec::new();
    let mut left = Vec::new();
    let keys: BTreeSet<(usize, bool)> = fresh.iter().map(|(index, search, _, _)| (*index, search.data)).collect();
    for key in keys {
        let mut rows: Vec<&(usize, capture::Search, f64, capture::Found)> = captured.iter().filter(|entry| (entry.0, entry.1.data) == key).collect();
        rows.sort_by(|a, b| a.2.total_cmp(&b.2));
        let loads: Vec<f64> = rows.iter().map(|entry| entry.2).collect();
        let charges: Vec<f64> = rows.iter().map(|entry| entry.3.least * 1e15).collect();
        let widths: Vec<f64> = rows.iter().map(|entry| entry.3.width * 1e12).collect();
        let mut misses = Vec::new();
        for (_, _, load, found) in fresh.iter().filter(|entry| (entry.0, entry.1.data) == key) {
            let charge = table::miss(table::linear(&loads, &charges, *load)?, found.least * 1e15, config.qcrit.bound_pct, config.qcrit.bound_fc);
            let width = table::miss(table::linear(&loads, &widths, *load)?, found.width * 1e12, config.capture.bound_pct, config.capture.bound_ps);
            misses.push((*load, charge.max(width)));
        }
        let budget = config.refine.added_points.saturating_sub(added.get(&key).map(Vec::len).unwrap_or(0));
        let (_, chosen) = table::refine(&loads, &misses, budget);
        for (load, miss) in misses.iter().filter(|(load, miss)| *miss > 1.0 && !chosen.contains(load)) {
            left.push(format!("{} with D at {} at {:.7} pF, {:.2} of half the bound", names[key.0], key.1 as u8, load * 1e12, miss));
        }
        new.extend(chosen.into_iter().map(|load| (key.0, key.1, load)));
    }
    Ok((new, left))
}

/// Every ratio a capture search strikes: the configured ones, their midpoints in ln(ratio - 1), and the
/// midpoints of each half, so that both refinement passes find their midpoints already struck at every load.
fn window_ratios(base: &[f64]) -> Vec<f64> {
    let first: Vec<f64> = base.windows(2).map(|pair| table::excess_midpoint(pair[0], pair[1])).collect();
    let mut second = Vec::new();
    for (pair, middle) in base.windows(2).zip(&first) {
        second.push(table::excess_midpoint(pair[0], *middle));
        second.push(table::excess_midpoint(*middle, pair[1]));
    }
    with_mids(&with_mids(base, &first), &second)
}

/// The window's ratio axis of each cell and data value: the configured ratios and, in two passes, the
/// midpoints that linear interpolation in ln(ratio - 1) misses by more than half the bound at some load, worst
/// first, at most the budget of added points in all. The second pass looks only at the intervals next to
/// a point that the first added. Every search struck every such midpoint, so the axis is the same at each
/// load.
fn window_axes(config: &Config, captured: &[(usize, capture::Search, f64, capture::Found)]) -> Result<BTreeMap<(usize, bool), Vec<f64>>> {
    let budget = config.refine.added_points;
    let mut axes = BTreeMap::new();
    let keys: BTreeSet<(usize, bool)> = captured.iter().map(|(index, search, _, _)| (*index, search.data)).collect();
    for key in keys {
        let mut axis = config.capture.ratios.clone();
        let mut added: Vec<f64> = Vec::new();
        let mut intervals: Vec<(f64, f64)> = axis.windows(2).map(|pair| (pair[0], pair[1])).collect();
        for _ in 0..2 {
            let mut misses = Vec::new();
            for (_, _, _, found) in captured.iter().filter(|(index, search, _, _)| (*index, search.data) == key) {
                let at = |ratio: f64| -> Result<f64> {
                    found.windows.iter().find(|point| point.ratio == ratio).map(|point| point.window).ok_or_else(|| Error(format!("no window at ratio {}", ratio)))
                };
                for (low, high) in &intervals {
                    let middle = table::excess_midpoint(*low, *high);
                    let interpolated = table::linear_in_excess(&[*low, *high], &[at(*low)?, at(*high)?], middle)?;
                    misses.push((middle, table::miss(interpolated, at(middle)?, config.capture.bound_pct, config.capture.bound_ps * 1e-12)));
                }
            }
            let (refined, new) = table::refine(&axis, &misses, budget - added.len());
            axis = refined;
            added.extend(new.iter().copied());
            intervals = axis.windows(2).filter(|pair| new.contains(&pair[0]) || new.contains(&pair[1])).map(|pair| (pair[0], pair[1])).collect();
        }
        axes.insert(key, axis);
    }
    Ok(axes)
}

fn capture_tables(work: &[CellWork], captured: &[(usize, capture::Search, f64, capture::Found)], axes: &BTreeMap<(usize, bool), Vec<f64>>) -> (Vec<sidecar::WindowRow>, Vec<sidecar::CaptureRow>) {
    let mut windows = Vec::new();
    let mut nominal = Vec::new();
    for (index, search, load, found) in captured {
        let axis = &axes[&(*index, search.data)];
        let cell = &work[*index].cell.name;
        let loads: Vec<f64> = captured.iter().filter(|other| other.0 == *index && other.1.data == search.data).map(|other| other.2).collect();
        let least = loads.iter().copied().fold(f64::INFINITY, f64::min);
        let largest = loads.iter().copied().fold(f64::NEG_INFINITY, f64::max);
        let pair = if *load == least { "min" } else if *load == largest { "max" } else { "middle" };
        nominal.push(sidecar::CaptureRow {
            cell: cell.clone(),
            data: search.data as u8,
            load_pf: load * 1e12,
            pair: pair.into(),
            previous: found.previous.name().into(),
            charge_fc: found.least * 1e15,
            uncaptured_fc: found.uncaptured * 1e15,
            nominal_ps: found.width * 1e12,
            height_v: found.height,
            early_ps: found.early * 1e12,
            late_ps: found.late * 1e12,
            judge_ps: search.judge_delays * search.delay * 1e12,
        });
        for point in found.windows.iter().filter(|point| axis.contains(&point.ratio)) {
            windows.push(sidecar::WindowRow {
                cell: cell.clone(),
                data: search.data as u8,
                load_pf: load * 1e12,
                ratio: point.ratio,
                charge_fc: point.charge * 1e15,
                pw_d_ps: point.width * 1e12,
                height_v: point.height,
                wov_ps: point.window * 1e12,
                spans: point.spans,
                early_ps: point.early * 1e12,
                late_ps: point.late * 1e12,
            });
        }
    }
    (windows, nominal)
}

fn write_atomic(path: &Path, text: &str) -> Result<()> {
    let temporary = path.with_extension("part");
    std::fs::write(&temporary, text)
        .and_then(|_| std::fs::rename(&temporary, path))
        .map_err(|error| Error(format!("{} could not be written ({})", path.display(), error)))
}

/// Make the folder and write and remove a file in it, so that a folder that cannot take the runs or the
/// tables fails before the first simulation and not after the last.
fn writable(folder: &Path, what: &str, setting: &str, config_path: &Path) -> Result<()> {
    let probe = folder.join(".feqcrit-write-check");
    std::fs::create_dir_all(folder)
        .and_then(|_| std::fs::write(&probe, "feqcrit write check\n"))
        .and_then(|_| std::fs::remove_file(&probe))
        .map_err(|error| {
            Error(format!(
                "the {} folder {} cannot be written ({}): make it writable, or set library.{} in {} to a folder that is",
                what,
                folder.display(),
                error,
                setting,
                config_path.display()
            ))
        })
}

fn with_mids(axis: &[f64], mids: &[f64]) -> Vec<f64> {
    let mut all: Vec<f64> = axis.iter().chain(mids).copied().collect();
    all.sort_by(f64::total_cmp);
    all.dedup();
    all
}

fn timing_requests(one: &CellWork) -> Result<Vec<(usize, Vec<Point>)>> {
    let mut requests = Vec::new();
    for arc in one.cell.arcs()? {
        let mut points = Vec::new();
        for transition in with_mids(&one.transitions, &one.transition_mids) {
            for load in with_mids(&one.loads, &one.load_mids) {
                if !one.timing.contains_key(&(arc.index, key(transition), key(load))) {
                    points.push(Point { transition, load });
                }
            }
        }
        if !points.is_empty() {
            requests.push((arc.index, points));
        }
    }
    Ok(requests)
}

/// The cell's sidecar axis: the next stage's input alone, points added below the Liberty's loads, then
/// every Liberty load above the next stage's input.
fn sidecar_axis(one: &CellWork) -> Vec<f64> {
    let first = one.sidecar_low[0];
    let above: Vec<f64> = one.loads.iter().copied().filter(|load| *load > first).collect();
    with_mids(&one.sidecar_low, &above)
}

/// A case's axis: the sidecar axis with the loads of its own.
fn case_axis(one: &CellWork, case: usize) -> Vec<f64> {
    let own = &one.own[case];
    let extra: Vec<f64> = own.points.iter().chain(&own.upsets).chain(&own.none).chain(&own.pulse_points).copied().collect();
    with_mids(&sidecar_axis(one), &extra)
}

/// An output node's charge grows about linearly with load; an inner node's roughly exponentially.
fn interpolation(case: &Case) -> Interpolation {
    if case.node == case.output {
        Interpolation::Linear
    } else {
        Interpolation::Log
    }
}

fn pending_mids(axis: &[f64], judged: &BTreeSet<u64>) -> Vec<f64> {
    axis.windows(2).map(|pair| table::midpoint(pair[0], pair[1])).filter(|mid| !judged.contains(&key(*mid))).collect()
}

/// Every unmasked case on the sidecar axis and at the midpoints not yet judged.
fn shared_loads(one: &CellWork) -> Vec<(usize, Vec<f64>)> {
    let axis = sidecar_axis(one);
    let loads = with_mids(&axis, &pending_mids(&axis, &one.judged));
    one.cases.iter().enumerate().filter(|(_, case)| case.masked.is_none()).map(|(index, _)| (index, loads.clone())).collect()
}

fn upset_at(one: &CellWork, case: usize, load: f64) -> Option<bool> {
    one.charges.get(&(case, key(load))).map(|found| found.upset)
}

/// The interval where a case stops upsetting: its last upset load below the first load without one.
fn mask_bracket(one: &CellWork, case: usize) -> Option<(f64, f64)> {
    let axis = case_axis(one, case);
    let first_none = axis.iter().position(|load| upset_at(one, case, *load) == Some(false))?;
    (first_none > 0).then(|| (axis[first_none - 1], axis[first_none]))
}

fn mask_loads(one: &CellWork) -> Vec<(usize, Vec<f64>)> {
    (0..one.cases.len())
        .filter(|case| one.cases[*case].masked.is_none())
        .filter_map(|case| mask_bracket(one, case).map(|(low, high)| (case, vec![table::midpoint(low, high)])))
        .collect()
}

fn mask_read(one: &mut CellWork, asked: &[(usize, Vec<f64>)]) {
    for (case, loads) in asked {
        for load in loads {
            match upset_at(one, *case, *load) {
                Some(true) => one.own[*case].upsets.push(*load),
                _ => one.own[*case].none = Some(*load),
            }
        }
    }
}

/// Intervals of a log case whose two ends upset and whose midpoint is not judged yet.
fn own_intervals(one: &CellWork, case: usize) -> Vec<(f64, f64)> {
    if one.cases[case].masked.is_some() || interpolation(&one.cases[case]) != Interpolation::Log {
        return Vec::new();
    }
    let axis = case_axis(one, case);
    axis.windows(2)
        .filter(|pair| upset_at(one, case, pair[0]) == Some(true) && upset_at(one, case, pair[1]) == Some(true))
        .filter(|pair| !one.own[case].judged.contains(&key(table::midpoint(pair[0], pair[1]))))
        .map(|pair| (pair[0], pair[1]))
        .collect()
}

fn own_loads(one: &CellWork) -> Vec<(usize, Vec<f64>)> {
    (0..one.cases.len())
        .map(|case| {
            let mids: Vec<f64> = own_intervals(one, case)
                .iter()
                .map(|(low, high)| table::midpoint(*low, *high))
                .filter(|mid| upset_at(one, case, *mid).is_none())
                .collect();
            (case, mids)
        })
        .filter(|(_, mids)| !mids.is_empty())
        .collect()
}

/// Judge the new intervals of each log case; the worst misses become its own points, within the budget.
fn own_refine(config: &Config, one: &mut CellWork) -> Result<()> {
    let limits = &config.qcrit;
    for case in 0..one.cases.len() {
        let mut misses = Vec::new();
        for (low, high) in own_intervals(one, case) {
            let mid = table::midpoint(low, high);
            let charge = |load: f64| one.charges.get(&(case, key(load))).copied();
            let (Some(a), Some(b), Some(m)) = (charge(low), charge(high), charge(mid)) else {
                return fail(format!("{} {}: no charge at {} F to judge", one.cell.name, one.cases[case].key(), mid));
            };
            one.own[case].judged.insert(key(mid));
            if !m.upset {
                // no upset between two loads that upset is left to check_no_upset
                continue;
            }
            let interpolated = Interpolation::Log.at(&[low, high], &[a.charge, b.charge], mid)?;
            misses.push((mid, table::miss(interpolated, m.charge, limits.bound_pct, limits.bound_fc * 1e-15)));
        }
        let budget = config.refine.own_points.saturating_sub(one.own[case].points.len());
        let (_, added) = table::refine(&[], &misses, budget);
        one.own[case].points.extend(added);
    }
    Ok(())
}

/// What the charge stages share.
struct ChargeStage<'a> {
    config: &'a Config,
    corner: &'a Corner,
    next: &'a Cell,
    next_capacitance: f64,
    header: &'a str,
}

impl ChargeStage<'_> {
    fn bench<'b>(&'b self, cell: &'b Cell) -> qcrit::Bench<'b> {
        qcrit::Bench { config: self.config, corner: self.corner, cell, next: self.next, next_capacitance: self.next_capacitance, header: self.header }
    }
}

/// One critical-charge job a case for the loads asked and not yet simulated; false in plan mode.
fn charge_stage(
    context: &ChargeStage,
    work: &mut [CellWork],
    asked: &[Vec<(usize, Vec<f64>)>],
    folder: &dyn Fn(&Cell) -> PathBuf,
    stage_label: &str,
    mode: &Mode,
) -> Result<bool> {
    let mut runs = Vec::new();
    let mut requests = Vec::new();
    for (index, (one, asked)) in work.iter().zip(asked).enumerate() {
        for (case, loads) in asked {
            let mut needed: Vec<f64> = loads.iter().copied().filter(|load| !one.charges.contains_key(&(*case, key(*load)))).collect();
            if needed.is_empty() {
                continue;
            }
            // heaviest first: each bracket starts from the charge of the load before
            needed.sort_by(|a, b| b.total_cmp(a));
            needed.dedup();
            let stops = needed.iter().map(|load| stop_time(context.config, one, *case, *load)).collect::<Result<Vec<f64>>>()?;
            let request = Request { case: *case, loads: needed, stops };
            let label = format!("{} c{}", stage_label, case);
            let case_folder = folder(&one.cell).join(format!("c{}", case));
            runs.push(context.bench(&one.cell).run(&one.cases, std::slice::from_ref(&request), &case_folder, &label)?);
            requests.push((index, request));
        }
    }
    if runs.is_empty() {
        return Ok(true);
    }
    let Some(values) = stage(&runs, mode)? else { return Ok(false) };
    for (found, (index, request)) in values.into_iter().zip(&requests) {
        let one = &mut work[*index];
        let read = qcrit::read(&found, std::slice::from_ref(request)).map_err(|error| Error(format!("{}: {}", one.cell.name, error)))?;
        for (case, load, charge) in read {
            one.charges.insert((case, key(load)), charge);
        }
    }
    Ok(true)
}

/// A case that the DC test masks stays masked only where strikes at the charge limit upset it neither at
/// the lightest nor at the heaviest load; otherwise it is bisected like any other case. False in plan mode.
fn masking_stage(context: &ChargeStage, work: &mut [CellWork], folder: &dyn Fn(&Cell) -> PathBuf, mode: &Mode) -> Result<bool> {
    let mut runs = Vec::new();
    let mut asked = Vec::new();
    for (index, one) in work.iter().enumerate() {
        let loads = [*one.loads.last().unwrap(), one.sidecar_low[0]];
        for case in (0..one.cases.len()).filter(|case| one.cases[*case].masked.is_some()) {
            let stops = loads.iter().map(|load| stop_time(context.config, one, case, *load)).collect::<Result<Vec<f64>>>()?;
            let label = format!("masking c{}", case);
            runs.push(context.bench(&one.cell).masking(&one.cases, case, &loads, &stops, &folder(&one.cell).join(format!("c{}", case)), &label)?);
            asked.push((index, case, loads));
        }
    }
    if runs.is_empty() {
        return Ok(true);
    }
    let Some(values) = stage(&runs, mode)? else { return Ok(false) };
    let limit = context.config.qcrit.max_charge_pc;
    for (found, (index, case, loads)) in values.into_iter().zip(asked) {
        let one = &mut work[index];
        let read = qcrit::masking_read(&found, case, loads.len(), context.corner.vdd).map_err(|error| Error(format!("{}: {}", one.cell.name, error)))?;
        let facts = &mut one.cases[case];
        if read.iter().any(|one| one.upset) {
            facts.masked = None;
            facts.from_limit = true;
            one.unmasked.push(case);
            continue;
        }
        let dc = facts.masked.take().unwrap_or_default();
        facts.masked = Some(format!(
            "{}; struck with {} pC it moves at most {:.3} V toward the other rail at {:.7} pF and {:.3} V at {:.7} pF",
            dc,
            limit,
            read[1].toward,
            table::round(loads[1] * 1e12),
            read[0].toward,
            table::round(loads[0] * 1e12)
        ));
    }
    Ok(true)
}

fn ratio_midpoints(axis: &[f64]) -> Vec<f64> {
    axis.windows(2).map(|pair| table::geometric_midpoint(pair[0], pair[1])).collect()
}

/// The critical charge of a case at a load, where it upset there.
fn upset_charge(one: &CellWork, case: usize, load: f64) -> Option<f64> {
    one.charges.get(&(case, key(load))).filter(|found| found.upset).map(|found| found.charge)
}

/// One pulse job a case: every upset row of the case, and the loads in `extra`, at each ratio of its axis
/// and its pending midpoints, below the charge limit and not yet simulated; false in plan mode.
fn pulse_stage(
    context: &ChargeStage,
    work: &mut [CellWork],
    extra: &[Vec<(usize, Vec<f64>)>],
    folder: &dyn Fn(&Cell) -> PathBuf,
    stage_label: &str,
    mode: &Mode,
) -> Result<bool> {
    let limit = context.config.qcrit.max_charge_pc * 1e-12;
    let mut runs = Vec::new();
    let mut asked = Vec::new();
    for (index, (one, extra)) in work.iter().zip(extra).enumerate() {
        let bench = context.bench(&one.cell);
        for (case, _) in one.cases.iter().enumerate().filter(|(_, case)| case.masked.is_none()) {
            let mut strikes = Vec::new();
            let mut ratios = Vec::new();
            let more: Vec<f64> = extra.iter().filter(|(at, _)| *at == case).flat_map(|(_, loads)| loads.clone()).collect();
            for load in with_mids(&case_axis(one, case), &more) {
                let Some(charge) = upset_charge(one, case, load) else { continue };
                for ratio in with_mids(&one.ratios[case], &one.ratio_mids[case]) {
                    if ratio * charge > limit || one.pulses.contains_key(&(case, key(load), key(ratio))) {
                        continue;
                    }
                    strikes.push(Strike { load, charge: ratio * charge, stop: stop_time(context.config, one, case, load)? });
                    ratios.push(ratio);
                }
            }
            if strikes.is_empty() {
                continue;
            }
            let request = pulse::Request { case, strikes };
            let label = format!("{} c{}", stage_label, case);
            runs.push(bench.pulses(&one.cases, std::slice::from_ref(&request), &folder(&one.cell).join(format!("c{}", case)), &label)?);
            asked.push((index, request, ratios));
        }
    }
    if runs.is_empty() {
        return Ok(true);
    }
    let Some(values) = stage(&runs, mode)? else { return Ok(false) };
    for (found, (index, request, ratios)) in values.into_iter().zip(&asked) {
        let one = &mut work[*index];
        let read = pulse::read(&found, std::slice::from_ref(request)).map_err(|error| Error(format!("{}: {}", one.cell.name, error)))?;
        // read gives the strikes in the order asked
        for ((case, strike, measured), ratio) in read.into_iter().zip(ratios) {
            one.pulses.insert((case, key(strike.load), key(*ratio)), measured);
        }
    }
    Ok(true)
}

/// Midpoints of each log case's load intervals whose ends both upset, not judged for the pulse widths yet.
fn pulse_load_mids(one: &CellWork) -> Vec<(usize, Vec<f64>)> {
    let mut asked = Vec::new();
    for (case, facts) in one.cases.iter().enumerate() {
        if facts.masked.is_some() || interpolation(facts) != Interpolation::Log {
            continue;
        }
        let axis = case_axis(one, case);
        let mids: Vec<f64> = axis
            .windows(2)
            .filter(|pair| upset_at(one, case, pair[0]) == Some(true) && upset_at(one, case, pair[1]) == Some(true))
            .map(|pair| table::midpoint(pair[0], pair[1]))
            .filter(|mid| !one.own[case].pulse_judged.contains(&key(*mid)))
            .collect();
        if !mids.is_empty() {
            asked.push((case, mids));
        }
    }
    asked
}

/// The midpoints where a width misses linear interpolation in load by more than half the bound join the
/// case's loads, worst first, at most `added_points` a case.
fn refine_pulse_loads(config: &Config, one: &mut CellWork, asked: &[(usize, Vec<f64>)]) -> Result<()> {
    let bound = &config.pulse;
    for (case, mids) in asked {
        let axis = case_axis(one, *case);
        let mut misses = Vec::new();
        for mid in mids {
            one.own[*case].pulse_judged.insert(key(*mid));
            let Some(at) = axis.windows(2).position(|pair| pair[0] < *mid && *mid < pair[1]) else {
                return fail(format!("{} {}: load {} lies in no interval", one.cell.name, one.cases[*case].key(), mid));
            };
            let ends = [axis[at], axis[at + 1]];
            for ratio in &one.ratios[*case] {
                let get = |load: f64| one.pulses.get(&(*case, key(load), key(*ratio)));
                // past the charge limit at an end, or no upset at the midpoint: nothing to judge
                let (Some(low), Some(high), Some(middle)) = (get(ends[0]), get(ends[1]), get(*mid)) else { continue };
                if low.flipped || high.flipped || middle.flipped {
                    continue;
                }
                let interpolated = table::linear(&ends, &[low.width, high.width], *mid)?;
                misses.push((*mid, table::miss(interpolated, middle.width, bound.bound_pct, bound.bound_ps * 1e-12)));
                if !low.filtered && !high.filtered && !middle.filtered {
                    let interpolated = table::linear(&ends, &[low.next_width, high.next_width], *mid)?;
                    misses.push((*mid, table::miss(interpolated, middle.next_width, bound.bound_pct, bound.bound_ps * 1e-12)));
                }
            }
        }
        let own = &mut one.own[*case];
        let budget = config.refine.added_points.saturating_sub(own.pulse_points.len());
        let (_, added) = table::refine(&[], &misses, budget);
        own.pulse_points.extend(added);
    }
    Ok(())
}

/// Judge this pass's ratio midpoints of every case; the worst misses join its ratio axis, within the budget.
fn refine_ratios(config: &Config, one: &mut CellWork) -> Result<()> {
    let bound = &config.pulse;
    for case in 0..one.cases.len() {
        if one.cases[case].masked.is_some() {
            continue;
        }
        let mut misses = Vec::new();
        for load in case_axis(one, case) {
            for mid in &one.ratio_mids[case] {
                let axis = &one.ratios[case];
                let Some(at) = axis.windows(2).position(|pair| pair[0] < *mid && *mid < pair[1]) else {
                    return fail(format!("{} {}: ratio {} lies in no interval", one.cell.name, one.cases[case].key(), mid));
                };
                let ends = [axis[at], axis[at + 1]];
                let get = |ratio: f64| one.pulses.get(&(case, key(load), key(ratio)));
                // an interval with an end past the charge limit, or at a none load, is not judged
                let (Some(low), Some(high), Some(middle)) = (get(ends[0]), get(ends[1]), get(*mid)) else { continue };
                if low.flipped || high.flipped || middle.flipped {
                    continue;
                }
                let interpolated = table::linear_in_log(&ends, &[low.width, high.width], *mid)?;
                misses.push((*mid, table::miss(interpolated, middle.width, bound.bound_pct, bound.bound_ps * 1e-12)));
                if !low.filtered && !high.filtered && !middle.filtered {
                    let interpolated = table::linear_in_log(&ends, &[low.next_width, high.next_width], *mid)?;
                    misses.push((*mid, table::miss(interpolated, middle.next_width, bound.bound_pct, bound.bound_ps * 1e-12)));
                }
            }
        }
        let budget = config.refine.added_points.saturating_sub(one.added_ratios[case]);
        let (axis, added) = table::refine(&one.ratios[case], &misses, budget);
        one.added_ratios[case] += added.len();
        one.ratio_mids[case] = axis
            .windows(2)
            .filter(|pair| added.contains(&pair[0]) || added.contains(&pair[1]))
            .map(|pair| table::geometric_midpoint(pair[0], pair[1]))
            .collect();
        one.ratios[case] = axis;
    }
    Ok(())
}

/// The pulse rows of every case at every row of its critical-charge table, and the broadening row of each load.
fn pulse_tables(config: &Config, one: &CellWork, corner: &Corner, pending_rows: &[pending::Row]) -> Result<(Vec<PulseRow>, Vec<BroadeningRow>)> {
    let limit = config.qcrit.max_charge_pc * 1e-12;
    let mut pulses = Vec::new();
    let mut broadening = Vec::new();
    for (index, case) in one.cases.iter().enumerate() {
        if pending::left_out(pending_rows, &one.cell.name, &corner.name, &case.when, &case.node, case.polarity.name()) {
            continue;
        }
        let name = format!("{}/{}/{}/{}/{}", one.cell.name, corner.name, case.when, case.node, case.polarity.name());
        let listed = |table: &str, load: f64, ratio: Option<f64>| pending::lists(pending_rows, &pending::row_key(&name, table, table::round(load * 1e12), ratio));
        for load in case_axis(one, index) {
            let charge = match &case.masked {
                Some(_) => None,
                None => match one.charges.get(&(index, key(load))) {
                    Some(found) => found.upset.then_some(found.charge),
                    None => return fail(format!("{} {}: no charge at {} F", one.cell.name, case.key(), load)),
                },
            };
            let unmeasured = if case.masked.is_some() { PulseState::Masked } else { PulseState::NoUpset };
            let row = |ratio: f64, charge_fc: Option<f64>, state: PulseState, pulse: Option<&Pulse>| PulseRow {
                cell: one.cell.name.clone(),
                when: case.when.clone(),
                node: case.node.clone(),
                polarity: case.polarity.name().to_string(),
                load_pf: table::round(load * 1e12),
                ratio,
                charge_fc,
                state,
                pw_out_ps: pulse.map_or(0.0, |pulse| pulse.width * 1e12),
                pw_next_ps: pulse.map_or(0.0, |pulse| pulse.next_width * 1e12),
                height_v: pulse.map_or(0.0, |pulse| pulse.height),
                next_extreme_v: pulse.map_or(0.0, |pulse| pulse.next_extreme),
            };
            let mut widest: Option<(f64, f64, f64)> = None;
            let mut flips = 0;
            for ratio in &one.ratios[index] {
                let Some(charge) = charge else {
                    pulses.push(row(*ratio, None, unmeasured, None));
                    continue;
                };
                if ratio * charge > limit {
                    pulses.push(row(*ratio, Some(ratio * charge * 1e15), PulseState::Ceiling, None));
                    continue;
                }
                let Some(pulse) = one.pulses.get(&(index, key(load), key(*ratio))) else {
                    return fail(format!("{} {}: no pulse at {} F and ratio {}", one.cell.name, case.key(), load, ratio));
                };
                if pulse.flipped {
                    pulses.push(row(*ratio, Some(ratio * charge * 1e15), PulseState::Flip, None));
                    flips += 1;
                    continue;
                }
                let state = if pulse.filtered { PulseState::Filtered } else { PulseState::Pulse };
                if listed("pulse", load, Some(*ratio)) {
                    pulses.push(row(*ratio, Some(ratio * charge * 1e15), PulseState::Listed, None));
                } else {
                    pulses.push(row(*ratio, Some(ratio * charge * 1e15), state, Some(pulse)));
                }
                let (out, next, _) = widest.unwrap_or((0.0, 0.0, 0.0));
                widest = Some((out.max(pulse.width), next.max(pulse.next_width), *ratio));
            }
            let (state, (out, next, largest)) = match widest {
                Some(_) if listed("broadening", load, None) => (PulseState::Listed, (1.0, 0.0, 0.0)),
                Some(found) => (PulseState::Pulse, found),
                None if flips > 0 => (PulseState::Flip, (1.0, 0.0, 0.0)),
                None if charge.is_some() => (PulseState::Ceiling, (1.0, 0.0, 0.0)),
                None => (unmeasured, (1.0, 0.0, 0.0)),
            };
            broadening.push(BroadeningRow {
                cell: one.cell.name.clone(),
                when: case.when.clone(),
                node: case.node.clone(),
                polarity: case.polarity.name().to_string(),
                load_pf: table::round(load * 1e12),
                state,
                bf: next / out,
                pw_out_max_ps: out * 1e12,
                pw_next_max_ps: next * 1e12,
                largest_ratio: largest,
            });
        }
    }
    Ok((pulses, broadening))
}

/// The slowest delay of the cell at the first transition of the grid, at the lightest simulated load not below `load`.
fn delay_above(one: &CellWork, load: f64) -> Result<f64> {
    let transition = key(one.transitions[0]);
    let mut slowest: f64 = 0.0;
    for arc in one.cell.arcs()? {
        let at = one
            .timing
            .iter()
            .filter(|((index, at_transition, at_load), _)| *index == arc.index && *at_transition == transition && f64::from_bits(*at_load) >= load)
            .min_by(|a, b| f64::from_bits(a.0 .2).total_cmp(&f64::from_bits(b.0 .2)));
        let Some((_, measured)) = at else {
            return fail(format!("{}: no delay at or above {} F for the transient stop time", one.cell.name, load));
        };
        slowest = slowest.max(measured.cell_rise).max(measured.cell_fall);
    }
    Ok(slowest)
}

/// The strike time plus 5 tau_fall plus three delays at the load; delay grows with load, so the delay at
/// the next simulated load above is a safe bound.
fn stop_time(config: &Config, one: &CellWork, case: usize, load: f64) -> Result<f64> {
    let strike = &config.strike;
    let write = one.cell.write_time(&one.cases[case].inputs);
    Ok(strike.time_ps * 1e-12 + write + 5.0 * strike.tau_fall_ps * 1e-12 + 3.0 * delay_above(one, load)?)
}

/// The value of one Liberty table of a group of arcs (the slowest side state) at a simulated point.
fn timing_value(one: &CellWork, arcs: &[usize], table: usize, transition: f64, load: f64) -> Result<f64> {
    let mut slowest = f64::NEG_INFINITY;
    for arc in arcs {
        match one.timing.get(&(*arc, key(transition), key(load))) {
            Some(measured) => slowest = slowest.max(measured.get(table)),
            None => return fail(format!("{}: arc {} has no value at {} s and {} F", one.cell.name, arc, transition, load)),
        }
    }
    Ok(slowest)
}

fn timings(one: &CellWork) -> Result<Vec<Timing>> {
    let arcs = one.cell.arcs()?;
    let mut found = Vec::new();
    for (pin, output, group) in liberty::slowest(&arcs) {
        let positive = arcs[group[0]].positive;
        let edge = arcs[group[0]].edge;
        if group.iter().any(|index| arcs[*index].positive != positive || arcs[*index].edge != edge) {
            return fail(format!("{}: {} to {} is not unate", one.cell.name, pin, output));
        }
        let mut tables = Vec::new();
        for table in 0..4 {
            let mut values = Vec::new();
            for transition in &one.transitions {
                let mut row = Vec::new();
                for load in &one.loads {
                    row.push(timing_value(one, &group, table, *transition, *load)? * 1e9);
                }
                values.push(row);
            }
            tables.push(Table2 {
                index_1: one.transitions.iter().map(|t| table::round(t * 1e9)).collect(),
                index_2: one.loads.iter().map(|l| table::round(l * 1e12)).collect(),
                values,
            });
        }
        found.push(Timing { pin, output, positive, edge, tables: tables.try_into().unwrap() });
    }
    Ok(found)
}

/// Add the midpoints that interpolation misses by more than half the bound, worst first, within the budget.
fn refine(config: &Config, one: &mut CellWork) -> Result<()> {
    let arcs = one.cell.arcs()?;
    let groups = liberty::slowest(&arcs);
    let bound = &config.liberty;
    let mut load_misses: Vec<(f64, f64)> = Vec::new();
    let mut transition_misses: Vec<(f64, f64)> = Vec::new();
    let all_transitions = with_mids(&one.transitions, &one.transition_mids);
    let all_loads = with_mids(&one.loads, &one.load_mids);
    for (_, _, group) in &groups {
        for table in 0..4 {
            let mut grid = Vec::new();
            for transition in &one.transitions {
                let mut row = Vec::new();
                for load in &one.loads {
                    row.push(timing_value(one, group, table, *transition, *load)?);
                }
                grid.push(row);
            }
            let grid = Table2 { index_1: one.transitions.clone(), index_2: one.loads.clone(), values: grid };
            for transition in &all_transitions {
                for load in &all_loads {
                    let on_transition = one.transitions.contains(transition);
                    let on_load = one.loads.contains(load);
                    if on_transition && on_load {
                        continue;
                    }
                    let simulated = timing_value(one, group, table, *transition, *load)?;
                    let interpolated = grid.bilinear(*transition, *load)?;
                    let miss = table::miss(interpolated, simulated, bound.bound_pct, bound.bound_ps * 1e-12);
                    if !on_load {
                        load_misses.push((*load, miss));
                    }
                    if !on_transition {
                        transition_misses.push((*transition, miss));
                    }
                }
            }
        }
    }
    // linear cases on the sidecar axis: misses at the Liberty's midpoints join its list, the others refine the loads below it
    let limits = &config.qcrit;
    let axis = sidecar_axis(one);
    let mut low_misses: Vec<(f64, f64)> = Vec::new();
    for pair in axis.windows(2) {
        let mid = table::midpoint(pair[0], pair[1]);
        if !one.judged.insert(key(mid)) {
            continue;
        }
        let on_liberty = one.loads.contains(&pair[0]) && one.loads.contains(&pair[1]);
        for (index, case) in one.cases.iter().enumerate() {
            if case.masked.is_some() || interpolation(case) != Interpolation::Linear {
                continue;
            }
            let found: Vec<Found> = [pair[0], pair[1], mid].iter().map(|load| one.charges[&(index, key(*load))]).collect();
            // an interval with an end that does not upset is left to the bisection on load
            if found.iter().any(|one| !one.upset) {
                continue;
            }
            let interpolated = table::linear(&[pair[0], pair[1]], &[found[0].charge, found[1].charge], mid)?;
            let miss = table::miss(interpolated, found[2].charge, limits.bound_pct, limits.bound_fc * 1e-15);
            if on_liberty {
                load_misses.push((mid, miss));
            } else {
                low_misses.push((mid, miss));
            }
        }
    }
    let added_low = one.sidecar_low.len() - 1;
    let (low, _) = table::refine(&one.sidecar_low, &low_misses, config.refine.added_points.saturating_sub(added_low));
    one.sidecar_low = low;
    let budget = config.refine.added_points;
    let (loads, added) = table::refine(&one.loads, &load_misses, budget - one.added_loads);
    one.added_loads += added.len();
    one.load_mids = table::new_midpoints(&loads, &added);
    one.loads = loads;
    let (transitions, added) = table::refine(&one.transitions, &transition_misses, budget - one.added_transitions);
    one.added_transitions += added.len();
    one.transition_mids = table::new_midpoints(&transitions, &added);
    one.transitions = transitions;
    Ok(())
}

/// A case that upsets nowhere on the axis contradicts the DC test; one that stops upsetting must stay so at larger loads.
fn check_no_upset(one: &CellWork) -> Result<()> {
    for (index, case) in one.cases.iter().enumerate() {
        if case.masked.is_some() {
            continue;
        }
        let seen: Vec<(f64, Found)> =
            one.charges.iter().filter(|((at, _), _)| *at == index).map(|((_, load), found)| (f64::from_bits(*load), *found)).collect();
        let mut seen = seen;
        seen.sort_by(|a, b| a.0.total_cmp(&b.0));
        qcrit::check_order(&seen).map_err(|error| Error(format!("{} {}: {}", one.cell.name, case.key(), error)))?;
    }
    Ok(())
}

fn qcrit_rows(one: &CellWork, corner: &Corner, pending_rows: &[pending::Row]) -> Result<Vec<QcritRow>> {
    let mut rows = Vec::new();
    for (index, case) in one.cases.iter().enumerate() {
        if pending::left_out(pending_rows, &one.cell.name, &corner.name, &case.when, &case.node, case.polarity.name()) {
            continue;
        }
        for load in case_axis(one, index) {
            let (qcrit, note) = match &case.masked {
                Some(reason) => (Qcrit::Masked, reason.clone()),
                None => {
                    let Some(found) = one.charges.get(&(index, key(load))) else {
                        return fail(format!("{} {}: no charge at {} F", one.cell.name, case.key(), load));
                    };
                    if found.upset {
                        (Qcrit::Charge(found.charge * 1e15), String::new())
                    } else {
                        (Qcrit::NoUpset, format!("no upset up to {:.0} fC", found.charge * 1e15))
                    }
                }
            };
            rows.push(QcritRow {
                cell: one.cell.name.clone(),
                when: case.when.clone(),
                node: case.node.clone(),
                polarity: case.polarity.name().to_string(),
                load_pf: table::round(load * 1e12),
                interpolation: interpolation(case),
                qcrit,
                note,
            });
        }
    }
    Ok(rows)
}

fn report(work: &[CellWork], corner: &Corner) {
    for one in work {
        let masked = one.cases.iter().filter(|case| case.masked.is_some()).count();
        eprintln!(
            "{} at {}: {} strike cases ({} masked, {} more masked in DC but upset at the charge limit), {} transitions by {} loads ({} and {} added), {} states",
            short(&one.cell.name),
            corner.name,
            one.cases.len(),
            masked,
            one.unmasked.len(),
            one.transitions.len(),
            one.loads.len(),
            one.added_transitions,
            one.added_loads,
            one.states.len()
        );
        for (index, case) in one.cases.iter().enumerate().filter(|(_, case)| case.masked.is_none()) {
            let own = &one.own[index];
            eprintln!(
                "  {} ({}): {} loads, {} own points, {} loads of the bisection on load",
                case.key(),
                interpolation(case).name(),
                case_axis(one, index).len(),
                own.points.len(),
                own.upsets.len() + own.none.iter().count()
            );
            let pulses: Vec<&Pulse> = one.pulses.iter().filter(|((case, _, _), _)| *case == index).map(|(_, pulse)| pulse).collect();
            if pulses.is_empty() {
                continue;
            }
            eprintln!(
                "    pulses: ratios {:?} ({} added), {} loads added for the widths, {} strikes, {} filtered by the next stage, {} flipped the stored value, {} run again with a longer stop",
                one.ratios[index],
                one.added_ratios[index],
                own.pulse_points.len(),
                pulses.len(),
                pulses.iter().filter(|pulse| pulse.filtered).count(),
                pulses.iter().filter(|pulse| pulse.flipped).count(),
                pulses.iter().filter(|pulse| pulse.reruns > 0).count()
            );
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_table_that_cannot_be_written_names_its_path() {
        let folder = std::path::PathBuf::from("target/feqcrit-tests/flow-write");
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("blocker"), "a file where a folder should be\n").unwrap();
        let path = folder.join("blocker").join("feqcrit_tt.lib");
        let error = write_atomic(&path, "library (feqcrit_tt) {}\n").unwrap_err().to_string();
        assert!(error.contains(&path.display().to_string()), "{}", error);
        write_atomic(&folder.join("feqcrit_tt.lib"), "library (feqcrit_tt) {}\n").unwrap();
    }

    /// Two searches of one cell and data value, whose windows follow `window` at every struck ratio.
    fn searched(window: impl Fn(f64, f64) -> f64) -> (Config, Vec<(usize, capture::Search, f64, capture::Found)>) {
        let config = Config::parse(include_str!("../feqcrit.toml")).unwrap();
        let ratios = window_ratios(&config.capture.ratios);
        let mut captured = Vec::new();
        for load in [2e-15, 8e-15] {
            let search = capture::example(ratios.clone());
            let windows = ratios
                .iter()
                .map(|ratio| capture::WindowPoint { ratio: *ratio, charge: ratio * 20e-15, window: window(*ratio, load), spans: 1, early: -200e-12, late: -50e-12, width: 150e-12, height: 2.6 })
                .collect();
            let found = capture::Found { previous: capture::Previous::Opposite, both: false, least: 20e-15, uncaptured: 19.9e-15, width: 120e-12, height: 2.5, early: -120e-12, late: -110e-12, windows, runs: 300 };
            captured.push((0, search, load, found));
        }
        (config, captured)
    }

    #[test]
    fn window_ratios_hold_both_passes_midpoints() {
        let ratios = window_ratios(&[1.1, 1.5, 2.0, 3.0, 5.0]);
        assert_eq!(ratios.len(), 5 + 4 + 8);
        let middle = table::excess_midpoint(1.1, 1.5);
        assert_eq!(middle, table::round(1.0 + 0.05f64.sqrt()));
        assert!(ratios.contains(&middle) && ratios.contains(&table::excess_midpoint(1.1, middle)) && ratios.contains(&table::excess_midpoint(middle, 1.5)));
    }

    #[test]
    fn the_window_axis_gains_midpoints_in_two_passes_and_no_more_than_the_budget() {
        // straight in ln(ratio - 1): nothing is added
        let (config, captured) = searched(|ratio, load| 100e-12 * (ratio - 1.0).ln() + 1e-9 + 1e-3 * load);
        assert_eq!(window_axes(&config, &captured).unwrap()[&(0, true)], config.capture.ratios);

        // steep near 1.1 at the heavier load only: the first interval's midpoint, then one next to it
        let (config, captured) = searched(|ratio, load| if load > 5e-15 { 300e-12 * ((ratio - 1.09) / 0.01).ln() + 1e-9 } else { 100e-12 * (ratio - 1.0).ln() + 1e-9 });
        let axis = &window_axes(&config, &captured).unwrap()[&(0, true)];
        let middle = table::excess_midpoint(1.1, 1.5);
        assert!(axis.contains(&middle), "{:?}", axis);
        assert!(axis.contains(&table::excess_midpoint(1.1, middle)), "{:?}", axis);
        assert!(axis.len() <= config.capture.ratios.len() + config.refine.added_points, "{:?}", axis);

        // a window missing at a ratio the axis needs fails
        let (config, mut captured) = searched(|ratio, _| 100e-12 * (ratio - 1.0).ln() + 1e-9);
        captured[1].3.windows.retain(|point| point.ratio != middle);
        assert!(window_axes(&config, &captured).unwrap_err().to_string().contains("no window at ratio"));
    }


    /// Searches of one cell and data value at `loads`, each with its least charge (fC) and width (ps).
    fn least(points: &[(f64, f64, f64)]) -> Vec<(usize, capture::Search, f64, capture::Found)> {
        points
            .iter()
            .map(|(load, charge, width)| {
                let found = capture::Found {
                    previous: capture::Previous::Opposite,
                    both: false,
                    least: charge * 1e-15,
                    uncaptured: 0.995 * charge * 1e-15,
                    width: width * 1e-12,
                    height: 2.5,
                    early: -120e-12,
                    late: -110e-12,
                    windows: Vec::new(),
                    runs: 100,
                };
                (0, capture::example(Vec::new()), *load, found)
            })
            .collect()
    }

    #[test]
    fn capture_loads_are_added_where_the_charge_or_the_width_misses_its_midpoint() {
        let config = Config::parse(include_str!("../feqcrit.toml")).unwrap();
        let names = vec!["flop".to_string()];
        let table = least(&[(2e-15, 22.0, 120.0), (8e-15, 60.0, 200.0), (20e-15, 100.0, 300.0)]);
        assert_eq!(capture_midpoints(&table, &BTreeMap::new(), true).iter().map(|mid| mid.2).collect::<Vec<_>>(), vec![5e-15, 14e-15]);

        // linear at both midpoints: nothing added; half the charge bound (2.5% of the fresh charge) just past
        // at the first, either way: that midpoint added
        let linear = least(&[(5e-15, 41.0, 160.0), (14e-15, 80.0, 250.0)]);
        assert!(capture_refine(&config, &table, &linear, &BTreeMap::new(), &names).unwrap().0.is_empty());
        for (charge, added) in [(41.0 / (1.0 - 0.0249), false), (41.0 / (1.0 - 0.0251), true), (41.0 / (1.0 + 0.0251), true), (41.0 / (1.0 + 0.0249), false)] {
            let fresh = least(&[(5e-15, charge, 160.0), (14e-15, 80.0, 250.0)]);
            let (new, _) = capture_refine(&config, &table, &fresh, &BTreeMap::new(), &names).unwrap();
            assert_eq!(new.iter().map(|point| point.2).collect::<Vec<_>>(), if added { vec![5e-15] } else { vec![] }, "{}", charge);
        }

        // the width misses past half of 5% at the second midpoint only, in either order of the searches
        let mut fresh = least(&[(5e-15, 41.0, 160.0), (14e-15, 80.0, 250.0 / (1.0 - 0.0251))]);
        for _ in 0..2 {
            let (new, _) = capture_refine(&config, &table, &fresh, &BTreeMap::new(), &names).unwrap();
            assert_eq!(new.iter().map(|point| point.2).collect::<Vec<_>>(), vec![14e-15]);
            fresh.reverse();
        }

        // with the budget spent, a miss is left and named
        let spent = BTreeMap::from([((0, true), vec![1e-15, 3e-15, 4e-15])]);
        let (new, left) = capture_refine(&config, &table, &fresh, &spent, &names).unwrap();
        assert!(new.is_empty() && left.len() == 1 && left[0].contains("flop with D at 1 at 0.0140000 pF"), "{:?}", left);

        // the second pass looks only next to the added load
        let mut grown = table.clone();
        grown.extend(least(&[(14e-15, 85.0, 260.0)]));
        let added = BTreeMap::from([((0, true), vec![14e-15])]);
        assert_eq!(capture_midpoints(&grown, &added, false).iter().map(|mid| mid.2).collect::<Vec<_>>(), vec![11e-15, 17e-15]);
    }
}
