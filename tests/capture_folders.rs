// Capture run folders through the job runner, and playback's fresh search, on the fixture netlists.

mod common;
use common::*;

use std::path::PathBuf;

use feqcrit::set::capture::{self, Previous, Search};
use feqcrit::set::window::Limits;

const FLOP: &str = "sky130_fd_sc_hd__dfxtp_1";
const LATCH: &str = "sky130_fd_sc_hd__lpflow_inputisolatch_1";
const PIN_PF: f64 = 0.0018294;

/// dfxtp_1 with D at 1 at the D pin's load, the least captured charge alone, with a coarse sweep.
fn flop_search() -> Search {
    Search {
        vdd: 1.8,
        data: true,
        clock: "clk".into(),
        data_net: "d".into(),
        out: "q".into(),
        rising: true,
        flop: true,
        ramp: 20e-12 / 0.6,
        delay: 290.57e-12,
        judge_delays: 4.0,
        tau_rise: 5e-12,
        tau_fall: 50e-12,
        start_charge: PIN_PF * 1e-12 * 1.8,
        doublings: 8,
        ratios: Vec::new(),
        limits: Limits { resolution: 1e-12, sweep_steps: 16, edge_steps: 16, charge_tolerance: 0.1, charge_steps: 12, scan_limit: 400, scan_step: 4e-12 },
        tmax: 2e-12,
    }
}

/// A written capture folder of `cell` with `extra` farads added on D.
fn folder(name: &str, cell: &str, search: &Search, extra: f64) -> PathBuf {
    let config = config("", &[]);
    let corner = config.corner("tt").unwrap();
    let (dut, driver) = (kit_cell(&config, cell), kit_cell(&config, INV));
    let folder = scratch(name);
    let run = capture::job(&dut, &driver, corner, search, PIN_PF * 1e-12 + extra, extra, 0.5e-15, &header(&config), &folder).unwrap();
    run.write().unwrap();
    folder
}

fn error(folder: &PathBuf) -> String {
    feqcrit::jobs::run_folder(folder).unwrap_err().to_string()
}

#[test]
fn d_not_back_within_the_stop_time_doublings_fails() {
    // 10 pF on the latch's D: a 5 pC strike pulls D past ground, and inv_1 needs tens of ns to bring it
    // back, about a hundred tau_fall, past the three doublings of a stop time of ten tau_fall
    let search = Search { clock: "sleep_b".into(), rising: false, flop: false, start_charge: 5e-12, doublings: 0, ..flop_search() };
    let text = error(&folder("capture-not-back", LATCH, &search, 10e-12));
    assert!(text.contains("not back within 0.1 of vdd") && text.contains("3 stop-time doublings"), "{}", text);
}

#[test]
fn a_capture_needs_its_charge_doublings() {
    // from a hundredth of C vdd, ten doublings reach a pulse wide enough to sweep and capture, nine do not
    let start = PIN_PF * 1e-12 * 1.8 * 0.01;
    let none = Search { start_charge: start, doublings: 0, ..flop_search() };
    let text = error(&folder("capture-no-doubling", FLOP, &none, 0.0));
    assert!(text.contains("no strike up to") && text.contains("(0 doublings"), "{}", text);

    let nine = Search { start_charge: start, doublings: 9, ..flop_search() };
    let text = error(&folder("capture-nine-doublings", FLOP, &nine, 0.0));
    assert!(text.contains("(9 doublings"), "{}", text);

    let ten = Search { start_charge: start, doublings: 10, ..flop_search() };
    let found = feqcrit::jobs::run_folder(&folder("capture-ten-doublings", FLOP, &ten, 0.0)).unwrap();
    let read = capture::read(&ten, &found).unwrap();
    println!("ten doublings: least captured charge {:.3} fC, q_sweep {:.3} fC", read.least * 1e15, found["q_sweep"] * 1e15);
    assert!((found["q_sweep"] / (start * 1024.0) - 1.0).abs() < 1e-6);
    assert_eq!(read.previous, Previous::Opposite);
}

