#[repr(C)]
struct Timespec {
    seconds: i64,
    nanoseconds: i64,
}

extern "C" {
    fn clock_gettime(clock: i32, time: *mut Timespec) -> i32;
}

const CLOCK_PROCESS_CPUTIME_ID: i32 = 2;

/// CPU time of this process in s. Each worker holds one single-threaded ngspice, so the
/// difference over a run is that run's CPU.
pub fn cpu_seconds() -> f64 {
    let mut time = Timespec { seconds: 0, nanoseconds: 0 };
    // SAFETY: clock_gettime writes one timespec to the pointer it is given.
    let status = unsafe { clock_gettime(CLOCK_PROCESS_CPUTIME_ID, &mut time) };
    if status != 0 {
        return f64::NAN;
    }
    time.seconds as f64 + time.nanoseconds as f64 * 1e-9
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn process_clock_moves_with_work() {
        let before = cpu_seconds();
        let mut sum = 0.0_f64;
        for k in 0..20_000_000 {
            sum += (k as f64).sqrt();
        }
        let after = cpu_seconds();
        assert!(sum > 0.0 && before.is_finite() && after > before, "{before} {after}");
    }
}
