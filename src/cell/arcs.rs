use super::function::{bit, vector_when, when_text, TruthTable};
use crate::liberty::TimingSense;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
}

impl Sense {
    pub fn timing_sense(&self) -> TimingSense {
        match self {
            Sense::Positive => TimingSense::PositiveUnate,
            Sense::Negative => TimingSense::NegativeUnate,
        }
    }
}

/// States are whole input vectors with the related pin low.
#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub output: String,
    pub related_pin: String,
    pub sense: Sense,
    pub when: Option<String>,
    pub states: Vec<usize>,
}

impl Arc {
    pub fn label(&self) -> String {
        format!("{}->{}", self.related_pin, self.output)
    }

    /// As "A->Y negative"
    pub fn name(&self) -> String {
        let sense = match self.sense {
            Sense::Positive => "positive",
            Sense::Negative => "negative",
        };
        format!("{} {sense}", self.label())
    }

    /// The product of every other input at the state, as "A1&!A2&B1", or None where the pin
    /// has no side inputs
    pub fn state_when(&self, inputs: &[String], state: usize) -> Option<String> {
        let related = inputs.iter().position(|i| *i == self.related_pin).expect("related pin is an input");
        let (names, side) = side_state(inputs, related, state);
        (!names.is_empty()).then(|| vector_when(&names, side))
    }

    /// As "A->Y (!B)"
    pub fn state_label(&self, inputs: &[String], state: usize) -> String {
        match self.state_when(inputs, state) {
            Some(when) => format!("{} ({when})", self.label()),
            None => self.label(),
        }
    }
}

/// A pin that controls with both senses gets one arc per sense, each with the `when` of its
/// side states, which its internal power group carries.
pub fn find_arcs(table: &TruthTable) -> Vec<Arc> {
    let count = table.inputs.len();
    let mut arcs = Vec::new();
    for (output_index, output) in table.outputs.iter().enumerate() {
        for (input_index, input) in table.inputs.iter().enumerate() {
            let related_bit = 1usize << (count - 1 - input_index);
            let mut positive = Vec::new();
            let mut negative = Vec::new();
            for state in (0..1usize << count).filter(|v| v & related_bit == 0) {
                let low = table.values[state][output_index];
                let high = table.values[state | related_bit][output_index];
                match (low, high) {
                    (false, true) => positive.push(state),
                    (true, false) => negative.push(state),
                    _ => {}
                }
            }
            let both = !positive.is_empty() && !negative.is_empty();
            for (sense, states) in [(Sense::Positive, positive), (Sense::Negative, negative)] {
                if states.is_empty() {
                    continue;
                }
                let when = both.then(|| side_when(&table.inputs, input_index, &states));
                arcs.push(Arc { output: output.clone(), related_pin: input.clone(), sense, when, states });
            }
        }
    }
    arcs
}

fn side_when(inputs: &[String], related: usize, states: &[usize]) -> String {
    let side_names = side_state(inputs, related, 0).0;
    let side_states: Vec<usize> = states.iter().map(|&state| side_state(inputs, related, state).1).collect();
    when_text(&side_names, &side_states)
}

/// The names of the other inputs and their levels at the state, in the bit order of `vector_when`
fn side_state(inputs: &[String], related: usize, state: usize) -> (Vec<String>, usize) {
    let count = inputs.len();
    let names = inputs.iter().enumerate().filter(|(i, _)| *i != related).map(|(_, n)| n.clone()).collect();
    let side =
        (0..count).filter(|&i| i != related).fold(0usize, |side, i| (side << 1) | usize::from(bit(state, i, count)));
    (names, side)
}

