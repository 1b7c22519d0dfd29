//! A bench deck under benches/ run outside signoff, as signoff runs it: the kit's models at a corner, the
//! temperature, the cells, the deck's body, and the corner's supply and the load last, so that they win over the
//! deck's own defaults. The crossings and the 1.5x test of the hand sizing run their benches through this.

use std::fs;
use std::path::Path;

use crate::ngspice;
use crate::spec::Corner;

/// The load of every row of the specification.
pub const CLOAD: &str = "2p";

/// Lines that void a run besides ngspice's own errors: a fatal stop, an unknown vector, an aborted analysis, an
/// undefined parameter and a file that cannot be opened.
const VOIDING: [&str; 7] = ["Fatal", "FATAL", "Warning from checkvalid", "Timestep too small", "simulation(s) aborted", "Undefined parameter", "Unable to open"];

/// The first line of `output` that voids the run.
pub fn voided(output: &str) -> Option<&str> {
    output.lines().map(str::trim).find(|line| VOIDING.iter().any(|word| line.contains(word)))
}

/// The whole deck of `bench` (its text `text`) on the cells in `cells` at `corner`.
pub fn deck(bench: &str, text: &str, cells: &Path, corner: &Corner, pdk_root: &str) -> Result<String, String> {
    sample_deck(bench, text, cells, corner, pdk_root, None)
}

/// `deck` with the kit's mismatch switched on at `seed`, as signoff runs a sample, when there is one.
pub fn sample_deck(bench: &str, text: &str, cells: &Path, corner: &Corner, pdk_root: &str, seed: Option<u32>) -> Result<String, String> {
    let (title, body) = text.split_once('\n').ok_or_else(|| format!("bench {bench} has no line after its title"))?;
    if !title.starts_with('*') {
        return Err(format!("bench {bench}: first line {title:?} is not a SPICE title"));
    }
    let body: Vec<&str> = body.lines().filter(|line| !line.trim().eq_ignore_ascii_case(".end")).collect();
    let models = ngspice::models(pdk_root, &corner.process, &corner.res, &corner.cap)?;
    let mismatch = seed.map(|seed| format!(".param MC_MM_SWITCH=1\n.option seed={seed}\n")).unwrap_or_default();
    Ok(format!(
        "{title} (at {}: {}, {} V, {} C, res {}, cap {})\n{models}{mismatch}.temp {}\n.include \"{}\"\n{}\n.param vdd={} cload={CLOAD}\n.end\n",
        corner.name,
        corner.process,
        corner.vdd,
        corner.temp,
        corner.res,
        corner.cap,
        corner.temp,
        cells.display(),
        body.join("\n"),
        corner.vdd
    ))
}

/// A header for a command bench at `corner`, as signoff's $SIGNOFF_HEADER gives it: the models, the temperature,
/// the supply and the load.
pub fn header(corner: &Corner, pdk_root: &str) -> Result<String, String> {
    let models = ngspice::models(pdk_root, &corner.process, &corner.res, &corner.cap)?;
    Ok(format!("* header at {}\n{models}.temp {}\n.param vdd={} cload={CLOAD}\n", corner.name, corner.temp, corner.vdd))
}

/// Runs the bench deck at `bench_path` on `cells` at `corner` in the folder `dir`, and returns what ngspice printed.
/// An ngspice error, a deck's own `Error` line, a fatal stop or an unknown vector fails the run, naming the bench.
pub fn run(bench_path: &Path, cells: &Path, corner: &Corner, dir: &Path) -> Result<String, String> {
    run_sample(bench_path, cells, corner, None, dir)
}

