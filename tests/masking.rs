// The DC masking test on lpflow_isobufsrc_4: with SLEEP = 1 the output is held low whatever a_419_21
// does, so its case is masked and never bisected, while with SLEEP = 0 the same node upsets X.

mod common;
use common::*;

const ISOBUF: &str = "sky130_fd_sc_hd__lpflow_isobufsrc_4";

#[test]
fn a_419_21_is_masked_while_sleep_holds_the_output() {
    let config = config("", &[]);
    let header = header(&config);
    let folder = scratch("masking-isobuf");
    let cell = kit_cell(&config, ISOBUF);
    let cases = cases(&config, &cell, &header, &folder);
    for when in ["!A&SLEEP", "A&SLEEP"] {
        let masked: Vec<_> = cases.iter().filter(|case| case.when == when && case.node == "a_419_21").collect();
        assert!(!masked.is_empty(), "no a_419_21 case with {}", when);
        for case in masked {
            let reason = case.masked.as_deref().unwrap_or_else(|| panic!("{} is not masked", case.key()));
            // forced past the rail by the clamp's 0.7 V, X stays low
            assert!(reason.contains("forced to") && reason.contains("leaves X at 0.0"), "{}", reason);
        }
    }
    for when in ["!A&!SLEEP", "A&!SLEEP"] {
        let open: Vec<_> = cases.iter().filter(|case| case.when == when && case.node == "a_419_21").collect();
        assert!(!open.is_empty() && open.iter().all(|case| case.masked.is_none()), "{}: {:?}", when, open);
    }
}
