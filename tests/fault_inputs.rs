//! Each fault copy builds only what its row's bench reads: a copy that lacked a file would fail its row on
//! the missing file with any patch, and signoff would count the fault as caught (design review, finding 24).

use std::collections::BTreeMap;
use std::path::PathBuf;

use feqcrit::stage::tables::Tables;
use feqcrit::playback::{self, Part};

/// The words of a command, with its `NAME=VALUE` settings apart and `--option value` pairs kept in order.
fn settings(command: &str) -> (Vec<String>, BTreeMap<String, String>) {
    let mut words = Vec::new();
    let mut set = BTreeMap::new();
    for word in command.split_whitespace() {
        match word.split_once('=') {
            Some((name, value)) if name.chars().all(|c| c.is_ascii_uppercase() || c == '_') => {
                set.insert(name.to_string(), value.to_string());
            }
            _ => words.push(word.to_string()),
        }
    }
    (words, set)
}

fn option(words: &[String], name: &str) -> Option<String> {
    words.iter().position(|word| word == name).and_then(|at| words.get(at + 1).cloned())
}

/// Check one fault of a signoff configuration against the project's configuration: its row's figure is
/// printed by the bench's part, the bench's cell is built, and every file that the bench reads is written.
fn check_fault(signoff: &toml::Value, project: &toml::Value, fault: &toml::Value) -> Result<String, String> {
    let name = fault["name"].as_str().ok_or("a fault without a name")?;
    let fails = fault["fails"].as_str().ok_or(format!("{}: no fails", name))?;
    let row = fails.strip_prefix("spec:").ok_or(format!("{}: fails {} is not a spec row", name, fails))?;
    let specs = signoff["spec"].as_array().ok_or("no [[spec]] rows")?;
    let spec = specs.iter().find(|spec| spec["name"].as_str() == Some(row)).ok_or(format!("{}: no spec row {}", name, row))?;
    let figure = spec["figure"].as_str().ok_or(format!("{}: row {} has no figure", name, row))?;
    let (bench_name, printed) = figure.split_once('.').ok_or(format!("{}: figure {} names no bench", name, figure))?;
    let benches = signoff["bench"].as_array().ok_or("no [[bench]] entries")?;
    let bench = benches.iter().find(|bench| bench["name"].as_str() == Some(bench_name)).ok_or(format!("{}: no bench {}", name, bench_name))?;
    let command = bench["command"].as_str().ok_or(format!("{}: bench {} has no command", name, bench_name))?;
    let (words, _) = settings(command);
    if !words.iter().any(|word| word == "playback") {
        return Err(format!("{}: bench {} is not a playback", name, bench_name));
    }
    let part = match option(&words, "--tables") {
        Some(text) => Part::parse(&text).map_err(|error| error.to_string())?,
        None => Part::All,
    };
    if !part.figures().contains(&printed) {
        return Err(format!("{}: bench {} does not print {}", name, bench_name, printed));
    }
    let cell = option(&words, "--cell").ok_or(format!("{}: bench {} names no cell", name, bench_name))?;

    let build = fault["build"].as_str().ok_or(format!("{}: no build", name))?;
    let (build_words, set) = settings(build);
    if build_words != ["make", "lib"] {
        return Err(format!("{}: build '{}' is not `make lib` with settings", name, build));
    }
    let tables = match set.get("TABLES") {
        Some(text) => Tables::parse(text).map_err(|error| error.to_string())?,
        None => Tables::All,
    };
    let cells = set.get("CELLS").ok_or(format!("{}: the build names no cells, so it rebuilds every cell", name))?;
    if !cells.split(',').any(|one| one == cell) {
        return Err(format!("{}: the build does not characterise {}, which bench {} replays", name, cell, bench_name));
    }
    // a sample keeps the cases that it lists of a cell, and every case of a cell that it does not name
    if let Some(sample) = set.get("SAMPLE") {
        let samples = project["sample"].as_array().ok_or("the configuration has no samples")?;
        if !samples.iter().any(|entry| entry["name"].as_str() == Some(sample)) {
            return Err(format!("{}: sample {} is not in the configuration", name, sample));
        }
    }
    for file in part.reads() {
        if !tables.written().contains(file) {
            return Err(format!("{}: bench {} reads the {} file, which a build of the {} tables does not write", name, bench_name, file, tables.name()));
        }
    }
    Ok(format!("{}: {} of {} reads {:?}, its build writes {:?}", name, printed, bench_name, part.reads(), tables.written()))
}

fn load(path: &str) -> toml::Value {
    toml::from_str(&std::fs::read_to_string(path).unwrap()).unwrap()
}

#[test]
fn each_fault_bench_reads_only_what_its_build_writes() {
    let signoff = load("signoff/feqcrit.toml");
    let project = load("feqcrit.toml");
    let faults = signoff["fault"].as_array().expect("no [[fault]] entries");
    assert!(faults.len() >= 4, "{} faults", faults.len());
    for fault in faults {
        match check_fault(&signoff, &project, fault) {
            Ok(line) => eprintln!("{}", line),
            Err(error) => panic!("{}", error),
        }
    }
    // the Makefile hands TABLES to characterize
    let makefile = std::fs::read_to_string("Makefile").unwrap();
    assert!(makefile.contains("$(if $(TABLES),--tables $(TABLES))"), "the lib rule does not pass TABLES");
}

