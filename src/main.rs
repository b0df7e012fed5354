use std::path::PathBuf;
use std::process::ExitCode;

use feqcrit::error::{fail, Error, Result};
use feqcrit::jobs::Mode;
use feqcrit::stop;

const USAGE: &str = "\
usage:
  feqcrit characterize CONFIG --corner NAME [--jobs N] [--plan] [--cells NAME,NAME] [--sample NAME] [--no-constraints] [--tables all|qcrit]
  feqcrit run-job FOLDER
  feqcrit playback CONFIG --cell NAME [--corner NAME] [--tables all|qcrit|pulse|capture]
  feqcrit map CONFIG --corner NAME
  feqcrit paths CONFIG [--corner NAME] [--netlist FILE --transition NS --load PF]
  feqcrit pending-guard [PENDING] [SIGNOFF_FOLDER] [TABLES_FOLDER]";

struct Arguments {
    words: Vec<String>,
    options: Vec<(String, Option<String>)>,
}

fn parse(arguments: &[String], valued: &[&str], flags: &[&str]) -> Result<Arguments> {
    let mut words = Vec::new();
    let mut options = Vec::new();
    let mut iter = arguments.iter();
    while let Some(argument) = iter.next() {
        if valued.contains(&argument.as_str()) {
            match iter.next() {
                Some(value) => options.push((argument.clone(), Some(value.clone()))),
                None => return fail(format!("{} needs a value\n{}", argument, USAGE)),
            }
        } else if flags.contains(&argument.as_str()) {
            options.push((argument.clone(), None));
        } else if argument.starts_with("--") {
            return fail(format!("unknown option {}\n{}", argument, USAGE));
        } else {
            words.push(argument.clone());
        }
    }
    Ok(Arguments { words, options })
}

impl Arguments {
    fn value(&self, name: &str) -> Option<String> {
        self.options.iter().find(|(key, _)| key == name).and_then(|(_, value)| value.clone())
    }

    fn flag(&self, name: &str) -> bool {
        self.options.iter().any(|(key, _)| key == name)
    }

    fn one_word(&self, what: &str) -> Result<PathBuf> {
        match self.words.as_slice() {
            [word] => Ok(PathBuf::from(word)),
            _ => fail(format!("give one {}\n{}", what, USAGE)),
        }
    }
}

fn cores() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
}

