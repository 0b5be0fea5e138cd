use std::path::PathBuf;

use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

use super::arcs::{Arc, Sense};
use super::function::bit;
use super::measure::{crossing, integral, levels, ramp_time, smooth_crossing, value_at, Direction};
use super::netlist::{self, Netlist, SUPPLY_SOURCE};
use super::{index_text, Setup};
use crate::liberty::Header;
use crate::spice::Session;

// QUANTITIES

pub const CELL_RISE: usize = 0;
pub const CELL_FALL: usize = 1;
pub const RISE_TRANSITION: usize = 2;
pub const FALL_TRANSITION: usize = 3;
pub const QUANTITY_NAMES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// Delays and transitions in s, energy per output edge in J and charge into the input over its edge window in C.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Measured {
    pub timing: [f64; 4],
    pub energy: [f64; 2],
    pub charge: [f64; 2],
}

// PLAN

/// In s. The step follows the low transition and the window the high one, so an estimate
/// from a smaller neighbour errs on the safe side of both.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Estimate {
    pub delay: f64,
    pub transition_low: f64,
    pub transition_high: f64,
}

impl Estimate {
    pub fn guess(slew_ns: f64) -> Estimate {
        let slew = slew_ns * 1e-9;
        Estimate { delay: slew, transition_low: slew, transition_high: slew }
    }

    pub fn from_measured(measured: &Measured) -> Estimate {
        let timing = measured.timing;
        Estimate {
            delay: timing[CELL_RISE].max(timing[CELL_FALL]),
            transition_low: timing[RISE_TRANSITION].min(timing[FALL_TRANSITION]),
            transition_high: timing[RISE_TRANSITION].max(timing[FALL_TRANSITION]),
        }
    }

    /// Scales the window only.
    pub fn scaled(&self, load_ratio: f64) -> Estimate {
        Estimate {
            delay: self.delay * load_ratio,
            transition_low: self.transition_low,
            transition_high: self.transition_high * load_ratio,
        }
    }

    /// A run that measured nothing gets a window four times as long.
    pub fn widened(&self, measured: Option<&Estimate>) -> Estimate {
        match measured {
            Some(measured) => Estimate {
                delay: self.delay.max(measured.delay),
                transition_low: self.transition_low.min(measured.transition_low),
                transition_high: measured.transition_high.max(1.5 * self.transition_high),
            },
            None => Estimate {
                delay: 4.0 * self.delay,
                transition_low: self.transition_low,
                transition_high: 4.0 * self.transition_high,
            },
        }
    }
}

/// The plan's step is 1/25 of the faster expected output transition. A run whose step came
/// out more than STEP_SLACK over 1/25 of the faster measured transition runs once more with
/// the measured value. The input ramp is resolved by its segments (RAMP_SEGMENTS).
const STEP_DIVISOR: f64 = 25.0;
const STEP_SLACK: f64 = 1.1;
/// Edge window after the ramp, in expected delays and output transitions. The nominal run
/// takes six transitions, because its internal energy is a small difference of the supply's
/// energy and C V^2 at large loads, and with four transitions clkinv_8's rise_power came out
/// negative. The sigma deck measures delays and transitions only and takes four.
const WINDOW_DELAYS: f64 = 2.0;
const WINDOW_TRANSITIONS: f64 = 6.0;
const SIGMA_WINDOW_TRANSITIONS: f64 = 4.0;
/// Each input ramp is written as this many equal segments of one line. Every corner is a
/// breakpoint, so the step can't cross the ramp in one go. With the truncation check alone a
/// 49 ps step crossed clkinv_8's 0.2 ns ramp and moved cell_rise by 1.7 ps.
const RAMP_SEGMENTS: usize = 8;
/// The sigma deck runs at reltol over this factor. At the plan's own reltol a change of
/// integration method to gear moved xnor2_1's early cell_rise sigma by 0.52 ps of 43.8 ps,
/// where a sigma entry must hold to 0.5 %, and half the step did not mend it.
const SIGMA_RELTOL_FACTOR: f64 = 10.0;
/// The settled reference runs at this share of the plan's step.
const SETTLED_STEP: f64 = 0.1;
/// In steps
const START_STEPS: f64 = 10.0;
/// In steps
const MAX_STEPS: f64 = 400_000.0;
/// Of the supply, from the rail
const SETTLE_FRACTION: f64 = 0.005;
/// Steps over which each end of an edge window averages its static current
const STATIC_STEPS: f64 = 10.0;

