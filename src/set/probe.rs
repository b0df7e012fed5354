use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use crate::cell::{self, Cell};
use crate::config::Corner;
use crate::error::{fail, Result};
use crate::deck::{self, fields, number};
use crate::ngspice::{get, Run, Values};
use crate::set::state::{forced_level, NodeFacts, StateFacts};

/// The renamed copy of a cell with its inner candidate nodes as last ports, and the top-level net of every node.
pub struct StrikeCopy {
    pub subckt: String,
    pub text: String,
    pub inner: Vec<String>,
    pub nets: Vec<(String, String)>,
}

pub fn strike_copy(cell: &Cell, supplies: &[String]) -> Result<StrikeCopy> {
    let nodes = cell.netlist.candidate_nodes(supplies);
    let inner: Vec<String> = nodes.iter().filter(|node| !cell.netlist.ports.contains(node)).cloned().collect();
    let subckt = format!("{}_feq", cell.name);
    let text = cell.netlist.with_ports(&subckt, &inner)?;
    let nets = nodes
        .iter()
        .map(|node| {
            let net = if cell.netlist.ports.contains(node) { cell::net(node) } else { cell::inner_net(node) };
            (node.clone(), net)
        })
        .collect();
    Ok(StrikeCopy { subckt, text, inner, nets })
}

pub fn supply_names(config: &crate::config::Config) -> Vec<String> {
    config.supplies.keys().cloned().collect()
}

pub fn run(config: &crate::config::Config, corner: &Corner, cell: &Cell, header: &str, folder: &Path) -> Result<Run> {
    let copy = strike_copy(cell, &supply_names(config))?;
    let vdd = corner.vdd;
    let mut expect = BTreeSet::new();
    let mut node_lines = Vec::new();
    for (index, (_, net)) in copy.nets.iter().enumerate() {
        node_lines.push(format!("r_force{i} {net} f_{i} 1e15\nv_force{i} f_{i} 0 dc 0\ni_probe{i} 0 {net} dc 0 ac 0", i = index, net = net));
        if cell.latch.is_some() {
            // a holding latch is forced only after its write phase, through a switch closed at that time
            node_lines.push(format!("s_force{i} {net} g_{i} k_{i} 0 sw_force\nv_hold{i} g_{i} 0 dc 0\nv_gate{i} k_{i} 0 pulse(0 0 0 1p 1p 1 2)", i = index, net = net));
        }
    }
    if cell.latch.is_some() {
        node_lines.push(".model sw_force sw vt=0.5 vh=0.1 ron=1 roff=1e15".to_string());
    }
    let mut states = Vec::new();
    for (state_index, state) in cell.states().iter().enumerate() {
        if cell.holding(state).is_some() {
            states.push(hold_state(cell, &copy, state_index, state, vdd, &mut expect)?);
            continue;
        }
        let mut levels = Vec::new();
        for output in &cell.outputs {
            levels.push(format!("let level = v({})\necho \"lo_s{}_{} = $&level\" >> values.txt", cell::net(output), state_index, output));
            expect.insert(format!("lo_s{}_{}", state_index, output));
        }
        let mut caps = Vec::new();
        let mut forces = Vec::new();
        for (index, (_, net)) in copy.nets.iter().enumerate() {
            levels.push(format!("let level = v({})\necho \"lv_s{}_n{} = $&level\" >> values.txt", net, state_index, index));
            expect.insert(format!("lv_s{}_n{}", state_index, index));
            caps.push(deck::render(
                "probe_cap.sp",
                &fields([("node", index.to_string()), ("net", net.clone()), ("state", state_index.to_string())]),
            )?);
            expect.insert(format!("cn_s{}_n{}", state_index, index));
            for (rail_index, rail) in [forced_level(0, vdd), forced_level(1, vdd)].iter().enumerate() {
                let outputs = forced_outputs(cell, (state_index, index, rail_index), &|net| format!("v({})", net), &mut expect);
                forces.push(deck::render(
                    "probe_force.sp",
                    &fields([("node", index.to_string()), ("rail", rail.to_string()), ("outputs", outputs.join("\n"))]),
                )?);
            }
        }
        states.push(deck::render(
            "probe_state.sp",
            &fields([
                ("state", state_index.to_string()),
                ("when", cell.when(state)),
                ("set_inputs", cell::set_inputs(state, vdd)),
                ("levels", levels.join("\n")),
                ("caps", caps.join("\n")),
                ("forces", forces.join("\n")),
            ]),
        )?);
    }
    let extra: Vec<String> = copy.inner.iter().map(|node| cell::inner_net(node)).collect();
    let text = deck::render(
        "probe.sp",
        &fields([
            ("cell", cell.name.clone()),
            ("corner", corner.name.clone()),
            ("supplies", cell::supply_lines(&[cell], vdd)),
            ("inputs", cell::input_lines(cell)),
            ("ports", cell::connections(cell, &copy.subckt, &extra, &BTreeMap::new())),
            ("nodes", node_lines.join("\n")),
            ("states", states.join("\n")),
        ]),
    )?;
    Ok(Run {
        label: format!("probe {}", short(&cell.name)),
        folder: folder.to_path_buf(),
        deck: text,
        files: vec![("header.spice".into(), header.to_string()), ("cells.spice".into(), copy.text)],
        expect,
    })
}

