use std::collections::{BTreeMap, BTreeSet, VecDeque};
use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::{Arc, Mutex};

use tolket_spec::Corner;

pub const DEFAULT_WORKERS: usize = 2;
pub const KIT_PLACEHOLDER: &str = "{{kit}}";

// The kit's four FET models that Tolket draws, filtered out of its 42,000-line model file.
// Loading the whole library costs about 12 s a run and this subset about 0.1 s.
pub const FET_MODELS: [&str; 4] = [
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
];

const SPICE_INIT: &str = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n";

// ERRORS

#[derive(Debug, Clone, PartialEq)]
pub enum SpiceError {
    Kit(String),
    Deck(String),
    Run { log: PathBuf, reason: String },
}

impl fmt::Display for SpiceError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            SpiceError::Kit(reason) => write!(f, "kit: {reason}"),
            SpiceError::Deck(reason) => write!(f, "deck: {reason}"),
            SpiceError::Run { log, reason } => write!(f, "{reason}; see {}", log.display()),
        }
    }
}

impl std::error::Error for SpiceError {}

// CORNERS

/// Transistor section, temperature in C and passive corner of each sign-off corner.
pub fn corner_models(corner: Corner) -> (&'static str, f64, &'static str) {
    match corner {
        Corner::Tt => ("tt", 27.0, "nom"),
        Corner::SsCold => ("ss", -40.0, "high"),
        Corner::SsHot => ("ss", 85.0, "high"),
        Corner::FfCold => ("ff", -40.0, "low"),
        Corner::FfHot => ("ff", 85.0, "low"),
    }
}

// KIT

#[derive(Debug, Clone)]
pub struct Kit {
    continuous: PathBuf,
    fets: PathBuf,
}

impl Kit {
    /// The kit under $PDK_ROOT (default /opt/pdk), with the FET subset written once into `scratch`,
    /// which must lie outside the repository.
    pub fn locate(scratch: &Path) -> Result<Kit, SpiceError> {
        let root = std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| PathBuf::from("/opt/pdk"));
        Kit::at(&root.join("sky130A/libs.tech/combined"), scratch)
    }

    pub fn at(combined: &Path, scratch: &Path) -> Result<Kit, SpiceError> {
        let continuous = combined.join("continuous");
        let source = continuous.join("models_fet.spice");
        let text = fs::read_to_string(&source).map_err(|e| SpiceError::Kit(format!("cannot read {}: {e}", source.display())))?;
        let subset = fet_subset(&text)?;
        fs::create_dir_all(scratch).map_err(|e| SpiceError::Kit(format!("cannot create {}: {e}", scratch.display())))?;
        let fets = scratch.join(format!("fets_{:016x}.spice", fnv(subset.as_bytes())));
        if fs::read_to_string(&fets).map(|old| old != subset).unwrap_or(true) {
            let partial = scratch.join(format!("fets.{}.partial", std::process::id()));
            fs::write(&partial, &subset).map_err(|e| SpiceError::Kit(format!("cannot write {}: {e}", partial.display())))?;
            fs::rename(&partial, &fets).map_err(|e| SpiceError::Kit(format!("cannot write {}: {e}", fets.display())))?;
        }
        Ok(Kit { continuous, fets })
    }

    /// The model header of a corner: the kit's own parameter, global and capacitor files, the FET subset and .temp.
    pub fn header(&self, corner: Corner) -> Result<String, SpiceError> {
        let (process, temperature, passives) = corner_models(corner);
        let mut lines = vec![
            ".param MC_MM_SWITCH=0".to_string(),
            ".param MC_PR_SWITCH=0".to_string(),
            ".param corner_factor=1".to_string(),
            ".param process_mc_factor=1".to_string(),
            ".param mismatch_factor=1".to_string(),
        ];
        let files = [
            self.continuous.join(format!("parameters_fet_{process}.spice")),
            self.continuous.join(format!("parameters_res_{passives}.spice")),
            self.continuous.join(format!("parameters_cap_{passives}.spice")),
            self.continuous.join("models_global.spice"),
            self.fets.clone(),
            self.continuous.join("models_capacitors.spice"),
        ];
        for file in files {
            if !file.is_file() {
                return Err(SpiceError::Kit(format!("the kit has no {}", file.display())));
            }
            lines.push(format!(".include {}", file.display()));
        }
        lines.push(format!(".temp {temperature}"));
        Ok(lines.join("\n"))
    }
}

