use std::ffi::{CStr, CString};
use std::os::raw::{c_char, c_int, c_void};
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::{Mutex, MutexGuard, OnceLock};

use anyhow::{anyhow, bail, Context, Result};

use super::ffi;

// CALLBACK STATE

static LOG: Mutex<Vec<String>> = Mutex::new(Vec::new());
static EXITED: AtomicBool = AtomicBool::new(false);
static DATA_POINTS: AtomicUsize = AtomicUsize::new(0);
static PLOT_VECTORS: Mutex<Vec<String>> = Mutex::new(Vec::new());

extern "C" fn on_output(text: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    if !text.is_null() {
        let line = unsafe { CStr::from_ptr(text) }.to_string_lossy().into_owned();
        let line = line.strip_prefix("stdout ").or_else(|| line.strip_prefix("stderr ")).unwrap_or(&line).to_string();
        lock(&LOG).push(line);
    }
    0
}

extern "C" fn on_status(_text: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

extern "C" fn on_exit(status: c_int, _unload: bool, on_quit: bool, _id: c_int, _user: *mut c_void) -> c_int {
    EXITED.store(true, Ordering::SeqCst);
    lock(&LOG).push(format!("ngspice exited with status {status} (quit: {on_quit})"));
    0
}

extern "C" fn on_data(_values: *mut ffi::VecValuesAll, _count: c_int, _id: c_int, _user: *mut c_void) -> c_int {
    DATA_POINTS.fetch_add(1, Ordering::Relaxed);
    0
}

extern "C" fn on_init_data(info: *mut ffi::VecInfoAll, _id: c_int, _user: *mut c_void) -> c_int {
    let mut names = Vec::new();
    if !info.is_null() {
        let info = unsafe { &*info };
        for index in 0..info.count.max(0) as usize {
            let vector = unsafe { *info.vectors.add(index) };
            if !vector.is_null() && !unsafe { (*vector).name }.is_null() {
                names.push(unsafe { CStr::from_ptr((*vector).name) }.to_string_lossy().into_owned());
            }
        }
    }
    *lock(&PLOT_VECTORS) = names;
    DATA_POINTS.store(0, Ordering::Relaxed);
    0
}

fn lock<T>(mutex: &Mutex<T>) -> MutexGuard<'_, T> {
    mutex.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

// THREAD READ-BACK

const THREAD_ECHO: &str = "echo num_threads $num_threads";

fn one_thread(lines: &[String]) -> Result<()> {
    let [line] = lines else {
        bail!("`{THREAD_ECHO}` printed {} lines, not one: {lines:?}", lines.len());
    };
    let words: Vec<&str> = line.split_whitespace().collect();
    let ["num_threads", value] = words[..] else {
        bail!("`{THREAD_ECHO}` printed `{line}`");
    };
    let threads: u32 = value.parse().with_context(|| format!("`{THREAD_ECHO}` printed `{line}`"))?;
    if threads != 1 {
        bail!("ngspice holds num_threads = {threads}, and every run must be one thread");
    }
    Ok(())
}

// SESSION

#[derive(Debug, Clone, PartialEq)]
pub struct Alter {
    pub instance: String,
    pub parameter: String,
    pub value: f64,
}

#[derive(Debug)]
struct LengthAlter {
    instance: String,
    length_um: f64,
    model_before: String,
}

pub struct Session {
    deck: Option<PathBuf>,
    alters: Vec<Alter>,
    stimulus: Vec<(String, String)>,
    nominal: Vec<Alter>,
    length_alters: Vec<LengthAlter>,
    log_mark: usize,
    set_up: bool,
}

// libngspice keeps global state, so one instance serves the process and a failed start fails every later caller.
static SESSION: OnceLock<std::result::Result<Mutex<Session>, String>> = OnceLock::new();

pub fn session() -> Result<MutexGuard<'static, Session>> {
    let started = SESSION.get_or_init(|| Session::start().map(Mutex::new).map_err(|error| format!("{error:#}")));
    let cell = started.as_ref().map_err(|error| anyhow!("the ngspice session did not start: {error}"))?;
    let guard = lock(cell);
    guard.check_alive()?;
    Ok(guard)
}

