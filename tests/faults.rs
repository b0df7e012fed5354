// The polarity_swapped fault in a built copy: the exchange it plants holds whatever the number of rows a load.

use std::path::Path;
use std::process::Command;

fn copy(from: &Path, to: &Path) {
    if from.is_dir() {
        std::fs::create_dir_all(to).unwrap();
        for entry in std::fs::read_dir(from).unwrap() {
            let entry = entry.unwrap();
            copy(&entry.path(), &to.join(entry.file_name()));
        }
    } else {
        std::fs::copy(from, to).unwrap();
    }
}

#[test]
fn polarity_swapped_exchanges_once_at_each_load() {
    let root = Path::new("target/fault-copies");
    let tree = root.join("polarity_swapped");
    let _ = std::fs::remove_dir_all(&tree);
    for part in ["src", "decks", "Cargo.toml", "Cargo.lock", "feqcrit.toml"] {
        copy(Path::new(part), &tree.join(part));
    }
    let patch = std::fs::canonicalize("tests/faults/polarity_swapped.patch").unwrap();
    let status = Command::new("patch").args(["-p1", "--silent", "-i"]).arg(&patch).current_dir(&tree).status().unwrap();
    assert!(status.success(), "the patch does not apply");

    // the check goes into the patched module, where the exchange is visible
    let check = std::fs::read_to_string("tests/cases/polarity_exchange.rs").unwrap();
    let flow = tree.join("src/flow.rs");
    let text = std::fs::read_to_string(&flow).unwrap();
    std::fs::write(&flow, format!("{}\n{}", text, check)).unwrap();

    let target = std::fs::canonicalize(root).unwrap().join("target");
    let output = Command::new(env!("CARGO"))
        .args(["test", "--offline", "--locked", "--lib", "exchange_check"])
        .env("CARGO_TARGET_DIR", &target)
        .current_dir(&tree)
        .output()
        .unwrap();
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "{}", log);
    assert!(log.contains("1 passed"), "{}", log);
}
