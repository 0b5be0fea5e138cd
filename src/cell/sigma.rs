use anyhow::{bail, Context, Result};

use super::bench::QUANTITY_NAMES;
use super::Changes;
use crate::process::Process;
use crate::variation::TransistorGroup;

/// Cells are differenced at plus and minus this many sigma.
pub const MULTIPLE: f64 = 1.0;

// VARIED PARAMETERS

/// One local parameter of one transistor group. `step` is each finger's move at one group
/// sigma, in the process file's unit.
#[derive(Debug, Clone, PartialEq)]
pub struct GroupParameter {
    pub group: usize,
    /// Index and name of the local parameter in the process file
    pub parameter: usize,
    pub local: String,
    /// The local parameter and the group
    pub name: String,
    pub step: f64,
    /// Whether the kit's mismatch section draws the parameter. One that is drawn and skipped has a
    /// zero spread.
    pub drawn: bool,
}

impl GroupParameter {
    /// Values of every local parameter at `multiple` sigma of this one
    pub fn values(&self, count: usize, multiple: f64) -> Vec<f64> {
        let mut values = vec![0.0; count];
        values[self.parameter] = self.step * multiple;
        values
    }

    /// Why a skipped parameter is not varied
    pub fn reason(&self) -> &'static str {
        if self.drawn {
            "zero spread"
        } else {
            "not drawn by the kit"
        }
    }
}

/// Gives the varied parameters and those skipped, either not drawn by the kit or with a zero
/// spread. A cell left with none varied fails.
pub fn group_parameters(
    process: &Process,
    groups: &[TransistorGroup],
) -> Result<(Vec<GroupParameter>, Vec<GroupParameter>)> {
    let mut varied = Vec::new();
    let mut skipped = Vec::new();
    for (group_index, group) in groups.iter().enumerate() {
        let step = group.step();
        if step.len() != process.local_parameters.len() || group.drawn.len() != step.len() {
            bail!(
                "{} has {} sigmas and {} drawn flags for {} local parameters",
                group.label(),
                step.len(),
                group.drawn.len(),
                process.local_parameters.len()
            );
        }
        for (index, parameter) in process.local_parameters.iter().enumerate() {
            let found = GroupParameter {
                group: group_index,
                parameter: index,
                local: parameter.name.clone(),
                name: format!("{} of {}", parameter.name, group.label()),
                step: step[index],
                drawn: group.drawn[index],
            };
            if !found.drawn || found.step == 0.0 {
                skipped.push(found);
            } else {
                varied.push(found);
            }
        }
    }
    if varied.is_empty() {
        bail!("no local parameter varies ({})", skipped_text(&skipped));
    }
    Ok((varied, skipped))
}

/// Skipped parameters with their reasons, for messages
pub fn skipped_text(skipped: &[GroupParameter]) -> String {
    let names: Vec<String> = skipped.iter().map(|p| format!("{} ({})", p.name, p.reason())).collect();
    names.join(", ")
}

// EARLY AND LATE

/// Changes (up, down) are at plus and minus MULTIPLE sigma of each parameter, and each
/// parameter's late and early sigma add in quadrature.
pub fn late_early(changes: &[(f64, f64)]) -> Result<(f64, f64)> {
    if changes.is_empty() {
        bail!("no parameter was varied, so there is no late or early sigma");
    }
    if let Some((up, down)) = changes.iter().find(|(up, down)| !(up.is_finite() && down.is_finite())) {
        bail!("a change of {up} up and {down} down is not finite");
    }
    let mut late = 0.0;
    let mut early = 0.0;
    for &change in changes {
        let (late_k, early_k) = late_early_terms(change);
        late += late_k * late_k;
        early += early_k * early_k;
    }
    Ok((late.sqrt(), early.sqrt()))
}

