use std::collections::BTreeSet;

use anyhow::{bail, Context, Result};

use super::netlist::{self, Netlist, SUPPLY_SOURCE};
use super::Setup;
use crate::spice::Session;

// TRUTH TABLE

/// Vector v sets input k (in port order) to bit n-1-k of v, so the first input is the most significant.
#[derive(Debug, Clone, PartialEq)]
pub struct TruthTable {
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// values[vector][output]
    pub values: Vec<Vec<bool>>,
    /// Drawn from VPWR, in nW
    pub leakage: Vec<f64>,
}

/// Of the supply
const RAIL_MARGIN: f64 = 0.1;

impl TruthTable {
    pub fn simulate(session: &mut Session, setup: &Setup, netlist: &Netlist) -> Result<TruthTable> {
        let inputs = netlist.inputs();
        let outputs = netlist.outputs();
        let supply = setup.corner.supply;
        let deck = setup.write_static_deck(netlist)?;
        session.load(&deck)?;

        let mut values = Vec::new();
        let mut leakage = Vec::new();
        for vector in 0..1usize << inputs.len() {
            for (index, input) in inputs.iter().enumerate() {
                let level = if bit(vector, index, inputs.len()) { supply } else { 0.0 };
                session.command(&format!("alter {} dc = {level}", netlist::source(input)))?;
            }
            session.analyse("op")?;
            let label = vector_when(&inputs, vector);
            let mut row = Vec::new();
            for output in &outputs {
                let voltage =
                    session.scalar(&netlist::node(output)).with_context(|| format!("{} at {label}", netlist.cell))?;
                row.push(
                    logic_level(voltage, supply)
                        .with_context(|| format!("output {output} of {} at {label}", netlist.cell))?,
                );
            }
            values.push(row);
            let current = session.scalar(&format!("{SUPPLY_SOURCE}#branch"))?;
            leakage.push(leakage_nw(current, supply).with_context(|| format!("{} at {label}", netlist.cell))?);
        }
        Ok(TruthTable { inputs, outputs, values, leakage })
    }

    pub fn function(&self, output: usize) -> String {
        let ones: Vec<usize> = (0..self.values.len()).filter(|&v| self.values[v][output]).collect();
        function_text(&self.inputs, &ones)
    }
}

fn logic_level(voltage: f64, supply: f64) -> Result<bool> {
    if !(voltage.is_finite() && voltage.min(supply - voltage) <= RAIL_MARGIN * supply) {
        bail!("the output sits at {voltage:.4} V, away from both rails");
    }
    Ok(voltage > 0.5 * supply)
}

/// `current` is the supply source's branch current in A, negative while the cell draws.
fn leakage_nw(current: f64, supply: f64) -> Result<f64> {
    let power = -supply * current * 1e9;
    if !(power > 0.0 && power.is_finite()) {
        bail!("the cell draws {power:.4e} nW from VPWR, where a leakage must be above zero");
    }
    Ok(power)
}

pub fn bit(vector: usize, index: usize, count: usize) -> bool {
    (vector >> (count - 1 - index)) & 1 == 1
}

/// As "!A&B"
pub fn vector_when(names: &[String], vector: usize) -> String {
    names
        .iter()
        .enumerate()
        .map(|(index, name)| if bit(vector, index, names.len()) { name.clone() } else { format!("!{name}") })
        .collect::<Vec<_>>()
        .join("&")
}

// SUM OF PRODUCTS

/// As "(!A&!B) | (A&B)", every product in parentheses
pub fn function_text(names: &[String], ones: &[usize]) -> String {
    let terms = cover(names, ones);
    match terms.as_slice() {
        [] => "0".to_string(),
        [only] if only.is_empty() => "1".to_string(),
        _ => terms.iter().map(|term| format!("({term})")).collect::<Vec<_>>().join(" | "),
    }
}

/// Parentheses only around the products of a sum
pub fn when_text(names: &[String], ones: &[usize]) -> String {
    let terms = cover(names, ones);
    match terms.as_slice() {
        [] => "0".to_string(),
        [only] if only.is_empty() => "1".to_string(),
        [only] => only.clone(),
        _ => terms.iter().map(|term| format!("({term})")).collect::<Vec<_>>().join(" | "),
    }
}

