use std::path::Path;

use crate::error::{fail, Error, Result};

/// A row of signoff/pending: NAME:CHECK[:ITEM] and its reason.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub key: String,
    pub name: String,
    pub check: String,
    pub item: String,
    pub reason: String,
}

pub fn parse(text: &str) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
        let reason = reason.trim().to_string();
        let mut parts = key.splitn(3, ':');
        let name = parts.next().unwrap_or("").to_string();
        let check = parts.next().unwrap_or("").to_string();
        let item = parts.next().unwrap_or("").to_string();
        if name.is_empty() || check.is_empty() {
            return fail(format!("pending line {}: '{}' is not NAME:CHECK[:ITEM]", number + 1, key));
        }
        if reason.split_whitespace().count() < 3 {
            return fail(format!("pending line {}: {} needs a reason of three words or more", number + 1, key));
        }
        rows.push(Row { key: key.to_string(), name, check, item, reason });
    }
    Ok(rows)
}

/// The rows of a pending file; a missing file is an error, never an empty list.
pub fn read(path: &Path) -> Result<Vec<Row>> {
    let text = std::fs::read_to_string(path).map_err(|error| Error(format!("{}: {}", path.display(), error)))?;
    parse(&text).map_err(|error| Error(format!("{}: {}", path.display(), error)))
}

/// signoff's pattern rule: only * is special.
pub fn matches(pattern: &str, name: &str) -> bool {
    let parts: Vec<&str> = pattern.split('*').collect();
    if parts.len() == 1 {
        return pattern == name;
    }
    let mut rest = name;
    for (index, part) in parts.iter().enumerate() {
        if index == 0 {
            let Some(after) = rest.strip_prefix(part) else { return false };
            rest = after;
        } else if index == parts.len() - 1 {
            return rest.ends_with(part);
        } else {
            let Some(at) = rest.find(part) else { return false };
            rest = &rest[at + part.len()..];
        }
    }
    true
}

/// Sidecar rows left out of the written tables: `feqcrit-set:CELL/CORNER/WHEN/NODE/POLARITY`.
pub fn left_out(rows: &[Row], cell: &str, corner: &str, when: &str, node: &str, polarity: &str) -> bool {
    lists(rows, &format!("{}/{}/{}/{}/{}", cell, corner, when, node, polarity))
}

/// Timing groups of a cell's pin left out of the Liberty: `feqcrit-liberty:CELL/CORNER/PIN/TIMING_TYPE`.
pub fn liberty_left_out(rows: &[Row], cell: &str, corner: &str, pin: &str) -> Vec<String> {
    let prefix = format!("{}/{}/{}/", cell, corner, pin);
    let mut kinds: Vec<String> = rows
        .iter()
        .filter(|row| row.name == "feqcrit-liberty")
        .filter_map(|row| row.check.strip_prefix(&prefix).map(str::to_string))
        .collect();
    kinds.sort();
    kinds.dedup();
    kinds
}

/// The rows of one cell and data value left out of a capture bench's table:
/// `feqcrit-capture:CELL/CORNER/dDATA/window` for its windows, `.../capture` for its least captured
/// charges and nominal widths.
pub fn capture_left_out(rows: &[Row], cell: &str, corner: &str, data: u8, kind: &str) -> bool {
    let key = format!("{}/{}/d{}/{}", cell, corner, data, kind);
    rows.iter().any(|row| row.name == "feqcrit-capture" && row.check == key && row.item.is_empty())
}

/// A row of the pulse or broadening table that is listed: `feqcrit-set:CASE/pulse/LOAD/RATIO` or
/// `feqcrit-set:CASE/broadening/LOAD`, with the load in pF as the table writes it.
pub fn row_key(case: &str, table: &str, load_pf: f64, ratio: Option<f64>) -> String {
    match ratio {
        Some(ratio) => format!("{}/{}/{:.7}/{}", case, table, load_pf, ratio),
        None => format!("{}/{}/{:.7}", case, table, load_pf),
    }
}

/// Whether a `feqcrit-set` row names this item.
pub fn lists(rows: &[Row], item: &str) -> bool {
    rows.iter().any(|row| row.name == "feqcrit-set" && matches(&format!("{}{}", row.check, suffix(&row.item)), item))
}