/// Every run of a point shares its plan's step. The sigma deck runs all copies of a point in
/// one transient on the sigma window, so that the numerical floor cancels in the differences.
/// Slew and load are in ns and pF, the times in s.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Plan {
    pub slew: f64,
    pub load: f64,
    pub step: f64,
    pub start: f64,
    pub edge: f64,
    /// The sigma deck's edge window
    pub sigma_edge: f64,
}

impl Plan {
    pub fn new(header: &Header, slew: f64, load: f64, estimate: &Estimate) -> Result<Plan> {
        Plan::with_rule(header, slew, load, estimate, estimate.transition_low, SIGMA_WINDOW_TRANSITIONS)
    }

    /// The first plan, kept to measure the CPU that the plan saves: a step of 1/25 of the
    /// smaller of slew and transition, and two delays and six transitions in every window
    pub fn first(header: &Header, slew: f64, load: f64, estimate: &Estimate) -> Result<Plan> {
        let fastest = (slew * 1e-9).min(estimate.transition_low);
        Plan::with_rule(header, slew, load, estimate, fastest, WINDOW_TRANSITIONS)
    }

    fn with_rule(
        header: &Header,
        slew: f64,
        load: f64,
        estimate: &Estimate,
        fastest: f64,
        sigma_transitions: f64,
    ) -> Result<Plan> {
        let slew_time = slew * 1e-9;
        let step = fastest / STEP_DIVISOR;
        let ramp = ramp_time(header, slew_time, Direction::Rise).max(ramp_time(header, slew_time, Direction::Fall));
        let window =
            |transitions: f64| ramp + WINDOW_DELAYS * estimate.delay.max(0.0) + transitions * estimate.transition_high;
        let (edge, sigma_edge) = (window(WINDOW_TRANSITIONS), window(sigma_transitions));
        let plan = Plan { slew, load, step, start: START_STEPS * step, edge, sigma_edge };
        let steps = plan.stop() / step;
        if !(step > 0.0 && steps.is_finite()) {
            bail!("the plan has a step of {step:.3e} s");
        }
        if steps > MAX_STEPS {
            bail!("the plan needs {steps:.3e} time steps, more than the limit of {MAX_STEPS:.0}");
        }
        Ok(plan)
    }

    /// The same windows at a tenth of the step, for the settled reference
    pub fn settled(&self) -> Plan {
        Plan { step: self.step * SETTLED_STEP, ..*self }
    }

    /// The sigma deck's window at the same step
    pub fn sigma(&self) -> Plan {
        Plan { edge: self.sigma_edge, ..*self }
    }

    pub fn stop(&self) -> f64 {
        self.start + 2.0 * self.edge
    }

    pub fn analysis(&self) -> String {
        format!("tran {:.9e} {:.9e} 0 {:.9e}", self.step, self.stop(), self.step)
    }
}

// OPTIONS

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum Method {
    Trap,
    Gear,
}

/// Simulator options of the timing decks. The charge tolerance is 1e-18 C because the
/// default 1e-14 C is several times the charge on a femtofarad node, and the truncation
/// check alone then lets the step run far past the edges.
#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct Options {
    pub chgtol: f64,
    pub reltol: f64,
    pub method: Method,
}

impl Options {
    pub const PLAN: Options = Options { chgtol: 1e-18, reltol: 1e-3, method: Method::Trap };
    pub const FIRST: Options = Options { chgtol: 1e-14, reltol: 1e-3, method: Method::Trap };
    pub const SETTLED: Options = Options { chgtol: 1e-18, reltol: 1e-4, method: Method::Trap };

    pub fn gear(self) -> Options {
        Options { method: Method::Gear, ..self }
    }

    pub fn tighter(self, factor: f64) -> Options {
        Options { reltol: self.reltol / factor, ..self }
    }

    pub fn line(&self) -> String {
        let method = match self.method {
            Method::Trap => "trap",
            Method::Gear => "gear",
        };
        format!(".option chgtol={:e} reltol={:e} method={method}", self.chgtol, self.reltol)
    }
}

// DECK

const LOAD: &str = "CLOAD";

/// Copies of the bench in one deck share every timepoint, so that the differences between
/// them carry none of the step control's noise. Copy 0 keeps the plain names, and copy k
/// adds this suffix and k to every node, source and instance.
const COPY_SUFFIX: &str = "_c";