fn fet_subset(text: &str) -> Result<String, SpiceError> {
    let mut subset = String::new();
    let mut keep = false;
    let mut found = Vec::new();
    for line in text.lines() {
        let mut words = line.split_whitespace();
        let first = words.next().unwrap_or("").to_ascii_lowercase();
        if first == ".subckt" {
            let name = words.next().unwrap_or("");
            keep = FET_MODELS.contains(&name);
            if keep {
                found.push(name.to_string());
            }
        }
        if keep {
            subset.push_str(line);
            subset.push('\n');
        }
        if first == ".ends" {
            keep = false;
        }
    }
    for model in FET_MODELS {
        if !found.iter().any(|f| f == model) {
            return Err(SpiceError::Kit(format!("the kit's FET models have no {model}")));
        }
    }
    Ok(subset)
}

/// FNV-1a, stable across builds, for file names and run keys.
pub fn fnv(bytes: &[u8]) -> u64 {
    let mut hash: u64 = 0xcbf2_9ce4_8422_2325;
    for &byte in bytes {
        hash ^= u64::from(byte);
        hash = hash.wrapping_mul(0x0000_0100_0000_01b3);
    }
    hash
}

// DECKS

/// Fills `{{name}}` placeholders. A name without a value, a value without a use, or a double brace
/// left anywhere in the result is an error.
pub fn fill(template: &str, values: &[(&str, String)]) -> Result<String, SpiceError> {
    let mut text = template.to_string();
    for (name, value) in values {
        let placeholder = format!("{{{{{name}}}}}");
        if !text.contains(&placeholder) {
            return Err(SpiceError::Deck(format!("the deck has no placeholder {placeholder}")));
        }
        text = text.replace(&placeholder, value);
    }
    if let Some(start) = text.find("{{").or_else(|| text.find("}}")) {
        let line = text[..start].matches('\n').count() + 1;
        let rest: String = text[start..].chars().take_while(|&c| c != '\n').take(40).collect();
        return Err(SpiceError::Deck(format!("placeholder left unfilled on line {line}: {rest}")));
    }
    Ok(text)
}

/// A number as ngspice reads it, in full precision.
pub fn number(value: f64) -> String {
    format!("{value:e}")
}

pub fn numbers(values: &[f64]) -> String {
    values.iter().map(|&v| number(v)).collect::<Vec<_>>().join(" ")
}

// LOG PARSING

pub type Figures = BTreeMap<String, f64>;

const ERROR_STARTS: [&str; 2] = ["error", "fatal"];
const ERROR_MARKS: [&str; 12] = [
    "error:",
    "failed!",
    "aborted",
    "timestep too small",
    "warning from checkvalid",
    "could not find",
    "unable to open",
    "no such vector",
    "no such command",
    "undefined parameter",
    "too few parameters",
    "too many parameters",
];

/// The `name = value` figures of an ngspice log, and the names printed more than once, whose last
/// value is kept. An error line, a figure that is no finite number or an empty log is an error.
pub fn parse_log(text: &str, log: &Path) -> Result<(Figures, BTreeSet<String>), SpiceError> {
    let fail = |reason: String| SpiceError::Run { log: log.to_path_buf(), reason };
    if text.trim().is_empty() {
        return Err(fail("the log is empty".to_string()));
    }
    let mut figures = Figures::new();
    let mut repeated = BTreeSet::new();
    for line in text.lines() {
        let lower = line.to_ascii_lowercase();
        let start = lower.trim_start();
        if ERROR_STARTS.iter().any(|mark| start.starts_with(mark)) || ERROR_MARKS.iter().any(|mark| lower.contains(mark)) {
            return Err(fail(format!("ngspice error: {}", line.trim())));
        }
        let Some((name, value)) = line.split_once('=') else { continue };
        let name = name.trim();
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_') {
            continue;
        }
        // A .meas result carries its point after the value, as at= or targ= and trig=
        let mut words = value.split_whitespace();
        let value = words.next().unwrap_or("");
        if words.any(|word| !word.contains('=') && !word.chars().next().is_some_and(|c| c.is_ascii_digit() || c == '-' || c == '+')) {
            return Err(fail(format!("unparsed line: {}", line.trim())));
        }
        let parsed: f64 = value.parse().map_err(|_| fail(format!("unparsed line: {}", line.trim())))?;
        if !parsed.is_finite() {
            return Err(fail(format!("unparsed line: {}", line.trim())));
        }
        if figures.insert(name.to_string(), parsed).is_some() {
            repeated.insert(name.to_string());
        }
    }
    Ok((figures, repeated))
}

