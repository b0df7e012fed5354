// A characterisation stopped by a signal, its rerun, and one feqcrit at a time in a runs folder

mod common;
use common::*;

use std::path::{Path, PathBuf};
use std::process::{Child, Command, Output, Stdio};
use std::sync::Mutex;
use std::time::{Duration, Instant};

// the two tests run one at a time, to keep to 2 cores
static ONE_AT_A_TIME: Mutex<()> = Mutex::new(());

const POLLS: usize = 3000;
const POLL: Duration = Duration::from_millis(20);

/// A fresh folder under target/feqcrit-tests/stop/ holding a copy of tests/cases/stop.toml, as an absolute path.
fn folder(name: &str) -> PathBuf {
    let folder = std::fs::canonicalize(scratch(&format!("stop/{}", name))).unwrap();
    let crate_root = env!("CARGO_MANIFEST_DIR");
    let text = std::fs::read_to_string("tests/cases/stop.toml").unwrap();
    for path in ["\"tests/fixtures/extracted\"", "\"signoff/pending\""] {
        assert!(text.contains(path), "tests/cases/stop.toml has no {}", path);
    }
    let text = text
        .replace("\"tests/fixtures/extracted\"", &format!("\"{}/tests/fixtures/extracted\"", crate_root))
        .replace("\"signoff/pending\"", &format!("\"{}/signoff/pending\"", crate_root));
    std::fs::write(folder.join("stop.toml"), text).unwrap();
    folder
}

/// `feqcrit characterize stop.toml` in the folder, so that the command that the tables' headers name is the
/// same in every folder.
fn characterize(folder: &Path, jobs: &str) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_feqcrit"));
    command.args(["characterize", "stop.toml", "--corner", "tt", "--jobs", jobs]).current_dir(folder).stdin(Stdio::null());
    command
}

fn start(folder: &Path, jobs: &str) -> Child {
    characterize(folder, jobs).stdout(Stdio::piped()).stderr(Stdio::piped()).spawn().unwrap()
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).into_owned()
}

/// Process ids and working folders of every ngspice on the machine, with each one's parent.
fn ngspice_processes() -> Vec<(u32, u32, Option<PathBuf>)> {
    let mut found = Vec::new();
    for entry in std::fs::read_dir("/proc").unwrap().flatten() {
        let Ok(pid) = entry.file_name().to_string_lossy().parse::<u32>() else { continue };
        let Ok(stat) = std::fs::read_to_string(entry.path().join("stat")) else { continue };

        // the name is in parentheses and may hold spaces, so the fields are read after the last one
        let (Some(open), Some(close)) = (stat.find('('), stat.rfind(')')) else { continue };
        if &stat[open + 1..close] != "ngspice" {
            continue;
        }
        let fields: Vec<&str> = stat[close + 1..].split_whitespace().collect();
        let Some(parent) = fields.get(1).and_then(|field| field.parse::<u32>().ok()) else { continue };
        found.push((pid, parent, std::fs::read_link(entry.path().join("cwd")).ok()));
    }
    found
}

fn ngspice_under(folder: &Path) -> Vec<u32> {
    ngspice_processes().into_iter().filter(|(_, _, cwd)| cwd.as_ref().is_some_and(|cwd| cwd.starts_with(folder))).map(|(pid, _, _)| pid).collect()
}

fn ngspice_children(parent: u32) -> Vec<u32> {
    ngspice_processes().into_iter().filter(|(_, of, _)| *of == parent).map(|(pid, _, _)| pid).collect()
}

/// Poll until `ready` holds, failing if the child ends first or the polls run out.
fn wait_for(child: &mut Child, what: &str, mut ready: impl FnMut() -> bool) {
    for _ in 0..POLLS {
        if ready() {
            return;
        }
        if let Some(status) = child.try_wait().unwrap() {
            let mut log = String::new();
            let _ = std::io::Read::read_to_string(child.stderr.as_mut().unwrap(), &mut log);
            panic!("feqcrit ended with {} before {}\n{}", status, what, log);
        }
        std::thread::sleep(POLL);
    }
    terminate(child);
    let _ = child.wait();
    panic!("{} did not happen within {} polls of {:?}", what, POLLS, POLL);
}

