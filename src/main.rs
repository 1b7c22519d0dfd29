//! The kedcol command line.

use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};
use kedcol::{build, check, config};

#[derive(Parser)]
#[command(name = "kedcol", version, about = "Column readout of an image sensor on SKY130, from kedcol's own layout primitives")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Build every view of every cell from a design (default: the embedded designs/default.toml).
    Build {
        /// The design file.
        design: Option<PathBuf>,
        /// The output folder.
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Check that every transistor in each GDS file lies inside a closed tap ring of its type.
    Check {
        /// The GDS files.
        #[arg(required = true)]
        files: Vec<PathBuf>,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    match cli.command {
        Command::Build { design, out } => {
            let parsed = match &design {
                Some(path) => config::load(path),
                None => config::parse(config::DEFAULT, config::DEFAULT_NAME),
            };
            let design = match parsed {
                Ok(design) => design,
                Err(e) => {
                    eprintln!("kedcol: {e}");
                    return ExitCode::from(2);
                }
            };
            match build::build(&design, &out) {
                Ok(cells) => {
                    println!("kedcol: built {} into {}", cells.join(", "), out.display());
                    ExitCode::SUCCESS
                }
                Err(e) => {
                    eprintln!("kedcol: {e}");
                    ExitCode::FAILURE
                }
            }
        }
        Command::Check { files } => check_files(&files),
    }
}

fn count(n: usize, one: &str, many: &str) -> String {
    format!("{n} {}", if n == 1 { one } else { many })
}

/// Exit 1 on any finding; exit 2 when a file could not be checked or held no transistor, since a check of
/// nothing must not pass.
fn check_files(files: &[PathBuf]) -> ExitCode {
    let (mut transistors, mut findings, mut unchecked) = (0, 0, 0);
    for path in files {
        match check::check_file(path) {
            Ok(report) => {
                for finding in &report.findings {
                    println!("{finding}");
                }
                if report.transistors.is_empty() {
                    eprintln!("kedcol check: {}: no transistor (diffusion under poly) found; nothing was checked", path.display());
                    unchecked += 1;
                }
                transistors += report.transistors.len();
                findings += report.findings.len();
            }
            Err(e) => {
                eprintln!("kedcol check: {e}");
                unchecked += 1;
            }
        }
    }
    let in_files = count(files.len(), "file", "files");
    if unchecked > 0 {
        eprintln!("kedcol check: {unchecked} of {in_files} not checked");
        return ExitCode::from(2);
    }
    if findings > 0 {
        println!("kedcol check: {in_files}, {findings} of {} not inside a closed tap ring of its type", count(transistors, "transistor", "transistors"));
        return ExitCode::from(1);
    }
    println!("kedcol check: {in_files}, {}, each inside a closed tap ring of its type", count(transistors, "transistor", "transistors"));
    ExitCode::SUCCESS
}
