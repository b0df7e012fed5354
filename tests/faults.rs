// The polarity_swapped fault in a built copy: the exchange it plants holds whatever the number of rows a load.

mod common;
use common::*;

#[test]
fn polarity_swapped_exchanges_once_at_each_load() {
    let tree = patched_copy("polarity_swapped", "tests/faults/polarity_swapped.patch");

    // the check goes into the patched module, where the exchange is visible
    check_in_copy(&tree, "src/stage/tables.rs", "tests/cases/polarity_exchange.rs", "exchange_check", &[]);
}