// RUNS

#[derive(Debug, Clone)]
pub struct Job {
    /// Folder name of the run, unique among the jobs of one call
    pub name: String,
    pub deck: String,
    pub expected: Vec<String>,
}

#[derive(Debug, Clone)]
pub struct Runner {
    pub folder: PathBuf,
    pub workers: usize,
    pub program: String,
}

impl Runner {
    pub fn new(folder: &Path) -> Runner {
        Runner { folder: folder.to_path_buf(), workers: DEFAULT_WORKERS, program: "ngspice".to_string() }
    }

    pub fn with_workers(mut self, workers: usize) -> Runner {
        self.workers = workers.max(1);
        self
    }

    /// Runs every job, at most `workers` at once, each in its own folder with one thread.
    /// Results come back in the order of the jobs.
    pub fn run(&self, jobs: Vec<Job>) -> Vec<Result<Figures, SpiceError>> {
        let count = jobs.len();
        let queue: Arc<Mutex<VecDeque<(usize, Job)>>> = Arc::new(Mutex::new(jobs.into_iter().enumerate().collect()));
        let results: Arc<Mutex<Vec<Option<Result<Figures, SpiceError>>>>> = Arc::new(Mutex::new(vec![None; count]));
        let threads: Vec<_> = (0..self.workers.min(count.max(1)))
            .map(|_| {
                let queue = Arc::clone(&queue);
                let results = Arc::clone(&results);
                let runner = self.clone();
                std::thread::spawn(move || loop {
                    let next = queue.lock().expect("queue lock").pop_front();
                    let Some((index, job)) = next else { break };
                    let result = runner.run_one(&job);
                    results.lock().expect("results lock")[index] = Some(result);
                })
            })
            .collect();
        for thread in threads {
            thread.join().expect("a run thread panicked");
        }
        let results = Arc::try_unwrap(results).expect("threads joined").into_inner().expect("results lock");
        results.into_iter().map(|r| r.expect("every job ran")).collect()
    }

    pub fn run_one(&self, job: &Job) -> Result<Figures, SpiceError> {
        let folder = self.folder.join(&job.name);
        let log = folder.join("run.log");
        let fail = |reason: String| SpiceError::Run { log: log.clone(), reason };
        fs::create_dir_all(&folder).map_err(|e| fail(format!("cannot create {}: {e}", folder.display())))?;
        fs::write(folder.join("deck.sp"), &job.deck).map_err(|e| fail(format!("cannot write the deck: {e}")))?;
        fs::write(folder.join(".spiceinit"), SPICE_INIT).map_err(|e| fail(format!("cannot write .spiceinit: {e}")))?;
        let _ = fs::remove_file(&log);

        let output = Command::new(&self.program)
            .args(["-b", "deck.sp"])
            .current_dir(&folder)
            .env("SPICE_USERINIT_DIR", &folder)
            .env("OMP_NUM_THREADS", "1")
            .output()
            .map_err(|e| fail(format!("cannot start {}: {e}", self.program)))?;
        let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        fs::write(&log, &text).map_err(|e| fail(format!("cannot write the log: {e}")))?;
        if !output.status.success() {
            return Err(fail(format!("{} exited with {}", self.program, output.status)));
        }
        let (figures, repeated) = parse_log(&text, &log)?;
        if let Some(name) = job.expected.iter().find(|n| repeated.contains(*n)) {
            return Err(fail(format!("{name} is printed more than once")));
        }
        let missing: Vec<&str> = job.expected.iter().filter(|n| !figures.contains_key(*n)).map(String::as_str).collect();
        if !missing.is_empty() {
            return Err(fail(format!("missing figures {}", missing.join(", "))));
        }
        Ok(figures)
    }
}
