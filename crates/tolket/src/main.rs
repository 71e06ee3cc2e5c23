use std::path::{Path, PathBuf};
use std::process::ExitCode;

use tolket_sizer::design::{load_bank, load_slice, load_trim, load_wiring, Design};
use tolket_sizer::limits::Limits;
use tolket_sizer::{Options, SizerError};
use tolket_spec::Spec;
use tolket_template::Template;

const USAGE: &str = "usage: tolket template SPEC [--format text|toml]
       tolket check SPEC
       tolket size SPEC --limits FILE [--bank FILE] [--wiring FILE] [--slice FILE] [--workers N] --out DIR
       tolket views SPEC --design FILE [--trim FILE] --out DIR";

// A refused specification or a wrong command line
const EXIT_REFUSED: u8 = 2;
const EXIT_FAILED: u8 = 1;

/// The files that `tolket size` reads beside the specification.
struct SizeInputs {
    limits: PathBuf,
    bank: Option<PathBuf>,
    wiring: Option<PathBuf>,
    slice: Option<PathBuf>,
}

enum Command {
    Template { spec: PathBuf, format: Format },
    Check { spec: PathBuf },
    Size { spec: PathBuf, inputs: SizeInputs, workers: usize, out: PathBuf },
    Views { spec: PathBuf, design: Option<PathBuf>, trim: Option<PathBuf>, out: PathBuf },
}

#[derive(Clone, Copy)]
enum Format {
    Text,
    Toml,
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    let command = match parse_arguments(&arguments) {
        Ok(command) => command,
        Err(message) => {
            eprintln!("tolket: {message}\n{USAGE}");
            return ExitCode::from(EXIT_REFUSED);
        }
    };

    match command {
        Command::Template { spec, format } => match load(&spec) {
            Ok((_, template)) => {
                match format {
                    Format::Text => print!("{}", template_text(&template)),
                    Format::Toml => print!("{}", template_toml(&template)),
                }
                ExitCode::SUCCESS
            }
            Err(code) => code,
        },
        Command::Check { spec } => match load(&spec) {
            Ok((_, template)) => {
                println!(
                    "{}: accepted, K = {}, N_max = {}",
                    spec.display(),
                    template.phases,
                    template.largest_units
                );
                ExitCode::SUCCESS
            }
            Err(code) => code,
        },
        Command::Size { spec, inputs, workers, out } => match load(&spec) {
            Ok((loaded, template)) => size(&loaded, &template, &inputs, workers, &out),
            Err(code) => code,
        },
        Command::Views { spec, design, trim, out } => match load(&spec) {
            Ok((loaded, template)) => {
                let Some(design) = design else {
                    eprintln!("tolket: tolket views needs --design FILE\n{USAGE}");
                    return ExitCode::from(EXIT_REFUSED);
                };
                let design = match Design::load(&design) {
                    Ok(design) => design,
                    Err(error) => {
                        eprintln!("tolket: {error}");
                        return ExitCode::from(EXIT_REFUSED);
                    }
                };
                let trim = match trim {
                    Some(path) => match load_trim(&path, template.units.len()) {
                        Ok(trim) => trim,
                        Err(error) => {
                            eprintln!("tolket: {error}");
                            return ExitCode::from(EXIT_REFUSED);
                        }
                    },
                    None => vec![0; template.units.len()],
                };
                match tolket_views::write_views(&loaded, &template, &design, &trim, &out) {
                    Ok(()) => ExitCode::SUCCESS,
                    Err(message) => {
                        eprintln!("tolket: {}: {message}", out.display());
                        ExitCode::from(EXIT_FAILED)
                    }
                }
            }
            Err(code) => code,
        },
    }
}

// SIZING

fn size(spec: &Spec, template: &Template, inputs: &SizeInputs, workers: usize, out: &Path) -> ExitCode {
    let fail = |error: SizerError| {
        eprintln!("tolket: size: {error}");
        ExitCode::from(EXIT_FAILED)
    };
    let limits = match Limits::load(&inputs.limits) {
        Ok(limits) => limits,
        Err(error) => return fail(error),
    };
    let bank = match inputs.bank.as_deref().map(load_bank).transpose() {
        Ok(bank) => bank,
        Err(error) => return fail(error),
    };
    let wiring = match inputs.wiring.as_deref().map(load_wiring).transpose() {
        Ok(wiring) => wiring,
        Err(error) => return fail(error),
    };
    let slice = match inputs.slice.as_deref().map(load_slice).transpose() {
        Ok(slice) => slice,
        Err(error) => return fail(error),
    };
    let options = Options {
        fits: out.join("fits"),
        kit_scratch: std::env::temp_dir().join("tolket-kit"),
        workers,
        limits,
        bank,
        slice,
        wiring,
    };
    let start = std::time::Instant::now();
    let sizing = match tolket_sizer::size(spec, template, options) {
        Ok(sizing) => sizing,
        Err(error) => return fail(error),
    };
    if let Err(error) = tolket_sizer::write(&sizing, spec, template, out) {
        return fail(error);
    }
    println!(
        "tolket size: {} ngspice runs, {} read back, {:.1} minutes with {workers} workers; wrote {} and {}",
        sizing.runs,
        sizing.reused,
        start.elapsed().as_secs_f64() / 60.0,
        out.join("design.toml").display(),
        out.join("sizing.md").display()
    );
    ExitCode::SUCCESS
}

// ARGUMENTS