fn suffix(item: &str) -> String {
    if item.is_empty() { String::new() } else { format!(":{}", item) }
}

/// `feqcrit-set` rows of a corner that name none of the items written for it: a key that lists nothing
/// would hide nothing, and most likely names a row that moved.
pub fn stale<'a>(rows: &'a [Row], corner: &str, items: &[String], unsampled: &[String]) -> Vec<&'a Row> {
    rows.iter()
        .filter(|row| row.name == "feqcrit-set")
        .filter(|row| row.check.split('/').nth(1) == Some(corner))
        .filter(|row| {
            let pattern = format!("{}{}", row.check, suffix(&row.item));
            // a row of a case that a sample did not build names what the whole build writes
            let case: Vec<&str> = row.check.split('/').take(5).collect();
            !items.iter().any(|item| matches(&pattern, item)) && !unsampled.contains(&case.join("/"))
        })
        .collect()
}

/// `feqcrit-capture` rows of a corner that name nothing that its capture tables left out: `items` are the
/// keys on the `left_out` lines of its window and capture tables, and `unsampled` the searches
/// (CELL/CORNER/dDATA) that a sample did not build, whose rows name what the whole build writes.
pub fn stale_capture<'a>(rows: &'a [Row], corner: &str, items: &[String], unsampled: &[String]) -> Vec<&'a Row> {
    rows.iter()
        .filter(|row| row.name == "feqcrit-capture")
        .filter(|row| row.check.split('/').nth(1) == Some(corner))
        .filter(|row| {
            let search: Vec<&str> = row.check.split('/').take(3).collect();
            !(row.item.is_empty() && items.contains(&row.check)) && !unsampled.contains(&search.join("/"))
        })
        .collect()
}

/// signoff's checks of kind models.
const SIGNOFF_CHECKS: &[&str] = &["lock", "logic", "liberty", "arcs", "reference", "spec", "rebuilt", "goals", "faults"];

/// Checks whose misses are accuracy gates.
const ACCURACY_CHECKS: &[&str] = &["arcs", "reference", "spec"];

/// A row that holds a signoff check open, and whether one of the checks it reaches is an accuracy gate.
#[derive(Debug, Clone, PartialEq)]
pub struct Refused {
    pub row: Row,
    pub accuracy: bool,
}

/// Rows of a signoff configuration that hold one of its checks open, including rows that reach one
/// through *. A row stands when its reason starts with `tool:`, or when it leaves a cell or corner out of
/// the Liberty.
pub fn refused_rows(rows: &[Row], configurations: &[String]) -> Vec<Refused> {
    let reaches = |row: &Row, checks: &[&str]| checks.iter().any(|check| matches(&row.check, check));
    rows.iter()
        .filter(|row| configurations.iter().any(|name| matches(&row.name, name)))
        .filter(|row| reaches(row, SIGNOFF_CHECKS))
        .filter(|row| !row.reason.starts_with("tool:") && !leaves_out(row))
        .map(|row| Refused { row: row.clone(), accuracy: reaches(row, ACCURACY_CHECKS) })
        .collect()
}

/// `NAME:liberty:CELL/CORNER/present` or `NAME:liberty:CORNER/present`, with no * in check or item.
fn leaves_out(row: &Row) -> bool {
    let parts: Vec<&str> = row.item.split('/').collect();
    row.check == "liberty"
        && (parts.len() == 2 || parts.len() == 3)
        && parts.last() == Some(&"present")
        && parts.iter().all(|part| !part.is_empty() && !part.contains('*'))
}

/// The names of the signoff configurations in a folder: the stems of its .toml files, limits files aside.
pub fn configurations(folder: &Path) -> Result<Vec<String>> {
    let mut names = Vec::new();
    let entries = std::fs::read_dir(folder).map_err(|error| Error(format!("{}: {}", folder.display(), error)))?;
    for entry in entries {
        let path = entry?.path();
        let name = path.file_name().and_then(|name| name.to_str()).unwrap_or("");
        if let Some(stem) = name.strip_suffix(".toml") {
            if !stem.ends_with(".limits") {
                names.push(stem.to_string());
            }
        }
    }
    if names.is_empty() {
        return fail(format!("{} holds no signoff configuration", folder.display()));
    }
    names.sort();
    Ok(names)
}

