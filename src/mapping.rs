use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::Command;

use crate::error::{fail, Error, Result};

pub const SCRIPT: &str = "synth/map.tcl";
pub const TOP: &str = "iso_parity";
pub const LOG: &str = "map.log";

/// One cell instance of a mapped netlist, its pins in the order written.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub pins: Vec<(String, String)>,
}

impl Instance {
    pub fn net(&self, pin: &str) -> Option<&str> {
        self.pins.iter().find(|(name, _)| name == pin).map(|(_, net)| net.as_str())
    }
}

/// A flat structural netlist as Yosys writes it, with bus ports split into bits and every `assign`
/// alias folded into one net name.
#[derive(Debug, Clone)]
pub struct Netlist {
    pub module: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub instances: Vec<Instance>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

#[derive(Debug, Clone)]
pub struct LibertyPin {
    pub direction: Direction,
    pub function: Option<String>,
}

/// The signal pins of each cell of a Liberty file; pg_pins are left out.
pub type LibertyCells = BTreeMap<String, BTreeMap<String, LibertyPin>>;

/// Declared names: a scalar has no range, a bus its bit indices.
type Declared = BTreeMap<String, Option<(i64, i64)>>;

fn is_identifier(word: &str) -> bool {
    let mut chars = word.chars();
    matches!(chars.next(), Some(c) if c.is_ascii_alphabetic() || c == '_')
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '$')
}

fn range(text: &str) -> Result<(i64, i64)> {
    let inner = text.strip_prefix('[').and_then(|rest| rest.strip_suffix(']'));
    let parts: Option<Vec<i64>> = inner.and_then(|inner| inner.split(':').map(|part| part.trim().parse().ok()).collect());
    match parts.as_deref() {
        Some([high, low]) => Ok((*high, *low)),
        _ => fail(format!("'{}' is not a bus range", text)),
    }
}

fn bits(name: &str, range: Option<(i64, i64)>) -> Vec<String> {
    match range {
        None => vec![name.to_string()],
        Some((high, low)) => {
            let step = if high >= low { -1 } else { 1 };
            let mut found = Vec::new();
            let mut index = high;
            loop {
                found.push(format!("{}[{}]", name, index));
                if index == low {
                    break;
                }
                index += step;
            }
            found
        }
    }
}

/// A net reference: a declared scalar, or one bit of a declared bus.
fn net(text: &str, declared: &Declared) -> Result<String> {
    let text = text.trim();
    if let Some(open) = text.find('[') {
        let name = &text[..open];
        let index: Option<i64> = text[open..].strip_prefix('[').and_then(|rest| rest.strip_suffix(']')).and_then(|index| index.trim().parse().ok());
        return match (declared.get(name), index) {
            (Some(Some((high, low))), Some(index)) if index <= (*high).max(*low) && index >= (*high).min(*low) => Ok(format!("{}[{}]", name, index)),
            (Some(_), Some(_)) => fail(format!("{} lies outside its declaration", text)),
            _ => fail(format!("'{}' is not a declared bit", text)),
        };
    }
    if text.contains('\'') {
        return fail(format!("constant {}: the library has no tie cell to drive it", text));
    }
    match declared.get(text) {
        Some(None) => Ok(text.to_string()),
        Some(Some(_)) => fail(format!("bus {} is used whole where one bit is wanted", text)),
        None => fail(format!("'{}' is not a declared net", text)),
    }
}