pub fn read(cell: &Cell, config: &crate::config::Config, values: &Values) -> Result<Vec<StateFacts>> {
    let copy = strike_copy(cell, &supply_names(config))?;
    let mut found = Vec::new();
    for (state_index, state) in cell.states().iter().enumerate() {
        let mut outputs = BTreeMap::new();
        for output in &cell.outputs {
            outputs.insert(output.clone(), get(values, &format!("lo_s{}_{}", state_index, output))?);
        }
        let mut nodes = Vec::new();
        let cap_state = capacitance_state(cell, state)?;
        for (index, (node, _)) in copy.nets.iter().enumerate() {
            let mut forced = [BTreeMap::new(), BTreeMap::new()];
            for (rail, outputs) in forced.iter_mut().enumerate() {
                for output in &cell.outputs {
                    outputs.insert(output.clone(), get(values, &format!("fo_s{}_n{}_r{}_{}", state_index, index, rail, output))?);
                }
            }
            let capacitance = get(values, &format!("cn_s{}_n{}", cap_state, index))?;
            if capacitance <= 0.0 {
                return fail(format!("{}: node {} shows a capacitance of {} F", cell.name, node, capacitance));
            }
            nodes.push(NodeFacts {
                node: node.clone(),
                level: get(values, &format!("lv_s{}_n{}", state_index, index))?,
                capacitance,
                forced,
            });
        }
        found.push(StateFacts { inputs: state.clone(), outputs, nodes });
    }
    Ok(found)
}

/// The lines that print each output with a node forced, its level read by `level` from the output's net.
fn forced_outputs(cell: &Cell, (state, node, rail): (usize, usize, usize), level: &dyn Fn(&str) -> String, expect: &mut BTreeSet<String>) -> Vec<String> {
    cell.outputs
        .iter()
        .map(|output| {
            let name = format!("fo_s{}_n{}_r{}_{}", state, node, rail, output);
            expect.insert(name.clone());
            format!("let level = {}\necho \"{} = $&level\" >> values.txt", level(&cell::net(output)), name)
        })
        .collect()
}

/// A holding latch's state: written by the enable's fall, then read at the end of a transient. Each
/// node is forced only once the state is written, since forcing it from the start would write the latch.
fn hold_state(cell: &Cell, copy: &StrikeCopy, state_index: usize, state: &[(String, bool)], vdd: f64, expect: &mut BTreeSet<String>) -> Result<String> {
    let settle = cell.write_time(state);
    let last = |net: &str| format!("v({net})[length(v({net})) - 1]", net = net);
    let mut levels = Vec::new();
    for output in &cell.outputs {
        levels.push(format!("let level = {}\necho \"lo_s{}_{} = $&level\" >> values.txt", last(&cell::net(output)), state_index, output));
        expect.insert(format!("lo_s{}_{}", state_index, output));
    }
    let mut forces = Vec::new();
    for (index, (_, net)) in copy.nets.iter().enumerate() {
        levels.push(format!("let level = {}\necho \"lv_s{}_n{} = $&level\" >> values.txt", last(net), state_index, index));
        expect.insert(format!("lv_s{}_n{}", state_index, index));
        for (rail_index, rail) in [forced_level(0, vdd), forced_level(1, vdd)].iter().enumerate() {
            let outputs = forced_outputs(cell, (state_index, index, rail_index), &last, expect);
            forces.push(deck::render(
                "probe_hold_force.sp",
                &fields([
                    ("node", index.to_string()),
                    ("rail", rail.to_string()),
                    ("settle", number(settle)),
                    ("stop", number(settle + 1e-9)),
                    ("outputs", outputs.join("\n")),
                ]),
            )?);
        }
    }
    deck::render(
        "probe_hold.sp",
        &fields([
            ("state", state_index.to_string()),
            ("when", cell.when(state)),
            ("state_lines", cell.state_lines(state, vdd)?),
            ("settle", number(settle)),
            ("levels", levels.join("\n")),
            ("forces", forces.join("\n")),
        ]),
    )
}

/// The state whose small-signal capacitances a state takes. AC analysis needs a unique operating point,
/// which a holding latch lacks, so it takes those of the open latch passing the same stored value; the
/// capacitance only seeds the bisection's first bracket.
pub fn capacitance_state(cell: &Cell, state: &[(String, bool)]) -> Result<usize> {
    let states = cell.states();
    let Some(latch) = cell.holding(state) else {
        return match states.iter().position(|other| other.as_slice() == state) {
            Some(index) => Ok(index),
            None => fail(format!("{}: {} is not one of its states", cell.name, cell.when(state))),
        };
    };
    let stored = cell.stored(state)?.unwrap_or(false);
    let open = states.iter().position(|other| {
        cell.holding(other).is_none()
            && other.iter().all(|(pin, value)| {
                if *pin == latch.data_in {
                    *value == stored
                } else if *pin == latch.enable {
                    *value
                } else {
                    state.iter().any(|(held, level)| held == pin && level == value)
                }
            })
    });
    match open {
        Some(index) => Ok(index),
        None => fail(format!("{}: no open state stores the value of {}", cell.name, cell.when(state))),
    }
}

/// The outputs of every state must sit at the rail that the cell's function gives.
pub fn check_logic(cell: &Cell, states: &[StateFacts], vdd: f64) -> Result<()> {
    for state in states {
        for (output, level) in &state.outputs {
            let expected = cell.evaluate(output, &state.inputs)?;
            let target = if expected { vdd } else { 0.0 };
            if (level - target).abs() > 0.1 * vdd && cell.holding(&state.inputs).is_some() {
                return fail(format!("{} with {}: the write phase left {} at {:.3} V", cell.name, cell.when(&state.inputs), output, level));
            }
            if (level - target).abs() > 0.1 * vdd {
                return fail(format!(
                    "{} with {}: {} sits at {:.3} V, and its function gives {}",
                    cell.name,
                    cell.when(&state.inputs),
                    output,
                    level,
                    if expected { "1" } else { "0" }
                ));
            }
        }
    }
    Ok(())
}

pub fn short(name: &str) -> &str {
    name.strip_prefix("sky130_fd_sc_hd__").unwrap_or(name)
}
