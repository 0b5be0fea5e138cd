use anyhow::{bail, Result};
use rand::distributions::Open01;
use rand::seq::SliceRandom;
use rand::{Rng, SeedableRng};
use rand_chacha::ChaCha20Rng;

/// Standard normal draws indexed by sample, then dimension
pub fn latin_hypercube(samples: usize, dimensions: usize, seed: u64) -> Vec<Vec<f64>> {
    let mut generator = ChaCha20Rng::seed_from_u64(seed);
    let columns: Vec<Vec<f64>> = (0..dimensions)
        .map(|_| {
            let mut strata: Vec<usize> = (0..samples).collect();
            strata.shuffle(&mut generator);
            strata.into_iter().map(|stratum| stratum_value(stratum, samples, generator.sample(Open01))).collect()
        })
        .collect();
    (0..samples).map(|sample| columns.iter().map(|column| column[sample]).collect()).collect()
}

/// Upper strata go through the complement, because (stratum + uniform) / samples can round to 1 in the last one.
fn stratum_value(stratum: usize, samples: usize, uniform: f64) -> f64 {
    let count = samples as f64;
    if 2 * stratum < samples {
        inverse_normal((stratum as f64 + uniform) / count)
    } else {
        -inverse_normal(((samples - 1 - stratum) as f64 + (1.0 - uniform)) / count)
    }
}

/// Wichura's algorithm AS 241 (PPND16), which gives NaN outside [0, 1].
// We keep the coefficients as published, so that they can be checked digit by digit against AS 241.
#[allow(clippy::excessive_precision)]
pub fn inverse_normal(probability: f64) -> f64 {
    const CENTRAL_NUMERATOR: [f64; 8] = [
        3.387_132_872_796_366_608,
        1.331_416_678_917_843_774_5e2,
        1.971_590_950_306_551_442_7e3,
        1.373_169_376_550_946_112_5e4,
        4.592_195_393_154_987_145_7e4,
        6.726_577_092_700_870_085_3e4,
        3.343_057_558_358_812_810_5e4,
        2.509_080_928_730_122_672_7e3,
    ];
    const CENTRAL_DENOMINATOR: [f64; 8] = [
        1.0,
        4.231_333_070_160_091_125_2e1,
        6.871_870_074_920_579_083e2,
        5.394_196_021_424_751_107_7e3,
        2.121_379_430_158_659_586_7e4,
        3.930_789_580_009_271_061e4,
        2.872_908_573_572_194_267_4e4,
        5.226_495_278_852_854_561e3,
    ];
    const NEAR_NUMERATOR: [f64; 8] = [
        1.423_437_110_749_683_577_34,
        4.630_337_846_156_545_295_9,
        5.769_497_221_460_691_405_5,
        3.647_848_324_763_204_605_04,
        1.270_458_252_452_368_382_58,
        2.417_807_251_774_506_117_7e-1,
        2.272_384_498_926_918_458_33e-2,
        7.745_450_142_783_414_076_4e-4,
    ];
    const NEAR_DENOMINATOR: [f64; 8] = [
        1.0,
        2.053_191_626_637_758_821_87,
        1.676_384_830_183_803_849_4,
        6.897_673_349_851_000_045_5e-1,
        1.481_039_764_274_800_745_9e-1,
        1.519_866_656_361_645_719_66e-2,
        5.475_938_084_995_344_946e-4,
        1.050_750_071_644_416_843_24e-9,
    ];
    const FAR_NUMERATOR: [f64; 8] = [
        6.657_904_643_501_103_777_2,
        5.463_784_911_164_114_369_9,
        1.784_826_539_917_291_335_8,
        2.965_605_718_285_048_912_3e-1,
        2.653_218_952_657_612_309_3e-2,
        1.242_660_947_388_078_438_6e-3,
        2.711_555_568_743_487_578_15e-5,
        2.010_334_399_292_288_132_65e-7,
    ];
    const FAR_DENOMINATOR: [f64; 8] = [
        1.0,
        5.998_322_065_558_879_376_9e-1,
        1.369_298_809_227_358_053_1e-1,
        1.487_536_129_085_061_485_25e-2,
        7.868_691_311_456_132_591e-4,
        1.846_318_317_510_054_681_8e-5,
        1.421_511_758_316_445_888_7e-7,
        2.044_263_103_389_939_785_64e-15,
    ];

    if probability.is_nan() || !(0.0..=1.0).contains(&probability) {
        return f64::NAN;
    }
    if probability == 0.0 {
        return f64::NEG_INFINITY;
    }
    if probability == 1.0 {
        return f64::INFINITY;
    }

    let offset = probability - 0.5;
    if offset.abs() <= 0.425 {
        let r = 0.180625 - offset * offset;
        return offset * polynomial(&CENTRAL_NUMERATOR, r) / polynomial(&CENTRAL_DENOMINATOR, r);
    }

    let tail = if offset < 0.0 { probability } else { 1.0 - probability };
    let r = (-tail.ln()).sqrt();
    let magnitude = if r <= 5.0 {
        polynomial(&NEAR_NUMERATOR, r - 1.6) / polynomial(&NEAR_DENOMINATOR, r - 1.6)
    } else {
        polynomial(&FAR_NUMERATOR, r - 5.0) / polynomial(&FAR_DENOMINATOR, r - 5.0)
    };
    if offset < 0.0 {
        -magnitude
    } else {
        magnitude
    }
}

