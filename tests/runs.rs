// Run folders: strict reading of what a deck prints, reuse by hash, one folder run on its own, and the inputs refused before the first run.

mod common;
use common::*;

use std::collections::BTreeSet;

use feqcrit::ngspice::{self, Run};

fn echo_deck(lines: &[&str]) -> String {
    let mut deck = String::from("* echo deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n");
    for line in lines {
        deck.push_str(&format!("echo \"{}\" >> values.txt\n", line));
    }
    deck.push_str("quit\n.endc\n.end\n");
    deck
}

fn run(folder: &str, lines: &[&str]) -> Run {
    Run {
        label: folder.into(),
        folder: scratch(folder),
        deck: echo_deck(lines),
        files: vec![],
        expect: BTreeSet::from(["a".to_string(), "b".to_string()]),
    }
}

#[test]
fn a_garbled_result_fails_naming_deck_and_log() {
    let error = run("runs-garbled", &["a = 1", "b = 2 volts"]).execute().unwrap_err().to_string();
    assert!(error.contains("unparsed result line 'b = 2 volts'"), "{}", error);
    assert!(error.contains("deck.sp") && error.contains("run.log"), "{}", error);
    let error = run("runs-nan", &["a = 1", "b = nan"]).execute().unwrap_err().to_string();
    assert!(error.contains("not finite") || error.contains("not a number"), "{}", error);
}

#[test]
fn a_missing_result_fails() {
    let error = run("runs-missing", &["a = 1"]).execute().unwrap_err().to_string();
    assert!(error.contains("missing, the first b"), "{}", error);
    let error = run("runs-none", &[]).execute().unwrap_err().to_string();
    assert!(error.contains("wrote no values.txt"), "{}", error);
}

#[test]
fn a_failed_measure_fails() {
    let mut deck = run("runs-meas", &[]);
    deck.deck = "* meas\nv1 a 0 pulse(0 1 1n 1n 1n 1n 4n)\nr1 a 0 1k\n.control\ntran 10p 2n\n\
meas tran never when v(a)=5 rise=1\necho \"a = $&never\" >> values.txt\necho \"b = 1\" >> values.txt\nquit\n.endc\n.end\n"
        .into();
    assert!(deck.execute().is_err());
}

#[test]
fn a_folder_is_reused_only_for_its_own_hash() {
    let first = run("runs-reuse", &["a = 1", "b = 2"]);
    assert_eq!(first.execute().unwrap()["b"], 2.0);
    let log = first.folder.join(ngspice::LOG);
    std::fs::write(&log, "marker").unwrap();
    assert_eq!(first.execute().unwrap()["b"], 2.0);
    assert_eq!(std::fs::read_to_string(&log).unwrap(), "marker", "a matching folder was simulated again");
    let mut changed = first.clone();
    changed.deck = echo_deck(&["a = 1", "b = 3"]);
    assert_eq!(changed.execute().unwrap()["b"], 3.0);
}

#[test]
fn an_edited_result_is_run_again() {
    let first = run("runs-edited", &["a = 1", "b = 2"]);
    assert_eq!(first.execute().unwrap()["b"], 2.0);
    let result = first.folder.join(ngspice::RESULT);
    let text = std::fs::read_to_string(&result).unwrap();
    std::fs::write(&result, text.replace("b = 2", "b = 2.04")).unwrap();
    let log = first.folder.join(ngspice::LOG);
    std::fs::write(&log, "marker").unwrap();
    assert_eq!(first.execute().unwrap()["b"], 2.0);
    assert_ne!(std::fs::read_to_string(&log).unwrap(), "marker", "an edited result was read back");
}

#[test]
fn run_job_runs_a_planned_folder() {
    let planned = run("runs-job", &["a = 4", "b = 5"]);
    planned.write().unwrap();
    assert!(planned.reusable().is_none());
    let status = std::process::Command::new(env!("CARGO_BIN_EXE_feqcrit")).arg("run-job").arg(&planned.folder).status().unwrap();
    assert!(status.success());
    assert_eq!(planned.reusable().unwrap()["a"], 4.0);
}

