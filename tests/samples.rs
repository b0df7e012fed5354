// The committed critical-charge table, which signoff's rebuilt check holds equal to the one each run builds.

use feqcrit::sidecar::{read_qcrit, Qcrit};
use feqcrit::table::Interpolation;

#[test]
fn every_case_starts_at_the_next_stage_input_alone() {
    let table = read_qcrit(&std::fs::read_to_string("doc/samples/feqcrit_tt.qcrit.csv").unwrap()).unwrap();
    let liberty = std::fs::read_to_string("doc/samples/feqcrit_tt.lib").unwrap();
    let next_input = feqcrit::playback::liberty_capacitance(&liberty, "sky130_fd_sc_hd__inv_1", "A").unwrap();
    let mut cases: Vec<(String, String, String, String)> = Vec::new();
    for row in &table.rows {
        let case = (row.cell.clone(), row.when.clone(), row.node.clone(), row.polarity.clone());
        if !cases.contains(&case) {
            cases.push(case);
        }
    }
    assert!(cases.len() >= 12, "{} cases", cases.len());
    for (cell, when, node, polarity) in &cases {
        let rows: Vec<_> = table.rows.iter().filter(|row| &row.cell == cell && &row.when == when && &row.node == node && &row.polarity == polarity).collect();
        let lightest = rows.iter().map(|row| row.load_pf).fold(f64::INFINITY, f64::min);
        // the Liberty gives the capacitance to 1e-6 pF
        assert!((lightest - next_input).abs() < 1e-6, "{} {}/{}/{}: first load {} pF, next stage {} pF", cell, when, node, polarity, lightest, next_input);
        let expected = if ["X", "Y", "Q"].contains(&node.as_str()) { Interpolation::Linear } else { Interpolation::Log };
        assert!(rows.iter().all(|row| row.interpolation == expected), "{} {}/{}/{}", cell, when, node, polarity);
    }
    let inner = table.rows.iter().filter(|row| row.node == "a_68_297" && matches!(row.qcrit, Qcrit::Charge(_))).count();
    assert!(inner > 0, "no inner-node charge in the table");
}

#[test]
fn both_stored_values_of_the_latch_are_rows_of_their_own() {
    let table = read_qcrit(&std::fs::read_to_string("doc/samples/feqcrit_tt.qcrit.csv").unwrap()).unwrap();
    let latch = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
    for when in ["!D&!SLEEP_B&!Q", "!D&!SLEEP_B&Q"] {
        let charges = table.rows.iter().filter(|row| row.cell == latch && row.when == when && matches!(row.qcrit, Qcrit::Charge(_))).count();
        assert!(charges >= 2, "{}: {} charges", when, charges);
    }
}
