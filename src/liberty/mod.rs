#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub leakage_power_unit: String,
    pub pulling_resistance_unit: String,
    /// Scale and unit, as (1.0, "pf").
    pub capacitive_load_unit: (f64, String),
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub default_max_transition: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Conditions {
    pub name: String,
    pub process: f64,
    pub voltage: f64,
    pub temperature: f64,
}

/// Times in ns, loads in pF and internal energy in pJ, which the header's units must match.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum TimingSense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

impl TimingSense {
    pub fn liberty_name(&self) -> &'static str {
        match self {
            TimingSense::PositiveUnate => "positive_unate",
            TimingSense::NegativeUnate => "negative_unate",
            TimingSense::NonUnate => "non_unate",
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct SigmaPair {
    pub early: Table,
    pub late: Table,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    pub timing_sense: TimingSense,
    pub when: Option<String>,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    pub sigma_cell_rise: SigmaPair,
    pub sigma_cell_fall: SigmaPair,
    pub sigma_rise_transition: SigmaPair,
    pub sigma_fall_transition: SigmaPair,
}

#[derive(Debug, Clone, PartialEq)]
pub struct InternalPower {
    pub related_pin: String,
    pub when: Option<String>,
    pub rise_power: Table,
    pub fall_power: Table,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub function: Option<String>,
    pub timings: Vec<Timing>,
    pub internal_power: Vec<InternalPower>,
}

/// In nW.
#[derive(Debug, Clone, PartialEq)]
pub struct Leakage {
    pub when: String,
    pub value: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PgType {
    PrimaryPower,
    PrimaryGround,
    Nwell,
    Pwell,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PgPin {
    pub name: String,
    pub pg_type: PgType,
    pub voltage_name: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    pub pg_pins: Vec<PgPin>,
    pub pins: Vec<Pin>,
    pub leakage: Vec<Leakage>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub name: String,
    pub comments: Vec<String>,
    pub header: Header,
    pub conditions: Conditions,
    pub voltages: Vec<(String, f64)>,
    pub cells: Vec<Cell>,
}

pub mod copied;
pub mod interpolate;
pub mod readback;
pub mod sample;
pub mod writer;