/// Quine-McCluskey primes, the essential ones first and then greedy. The cover is small,
/// though not always the smallest.
fn cover(names: &[String], ones: &[usize]) -> Vec<String> {
    let count = names.len();
    let minterms: BTreeSet<usize> = ones.iter().copied().collect();
    if minterms.is_empty() {
        return Vec::new();
    }

    // Prime implicants
    let mut primes: BTreeSet<(usize, usize)> = BTreeSet::new();
    let mut current: BTreeSet<(usize, usize)> = minterms.iter().map(|&m| (m, 0)).collect();
    while !current.is_empty() {
        let mut merged = BTreeSet::new();
        let mut used = BTreeSet::new();
        for &(value, mask) in &current {
            for &(other, other_mask) in &current {
                let difference = value ^ other;
                if mask == other_mask && difference.count_ones() == 1 && value < other {
                    merged.insert((value & !difference, mask | difference));
                    used.insert((value, mask));
                    used.insert((other, other_mask));
                }
            }
        }
        primes.extend(current.difference(&used).copied());
        current = merged;
    }
    let covers = |(value, mask): (usize, usize), minterm: usize| minterm & !mask == value;

    // Essential primes, then greedy
    let mut chosen: Vec<(usize, usize)> = Vec::new();
    let mut left = minterms.clone();
    for &minterm in &minterms {
        let holders: Vec<_> = primes.iter().filter(|&&p| covers(p, minterm)).collect();
        if holders.len() == 1 && !chosen.contains(holders[0]) {
            chosen.push(*holders[0]);
        }
    }
    left.retain(|&m| !chosen.iter().any(|&p| covers(p, m)));
    while !left.is_empty() {
        let best = primes
            .iter()
            .copied()
            .max_by_key(|&p| {
                let gain = left.iter().filter(|&&m| covers(p, m)).count();
                (gain, p.1.count_ones(), std::cmp::Reverse(p))
            })
            .expect("a prime covers every minterm");
        chosen.push(best);
        left.retain(|&m| !covers(best, m));
    }

    let mut terms: Vec<String> = chosen
        .iter()
        .map(|&(value, mask)| {
            (0..count)
                .filter(|&index| (mask >> (count - 1 - index)) & 1 == 0)
                .map(|index| if bit(value, index, count) { names[index].clone() } else { format!("!{}", names[index]) })
                .collect::<Vec<_>>()
                .join("&")
        })
        .collect();
    terms.sort();
    terms
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn writes_inverter_and_xnor() {
        assert_eq!(function_text(&names(&["A"]), &[0]), "(!A)");
        assert_eq!(function_text(&names(&["A", "B"]), &[0, 3]), "(!A&!B) | (A&B)");
        assert_eq!(when_text(&names(&["B"]), &[1]), "B");
        assert_eq!(when_text(&names(&["B", "C"]), &[0, 3]), "(!B&!C) | (B&C)");
    }

    #[test]
    fn merges_to_prime_implicants() {
        let abc = names(&["A", "B", "C"]);
        let majority: Vec<usize> = (0..8).filter(|v: &usize| v.count_ones() >= 2).collect();
        assert_eq!(function_text(&abc, &majority), "(A&B) | (A&C) | (B&C)");
        let nand_or: Vec<usize> = (0..8).filter(|&v| !(bit(v, 0, 3) && bit(v, 1, 3)) || bit(v, 2, 3)).collect();
        assert_eq!(function_text(&abc, &nand_or), "(!A) | (!B) | (C)");
        assert_eq!(function_text(&abc, &[]), "0");
        assert_eq!(function_text(&abc, &(0..8).collect::<Vec<_>>()), "1");
    }

    #[test]
    fn cover_holds_every_minterm_and_no_other() {
        let five = names(&["A1", "A2", "A3", "B1", "C1"]);
        let ones: Vec<usize> = (0..32)
            .filter(|&v| !((bit(v, 0, 5) || bit(v, 1, 5) || bit(v, 2, 5)) && bit(v, 3, 5) && bit(v, 4, 5)))
            .collect();
        let text = function_text(&five, &ones);
        for vector in 0..32 {
            let value = text.split(" | ").any(|term| {
                term.trim_matches(|c| c == '(' || c == ')').split('&').all(|literal| {
                    let (name, wanted) = match literal.strip_prefix('!') {
                        Some(name) => (name, false),
                        None => (literal, true),
                    };
                    let index = five.iter().position(|n| n == name).unwrap();
                    bit(vector, index, 5) == wanted
                })
            });
            assert_eq!(value, ones.contains(&vector), "{text} at {vector}");
        }
        assert_eq!(text, "(!A1&!A2&!A3) | (!B1) | (!C1)");
    }

    #[test]
    fn vectors_read_first_input_as_high_bit() {
        let ab = names(&["A", "B"]);
        assert_eq!(vector_when(&ab, 1), "!A&B");
        assert_eq!(vector_when(&ab, 2), "A&!B");
    }

    #[test]
    fn output_just_past_the_rail_margin_fails() {
        let supply = 1.8;
        let margin = RAIL_MARGIN * supply;
        assert!(!logic_level(0.99 * margin, supply).unwrap());
        assert!(logic_level(supply - 0.99 * margin, supply).unwrap());
        assert!(!logic_level(-0.01, supply).unwrap());
        assert!(logic_level(1.01 * margin, supply).is_err());
        assert!(logic_level(supply - 1.01 * margin, supply).is_err());
        assert!(logic_level(f64::NAN, supply).is_err());
    }

    #[test]
    fn leakage_of_zero_or_below_fails() {
        assert!((leakage_nw(-1e-15, 1.8).unwrap() - 1.8e-6).abs() < 1e-18);
        let error = leakage_nw(1e-15, 1.8).unwrap_err().to_string();
        assert!(error.contains("above zero"), "{error}");
        assert!(leakage_nw(0.0, 1.8).is_err());
        assert!(leakage_nw(f64::NAN, 1.8).is_err());
    }
}
