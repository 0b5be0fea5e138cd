use anyhow::{bail, Result};

use super::Table;

fn interval(index: &[f64], point: f64, axis: &str) -> Result<(usize, f64)> {
    if index.len() < 2 {
        bail!("{axis} has {} entries, and interpolation needs two", index.len());
    }
    if !index.windows(2).all(|pair| pair[0] < pair[1]) {
        bail!("{axis} {index:?} does not increase");
    }
    let (first, last) = (index[0], index[index.len() - 1]);
    if !(point >= first && point <= last) {
        bail!("{point} lies outside {axis}, which runs from {first} to {last}");
    }
    let lower = index.partition_point(|&entry| entry <= point).clamp(1, index.len() - 1) - 1;
    let fraction = (point - index[lower]) / (index[lower + 1] - index[lower]);
    Ok((lower, fraction))
}

/// Points outside the grid are refused.
pub fn bilinear(table: &Table, x1: f64, x2: f64) -> Result<f64> {
    let (row, t) = interval(&table.index_1, x1, "index_1")?;
    let (column, u) = interval(&table.index_2, x2, "index_2")?;
    if table.values.len() != table.index_1.len()
        || table.values.iter().any(|values| values.len() != table.index_2.len())
    {
        bail!("the table's values do not match its {} by {} indices", table.index_1.len(), table.index_2.len());
    }

    let lower = &table.values[row];
    let upper = &table.values[row + 1];
    Ok((1.0 - t) * (1.0 - u) * lower[column]
        + t * (1.0 - u) * upper[column]
        + (1.0 - t) * u * lower[column + 1]
        + t * u * upper[column + 1])
}

#[cfg(test)]
mod tests {
    use super::*;

    fn corners_differ() -> Table {
        Table {
            index_1: vec![0.01, 0.05, 0.3],
            index_2: vec![0.001, 0.004, 0.02, 0.09],
            values: vec![vec![1.0, 2.0, 4.5, 9.0], vec![1.5, 3.0, 5.0, 11.0], vec![2.5, 3.5, 7.0, 16.0]],
        }
    }

    fn assert_near(found: f64, expected: f64) {
        assert!((found - expected).abs() <= 1e-12 * expected.abs(), "{found} against {expected}");
    }

    #[test]
    fn first_interval_off_the_grid_in_both_axes() {
        // t = (0.02 - 0.01) / 0.04 = 0.25, u = (0.002 - 0.001) / 0.003 = 1/3
        // 0.75 * 2/3 * 1.0 + 0.25 * 2/3 * 1.5 + 0.75 * 1/3 * 2.0 + 0.25 * 1/3 * 3.0 = 1.5
        assert_near(bilinear(&corners_differ(), 0.02, 0.002).unwrap(), 1.5);
    }

    #[test]
    fn last_interval_off_the_grid_in_both_axes() {
        // t = (0.2 - 0.05) / 0.25 = 0.6, u = (0.055 - 0.02) / 0.07 = 0.5
        // 0.4 * 0.5 * 5.0 + 0.6 * 0.5 * 7.0 + 0.4 * 0.5 * 11.0 + 0.6 * 0.5 * 16.0 = 10.1
        assert_near(bilinear(&corners_differ(), 0.2, 0.055).unwrap(), 10.1);
    }

    #[test]
    fn first_interval_of_one_axis_and_last_of_the_other() {
        // t = 0.25, u = (0.055 - 0.02) / 0.07 = 0.5
        // 0.75 * 0.5 * 4.5 + 0.25 * 0.5 * 5.0 + 0.75 * 0.5 * 9.0 + 0.25 * 0.5 * 11.0 = 7.0625
        assert_near(bilinear(&corners_differ(), 0.02, 0.055).unwrap(), 7.0625);
        // t = 0.6, u = 1/3
        // 0.4 * 2/3 * 1.5 + 0.6 * 2/3 * 2.5 + 0.4 * 1/3 * 3.0 + 0.6 * 1/3 * 3.5 = 2.5
        assert_near(bilinear(&corners_differ(), 0.2, 0.002).unwrap(), 2.5);
    }

    /// As refinement leaves a table, with midpoints 0.175 in index_1 and 0.055 in index_2
    fn refined() -> Table {
        Table {
            index_1: vec![0.01, 0.05, 0.175, 0.3],
            index_2: vec![0.001, 0.02, 0.055, 0.09],
            values: vec![
                vec![1.0, 4.5, 6.0, 9.0],
                vec![1.5, 5.0, 7.5, 11.0],
                vec![2.0, 6.5, 10.0, 13.0],
                vec![2.5, 7.0, 12.0, 16.0],
            ],
        }
    }

    #[test]
    fn refined_table_off_the_grid_in_its_last_interval_of_both_axes() {
        // t = (0.25 - 0.175) / 0.125 = 0.6, u = (0.062 - 0.055) / 0.035 = 0.2
        // 0.4 * 0.8 * 10.0 + 0.6 * 0.8 * 12.0 + 0.4 * 0.2 * 13.0 + 0.6 * 0.2 * 16.0 = 11.92
        assert_near(bilinear(&refined(), 0.25, 0.062).unwrap(), 11.92);
    }

    #[test]
    fn refined_table_off_the_grid_in_its_first_interval_of_both_axes() {
        // t = (0.02 - 0.01) / 0.04 = 0.25, u = (0.0048 - 0.001) / 0.019 = 0.2
        // 0.75 * 0.8 * 1.0 + 0.25 * 0.8 * 1.5 + 0.75 * 0.2 * 4.5 + 0.25 * 0.2 * 5.0 = 1.825
        assert_near(bilinear(&refined(), 0.02, 0.0048).unwrap(), 1.825);
    }

    #[test]
    fn grid_points_return_their_entries() {
        let table = corners_differ();
        for (row, &x1) in table.index_1.iter().enumerate() {
            for (column, &x2) in table.index_2.iter().enumerate() {
                assert_eq!(bilinear(&table, x1, x2).unwrap(), table.values[row][column]);
            }
        }
    }

    #[test]
    fn points_outside_the_grid_fail() {
        let table = corners_differ();
        for (x1, x2) in [
            (0.0099, 0.002),
            (0.3001, 0.002),
            (0.02, 0.00099),
            (0.02, 0.0901),
            (f64::NAN, 0.002),
            (0.02, f64::INFINITY),
        ] {
            let error = bilinear(&table, x1, x2).unwrap_err().to_string();
            assert!(error.contains("outside"), "({x1}, {x2}): {error}");
        }
    }

    #[test]
    fn single_index_or_bad_shape_fails() {
        let mut single = corners_differ();
        single.index_1 = vec![0.01];
        single.values.truncate(1);
        assert!(bilinear(&single, 0.01, 0.002).unwrap_err().to_string().contains("needs two"));

        let mut short = corners_differ();
        short.values[1].pop();
        assert!(bilinear(&short, 0.02, 0.002).is_err());

        let mut unordered = corners_differ();
        unordered.index_2.swap(1, 2);
        assert!(bilinear(&unordered, 0.02, 0.002).is_err());
    }
}