/// One parameter's late and early sigma from its changes at plus and minus MULTIPLE sigma
fn late_early_terms((up, down): (f64, f64)) -> (f64, f64) {
    (up.max(down).max(0.0) / MULTIPLE, (-up).max(-down).max(0.0) / MULTIPLE)
}

// CENTRE PROBES

/// A centre probe leaves out the parameters of smallest share while their summed share of
/// variance stays within this at every corner of its cell, for every early and late figure.
pub const DROPPED_SHARE: f64 = 0.01;

/// Early and late sigma of each quantity, late first, from the changes of the given parameters
pub fn sigma_responses(changes: &[Changes]) -> Result<Vec<f64>> {
    let mut responses = Vec::new();
    for (quantity, name) in QUANTITY_NAMES.iter().enumerate() {
        let pairs: Vec<(f64, f64)> = changes.iter().map(|change| change[quantity]).collect();
        let (late, early) = late_early(&pairs).with_context(|| format!("sigma of {name}"))?;
        responses.extend([late, early]);
    }
    Ok(responses)
}

/// Names of `sigma_responses`, for one side state
pub fn sigma_response_names(state: &str) -> Vec<String> {
    QUANTITY_NAMES
        .iter()
        .flat_map(|quantity| ["late", "early"].map(|side| format!("ocv_sigma_{quantity} {side}{RESPONSE_OF}{state}")))
        .collect()
}

const RESPONSE_OF: &str = " of ";

/// The figure and the state's label of a name from `sigma_response_names`, as
/// ("ocv_sigma_cell_fall late", "A->Y (!B)")
pub fn response_parts(name: &str) -> Result<(&str, &str)> {
    let (figure, state) =
        name.split_once(RESPONSE_OF).with_context(|| format!("`{name}` is not a sigma response of a side state"))?;
    if figure.is_empty() || state.is_empty() {
        bail!("`{name}` is not a sigma response of a side state");
    }
    Ok((figure, state))
}

/// Squares of each parameter's late and early terms, per figure in the order of
/// `sigma_responses`
fn variance_terms(changes: &[Changes]) -> Vec<Vec<f64>> {
    changes
        .iter()
        .map(|change| {
            change
                .iter()
                .flat_map(|&pair| {
                    let (late, early) = late_early_terms(pair);
                    [late * late, early * early]
                })
                .collect()
        })
        .collect()
}

/// The parameters, by index into the changes, that a centre probe runs, chosen from the full
/// changes at the four corners of its cell
pub fn kept_parameters(corners: &[&[Changes]]) -> Result<Vec<usize>> {
    let Some(count) = corners.first().map(|changes| changes.len()) else {
        bail!("a cell has no corners to choose its probe's parameters from");
    };
    if count == 0 || corners.iter().any(|changes| changes.len() != count) {
        bail!("the corners of a cell hold {:?} parameters", corners.iter().map(|c| c.len()).collect::<Vec<_>>());
    }
    if corners
        .iter()
        .flat_map(|changes| changes.iter())
        .flatten()
        .any(|(up, down)| !(up.is_finite() && down.is_finite()))
    {
        bail!("a corner of the cell has a change that is not finite");
    }

    // SHARES
    let mut shares = vec![Vec::new(); count];
    for changes in corners {
        let terms = variance_terms(changes);
        for figure in 0..terms[0].len() {
            let total: f64 = terms.iter().map(|term| term[figure]).sum();
            for (parameter, term) in terms.iter().enumerate() {
                shares[parameter].push(if total > 0.0 { term[figure] / total } else { 0.0 });
            }
        }
    }

    // SMALLEST FIRST
    let largest = |parameter: usize| shares[parameter].iter().copied().fold(0.0, f64::max);
    let mut order: Vec<usize> = (0..count).collect();
    order.sort_by(|&a, &b| largest(a).total_cmp(&largest(b)).then(a.cmp(&b)));
    let mut dropped = vec![0.0; shares[0].len()];
    let mut left_out = Vec::new();
    for parameter in order {
        let summed: Vec<f64> = dropped.iter().zip(&shares[parameter]).map(|(sum, share)| sum + share).collect();
        if summed.iter().any(|&share| share > DROPPED_SHARE) {
            break;
        }
        dropped = summed;
        left_out.push(parameter);
    }
    Ok((0..count).filter(|parameter| !left_out.contains(parameter)).collect())
}