/// Horner's rule, constant term first
fn polynomial(coefficients: &[f64], x: f64) -> f64 {
    coefficients.iter().rev().fold(0.0, |sum, coefficient| sum * x + coefficient)
}

/// Denominator n - 1
pub fn sample_sigma(values: &[f64]) -> Result<f64> {
    if values.len() < 2 {
        bail!("a sample sigma needs at least two values, not {}", values.len());
    }
    if let Some(position) = values.iter().position(|value| !value.is_finite()) {
        bail!("value {} of the sample is {}, not a finite number", position + 1, values[position]);
    }
    let count = values.len() as f64;
    let mean = values.iter().sum::<f64>() / count;
    let squares: f64 = values.iter().map(|value| (value - mean).powi(2)).sum();
    Ok((squares / (count - 1.0)).sqrt())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn inverse_normal_matches_known_quantiles() {
        let quantiles: [(f64, f64); 7] = [
            (0.975, 1.959963984540054),
            (0.5, 0.0),
            (0.95, 1.6448536269514727),
            (0.001, -3.090232306167813),
            (0.9999, 3.7190164854556806),
            (1e-10, -6.361340902404056),
            (1e-20, -9.262340089798153),
        ];
        for (probability, expected) in quantiles {
            let value = inverse_normal(probability);
            let bound = 1e-13 * expected.abs().max(1.0);
            assert!((value - expected).abs() <= bound, "{probability} gave {value}, expected {expected}");
        }
        assert!((inverse_normal(0.975) - 1.959963985).abs() < 1e-7);
        assert_eq!(inverse_normal(0.0), f64::NEG_INFINITY);
        assert_eq!(inverse_normal(1.0), f64::INFINITY);
        assert!(inverse_normal(-0.1).is_nan() && inverse_normal(1.1).is_nan() && inverse_normal(f64::NAN).is_nan());
    }

    #[test]
    fn each_dimension_has_one_value_in_each_stratum() {
        let samples = 1000;
        let draws = latin_hypercube(samples, 4, 7);
        assert_eq!(draws.len(), samples);
        for dimension in 0..4 {
            let mut values: Vec<f64> = draws.iter().map(|draw| draw[dimension]).collect();
            values.sort_by(f64::total_cmp);
            for (stratum, value) in values.iter().enumerate() {
                let lower = inverse_normal(stratum as f64 / samples as f64);
                let upper = inverse_normal((stratum + 1) as f64 / samples as f64);
                assert!(lower <= *value && *value <= upper, "dimension {dimension}, stratum {stratum}: {value}");
            }
        }
    }

    #[test]
    fn seed_fixes_the_draw() {
        let first = latin_hypercube(50, 3, 20261219);
        assert_eq!(first, latin_hypercube(50, 3, 20261219));
        assert_ne!(first, latin_hypercube(50, 3, 20261220));
    }

    #[test]
    fn dimensions_are_shuffled_independently() {
        let draws = latin_hypercube(200, 2, 3);
        let first: Vec<f64> = draws.iter().map(|draw| draw[0]).collect();
        let second: Vec<f64> = draws.iter().map(|draw| draw[1]).collect();
        let mean = |values: &[f64]| values.iter().sum::<f64>() / values.len() as f64;
        let (first_mean, second_mean) = (mean(&first), mean(&second));
        let products: f64 = first.iter().zip(&second).map(|(a, b)| (a - first_mean) * (b - second_mean)).sum();
        let covariance = products / 199.0;
        let correlation = covariance / (sample_sigma(&first).unwrap() * sample_sigma(&second).unwrap());
        assert!(correlation.abs() < 0.2, "correlation {correlation}");
    }

    #[test]
    fn thousand_draws_have_unit_sigma() {
        let draws = latin_hypercube(1000, 1, 20261219);
        let values: Vec<f64> = draws.iter().map(|draw| draw[0]).collect();
        let sigma = sample_sigma(&values).unwrap();
        assert!((sigma - 1.0).abs() <= 0.02, "sigma {sigma}");
    }

    #[test]
    fn sample_sigma_uses_n_minus_one() {
        assert!((sample_sigma(&[1.0, 3.0]).unwrap() - 2.0f64.sqrt()).abs() < 1e-15);
        let sigma = sample_sigma(&[2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0]).unwrap();
        assert!((sigma - (32.0f64 / 7.0).sqrt()).abs() < 1e-15);
    }

    #[test]
    fn sample_sigma_fails_on_short_or_non_finite_samples() {
        assert!(sample_sigma(&[]).is_err());
        assert!(sample_sigma(&[1.0]).is_err());
        assert!(sample_sigma(&[1.0, f64::NAN, 2.0]).is_err());
        assert!(sample_sigma(&[1.0, 2.0, f64::INFINITY]).is_err());
    }
}
