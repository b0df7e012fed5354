//! A build: the configuration's cells at a corner, through the stages of src/stage/ in order.

use std::path::{Path, PathBuf};

use crate::cell::Cell;
use crate::config::Config;
use crate::deck;
use crate::error::{Error, Result};
use crate::jobs::Mode;
use crate::stage::tables::{self, Tables};
use crate::stage::{self, capture, charge, constraints, liberty, masking, probe, pulses, Build};
use crate::stop;

/// The files that a build wrote, in the order of `Tables::written`.
#[derive(Debug)]
pub struct Characterized {
    pub written: Vec<PathBuf>,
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
    let next = cells.iter().position(|cell| cell.name == config.library.next_stage).unwrap();
    let build = Build { config: &config, corner: &corner, header: &header, cells: &cells, next, runs_root: &runs_root, mode, sample, tables, constraints, command: &command };

    let Some(mut work) = probe::run(&build)? else { return Ok(None) };
    for pass in 0..=config.refine.passes {
        // delay and slew, and beside the first pass the latches' and flops' constraints
        if !stage::run(&build, &mut work, &mut [&mut constraints::Constraints::in_pass(pass), &mut liberty::Pass::new(pass)])? {
            return Ok(None);
        }
        if pass == 0 && !masking::run(&build, &mut work)? {
            return Ok(None);
        }
        if !charge::on_axis(&build, &mut work, pass)? {
            return Ok(None);
        }
        liberty::refine(&build, &mut work, pass)?;
    }
    if !charge::run(&build, &mut work)? || !pulses::run(&build, &mut work)? || !capture::run(&build, &mut work)? {
        return Ok(None);
    }
    Ok(Some(Characterized { written: tables::write(&build, &work)? }))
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