fn parse_arguments(arguments: &[String]) -> Result<Command, String> {
    let (name, rest) = arguments
        .split_first()
        .ok_or_else(|| "no command given".to_string())?;
    if !["template", "check", "size", "views"].contains(&name.as_str()) {
        return Err(format!("{name} is not a command"));
    }
    let mut spec: Option<PathBuf> = None;
    let mut out: Option<PathBuf> = None;
    let mut format: Option<Format> = None;
    let mut limits: Option<PathBuf> = None;
    let mut bank: Option<PathBuf> = None;
    let mut wiring: Option<PathBuf> = None;
    let mut slice: Option<PathBuf> = None;
    let mut design: Option<PathBuf> = None;
    let mut trim: Option<PathBuf> = None;
    let mut workers = tolket_spice::DEFAULT_WORKERS;

    let mut rest = rest.iter();
    while let Some(argument) = rest.next() {
        match argument.as_str() {
            "--out" if name == "views" || name == "size" => {
                let value = rest.next().ok_or("--out needs a directory")?;
                out = Some(PathBuf::from(value));
            }
            "--limits" if name == "size" => limits = Some(PathBuf::from(rest.next().ok_or("--limits needs a file")?)),
            "--bank" if name == "size" => bank = Some(PathBuf::from(rest.next().ok_or("--bank needs a file")?)),
            "--wiring" if name == "size" => wiring = Some(PathBuf::from(rest.next().ok_or("--wiring needs a file")?)),
            "--slice" if name == "size" => slice = Some(PathBuf::from(rest.next().ok_or("--slice needs a file")?)),
            "--design" if name == "views" => design = Some(PathBuf::from(rest.next().ok_or("--design needs a file")?)),
            "--trim" if name == "views" => trim = Some(PathBuf::from(rest.next().ok_or("--trim needs a file")?)),
            "--workers" if name == "size" => {
                let value = rest.next().ok_or("--workers needs a count")?;
                workers = value.parse().ok().filter(|&n: &usize| n > 0).ok_or_else(|| format!("--workers {value} is not a count"))?;
            }
            "--format" if name == "template" => {
                let value = rest.next().ok_or("--format needs text or toml")?;
                format = Some(match value.as_str() {
                    "text" => Format::Text,
                    "toml" => Format::Toml,
                    other => return Err(format!("--format {other} is not text or toml")),
                });
            }
            flag if flag.starts_with("--") => {
                return Err(format!("{flag} is not an option of tolket {name}"));
            }
            path if spec.is_none() => spec = Some(PathBuf::from(path)),
            extra => return Err(format!("unexpected argument {extra}")),
        }
    }

    let spec = spec.ok_or_else(|| format!("tolket {name} needs a specification file"))?;
    match name.as_str() {
        "template" => Ok(Command::Template {
            spec,
            format: format.unwrap_or(Format::Text),
        }),
        "check" => Ok(Command::Check { spec }),
        "size" => {
            let limits = limits.ok_or("tolket size needs --limits FILE")?;
            let out = out.ok_or("tolket size needs --out DIR")?;
            Ok(Command::Size { spec, inputs: SizeInputs { limits, bank, wiring, slice }, workers, out })
        }
        _ => {
            let out = out.ok_or("tolket views needs --out DIR")?;
            Ok(Command::Views { spec, design, trim, out })
        }
    }
}

// LOADING

fn load(path: &Path) -> Result<(Spec, Template), ExitCode> {
    let refuse = |message: String| {
        eprintln!("tolket: {}: {message}", path.display());
        ExitCode::from(EXIT_REFUSED)
    };
    let spec = Spec::load(path).map_err(|error| refuse(error.to_string()))?;
    let template = Template::from_spec(&spec).map_err(|error| refuse(error.to_string()))?;
    Ok((spec, template))
}

// TEMPLATE REPORT

fn branch_error_pct(template: &Template, index: usize) -> f64 {
    let scale = f64::from(template.largest_units);
    100.0 * (f64::from(template.units[index]) / scale - template.weights[index].abs()).abs()
}

fn template_text(template: &Template) -> String {
    let mut text = format!(
        "K = {} phases\nsigma = {:.9} ns (W / 2 = {:.9} sigma)\n\n",
        template.phases, template.sigma_ns, template.half_width_factor
    );
    text.push_str("branch  instant_ns    weight  units  error_pct\n");
    for index in 0..template.phases {
        let error = if index == template.centre {
            "parked".to_string()
        } else {
            format!("{:.3}", branch_error_pct(template, index))
        };
        text.push_str(&format!(
            "{:>6}  {:>10.4}  {:>8.5}  {:>5}  {:>9}\n",
            index + 1,
            template.instants_ns[index],
            template.weights[index],
            template.units[index],
            error
        ));
    }
    text.push_str(&format!(
        "\nN_max = {}, active units = {} ({} shared, 1 parked)\n\
         largest rounding error = {:.3} % of the largest weight\n",
        template.largest_units,
        template.active_units(),
        template.shared_units(),
        100.0 * template.largest_error
    ));
    text
}

// Floats are written with Debug, which always keeps a point or an exponent,
// so that TOML reads every one of them back as a float
fn template_toml(template: &Template) -> String {
    let floats = |values: &[f64]| {
        let items: Vec<String> = values.iter().map(|v| format!("{v:?}")).collect();
        format!("[{}]", items.join(", "))
    };
    let units: Vec<String> = template.units.iter().map(u32::to_string).collect();
    format!(
        "phases = {}\ncentre = {}\nhalf_width_factor = {:?}\nsigma_ns = {:?}\n\
         instants_ns = {}\nweights = {}\nunits = [{}]\nlargest_units = {}\n\
         active_units = {}\nshared_units = {}\nlargest_error_pct = {:?}\n",
        template.phases,
        template.centre + 1,
        template.half_width_factor,
        template.sigma_ns,
        floats(&template.instants_ns),
        floats(&template.weights),
        units.join(", "),
        template.largest_units,
        template.active_units(),
        template.shared_units(),
        100.0 * template.largest_error
    )
}
