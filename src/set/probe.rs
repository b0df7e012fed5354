use std::collections::BTreeMap;
use std::path::Path;

use crate::cell::{self, Cell};
use crate::config::Corner;
use crate::error::{fail, Result};
use crate::deck::{self, fields};
use crate::ngspice::{get, Run, Values};

/// DC facts of one input state: output levels, and for each candidate node its level, its own capacitance
/// and the outputs with the node forced to either rail.
#[derive(Debug, Clone)]
pub struct StateFacts {
    pub inputs: Vec<(String, bool)>,
    pub outputs: BTreeMap<String, f64>,
    pub nodes: Vec<NodeFacts>,
}

#[derive(Debug, Clone)]
pub struct NodeFacts {
    pub node: String,
    pub level: f64,
    pub capacitance: f64,
    /// outputs with the node forced to 0 V and to vdd
    pub forced: [BTreeMap<String, f64>; 2],
}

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
    let mut expect = std::collections::BTreeSet::new();
    let mut node_lines = Vec::new();
    for (index, (_, net)) in copy.nets.iter().enumerate() {
        node_lines.push(format!("r_force{i} {net} f_{i} 1e15\nv_force{i} f_{i} 0 dc 0\ni_probe{i} 0 {net} dc 0 ac 0", i = index, net = net));
    }
    let mut states = Vec::new();
    for (state_index, state) in cell.states().iter().enumerate() {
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
            for (rail_index, rail) in [0.0, vdd].iter().enumerate() {
                let outputs: Vec<String> = cell
                    .outputs
                    .iter()
                    .map(|output| {
                        let name = format!("fo_s{}_n{}_r{}_{}", state_index, index, rail_index, output);
                        expect.insert(name.clone());
                        format!("let level = v({})\necho \"{} = $&level\" >> values.txt", cell::net(output), name)
                    })
                    .collect();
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
        for (index, (node, _)) in copy.nets.iter().enumerate() {
            let mut forced = [BTreeMap::new(), BTreeMap::new()];
            for (rail, outputs) in forced.iter_mut().enumerate() {
                for output in &cell.outputs {
                    outputs.insert(output.clone(), get(values, &format!("fo_s{}_n{}_r{}_{}", state_index, index, rail, output))?);
                }
            }
            let capacitance = get(values, &format!("cn_s{}_n{}", state_index, index))?;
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

/// The outputs of every state must sit at the rail that the cell's function gives.
pub fn check_logic(cell: &Cell, states: &[StateFacts], vdd: f64) -> Result<()> {
    for state in states {
        for (output, level) in &state.outputs {
            let expected = cell.evaluate(output, &state.inputs)?;
            let target = if expected { vdd } else { 0.0 };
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
