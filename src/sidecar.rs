use std::collections::BTreeMap;
use std::fmt::Write;

use crate::config::{Config, Corner};
use crate::error::{fail, Error, Result};
use crate::table::Interpolation;

/// One row of the critical-charge table.
#[derive(Debug, Clone, PartialEq)]
pub struct QcritRow {
    pub cell: String,
    pub when: String,
    pub node: String,
    pub polarity: String,
    pub load_pf: f64,
    pub interpolation: Interpolation,
    pub qcrit: Qcrit,
    pub note: String,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Qcrit {
    /// a charge seen to upset, in fC
    Charge(f64),
    /// logically masked by the DC test
    Masked,
    /// no upset up to the bracket's limit at this load
    NoUpset,
}

impl Qcrit {
    pub fn charge(self) -> Option<f64> {
        match self {
            Qcrit::Charge(charge) => Some(charge),
            _ => None,
        }
    }
}

pub const QCRIT_COLUMNS: &str = "cell,when,node,polarity,load_pf,interpolation,qcrit_fc,note";

pub fn header(config: &Config, corner: &Corner, what: &str, command: &str) -> Vec<(String, String)> {
    let strike = &config.strike;
    vec![
        ("table".into(), what.into()),
        ("corner".into(), corner.liberty_name.clone()),
        ("vdd_v".into(), corner.vdd.to_string()),
        ("temp_c".into(), corner.temp.to_string()),
        ("models".into(), format!("{} combined library section {}", config.library.kit, corner.process)),
        ("netlist".into(), format!("{}/CELL.spice from signoff extract (C-extracted layout)", config.library.extracted)),
        ("tau_rise_ps".into(), strike.tau_rise_ps.to_string()),
        ("tau_fall_ps".into(), strike.tau_fall_ps.to_string()),
        ("strike".into(), "EXP current source from ground into the node with ipeak = Q / (tau_fall - tau_rise)".into()),
        ("upset".into(), "the output moves by more than vdd/2 from its quiescent level".into()),
        ("load".into(), "total capacitance on the struck output net with the next stage's input".into()),
        ("interpolation_linear".into(), "qcrit is linear in load between two neighbouring rows of a case".into()),
        ("interpolation_log".into(), "ln(qcrit) is linear in load between two neighbouring rows of a case".into()),
        ("none".into(), "no upset up to the charge in the note; between a charge and none the critical charge is at least the lower row's charge".into()),
        ("charge_unit".into(), "fC".into()),
        ("load_unit".into(), "pF".into()),
        ("seed".into(), config.seeds.spice.to_string()),
        ("command".into(), command.into()),
    ]
}

pub fn write_qcrit(header: &[(String, String)], rows: &[QcritRow]) -> String {
    let mut out = String::new();
    for (key, value) in header {
        let _ = writeln!(out, "# {} = {}", key, value);
    }
    let _ = writeln!(out, "{}", QCRIT_COLUMNS);
    for row in rows {
        let value = match row.qcrit {
            Qcrit::Charge(charge) => format!("{:.6}", charge),
            Qcrit::Masked => "masked".into(),
            Qcrit::NoUpset => "none".into(),
        };
        let _ = writeln!(
            out,
            "{},{},{},{},{:.7},{},{},{}",
            row.cell,
            row.when,
            row.node,
            row.polarity,
            row.load_pf,
            row.interpolation.name(),
            value,
            row.note
        );
    }
    out
}

pub struct Sidecar<R> {
    pub header: BTreeMap<String, String>,
    pub rows: Vec<R>,
}

pub fn read_qcrit(text: &str) -> Result<Sidecar<QcritRow>> {
    let mut header = BTreeMap::new();
    let mut lines = text.lines().enumerate();
    let mut columns = None;
    for (number, line) in lines.by_ref() {
        if let Some(rest) = line.strip_prefix('#') {
            let Some((key, value)) = rest.split_once('=') else {
                return fail(format!("line {}: a header line is not `# key = value`", number + 1));
            };
            header.insert(key.trim().to_string(), value.trim().to_string());
        } else {
            columns = Some(line);
            break;
        }
    }
    if columns != Some(QCRIT_COLUMNS) {
        return fail(format!("the columns are not {}", QCRIT_COLUMNS));
    }
    for key in ["corner", "vdd_v", "tau_rise_ps", "tau_fall_ps", "charge_unit", "load_unit"] {
        if !header.contains_key(key) {
            return fail(format!("the header has no {}", key));
        }
    }
    let mut rows = Vec::new();
    for (number, line) in lines {
        let fields: Vec<&str> = line.split(',').collect();
        let [cell, when, node, polarity, load, interpolation, value, note] = fields.as_slice() else {
            return fail(format!("line {}: {} fields, not 8", number + 1, fields.len()));
        };
        let interpolation = Interpolation::parse(interpolation).map_err(|error| Error(format!("line {}: {}", number + 1, error)))?;
        let bad = |what: &str| Error(format!("line {}: {} is not a number", number + 1, what));
        let load_pf: f64 = load.parse().map_err(|_| bad(load))?;
        let qcrit = match *value {
            "masked" => Qcrit::Masked,
            "none" => Qcrit::NoUpset,
            text => Qcrit::Charge(text.parse::<f64>().map_err(|_| bad(text))?),
        };
        if !load_pf.is_finite() || load_pf <= 0.0 || qcrit.charge().is_some_and(|q| !q.is_finite() || q <= 0.0) {
            return fail(format!("line {}: a load or charge is not positive", number + 1));
        }
        rows.push(QcritRow {
            cell: cell.to_string(),
            when: when.to_string(),
            node: node.to_string(),
            polarity: polarity.to_string(),
            load_pf,
            interpolation,
            qcrit,
            note: note.to_string(),
        });
    }
    if rows.is_empty() {
        return fail("the table has no rows");
    }
    Ok(Sidecar { header, rows })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample() -> String {
        let header = vec![
            ("corner".to_string(), "tt_025C_1v80".to_string()),
            ("vdd_v".into(), "1.8".into()),
            ("tau_rise_ps".into(), "5".into()),
            ("tau_fall_ps".into(), "50".into()),
            ("interpolation_linear".into(), "qcrit is linear in load between two neighbouring rows of a case".into()),
        ("interpolation_log".into(), "ln(qcrit) is linear in load between two neighbouring rows of a case".into()),
        ("none".into(), "no upset up to the charge in the note; between a charge and none the critical charge is at least the lower row's charge".into()),
        ("charge_unit".into(), "fC".into()),
            ("load_unit".into(), "pF".into()),
        ];
        let rows = vec![
            QcritRow {
                cell: "c".into(),
                when: "A&!SLEEP".into(),
                node: "X".into(),
                polarity: "negative".into(),
                load_pf: 0.0036,
                interpolation: Interpolation::Linear,
                qcrit: Qcrit::Charge(10.5),
                note: String::new(),
            },
            QcritRow {
                cell: "c".into(),
                when: "!A&SLEEP".into(),
                node: "a_150_297".into(),
                polarity: "positive".into(),
                load_pf: 0.0036,
                interpolation: Interpolation::Log,
                qcrit: Qcrit::Masked,
                note: "forced".into(),
            },
        ];
        write_qcrit(&header, &rows)
    }

    #[test]
    fn round_trip() {
        let table = read_qcrit(&sample()).unwrap();
        assert_eq!(table.rows.len(), 2);
        assert_eq!(table.rows[0].qcrit, Qcrit::Charge(10.5));
        assert_eq!(table.rows[1].qcrit, Qcrit::Masked);
        assert_eq!(table.rows[0].interpolation, Interpolation::Linear);
        assert_eq!(table.rows[1].interpolation, Interpolation::Log);
        assert_eq!(table.header["tau_fall_ps"], "50");
    }

    #[test]
    fn the_header_says_how_to_read_between_rows() {
        let config = Config::parse(include_str!("../feqcrit.toml")).unwrap();
        let lines = header(&config, config.corner("tt").unwrap(), "critical charge", "feqcrit characterize");
        let keys: Vec<&str> = lines.iter().map(|(key, _)| key.as_str()).collect();
        for key in ["interpolation_linear", "interpolation_log", "none", "tau_rise_ps", "tau_fall_ps", "upset", "load"] {
            assert!(keys.contains(&key), "{}", key);
        }
        let none = &lines.iter().find(|(key, _)| key == "none").unwrap().1;
        assert!(none.contains("at least the lower row's charge"), "{}", none);
    }

    #[test]
    fn garbled_tables_fail() {
        let text = sample();
        assert!(read_qcrit(&text.replace("10.500000", "ten")).is_err());
        assert!(read_qcrit(&text.replace(",negative,", ",negative")).is_err());
        assert!(read_qcrit(&text.replace("# tau_fall_ps = 50\n", "")).is_err());
        assert!(read_qcrit(&text.replace("qcrit_fc", "charge")).is_err());
        assert!(read_qcrit(&text.replace("10.500000", "nan")).is_err());
        assert!(read_qcrit(&text.replace(",linear,", ",cubic,")).is_err());
        assert!(read_qcrit(&text.replace(",linear,", ",")).is_err());
        let header_only: String = text.lines().take_while(|line| !line.starts_with("c,")).map(|l| format!("{}\n", l)).collect();
        assert!(read_qcrit(&header_only).is_err());
        assert!(read_qcrit("").is_err());
    }
}