#[test]
fn a_clock_at_its_active_level_from_the_start_fails() {
    // a 1.8 V source in series with the clock's warm-up source holds CLK high from the first moment
    let search = flop_search();
    let folder = folder("capture-clock-high", FLOP, &search, 0.0);
    let deck_path = folder.join("deck.sp");
    let deck = std::fs::read_to_string(&deck_path).unwrap();
    let warm = "v_warm warm 0 pulse(0 0 0 1p 1p 1 2)";
    assert!(deck.contains(warm), "{}", deck);
    std::fs::write(&deck_path, deck.replace(warm, "v_warm warm high pulse(0 0 0 1p 1p 1 2)\nv_high high 0 1.8")).unwrap();
    let text = error(&folder);
    assert!(text.contains("starts with the clock at 1.800 V, not inactive at 0 V"), "{}", text);
}

#[test]
fn playback_replays_a_least_charge_between_the_sample_rows() {
    // one third between the sample's two loads with D at 1, as the capture bench replays it, on the
    // fixture netlists in place of signoff's extraction
    let text = std::fs::read_to_string("doc/samples/feqcrit_tt.capture.csv").unwrap();
    let table = feqcrit::sidecar::read_capture(&text).unwrap();
    let rows: Vec<_> = table.rows.iter().filter(|row| row.cell == FLOP && row.data == 1).collect();
    let (low, high) = (rows[0], rows[1]);
    let share = 1.0 / 3.0;
    let point = feqcrit::playback::capture::Point {
        data: 1,
        load_pf: low.load_pf + (high.load_pf - low.load_pf) * share,
        least_fc: low.charge_fc + (high.charge_fc - low.charge_fc) * share,
        least_span_ps: (low.early_ps + (high.early_ps - low.early_ps) * share, low.late_ps + (high.late_ps - low.late_ps) * share),
        nominal_ps: low.nominal_ps + (high.nominal_ps - low.nominal_ps) * share,
        judge_ps: low.judge_ps,
        windows: Vec::new(),
        previous: vec![Previous::parse(&low.previous).unwrap()],
    };
    let config = config("", &[("sweep_steps = 64", "sweep_steps = 16")]);
    let folder = std::fs::canonicalize(scratch("capture-playback")).unwrap();
    std::fs::write(folder.join("header.spice"), header(&config)).unwrap();
    std::fs::write(folder.join("cells.spice"), format!("{}\n{}", fixture(INV), fixture(FLOP))).unwrap();
    let env = feqcrit::ngspice::Bench { header: folder.join("header.spice"), netlist: folder.join("cells.spice"), folder: folder.join("runs"), vdd: 1.8 };
    let netlist = format!("{}\n{}", fixture(INV), fixture(FLOP));
    let cell = feqcrit::netlist::Subckt::parse(&netlist, FLOP).unwrap();
    let driver = feqcrit::netlist::Subckt::parse(&netlist, INV).unwrap();
    let search = |point: &feqcrit::playback::capture::Point, header: &std::collections::BTreeMap<String, String>| {
        feqcrit::playback::capture::search(&env, &config, &cell, &driver, ("D", "CLK", "Q"), true, true, PIN_PF, header, point, &folder.join("runs"))
    };
    let found = search(&point, &table.header).unwrap();
    let charge = feqcrit::table::ratio(point.least_fc, found.least_fc, config.qcrit.bound_pct, config.qcrit.bound_fc);
    let width = feqcrit::table::ratio(point.nominal_ps, found.nominal_ps, config.capture.bound_pct, config.capture.bound_ps);
    println!("at {:.7} pF: least charge {:.4} fC against {:.4} fC ({:.3} of the bound), width {:.3} ps against {:.3} ps ({:.3}), {} runs", point.load_pf, found.least_fc, point.least_fc, charge, found.nominal_ps, point.nominal_ps, width, found.runs);
    assert!(charge <= 1.0 && width <= 1.0);

    // a load below the D pin, a header without the judging rule, and a flop's point with no previous value
    let below = feqcrit::playback::capture::Point { load_pf: 0.5 * PIN_PF, ..point.clone() };
    assert!(search(&below, &table.header).unwrap_err().to_string().contains("below the D pin"));
    let mut garbled = table.header.clone();
    garbled.remove("judge_delays");
    assert!(search(&point, &garbled).unwrap_err().to_string().contains("no number judge_delays"));
    let transparent = feqcrit::playback::capture::Point { previous: vec![Previous::Transparent], ..point.clone() };
    assert!(search(&transparent, &table.header).unwrap_err().to_string().contains("no previous value for a flop"));
}