/// Read Yosys's `write_verilog -noattr` of one flat module; any line that is not a declaration, a cell
/// instance with named pins or an alias fails.
pub fn read_netlist(text: &str) -> Result<Netlist> {
    let mut module = None;
    let mut ended = false;
    let mut declared = Declared::new();
    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    let mut instances: Vec<Instance> = Vec::new();
    let mut open: Option<Instance> = None;
    let mut aliases = Vec::new();
    let mut in_comment = false;

    for (number, raw) in text.lines().enumerate() {
        let line = raw.trim();
        let place = |error: Error| Error(format!("netlist line {}: {}", number + 1, error));
        if in_comment {
            in_comment = !line.ends_with("*/");
            continue;
        }
        if line.is_empty() {
            continue;
        }
        if line.starts_with("/*") {
            in_comment = !line.ends_with("*/");
            continue;
        }
        if ended {
            return fail(format!("netlist line {}: '{}' after endmodule", number + 1, line));
        }
        if let Some(instance) = open.as_mut() {
            if line == ");" {
                instances.push(open.take().unwrap());
                continue;
            }
            let body = line.strip_suffix(',').unwrap_or(line);
            let parsed = body.strip_prefix('.').and_then(|rest| rest.split_once('(')).and_then(|(pin, rest)| rest.strip_suffix(')').map(|net| (pin, net)));
            let Some((pin, connection)) = parsed else {
                return fail(format!("netlist line {}: '{}' is not a named pin", number + 1, line));
            };
            if !is_identifier(pin) || instance.pins.iter().any(|(name, _)| name == pin) {
                return fail(format!("netlist line {}: pin '{}' of {}", number + 1, pin, instance.name));
            }
            instance.pins.push((pin.to_string(), net(connection, &declared).map_err(place)?));
            continue;
        }
        let Some(statement) = line.strip_suffix(';').or_else(|| line.strip_suffix('(')) else {
            if line == "endmodule" && module.is_some() {
                ended = true;
                continue;
            }
            return fail(format!("netlist line {}: unparsed '{}'", number + 1, line));
        };
        let words: Vec<&str> = statement.split_whitespace().collect();
        match words.as_slice() {
            ["module", ..] if module.is_none() && line.ends_with(");") => {
                let name = statement[6..].split('(').next().unwrap_or("").trim();
                if !is_identifier(name) {
                    return fail(format!("netlist line {}: module name '{}'", number + 1, name));
                }
                module = Some(name.to_string());
            }
            [kind @ ("input" | "output" | "wire"), rest @ ..] if module.is_some() && line.ends_with(';') => {
                let (bus, name) = match rest {
                    [name] => (None, *name),
                    [bus, name] => (Some(range(bus).map_err(place)?), *name),
                    _ => return fail(format!("netlist line {}: unparsed '{}'", number + 1, line)),
                };
                if !is_identifier(name) {
                    return fail(format!("netlist line {}: net name '{}'", number + 1, name));
                }
                if declared.insert(name.to_string(), bus).is_some_and(|before| before != bus) {
                    return fail(format!("netlist line {}: {} is declared twice with other widths", number + 1, name));
                }
                match *kind {
                    "input" => inputs.extend(bits(name, bus)),
                    "output" => outputs.extend(bits(name, bus)),
                    _ => {}
                }
            }
            ["assign", ..] if line.ends_with(';') => {
                let Some((left, right)) = statement[6..].split_once('=') else {
                    return fail(format!("netlist line {}: unparsed '{}'", number + 1, line));
                };
                aliases.push((net(left, &declared).map_err(place)?, net(right, &declared).map_err(place)?));
            }
            [cell, name] if module.is_some() && line.ends_with('(') && is_identifier(name) => {
                if cell.starts_with('$') || cell.starts_with('\\') {
                    return fail(format!("netlist line {}: internal cell {} of instance {} is not mapped", number + 1, cell, name));
                }
                if !is_identifier(cell) {
                    return fail(format!("netlist line {}: cell name '{}'", number + 1, cell));
                }
                if instances.iter().any(|instance| instance.name == *name) {
                    return fail(format!("netlist line {}: instance {} twice", number + 1, name));
                }
                open = Some(Instance { name: name.to_string(), cell: cell.to_string(), pins: Vec::new() });
            }
            _ => return fail(format!("netlist line {}: unparsed '{}'", number + 1, line)),
        }
    }
    let Some(module) = module else { return fail("the netlist holds no module") };
    if open.is_some() || !ended {
        return fail(format!("module {} is not closed", module));
    }

    // fold aliases, a port's name standing for its group
    let ports: BTreeSet<&String> = inputs.iter().chain(&outputs).collect();
    let mut names: BTreeMap<String, String> = BTreeMap::new();
    let find = |names: &BTreeMap<String, String>, net: &str| -> String {
        let mut at = net.to_string();
        while let Some(next) = names.get(&at) {
            at = next.clone();
        }
        at
    };
    for (left, right) in &aliases {
        let (a, b) = (find(&names, left), find(&names, right));
        if a == b {
            continue;
        }
        match (ports.contains(&a), ports.contains(&b)) {
            (true, true) => return fail(format!("ports {} and {} are tied together", a, b)),
            (true, false) => names.insert(b, a),
            _ => names.insert(a, b),
        };
    }
    for instance in &mut instances {
        for (_, net) in &mut instance.pins {
            *net = find(&names, net);
        }
    }
    Ok(Netlist { module, inputs, outputs, instances })
}