/// The changes of the given parameters
pub fn subset(changes: &[Changes], parameters: &[usize]) -> Result<Vec<Changes>> {
    parameters
        .iter()
        .map(|&parameter| {
            changes.get(parameter).copied().with_context(|| format!("no change of parameter {parameter}"))
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::process::default_path;
    use crate::variation::Finger;

    #[test]
    fn response_names_split_into_figure_and_state() {
        let names = sigma_response_names("A->Y (!B)");
        assert_eq!(response_parts(&names[0]).unwrap(), ("ocv_sigma_cell_rise late", "A->Y (!B)"));
        assert_eq!(response_parts(&names[3]).unwrap(), ("ocv_sigma_cell_fall early", "A->Y (!B)"));
        for garbled in ["ocv_sigma_cell_rise late", " of A->Y", "ocv_sigma_cell_rise late of "] {
            assert!(response_parts(garbled).is_err(), "{garbled}");
        }
    }

    #[test]
    fn late_and_early_take_each_sign() {
        let (late, early) = late_early(&[(MULTIPLE, -0.5 * MULTIPLE)]).unwrap();
        assert!((late - 1.0).abs() < 1e-12 && (early - 0.5).abs() < 1e-12);
        let (late, early) = late_early(&[(-0.5 * MULTIPLE, MULTIPLE)]).unwrap();
        assert!((late - 1.0).abs() < 1e-12 && (early - 0.5).abs() < 1e-12);
        let (late, early) = late_early(&[(-2.0 * MULTIPLE, -MULTIPLE)]).unwrap();
        assert!(late == 0.0 && (early - 2.0).abs() < 1e-12);
        let (late, early) = late_early(&[(-MULTIPLE, -2.0 * MULTIPLE)]).unwrap();
        assert!(late == 0.0 && (early - 2.0).abs() < 1e-12);
        let (late, early) = late_early(&[(0.3 * MULTIPLE, 0.1 * MULTIPLE)]).unwrap();
        assert!((late - 0.3).abs() < 1e-12 && early == 0.0);
        let (late, early) = late_early(&[(0.1 * MULTIPLE, 0.3 * MULTIPLE)]).unwrap();
        assert!((late - 0.3).abs() < 1e-12 && early == 0.0);
    }

    #[test]
    fn late_and_early_add_in_quadrature() {
        let changes = [(3.0 * MULTIPLE, -MULTIPLE), (-2.0 * MULTIPLE, 4.0 * MULTIPLE), (0.0, 0.0)];
        let (late, early) = late_early(&changes).unwrap();
        assert!((late - 5.0).abs() < 1e-12, "{late}");
        assert!((early - 5f64.sqrt()).abs() < 1e-12, "{early}");
    }

    #[test]
    fn late_and_early_refuse_no_parameter_or_a_nan() {
        assert!(late_early(&[]).is_err());
        assert!(late_early(&[(0.0, 0.0)]).is_ok());
        assert!(late_early(&[(f64::NAN, 1.0)]).is_err());
        assert!(late_early(&[(1.0, f64::INFINITY)]).is_err());
    }

    fn group(device: &str, fingers: usize, sigma: Vec<f64>) -> TransistorGroup {
        let drawn = vec![true; sigma.len()];
        TransistorGroup {
            device: device.into(),
            width_um: 0.42,
            length_um: 0.15,
            mult: None,
            gate: "A".into(),
            ends: ["VGND".into(), "Y".into()],
            body: "VNB".into(),
            fingers: (0..fingers).map(|i| Finger { name: format!("X{i}"), path: format!("m.xdut.x{i}.m") }).collect(),
            sigma,
            drawn,
        }
    }

    #[test]
    fn zero_spreads_are_skipped_and_named() {
        let process = Process::load(&default_path()).unwrap();
        let groups = [group("nfet_01v8", 4, vec![50.0, 0.0]), group("pfet_01v8_hvt", 1, vec![0.0, 0.02])];
        let (varied, skipped) = group_parameters(&process, &groups).unwrap();
        let names: Vec<&str> = varied.iter().map(|v| v.name.as_str()).collect();
        assert_eq!(names, ["Vfb of X0 group of 4 nfet_01v8 0.42 x 0.15 um", "mu0 of X0 pfet_01v8_hvt 0.42 x 0.15 um"]);
        let names: Vec<&str> = skipped.iter().map(|s| s.name.as_str()).collect();
        assert_eq!(names, ["mu0 of X0 group of 4 nfet_01v8 0.42 x 0.15 um", "Vfb of X0 pfet_01v8_hvt 0.42 x 0.15 um"]);
        assert_eq!(
            (skipped[0].group, skipped[0].parameter, skipped[0].local.as_str(), skipped[0].step),
            (0, 1, "mu0", 0.0)
        );
        assert_eq!((varied[0].group, varied[0].parameter, varied[0].step), (0, 0, 25.0));
        assert_eq!((varied[1].group, varied[1].parameter, varied[1].step), (1, 1, 0.02));
        assert_eq!(varied[0].values(2, -MULTIPLE), [-25.0, 0.0]);
        assert_eq!(varied[1].values(2, MULTIPLE), [0.0, 0.02]);
    }

    #[test]
    fn cell_with_no_varied_parameter_fails_with_the_skipped_names() {
        let process = Process::load(&default_path()).unwrap();
        let groups = [group("nfet_01v8", 8, vec![0.0, 0.0])];
        let error = group_parameters(&process, &groups).unwrap_err().to_string();
        for name in ["Vfb of X0 group of 8", "mu0 of X0 group of 8"] {
            assert!(error.contains(name), "`{name}` is not in: {error}");
        }
        assert!(error.contains("mu0 of X0 group of 8 nfet_01v8 0.42 x 0.15 um (zero spread)"), "{error}");
        assert!(group_parameters(&process, &[]).is_err());
        assert!(group_parameters(&process, &[group("nfet_01v8", 1, vec![1.0])]).is_err());
        let mut short = group("nfet_01v8", 1, vec![1.0, 0.0]);
        short.drawn.pop();
        assert!(group_parameters(&process, &[short]).is_err());
    }

    #[test]
    fn parameter_not_drawn_by_the_kit_is_skipped_whatever_its_step() {
        let process = Process::load(&default_path()).unwrap();
        for reversed in [false, true] {
            let mut not_drawn = group("nfet_01v8", 1, vec![50.0, 0.02]);
            not_drawn.drawn = vec![true, false];
            let mut groups = vec![not_drawn, group("pfet_01v8_hvt", 1, vec![20.0, 0.0])];
            let mut expected = vec![
                ("mu0 of X0 nfet_01v8 0.42 x 0.15 um".to_string(), "not drawn by the kit"),
                ("mu0 of X0 pfet_01v8_hvt 0.42 x 0.15 um".to_string(), "zero spread"),
            ];
            if reversed {
                groups.reverse();
                expected.reverse();
            }
            let (varied, skipped) = group_parameters(&process, &groups).unwrap();
            assert!(varied.iter().all(|p| p.local == "Vfb"), "{varied:?}");
            let reasons: Vec<(String, &str)> = skipped.iter().map(|p| (p.name.clone(), p.reason())).collect();
            assert_eq!(reasons, expected);
        }
        let mut silent = group("nfet_01v8", 1, vec![50.0, 0.02]);
        silent.drawn = vec![false, false];
        let error = group_parameters(&process, &[silent]).unwrap_err().to_string();
        assert!(error.contains("Vfb of X0 nfet_01v8 0.42 x 0.15 um (not drawn by the kit)"), "{error}");
    }

    // CENTRE PROBES

    /// A cell_rise change of plus and minus `change` for each parameter, the same at four corners
    fn corners(changes: &[f64]) -> Vec<Vec<Changes>> {
        let one: Vec<Changes> =
            changes.iter().map(|&change| [(change, -change), (0.0, 0.0), (0.0, 0.0), (0.0, 0.0)]).collect();
        vec![one; 4]
    }

    /// The change whose variance is `share` of the total beside one change of 10
    fn with_share(share: f64) -> f64 {
        (share * 100.0 / (1.0 - share)).sqrt()
    }

    fn kept(changes: &[f64]) -> Vec<usize> {
        let corners = corners(changes);
        let views: Vec<&[Changes]> = corners.iter().map(Vec::as_slice).collect();
        kept_parameters(&views).unwrap()
    }

    #[test]
    fn probe_leaves_out_a_share_just_inside_the_limit_in_either_order() {
        let inside = with_share(DROPPED_SHARE * 0.99);
        let past = with_share(DROPPED_SHARE * 1.01);
        assert_eq!(kept(&[10.0, inside]), [0]);
        assert_eq!(kept(&[inside, 10.0]), [1]);
        assert_eq!(kept(&[10.0, past]), [0, 1]);
        assert_eq!(kept(&[past, 10.0]), [0, 1]);
    }

    #[test]
    fn probe_leaves_out_the_smaller_of_two_shares_that_pass_the_limit_together() {
        let (smaller, larger) = (0.55f64.sqrt(), 0.65f64.sqrt());
        for (changes, expected) in [([10.0, smaller, larger], vec![0, 2]), ([10.0, larger, smaller], vec![0, 1])] {
            assert_eq!(kept(&changes), expected, "{changes:?}");
        }
        assert_eq!(kept(&[10.0, 10.0]), [0, 1]);
    }

    #[test]
    fn probe_keeps_a_parameter_that_one_corner_needs() {
        let mut corners = corners(&[10.0, 0.5]);
        corners[3][1][0] = (5.0, -5.0);
        let views: Vec<&[Changes]> = corners.iter().map(Vec::as_slice).collect();
        assert_eq!(kept_parameters(&views).unwrap(), [0, 1]);
    }

    #[test]
    fn probe_parameters_refuse_garbled_corners() {
        assert!(kept_parameters(&[]).is_err());
        let corners = corners(&[10.0, 1.0]);
        let short = [corners[0].as_slice(), &corners[1][..1], corners[2].as_slice(), corners[3].as_slice()];
        assert!(kept_parameters(&short).is_err());
        let mut bad = corners.clone();
        bad[2][0][1].0 = f64::NAN;
        let views: Vec<&[Changes]> = bad.iter().map(Vec::as_slice).collect();
        let error = kept_parameters(&views).unwrap_err().to_string();
        assert!(error.contains("not finite"), "{error}");
    }

    #[test]
    fn sigma_responses_give_late_and_early_of_each_quantity() {
        let changes = vec![[(3.0, -1.0), (-2.0, 4.0), (0.0, 0.0), (1.0, 1.0)]];
        assert_eq!(sigma_responses(&changes).unwrap(), [3.0, 1.0, 4.0, 2.0, 0.0, 0.0, 1.0, 0.0]);
        assert_eq!(sigma_response_names("A->Y")[3], "ocv_sigma_cell_fall early of A->Y");
        assert!(sigma_responses(&[]).is_err());
        assert!(sigma_responses(&[[(f64::NAN, 0.0), (0.0, 0.0), (0.0, 0.0), (0.0, 0.0)]]).is_err());
        assert_eq!(subset(&changes, &[0]).unwrap(), changes);
        assert!(subset(&changes, &[1]).is_err());
    }
}