fn terminate(child: &Child) {
    let status = Command::new("kill").args(["-TERM", &child.id().to_string()]).status().unwrap();
    assert!(status.success(), "kill -TERM {} failed", child.id());
}

fn done_lines(output: &Output) -> usize {
    text(&output.stderr).lines().filter(|line| line.contains(" done: ")).count()
}

fn kept_runs(stderr: &str) -> usize {
    let line = stderr.lines().find(|line| line.starts_with("feqcrit: stopped by SIGTERM; ")).unwrap_or_else(|| panic!("no stop message\n{}", stderr));
    line["feqcrit: stopped by SIGTERM; ".len()..].split_whitespace().next().unwrap().parse().unwrap()
}

const TABLES: [&str; 4] = ["feqcrit_tt.lib", "feqcrit_tt.qcrit.csv", "feqcrit_tt.pulse.csv", "feqcrit_tt.broadening.csv"];

#[test]
fn a_stopped_run_ends_its_ngspice_and_the_rerun_resumes() {
    let _turn = ONE_AT_A_TIME.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let started = Instant::now();

    // uninterrupted
    let whole = folder("whole");
    let output = characterize(&whole, "2").output().unwrap();
    assert!(output.status.success(), "{}", text(&output.stderr));
    let whole_jobs = done_lines(&output);

    // stopped while ngspice runs, once the probe, pins and first delay runs have finished
    let stopped = folder("stopped");
    let runs = stopped.join("runs/tt");
    let mut child = start(&stopped, "2");
    let pid = child.id();
    wait_for(&mut child, "three finished runs and a running ngspice", || {
        feqcrit::jobs::finished_runs(&runs) >= 3 && !ngspice_children(pid).is_empty()
    });
    terminate(&child);
    let output = child.wait_with_output().unwrap();
    let stderr = text(&output.stderr);
    assert_eq!(output.status.code(), Some(143), "{}", stderr);
    assert!(stderr.contains("stopped by SIGTERM"), "{}", stderr);
    assert!(stderr.contains("are kept in ./runs/tt; rerun the same command to resume"), "{}", stderr);
    let kept = kept_runs(&stderr);
    assert!(kept >= 3, "{}", stderr);
    assert_eq!(ngspice_under(&stopped), Vec::<u32>::new(), "ngspice still runs under {}", stopped.display());
    assert!(!stopped.join("lib/tt/feqcrit_tt.lib").exists());

    // the rerun simulates exactly the runs that were not kept, and writes the same tables
    let output = characterize(&stopped, "2").output().unwrap();
    assert!(output.status.success(), "{}", text(&output.stderr));
    assert_eq!(done_lines(&output) + kept, whole_jobs, "{}", text(&output.stderr));
    for name in TABLES {
        let first = std::fs::read(whole.join("lib/tt").join(name)).unwrap();
        let again = std::fs::read(stopped.join("lib/tt").join(name)).unwrap();
        assert!(first == again, "{} differs between {} and {}", name, whole.display(), stopped.display());
    }
    eprintln!("stopped and resumed in {:.1} s", started.elapsed().as_secs_f64());

    // Ctrl-C in a terminal: SIGINT to the whole process group, so ngspice gets it too and may cut its deck
    // short; no such run may be kept, and the rerun's tables are the uninterrupted run's
    let interrupted = folder("interrupted");
    let runs = interrupted.join("runs/tt");
    let mut child = {
        use std::os::unix::process::CommandExt;
        characterize(&interrupted, "2").process_group(0).stdout(Stdio::piped()).stderr(Stdio::piped()).spawn().unwrap()
    };
    let pid = child.id();
    wait_for(&mut child, "three finished runs and a running ngspice", || {
        feqcrit::jobs::finished_runs(&runs) >= 3 && !ngspice_children(pid).is_empty()
    });
    let status = Command::new("kill").args(["-INT", "--", &format!("-{}", pid)]).status().unwrap();
    assert!(status.success(), "kill -INT -{} failed", pid);
    let output = child.wait_with_output().unwrap();
    let stderr = text(&output.stderr);
    assert_eq!(output.status.code(), Some(130), "{}", stderr);
    assert!(stderr.contains("stopped by SIGINT"), "{}", stderr);
    assert_eq!(ngspice_under(&interrupted), Vec::<u32>::new(), "ngspice still runs under {}", interrupted.display());
    let output = characterize(&interrupted, "2").output().unwrap();
    assert!(output.status.success(), "{}", text(&output.stderr));
    for name in TABLES {
        let first = std::fs::read(whole.join("lib/tt").join(name)).unwrap();
        let again = std::fs::read(interrupted.join("lib/tt").join(name)).unwrap();
        assert!(first == again, "{} differs between {} and {}", name, whole.display(), interrupted.display());
    }

    // a build of the critical-charge table alone in the same folder simulates nothing new, writes the same
    // rows (inv_1 has no inner node, so the pulse stages add no load), names its option, and removes the
    // pulse and broadening tables that no longer match it
    let output = characterize(&whole, "2").args(["--tables", "qcrit"]).output().unwrap();
    let stderr = text(&output.stderr);
    assert!(output.status.success(), "{}", stderr);
    assert_eq!(done_lines(&output), 0, "{}", stderr);
    for name in ["feqcrit_tt.pulse.csv", "feqcrit_tt.broadening.csv"] {
        assert!(!whole.join("lib/tt").join(name).exists(), "{} was left beside a qcrit build", name);
        assert!(stderr.contains(&format!("removed ./lib/tt/{}", name)), "{}", stderr);
    }
    let rows = |text: &str| -> Vec<String> { text.lines().filter(|line| !line.starts_with('#')).map(str::to_string).collect() };
    let qcrit = std::fs::read_to_string(whole.join("lib/tt/feqcrit_tt.qcrit.csv")).unwrap();
    let full = std::fs::read_to_string(stopped.join("lib/tt/feqcrit_tt.qcrit.csv")).unwrap();
    assert_eq!(rows(&qcrit), rows(&full));
    assert!(qcrit.contains("--tables qcrit") && !full.contains("--tables qcrit"));
    let liberty = std::fs::read_to_string(whole.join("lib/tt/feqcrit_tt.lib")).unwrap();
    assert!(liberty.contains("--tables qcrit"), "the Liberty does not name the build's option");
}