pub fn copy_name(name: &str, copy: usize) -> String {
    if copy == 0 {
        name.to_string()
    } else {
        format!("{name}{COPY_SUFFIX}{copy}")
    }
}

/// A device path of the top instance in copy `copy`
pub fn copy_path(path: &str, copy: usize) -> String {
    let top = format!("m.{}.", netlist::TOP_INSTANCE);
    match path.strip_prefix(&top) {
        Some(rest) if copy > 0 => format!("m.{}.{rest}", copy_name(netlist::TOP_INSTANCE, copy)),
        _ => path.to_string(),
    }
}

/// The related pin rises and then falls in one transient.
pub struct StateBench<'a> {
    pub setup: &'a Setup<'a>,
    pub netlist: &'a Netlist,
    pub arc: &'a Arc,
    pub state: usize,
}

pub struct Waveforms {
    pub time: Vec<f64>,
    pub input: Vec<f64>,
    pub output: Vec<f64>,
    pub supply_current: Vec<f64>,
    pub input_current: Vec<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Shortfall {
    pub reason: String,
    pub measured: Option<Estimate>,
}

impl StateBench<'_> {
    pub fn label(&self) -> String {
        self.arc.state_label(&self.netlist.inputs(), self.state)
    }

    /// The related pin's PWL points, in the text that both the deck and its alters give ngspice
    fn waveform(&self, plan: &Plan) -> String {
        let supply = self.setup.corner.supply;
        let rise = ramp_time(self.setup.header, plan.slew * 1e-9, Direction::Rise);
        let fall = ramp_time(self.setup.header, plan.slew * 1e-9, Direction::Fall);
        let mut points = vec!["0 0".to_string()];
        for (start, ramp, from, to) in [(plan.start, rise, 0.0, supply), (plan.start + plan.edge, fall, supply, 0.0)] {
            for segment in 0..=RAMP_SEGMENTS {
                let share = segment as f64 / RAMP_SEGMENTS as f64;
                points.push(format!("{:.9e} {}", start + share * ramp, from + share * (to - from)));
            }
        }
        points.join(" ")
    }

    fn load_value(plan: &Plan) -> String {
        format!("{:.9e}", plan.load * 1e-12)
    }

    fn sources(&self, plan: &Plan, copy: usize) -> String {
        let inputs = self.netlist.inputs();
        let mut sources = Vec::new();
        for (index, input) in inputs.iter().enumerate() {
            let name = copy_name(&netlist::source(input), copy).to_ascii_uppercase();
            let node = copy_name(&netlist::node(input), copy);
            if *input == self.arc.related_pin {
                sources.push(format!("{name} {node} 0 PWL({})", self.waveform(plan)));
            } else {
                let level = if bit(self.state, index, inputs.len()) { self.setup.corner.supply } else { 0.0 };
                sources.push(format!("{name} {node} 0 {level}"));
            }
        }
        sources.join("\n")
    }

    fn load_line(&self, plan: &Plan, copy: usize) -> String {
        let name = copy_name(LOAD, copy);
        format!("{name} {} 0 {}", copy_name(&netlist::node(&self.arc.output), copy), Self::load_value(plan))
    }

    /// Copy `copy` of the cell instance, its supply, sources and load, on `subcircuit`
    fn copy_lines(&self, plan: &Plan, copy: usize, subcircuit: &str) -> String {
        let mut instance = vec![copy_name(netlist::TOP_INSTANCE, copy).to_ascii_uppercase()];
        let base: Vec<String> = self.netlist.instance_line().split_whitespace().map(str::to_string).collect();
        for node in &base[1..base.len() - 1] {
            instance.push(if node == "0" { node.clone() } else { copy_name(node, copy) });
        }
        instance.push(subcircuit.to_string());
        let supply = copy_name(SUPPLY_SOURCE, copy).to_ascii_uppercase();
        let supply_node = copy_name(netlist::SUPPLY_NODE, copy);
        format!(
            "{}\n{supply} {supply_node} 0 {}\n{}\n{}",
            instance.join(" "),
            self.setup.corner.supply,
            self.sources(plan, copy),
            self.load_line(plan, copy)
        )
    }

    fn deck_name(&self, copies: usize) -> String {
        let width = self.netlist.inputs().len();
        let suffix = if copies > 1 { format!("_copies{copies}") } else { String::new() };
        format!(
            "cell_timing_{}_{}_{}_state{:0width$b}{suffix}.sp",
            self.netlist.cell, self.arc.related_pin, self.arc.output, self.state,
        )
    }