fn quoted(text: &str) -> Option<&str> {
    text.trim().strip_prefix('"').and_then(|rest| rest.strip_suffix('"'))
}

/// The signal pins of every cell, with direction and function; groups are followed by their braces.
pub fn read_liberty(text: &str) -> Result<LibertyCells> {
    let mut cells = LibertyCells::new();
    let mut stack: Vec<(String, String)> = Vec::new();
    for (number, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.ends_with('{') {
            let head = line.trim_end_matches('{').trim();
            let (kind, name) = match head.split_once('(') {
                Some((kind, rest)) => (kind.trim(), rest.trim_end().strip_suffix(')').map(str::trim).map(|name| quoted(name).unwrap_or(name)).unwrap_or("")),
                None => (head, ""),
            };
            stack.push((kind.to_string(), name.to_string()));
            let path: Vec<&str> = stack.iter().map(|(kind, _)| kind.as_str()).collect();
            match path.as_slice() {
                ["library", "cell"] => {
                    if cells.contains_key(name) {
                        return fail(format!("Liberty line {}: cell {} twice", number + 1, name));
                    }
                    cells.insert(name.to_string(), BTreeMap::new());
                }
                ["library", "cell", "pin"] => {
                    let cell = &stack[1].1;
                    let pin = LibertyPin { direction: Direction::Input, function: None };
                    if cells.get_mut(cell).unwrap().insert(name.to_string(), pin).is_some() {
                        return fail(format!("Liberty line {}: {} pin {} twice", number + 1, cell, name));
                    }
                }
                _ => {}
            }
            continue;
        }
        if line == "}" {
            if stack.pop().is_none() {
                return fail(format!("Liberty line {}: a brace closes nothing", number + 1));
            }
            continue;
        }
        let path: Vec<&str> = stack.iter().map(|(kind, _)| kind.as_str()).collect();
        if path.as_slice() != ["library", "cell", "pin"] {
            continue;
        }
        let Some((key, value)) = line.strip_suffix(';').and_then(|body| body.split_once(':')) else { continue };
        let pin = cells.get_mut(&stack[1].1).unwrap().get_mut(&stack[2].1).unwrap();
        match key.trim() {
            "direction" => {
                pin.direction = match value.trim() {
                    "input" => Direction::Input,
                    "output" => Direction::Output,
                    other => return fail(format!("Liberty line {}: direction {}", number + 1, other)),
                }
            }
            "function" => match quoted(value) {
                Some(function) => pin.function = Some(function.to_string()),
                None => return fail(format!("Liberty line {}: function {} is not quoted", number + 1, value.trim())),
            },
            _ => {}
        }
    }
    if !stack.is_empty() {
        return fail("the Liberty ends inside a group");
    }
    if cells.is_empty() {
        return fail("the Liberty holds no cell");
    }
    Ok(cells)
}