/// `run`, with the kit's mismatch drawn from `seed` if one is given.
pub fn run_sample(bench_path: &Path, cells: &Path, corner: &Corner, seed: Option<u32>, dir: &Path) -> Result<String, String> {
    let name = bench_path.file_stem().map(|s| s.to_string_lossy().to_string()).ok_or_else(|| format!("{} names no bench", bench_path.display()))?;
    let text = fs::read_to_string(bench_path).map_err(|e| format!("cannot read bench {}: {e}", bench_path.display()))?;
    let cells = fs::canonicalize(cells).map_err(|e| format!("cannot find the cells {}: {e}", cells.display()))?;
    let whole = sample_deck(&name, &text, &cells, corner, &ngspice::pdk_root()?, seed)?;
    let output = ngspice::run(dir, &format!("{name}.sp"), &whole).map_err(|e| format!("bench {name} at {}: {e}", corner.name))?;
    if let Some(line) = voided(&output) {
        return Err(format!("bench {name} at {}: the run is void: {line}", corner.name));
    }
    Ok(output)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn corner() -> Corner {
        Corner { name: "ff_85_3v0".into(), process: "ff".into(), vdd: 3.0, temp: 85.0, res: "low".into(), cap: "low".into() }
    }

    #[test]
    fn deck_sets_the_corner_after_the_body() {
        let text = "* ac: a bench\n.param vdd=3.3 cload=2p vin=1.65\nVdd vdd 0 {vdd}\n.end\n";
        let whole = deck("ac", text, Path::new("/x/kedcol_amp.spice"), &corner(), "/pdk").unwrap();
        let lines: Vec<&str> = whole.lines().collect();
        assert!(lines[0].starts_with("* ac: a bench (at ff_85_3v0: ff, 3 V, 85 C"), "{}", lines[0]);
        assert!(whole.contains(".lib \"/pdk/sky130A/libs.tech/combined/sky130.lib.spice\" ff\n"), "{whole}");
        assert!(whole.contains("parameters_res_low.spice") && whole.contains("parameters_cap_low.spice"), "{whole}");
        assert!(whole.contains(".temp 85\n.include \"/x/kedcol_amp.spice\"\n"), "{whole}");
        let own = lines.iter().position(|l| l.starts_with(".param vdd=3.3")).unwrap();
        let set = lines.iter().position(|l| *l == ".param vdd=3 cload=2p").expect("the corner's supply is set");
        assert!(set > own, "the corner's supply comes before the deck's default and loses:\n{whole}");
        assert_eq!(whole.matches(".end\n").count(), 1, "{whole}");
        assert!(whole.ends_with(".end\n"));
    }

    #[test]
    fn a_sample_switches_mismatch_on_after_the_models() {
        let text = "* ios: a bench\nVdd vdd 0 {vdd}\n.end\n";
        let cells = Path::new("/x/kedcol_cmp.spice");
        let nominal = deck("ios", text, cells, &corner(), "/pdk").unwrap();
        assert!(!nominal.contains("MC_MM_SWITCH") && !nominal.contains("seed"), "{nominal}");
        let sample = sample_deck("ios", text, cells, &corner(), "/pdk", Some(7)).unwrap();
        let at = |line: &str| sample.find(line).unwrap_or_else(|| panic!("no {line} in\n{sample}"));
        assert!(at("parameters_cap_low.spice") < at(".param MC_MM_SWITCH=1\n.option seed=7\n"), "{sample}");
        assert!(at(".option seed=7") < at(".temp 85"));
    }

    #[test]
    fn voiding_lines_are_found() {
        assert_eq!(voided("gain_db = 80\ndoAnalyses: TRAN:  Timestep too small; time = 1e-07\n"), Some("doAnalyses: TRAN:  Timestep too small; time = 1e-07"));
        assert!(voided("Warning from checkvalid: vector x is not available\n").is_some());
        assert!(voided("run simulation(s) aborted\n").is_some());
        assert_eq!(voided("gain_db = 80\nNote: Simulation executed from .control section\nWarning: Pole-zero iteration limit reached; giving up after 814 trials\n"), None);
    }

    #[test]
    fn deck_without_title_or_body_fails() {
        assert!(deck("ac", "Vdd vdd 0 1\n.end\n", Path::new("x"), &corner(), "/pdk").unwrap_err().contains("not a SPICE title"));
        assert!(deck("ac", "* title only", Path::new("x"), &corner(), "/pdk").unwrap_err().contains("no line after its title"));
        let unknown = Corner { res: "wide".into(), ..corner() };
        assert!(deck("ac", "* t\nV1 a 0 1\n", Path::new("x"), &unknown, "/pdk").is_err());
    }
}