/// The first one wins a tie.
pub fn slowest(values: &[f64]) -> usize {
    let mut best = 0;
    for (index, value) in values.iter().enumerate() {
        if *value > values[best] {
            best = index;
        }
    }
    best
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(inputs: &[&str], function: impl Fn(usize) -> bool) -> TruthTable {
        let count = inputs.len();
        TruthTable {
            inputs: inputs.iter().map(|s| s.to_string()).collect(),
            outputs: vec!["Y".to_string()],
            values: (0..1usize << count).map(|v| vec![function(v)]).collect(),
            leakage: vec![0.0; 1 << count],
        }
    }

    #[test]
    fn inverter_has_one_negative_arc() {
        let arcs = find_arcs(&table(&["A"], |v| v == 0));
        assert_eq!(arcs.len(), 1);
        assert_eq!(arcs[0].sense, Sense::Negative);
        assert_eq!(arcs[0].when, None);
        assert_eq!(arcs[0].states, [0]);
        assert_eq!(arcs[0].state_label(&["A".to_string()], 0), "A->Y");
    }

    #[test]
    fn nand_arc_holds_only_the_controlling_state() {
        let arcs = find_arcs(&table(&["A", "B"], |v| v != 3));
        assert_eq!(arcs.len(), 2);
        assert_eq!(
            (arcs[0].related_pin.as_str(), arcs[0].sense, arcs[0].states.clone()),
            ("A", Sense::Negative, vec![1])
        );
        assert_eq!(
            (arcs[1].related_pin.as_str(), arcs[1].sense, arcs[1].states.clone()),
            ("B", Sense::Negative, vec![2])
        );
        assert_eq!(arcs[0].when, None);
    }

    #[test]
    fn xnor_gets_one_group_per_sense() {
        let arcs = find_arcs(&table(&["A", "B"], |v| v == 0 || v == 3));
        let from_a: Vec<&Arc> = arcs.iter().filter(|a| a.related_pin == "A").collect();
        assert_eq!(from_a.len(), 2);
        assert_eq!((from_a[0].sense, from_a[0].when.as_deref()), (Sense::Positive, Some("B")));
        assert_eq!((from_a[1].sense, from_a[1].when.as_deref()), (Sense::Negative, Some("!B")));
        let inputs = ["A".to_string(), "B".to_string()];
        assert_eq!(from_a[0].state_label(&inputs, from_a[0].states[0]), "A->Y (B)");
    }

    #[test]
    fn three_input_xor_lists_two_side_states_per_sense() {
        let arcs = find_arcs(&table(&["A", "B", "C"], |v| v.count_ones() % 2 == 1));
        let positive = arcs.iter().find(|a| a.related_pin == "A" && a.sense == Sense::Positive).unwrap();
        assert_eq!(positive.states, [0, 3]);
        assert_eq!(positive.when.as_deref(), Some("(!B&!C) | (B&C)"));
    }

    #[test]
    fn state_when_names_every_other_input() {
        let inputs: Vec<String> = ["A1", "A2", "A3", "B1", "C1"].iter().map(|s| s.to_string()).collect();
        let arcs = find_arcs(&table(&["A1", "A2", "A3", "B1", "C1"], |v| v & 0b11 != 0b11 || v & 0b11100 == 0));
        let from_c1 = arcs.iter().find(|a| a.related_pin == "C1").unwrap();
        assert_eq!(from_c1.states, [0b00110, 0b01010, 0b01110, 0b10010, 0b10110, 0b11010, 0b11110]);
        assert_eq!(from_c1.state_when(&inputs, 0b10010).as_deref(), Some("A1&!A2&!A3&B1"));
        assert_eq!(from_c1.state_label(&inputs, 0b10010), "C1->Y (A1&!A2&!A3&B1)");
        let from_a2 = arcs.iter().find(|a| a.related_pin == "A2").unwrap();
        assert_eq!(from_a2.state_when(&inputs, 0b00011).as_deref(), Some("!A1&!A3&B1&C1"));
        let inverter = &find_arcs(&table(&["A"], |v| v == 0))[0];
        assert_eq!(inverter.state_when(&["A".to_string()], 0), None);
    }

    #[test]
    fn slowest_is_picked_in_both_orders() {
        assert_eq!(slowest(&[0.120, 0.135]), 1);
        assert_eq!(slowest(&[0.135, 0.120]), 0);
        assert_eq!(slowest(&[0.1, 0.3, 0.2]), 1);
        assert_eq!(slowest(&[0.2, 0.2]), 0);
    }
}
