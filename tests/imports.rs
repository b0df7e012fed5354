// The crate's modules import each other without a circle, so the lowest ones (error, logic, table) build alone.

use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// Top-level module of a source file: src/set/qcrit.rs belongs to set.
fn module_of(path: &Path) -> Option<String> {
    let relative = path.strip_prefix("src").ok()?;
    let first = relative.components().next()?.as_os_str().to_str()?.to_string();
    let name = first.trim_end_matches(".rs").to_string();
    if name == "main" || name == "lib" {
        None
    } else {
        Some(name)
    }
}

/// Modules named as `crate::NAME` in a source text, its own aside.
fn imports(text: &str, own: &str) -> BTreeSet<String> {
    let mut found = BTreeSet::new();
    for (at, _) in text.match_indices("crate::") {
        let rest = &text[at + "crate::".len()..];
        let name: String = rest.chars().take_while(|c| c.is_alphanumeric() || *c == '_').collect();
        if !name.is_empty() && name != own {
            found.insert(name);
        }
    }
    found
}

fn graph(folder: &Path, edges: &mut BTreeMap<String, BTreeSet<String>>) {
    for entry in std::fs::read_dir(folder).unwrap() {
        let path = entry.unwrap().path();
        if path.is_dir() {
            graph(&path, edges);
        } else if path.extension().is_some_and(|extension| extension == "rs") {
            let Some(module) = module_of(&path) else { continue };
            let text = std::fs::read_to_string(&path).unwrap();
            edges.entry(module.clone()).or_default().extend(imports(&text, &module));
        }
    }
}

/// A path of modules that leads back to its start, if any.
fn circle(edges: &BTreeMap<String, BTreeSet<String>>) -> Option<Vec<String>> {
    fn visit(
        node: &str,
        edges: &BTreeMap<String, BTreeSet<String>>,
        path: &mut Vec<String>,
        done: &mut BTreeSet<String>,
    ) -> Option<Vec<String>> {
        if let Some(at) = path.iter().position(|seen| seen == node) {
            let mut found = path[at..].to_vec();
            found.push(node.to_string());
            return Some(found);
        }
        if done.contains(node) {
            return None;
        }
        path.push(node.to_string());
        for next in edges.get(node).into_iter().flatten() {
            if let Some(found) = visit(next, edges, path, done) {
                return Some(found);
            }
        }
        path.pop();
        done.insert(node.to_string());
        None
    }
    let mut done = BTreeSet::new();
    for start in edges.keys() {
        if let Some(found) = visit(start, edges, &mut Vec::new(), &mut done) {
            return Some(found);
        }
    }
    None
}

#[test]
fn no_module_imports_itself_through_others() {
    let mut edges = BTreeMap::new();
    graph(Path::new("src"), &mut edges);
    assert!(edges.contains_key("config") && edges.contains_key("logic"), "{:?}", edges.keys());
    assert_eq!(circle(&edges), None);
    for lowest in ["error", "logic", "table"] {
        let above: Vec<&String> = edges[lowest].iter().filter(|name| name.as_str() != "error").collect();
        assert!(above.is_empty(), "{} imports {:?}", lowest, above);
    }
}

#[test]
fn a_circle_is_found() {
    let pairs = [("config", "logic"), ("logic", "config"), ("flow", "config")];
    let mut edges: BTreeMap<String, BTreeSet<String>> = BTreeMap::new();
    for (from, to) in pairs {
        edges.entry(from.to_string()).or_default().insert(to.to_string());
    }
    let found = circle(&edges).unwrap();
    assert_eq!(found.first(), found.last());
    assert!(found.contains(&"config".to_string()) && found.contains(&"logic".to_string()));
    edges.get_mut("logic").unwrap().clear();
    assert_eq!(circle(&edges), None);
    assert_eq!(imports("use crate::config::X;\nuse crate::error::{fail};\ncrate::table::round(1.0)", "table"), BTreeSet::from(["config".to_string(), "error".to_string()]));
}
