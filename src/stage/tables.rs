//! The written files: the Liberty and the sidecar tables from what the stages measured, each named by the
//! sample it was built for, and written whole or not at all.

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use crate::config::Corner;
use crate::constraint;
use crate::error::{fail, Error, Result};
use crate::liberty;
use crate::pending;
use crate::set::probe::short;
use crate::set::pulse::Pulse;
use crate::sidecar;
use crate::table;

use super::capture::{capture_tables, window_axes};
use super::charge;
use super::liberty::timings;
use super::pulses;
use super::{case_axis, interpolation, Build, CellWork, Work};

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

fn write_atomic(path: &Path, text: &str) -> Result<()> {
    let temporary = path.with_extension("part");
    std::fs::write(&temporary, text)
        .and_then(|_| std::fs::rename(&temporary, path))
        .map_err(|error| Error(format!("{} could not be written ({})", path.display(), error)))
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
            let finer = one.charges.iter().filter(|((case, _), found)| *case == index && found.step < crate::set::qcrit::FIRST_STEP).count();
            eprintln!(
                "  {} ({}): {} loads, {} own points, {} loads of the bisection on load, {} charges bisected again at a finer step",
                case.key(),
                interpolation(case).name(),
                case_axis(one, index).len(),
                own.points.len(),
                own.upsets.len() + own.none.iter().count(),
                finer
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

/// Write the build's files into the corner's output folder, in the order of `Tables::written`, and remove
/// the tables of an earlier build that this one did not write.
pub fn write(build: &Build, work: &Work) -> Result<Vec<PathBuf>> {
    let (config, corner, tables, sample, command) = (build.config, build.corner, build.tables, build.sample, build.command);
    let unsampled = &work.unsampled;
    let captured = &work.captured;
    let capture_left = &work.capture_left;
    let work = &work.cells;
    let pending_rows = pending::read(&config.path(&config.library.pending))?;
    let out = config.out_folder(&corner.name);
    std::fs::create_dir_all(&out).map_err(|error| Error(format!("{}: {}", out.display(), error)))?;
    let mut liberty_cells = Vec::new();
    let mut left_groups = Vec::new();
    let mut pulse_sizes = BTreeSet::new();
    let mut two_d = false;
    let mut rows = Vec::new();
    let mut pulse_rows = Vec::new();
    let mut broadening_rows = Vec::new();
    for one in work {
        charge::check_no_upset(one)?;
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
                let mut left = Vec::new();
                for pin in [&data_pin, &related_pin] {
                    for kind in pending::liberty_left_out(&pending_rows, &one.cell.name, &corner.name, pin) {
                        left_groups.push(format!("{} {} {}", one.cell.name, pin, kind));
                        left.push(kind);
                    }
                }
                let (data, related) = constraint::liberty_groups(constraints, &one.cell, &left)?;
                if !related.is_empty() {
                    pulse_sizes.insert(constraints.high.axis.len());
                    pulse_sizes.extend(constraints.low.iter().map(|low| low.axis.len()));
                }
                two_d |= !data.is_empty();
                pin_groups.insert(data_pin, data);
                pin_groups.insert(related_pin, related);
            }
            liberty_cells.push(liberty::LibertyCell { cell: &one.cell, pins: &one.pins, timings: timings(one)?, pin_groups });
        }
        rows.extend(charge::rows(one, corner, &pending_rows)?);
        if tables == Tables::All {
            let (pulses, broadening) = pulses::tables(config, one, corner, &pending_rows)?;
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
    let templates = if liberty_cells.iter().any(|one| !one.pin_groups.is_empty()) { constraint::templates(two_d, &pulse_sizes) } else { String::new() };
    write_atomic(&liberty_path, &liberty::write(config, corner, &liberty_cells, &templates, command, &left_groups)?)?;
    let qcrit_path = path_of("qcrit.csv")?;
    let mut left: Vec<String> = Vec::new();
    for one in work {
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
    let mut header = with_sample(sidecar::header(config, corner, "critical charge", sidecar::QCRIT_LINES, &command));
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
        let header = with_sample(sidecar::header(config, corner, "pulse widths", sidecar::PULSE_LINES, &command));
        write_atomic(&path_of("pulse.csv")?, &sidecar::write_pulse(&header, &pulse_rows))?;
        let header = with_sample(sidecar::header(config, corner, "broadening factor", sidecar::BROADENING_LINES, &command));
        write_atomic(&path_of("broadening.csv")?, &sidecar::write_broadening(&header, &broadening_rows))?;
        let axes = window_axes(config, captured)?;
        let (mut window_rows, mut capture_rows) = capture_tables(work, captured, &axes);

        // a data value whose capture rows are listed loses its windows too, since they stand on its least charges
        let listed = |cell: &str, data: u8, kind: &str| pending::capture_left_out(&pending_rows, cell, &corner.name, data, kind);
        let mut windows_left = Vec::new();
        let mut captures_left = Vec::new();
        for (index, search, _, _) in captured {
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
        let mut header = with_sample(sidecar::capture_header(config, corner, "window of vulnerability", &command));
        let at = header.len() - 1;
        header.insert(at, ("left_out".into(), words(&windows_left)));
        header.insert(at + 1, ("ratio_axes".into(), words(&axes_line)));
        write_atomic(&path_of("window.csv")?, &sidecar::write_window(&header, &window_rows))?;
        let mut header = with_sample(sidecar::capture_header(config, corner, "nominal minimum capturable width", &command));
        let at = header.len() - 1;
        header.insert(at, ("left_out".into(), words(&captures_left)));
        header.insert(at + 1, ("capture_not_sampled".into(), words(capture_left)));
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
    report(work, corner);
    Ok(written)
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
}