/// The one table of a corner's folder whose name ends with `suffix`, and its text.
fn table_text(folder: &Path, suffix: &str) -> Result<(std::path::PathBuf, String)> {
    let mut found = Vec::new();
    for entry in std::fs::read_dir(folder).map_err(|error| Error(format!("{}: {}", folder.display(), error)))? {
        let path = entry?.path();
        if path.to_string_lossy().ends_with(suffix) {
            found.push(path);
        }
    }
    let [path] = found.as_slice() else {
        return fail(format!("{} holds {} files ending {}, not one", folder.display(), found.len(), suffix));
    };
    let text = std::fs::read_to_string(path).map_err(|error| Error(format!("{}: {}", path.display(), error)))?;
    Ok((path.clone(), text))
}

/// What the tables written for one corner hold, as `feqcrit-set` keys name it: every case, those left out
/// included (the critical-charge table's `left_out` header line), and every pulse and broadening row.
pub fn written_items(folder: &Path, corner: &str) -> Result<(Vec<String>, Vec<String>)> {
    let read = |suffix: &str| table_text(folder, suffix).map(|(_, text)| text);
    let place = |path: &str, error: Error| Error(format!("{}/*{}: {}", folder.display(), path, error));
    let qcrit = crate::sidecar::read_qcrit(&read(".qcrit.csv")?).map_err(|error| place(".qcrit.csv", error))?;
    let pulse = crate::sidecar::read_pulse(&read(".pulse.csv")?).map_err(|error| place(".pulse.csv", error))?;
    let broadening = crate::sidecar::read_broadening(&read(".broadening.csv")?).map_err(|error| place(".broadening.csv", error))?;
    let case = |cell: &str, when: &str, node: &str, polarity: &str| format!("{}/{}/{}/{}/{}", cell, corner, when, node, polarity);
    let Some(left) = qcrit.header.get("left_out") else {
        return fail(format!("{}: the critical-charge table has no left_out line", folder.display()));
    };
    let mut items: Vec<String> = left.split_whitespace().filter(|word| *word != "none").map(str::to_string).collect();
    items.extend(qcrit.rows.iter().map(|row| case(&row.cell, &row.when, &row.node, &row.polarity)));
    items.extend(pulse.rows.iter().map(|row| row_key(&case(&row.cell, &row.when, &row.node, &row.polarity), "pulse", row.load_pf, Some(row.ratio))));
    items.extend(broadening.rows.iter().map(|row| row_key(&case(&row.cell, &row.when, &row.node, &row.polarity), "broadening", row.load_pf, None)));
    items.sort();
    items.dedup();
    let Some(unsampled) = qcrit.header.get("not_sampled") else {
        return fail(format!("{}: the critical-charge table has no not_sampled line", folder.display()));
    };
    let unsampled = unsampled.split_whitespace().filter(|word| *word != "none").map(str::to_string).collect();
    Ok((items, unsampled))
}

/// What the capture tables written for one corner left out (the `left_out` lines of the window and capture
/// tables) and the searches that their sample did not build (`capture_not_sampled`).
pub fn capture_items(folder: &Path) -> Result<(Vec<String>, Vec<String>)> {
    let mut items = Vec::new();
    let mut unsampled = Vec::new();
    for (suffix, lines) in [(".window.csv", &["left_out"][..]), (".capture.csv", &["left_out", "capture_not_sampled"][..])] {
        let (path, text) = table_text(folder, suffix)?;
        let header = if suffix == ".window.csv" {
            crate::sidecar::read_window(&text).map(|table| table.header)
        } else {
            crate::sidecar::read_capture(&text).map(|table| table.header)
        }
        .map_err(|error| Error(format!("{}: {}", path.display(), error)))?;
        for line in lines {
            let Some(value) = header.get(*line) else {
                return fail(format!("{}: the table has no {} line", path.display(), line));
            };
            let words = value.split_whitespace().filter(|word| *word != "none").map(str::to_string);
            if *line == "capture_not_sampled" {
                unsampled.extend(words);
            } else {
                items.extend(words);
            }
        }
    }
    Ok((items, unsampled))
}

