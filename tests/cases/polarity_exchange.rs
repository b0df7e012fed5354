#[cfg(test)]
mod exchange_check {
    use super::*;
    use crate::sidecar::{Qcrit, QcritRow};
    use crate::table::Interpolation;

    fn row(when: &str, node: &str, polarity: &str, load_pf: f64, charge: f64) -> QcritRow {
        QcritRow {
            cell: "sky130_fd_sc_hd__lpflow_inputiso1p_1".into(),
            when: when.into(),
            node: node.into(),
            polarity: polarity.into(),
            load_pf,
            interpolation: Interpolation::Linear,
            qcrit: Qcrit::Charge(charge),
            note: String::new(),
        }
    }

    #[test]
    fn the_two_rows_are_exchanged_once_at_each_load() {
        // two, three and four rows at each load, so an exchange made once a row would undo itself
        for others in 0..3 {
            let mut rows = Vec::new();
            for load in [0.0024277, 0.0032805, 0.141215] {
                rows.push(row("A&!SLEEP", "X", "negative", load, 14.0));
                rows.push(row("!A&!SLEEP", "X", "positive", load, 27.0));
                for other in 0..others {
                    rows.push(row("A&SLEEP", "a_68_297", "positive", load, 33.0 + other as f64));
                }
            }
            exchange_polarity_rows(&mut rows);
            for row in &rows {
                let expected = match (row.when.as_str(), row.node.as_str()) {
                    ("A&!SLEEP", "X") => 27.0,
                    ("!A&!SLEEP", "X") => 14.0,
                    _ => continue,
                };
                assert_eq!(row.qcrit, Qcrit::Charge(expected), "{} other rows at {} pF", others, row.load_pf);
            }
        }
    }
}