/// A mapped netlist may hold only cells of the Liberty, each signal pin connected once, and every net
/// driven by exactly one output or input port.
pub fn check_netlist(netlist: &Netlist, cells: &LibertyCells) -> Result<()> {
    if netlist.instances.is_empty() {
        return fail(format!("module {} holds no cell", netlist.module));
    }
    let mut drivers: BTreeMap<&str, Vec<String>> = BTreeMap::new();
    for port in &netlist.inputs {
        drivers.entry(port.as_str()).or_default().push(format!("input {}", port));
    }
    for instance in &netlist.instances {
        let Some(pins) = cells.get(&instance.cell) else {
            return fail(format!("instance {} is a {}, which is not in the Liberty", instance.name, instance.cell));
        };
        for (pin, _) in &instance.pins {
            if !pins.contains_key(pin) {
                return fail(format!("instance {} connects {}, which {} does not have", instance.name, pin, instance.cell));
            }
        }
        for (pin, info) in pins {
            let Some(net) = instance.net(pin) else {
                return fail(format!("pin {} of instance {} is not connected", pin, instance.name));
            };
            if info.direction == Direction::Output {
                drivers.entry(net).or_default().push(format!("{}/{}", instance.name, pin));
            }
        }
    }
    for (net, found) in &drivers {
        if found.len() > 1 {
            return fail(format!("net {} has {} drivers: {}", net, found.len(), found.join(", ")));
        }
    }
    let loads = netlist.instances.iter().flat_map(|instance| instance.pins.iter().map(|(_, net)| net)).chain(&netlist.outputs);
    for net in loads {
        if !drivers.contains_key(net.as_str()) {
            return fail(format!("net {} has no driver", net));
        }
    }
    Ok(())
}

/// Lines of a Yosys log that warn or report an error, and the sections a finished mapping must show.
pub fn check_log(log: &str) -> Result<()> {
    let problems: Vec<&str> = log
        .lines()
        .map(str::trim)
        .filter(|line| {
            let lower = line.to_lowercase();
            lower.contains("warning") || lower.contains("error")
        })
        .collect();
    if let Some(first) = problems.first() {
        return fail(format!("the Yosys log has {} warning or error lines, the first '{}'", problems.len(), first));
    }
    for section in ["Equivalence successfully proven!", "End of script."] {
        if !log.lines().any(|line| line.trim().starts_with(section)) {
            return fail(format!("the Yosys log lacks '{}', so the mapping did not finish", section));
        }
    }
    Ok(())
}

/// Read and check a mapped netlist and its log against a Liberty.
pub fn check_files(netlist_path: &Path, log_path: &Path, liberty_path: &Path) -> Result<Netlist> {
    let read = |path: &Path| std::fs::read_to_string(path).map_err(|error| Error(format!("{}: {}", path.display(), error)));
    check_log(&read(log_path)?).map_err(|error| Error(format!("{}: {}", log_path.display(), error)))?;
    let cells = read_liberty(&read(liberty_path)?).map_err(|error| Error(format!("{}: {}", liberty_path.display(), error)))?;
    let netlist = read_netlist(&read(netlist_path)?).map_err(|error| Error(format!("{}: {}", netlist_path.display(), error)))?;
    if netlist.module != TOP {
        return fail(format!("{} holds module {}, not {}", netlist_path.display(), netlist.module, TOP));
    }
    check_netlist(&netlist, &cells).map_err(|error| Error(format!("{}: {}", netlist_path.display(), error)))?;
    Ok(netlist)
}

/// Where a mapping writes its netlist and log.
pub fn netlist_path(folder: &Path) -> PathBuf {
    folder.join(format!("{}.v", TOP))
}

/// Map the design onto a Liberty with Yosys in `root`, writing into `folder`, and check the result.
pub fn map(root: &Path, liberty: &Path, folder: &Path) -> Result<Netlist> {
    let folder = absolute(folder)?;
    std::fs::create_dir_all(&folder)?;
    let log = folder.join(LOG);
    let netlist = netlist_path(&folder);
    for stale in [&log, &netlist] {
        let _ = std::fs::remove_file(stale);
    }
    let output = Command::new("yosys")
        .arg("-l")
        .arg(&log)
        .arg("-c")
        .arg(SCRIPT)
        .current_dir(root)
        .env("FEQCRIT_LIBERTY", absolute(liberty)?)
        .env("FEQCRIT_SYNTH", &folder)
        .stdin(std::process::Stdio::null())
        .output()
        .map_err(|error| Error(format!("yosys could not start ({})", error)))?;
    if !output.status.success() {
        let said = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
        let reason = said.lines().find(|line| line.contains("ERROR")).unwrap_or("no error line").trim().to_string();
        return fail(format!("yosys exited with {} ({}), see {}", output.status, reason, log.display()));
    }
    check_files(&netlist, &log, liberty)
}