#[test]
fn fault_patches_apply_and_say_what_they_are() {
    for entry in std::fs::read_dir("tests/faults").unwrap() {
        let path = entry.unwrap().path();
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.starts_with("Deliberate test bug"), "{}", path.display());
        let status = std::process::Command::new("patch")
            .args(["-p1", "--dry-run", "--force", "--silent", "-i"])
            .arg(&path)
            .stdout(std::process::Stdio::null())
            .status()
            .unwrap();
        assert!(status.success(), "{} no longer applies", path.display());
    }
}

#[test]
fn a_cell_that_the_configuration_lacks_is_refused() {
    let mode = feqcrit::jobs::Mode::Run(1);
    let cells = ["sky130_fd_sc_hd__nocell_1".to_string()];
    let error = feqcrit::flow::characterize(std::path::Path::new("feqcrit.toml"), "tt", &mode, Some(&cells), None, true, feqcrit::stage::tables::Tables::All).unwrap_err().to_string();
    assert!(error.contains("nocell_1 is not in the configuration"), "{}", error);
}

#[test]
fn an_unwritable_folder_fails_before_any_run() {
    use std::os::unix::fs::PermissionsExt;

    let folder = std::fs::canonicalize(scratch("runs-unwritable")).unwrap();
    let blocker = folder.join("blocker");
    std::fs::write(&blocker, "a file where a folder should be\n").unwrap();
    let mut places = vec![blocker.join("place")];

    // root writes into a folder of mode 555 all the same, so there only the file parent is tried
    let locked = folder.join("locked");
    std::fs::create_dir(&locked).unwrap();
    std::fs::set_permissions(&locked, std::fs::Permissions::from_mode(0o555)).unwrap();
    if std::fs::write(locked.join("probe"), "").is_err() {
        places.push(locked.join("place"));
    }
    let _ = std::fs::remove_file(locked.join("probe"));

    let cells = [INV.to_string()];
    for place in &places {
        for (setting, default) in [("out", "build/lib"), ("runs", "build/runs")] {
            let from = format!("{} = \"{}\"", setting, default);
            let to = format!("{} = \"{}\"", setting, place.display());
            let config = config_file(&folder, &[(from.as_str(), to.as_str())], "");
            for mode in [feqcrit::jobs::Mode::Plan(folder.join("plan.txt")), feqcrit::jobs::Mode::Run(1)] {
                let error = feqcrit::flow::characterize(&config, "tt", &mode, Some(&cells), None, true, feqcrit::stage::tables::Tables::All).unwrap_err().to_string();
                assert!(error.contains(&place.join("tt").display().to_string()), "{}", error);
                assert!(error.contains(&format!("library.{}", setting)), "{}", error);
                assert_eq!(count_files(&folder, ngspice::DECK), 0, "{:?} wrote a deck before failing", mode);
            }
        }
    }
    std::fs::set_permissions(&locked, std::fs::Permissions::from_mode(0o755)).unwrap();
}

#[test]
fn a_name_that_is_no_kit_cell_is_refused() {
    let folder = scratch("runs-no-kit-cell");
    let extra = "\n[[cell]]\nname = \"sky130_fd_sc_hd__inv_9\"\nfunction = { Y = \"!A\" }\n";
    let config = config_file(&folder, &[], extra);
    let mode = feqcrit::jobs::Mode::Plan(folder.join("plan.txt"));
    let error = feqcrit::flow::characterize(&config, "tt", &mode, None, None, true, feqcrit::stage::tables::Tables::All).unwrap_err().to_string();
    assert!(error.contains("sky130_fd_sc_hd__inv_9 is not a cell of the kit sky130hd (no MACRO sky130_fd_sc_hd__inv_9 in "), "{}", error);
    assert!(!error.contains("signoff extract"), "{}", error);
}