fn run(arguments: &[String]) -> Result<()> {
    let Some(command) = arguments.first() else {
        return fail(USAGE);
    };
    let rest = &arguments[1..];
    match command.as_str() {
        "characterize" => {
            let parsed = parse(rest, &["--corner", "--jobs", "--cells", "--sample", "--tables"], &["--plan", "--no-constraints"])?;
            let tables = match parsed.value("--tables") {
                Some(text) => feqcrit::stage::tables::Tables::parse(&text)?,
                None => feqcrit::stage::tables::Tables::All,
            };
            let config = parsed.one_word("configuration")?;
            let Some(corner) = parsed.value("--corner") else {
                return fail(format!("characterize needs --corner\n{}", USAGE));
            };
            let jobs = match parsed.value("--jobs") {
                Some(text) => text.parse::<usize>().ok().filter(|n| *n > 0).ok_or_else(|| {
                    Error(format!("--jobs takes a positive count, not {}", text))
                })?,
                None => cores(),
            };
            let mode = if parsed.flag("--plan") {
                let loaded = feqcrit::config::Config::load(&config)?;
                Mode::Plan(loaded.runs_folder(&corner).join("plan.txt"))
            } else {
                Mode::Run(jobs)
            };
            let only: Option<Vec<String>> = parsed.value("--cells").map(|text| text.split(',').map(|name| name.trim().to_string()).collect());
            let sample = parsed.value("--sample");
            stop::catch()?;
            let outcome = feqcrit::flow::characterize(&config, &corner, &mode, only.as_deref(), sample.as_deref(), !parsed.flag("--no-constraints"), tables);
            if let (Err(error), Some(signal)) = (&outcome, stop::caught()) {
                if error.to_string() != stop::stopped(signal) {
                    eprintln!("feqcrit: {}", error);
                }
                let runs = feqcrit::config::Config::load(&config)?.runs_folder(&corner);
                return fail(format!(
                    "{}; {} runs that finished are kept in {}; rerun the same command to resume",
                    stop::stopped(signal),
                    feqcrit::jobs::finished_runs(&runs),
                    runs.display()
                ));
            }
            if let Some(done) = outcome? {
                for path in &done.written {
                    println!("wrote {}", path.display());
                }
            }
            Ok(())
        }
        "run-job" => {
            let parsed = parse(rest, &[], &[])?;
            let folder = parsed.one_word("run folder")?;
            stop::catch()?;
            let values = feqcrit::jobs::run_folder(&folder).map_err(|error| match stop::caught() {
                Some(signal) => Error(format!("{}; {} keeps no result, run it again", stop::stopped(signal), folder.display())),
                None => error,
            })?;
            println!("{}: {} values", folder.display(), values.len());
            Ok(())
        }
        "playback" => {
            let parsed = parse(rest, &["--cell", "--corner", "--tables"], &[])?;
            let part = match parsed.value("--tables") {
                Some(text) => feqcrit::playback::Part::parse(&text)?,
                None => feqcrit::playback::Part::All,
            };
            let config = parsed.one_word("configuration")?;
            let Some(cell) = parsed.value("--cell") else {
                return fail(format!("playback needs --cell\n{}", USAGE));
            };
            let corner = match parsed.value("--corner").or_else(|| std::env::var("SIGNOFF_CORNER").ok()) {
                Some(corner) => corner,
                None => return fail("playback needs --corner or SIGNOFF_CORNER"),
            };
            feqcrit::playback::playback(&config, &cell, &corner, part)
        }
        "map" => {
            let parsed = parse(rest, &["--corner"], &[])?;
            let config_path = parsed.one_word("configuration")?;
            let Some(corner) = parsed.value("--corner") else {
                return fail(format!("map needs --corner\n{}", USAGE));
            };
            let config = feqcrit::config::Config::load(&config_path)?;
            let liberty = config.out_folder(&corner).join(format!("{}.lib", config.file_stem(&corner)));
            let folder = config.path("build/synth");
            let netlist = feqcrit::mapping::map(&config.root, &liberty, &folder)?;
            println!("mapped {} onto {}: {} cells in {}", netlist.module, liberty.display(), netlist.instances.len(), feqcrit::mapping::netlist_path(&folder).display());
            Ok(())
        }
        "paths" => {
            let parsed = parse(rest, &["--corner", "--netlist", "--transition", "--load"], &[])?;
            let config = parsed.one_word("configuration")?;
            let corner = match parsed.value("--corner").or_else(|| std::env::var("SIGNOFF_CORNER").ok()) {
                Some(corner) => corner,
                None => return fail("paths needs --corner or SIGNOFF_CORNER"),
            };
            let number = |name: &str, zero: bool| -> Result<f64> {
                let text = parsed.value(name).ok_or_else(|| Error(format!("paths --netlist needs {}\n{}", name, USAGE)))?;
                match text.parse::<f64>() {
                    Ok(value) if value.is_finite() && (value > 0.0 || zero && value == 0.0) => Ok(value),
                    _ => fail(format!("{} {} is not a number above 0{}", name, text, if zero { " or 0" } else { "" })),
                }
            };
            let short = match parsed.value("--netlist") {
                Some(netlist) => Some(feqcrit::paths::Short {
                    netlist: PathBuf::from(netlist),
                    input_transition_ns: number("--transition", false)?,
                    output_load_pf: number("--load", true)?,
                }),
                None if parsed.value("--transition").is_some() || parsed.value("--load").is_some() => {
                    return fail(format!("--transition and --load go with --netlist\n{}", USAGE));
                }
                None => None,
            };
            feqcrit::paths::paths(&config, &corner, short.as_ref())
        }
        "pending-guard" => {
            let parsed = parse(rest, &[], &[])?;
            let pending = parsed.words.first().cloned().unwrap_or_else(|| "signoff/pending".into());
            let folder = parsed.words.get(1).cloned().unwrap_or_else(|| "signoff".into());
            let tables = parsed.words.get(2).map(PathBuf::from);
            feqcrit::pending::guard(&PathBuf::from(pending), &PathBuf::from(folder), tables.as_deref())
        }
        "help" | "--help" | "-h" => {
            println!("{}", USAGE);
            Ok(())
        }
        other => fail(format!("unknown command {}\n{}", other, USAGE)),
    }
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    match run(&arguments) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("feqcrit: {}", error);
            match stop::caught() {
                Some(signal) => ExitCode::from(stop::exit_code(signal)),
                None => ExitCode::FAILURE,
            }
        }
    }
}
