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
    let item = format!("{}/{}/{}/{}/{}", cell, corner, when, node, polarity);
    rows.iter().any(|row| row.name == "feqcrit-set" && matches(&format!("{}{}", row.check, suffix(&row.item)), &item))
}

fn suffix(item: &str) -> String {
    if item.is_empty() { String::new() } else { format!(":{}", item) }
}

/// Checks whose misses are accuracy gates: they never stand on the list.
const ACCURACY_CHECKS: &[&str] = &["arcs", "reference", "spec"];

/// Rows that hold an accuracy gate open: arcs, reference or any [[spec]] row of a signoff configuration
/// (playback and timed paths), including rows that reach one through *.
pub fn accuracy_rows(rows: &[Row], configurations: &[String]) -> Vec<Row> {
    rows.iter()
        .filter(|row| configurations.iter().any(|name| matches(&row.name, name)))
        .filter(|row| ACCURACY_CHECKS.iter().any(|check| matches(&row.check, check)))
        .cloned()
        .collect()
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

/// Print the open items and fail when an accuracy gate stands among them.
pub fn guard(pending: &Path, folder: &Path) -> Result<()> {
    let rows = read(pending)?;
    println!("{} ({} rows):", pending.display(), rows.len());
    for row in &rows {
        println!("  {:<60} {}", row.key, row.reason);
    }
    let found = accuracy_rows(&rows, &configurations(folder)?);
    if !found.is_empty() {
        let keys: Vec<&str> = found.iter().map(|row| row.key.as_str()).collect();
        return fail(format!("accuracy gates may not stand on {}: {}", pending.display(), keys.join(", ")));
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
    fn accuracy_rows_are_found() {
        let text = "\
# open items
feqcrit-unbuilt:pulse  the pulse tables come with the next issue
feqcrit:liberty:sky130_fd_sc_hd__inv_1/tt/present  left out with its error of 7%
feqcrit:spec:path_delay_error  the mapped path misses by 15%
";
        let rows = parse(text).unwrap();
        let found = accuracy_rows(&rows, &configs());
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].key, "feqcrit:spec:path_delay_error");
    }

    #[test]
    fn each_accuracy_check_and_wildcards_are_caught() {
        for key in [
            "feqcrit:arcs:sky130_fd_sc_hd__inv_1",
            "feqcrit:reference:tt",
            "feqcrit:spec:qcrit_ratio_inv_1",
            "feqcrit_corners:spec:qcrit_ratio_inv_1",
            "feqcrit*:spec:qcrit_ratio_inv_1",
            "feqcrit:*",
            "feqcrit:sp*",
        ] {
            let rows = parse(&format!("{}  a reason of words\n", key)).unwrap();
            assert_eq!(accuracy_rows(&rows, &configs()).len(), 1, "{}", key);
        }
        for key in ["feqcrit-set:inv_1/tt/A/Y/positive", "other:spec:x", "feqcrit:liberty:tt/present"] {
            let rows = parse(&format!("{}  a reason of words\n", key)).unwrap();
            assert!(accuracy_rows(&rows, &configs()).is_empty(), "{}", key);
        }
    }

    #[test]
    fn a_missing_list_fails() {
        let path = std::env::temp_dir().join(format!("feqcrit-no-pending-{}", std::process::id()));
        let error = read(&path).unwrap_err().to_string();
        assert!(error.contains("feqcrit-no-pending"), "{}", error);
        assert!(guard(&path, Path::new("signoff")).is_err());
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
}
