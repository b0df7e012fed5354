// Writes the latch netlist as the patched Subckt::read gives it, for tests/latch.rs.
#[cfg(test)]
mod feedback_read {
    use super::*;

    #[test]
    fn the_latch_netlist_is_written_as_read() {
        let from = std::env::var("FEQCRIT_NETLIST").unwrap();
        let to = std::env::var("FEQCRIT_READ_NETLIST").unwrap();
        let latch = Subckt::read(Path::new(&from), "sky130_fd_sc_hd__lpflow_inputisolatch_1").unwrap();
        std::fs::write(&to, latch.text()).unwrap();
    }
}
