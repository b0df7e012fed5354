#![allow(dead_code)]

use std::path::{Path, PathBuf};
use std::process::Command;

use feqcrit::cell::Cell;
use feqcrit::config::Config;
use feqcrit::liberty::{self, Pins};
use feqcrit::netlist::Subckt;
use feqcrit::set::probe;
use feqcrit::set::state::StateFacts;
use feqcrit::set::qcrit::{self, Found, Request};
use feqcrit::set::strike::{self, Case};

pub const INV: &str = "sky130_fd_sc_hd__inv_1";
pub const KAPWR_INV: &str = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
pub const ISO: &str = "sky130_fd_sc_hd__lpflow_inputiso1p_1";

/// The default configuration, with more cells and changed settings where a test needs them.
pub fn config(extra: &str, replace: &[(&str, &str)]) -> Config {
    let mut text = std::fs::read_to_string("feqcrit.toml").unwrap();
    for (from, to) in replace {
        assert!(text.contains(from), "feqcrit.toml has no '{}'", from);
        text = text.replace(from, to);
    }
    text.push_str(extra);
    let mut config = Config::parse(&text).unwrap();
    config.root = PathBuf::from(".");
    config
}

/// The default configuration written into `folder`, on the fixture netlists; its runs and tables land in `folder`.
pub fn config_file(folder: &Path, replace: &[(&str, &str)], extra: &str) -> PathBuf {
    let whole = |path: &str| std::fs::canonicalize(path).unwrap().display().to_string();
    let mut text = std::fs::read_to_string("feqcrit.toml").unwrap();
    let fixtures = format!("extracted = \"{}\"", whole("tests/fixtures/extracted"));
    let pending = format!("pending = \"{}\"", whole("signoff/pending"));
    for (from, to) in [("extracted = \"build/extracted\"", fixtures.as_str()), ("pending = \"signoff/pending\"", pending.as_str())].iter().chain(replace) {
        assert!(text.contains(from), "feqcrit.toml has no '{}'", from);
        text = text.replace(from, to);
    }
    text.push_str(extra);
    let path = folder.join("feqcrit.toml");
    std::fs::write(&path, text).unwrap();
    path
}

/// How many files of this name lie under `folder`.
pub fn count_files(folder: &Path, name: &str) -> usize {
    let mut count = 0;
    for entry in std::fs::read_dir(folder).unwrap_or_else(|error| panic!("{}: {}", folder.display(), error)) {
        let path = entry.unwrap().path();
        if path.is_dir() {
            count += count_files(&path, name);
        } else if path.file_name().is_some_and(|file| file == name) {
            count += 1;
        }
    }
    count
}

pub fn header(config: &Config) -> String {
    feqcrit::deck::model_header(config, config.corner("tt").unwrap()).unwrap()
}

pub fn fixture(name: &str) -> String {
    std::fs::read_to_string(format!("tests/fixtures/extracted/{}.spice", name)).unwrap()
}

pub fn cell(config: &Config, name: &str, netlist: &str, lef: &str) -> Cell {
    Cell::from_netlist(config, name, Subckt::parse(netlist, name).unwrap(), lef).unwrap()
}

pub fn kit_cell(config: &Config, name: &str) -> Cell {
    let lef = std::fs::read_to_string(config.lef()).unwrap();
    cell(config, name, &fixture(name), &lef)
}

/// A fresh folder for a test's runs, under target/ so that nothing lands in the source tree.
pub fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from("target/feqcrit-tests").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

pub fn probe(config: &Config, cell: &Cell, header: &str, folder: &std::path::Path) -> Vec<StateFacts> {
    let corner = config.corner("tt").unwrap();
    let run = probe::run(config, corner, cell, header, &folder.join("probe")).unwrap();
    probe::read(cell, config, &run.execute().unwrap()).unwrap()
}

pub fn pins(config: &Config, cell: &Cell, header: &str, folder: &std::path::Path) -> Pins {
    let corner = config.corner("tt").unwrap();
    let run = liberty::pins_run(config, corner, cell, header, &folder.join("pins")).unwrap();
    liberty::pins_read(config, cell, &run.execute().unwrap()).unwrap()
}

