//! The kedcol command line.

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};
use kedcol::{build, check, config, dummy_check};

#[derive(Parser)]
#[command(name = "kedcol", version, about = "Column readout of an image sensor on SKY130, from kedcol's own layout primitives")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Build every view of every cell of one or more designs (default: the embedded designs/default.toml) in one go;
    /// a cell that two designs build must come out the same.
    Build {
        /// The design files.
        designs: Vec<PathBuf>,
        /// Another square-law table than the committed one.
        #[arg(long)]
        fit: Option<PathBuf>,
        /// The output folder.
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Check that every transistor in each GDS file lies inside a closed tap ring of its type, and that every matched
    /// row has a dummy at both ends.
    Check {
        /// The GDS files.
        #[arg(required = true)]
        files: Vec<PathBuf>,
    },
    /// Size the amplifier by hand from the square-law fit; writes OUT/sizing/kedcol_amp.md and prints it.
    Size {
        /// The design file.
        design: Option<PathBuf>,
        /// Another square-law table than the committed one.
        #[arg(long)]
        fit: Option<PathBuf>,
        /// The output folder.
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// The integer-ratio test: mirror counts against the sizing, the balance of the stages, and a `.op` at tt.
    Ratios {
        /// The design file.
        design: Option<PathBuf>,
        /// Another square-law table than the committed one.
        #[arg(long)]
        fit: Option<PathBuf>,
        /// The folder of the `.op` run.
        #[arg(long, default_value = "build/ratios")]
        run: PathBuf,
    },
    /// Fit the square law of the unit transistors, and the passive units, at each corner of the specification.
    Fit {
        /// The design file, for the unit's W and L.
        design: Option<PathBuf>,
        /// The table to write.
        #[arg(long)]
        out: PathBuf,
        /// The folder of the ngspice runs, one folder per corner.
        #[arg(long, default_value = "build/fit")]
        runs: PathBuf,
    },
    /// The 1.5x test of the hand sizing at tt, against `.op`, the ac bench and `.pz` of a copy with Mz shorted.
    SizingCheck {
        /// The design file.
        design: Option<PathBuf>,
        /// Another square-law table than the committed one.
        #[arg(long)]
        fit: Option<PathBuf>,
        /// kedcol_amp's netlist from a copy of the project with the mz_short patch applied.
        #[arg(long)]
        shorted: PathBuf,
        /// The folder of the bench decks.
        #[arg(long, default_value = "benches")]
        benches: PathBuf,
        /// The folder of the runs; the report is written there as sizing_check.md.
        #[arg(long, default_value = "build/sizing-check")]
        run: PathBuf,
    },
    /// Print the pz bench's figures from the roots that its `.pz` wrote; fails on a right-half-plane pole.
    Roots {
        /// The roots file, `pole(k) = re,im` and `zero(k) = re,im` in rad/s.
        file: PathBuf,
    },
    /// The azloop bench, run by signoff once per corner: the auto-zero loop's phase margin by double injection at
    /// INN, split at S1's terminals. Reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR.
    Azloop,
    /// Run the amplifier's and the comparator's benches at the crossings of the corners and judge their binding rows;
    /// writes the study.
    Crossings {
        /// The folder of the schematics.
        #[arg(long, default_value = "build/spice")]
        netlists: PathBuf,
        /// The study to write.
        #[arg(long, default_value = "data/crossings.toml")]
        out: PathBuf,
        /// The folder of the ngspice runs, one folder per crossing and bench.
        #[arg(long, default_value = "build/crossings")]
        runs: PathBuf,
    },
    /// Write the project's results (doc/results.md) from signoff's report, beside the sizing's prediction.
    Results {
        /// Signoff's report.json; its spec/values.csv is read beside it.
        #[arg(long)]
        report: PathBuf,
        /// The values.csv of `signoff sim --schematic`, for the schematic's figures of rows held after extraction.
        #[arg(long)]
        schematic: Option<PathBuf>,
        /// Magic's flat extracted netlist of kedcol_cmp from the same run, for INN's coupling to the phase lines.
        #[arg(long)]
        extracted: PathBuf,
        /// The folder of the built GDS, for the outlines of the column, the comparator and the banks and each metal's
        /// share of them.
        #[arg(long, default_value = "build/gds")]
        gds: PathBuf,
        /// The design files whose banks the results show (default: the Makefile's DESIGNS, which make builds).
        designs: Vec<PathBuf>,
        /// The floorplan's text, shown under Layout when the file exists.
        #[arg(long, default_value = "doc/floorplan.md")]
        floorplan: PathBuf,
        /// The crossings study.
        #[arg(long, default_value = "data/crossings.toml")]
        crossings: PathBuf,
        /// The project's signoff configuration, for its own rows.
        #[arg(long, default_value = "signoff/kedcol.toml")]
        config: PathBuf,
        /// The results file to write.
        #[arg(long)]
        out: PathBuf,
        /// The folder of the sizing's `.op` runs.
        #[arg(long, default_value = "build/results/op")]
        runs: PathBuf,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    match cli.command {
        Command::Build { designs, fit, out } => build_designs(&designs, fit.as_deref(), &out),
        Command::Check { files } => check_files(&files),
        Command::Ratios { design, fit, run } => ratios(design.as_deref(), fit.as_deref(), &run),
        Command::Size { design, fit, out } => size(design.as_deref(), fit.as_deref(), &out),
        Command::Fit { design, out, runs } => fit(design.as_deref(), &out, &runs),
        Command::Roots { file } => roots(&file),
        Command::Azloop => azloop(),
        Command::SizingCheck { design, fit, shorted, benches, run } => sizing_check(design.as_deref(), fit.as_deref(), &shorted, &benches, &run),
        Command::Crossings { netlists, out, runs } => crossings(&netlists, &out, &runs),
        Command::Results { report, schematic, extracted, gds, designs, floorplan, crossings, config, out, runs } => {
            results(&report, schematic.as_deref(), &extracted, &gds, &designs, &floorplan, &crossings, &config, &out, &runs)
        }
    }
}

/// Exit 1 when a figure lies outside the factor, 2 when the test cannot run.
fn sizing_check(design: Option<&Path>, fit: Option<&Path>, shorted: &Path, benches: &Path, run: &Path) -> ExitCode {
    use kedcol::sizing_check as check;
    let (design, table) = match inputs(design, fit) {
        Ok(both) => both,
        Err(code) => return code,
    };
    let done = kedcol::spec::embedded().and_then(|spec| {
        let sizing = kedcol::sizing::size_with_op_caps(&design, &table, &spec, &run.join("caps"))?;
        let corner = spec.typical()?.clone();
        let prediction = sizing.corners.iter().find(|p| p.corner == corner.name).ok_or("the sizing has no typical corner")?;
        let cells = kedcol::describe::sized_cells(design.unit, &sizing.counts);
        let (ac, op, roots) = check::simulate(&cells, &corner, sizing.cload_pf, benches, shorted, run)?;
        let comparisons = check::compare(prediction, &check::Simulated { ac: &ac, op: &op, roots: &roots })?;
        let report = check::report(&corner, &comparisons);
        let path = run.join("sizing_check.md");
        std::fs::write(&path, &report).map_err(|e| format!("cannot write {}: {e}", path.display()))?;
        Ok((comparisons, report))
    });
    match done {
        Ok((comparisons, report)) => {
            print!("{report}");
            let misses: Vec<_> = comparisons.iter().filter(|c| !c.holds()).collect();
            for c in &misses {
                println!("kedcol sizing-check: {} is {:.3} {} by the sizing against {:.3} {} by {}, outside a factor of {}", c.figure, c.predicted, c.unit, c.simulated, c.unit, c.simulated_by, check::FACTOR);
            }
            if misses.is_empty() {
                ExitCode::SUCCESS
            } else {
                ExitCode::FAILURE
            }
        }
        Err(e) => {
            eprintln!("kedcol sizing-check: {e}");
            ExitCode::from(2)
        }
    }
}

/// Exit 1 on a right-half-plane pole and 2 on a missing or garbled file, each with an `Error:` line that signoff sees.
fn roots(file: &Path) -> ExitCode {
    let roots = std::fs::read_to_string(file)
        .map_err(|e| format!("cannot read the roots {}: {e}", file.display()))
        .and_then(|text| kedcol::pz::parse(&text, &file.display().to_string()));
    let roots = match roots {
        Ok(roots) => roots,
        Err(e) => {
            println!("Error: {e}");
            return ExitCode::from(2);
        }
    };
    match roots.figures() {
        Ok(figures) => {
            for (name, value) in figures {
                println!("{name} = {value:.6e}");
            }
            ExitCode::SUCCESS
        }
        Err(e) => {
            println!("Error: {e}");
            ExitCode::FAILURE
        }
    }
}

/// Exit 1 with an `Error:` line when the loop cannot be measured, so that signoff voids the run.
fn azloop() -> ExitCode {
    let var = |name: &str| std::env::var(name).map(PathBuf::from).map_err(|_| format!("{name} is unset: kedcol azloop runs as signoff's command bench"));
    let measured = var("SIGNOFF_HEADER").and_then(|header| {
        let (netlist, dir) = (var("SIGNOFF_NETLIST")?, var("SIGNOFF_DIR")?);
        kedcol::azloop::run(&header, &netlist, &dir)
    });
    match measured {
        Ok(m) => {
            println!("az_pm_deg = {:.4}", m.pm_deg);
            println!("az_crossing_mhz = {:.4}", m.crossing_hz / 1e6);
            println!("az_gain_db = {:.3}", m.gain_db);
            ExitCode::SUCCESS
        }
        Err(e) => {
            println!("Error: {e}");
            ExitCode::FAILURE
        }
    }
}

fn count(n: usize, one: &str, many: &str) -> String {
    format!("{n} {}", if n == 1 { one } else { many })
}

/// Both layout checks on each file: the ring check and the dummy check. Exit 1 on any finding; exit 2 when a file
/// could not be checked or held no transistor, since a check of nothing must not pass.
/// The cells whose description holds no transistor, at any depth of its instances.
fn cells_without_transistors() -> Result<BTreeSet<String>, String> {
    let design = config::parse(config::DEFAULT, config::DEFAULT_NAME).map_err(|e| e.to_string())?;
    let cells = kedcol::build::cells(&design, &kedcol::fit::embedded()?)?;
    fn holds(cells: &[kedcol::describe::Cell], name: &str) -> bool {
        let Ok(cell) = kedcol::describe::find(cells, name) else { return false };
        cell.devices.iter().any(|d| matches!(d.kind, kedcol::describe::Kind::Nfet | kedcol::describe::Kind::Pfet))
            || cell.instances.iter().any(|i| holds(cells, &i.cell))
    }
    Ok(cells.iter().filter(|c| !holds(&cells, &c.name)).map(|c| c.name.clone()).collect())
}

fn check_files(files: &[PathBuf]) -> ExitCode {
    // A file with no transistor passes the ring check only where the description of each of its tops holds none.
    let without = match cells_without_transistors() {
        Ok(cells) => cells,
        Err(e) => {
            eprintln!("kedcol check: cannot read the description: {e}");
            return ExitCode::from(2);
        }
    };
    let (mut transistors, mut findings, mut unchecked) = (0, 0, 0);
    let (mut rows, mut short_rows) = (0, 0);
    for path in files {
        let lib = match check::load(path) {
            Ok(lib) => lib,
            Err(e) => {
                eprintln!("kedcol check: {e}");
                unchecked += 1;
                continue;
            }
        };
        let mut errors = Vec::new();
        match check::check_library(&lib, path) {
            Ok(report) => {
                for finding in &report.findings {
                    println!("{finding}");
                }
                if report.transistors.is_empty() {
                    if !report.cells.is_empty() && report.cells.iter().all(|c| without.contains(c)) {
                        println!("kedcol check: {}: no transistor, as the description of {} holds none", path.display(), report.cells.join(", "));
                    } else {
                        errors.push(format!("{}: no transistor (diffusion under poly) found; nothing was checked", path.display()));
                    }
                }
                transistors += report.transistors.len();
                findings += report.findings.len();
            }
            Err(e) => errors.push(format!("{}: {e}", path.display())),
        }
        match dummy_check::check_library(&lib, path) {
            Ok(report) => {
                for finding in &report.findings {
                    println!("{finding}");
                }
                rows += report.rows.len();
                let short: BTreeSet<(&str, &str)> = report.findings.iter().map(|f| (f.cell.as_str(), f.row.as_str())).collect();
                short_rows += short.len();
            }
            // A fault of the file's structure stops both checks alike; it is printed once.
            Err(e) => {
                let e = format!("{}: {e}", path.display());
                if !errors.contains(&e) {
                    errors.push(e);
                }
            }
        }
        for e in &errors {
            eprintln!("kedcol check: {e}");
        }
        if !errors.is_empty() {
            unchecked += 1;
        }
    }
    let in_files = count(files.len(), "file", "files");
    if unchecked > 0 {
        eprintln!("kedcol check: {unchecked} of {in_files} not checked");
        return ExitCode::from(2);
    }
    let all = count(transistors, "transistor", "transistors");
    if findings > 0 {
        println!("kedcol check: {in_files}, {findings} of {all} not inside a closed tap ring of its type");
    } else {
        println!("kedcol check: {in_files}, {all}, each inside a closed tap ring of its type");
    }
    let matched = count(rows, "matched row", "matched rows");
    if rows == 0 {
        println!("kedcol check: {in_files}, no matched row");
    } else if short_rows > 0 {
        println!("kedcol check: {in_files}, {short_rows} of {matched} without a dummy at both ends");
    } else {
        println!("kedcol check: {in_files}, {matched}, each with a dummy at both ends");
    }
    if findings > 0 || short_rows > 0 {
        ExitCode::FAILURE
    } else {
        ExitCode::SUCCESS
    }
}

/// Exit 2 on a bad design, 1 when a corner cannot be fitted; the table is written only when every corner was.
fn fit(design: Option<&Path>, out: &Path, runs: &Path) -> ExitCode {
    let design = match load_design(design) {
        Ok(design) => design,
        Err(code) => return code,
    };
    let written = kedcol::spec::embedded().and_then(|spec| kedcol::fit::fit(&design, &spec.corners, runs)).and_then(|table| {
        let text = kedcol::fit::write(&table);
        kedcol::fit::parse(&text, &out.display().to_string()).map_err(|e| format!("the table written does not read back: {e}"))?;
        let temp = out.with_extension("toml.part");
        std::fs::write(&temp, &text).and_then(|()| std::fs::rename(&temp, out)).map_err(|e| format!("cannot write {}: {e}", out.display()))?;
        Ok(table)
    });
    match written {
        Ok(table) => {
            for c in &table.corners {
                let law = |l: &kedcol::fit::Law| format!("k' {:.1} uA/V2, Vth {:.3} V, lambda {:.4}/V", l.kprime_ua_v2, l.vth_v, l.lambda_per_v);
                println!("kedcol fit: {}: nfet {}; pfet {}; segment {:.2} kOhm, MIM {:.1} fF", c.name, law(&c.nfet), law(&c.pfet), c.segment_kohm, c.mim_ff);
            }
            println!("kedcol fit: wrote {} ({} corners, runs in {})", out.display(), table.corners.len(), runs.display());
            ExitCode::SUCCESS
        }
        Err(e) => {
            eprintln!("kedcol fit: {e}");
            ExitCode::FAILURE
        }
    }
}

/// The design file, or the embedded default; on a bad one, its one line is printed and exit 2 returned.
fn load_design(design: Option<&Path>) -> Result<config::Design, ExitCode> {
    let parsed = match design {
        Some(path) => config::load(path),
        None => config::parse(config::DEFAULT, config::DEFAULT_NAME),
    };
    parsed.map_err(|e| {
        eprintln!("kedcol: {e}");
        ExitCode::from(2)
    })
}

/// Exit 2 on a bad design, table or pitch, 1 when a design cannot be drawn or a bank's rail drops too much.
fn build_designs(paths: &[PathBuf], fit: Option<&Path>, out: &Path) -> ExitCode {
    let mut designs = Vec::new();
    let mut table = None;
    let given: Vec<Option<&Path>> = if paths.is_empty() { vec![None] } else { paths.iter().map(|p| Some(p.as_path())).collect() };
    for path in given {
        let (design, fitted) = match inputs(path, fit) {
            Ok(both) => both,
            Err(code) => return code,
        };
        table = Some(fitted);
        designs.push((design, path.map_or(config::DEFAULT_NAME.to_string(), |p| p.display().to_string())));
    }
    let table = table.expect("at least one design");
    match build::build(&designs, &table, out) {
        Ok(built) => {
            for bank in &built.banks {
                let worst = bank.worst().map_or(String::new(), |w| format!("; worst rail {} {:.2} mV at column {} at {}", w.net, w.drop_mv, w.column, w.corner));
                println!("kedcol: {} is {} x {} um at a pitch of {} um{worst}", bank.cell, bank.width_nm as f64 / 1e3, bank.height_nm as f64 / 1e3, bank.pitch_nm as f64 / 1e3);
            }
            println!("kedcol: built {} into {}", built.cells.join(", "), out.display());
            ExitCode::SUCCESS
        }
        Err(build::BuildError::Input(e)) => {
            eprintln!("kedcol: {e}");
            ExitCode::from(2)
        }
        Err(build::BuildError::Failed(e)) => {
            eprintln!("kedcol: {e}");
            ExitCode::FAILURE
        }
    }
}

/// The design and the square-law table of its unit; on a bad one, its one line is printed and exit 2 returned.
fn inputs(design: Option<&Path>, fit: Option<&Path>) -> Result<(config::Design, kedcol::fit::Table), ExitCode> {
    let design = load_design(design)?;
    let table = match fit {
        Some(path) => kedcol::fit::load(path),
        None => kedcol::fit::embedded(),
    };
    let table = table.map_err(|e| {
        eprintln!("kedcol: {e}");
        ExitCode::from(2)
    })?;
    kedcol::sizing::unit_matches(&design, &table, fit.map(|p| p.display().to_string()).as_deref().unwrap_or(kedcol::fit::TABLE_NAME)).map_err(|e| {
        eprintln!("kedcol: {e}");
        ExitCode::from(2)
    })?;
    Ok((design, table))
}

/// Exit 2 on a bad design or table, 1 when the sizing or its report cannot be made.
fn size(design: Option<&Path>, fit: Option<&Path>, out: &Path) -> ExitCode {
    let (design, table) = match inputs(design, fit) {
        Ok(both) => both,
        Err(code) => return code,
    };
    let spec = match kedcol::spec::embedded() {
        Ok(spec) => spec,
        Err(e) => {
            eprintln!("kedcol size: {e}");
            return ExitCode::from(2);
        }
    };
    let runs = out.join("sizing").join("op");
    let report = kedcol::sizing::size_with_op_caps(&design, &table, &spec, &runs).and_then(|sizing| sizing.report(&spec));
    let report = match report {
        Ok(report) => report,
        Err(e) => {
            eprintln!("kedcol size: {e}");
            return ExitCode::FAILURE;
        }
    };
    let folder = out.join("sizing");
    let path = folder.join("kedcol_amp.md");
    if let Err(e) = std::fs::create_dir_all(&folder).and_then(|()| std::fs::write(&path, &report)) {
        eprintln!("kedcol size: cannot write {}: {e}", path.display());
        return ExitCode::FAILURE;
    }
    print!("{report}");
    ExitCode::SUCCESS
}

/// Exit 1 on any broken ratio, 2 when the test cannot run.
fn ratios(design: Option<&Path>, fit: Option<&Path>, run: &Path) -> ExitCode {
    let (design, table) = match inputs(design, fit) {
        Ok(both) => both,
        Err(code) => return code,
    };
    let checked = kedcol::spec::embedded()
        .and_then(|spec| kedcol::sizing::size(&design, &table, &spec))
        .and_then(|sizing| {
            let cells = kedcol::describe::sized_cells(design.unit, &sizing.counts);
            let mut findings = kedcol::ratio::check_description(&cells, &sizing.counts)?;
            let output = kedcol::ratio::run_op(&cells, run)?;
            findings.extend(kedcol::ratio::check_op(&cells, &output)?);
            Ok(findings)
        });
    match checked {
        Ok(findings) if findings.is_empty() => {
            println!("kedcol ratios: every mirror at the sizing's count ratio, the stages balanced, the .op within {:.0}%", kedcol::ratio::OP_TOLERANCE * 100.0);
            ExitCode::SUCCESS
        }
        Ok(findings) => {
            for finding in &findings {
                println!("kedcol ratios: broken ratio: {finding}");
            }
            ExitCode::FAILURE
        }
        Err(e) => {
            eprintln!("kedcol ratios: {e}");
            ExitCode::from(2)
        }
    }
}

/// Exit 2 when the study cannot run, 1 when a crossing misses a binding row or a bench fails there; the study is
/// written in both of the last cases.
fn crossings(netlists: &Path, out: &Path, runs: &Path) -> ExitCode {
    let done = kedcol::crossings::study(netlists, Path::new("benches"), runs).and_then(|study| {
        kedcol::crossings::save(&study, out)?;
        Ok((kedcol::crossings::table(&study)?, study))
    });
    let (table, study) = match done {
        Ok(both) => both,
        Err(e) => {
            eprintln!("kedcol crossings: {e}");
            return ExitCode::from(2);
        }
    };
    println!("kedcol crossings: the schematics of {} at commit {}, cload {}, runs in {}", kedcol::crossings::cells().join(" and "), study.commit, study.cload, runs.display());
    print!("{table}");
    let short = study.crossings.iter().filter(|c| !c.misses.is_empty() || !c.failed.is_empty()).count();
    let all = study.crossings.len();
    if short == 0 {
        println!("kedcol crossings: every binding row held at all {all} crossings; wrote {}", out.display());
        ExitCode::SUCCESS
    } else {
        println!("kedcol crossings: {short} of {all} crossings miss a binding row or fail a bench; wrote {}", out.display());
        ExitCode::FAILURE
    }
}

/// The cells whose drains' extracted wiring capacitance the results show.
const PAIR_STUDY: [&str; 2] = ["kedcol_pair_n", "kedcol_pair_p"];

/// Exit 1 when the results cannot be made from the report; nothing is written then.
fn results(report: &Path, schematic: Option<&Path>, extracted: &Path, gds: &Path, designs: &[PathBuf], floorplan: &Path, crossings: &Path, config: &Path, out: &Path, runs: &Path) -> ExitCode {
    let (design, table) = match inputs(None, None) {
        Ok(both) => both,
        Err(code) => return code,
    };
    let written = kedcol::spec::embedded().and_then(|mut spec| {
        let text = std::fs::read_to_string(config).map_err(|e| format!("cannot read {}: {e}", config.display()))?;
        spec.rows.extend(kedcol::spec::project_rows(&text, &config.display().to_string())?);
        let crossings = kedcol::crossings::load(crossings)?;
        let signoff = kedcol::results::Signoff::read(report, schematic, &spec)?;
        let floorplan = kedcol::results::floorplan(floorplan)?;
        signoff.check_inputs(Path::new("."))?;

        // The banks of the designs that make builds, from the tiler and the built GDS
        let designs = if designs.is_empty() {
            let makefile = Path::new("Makefile");
            let text = std::fs::read_to_string(makefile).map_err(|e| format!("cannot read {} ({e}) for its DESIGNS: give the design files", makefile.display()))?;
            kedcol::build::makefile_designs(&text, &makefile.display().to_string())?
        } else {
            designs.to_vec()
        };
        let mut loaded = Vec::new();
        for path in &designs {
            let design = config::load(path).map_err(|e| format!("{}: {e}", path.display()))?;
            loaded.push((design, path.display().to_string()));
        }
        let tiled = kedcol::build::bank_reports(&loaded, &table).map_err(|e| e.to_string())?;
        let banks = kedcol::results::banks(gds, &tiled)?;

        let commit = kedcol::results::commit(Path::new("."), out)?;
        let recorded = Path::new("build/signoff.commit");
        let text = std::fs::read_to_string(recorded).map_err(|e| format!("cannot read {} ({e}): run make signoff", recorded.display()))?;
        kedcol::results::ran_on(&text, &commit)?;
        let sizing = kedcol::sizing::size_with_op_caps(&design, &table, &spec, runs)?;
        let cells = kedcol::describe::sized_cells(design.unit, &sizing.counts);
        let mut pairs = Vec::new();
        for name in PAIR_STUDY {
            let path = signoff.pex_netlist(name)?;
            let text = std::fs::read_to_string(&path).map_err(|e| format!("cannot read {} ({e}): run make signoff", path.display()))?;
            let wiring = kedcol::parasitics::Wiring::parse(&text, name, &path.display().to_string())?;
            let figure = format!("{name}.wiring_fF");
            let recorded = signoff.report.figures.get(&figure).ok_or_else(|| format!("the report has no figure {figure}"))?;
            kedcol::parasitics::agrees_with(&wiring, *recorded)?;
            pairs.push((name.to_string(), kedcol::parasitics::drain_table(kedcol::describe::find(&cells, name)?, &wiring)?));
        }

        // The comparator's layout
        let (col, cmp) = (kedcol::describe::find(&cells, "kedcol_col")?, kedcol::describe::find(&cells, "kedcol_cmp")?);
        let coupling = kedcol::coupling::load(extracted, cmp, col, &cells)?;
        let figure = format!("{}.wiring_fF", cmp.name);
        let recorded = signoff.report.figures.get(&figure).ok_or_else(|| format!("the report has no figure {figure}, so {} is not from its run: run make signoff", extracted.display()))?;
        kedcol::parasitics::agrees_with(&coupling.wiring, *recorded)?;
        let column = kedcol::results::ColumnLayout {
            coupling,
            column: kedcol::outline::load(gds, &col.name)?,
            comparator: kedcol::outline::load(gds, &cmp.name)?,
            column_density: kedcol::density::load(gds, &col.name)?,
            comparator_density: kedcol::density::load(gds, &cmp.name)?,
            pitch_um: design.pitch_nm as f64 / 1000.0,
        };
        kedcol::results::write(out, &signoff.render(&commit, &spec, &sizing.corners, &crossings, &pairs, &column, &banks, floorplan.as_deref())?)?;
        Ok(commit)
    });
    match written {
        Ok(commit) => {
            println!("kedcol results: wrote {} from signoff's report of commit {commit}", out.display());
            ExitCode::SUCCESS
        }
        Err(e) => {
            eprintln!("kedcol results: {e}");
            ExitCode::FAILURE
        }
    }
}
