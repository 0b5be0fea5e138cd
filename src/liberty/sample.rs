use std::path::PathBuf;

use super::*;

pub fn sample_path() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/sample.lib")
}

fn table(index_1: &[f64], index_2: &[f64], value: impl Fn(f64, f64) -> f64) -> Table {
    Table {
        index_1: index_1.to_vec(),
        index_2: index_2.to_vec(),
        values: index_1.iter().map(|&slew| index_2.iter().map(|&load| value(slew, load)).collect()).collect(),
    }
}

fn timing(related_pin: &str, timing_sense: TimingSense, when: Option<&str>, scale: f64) -> Timing {
    let slews = [0.01, 0.05, 0.3];
    let loads = [0.0005, 0.004, 0.02, 0.09];
    let nominal = |offset: f64, slope: f64| {
        table(&slews, &loads, move |slew, load| scale * (offset + 0.35 * slew + slope * load + 0.8 * slew * load))
    };
    let sigma = |offset: f64, slope: f64, early: f64, late: f64| SigmaPair {
        early: table(&slews, &loads, move |slew, load| early * scale * (offset + 0.35 * slew + slope * load)),
        late: table(&slews, &loads, move |slew, load| late * scale * (offset + 0.35 * slew + slope * load) + 0.0002),
    };
    Timing {
        related_pin: related_pin.to_string(),
        timing_sense,
        when: when.map(str::to_string),
        cell_rise: nominal(0.012, 4.1),
        cell_fall: nominal(0.010, 3.3),
        rise_transition: nominal(0.008, 7.9),
        fall_transition: nominal(0.007, 6.2),
        sigma_cell_rise: sigma(0.012, 4.1, 0.041, 0.052),
        sigma_cell_fall: sigma(0.010, 3.3, 0.037, 0.049),
        sigma_rise_transition: sigma(0.008, 7.9, 0.033, 0.046),
        sigma_fall_transition: sigma(0.007, 6.2, 0.031, 0.044),
    }
}

fn internal_power(related_pin: &str, scale: f64) -> InternalPower {
    let slews = [0.01, 0.05, 0.3];
    let loads = [0.0005, 0.004, 0.02, 0.09];
    InternalPower {
        related_pin: related_pin.to_string(),
        when: None,
        rise_power: table(&slews, &loads, |slew, load| scale * (0.061 + 0.02 * slew + 1.6 * load)),
        fall_power: table(&slews, &loads, |slew, load| -scale * (0.023 + 0.01 * slew + 1.6 * load)),
    }
}

fn input(name: &str, rise: f64, fall: f64) -> Pin {
    Pin {
        name: name.to_string(),
        direction: Direction::Input,
        capacitance: Some((rise + fall) / 2.0),
        rise_capacitance: Some(rise),
        fall_capacitance: Some(fall),
        max_transition: Some(1.5),
        max_capacitance: None,
        function: None,
        timings: Vec::new(),
        internal_power: Vec::new(),
    }
}

fn output(function: &str, max_capacitance: f64, timings: Vec<Timing>, internal_power: Vec<InternalPower>) -> Pin {
    Pin {
        name: "Y".to_string(),
        direction: Direction::Output,
        capacitance: None,
        rise_capacitance: None,
        fall_capacitance: None,
        max_transition: Some(1.49),
        max_capacitance: Some(max_capacitance),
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

/// The library of tests/cases/liberty/sample.lib. Its values are made up from the formulas
/// above and come from no simulation or shipped file.
/// The kit's tt_025C_1v80 header values, written out for tests that need no kit file.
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
        default_max_transition: 1.5,
    }
}

pub fn sample_library() -> Library {
    let inverter = Cell {
        name: "sample_clkinv".to_string(),
        area: 16.2656,
        pg_pins: power_pins(),
        pins: vec![
            input("A", 0.0215, 0.0188),
            output(
                "(!A)",
                0.09,
                vec![timing("A", TimingSense::NegativeUnate, None, 1.0)],
                vec![internal_power("A", 1.0)],
            ),
        ],
        leakage: vec![
            Leakage { when: "A".to_string(), value: 0.0094 },
            Leakage { when: "!A".to_string(), value: 0.0043 },
        ],
    };
    let exclusive_nor = Cell {
        name: "sample_xnor2".to_string(),
        area: 7.5072,
        pg_pins: power_pins(),
        pins: vec![
            input("A", 0.0046, 0.0043),
            input("B", 0.0047, 0.0041),
            output(
                "(!(A^B))",
                0.07,
                vec![
                    timing("A", TimingSense::PositiveUnate, Some("B"), 1.7),
                    timing("A", TimingSense::NegativeUnate, Some("!B"), 1.9),
                    timing("B", TimingSense::PositiveUnate, Some("A"), 1.8),
                    timing("B", TimingSense::NegativeUnate, Some("!A"), 2.1),
                ],
                vec![internal_power("A", 0.4), internal_power("B", 0.45)],
            ),
        ],
        leakage: vec![
            Leakage { when: "!A&!B".to_string(), value: 0.0021 },
            Leakage { when: "!A&B".to_string(), value: 0.0037 },
            Leakage { when: "A&!B".to_string(), value: 0.0029 },
            Leakage { when: "A&B".to_string(), value: 0.0052 },
        ],
    };
    Library {
        name: "upkeep_sigma_sample".to_string(),
        comments: vec![
            "Made-up values for the writer and reader tests, from no simulation".to_string(),
            "Written by write_library from sample_library in src/liberty/sample.rs".to_string(),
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