pub fn cases(config: &Config, cell: &Cell, header: &str, folder: &std::path::Path) -> Vec<Case> {
    let states = probe(config, cell, header, folder);
    strike::cases(cell, &states, config.corner("tt").unwrap().vdd).unwrap()
}

pub fn find(cases: &[Case], when: &str, node: &str, polarity: &str) -> usize {
    cases
        .iter()
        .position(|case| case.when == when && case.node == node && case.polarity.name() == polarity)
        .unwrap_or_else(|| panic!("no case {}/{}/{}", when, node, polarity))
}

/// Bisect the given cases at the given loads, with a stop time long enough for any of them.
pub fn bisect(
    config: &Config,
    cell: &Cell,
    next: &Cell,
    next_capacitance: f64,
    header: &str,
    cases: &[Case],
    asked: &[(usize, Vec<f64>)],
    folder: &std::path::Path,
) -> Result<Vec<(usize, f64, Found)>, String> {
    let corner = config.corner("tt").unwrap();
    let bench = qcrit::Bench { config, corner, cell, next, next_capacitance, header };
    let requests: Vec<Request> = asked
        .iter()
        .map(|(case, loads)| {
            let mut loads = loads.clone();
            loads.sort_by(|a, b| b.total_cmp(a));
            Request { case: *case, stops: loads.iter().map(|_| 1.5e-9).collect(), loads }
        })
        .collect();
    let run = bench.run(cases, &requests, &folder.join("qcrit"), "test").map_err(|error| error.to_string())?;
    let values = run.execute().map_err(|error| error.to_string())?;
    qcrit::read(&values, &requests).map_err(|error| error.to_string())
}

/// Run a deck of tests/cases/ on one kit cell's fixture netlist and read the names it promises.
pub fn case_deck(config: &Config, folder: &std::path::Path, deck: String, cell: &str, names: &[&str]) -> feqcrit::ngspice::Values {
    let run = feqcrit::ngspice::Run {
        label: folder.display().to_string(),
        folder: folder.to_path_buf(),
        deck,
        files: vec![("header.spice".into(), header(config)), ("cell.spice".into(), fixture(cell))],
        expect: names.iter().map(|name| name.to_string()).collect(),
    };
    run.execute().unwrap()
}

/// inv_1 with its pins job run in a fresh folder: the start of every test on inv_1's written figures.
pub struct Inverter {
    pub config: Config,
    pub header: String,
    pub cell: Cell,
    pub folder: PathBuf,
    pub pins: Pins,
}

pub fn inverter(folder: &str) -> Inverter {
    let config = config("", &[]);
    let header = header(&config);
    let cell = kit_cell(&config, INV);
    let folder = scratch(folder);
    let pins = pins(&config, &cell, &header, &folder);
    Inverter { config, header, cell, folder, pins }
}

pub fn copy(from: &Path, to: &Path) {
    if from.is_dir() {
        std::fs::create_dir_all(to).unwrap();
        for entry in std::fs::read_dir(from).unwrap() {
            let entry = entry.unwrap();
            copy(&entry.path(), &to.join(entry.file_name()));
        }
    } else {
        std::fs::copy(from, to).unwrap_or_else(|error| panic!("{} to {}: {}", from.display(), to.display(), error));
    }
}

/// A fresh copy of the project in target/fault-copies/`name` with `patch` applied, as an absolute path.
pub fn patched_copy(name: &str, patch: &str) -> PathBuf {
    let tree = Path::new("target/fault-copies").join(name);
    let _ = std::fs::remove_dir_all(&tree);
    for part in ["src", "decks", "Cargo.toml", "Cargo.lock", "feqcrit.toml"] {
        copy(Path::new(part), &tree.join(part));
    }
    let tree = std::fs::canonicalize(&tree).unwrap();
    let patch = std::fs::canonicalize(patch).unwrap_or_else(|error| panic!("{}: {}", patch, error));
    let output = Command::new("patch").args(["-p1", "--silent", "-i"]).arg(&patch).current_dir(&tree).output().unwrap();
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "{} does not apply\n{}", patch.display(), log);
    tree
}