    fn title(&self, plan: &Plan) -> String {
        format!("{} at slew {} ns, load {} pF", self.label(), index_text(plan.slew), index_text(plan.load))
    }

    /// One deck for each side state, written at the plan of its first point
    pub fn write(&self, plan: &Plan) -> Result<PathBuf> {
        let (sources, load) = (self.sources(plan, 0), self.load_line(plan, 0));
        self.setup.write_timing_deck(self.netlist, &self.title(plan), &sources, &load, "", &self.deck_name(1))
    }

    /// A deck of copy 0 on the cell's own subcircuit and one more copy for each name in
    /// `subcircuits`, with `blocks` holding any subcircuit that the cell's netlist does not. It
    /// runs at the options' reltol over SIGMA_RELTOL_FACTOR.
    pub fn write_copies(&self, plan: &Plan, subcircuits: &[String], blocks: &str) -> Result<PathBuf> {
        let (sources, load) = (self.sources(plan, 0), self.load_line(plan, 0));
        let mut copies = vec![blocks.to_string()];
        for (index, subcircuit) in subcircuits.iter().enumerate() {
            copies.push(self.copy_lines(plan, index + 1, subcircuit));
        }
        let name = self.deck_name(subcircuits.len() + 1);
        let setup = self.setup.with_options(self.setup.options.tighter(SIGMA_RELTOL_FACTOR));
        setup.write_timing_deck(self.netlist, &self.title(plan), &sources, &load, &copies.join("\n"), &name)
    }

    /// Moves every copy of the loaded deck of this bench to the plan's slew and load.
    pub fn move_to(&self, session: &mut Session, plan: &Plan, copies: usize) -> Result<()> {
        let source = netlist::source(&self.arc.related_pin);
        for copy in 0..copies {
            let waveform = format!("[ {} ]", self.waveform(plan));
            session.set_stimulus(&format!("@{}[pwl]", copy_name(&source, copy)), &waveform)?;
            session.set_stimulus(&copy_name(&LOAD.to_ascii_lowercase(), copy), &Self::load_value(plan))?;
        }
        Ok(())
    }

    pub fn transient(&self, session: &mut Session, plan: &Plan) -> Result<Waveforms> {
        Ok(self.transient_copies(session, plan, 1)?.remove(0))
    }

    /// The waveforms of each copy of one transient
    pub fn transient_copies(&self, session: &mut Session, plan: &Plan, copies: usize) -> Result<Vec<Waveforms>> {
        session.analyse(&plan.analysis())?;
        let time = session.vector("time")?;
        let input = netlist::node(&self.arc.related_pin);
        let output = netlist::node(&self.arc.output);
        let source = netlist::source(&self.arc.related_pin);
        let mut found = Vec::new();
        for copy in 0..copies {
            found.push(Waveforms {
                time: time.clone(),
                input: session.vector(&copy_name(&input, copy))?,
                output: session.vector(&copy_name(&output, copy))?,
                supply_current: session.vector(&format!("{}#branch", copy_name(SUPPLY_SOURCE, copy)))?,
                input_current: session.vector(&format!("{}#branch", copy_name(&source, copy)))?,
            });
        }
        Ok(found)
    }

    pub fn measure(&self, waveforms: &Waveforms, plan: &Plan) -> Result<std::result::Result<Measured, Shortfall>> {
        measure_waveforms(self.setup.header, self.setup.corner.supply, self.arc.sense, waveforms, plan)
    }
}

// MEASUREMENT