impl Session {
    fn start() -> Result<Session> {
        let status = unsafe {
            ffi::ngSpice_Init(
                Some(on_output),
                Some(on_status),
                Some(on_exit),
                Some(on_data),
                Some(on_init_data),
                None,
                std::ptr::null_mut(),
            )
        };
        let mut session = Session {
            deck: None,
            alters: Vec::new(),
            stimulus: Vec::new(),
            nominal: Vec::new(),
            length_alters: Vec::new(),
            log_mark: lock(&LOG).len(),
            set_up: false,
        };
        if status != 0 {
            bail!("ngSpice_Init returned status {status}\n{}", session.tail(15));
        }

        for setting in ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"] {
            session.command(setting).context("ngspice start-up setting")?;
        }
        session.confirm_one_thread()?;
        Ok(session)
    }

    pub fn confirm_one_thread(&mut self) -> Result<()> {
        let lines = self.command(THREAD_ECHO)?;
        one_thread(&lines)
    }

    fn check_alive(&self) -> Result<()> {
        if EXITED.load(Ordering::SeqCst) {
            bail!("ngspice has exited in this process; {}", self.tail(20));
        }
        Ok(())
    }

    fn raw(&mut self, command: &str) -> i32 {
        let text = CString::new(command).expect("command without NUL");
        unsafe { ffi::ngSpice_Command(text.as_ptr() as *mut c_char) }
    }

    fn fresh_lines(&mut self) -> Vec<String> {
        let log = lock(&LOG);
        let lines = log[self.log_mark.min(log.len())..].to_vec();
        self.log_mark = log.len();
        lines
    }

    pub fn tail(&self, count: usize) -> String {
        let log = lock(&LOG);
        let start = log.len().saturating_sub(count);
        format!("log tail:\n{}", log[start..].join("\n"))
    }

    pub fn deck(&self) -> Option<&Path> {
        self.deck.as_deref()
    }

    fn describe(&self) -> String {
        match &self.deck {
            Some(deck) => format!("deck {}", deck.display()),
            None => "no deck loaded".to_string(),
        }
    }

    pub fn command(&mut self, command: &str) -> Result<Vec<String>> {
        self.check_alive()?;
        let status = self.raw(command);
        let lines = self.fresh_lines();
        self.check_alive().with_context(|| format!("command `{command}` on {}", self.describe()))?;

        // ngSpice_Command returns 0 for most refused commands, so the printed lines are checked as well.
        let mut errors = Vec::new();
        for line in &lines {
            let lower = line.to_ascii_lowercase();
            let failed = lower.contains("error")
                || lower.contains("no such command")
                || lower.contains("simulation(s) aborted")
                || lower.contains("timestep too small");
            if !failed {
                continue;
            }
            if self.accepts_bin_message(line) {
                continue;
            }
            errors.push(line.clone());
        }
        if status != 0 || !errors.is_empty() {
            bail!(
                "ngspice command `{command}` failed on {} (status {status}): {}\n{}",
                self.describe(),
                errors.join(" | "),
                self.tail(15)
            );
        }
        Ok(lines)
    }

    // ngspice prints `Error: no model available` after an alter of `l` even inside the bin (DR-2), so we accept it
    // for a length altered since the last analysis and check the bin after that analysis.
    fn accepts_bin_message(&self, line: &str) -> bool {
        let Some(rest) = line.split("Error: no model available for w=").nth(1) else {
            return false;
        };
        let Some(length_text) = rest.split("l=").nth(1) else {
            return false;
        };
        let length_text = length_text.trim().trim_end_matches('.');
        let Ok(length) = length_text.parse::<f64>() else {
            return false;
        };
        self.length_alters.iter().any(|altered| ((length - altered.length_um) / altered.length_um).abs() < 1e-6)
    }

    pub fn load(&mut self, deck: &Path) -> Result<()> {
        // Drop the earlier circuit first, because each reload keeps about 6 MB otherwise (DR-13).
        if self.deck.is_some() {
            self.command("destroy all")?;
            self.command("remcirc")?;
        }

        self.deck = None;
        self.alters.clear();
        self.stimulus.clear();
        self.nominal.clear();
        self.length_alters.clear();
        let path = deck.canonicalize().with_context(|| format!("deck {} is missing", deck.display()))?;
        self.command(&format!("source {}", path.display()))
            .with_context(|| format!("loading deck {}", path.display()))?;
        self.deck = Some(path);
        self.set_up = false;
        Ok(())
    }

    pub fn analyse(&mut self, analysis: &str) -> Result<()> {
        if self.deck.is_none() {
            bail!("analysis `{analysis}` with no deck loaded");
        }
        self.command(analysis)?;
        self.set_up = true;
        if DATA_POINTS.load(Ordering::Relaxed) == 0 && !analysis.starts_with("op") {
            bail!("analysis `{analysis}` on {} produced no data points\n{}", self.describe(), self.tail(15));
        }
        self.confirm_lengths()
    }

    fn confirm_lengths(&mut self) -> Result<()> {
        let pending = std::mem::take(&mut self.length_alters);
        for altered in &pending {
            let length = self.instance_value(&altered.instance, "l")?;
            if ((length - altered.length_um * 1e-6) / (altered.length_um * 1e-6)).abs() > 1e-9 {
                bail!(
                    "alter of {}[l] to {} um did not hold: read back {} m",
                    altered.instance,
                    altered.length_um,
                    length
                );
            }
            let model = self.model_name(&altered.instance)?;
            if model != altered.model_before {
                bail!(
                    "alter of {}[l] to {} um moved the bin from {} to {}",
                    altered.instance,
                    altered.length_um,
                    altered.model_before,
                    model
                );
            }
        }
        Ok(())
    }

    pub fn model_name(&mut self, instance: &str) -> Result<String> {
        let lines = self.command(&format!("show {instance} : model"))?;
        lines
            .iter()
            .filter_map(|line| line.trim().strip_prefix("model"))
            .map(str::trim)
            .find(|name| !name.is_empty() && !name.contains('?'))
            .map(str::to_string)
            .ok_or_else(|| anyhow!("no model name for instance {instance} in `show`"))
    }

    pub fn instance_value(&mut self, instance: &str, parameter: &str) -> Result<f64> {
        // Run an operating point first, because mulu0 and some other parameters read zero until the circuit is set up.
        if !self.set_up {
            self.analyse("op")?;
        }
        self.command(&format!("let upkeep_readback = @{instance}[{parameter}]"))?;
        let values = self.vector("upkeep_readback")?;
        values.first().copied().ok_or_else(|| anyhow!("instance value {instance}[{parameter}] is empty"))
    }

    // Lengths and widths go in um, the kit's scaled unit, and read back in metres.
    pub fn alter(&mut self, instance: &str, parameter: &str, value: f64) -> Result<()> {
        if !self.nominal.iter().any(|a| a.instance == instance && a.parameter == parameter) {
            let nominal = self.instance_value(instance, parameter)?;
            let nominal = if parameter == "l" || parameter == "w" { nominal * 1e6 } else { nominal };
            self.nominal.push(Alter { instance: instance.into(), parameter: parameter.into(), value: nominal });
        }
        if parameter == "l" {
            let model_before = self.model_name(instance)?;
            self.expect_length(instance, value, model_before);
        }
        self.command(&format!("alter @{instance}[{parameter}] = {value:.12e}"))?;
        let entry = Alter { instance: instance.into(), parameter: parameter.into(), value };
        match self.alters.iter_mut().find(|a| a.instance == instance && a.parameter == parameter) {
            Some(existing) => *existing = entry,
            None => self.alters.push(entry),
        }
        Ok(())
    }

    fn expect_length(&mut self, instance: &str, length_um: f64, model_before: String) {
        self.length_alters.retain(|pending| pending.instance != instance);
        self.length_alters.push(LengthAlter { instance: instance.into(), length_um, model_before });
    }

    pub fn nominal(&mut self, instance: &str, parameter: &str) -> Result<f64> {
        if let Some(found) = self.nominal.iter().find(|a| a.instance == instance && a.parameter == parameter) {
            return Ok(found.value);
        }
        let value = self.instance_value(instance, parameter)?;
        Ok(if parameter == "l" || parameter == "w" { value * 1e6 } else { value })
    }

    pub fn restore(&mut self) -> Result<()> {
        let nominal = self.nominal.clone();
        for alter in nominal {
            if self.alters.iter().any(|a| a.instance == alter.instance && a.parameter == alter.parameter) {
                if alter.parameter == "l" {
                    let model_before = self.model_name(&alter.instance)?;
                    self.expect_length(&alter.instance, alter.value, model_before);
                }
                self.command(&format!("alter @{}[{}] = {:.12e}", alter.instance, alter.parameter, alter.value))?;
            }
        }
        self.alters.clear();
        Ok(())
    }

    pub fn alters(&self) -> &[Alter] {
        &self.alters
    }

    /// Alters whose value differs from the nominal read before the first of them
    pub fn moved(&self) -> Vec<&Alter> {
        self.alters
            .iter()
            .filter(|alter| {
                !self.nominal.iter().any(|nominal| {
                    nominal.instance == alter.instance
                        && nominal.parameter == alter.parameter
                        && nominal.value == alter.value
                })
            })
            .collect()
    }

    /// Sets a source or load of the stimulus as `alter TARGET = VALUE`, with the value as the
    /// deck would write it. `reset` applies it again and `restore` leaves it in place.
    pub fn set_stimulus(&mut self, target: &str, value: &str) -> Result<()> {
        self.command(&format!("alter {target} = {value}"))?;
        match self.stimulus.iter_mut().find(|(kept, _)| kept == target) {
            Some(existing) => existing.1 = value.to_string(),
            None => self.stimulus.push((target.to_string(), value.to_string())),
        }
        Ok(())
    }

    pub fn alterparam(&mut self, name: &str, value: f64) -> Result<()> {
        self.command(&format!("alterparam {name} = {value:.12e}"))?;
        self.reset()
    }

    pub fn reset(&mut self) -> Result<()> {
        self.command("reset")?;
        self.set_up = false;

        // Apply the kept alters again, because `reset` drops every alter (DR-4).
        let alters = self.alters.clone();
        for alter in alters {
            if alter.parameter == "l" {
                let model_before = self.model_name(&alter.instance)?;
                self.expect_length(&alter.instance, alter.value, model_before);
            }
            self.command(&format!("alter @{}[{}] = {:.12e}", alter.instance, alter.parameter, alter.value))?;
        }
        let stimulus = self.stimulus.clone();
        for (target, value) in stimulus {
            self.command(&format!("alter {target} = {value}"))?;
        }
        Ok(())
    }

    pub fn vector(&mut self, name: &str) -> Result<Vec<f64>> {
        self.check_alive()?;
        let text = CString::new(name).expect("vector name without NUL");
        let info = unsafe { ffi::ngGet_Vec_Info(text.as_ptr() as *mut c_char) };
        self.fresh_lines();
        if info.is_null() {
            bail!("vector `{name}` is missing on {}", self.describe());
        }
        let info = unsafe { &*info };
        if info.real_data.is_null() || info.length <= 0 {
            bail!("vector `{name}` has no real data on {}", self.describe());
        }
        let values = unsafe { std::slice::from_raw_parts(info.real_data, info.length as usize) }.to_vec();
        if let Some(position) = values.iter().position(|v| !v.is_finite()) {
            bail!("vector `{name}` holds a non-finite value at index {position} on {}", self.describe());
        }
        Ok(values)
    }

    pub fn scalar(&mut self, name: &str) -> Result<f64> {
        let values = self.vector(name)?;
        if values.len() != 1 {
            bail!("`{name}` holds {} values where one was expected", values.len());
        }
        Ok(values[0])
    }

    pub fn plot_vectors(&self) -> Vec<String> {
        lock(&PLOT_VECTORS).clone()
    }

    pub fn log_length(&self) -> usize {
        lock(&LOG).len()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn lines(texts: &[&str]) -> Vec<String> {
        texts.iter().map(|text| text.to_string()).collect()
    }

    #[test]
    fn thread_read_back_takes_one_and_refuses_the_rest() {
        one_thread(&lines(&["num_threads 1"])).unwrap();
        let refused: [&[&str]; 9] = [
            &["num_threads 0"],
            &["num_threads 2"],
            &[],
            &["num_threads"],
            &["num_threads one"],
            &["num_threads 1.5"],
            &["threads 1"],
            &["num_threads 1 1"],
            &["num_threads 1", "num_threads 1"],
        ];
        for texts in refused {
            assert!(one_thread(&lines(texts)).is_err(), "{texts:?} was accepted");
        }
    }
}
