use std::fmt;

use anyhow::{bail, Result};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Dimension {
    Voltage,
    Length,
    Time,
    Capacitance,
    Current,
    Temperature,
    Ratio,
}

impl fmt::Display for Dimension {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let name = match self {
            Dimension::Voltage => "voltage",
            Dimension::Length => "length",
            Dimension::Time => "time",
            Dimension::Capacitance => "capacitance",
            Dimension::Current => "current",
            Dimension::Temperature => "temperature",
            Dimension::Ratio => "ratio",
        };
        f.write_str(name)
    }
}

// Unit, dimension and SI factor
const UNITS: &[(&str, Dimension, f64)] = &[
    ("V", Dimension::Voltage, 1.0),
    ("mV", Dimension::Voltage, 1e-3),
    ("uV", Dimension::Voltage, 1e-6),
    ("m", Dimension::Length, 1.0),
    ("um", Dimension::Length, 1e-6),
    ("nm", Dimension::Length, 1e-9),
    ("s", Dimension::Time, 1.0),
    ("ns", Dimension::Time, 1e-9),
    ("ps", Dimension::Time, 1e-12),
    ("F", Dimension::Capacitance, 1.0),
    ("pF", Dimension::Capacitance, 1e-12),
    ("fF", Dimension::Capacitance, 1e-15),
    ("A", Dimension::Current, 1.0),
    ("mA", Dimension::Current, 1e-3),
    ("uA", Dimension::Current, 1e-6),
    ("nA", Dimension::Current, 1e-9),
    ("C", Dimension::Temperature, 1.0),
    ("%", Dimension::Ratio, 1e-2),
    ("ln", Dimension::Ratio, 1.0),
];

// Temperatures stay in degrees Celsius, not kelvin, and ratios are fractions.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Quantity {
    pub si: f64,
    pub dimension: Dimension,
}

impl Quantity {
    pub fn in_unit(&self, unit: &str) -> Result<f64> {
        let (_, dimension, factor) = lookup(unit)?;
        if dimension != self.dimension {
            bail!("a {} can't be given in {unit}", self.dimension);
        }
        Ok(self.si / factor)
    }
}

fn lookup(unit: &str) -> Result<(&'static str, Dimension, f64)> {
    UNITS.iter().find(|(name, _, _)| *name == unit).copied().ok_or_else(|| anyhow::anyhow!("unknown unit `{unit}`"))
}

pub fn parse(text: &str, expected: Dimension) -> Result<Quantity> {
    let quantity = parse_any(text)?;
    if quantity.dimension != expected {
        bail!("`{text}` is a {}, where a {expected} was expected", quantity.dimension);
    }
    Ok(quantity)
}

pub fn parse_any(text: &str) -> Result<Quantity> {
    let trimmed = text.trim();
    let mut parts = trimmed.split_whitespace();
    let (Some(number), Some(unit), None) = (parts.next(), parts.next(), parts.next()) else {
        bail!("`{text}` is not a number followed by a unit");
    };
    let value: f64 = match number.parse() {
        Ok(value) => value,
        Err(_) => bail!("`{text}` does not start with a number"),
    };
    if !value.is_finite() {
        bail!("`{text}` is not finite");
    }
    let (_, dimension, factor) = lookup(unit).map_err(|error| anyhow::anyhow!("`{text}`: {error}"))?;
    Ok(Quantity { si: value * factor, dimension })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_every_unit_of_the_process_file() {
        let cases = [
            ("0.5 mV", Dimension::Voltage, 0.5e-3),
            ("1.8 V", Dimension::Voltage, 1.8),
            ("0.5 nm", Dimension::Length, 0.5e-9),
            ("10 um", Dimension::Length, 10e-6),
            ("0.375e-10 m", Dimension::Length, 0.375e-10),
            ("0.5 %", Dimension::Ratio, 0.005),
            ("2.5 ps", Dimension::Time, 2.5e-12),
            ("5 fF", Dimension::Capacitance, 5e-15),
            ("100 nA", Dimension::Current, 100e-9),
            ("-40 C", Dimension::Temperature, -40.0),
        ];
        for (text, dimension, si) in cases {
            let quantity = parse(text, dimension).unwrap();
            assert!((quantity.si - si).abs() <= 1e-12 * si.abs(), "{text} read as {}", quantity.si);
        }
    }

    #[test]
    fn millivolts_and_volts_differ_by_a_thousand() {
        let millivolts = parse("0.5 mV", Dimension::Voltage).unwrap();
        let volts = parse("0.5 V", Dimension::Voltage).unwrap();
        assert!((volts.si / millivolts.si - 1000.0).abs() < 1e-9);
        assert!((millivolts.in_unit("mV").unwrap() - 0.5).abs() < 1e-12);
    }

    #[test]
    fn garbled_or_unitless_quantities_fail() {
        for text in ["0.5", "mV", "0.5 mv", "0.5mV", "half mV", "0.5 mV extra", "", "nan V", "1 kV"] {
            assert!(parse_any(text).is_err(), "`{text}` was accepted");
        }
    }

    #[test]
    fn wrong_dimension_fails() {
        assert!(parse("0.5 nm", Dimension::Voltage).is_err());
        assert!(parse("1 V", Dimension::Voltage).unwrap().in_unit("nm").is_err());
    }
}
