use crate::liberty::Header;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Rise,
    Fall,
}

impl Direction {
    pub fn opposite(&self) -> Direction {
        match self {
            Direction::Rise => Direction::Fall,
            Direction::Fall => Direction::Rise,
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            Direction::Rise => "rise",
            Direction::Fall => "fall",
        }
    }
}

// THRESHOLDS

/// In V
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Levels {
    pub input: f64,
    pub output: f64,
    pub lower: f64,
    pub upper: f64,
}

pub fn levels(header: &Header, supply: f64, direction: Direction) -> Levels {
    let (input, output, lower, upper) = match direction {
        Direction::Rise => (
            header.input_threshold_pct_rise,
            header.output_threshold_pct_rise,
            header.slew_lower_threshold_pct_rise,
            header.slew_upper_threshold_pct_rise,
        ),
        Direction::Fall => (
            header.input_threshold_pct_fall,
            header.output_threshold_pct_fall,
            header.slew_lower_threshold_pct_fall,
            header.slew_upper_threshold_pct_fall,
        ),
    };
    Levels {
        input: input / 100.0 * supply,
        output: output / 100.0 * supply,
        lower: lower / 100.0 * supply,
        upper: upper / 100.0 * supply,
    }
}

/// Full swing of a linear ramp whose threshold-to-threshold time is the slew times the
/// slew derate, in s.
pub fn ramp_time(header: &Header, slew: f64, direction: Direction) -> f64 {
    let levels = levels(header, 1.0, direction);
    slew * header.slew_derate_from_library / (levels.upper - levels.lower)
}

// WAVEFORMS

/// The last crossing in [from, to], interpolated linearly. Use it on piecewise linear
/// sources, where a curve through the ramp's corners would miss.
pub fn crossing(time: &[f64], values: &[f64], level: f64, direction: Direction, from: f64, to: f64) -> Option<f64> {
    last_crossing(time, values, level, direction, from, to).map(|(at, _)| at)
}

/// The last crossing in [from, to], on the cubic through the two timepoints on either side.
/// Linear interpolation of a smooth edge misses by about h^2 / 8 tau, 0.3 ps for a 1.2 ns
/// edge at 1/25 of it, and the miss turns with the crossing's place between two timepoints,
/// so copies of one transient shifted by a few picoseconds would differ by that much.
pub fn smooth_crossing(
    time: &[f64],
    values: &[f64],
    level: f64,
    direction: Direction,
    from: f64,
    to: f64,
) -> Option<f64> {
    let (linear, index) = last_crossing(time, values, level, direction, from, to)?;
    let last = time.len().min(values.len());
    let first = index.saturating_sub(2);
    let end = (index + 2).min(last);
    let points: Vec<(f64, f64)> = (first..end).map(|k| (time[k], values[k])).collect();
    let curve = |at: f64| -> f64 {
        let mut sum = 0.0;
        for (i, &(ti, vi)) in points.iter().enumerate() {
            let mut weight = 1.0;
            for (j, &(tj, _)) in points.iter().enumerate() {
                if i != j {
                    weight *= (at - tj) / (ti - tj);
                }
            }
            sum += weight * vi;
        }
        sum - level
    };
    // Keep the linear crossing where two timepoints share a time, because the cubic through
    // them divides by zero.
    let (mut low, mut high) = (time[index - 1], time[index]);
    let mut low_value = values[index - 1] - level;
    let distinct = points.windows(2).all(|pair| pair[1].0 > pair[0].0);
    if !(points.len() >= 3 && distinct && low_value * (values[index] - level) <= 0.0) {
        return Some(linear);
    }
    for _ in 0..CROSSING_BISECTIONS {
        let middle = 0.5 * (low + high);
        let value = curve(middle);
        if value * low_value > 0.0 {
            low = middle;
            low_value = value;
        } else {
            high = middle;
        }
    }
    let at = 0.5 * (low + high);
    (at >= from && at <= to).then_some(at).or(Some(linear))
}

/// Halves a timepoint interval of at most 1 us to below 1e-21 s.
const CROSSING_BISECTIONS: usize = 50;

/// The crossing and the index of the timepoint after it
fn last_crossing(
    time: &[f64],
    values: &[f64],
    level: f64,
    direction: Direction,
    from: f64,
    to: f64,
) -> Option<(f64, usize)> {
    let mut found = None;
    for index in 1..time.len().min(values.len()) {
        let (t0, t1) = (time[index - 1], time[index]);
        if t1 < from || t0 > to {
            continue;
        }
        let (v0, v1) = (values[index - 1], values[index]);
        let crosses = match direction {
            Direction::Rise => v0 < level && v1 >= level,
            Direction::Fall => v0 > level && v1 <= level,
        };
        if !crosses {
            continue;
        }
        let at = t0 + (level - v0) / (v1 - v0) * (t1 - t0);
        if at >= from && at <= to {
            found = Some((at, index));
        }
    }
    found
}