/// A run whose output does not cross, does not settle in its window or is too fast for the
/// step falls short, and anything else wrong fails.
pub fn measure_waveforms(
    header: &Header,
    supply: f64,
    sense: Sense,
    waveforms: &Waveforms,
    plan: &Plan,
) -> Result<std::result::Result<Measured, Shortfall>> {
    let time = &waveforms.time;
    let first_output = match sense {
        Sense::Positive => Direction::Rise,
        Sense::Negative => Direction::Fall,
    };
    let rail = |direction: Direction| if direction == Direction::Rise { supply } else { 0.0 };

    let end = time.last().copied().unwrap_or(0.0);
    if end < plan.stop() - plan.step {
        bail!("the transient ends at {end:.4e} s, before its stop time {:.4e} s", plan.stop());
    }
    let before = value_at(time, &waveforms.output, plan.start)
        .ok_or_else(|| anyhow::anyhow!("the run ends before its first edge"))?;
    if !settled(before, rail(first_output.opposite()), supply) {
        bail!(
            "the output sits at {before:.4} V before the first edge, off its {} rail",
            first_output.opposite().name()
        );
    }

    let mut timing = [0.0; 4];
    let mut energy = [0.0; 2];
    let mut charge = [0.0; 2];
    let mut seen = Vec::new();
    for (edge, input_direction) in [Direction::Rise, Direction::Fall].into_iter().enumerate() {
        let output_direction = if edge == 0 { first_output } else { first_output.opposite() };
        let from = plan.start + edge as f64 * plan.edge;
        let to = (from + plan.edge).min(end);
        let input_levels = levels(header, supply, input_direction);
        let output_levels = levels(header, supply, output_direction);
        let edge_name = format!("output {} edge", output_direction.name());

        let Some(input_time) = crossing(time, &waveforms.input, input_levels.input, input_direction, from, to) else {
            bail!("the input does not cross {:.4} V on its {} edge", input_levels.input, input_direction.name());
        };
        let found = [output_levels.output, output_levels.lower, output_levels.upper]
            .map(|level| smooth_crossing(time, &waveforms.output, level, output_direction, from, to));
        let [Some(output_time), Some(lower_time), Some(upper_time)] = found else {
            let estimate = (!seen.is_empty()).then(|| summary(&seen));
            return Ok(Err(Shortfall {
                reason: format!("the {edge_name} does not cross its trip points in the window"),
                measured: estimate,
            }));
        };
        let delay = output_time - input_time;
        let transition = match output_direction {
            Direction::Rise => upper_time - lower_time,
            Direction::Fall => lower_time - upper_time,
        } / header.slew_derate_from_library;
        if transition <= 0.0 {
            bail!("the {edge_name} has a transition of {transition:.4e} s");
        }
        seen.push((delay, transition));

        let (delay_index, transition_index, energy_index) = match output_direction {
            Direction::Rise => (CELL_RISE, RISE_TRANSITION, 0),
            Direction::Fall => (CELL_FALL, FALL_TRANSITION, 1),
        };
        timing[delay_index] = delay;
        timing[transition_index] = transition;

        let Some(last) = value_at(time, &waveforms.output, to) else {
            bail!("the run ends before the window of the {edge_name} does");
        };
        if !settled(last, rail(output_direction), supply) {
            return Ok(Err(Shortfall {
                reason: format!("the {edge_name} ends at {last:.4} V, not settled at its rail"),
                measured: Some(summary(&seen)),
            }));
        }

        let drawn = integral(time, &waveforms.supply_current, from, to).unwrap_or(f64::NAN) * -supply;
        // Take each end's static current as the mean over the steps before it, because the
        // trapezoidal rule rings from step to step after an edge. One sample of it times the
        // window moved clkinv_8's fall_power at its largest load by up to 0.056 pJ, and the
        // mean keeps every power entry of the sample within 0.0014 pJ of the first plan's.
        let static_power = [from, to].map(|at| {
            let begin = (at - STATIC_STEPS * plan.step).max(time.first().copied().unwrap_or(0.0));
            -supply * integral(time, &waveforms.supply_current, begin, at).unwrap_or(f64::NAN) / (at - begin)
        });
        let leakage = 0.5 * (static_power[0] + static_power[1]) * (to - from);
        let load_energy = if output_direction == Direction::Rise { plan.load * 1e-12 * supply * supply } else { 0.0 };
        energy[energy_index] = drawn - leakage - load_energy;

        // Take the input charge over the whole edge window, because the charge that flows
        // through the gate-to-drain capacitances while the output switches is the driver's
        // to deliver, whether or not the ramp has ended by then.
        let into_input = integral(time, &waveforms.input_current, from, to).unwrap_or(f64::NAN);
        charge[edge] = if input_direction == Direction::Rise { -into_input } else { into_input };
    }
    if energy.iter().chain(&charge).any(|v| !v.is_finite()) {
        bail!("energy or input charge is not finite");
    }

    let fastest = timing[RISE_TRANSITION].min(timing[FALL_TRANSITION]);
    if plan.step > STEP_SLACK * fastest / STEP_DIVISOR {
        return Ok(Err(Shortfall {
            reason: format!(
                "the step {:.3e} s is more than {:.0} % over 1/{STEP_DIVISOR} of the faster output edge {fastest:.3e} s",
                plan.step,
                (STEP_SLACK - 1.0) * 100.0
            ),
            measured: Some(summary(&seen)),
        }));
    }
    Ok(Ok(Measured { timing, energy, charge }))
}