/// Append a check of tests/cases/ to a module of a patched copy and run its one test there. The copies
/// share a target folder of their own, so the dependencies are built once.
pub fn check_in_copy(tree: &Path, module: &str, check: &str, filter: &str, variables: &[(&str, &Path)]) -> String {
    let check = std::fs::read_to_string(check).unwrap();
    let file = tree.join(module);
    let text = std::fs::read_to_string(&file).unwrap();
    std::fs::write(&file, format!("{}\n{}", text, check)).unwrap();

    let target = tree.parent().unwrap().join("target");
    let mut command = Command::new(env!("CARGO"));
    command.args(["test", "--offline", "--locked", "--lib", filter]).env("CARGO_TARGET_DIR", &target).current_dir(tree);
    for (name, value) in variables {
        command.env(name, value);
    }
    let output = command.output().unwrap();
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "{}", log);
    assert!(log.contains("1 passed"), "{}", log);
    log
}

/// A cell's timing group of this pin and timing type in the committed sample Liberty, from its start; None
/// where the Liberty leaves it out.
pub fn sample_group(cell: &str, pin: &str, timing_type: &str) -> Option<String> {
    let liberty = std::fs::read_to_string("doc/samples/feqcrit_tt.lib").unwrap();
    let cell = &liberty[liberty.find(&format!("cell (\"{}\")", cell)).unwrap_or_else(|| panic!("the sample has no {}", cell))..];
    let cell = &cell[..cell[1..].find("\n  cell (").map(|at| at + 1).unwrap_or(cell.len())];
    let pin = &cell[cell.find(&format!("pin (\"{}\")", pin)).unwrap()..];
    let pin = &pin[..pin[1..].find("\n    pin (").map(|at| at + 1).unwrap_or(pin.len())];
    pin.find(&format!("timing_type : {};", timing_type)).map(|at| pin[at..].to_string())
}

/// A list of numbers after `name ("` in a group, up to its closing quote.
pub fn numbers(text: &str, name: &str) -> Vec<f64> {
    let text = &text[text.find(&format!("{} (\"", name)).unwrap_or_else(|| panic!("no {}", name)) + name.len() + 3..];
    text[..text.find('"').unwrap()].split(',').map(|value| value.trim().parse::<f64>().unwrap()).collect()
}

/// A min_pulse_width table of a cell's pin in the committed sample: axis and values in ns.
pub fn sample_pulse_table(cell: &str, pin: &str, table: &str) -> (Vec<f64>, Vec<f64>) {
    let group = sample_group(cell, pin, "min_pulse_width").unwrap_or_else(|| panic!("the sample has no min_pulse_width of {}", pin));
    let group = &group[group.find(&format!("{} (", table)).unwrap_or_else(|| panic!("no {} in {}'s min_pulse_width", table, pin))..];
    let group = &group[..group.find('}').unwrap()];
    let (axis, values) = (numbers(group, "index_1"), numbers(group, "values"));
    assert!(axis.len() >= 2 && axis.len() == values.len(), "{}: {} points on an axis of {}", table, values.len(), axis.len());
    (axis, values)
}

/// A number that a pin of a cell carries in the committed sample Liberty, such as its fall_capacitance.
pub fn sample_pin_value(cell: &str, pin: &str, name: &str) -> f64 {
    let liberty = std::fs::read_to_string("doc/samples/feqcrit_tt.lib").unwrap();
    let cell = &liberty[liberty.find(&format!("cell (\"{}\")", cell)).unwrap_or_else(|| panic!("the sample has no {}", cell))..];
    let pin = &cell[cell.find(&format!("pin (\"{}\")", pin)).unwrap_or_else(|| panic!("the sample has no pin {}", pin))..];
    let value = &pin[pin.find(&format!("\n      {} : ", name)).unwrap_or_else(|| panic!("pin {} has no {}", pin, name)) + name.len() + 10..];
    value[..value.find(';').unwrap()].trim().parse().unwrap()
}
