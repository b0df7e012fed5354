use crate::cell::Cell;
use crate::config::Strike;
use crate::error::{fail, Result};
use crate::deck::number;
use crate::netlist::Diffusion;
use crate::set::state::{forced_level, StateFacts};

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Polarity {
    Positive,
    Negative,
}

impl Polarity {
    pub fn name(self) -> &'static str {
        match self {
            Polarity::Positive => "positive",
            Polarity::Negative => "negative",
        }
    }

    pub fn parse(text: &str) -> Result<Polarity> {
        match text {
            "positive" => Ok(Polarity::Positive),
            "negative" => Ok(Polarity::Negative),
            _ => fail(format!("polarity '{}' is neither positive nor negative", text)),
        }
    }

    /// Sign of the strike current into the node.
    pub fn sign(self) -> i32 {
        match self {
            Polarity::Positive => 1,
            Polarity::Negative => -1,
        }
    }
}

/// One (state, node, polarity) of a cell.
#[derive(Debug, Clone)]
pub struct Case {
    pub state: usize,
    pub inputs: Vec<(String, bool)>,
    pub when: String,
    pub node: String,
    pub node_index: usize,
    pub polarity: Polarity,
    pub output: String,
    pub output_high: bool,
    pub node_capacitance: f64,
    pub masked: Option<String>,
    /// masked in DC, yet a strike at the charge limit upsets it: its brackets start at the limit, which
    /// eight doublings from the load's charge at vdd may not reach
    pub from_limit: bool,
}

impl Case {
    pub fn key(&self) -> String {
        format!("{}/{}/{}", self.when, self.node, self.polarity.name())
    }
}

/// The polarity that a node at `level` can take: negative where it is high and touches n-diffusion,
/// positive where it is low and touches p-diffusion.
pub fn polarity(level: f64, vdd: f64, diffusion: Diffusion) -> Option<Polarity> {
    if level > vdd / 2.0 && diffusion.n {
        Some(Polarity::Negative)
    } else if level <= vdd / 2.0 && diffusion.p {
        Some(Polarity::Positive)
    } else {
        None
    }
}

pub fn cases(cell: &Cell, states: &[StateFacts], vdd: f64) -> Result<Vec<Case>> {
    let [output] = cell.outputs.as_slice() else {
        return fail(format!("{} has {} outputs, and strike cases take one", cell.name, cell.outputs.len()));
    };
    let mut found = Vec::new();
    for (state_index, state) in states.iter().enumerate() {
        let quiet = state.outputs[output];
        for (node_index, node) in state.nodes.iter().enumerate() {
            let Some(polarity) = polarity(node.level, vdd, cell.netlist.diffusion(&node.node)) else { continue };
            let rail = if polarity == Polarity::Negative { 0 } else { 1 };
            let forced = node.forced[rail][output];
            let masked = if (forced - quiet).abs() <= vdd / 2.0 {
                Some(format!(
                    "{} forced to {} V leaves {} at {:.3} V",
                    node.node,
                    forced_level(rail, vdd),
                    output,
                    forced
                ))
            } else {
                None
            };
            found.push(Case {
                state: state_index,
                inputs: state.inputs.clone(),
                when: cell.when(&state.inputs),
                node: node.node.clone(),
                node_index,
                polarity,
                output: output.clone(),
                output_high: quiet > vdd / 2.0,
                node_capacitance: node.capacitance,
                masked,
                from_limit: false,
            });
        }
    }
    Ok(found)
}

/// A strike source at zero amplitude, between ground and the node, in the kit's own EXP form.
pub fn source_line(index: usize, net: &str, strike: &Strike) -> String {
    let time = number(strike.time_ps * 1e-12);
    format!(
        "i_strike{} 0 {} exp(0 0 {} {} {} {})",
        index,
        net,
        time,
        number(strike.tau_rise_ps * 1e-12),
        time,
        number(strike.tau_fall_ps * 1e-12)
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn polarity_follows_level_and_diffusion() {
        let both = Diffusion { n: true, p: true };
        assert_eq!(polarity(1.8, 1.8, both), Some(Polarity::Negative));
        assert_eq!(polarity(0.0, 1.8, both), Some(Polarity::Positive));
        assert_eq!(polarity(1.8, 1.8, Diffusion { n: false, p: true }), None);
        assert_eq!(polarity(0.1, 1.8, Diffusion { n: true, p: false }), None);
        assert_eq!(Polarity::parse("negative").unwrap().sign(), -1);
        assert!(Polarity::parse("neg").is_err());
    }
}
