use super::*;

pub const SAMPLE_COMMAND: &str = "upkeep-sigma writer-sample --out tests/cases/liberty/sample.lib";

const SLEWS: [f64; 3] = [0.02, 0.08, 0.32];
const LOADS: [f64; 4] = [0.001, 0.004, 0.016, 0.064];

#[cfg(test)]
pub(crate) fn sample_path() -> std::path::PathBuf {
    std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/sample.lib")
}

fn table(value: impl Fn(f64, f64) -> f64) -> Table {
    Table {
        index_1: SLEWS.to_vec(),
        index_2: LOADS.to_vec(),
        values: SLEWS.iter().map(|&slew| LOADS.iter().map(|&load| value(slew, load)).collect()).collect(),
    }
}

fn timing(related_pin: &str, timing_sense: TimingSense, when: Option<&str>, scale: f64) -> Timing {
    let nominal =
        |offset: f64, slope: f64| table(move |slew, load| scale * (offset + 0.5 * slew + slope * load + slew * load));
    let sigma = |offset: f64, slope: f64, early: f64, late: f64| SigmaPair {
        early: table(move |slew, load| early * scale * (offset + 0.5 * slew + slope * load)),
        late: table(move |slew, load| late * scale * (offset + 0.5 * slew + slope * load) + 0.0002),
    };
    Timing {
        related_pin: related_pin.to_string(),
        timing_sense,
        when: when.map(str::to_string),
        cell_rise: nominal(0.010, 4.0),
        cell_fall: nominal(0.010, 3.0),
        rise_transition: nominal(0.008, 8.0),
        fall_transition: nominal(0.006, 6.0),
        sigma_cell_rise: sigma(0.010, 4.0, 0.04, 0.05),
        sigma_cell_fall: sigma(0.010, 3.0, 0.03, 0.06),
        sigma_rise_transition: sigma(0.008, 8.0, 0.02, 0.07),
        sigma_fall_transition: sigma(0.006, 6.0, 0.01, 0.08),
    }
}

fn internal_power(related_pin: &str, scale: f64) -> InternalPower {
    InternalPower {
        related_pin: related_pin.to_string(),
        when: None,
        rise_power: table(|slew, load| scale * (0.05 + 0.02 * slew + 1.5 * load)),
        fall_power: table(|slew, load| -scale * (0.02 + 0.01 * slew + 1.5 * load)),
    }
}

fn input(name: &str, rise: f64, fall: f64) -> Pin {
    Pin {
        name: name.to_string(),
        direction: Direction::Input,
        capacitance: Some((rise + fall) / 2.0),
        rise_capacitance: Some(rise),
        fall_capacitance: Some(fall),
        function: None,
        timings: Vec::new(),
        internal_power: Vec::new(),
    }
}

fn output(function: &str, timings: Vec<Timing>, internal_power: Vec<InternalPower>) -> Pin {
    Pin {
        name: "Y".to_string(),
        direction: Direction::Output,
        capacitance: None,
        rise_capacitance: None,
        fall_capacitance: None,
        function: Some(function.to_string()),
        timings,
        internal_power,
    }
}

fn power_pins() -> Vec<PgPin> {
    [("VGND", PgType::PrimaryGround), ("VNB", PgType::Pwell), ("VPB", PgType::Nwell), ("VPWR", PgType::PrimaryPower)]
        .into_iter()
        .map(|(name, pg_type)| PgPin { name: name.to_string(), pg_type, voltage_name: name.to_string() })
        .collect()
}

pub fn sample_header() -> Header {
    Header {
        time_unit: "1ns".to_string(),
        voltage_unit: "1V".to_string(),
        current_unit: "1mA".to_string(),
        leakage_power_unit: "1nW".to_string(),
        pulling_resistance_unit: "1kohm".to_string(),
        capacitive_load_unit: (1.0, "pf".to_string()),
        input_threshold_pct_rise: 50.0,
        input_threshold_pct_fall: 50.0,
        output_threshold_pct_rise: 50.0,
        output_threshold_pct_fall: 50.0,
        slew_lower_threshold_pct_rise: 20.0,
        slew_lower_threshold_pct_fall: 20.0,
        slew_upper_threshold_pct_rise: 80.0,
        slew_upper_threshold_pct_fall: 80.0,
        slew_derate_from_library: 1.0,
        default_max_transition: 1.0,
    }
}

/// Every value is made up, from round numbers and the formulas above.
pub fn sample_library() -> Library {
    let inverter = Cell {
        name: "sample_clkinv".to_string(),
        area: 10.0,
        pg_pins: power_pins(),
        pins: vec![
            input("A", 0.012, 0.011),
            output("(!A)", vec![timing("A", TimingSense::NegativeUnate, None, 1.0)], vec![internal_power("A", 1.0)]),
        ],
        leakage: vec![Leakage { when: "A".to_string(), value: 0.02 }, Leakage { when: "!A".to_string(), value: 0.01 }],
    };
    let exclusive_nor = Cell {
        name: "sample_xnor2".to_string(),
        area: 20.0,
        pg_pins: power_pins(),
        pins: vec![
            input("A", 0.004, 0.003),
            input("B", 0.005, 0.002),
            // Each arc has one side state, so its group without `when` repeats its state group.
            output(
                "(!(A^B))",
                vec![
                    timing("A", TimingSense::PositiveUnate, None, 1.2),
                    timing("A", TimingSense::PositiveUnate, Some("B"), 1.2),
                    timing("A", TimingSense::NegativeUnate, None, 1.4),
                    timing("A", TimingSense::NegativeUnate, Some("!B"), 1.4),
                    timing("B", TimingSense::PositiveUnate, None, 1.6),
                    timing("B", TimingSense::PositiveUnate, Some("A"), 1.6),
                    timing("B", TimingSense::NegativeUnate, None, 1.8),
                    timing("B", TimingSense::NegativeUnate, Some("!A"), 1.8),
                ],
                vec![internal_power("A", 0.4), internal_power("B", 0.5)],
            ),
        ],
        leakage: vec![
            Leakage { when: "!A&!B".to_string(), value: 0.001 },
            Leakage { when: "!A&B".to_string(), value: 0.002 },
            Leakage { when: "A&!B".to_string(), value: 0.003 },
            Leakage { when: "A&B".to_string(), value: 0.004 },
        ],
    };
    Library {
        name: "upkeep_sigma_sample".to_string(),
        comments: vec![
            "Made-up values for the writer tests, from no simulation".to_string(),
            format!("Generated by `{SAMPLE_COMMAND}` from sample_library in src/liberty/sample.rs"),
        ],
        header: sample_header(),
        conditions: Conditions { name: "tt_025C_1v80".to_string(), process: 1.0, voltage: 1.8, temperature: 25.0 },
        voltages: vec![
            ("VPWR".to_string(), 1.8),
            ("VGND".to_string(), 0.0),
            ("VPB".to_string(), 1.8),
            ("VNB".to_string(), 0.0),
        ],
        cells: vec![inverter, exclusive_nor],
    }
}