fn settled(value: f64, rail: f64, supply: f64) -> bool {
    (value - rail).abs() <= SETTLE_FRACTION * supply
}

fn summary(seen: &[(f64, f64)]) -> Estimate {
    Estimate {
        delay: seen.iter().map(|s| s.0).fold(f64::MIN, f64::max),
        transition_low: seen.iter().map(|s| s.1).fold(f64::MAX, f64::min),
        transition_high: seen.iter().map(|s| s.1).fold(f64::MIN, f64::max),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::sample::sample_header as header;

    #[test]
    fn step_follows_the_faster_output_edge() {
        let estimate = Estimate { delay: 50e-12, transition_low: 40e-12, transition_high: 60e-12 };
        let plan = Plan::new(&header(), 0.1, 0.01, &estimate).unwrap();
        assert!((plan.step - 40e-12 / 25.0).abs() < 1e-24);
        assert!((plan.edge - (0.1e-9 / 0.6 + 100e-12 + 360e-12)).abs() < 1e-21);
        assert!((plan.sigma().edge - (0.1e-9 / 0.6 + 100e-12 + 240e-12)).abs() < 1e-21);
        assert_eq!(plan.sigma().step, plan.step);
        let fast_input = Plan::new(&header(), 0.01, 0.01, &estimate).unwrap();
        assert!((fast_input.step - 40e-12 / 25.0).abs() < 1e-24);
        assert!(fast_input.analysis().starts_with("tran 1.600000000e-12 "));
        assert_eq!(fast_input.settled().step, fast_input.step * 0.1);
        assert_eq!(fast_input.settled().edge, fast_input.edge);
    }

    #[test]
    fn first_plan_follows_the_smaller_of_slew_and_transition() {
        let estimate = Estimate { delay: 50e-12, transition_low: 40e-12, transition_high: 60e-12 };
        let plan = Plan::first(&header(), 0.01, 0.01, &estimate).unwrap();
        assert!((plan.step - 0.01e-9 / 25.0).abs() < 1e-24);
        assert!((plan.edge - (0.01e-9 / 0.6 + 100e-12 + 360e-12)).abs() < 1e-21);
    }

    #[test]
    fn options_are_written_as_one_line() {
        assert_eq!(Options::PLAN.line(), ".option chgtol=1e-18 reltol=1e-3 method=trap");
        assert_eq!(Options::PLAN.gear().tighter(10.0).line(), ".option chgtol=1e-18 reltol=1e-4 method=gear");
        assert_eq!(Options::FIRST.line(), ".option chgtol=1e-14 reltol=1e-3 method=trap");
    }

    #[test]
    fn copies_rename_the_top_instance_only() {
        assert_eq!(copy_name("vpwr", 0), "vpwr");
        assert_eq!(copy_name("vpwr", 3), "vpwr_c3");
        assert_eq!(copy_path("m.xdut.x1.msky130_fd_pr__nfet_01v8", 2), "m.xdut_c2.x1.msky130_fd_pr__nfet_01v8");
        assert_eq!(copy_path("m.xdut.x1.msky130_fd_pr__nfet_01v8", 0), "m.xdut.x1.msky130_fd_pr__nfet_01v8");
    }

    #[test]
    fn plan_past_the_step_limit_fails() {
        let slow = Estimate { delay: 1e-6, transition_low: 1e-12, transition_high: 1e-6 };
        let error = Plan::new(&header(), 0.01, 1.0, &slow).unwrap_err().to_string();
        assert!(error.contains("time steps"), "{error}");
        let zero = Estimate { delay: 0.0, transition_low: 0.0, transition_high: 0.0 };
        assert!(Plan::new(&header(), 0.01, 1.0, &zero).is_err());
    }

    #[test]
    fn neighbour_estimates_scale_only_the_window() {
        let estimate = Estimate { delay: 10.0, transition_low: 4.0, transition_high: 5.0 };
        assert_eq!(estimate.scaled(3.0), Estimate { delay: 30.0, transition_low: 4.0, transition_high: 15.0 });
        let measured = Estimate { delay: 12.0, transition_low: 3.0, transition_high: 6.0 };
        assert_eq!(
            estimate.widened(Some(&measured)),
            Estimate { delay: 12.0, transition_low: 3.0, transition_high: 7.5 }
        );
        assert_eq!(estimate.widened(None), Estimate { delay: 40.0, transition_low: 4.0, transition_high: 20.0 });
    }

    #[test]
    fn plan_just_past_the_step_count_fails() {
        let header = header();
        let slew = 0.01;
        let step = slew * 1e-9 / STEP_DIVISOR;
        let ramp = ramp_time(&header, slew * 1e-9, Direction::Rise);
        let estimate = |steps: f64| {
            let edge = 0.5 * (steps - START_STEPS) * step;
            Estimate { delay: 0.0, transition_low: slew * 1e-9, transition_high: (edge - ramp) / WINDOW_TRANSITIONS }
        };
        assert!(Plan::new(&header, slew, 0.01, &estimate(MAX_STEPS * (1.0 - 1e-6))).is_ok());
        let error = Plan::new(&header, slew, 0.01, &estimate(MAX_STEPS * (1.0 + 1e-6))).unwrap_err().to_string();
        assert!(error.contains("time steps"), "{error}");
    }

    // SYNTHETIC WAVEFORMS

    const SUPPLY: f64 = 1.8;

    fn synthetic_plan(step: f64) -> Plan {
        Plan { slew: 0.3, load: 0.01, step, start: 100e-12, edge: 1000e-12, sigma_edge: 1000e-12 }
    }

    fn linear(points: &[(f64, f64)], at: f64) -> f64 {
        let index = points.partition_point(|point| point.0 <= at);
        if index == 0 {
            return points[0].1;
        }
        if index == points.len() {
            return points[index - 1].1;
        }
        let ((t0, v0), (t1, v1)) = (points[index - 1], points[index]);
        v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    }

    /// An inverter on a 1 ps grid whose output starts at `start`, falls to `low` and rises to
    /// `high`, each edge 200 ps long and starting at the input's 50 % crossing.
    fn inverter(plan: &Plan, start: f64, low: f64, high: f64) -> Waveforms {
        let ramp = ramp_time(&header(), plan.slew * 1e-9, Direction::Rise);
        let (rise, fall) = (plan.start, plan.start + plan.edge);
        let (rise_crossing, fall_crossing) = (rise + 0.5 * ramp, fall + 0.5 * ramp);
        let input = [(0.0, 0.0), (rise, 0.0), (rise + ramp, SUPPLY), (fall, SUPPLY), (fall + ramp, 0.0)];
        let output = [
            (0.0, start),
            (rise_crossing, start),
            (rise_crossing + 200e-12, low),
            (fall_crossing, low),
            (fall_crossing + 200e-12, high),
        ];
        let time: Vec<f64> = (0..=2100).map(|k| k as f64 * 1e-12).collect();
        Waveforms {
            input: time.iter().map(|&t| linear(&input, t)).collect(),
            output: time.iter().map(|&t| linear(&output, t)).collect(),
            supply_current: vec![0.0; time.len()],
            input_current: vec![0.0; time.len()],
            time,
        }
    }

    fn measure(plan: &Plan, waveforms: &Waveforms) -> Result<std::result::Result<Measured, Shortfall>> {
        measure_waveforms(&header(), SUPPLY, Sense::Negative, waveforms, plan)
    }

    #[test]
    fn synthetic_inverter_gives_its_delays_and_transitions() {
        let plan = synthetic_plan(1e-12);
        let measured = measure(&plan, &inverter(&plan, SUPPLY, 0.0, SUPPLY)).unwrap().unwrap();
        for (quantity, expected) in [(CELL_FALL, 100e-12), (CELL_RISE, 100e-12), (FALL_TRANSITION, 120e-12)] {
            assert!((measured.timing[quantity] - expected).abs() < 1e-15, "{}", QUANTITY_NAMES[quantity]);
        }
        assert!((measured.timing[RISE_TRANSITION] - 120e-12).abs() < 1e-15);
    }

    #[test]
    fn output_just_off_its_rail_falls_short() {
        let plan = synthetic_plan(1e-12);
        let margin = SETTLE_FRACTION * SUPPLY;
        let inside = [(0.99 * margin, SUPPLY), (0.0, SUPPLY - 0.99 * margin)];
        for (low, high) in inside {
            assert!(measure(&plan, &inverter(&plan, SUPPLY, low, high)).unwrap().is_ok(), "{low} {high}");
        }
        let outside = [(1.01 * margin, SUPPLY, "output fall edge"), (0.0, SUPPLY - 1.01 * margin, "output rise edge")];
        for (low, high, edge) in outside {
            let shortfall = measure(&plan, &inverter(&plan, SUPPLY, low, high)).unwrap().unwrap_err();
            assert!(
                shortfall.reason.contains(edge) && shortfall.reason.contains("not settled"),
                "{}",
                shortfall.reason
            );
        }
    }

    #[test]
    fn output_just_off_its_rail_before_the_first_edge_fails() {
        let plan = synthetic_plan(1e-12);
        let margin = SETTLE_FRACTION * SUPPLY;
        assert!(measure(&plan, &inverter(&plan, SUPPLY - 0.99 * margin, 0.0, SUPPLY)).unwrap().is_ok());
        let error = measure(&plan, &inverter(&plan, SUPPLY - 1.01 * margin, 0.0, SUPPLY)).unwrap_err().to_string();
        assert!(error.contains("before the first edge"), "{error}");
    }

    /// Input current in A as rectangles of (from, to, current) in s, each edge 1 ps long.
    fn pulses(time: &[f64], rectangles: &[(f64, f64, f64)]) -> Vec<f64> {
        time.iter()
            .map(|&t| {
                rectangles
                    .iter()
                    .map(|&(from, to, current)| {
                        linear(&[(from - 1e-12, 0.0), (from, current), (to, current), (to + 1e-12, 0.0)], t)
                    })
                    .sum()
            })
            .collect()
    }

    /// The ramps of the synthetic plan run from 100 to 600 ps and from 1100 to 1600 ps, and
    /// the edge windows from 100 to 1100 ps and from 1100 to 2100 ps.
    fn charges(rectangles: &[(f64, f64, f64)]) -> [f64; 2] {
        let plan = synthetic_plan(1e-12);
        let mut waveforms = inverter(&plan, SUPPLY, 0.0, SUPPLY);
        waveforms.input_current = pulses(&waveforms.time, rectangles);
        measure(&plan, &waveforms).unwrap().unwrap().charge
    }

    #[test]
    fn input_charge_over_the_edge_window_is_counted() {
        let inside = [(200e-12, 400e-12, -1e-4), (1300e-12, 1400e-12, 1e-4)];
        let after = [(650e-12, 900e-12, -3e-4), (1650e-12, 2000e-12, 3e-4)];
        let both: Vec<_> = inside.iter().chain(&after).copied().collect();
        let [rise, fall] = charges(&both);
        assert!((rise - (1e-4 * 201e-12 + 3e-4 * 251e-12)).abs() < 1e-20, "{rise:e}");
        assert!((fall - (1e-4 * 101e-12 + 3e-4 * 351e-12)).abs() < 1e-20, "{fall:e}");
    }

    #[test]
    fn input_charge_counts_to_the_edge_whose_window_holds_it() {
        let [rise, fall] = charges(&[(1050e-12, 1080e-12, -5e-4), (1150e-12, 1180e-12, 2e-4)]);
        assert!((rise - 5e-4 * 31e-12).abs() < 1e-20, "{rise:e}");
        assert!((fall - 2e-4 * 31e-12).abs() < 1e-20, "{fall:e}");
    }

    #[test]
    fn rise_and_fall_charge_differ_in_their_order() {
        let [rise, fall] = charges(&[(200e-12, 400e-12, -2e-4), (1200e-12, 1400e-12, 1e-4)]);
        assert!(rise > 1.9 * fall && fall > 0.0, "rise {rise:e} fall {fall:e}");
        let [rise, fall] = charges(&[(200e-12, 400e-12, -1e-4), (1200e-12, 1400e-12, 2e-4)]);
        assert!(fall > 1.9 * rise && rise > 0.0, "rise {rise:e} fall {fall:e}");
    }

    #[test]
    fn step_just_past_the_limit_falls_short() {
        let waveforms = inverter(&synthetic_plan(1e-12), SUPPLY, 0.0, SUPPLY);
        let measured = measure(&synthetic_plan(1e-12), &waveforms).unwrap().unwrap();
        let fastest = measured.timing[RISE_TRANSITION].min(measured.timing[FALL_TRANSITION]);
        let limit = STEP_SLACK * fastest / STEP_DIVISOR;

        assert!(measure(&synthetic_plan(limit * (1.0 - 1e-9)), &waveforms).unwrap().is_ok());
        let shortfall = measure(&synthetic_plan(limit * (1.0 + 1e-9)), &waveforms).unwrap().unwrap_err();
        assert!(shortfall.reason.contains("faster output edge"), "{}", shortfall.reason);
        assert!(shortfall.measured.is_some());
    }
}
