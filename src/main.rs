//! The kedcol command line.

use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};
use kedcol::{build, config};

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
    }
}
