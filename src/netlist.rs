use std::collections::BTreeSet;
use std::path::Path;

use crate::error::{fail, Error, Result};

#[derive(Debug, Clone)]
pub struct Device {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub model: String,
}

#[derive(Debug, Clone)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    /// the subckt's lines, continuation lines joined, from .subckt to .ends
    pub lines: Vec<String>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Default)]
pub struct Diffusion {
    pub n: bool,
    pub p: bool,
}

impl Subckt {
    pub fn read(path: &Path, name: &str) -> Result<Subckt> {
        let text = std::fs::read_to_string(path).map_err(|error| {
            Error(format!("{}: {} (run `signoff extract signoff/feqcrit.toml` first)", path.display(), error))
        })?;
        Self::parse(&text, name).map_err(|error| Error(format!("{}: {}", path.display(), error)))
    }

    pub fn parse(text: &str, name: &str) -> Result<Subckt> {
        let mut joined: Vec<String> = Vec::new();
        for line in text.lines() {
            let line = line.trim_end();
            if let Some(rest) = line.strip_prefix('+') {
                match joined.last_mut() {
                    Some(last) => {
                        last.push(' ');
                        last.push_str(rest.trim());
                    }
                    None => return fail("a continuation line comes first"),
                }
            } else {
                joined.push(line.to_string());
            }
        }
        let start = joined.iter().position(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == name
        });
        let Some(start) = start else {
            return fail(format!("no .subckt {}", name));
        };
        let Some(length) = joined[start..].iter().position(|line| line.trim_start().to_lowercase().starts_with(".ends")) else {
            return fail(format!(".subckt {} has no .ends", name));
        };
        let lines: Vec<String> = joined[start..=start + length].to_vec();
        let ports: Vec<String> = lines[0].split_whitespace().skip(2).map(str::to_string).collect();
        if ports.iter().any(|port| port.contains('=')) {
            return fail(format!(".subckt {} has parameters, which feqcrit does not take", name));
        }
        let mut devices = Vec::new();
        for line in &lines[1..lines.len() - 1] {
            let words: Vec<&str> = line.split_whitespace().collect();
            let Some(first) = words.first() else { continue };
            if first.starts_with('*') {
                continue;
            }
            let kind = first.chars().next().unwrap().to_ascii_lowercase();
            match kind {
                'x' | 'm' => {
                    let nets: Vec<&str> = words[1..].iter().take_while(|word| !word.contains('=')).copied().collect();
                    if nets.len() != 5 {
                        return fail(format!("'{}' is not a four-terminal transistor", line));
                    }
                    let model = nets[4].to_string();
                    if !model.contains("fet") {
                        return fail(format!("'{}': model {} is not a transistor", line, model));
                    }
                    devices.push(Device {
                        name: first.to_string(),
                        drain: nets[0].to_string(),
                        gate: nets[1].to_string(),
                        source: nets[2].to_string(),
                        body: nets[3].to_string(),
                        model,
                    });
                }
                'c' | 'r' => {}
                _ => return fail(format!("'{}': feqcrit reads transistors, capacitors and resistors only", line)),
            }
        }
        if devices.is_empty() {
            return fail(format!(".subckt {} has no transistor", name));
        }
        Ok(Subckt { name: name.to_string(), ports, devices, lines })
    }

    pub fn diffusion(&self, net: &str) -> Diffusion {
        let mut found = Diffusion::default();
        for device in &self.devices {
            if device.drain == net || device.source == net {
                if device.model.contains("nfet") {
                    found.n = true
                } else if device.model.contains("pfet") {
                    found.p = true
                }
            }
        }
        found
    }

    /// Nets that touch a diffusion, supplies and wells aside; ports first, in port order.
    pub fn candidate_nodes(&self, supplies: &[String]) -> Vec<String> {
        let mut nets: Vec<String> = Vec::new();
        let mut inner = BTreeSet::new();
        for device in &self.devices {
            for net in [&device.drain, &device.source] {
                if !supplies.contains(net) {
                    if self.ports.contains(net) {
                        if !nets.contains(net) {
                            nets.push(net.clone())
                        }
                    } else {
                        inner.insert(net.clone());
                    }
                }
            }
        }
        nets.sort_by_key(|net| self.ports.iter().position(|port| port == net));
        nets.extend(inner);
        nets
    }

    pub fn inner_nets(&self) -> BTreeSet<String> {
        let mut found = BTreeSet::new();
        for device in &self.devices {
            for net in [&device.drain, &device.gate, &device.source, &device.body] {
                if !self.ports.contains(net) {
                    found.insert(net.clone());
                }
            }
        }
        found
    }

    /// The power port that the p-channel sources reach, wells aside.
    pub fn power_port(&self, supplies: &[(String, String)]) -> Result<String> {
        let powers: Vec<&String> =
            supplies.iter().filter(|(_, kind)| kind.ends_with("_power")).map(|(pin, _)| pin).collect();
        let mut found = BTreeSet::new();
        for device in self.devices.iter().filter(|device| device.model.contains("pfet")) {
            for net in [&device.drain, &device.source] {
                if powers.contains(&net) {
                    found.insert(net.clone());
                }
            }
        }
        match found.len() {
            1 => Ok(found.into_iter().next().unwrap()),
            0 => fail(format!("{}: no p-channel device reaches a power port", self.name)),
            _ => fail(format!("{}: p-channel devices reach several power ports ({:?})", self.name, found)),
        }
    }

    /// A copy named `name`, with each of `extra` brought out as a last port.
    pub fn with_ports(&self, name: &str, extra: &[String]) -> Result<String> {
        let inner = self.inner_nets();
        for net in extra {
            if !inner.contains(net) {
                return fail(format!("{} has no inner net {}", self.name, net));
            }
        }
        let mut text = String::new();
        let mut ports = self.ports.clone();
        ports.extend(extra.iter().cloned());
        text.push_str(&format!(".subckt {} {}\n", name, ports.join(" ")));
        for line in &self.lines[1..self.lines.len() - 1] {
            text.push_str(line);
            text.push('\n');
        }
        text.push_str(&format!(".ends {}\n", name));
        Ok(text)
    }

    pub fn text(&self) -> String {
        let mut text = self.lines.join("\n");
        text.push('\n');
        text
    }
}

