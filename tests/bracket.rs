// The critical-charge bench starts its bisection at the table's charge; the fresh charge must not depend on it

mod common;
use common::*;

use std::path::Path;
use std::process::Command;

const CASE: &str = "sky130_fd_sc_hd__inv_1,!A,Y,negative,";

/// A playback of inv_1's (!A, Y, negative) between its first two rows, with the table's charges scaled by
/// `scale`; gives the worst ratio and the fresh charge in fC.
fn replay(name: &str, scale: f64) -> (f64, f64) {
    let folder = std::fs::canonicalize(scratch(&format!("bracket/{}", name))).unwrap();
    let config_text = std::fs::read_to_string("feqcrit.toml").unwrap();
    assert!(config_text.contains("out = \"build/lib\""));
    std::fs::write(folder.join("feqcrit.toml"), config_text.replace("out = \"build/lib\"", "out = \"lib\"")).unwrap();

    // the committed sample's header and the case's first two rows
    let sample = std::fs::read_to_string("doc/samples/feqcrit_tt.qcrit.csv").unwrap();
    let mut table = String::new();
    let mut rows = 0;
    for line in sample.lines() {
        if line.starts_with('#') || line.starts_with("cell,") {
            table.push_str(line);
            table.push('\n');
        } else if line.starts_with(CASE) && rows < 2 {
            let fields: Vec<&str> = line.split(',').collect();
            let charge: f64 = fields[6].parse().unwrap();
            let scaled = format!("{:.6}", charge * scale);
            let mut changed: Vec<&str> = fields.clone();
            changed[6] = &scaled;
            table.push_str(&changed.join(","));
            table.push('\n');
            rows += 1;
        }
    }
    assert_eq!(rows, 2, "the sample has no two rows of {}", CASE);
    let out = folder.join("lib/tt");
    std::fs::create_dir_all(&out).unwrap();
    std::fs::write(out.join("feqcrit_tt.qcrit.csv"), table).unwrap();
    std::fs::copy("doc/samples/feqcrit_tt.lib", out.join("feqcrit_tt.lib")).unwrap();

    // what signoff hands a bench
    let config = common::config("", &[]);
    std::fs::write(folder.join("header.spice"), header(&config)).unwrap();
    std::fs::write(folder.join("netlist.spice"), fixture(INV)).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_feqcrit"))
        .args(["playback", "feqcrit.toml", "--cell", INV, "--tables", "qcrit", "--corner", "tt"])
        .current_dir(&folder)
        .env("SIGNOFF_HEADER", folder.join("header.spice"))
        .env("SIGNOFF_NETLIST", folder.join("netlist.spice"))
        .env("SIGNOFF_DIR", folder.join("signoff"))
        .env("SIGNOFF_VDD", "1.8")
        .output()
        .unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    assert!(output.status.success(), "{}\n{}", stdout, String::from_utf8_lossy(&output.stderr));
    let ratio: f64 = stdout
        .lines()
        .find_map(|line| line.strip_prefix("qcrit_worst_ratio = "))
        .unwrap_or_else(|| panic!("no qcrit_worst_ratio in\n{}", stdout))
        .parse()
        .unwrap();
    (ratio, fresh(&folder.join("signoff/playback/points.txt")))
}

fn fresh(points: &Path) -> f64 {
    let text = std::fs::read_to_string(points).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(lines.len(), 1, "{}", text);
    let (_, after) = lines[0].split_once(" fresh ").unwrap_or_else(|| panic!("no fresh charge in {}", lines[0]));
    after.strip_suffix(" fC").unwrap_or_else(|| panic!("not a charge: {}", after)).parse().unwrap()
}

#[test]
fn the_fresh_charge_does_not_depend_on_where_the_bracket_starts() {
    // the table's own charges, 30% above them (both ends of the bracket upset, so it is halved down from
    // zero) and 30% below (neither end upsets, so it doubles upward)
    let (ratio, own) = replay("own", 1.0);
    let (high_ratio, from_high) = replay("high", 1.3);
    let (low_ratio, from_low) = replay("low", 0.7);
    eprintln!("fresh {} fC ({}), {} fC ({}), {} fC ({})", own, ratio, from_high, high_ratio, from_low, low_ratio);
    assert!(ratio < 1.0, "the table's own charge misses: {}", ratio);
    for other in [from_high, from_low] {
        assert!((other - own).abs() <= 0.005 * own, "{} fC against {} fC", other, own);
    }
    // a table 30% off misses by about six times the 5% bound, either way
    for off in [high_ratio, low_ratio] {
        assert!(off > 4.0 && off < 8.0, "{}", off);
    }
}