pub fn absolute(path: &Path) -> Result<PathBuf> {
    Ok(std::path::absolute(path)?)
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIBERTY: &str = "library (\"t\") {\n  cell (\"inv\") {\n    pg_pin (\"VPWR\") {\n      pg_type : primary_power;\n    }\n    pin (\"A\") {\n      direction : input;\n    }\n    pin (\"Y\") {\n      direction : output;\n      function : \"!A\";\n      timing () {\n        related_pin : \"A\";\n      }\n    }\n  }\n  cell (\"or2\") {\n    pin (\"A\") {\n      direction : input;\n    }\n    pin (\"B\") {\n      direction : input;\n    }\n    pin (\"X\") {\n      direction : output;\n      function : \"A | B\";\n    }\n  }\n}\n";

    const NETLIST: &str = "/* Generated by Yosys */\n\nmodule top(s, d, y);\n  input s;\n  wire s;\n  input [1:0] d;\n  wire [1:0] d;\n  output y;\n  wire y;\n  wire _0_;\n  wire _4_;\n  inv _1_ (\n    .A(d[1]),\n    .Y(_0_)\n  );\n  or2 _2_ (\n    .A(_0_),\n    .B(s),\n    .X(y)\n  );\n  inv _3_ (\n    .A(d[0]),\n    .Y(_4_)\n  );\nendmodule\n";

    fn netlist() -> String {
        NETLIST.to_string()
    }

    #[test]
    fn a_clean_netlist_passes() {
        let read = read_netlist(&netlist()).unwrap();
        assert_eq!(read.module, "top");
        assert_eq!(read.inputs, vec!["s", "d[1]", "d[0]"]);
        assert_eq!(read.instances[1].net("X"), Some("y"));
        check_netlist(&read, &read_liberty(LIBERTY).unwrap()).unwrap();
    }

    #[test]
    fn liberty_pins_and_functions() {
        let cells = read_liberty(LIBERTY).unwrap();
        assert_eq!(cells.len(), 2);
        assert!(!cells["inv"].contains_key("VPWR"));
        assert_eq!(cells["or2"]["X"].direction, Direction::Output);
        assert_eq!(cells["inv"]["Y"].function.as_deref(), Some("!A"));
        assert!(read_liberty(&LIBERTY.replace("direction : input;\n    }\n    pin (\"B\")", "direction : sideways;\n    }\n    pin (\"B\")")).is_err());
        assert!(read_liberty(&LIBERTY[..LIBERTY.len() - 2]).is_err());
    }

    #[test]
    fn a_foreign_cell_fails() {
        let foreign = netlist().replace("  or2 _2_", "  sky130_fd_sc_hd__nand2_1 _2_");
        let error = check_netlist(&read_netlist(&foreign).unwrap(), &read_liberty(LIBERTY).unwrap()).unwrap_err().to_string();
        assert!(error.contains("sky130_fd_sc_hd__nand2_1, which is not in the Liberty"), "{}", error);
    }

    #[test]
    fn an_internal_cell_fails() {
        let internal = netlist().replace("  or2 _2_", "  \\$_AND_ _2_");
        assert!(read_netlist(&internal).unwrap_err().to_string().contains("not mapped"));
        let internal = netlist().replace("  or2 _2_", "  $_AND_ _2_");
        assert!(read_netlist(&internal).unwrap_err().to_string().contains("not mapped"));
    }

    #[test]
    fn garbled_netlists_fail() {
        let cells = read_liberty(LIBERTY).unwrap();
        assert!(read_netlist(&netlist().replace("endmodule\n", "")).is_err());
        assert!(read_netlist(&netlist().replace("    .B(s),\n", "    .B(s) junk,\n")).is_err());
        assert!(read_netlist(&netlist().replace("    .B(s),\n", "    .B(1'h0),\n")).unwrap_err().to_string().contains("tie cell"));
        assert!(read_netlist(&netlist().replace("    .A(d[0]),\n", "    .A(d[2]),\n")).is_err());
        let late = netlist().replace("  wire _4_;\n", "").replace("endmodule", "  wire _4_;\nendmodule");
        assert!(read_netlist(&late).is_err(), "a net used before its declaration");
        assert!(read_netlist(&netlist().replace("  wire _0_;\n", "  always @* x = 1;\n")).is_err());
        let unconnected = read_netlist(&netlist().replace("    .B(s),\n", "")).unwrap();
        assert!(check_netlist(&unconnected, &cells).unwrap_err().to_string().contains("not connected"));
        let two_drivers = read_netlist(&netlist().replace("    .Y(_4_)\n", "    .Y(_0_)\n")).unwrap();
        assert!(check_netlist(&two_drivers, &cells).unwrap_err().to_string().contains("2 drivers"));
        let wrong_pin = read_netlist(&netlist().replace("    .B(s),\n", "    .SLEEP(s),\n")).unwrap();
        assert!(check_netlist(&wrong_pin, &cells).is_err());
    }

    #[test]
    fn aliases_fold_into_the_port() {
        let text = netlist().replace("    .X(y)\n", "    .X(_5_)\n").replace("  wire _4_;\n", "  wire _4_;\n  wire _5_;\n").replace("endmodule", "  assign y = _5_;\nendmodule");
        let read = read_netlist(&text).unwrap();
        assert_eq!(read.instances[1].net("X"), Some("y"));
        check_netlist(&read, &read_liberty(LIBERTY).unwrap()).unwrap();
    }

    #[test]
    fn log_lines() {
        let clean = "1. Executing Liberty frontend\nEquivalence successfully proven!\n\nEnd of script. Logfile hash: 1\n";
        check_log(clean).unwrap();
        let warned = clean.replace("1. Executing", "Warning: wire '\\x' is assigned in a block\n1. Executing");
        assert!(check_log(&warned).unwrap_err().to_string().contains("1 warning or error lines"));
        assert!(check_log(&clean.replace("1. Executing", "ABC: Warning: The network is combinational\n1.")).is_err());
        assert!(check_log(&clean.replace("1. Executing", "ERROR: Found 1 unproven $equiv cells\n1.")).is_err());
        assert!(check_log(&clean.replace("End of script. Logfile hash: 1\n", "")).unwrap_err().to_string().contains("did not finish"));
        assert!(check_log(&clean.replace("Equivalence successfully proven!\n", "")).is_err());
        assert!(check_log("").is_err());
    }

    #[test]
    fn missing_files_fail() {
        let folder = std::env::temp_dir().join(format!("feqcrit-map-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let (netlist_file, log, liberty) = (folder.join("top.v"), folder.join("map.log"), folder.join("t.lib"));
        std::fs::write(&liberty, LIBERTY).unwrap();
        std::fs::write(&log, "Equivalence successfully proven!\nEnd of script.\n").unwrap();
        let error = check_files(&netlist_file, &log, &liberty).unwrap_err().to_string();
        assert!(error.contains("top.v"), "{}", error);
        std::fs::write(&netlist_file, netlist()).unwrap();
        std::fs::remove_file(&log).unwrap();
        assert!(check_files(&netlist_file, &log, &liberty).unwrap_err().to_string().contains("map.log"));
        std::fs::write(&log, "Equivalence successfully proven!\nEnd of script.\n").unwrap();
        std::fs::remove_file(&liberty).unwrap();
        assert!(check_files(&netlist_file, &log, &liberty).unwrap_err().to_string().contains("t.lib"));
        std::fs::write(&liberty, LIBERTY).unwrap();
        // module top is not the design's top
        assert!(check_files(&netlist_file, &log, &liberty).unwrap_err().to_string().contains("not iso_parity"));
    }
}