pub fn value_at(time: &[f64], values: &[f64], at: f64) -> Option<f64> {
    let last = time.len().min(values.len());
    if last == 0 || at < time[0] || at > time[last - 1] {
        return None;
    }
    let index = time[..last].partition_point(|&t| t < at).max(1).min(last - 1);
    let (t0, t1) = (time[index - 1], time[index]);
    if t1 == t0 {
        return Some(values[index]);
    }
    Some(values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0))
}

/// Trapezoidal, with the ends interpolated.
pub fn integral(time: &[f64], values: &[f64], from: f64, to: f64) -> Option<f64> {
    let start = value_at(time, values, from)?;
    let end = value_at(time, values, to)?;
    let mut sum = 0.0;
    let mut previous = (from, start);
    for index in 0..time.len().min(values.len()) {
        if time[index] <= from || time[index] >= to {
            continue;
        }
        sum += 0.5 * (values[index] + previous.1) * (time[index] - previous.0);
        previous = (time[index], values[index]);
    }
    sum += 0.5 * (end + previous.1) * (to - previous.0);
    Some(sum)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::sample::sample_header as header;

    #[test]
    fn ramp_spans_slew_over_the_threshold_band() {
        let header = header();
        assert!((ramp_time(&header, 0.6e-9, Direction::Rise) - 1e-9).abs() < 1e-21);
        let mut wide = header.clone();
        wide.slew_lower_threshold_pct_fall = 10.0;
        wide.slew_upper_threshold_pct_fall = 90.0;
        wide.slew_derate_from_library = 0.5;
        assert!((ramp_time(&wide, 0.8e-9, Direction::Fall) - 0.5e-9).abs() < 1e-21);
        let levels = levels(&header, 1.8, Direction::Fall);
        assert!((levels.upper - 1.44).abs() < 1e-12 && (levels.lower - 0.36).abs() < 1e-12);
    }

    #[test]
    fn crossing_interpolates_and_keeps_the_last() {
        let time = [0.0, 1.0, 2.0, 3.0, 4.0];
        let values = [0.0, 1.0, 0.2, 0.6, 1.0];
        assert_eq!(crossing(&time, &values, 0.5, Direction::Rise, 0.0, 4.0), Some(2.75));
        assert_eq!(crossing(&time, &values, 0.5, Direction::Rise, 0.0, 2.0), Some(0.5));
        assert_eq!(crossing(&time, &values, 0.5, Direction::Fall, 0.0, 4.0), Some(1.625));
        assert_eq!(crossing(&time, &values, 1.5, Direction::Rise, 0.0, 4.0), None);
        assert_eq!(crossing(&time, &values, 0.5, Direction::Fall, 2.0, 4.0), None);
    }

    #[test]
    fn smooth_crossing_follows_a_curved_edge() {
        let tau = 1.0;
        let exact = -(1.0_f64 - 0.5).ln() * tau;
        let time: Vec<f64> = (0..40).map(|k| k as f64 * 0.15).collect();
        let values: Vec<f64> = time.iter().map(|t| 1.0 - (-t / tau).exp()).collect();
        let linear = crossing(&time, &values, 0.5, Direction::Rise, 0.0, 6.0).unwrap();
        let smooth = smooth_crossing(&time, &values, 0.5, Direction::Rise, 0.0, 6.0).unwrap();
        assert!((linear - exact).abs() > 1e-3, "{linear} {exact}");
        assert!((smooth - exact).abs() < 1e-4, "{smooth} {exact}");
    }

    #[test]
    fn smooth_crossing_of_a_line_is_the_linear_one() {
        let time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0];
        let values = [1.0, 0.8, 0.6, 0.4, 0.2, 0.0];
        let smooth = smooth_crossing(&time, &values, 0.5, Direction::Fall, 0.0, 5.0).unwrap();
        assert!((smooth - 2.5).abs() < 1e-12, "{smooth}");
        assert_eq!(smooth_crossing(&time, &values, 0.5, Direction::Rise, 0.0, 5.0), None);
    }

    #[test]
    fn smooth_crossing_beside_a_repeated_timepoint_is_the_linear_one() {
        let time = [0.0, 1.0, 1.0, 2.0, 3.0];
        let values = [0.0, 0.3, 0.3, 0.9, 1.0];
        let linear = crossing(&time, &values, 0.5, Direction::Rise, 0.0, 3.0).unwrap();
        let smooth = smooth_crossing(&time, &values, 0.5, Direction::Rise, 0.0, 3.0).unwrap();
        assert!(smooth.is_finite() && (smooth - linear).abs() < 1e-15, "{smooth} {linear}");
    }

    #[test]
    fn integral_takes_partial_intervals() {
        let time = [0.0, 1.0, 2.0, 4.0];
        let values = [0.0, 2.0, 2.0, 0.0];
        assert!((integral(&time, &values, 0.0, 4.0).unwrap() - 5.0).abs() < 1e-12);
        assert!((integral(&time, &values, 0.5, 3.0).unwrap() - (0.75 + 2.0 + 1.5)).abs() < 1e-12);
        assert!(integral(&time, &values, -1.0, 3.0).is_none());
        assert_eq!(value_at(&time, &values, 3.0), Some(1.0));
        assert_eq!(value_at(&time, &values, 0.0), Some(0.0));
        assert_eq!(value_at(&time, &values, 4.5), None);
    }
}
