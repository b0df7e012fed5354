//! What the probe finds of a cell and the levels its masking test forces, below both the probe and the
//! strike cases that read them.

use std::collections::BTreeMap;

/// DC facts of one input state: output levels, and for each candidate node its level, its own capacitance
/// and the outputs with the node forced past either rail.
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

/// How far past a rail the masking test forces a node: a strike drives a node beyond the rail until its
/// junction clamps, and there a device that is off at the rail can conduct.
pub const CLAMP_V: f64 = 0.7;

/// The level that the masking test forces a node to: below ground (index 0) or above vdd (index 1).
pub fn forced_level(rail: usize, vdd: f64) -> f64 {
    if rail == 0 { -CLAMP_V } else { vdd + CLAMP_V }
}