/// Width and height of a macro in a LEF file, in um.
pub fn lef_size(text: &str, cell: &str) -> Result<(f64, f64)> {
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name, ..] => inside = *name == cell,
            ["SIZE", width, "BY", height, ..] if inside => {
                let number = |word: &str| word.trim_end_matches(';').parse::<f64>();
                return match (number(width), number(height)) {
                    (Ok(width), Ok(height)) => Ok((width, height)),
                    _ => fail(format!("LEF SIZE of {} is not a pair of numbers: {}", cell, line.trim())),
                };
            }
            _ => {}
        }
    }
    fail(format!("the LEF has no SIZE for {}", cell))
}

/// The names of the MACROs of a LEF file.
pub fn lef_macros(text: &str) -> BTreeSet<&str> {
    text.lines()
        .filter_map(|line| match line.split_whitespace().collect::<Vec<&str>>().as_slice() {
            ["MACRO", name, ..] => Some(*name),
            _ => None,
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    const ISO: &str = "* extracted\n.subckt iso A SLEEP VGND VNB VPB VPWR X\n\
X0 VGND SLEEP a_68_297 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.05 ps=0.6 w=0.42 l=0.15\n\
X1 a_68_297 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.05 pd=0.6 as=0.1 ps=1 w=0.42 l=0.15\n\
X2 X a_68_297 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n\
X3 VPWR SLEEP a_150_297 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n\
X4 X a_68_297 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1\n+ l=0.15\n\
X5 a_150_297 A a_68_297 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n\
Cw0 A SLEEP 7.5e-17\n.ends iso\n";

    fn supplies() -> Vec<String> {
        ["VPWR", "VGND", "VPB", "VNB", "KAPWR"].iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn nodes_and_diffusions() {
        let cell = Subckt::parse(ISO, "iso").unwrap();
        assert_eq!(cell.devices.len(), 6);
        assert_eq!(cell.candidate_nodes(&supplies()), vec!["X", "a_150_297", "a_68_297"]);
        assert_eq!(cell.diffusion("a_150_297"), Diffusion { n: false, p: true });
        assert_eq!(cell.diffusion("a_68_297"), Diffusion { n: true, p: true });
        let pairs: Vec<(String, String)> =
            vec![("VPWR".into(), "primary_power".into()), ("KAPWR".into(), "backup_power".into())];
        assert_eq!(cell.power_port(&pairs).unwrap(), "VPWR");
    }

    #[test]
    fn renamed_copy_brings_out_inner_nodes() {
        let cell = Subckt::parse(ISO, "iso").unwrap();
        let copy = cell.with_ports("iso_feq", &["a_68_297".to_string()]).unwrap();
        assert!(copy.starts_with(".subckt iso_feq A SLEEP VGND VNB VPB VPWR X a_68_297\n"));
        assert!(copy.ends_with(".ends iso_feq\n"));
        assert!(copy.contains("X4 X a_68_297 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"));
        assert!(cell.with_ports("iso_feq", &["nowhere".to_string()]).is_err());
    }

    #[test]
    fn garbled_netlists_fail() {
        assert!(Subckt::parse(ISO, "other").is_err());
        assert!(Subckt::parse(&ISO.replace(".ends iso\n", ""), "iso").is_err());
        assert!(Subckt::parse(&ISO.replace("X2 X a_68_297 VGND VNB", "X2 X a_68_297 VGND"), "iso").is_err());
        assert!(Subckt::parse(&ISO.replace("Cw0", "L0"), "iso").is_err());
    }

    #[test]
    fn lef_sizes() {
        let lef = "MACRO a\n  SIZE 1.0 BY 2.72 ;\nEND a\nMACRO b\n  CLASS CORE ;\n  SIZE 1.38 BY 2.72 ;\nEND b\n";
        assert_eq!(lef_size(lef, "b").unwrap(), (1.38, 2.72));
        assert!(lef_size(lef, "c").is_err());
        assert!(lef_size("MACRO c\n SIZE x BY 2 ;\n", "c").is_err());
        assert_eq!(lef_macros(lef), BTreeSet::from(["a", "b"]));
        assert!(lef_macros("VERSION 5.7 ;\n").is_empty());
    }
}