#[test]
fn a_second_run_on_the_same_folder_is_refused() {
    let _turn = ONE_AT_A_TIME.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let locked = folder("locked");
    let runs = locked.join("runs/tt");
    let mut first = start(&locked, "1");
    let pid = first.id();
    wait_for(&mut first, "the first run's ngspice", || !ngspice_children(pid).is_empty());

    let asked = Instant::now();
    let second = characterize(&locked, "1").output().unwrap();
    let took = asked.elapsed();
    let first_ran_on = first.try_wait().unwrap().is_none();

    // the lock goes with the stopped process
    terminate(&first);
    let output = first.wait_with_output().unwrap();
    assert_eq!(output.status.code(), Some(143), "{}", text(&output.stderr));
    assert!(feqcrit::stop::lock(&runs).is_ok());

    let stderr = text(&second.stderr);
    assert_eq!(second.status.code(), Some(1), "{}", stderr);
    assert!(stderr.contains("another feqcrit is running in ./runs/tt"), "{}", stderr);
    assert!(!stderr.contains(" done: "), "{}", stderr);
    assert!(took < Duration::from_secs(10), "the refusal took {:?}", took);
    assert!(first_ran_on, "the first run ended while the second was refused");

    // a run killed outright, which can neither end its ngspice nor release anything, leaves no lock behind:
    // the system drops it with the process
    let mut killed = start(&locked, "1");
    let pid = killed.id();
    wait_for(&mut killed, "the killed run's ngspice", || !ngspice_children(pid).is_empty());
    let status = Command::new("kill").args(["-KILL", &pid.to_string()]).status().unwrap();
    assert!(status.success());
    let _ = killed.wait();
    for orphan in ngspice_under(&locked) {
        let _ = Command::new("kill").args(["-KILL", &orphan.to_string()]).status();
    }
    assert!(feqcrit::stop::lock(&runs).is_ok(), "the lock outlived a killed run");
}
