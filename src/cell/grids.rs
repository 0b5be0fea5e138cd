use anyhow::{bail, Result};

pub use crate::kit::liberty::{ArcGrids, CellGrids, Grid, OutputGrids};

pub fn check(grid: &Grid) -> Result<()> {
    for (name, axis) in [("index_1", &grid.index_1), ("index_2", &grid.index_2)] {
        if axis.is_empty() {
            bail!("{name} is empty");
        }
        if axis.iter().any(|v| !(v.is_finite() && *v > 0.0)) {
            bail!("{name} holds a value that is not positive and finite: {axis:?}");
        }
        if axis.windows(2).any(|pair| pair[1] <= pair[0]) {
            bail!("{name} is not increasing: {axis:?}");
        }
    }
    Ok(())
}

pub fn matches(grid: &Grid, other: &Grid, tolerance: f64) -> bool {
    let same =
        |a: &[f64], b: &[f64]| a.len() == b.len() && a.iter().zip(b).all(|(x, y)| ((x - y) / y).abs() <= tolerance);
    same(&grid.index_1, &other.index_1) && same(&grid.index_2, &other.index_2)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn garbled_axes_fail() {
        let good = Grid { index_1: vec![0.01, 0.02], index_2: vec![0.0005, 0.001] };
        assert!(check(&good).is_ok());
        for bad in [
            Grid { index_1: vec![], index_2: vec![0.001] },
            Grid { index_1: vec![0.02, 0.01], index_2: vec![0.001] },
            Grid { index_1: vec![0.01], index_2: vec![0.0, 0.001] },
            Grid { index_1: vec![f64::NAN], index_2: vec![0.001] },
        ] {
            assert!(check(&bad).is_err(), "{bad:?}");
        }
    }

    #[test]
    fn rounded_power_grid_matches_within_tolerance() {
        let delay = Grid { index_1: vec![0.01, 0.0234567], index_2: vec![0.0005] };
        let power = Grid { index_1: vec![0.01, 0.02345672], index_2: vec![0.0005] };
        assert!(matches(&delay, &power, 1e-5));
        assert!(!matches(&delay, &power, 1e-7));
        assert!(!matches(&delay, &Grid { index_1: vec![0.01], index_2: vec![0.0005] }, 1e-5));
    }
}