/// Print the open items; fail when a signoff check stands open among them, or when a `feqcrit-set` row
/// names nothing in the tables written under `tables` (one folder a corner).
pub fn guard(pending: &Path, folder: &Path, tables: Option<&Path>) -> Result<()> {
    let rows = read(pending)?;
    println!("{} ({} rows):", pending.display(), rows.len());
    for row in &rows {
        println!("  {:<60} {}", row.key, row.reason);
    }
    let refused = refused_rows(&rows, &configurations(folder)?);
    if !refused.is_empty() {
        let mut lines = vec![format!("{} holds signoff checks open:", pending.display())];
        for refusal in &refused {
            let why = if refusal.accuracy { "an accuracy gate (arcs, reference or spec)" } else { "a signoff check that may not stand open" };
            lines.push(format!("  {}  {}", refusal.row.key, why));
        }
        lines.push("a row of a signoff check stands only with a reason that starts with tool:, or as NAME:liberty:CELL/CORNER/present or NAME:liberty:CORNER/present for a part left out".to_string());
        return fail(lines.join("\n"));
    }
    let Some(tables) = tables else { return Ok(()) };
    let mut corners = Vec::new();
    for entry in std::fs::read_dir(tables).map_err(|error| Error(format!("{}: {}", tables.display(), error)))? {
        let path = entry?.path();
        if path.is_dir() {
            corners.push(path);
        }
    }
    if corners.is_empty() {
        return fail(format!("{} holds no corner's tables", tables.display()));
    }
    corners.sort();
    for corner in corners {
        let name = corner.file_name().and_then(|name| name.to_str()).unwrap_or("").to_string();
        let (items, unsampled) = written_items(&corner, &name)?;
        let mut stale = stale(&rows, &name, &items, &unsampled);
        let (items, unsampled) = capture_items(&corner)?;
        stale.extend(stale_capture(&rows, &name, &items, &unsampled));
        if !stale.is_empty() {
            let keys: Vec<&str> = stale.iter().map(|row| row.key.as_str()).collect();
            return fail(format!("{} rows of {} name nothing in {}: {}", keys.len(), pending.display(), corner.display(), keys.join(", ")));
        }
        println!("every feqcrit-set and feqcrit-capture row of {} names a case, row or search of {}", name, corner.display());
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn configs() -> Vec<String> {
        vec!["feqcrit".to_string(), "feqcrit_corners".to_string()]
    }

    #[test]
    fn liberty_groups_are_left_out_by_pin() {
        let rows = parse("feqcrit-liberty:c/tt/D/setup_falling  missed off the grid\nfeqcrit-liberty:c/tt/D/hold_falling  missed off the grid\nfeqcrit-liberty:c/ss/D/setup_falling  another corner entirely\nfeqcrit-set:c/tt/D/setup_falling  another kind of row\n").unwrap();
        assert_eq!(liberty_left_out(&rows, "c", "tt", "D"), vec!["hold_falling", "setup_falling"]);
        assert!(liberty_left_out(&rows, "c", "tt", "SLEEP_B").is_empty());
        assert!(liberty_left_out(&rows, "d", "tt", "D").is_empty());
    }

    fn refused(key: &str, reason: &str) -> Vec<Refused> {
        refused_rows(&parse(&format!("{}  {}\n", key, reason)).unwrap(), &configs())
    }

    #[test]
    fn refused_rows_are_found() {
        let text = "\
# open items
feqcrit-unbuilt:pulse  the pulse tables come with the next issue
feqcrit:liberty:sky130_fd_sc_hd__inv_1/tt/present  left out with its error of 7%
feqcrit:spec:path_delay_error  the mapped path misses by 15%
";
        let rows = parse(text).unwrap();
        let found = refused_rows(&rows, &configs());
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].row.key, "feqcrit:spec:path_delay_error");
        assert!(found[0].accuracy);
    }

    #[test]
    fn each_signoff_check_is_refused() {
        let accuracy = [
            "feqcrit:spec:qcrit_ratio_inv_1",
            "feqcrit:spec:path_delay_error",
            "feqcrit:arcs:sky130_fd_sc_hd__inv_1",
            "feqcrit:reference:tt",
            "feqcrit_corners:spec:qcrit_ratio_inv_1",
            "feqcrit*:spec:qcrit_ratio_inv_1",
            "feqcrit:sp*",
            "feqcrit:*",
            "feqcrit:*:x",
        ];
        let other = [
            "feqcrit:faults:latch_feedback_length",
            "feqcrit:rebuilt:doc/samples/feqcrit_tt.qcrit.csv",
            "feqcrit:logic:sky130_fd_sc_hd__lpflow_inputisolatch_1",
            "feqcrit:liberty:sky130_fd_sc_hd__inv_1/tt/warnings",
            "feqcrit:liberty",
            "feqcrit:lock",
            "feqcrit:goals:ci_minutes",
            "feqcrit*:fa*",
            "feqcrit:lo*",
        ];
        for (keys, expected) in [(&accuracy, true), (&other, false)] {
            for key in keys {
                let found = refused(key, "a reason of words");
                assert_eq!(found.len(), 1, "{}", key);
                assert_eq!(found[0].accuracy, expected, "{}", key);
            }
        }

        // tool: counts only at the start of the reason
        assert_eq!(refused("feqcrit:faults:x", "waits for a tool: fix").len(), 1);
        assert_eq!(refused("feqcrit:faults:x", "Tool: signoff misreads it").len(), 1);
    }

    #[test]
    fn tool_rows_stand() {
        for key in [
            "feqcrit:spec:qcrit_ratio_inv_1",
            "feqcrit:arcs:sky130_fd_sc_hd__inv_1",
            "feqcrit:reference:tt",
            "feqcrit:faults:latch_feedback_length",
            "feqcrit:rebuilt:doc/samples/feqcrit_tt.qcrit.csv",
            "feqcrit:logic:sky130_fd_sc_hd__inv_1",
            "feqcrit:liberty:sky130_fd_sc_hd__inv_1/tt/warnings",
            "feqcrit:lock",
            "feqcrit:goals:ci_minutes",
            "feqcrit:*",
            "feqcrit*:fa*",
        ] {
            assert!(refused(key, "tool: signoff reads the deck wrongly").is_empty(), "{}", key);
        }
    }

    #[test]
    fn liberty_present_rows_stand() {
        for key in ["feqcrit:liberty:sky130_fd_sc_hd__inv_1/tt/present", "feqcrit:liberty:tt/present", "feqcrit*:liberty:ss_n40C_1v60/present"] {
            assert!(refused(key, "left out with its misses").is_empty(), "{}", key);
        }
        for key in [
            "feqcrit:liberty:present",
            "feqcrit:liberty:a/b/tt/present",
            "feqcrit:liberty:*/tt/present",
            "feqcrit:liberty:tt/present*",
            "feqcrit:liberty://present",
            "feqcrit:lib*:tt/present",
            "feqcrit:*:tt/present",
        ] {
            assert_eq!(refused(key, "left out with its misses").len(), 1, "{}", key);
        }
    }

    #[test]
    fn project_keys_stand() {
        for key in [
            "feqcrit-set:inv_1/tt/A/Y/positive",
            "feqcrit-set:inv_1/tt/A/*",
            "feqcrit-unbuilt:table/window",
            "feqcrit-liberty:sky130_fd_sc_hd__lpflow_inputisolatch_1/tt/D/setup_falling",
            "other:spec:x",
        ] {
            assert!(refused(key, "a reason of words").is_empty(), "{}", key);
        }
    }

    #[test]
    fn the_guard_names_every_refused_key() {
        let folder = std::env::temp_dir().join(format!("feqcrit-refused-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let pending = folder.join("pending");
        let text = "feqcrit-unbuilt:table/window  not built yet at all\n\
                    feqcrit:faults:latch_feedback_length  the fault no longer fails\n\
                    feqcrit:spec:path_delay_error  the mapped path misses\n\
                    feqcrit:liberty:tt/present  left out with its misses\n\
                    feqcrit:goals:ci_minutes  tool: signoff counts the queue\n";
        std::fs::write(&pending, text).unwrap();
        let error = guard(&pending, Path::new("signoff"), None).unwrap_err().to_string();
        assert!(error.contains("feqcrit:faults:latch_feedback_length  a signoff check"), "{}", error);
        assert!(error.contains("feqcrit:spec:path_delay_error  an accuracy gate"), "{}", error);
        for key in ["feqcrit-unbuilt", "feqcrit:liberty:tt/present ", "feqcrit:goals"] {
            assert!(!error.contains(key), "{}", error);
        }

        // a garbled row fails before any rule
        std::fs::write(&pending, "feqcrit-unbuilt:table/window  not built yet at all\nfeqcrit:faults\n").unwrap();
        assert!(guard(&pending, Path::new("signoff"), None).unwrap_err().to_string().contains("line 2"));
        std::fs::write(&pending, ":faults:x  a reason of words\n").unwrap();
        assert!(guard(&pending, Path::new("signoff"), None).is_err());
        let _ = std::fs::remove_dir_all(&folder);
    }

    #[test]
    fn the_repository_list_keeps_the_rule() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let rows = read(&root.join("signoff/pending")).unwrap();
        let configurations = configurations(&root.join("signoff")).unwrap();
        let found: Vec<String> = refused_rows(&rows, &configurations).into_iter().map(|refusal| refusal.row.key).collect();
        assert!(found.is_empty(), "{:?}", found);
        assert!(guard(&root.join("signoff/pending"), &root.join("signoff"), None).is_ok());
    }

    #[test]
    fn a_missing_list_fails() {
        let path = std::env::temp_dir().join(format!("feqcrit-no-pending-{}", std::process::id()));
        let error = read(&path).unwrap_err().to_string();
        assert!(error.contains("feqcrit-no-pending"), "{}", error);
        assert!(guard(&path, Path::new("signoff"), None).is_err());
    }

    /// A corner folder with one case of each table: rows at 0.0024277 pF, ratios 1.1 and 2.
    fn tables(name: &str, left_out: &str) -> std::path::PathBuf {
        use crate::sidecar::*;
        let root = std::env::temp_dir().join(format!("feqcrit-guard-{}-{}", name, std::process::id()));
        let folder = root.join("tt");
        let _ = std::fs::remove_dir_all(&root);
        std::fs::create_dir_all(&folder).unwrap();
        let header = |extra: &[(&str, &str)]| -> Vec<(String, String)> {
            let mut lines: Vec<(String, String)> = ["corner", "vdd_v", "tau_rise_ps", "tau_fall_ps", "charge_unit", "load_unit", "time_unit"]
                .iter()
                .map(|key| (key.to_string(), "1".to_string()))
                .collect();
            lines.extend(extra.iter().map(|(key, value)| (key.to_string(), value.to_string())));
            lines
        };
        let qcrit = QcritRow {
            cell: "inv".into(),
            when: "!A".into(),
            node: "Y".into(),
            polarity: "negative".into(),
            load_pf: 0.0024277,
            interpolation: crate::table::Interpolation::Linear,
            qcrit: Qcrit::Charge(12.6),
            note: String::new(),
        };
        let lines = header(&[("left_out", left_out), ("not_sampled", "inv/tt/A/Y/positive")]);
        std::fs::write(folder.join("x.qcrit.csv"), write_qcrit(&lines, &[qcrit])).unwrap();
        let pulse = |ratio: f64, state: PulseState| PulseRow {
            cell: "inv".into(),
            when: "!A".into(),
            node: "Y".into(),
            polarity: "negative".into(),
            load_pf: 0.0024277,
            ratio,
            charge_fc: Some(12.6 * ratio),
            state,
            pw_out_ps: 40.0,
            pw_next_ps: 40.0,
            height_v: 1.0,
            next_extreme_v: 1.5,
        };
        std::fs::write(folder.join("x.pulse.csv"), write_pulse(&header(&[]), &[pulse(1.1, PulseState::Listed), pulse(2.0, PulseState::Pulse)])).unwrap();
        let bf = BroadeningRow {
            cell: "inv".into(),
            when: "!A".into(),
            node: "Y".into(),
            polarity: "negative".into(),
            load_pf: 0.0024277,
            state: PulseState::Pulse,
            bf: 1.0,
            pw_out_max_ps: 40.0,
            pw_next_max_ps: 40.0,
            largest_ratio: 2.0,
        };
        std::fs::write(folder.join("x.broadening.csv"), write_broadening(&header(&[]), &[bf])).unwrap();

        // a flop searched with D at 1, its windows listed, and D at 0 left out by the sample
        let capture = CaptureRow {
            cell: "flop".into(),
            data: 1,
            load_pf: 0.0018294,
            pair: "min".into(),
            previous: "opposite".into(),
            charge_fc: 22.6,
            uncaptured_fc: 22.4,
            nominal_ps: 123.4,
            height_v: 2.47,
            early_ps: -126.0,
            late_ps: -118.0,
            judge_ps: 1162.3,
        };
        let lines = header(&[("left_out", "none"), ("capture_not_sampled", "flop/tt/d0")]);
        std::fs::write(folder.join("x.capture.csv"), write_capture(&lines, &[capture])).unwrap();
        let window = WindowRow { cell: "flop".into(), data: 1, load_pf: 0.0018294, ratio: 1.1, charge_fc: 24.9, pw_d_ps: 130.7, height_v: 2.6, wov_ps: 86.1, spans: 1, early_ps: -149.2, late_ps: -63.2 };
        let lines = header(&[("left_out", "flop/tt/d1/window"), ("ratio_axes", "flop/d1=1.1,2")]);
        std::fs::write(folder.join("x.window.csv"), write_window(&lines, &[window])).unwrap();
        root
    }

    #[test]
    fn a_capture_row_that_names_nothing_left_out_is_stale() {
        let root = tables("capture", "none");
        let pending = root.join("pending");
        let good = "feqcrit-capture:flop/tt/d1/window  missed by six bounds\n\
                    feqcrit-capture:flop/tt/d0/window  left out of a sample\n\
                    feqcrit-capture:flop/ss/d1/capture  a corner with no tables\n";
        std::fs::write(&pending, good).unwrap();
        guard(&pending, Path::new("signoff"), Some(&root)).unwrap();
        for stale in [
            "feqcrit-capture:flop/tt/d1/capture  written and not left out\n",
            "feqcrit-capture:latch/tt/d1/window  no such search\n",
            "feqcrit-capture:flop/tt/d1/window:x  an item the tables never name\n",
        ] {
            std::fs::write(&pending, format!("{}{}", good, stale)).unwrap();
            let error = guard(&pending, Path::new("signoff"), Some(&root)).unwrap_err().to_string();
            assert!(error.contains("name nothing") && error.contains(stale.split_whitespace().next().unwrap()), "{}", error);
        }

        // a capture table with no left_out line, or missing, fails
        std::fs::write(&pending, good).unwrap();
        let text = std::fs::read_to_string(root.join("tt/x.capture.csv")).unwrap().replace("# left_out = none\n", "");
        std::fs::write(root.join("tt/x.capture.csv"), text).unwrap();
        assert!(guard(&pending, Path::new("signoff"), Some(&root)).unwrap_err().to_string().contains("no left_out line"));
        std::fs::remove_file(root.join("tt/x.capture.csv")).unwrap();
        assert!(guard(&pending, Path::new("signoff"), Some(&root)).unwrap_err().to_string().contains("ending .capture.csv"));
    }

    #[test]
    fn the_guard_fails_on_a_row_that_names_nothing_written() {
        let root = tables("stale", "inv/tt/A/Y/positive");
        let pending = root.join("pending");
        let good = "feqcrit-set:inv/tt/!A/Y/negative/pulse/0.0024277/1.1  missed by 1.2 bounds\n\
                    feqcrit-set:inv/tt/A/Y/positive  left out for its misses\n\
                    feqcrit-set:inv/ss/!A/Y/negative/pulse/0.0024277/1.3  a corner with no tables\n";
        std::fs::write(&pending, good).unwrap();
        assert!(guard(&pending, Path::new("signoff"), Some(&root)).is_ok());
        // a ratio that is not written, and a case neither written nor left out
        for stale in ["feqcrit-set:inv/tt/!A/Y/negative/pulse/0.0024277/1.25  missed by 1.2 bounds\n", "feqcrit-set:inv/tt/B/Y/positive  left out for misses\n"] {
            std::fs::write(&pending, format!("{}{}", good, stale)).unwrap();
            let error = guard(&pending, Path::new("signoff"), Some(&root)).unwrap_err().to_string();
            assert!(error.contains("name nothing"), "{}", error);
        }
        // a table missing, or no left_out line
        std::fs::write(&pending, good).unwrap();
        std::fs::remove_file(root.join("tt/x.broadening.csv")).unwrap();
        assert!(guard(&pending, Path::new("signoff"), Some(&root)).is_err());
        let root = tables("no-line", "none");
        let text = std::fs::read_to_string(root.join("tt/x.qcrit.csv")).unwrap().replace("# left_out = none\n", "");
        std::fs::write(root.join("tt/x.qcrit.csv"), text).unwrap();
        std::fs::write(root.join("pending"), "feqcrit-unbuilt:x  a row of words\n").unwrap();
        assert!(guard(&root.join("pending"), Path::new("signoff"), Some(&root)).unwrap_err().to_string().contains("left_out"));
    }

    #[test]
    fn garbled_rows_fail() {
        assert!(parse("feqcrit  no check named here\n").is_err());
        assert!(parse("feqcrit:spec:x short\n").is_err());
    }

    #[test]
    fn left_out_rows_match_by_key() {
        let rows = parse("feqcrit-set:sky130_fd_sc_hd__inv_1/tt/!A/Y/negative  missed by 7% in run x\n").unwrap();
        assert!(left_out(&rows, "sky130_fd_sc_hd__inv_1", "tt", "!A", "Y", "negative"));
        assert!(!left_out(&rows, "sky130_fd_sc_hd__inv_1", "tt", "A", "Y", "positive"));
    }

    #[test]
    fn star_patterns() {
        assert!(matches("feqcrit*", "feqcrit_corners"));
        assert!(matches("*corners", "feqcrit_corners"));
        assert!(matches("a*c*e", "abcde"));
        assert!(!matches("a*c*e", "abcdf"));
        assert!(!matches("feqcrit", "feqcrit_corners"));
    }

    #[test]
    fn a_row_that_lists_nothing_is_stale() {
        let rows = parse(
            "feqcrit-set:inv/tt/!A/Y/negative/pulse/0.0024277/1.5  missed by 1.05 bounds\n\
             feqcrit-set:inv/tt/!A/Y/negative/pulse/0.0024277/1.6  missed by 1.05 bounds\n\
             feqcrit-set:inv/ss/!A/Y/negative/pulse/0.0024277/1.6  missed at another corner\n\
             feqcrit-set:inv/tt/A/*  every row of a case\n",
        )
        .unwrap();
        let items = vec!["inv/tt/!A/Y/negative/pulse/0.0024277/1.5".to_string(), "inv/tt/A/Y/positive".to_string()];
        let found: Vec<&str> = stale(&rows, "tt", &items, &[]).iter().map(|row| row.key.as_str()).collect();
        assert_eq!(found, vec!["feqcrit-set:inv/tt/!A/Y/negative/pulse/0.0024277/1.6"]);
        assert!(stale(&rows, "tt", &[], &[]).len() == 3);

        // a row of a case that the sample did not build is not stale, and only that case's
        let unsampled = vec!["inv/tt/!A/Y/negative".to_string()];
        assert!(stale(&rows, "tt", &[], &unsampled).len() == 1);
        let other = vec!["inv/tt/!A/Y/positive".to_string()];
        assert!(stale(&rows, "tt", &[], &other).len() == 3);
    }


    #[test]
    fn a_listed_window_names_one_cell_corner_and_data_value() {
        let rows = parse("feqcrit-capture:latch/tt/d1/window  missed by six bounds\nfeqcrit-set:latch/tt/d0/window  another kind of row\n").unwrap();
        assert!(capture_left_out(&rows, "latch", "tt", 1, "window"));
        assert!(!capture_left_out(&rows, "latch", "tt", 1, "capture"));
        assert!(!capture_left_out(&rows, "latch", "tt", 0, "window"));
        assert!(!capture_left_out(&rows, "latch", "ss", 1, "window"));
        assert!(!capture_left_out(&rows, "flop", "tt", 1, "window"));
    }

}