#[test]
fn a_fault_whose_bench_reads_more_than_its_build_is_refused() {
    let signoff = load("signoff/feqcrit.toml");
    let project = load("feqcrit.toml");
    let fault = |build: &str, row: &str| -> toml::Value {
        toml::from_str(&format!("name = \"test\"\npatch = \"x.patch\"\nbuild = \"{}\"\nfails = \"spec:{}\"\n", build, row)).unwrap()
    };
    let cell = "CELLS=sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
    // the qcrit row from a qcrit build passes; a pulse row from it reads pulse.csv, which it lacks
    assert!(check_fault(&signoff, &project, &fault(&format!("make lib SAMPLE=ci TABLES=qcrit {}", cell), "qcrit_ratio_clkinvkapwr_2")).is_ok());
    let error = check_fault(&signoff, &project, &fault(&format!("make lib SAMPLE=ci TABLES=qcrit {}", cell), "pw_ratio_clkinvkapwr_2")).unwrap_err();
    assert!(error.contains("pulse.csv"), "{}", error);
    // a whole build writes everything
    assert!(check_fault(&signoff, &project, &fault(&format!("make lib SAMPLE=ci {}", cell), "pw_ratio_clkinvkapwr_2")).is_ok());
    // a build of another cell, one of every cell, a sample without the cell, a garbled TABLES
    let error = check_fault(&signoff, &project, &fault("make lib TABLES=qcrit CELLS=sky130_fd_sc_hd__inv_1", "qcrit_ratio_clkinvkapwr_2")).unwrap_err();
    assert!(error.contains("does not characterise"), "{}", error);
    let error = check_fault(&signoff, &project, &fault("make lib TABLES=qcrit", "qcrit_ratio_clkinvkapwr_2")).unwrap_err();
    assert!(error.contains("names no cells"), "{}", error);
    let error = check_fault(&signoff, &project, &fault(&format!("make lib SAMPLE=nosample TABLES=qcrit {}", cell), "qcrit_ratio_clkinvkapwr_2")).unwrap_err();
    assert!(error.contains("is not in the configuration"), "{}", error);
    let error = check_fault(&signoff, &project, &fault(&format!("make lib TABLES=qcrt {}", cell), "qcrit_ratio_clkinvkapwr_2")).unwrap_err();
    assert!(error.contains("qcrt"), "{}", error);
    // a row that does not exist
    assert!(check_fault(&signoff, &project, &fault(&format!("make lib {}", cell), "qcrit_ratio_nokit")).is_err());
}

/// A folder holding only the files that a build of the critical-charge tables writes, copied from the
/// committed samples.
fn qcrit_build_folder() -> PathBuf {
    let folder = PathBuf::from("target/feqcrit-tests/fault_inputs");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    for suffix in Tables::Qcrit.written() {
        let name = format!("feqcrit_tt.{}", suffix);
        std::fs::copy(PathBuf::from("doc/samples").join(&name), folder.join(&name)).unwrap();
    }
    folder
}

#[test]
fn playback_of_the_critical_charge_loads_from_a_qcrit_build_alone() {
    let folder = qcrit_build_folder();
    let inputs = playback::inputs(&folder, "feqcrit_tt", Part::Qcrit).unwrap();
    assert!(!inputs.qcrit.rows.is_empty());
    assert!(inputs.pulse.is_none() && inputs.broadening.is_none());
    for part in [Part::Pulse, Part::All] {
        let error = playback::inputs(&folder, "feqcrit_tt", part).err().expect("a pulse playback without the pulse table");
        assert!(error.to_string().contains("feqcrit_tt.pulse.csv"), "{}", error);
    }
    // a garbled critical-charge table fails, naming it
    std::fs::write(folder.join("feqcrit_tt.qcrit.csv"), "# garbled\ncell,when\nx\n").unwrap();
    let error = playback::inputs(&folder, "feqcrit_tt", Part::Qcrit).err().expect("a garbled table");
    assert!(error.to_string().contains("feqcrit_tt.qcrit.csv"), "{}", error);
    std::fs::remove_file(folder.join("feqcrit_tt.lib")).unwrap();
    let error = playback::inputs(&folder, "feqcrit_tt", Part::Qcrit).err().expect("no Liberty");
    assert!(error.to_string().contains("feqcrit_tt.lib"), "{}", error);
}

#[test]
fn parts_and_tables_parse_and_refuse_garbled_names() {
    assert_eq!(Part::parse("qcrit").unwrap(), Part::Qcrit);
    assert_eq!(Part::parse("pulse").unwrap(), Part::Pulse);
    assert_eq!(Part::parse("all").unwrap(), Part::All);
    assert!(Part::parse("broadening").is_err());
    assert_eq!(Tables::parse("qcrit").unwrap(), Tables::Qcrit);
    assert_eq!(Tables::parse("all").unwrap(), Tables::All);
    assert!(Tables::parse("pulse").is_err());
    // the two parts print the whole's figures between them, once each and in its order
    let both: Vec<&str> = Part::Qcrit.figures().into_iter().chain(Part::Pulse.figures()).collect();
    assert_eq!(both, Part::All.figures());
    assert!(Part::Qcrit.figures().contains(&"qcrit_worst_ratio") && !Part::Qcrit.figures().contains(&"pw_worst_ratio"));
}
