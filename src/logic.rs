use std::collections::BTreeMap;

use crate::error::{fail, Result};

#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Pin(String),
    Constant(bool),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

struct Parser<'a> {
    chars: Vec<char>,
    at: usize,
    text: &'a str,
}

impl Expr {
    /// Liberty's function syntax: ! ' & * | + ^, parentheses and juxtaposition for and.
    pub fn parse(text: &str) -> Result<Expr> {
        let mut parser = Parser { chars: text.chars().collect(), at: 0, text };
        let expr = parser.or()?;
        parser.blank();
        if parser.at != parser.chars.len() {
            return fail(format!("'{}': unexpected '{}'", text, parser.chars[parser.at]));
        }
        Ok(expr)
    }

    pub fn eval(&self, values: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expr::Pin(name) => match values.get(name) {
                Some(value) => *value,
                None => return fail(format!("pin {} has no value", name)),
            },
            Expr::Constant(value) => *value,
            Expr::Not(inner) => !inner.eval(values)?,
            Expr::And(left, right) => left.eval(values)? & right.eval(values)?,
            Expr::Or(left, right) => left.eval(values)? | right.eval(values)?,
            Expr::Xor(left, right) => left.eval(values)? ^ right.eval(values)?,
        })
    }

    pub fn pins(&self, found: &mut Vec<String>) {
        match self {
            Expr::Pin(name) => {
                if !found.contains(name) {
                    found.push(name.clone())
                }
            }
            Expr::Constant(_) => {}
            Expr::Not(inner) => inner.pins(found),
            Expr::And(left, right) | Expr::Or(left, right) | Expr::Xor(left, right) => {
                left.pins(found);
                right.pins(found)
            }
        }
    }
}

impl Parser<'_> {
    fn blank(&mut self) {
        while self.at < self.chars.len() && self.chars[self.at].is_whitespace() {
            self.at += 1
        }
    }

    fn peek(&mut self) -> Option<char> {
        self.blank();
        self.chars.get(self.at).copied()
    }

    fn or(&mut self) -> Result<Expr> {
        let mut left = self.xor()?;
        while let Some('|' | '+') = self.peek() {
            self.at += 1;
            left = Expr::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr> {
        let mut left = self.and()?;
        while let Some('^') = self.peek() {
            self.at += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr> {
        let mut left = self.unary()?;
        loop {
            match self.peek() {
                Some('&' | '*') => {
                    self.at += 1;
                }
                Some(c) if c == '(' || c == '!' || c.is_alphanumeric() || c == '_' => {}
                _ => return Ok(left),
            }
            left = Expr::And(Box::new(left), Box::new(self.unary()?));
        }
    }

    fn unary(&mut self) -> Result<Expr> {
        let mut expr = match self.peek() {
            Some('!') => {
                self.at += 1;
                Expr::Not(Box::new(self.unary()?))
            }
            Some('(') => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(')') {
                    return fail(format!("'{}': a parenthesis is not closed", self.text));
                }
                self.at += 1;
                inner
            }
            Some(c) if c.is_alphanumeric() || c == '_' => {
                let start = self.at;
                while self.at < self.chars.len() && (self.chars[self.at].is_alphanumeric() || self.chars[self.at] == '_') {
                    self.at += 1
                }
                let word: String = self.chars[start..self.at].iter().collect();
                match word.as_str() {
                    "0" => Expr::Constant(false),
                    "1" => Expr::Constant(true),
                    _ if word.chars().next().unwrap().is_ascii_digit() => {
                        return fail(format!("'{}': {} is not a pin name", self.text, word))
                    }
                    _ => Expr::Pin(word),
                }
            }
            Some(c) => return fail(format!("'{}': unexpected '{}'", self.text, c)),
            None => return fail(format!("'{}': the expression ends too early", self.text)),
        };
        while let Some('\'') = self.peek() {
            self.at += 1;
            expr = Expr::Not(Box::new(expr));
        }
        Ok(expr)
    }
}

/// A state of the given pins as Liberty's `when` writes it, such as A&!SLEEP.
pub fn when(pins: &[(String, bool)]) -> String {
    pins.iter()
        .map(|(pin, value)| if *value { pin.clone() } else { format!("!{}", pin) })
        .collect::<Vec<_>>()
        .join("&")
}

/// The pin values of a `when` that is a plain conjunction of pins and negated pins.
pub fn parse_when(text: &str) -> Result<Vec<(String, bool)>> {
    let mut found = Vec::new();
    for term in text.split('&') {
        let term = term.trim();
        let (name, value) = match term.strip_prefix('!') {
            Some(name) => (name, false),
            None => (term, true),
        };
        if name.is_empty() || !name.chars().all(|c| c.is_alphanumeric() || c == '_') {
            return fail(format!("'{}' is not a conjunction of pins", text));
        }
        if found.iter().any(|(pin, _): &(String, bool)| pin == name) {
            return fail(format!("'{}' names {} twice", text, name));
        }
        found.push((name.to_string(), value));
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn values(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    #[test]
    fn liberty_forms_evaluate() {
        let or = Expr::parse("(A) | (SLEEP)").unwrap();
        assert!(!or.eval(&values(&[("A", false), ("SLEEP", false)])).unwrap());
        assert!(or.eval(&values(&[("A", false), ("SLEEP", true)])).unwrap());
        let inverse = Expr::parse("!A").unwrap();
        assert!(inverse.eval(&values(&[("A", false)])).unwrap());
        let and = Expr::parse("A & !SLEEP").unwrap();
        assert!(and.eval(&values(&[("A", true), ("SLEEP", false)])).unwrap());
        assert!(!and.eval(&values(&[("A", true), ("SLEEP", true)])).unwrap());
        let prime = Expr::parse("A' B").unwrap();
        assert!(prime.eval(&values(&[("A", false), ("B", true)])).unwrap());
        assert!(Expr::parse("A ^ B").unwrap().eval(&values(&[("A", true), ("B", true)])).is_ok_and(|v| !v));
    }

    #[test]
    fn garbled_expressions_fail() {
        assert!(Expr::parse("(A | B").is_err());
        assert!(Expr::parse("A |").is_err());
        assert!(Expr::parse("A # B").is_err());
        assert!(Expr::parse("!A").unwrap().eval(&values(&[("B", true)])).is_err());
    }

    #[test]
    fn when_round_trip() {
        let pins = vec![("A".to_string(), true), ("SLEEP".to_string(), false)];
        assert_eq!(when(&pins), "A&!SLEEP");
        assert_eq!(parse_when("A&!SLEEP").unwrap(), pins);
        assert!(parse_when("A|B").is_err());
        assert!(parse_when("A&!A").is_err());
        assert!(parse_when("").is_err());
    }
}
