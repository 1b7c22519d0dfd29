//! Running a deck in ngspice in a run folder of its own, and the kit's model lines for a corner.

use std::fs::{self, File};
use std::io::ErrorKind;
use std::path::Path;
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

/// `ngspice -b name` to run in `dir`, with the kit's start-up file there as the user's. It sets the compatibility
/// mode that the kit's models need (ngbehavior=hsa), as signoff's runs do; with `-n`, which skips it, the gain of
/// kedcol_amp read 0.1 dB above signoff's at ss_m40.
pub fn command(dir: &Path, name: &str) -> Result<Command, String> {
    let spinit = Path::new(&pdk_root()?).join("sky130A/libs.tech/ngspice/spinit");
    let init = fs::read_to_string(&spinit).map_err(|e| format!("cannot read the kit's start-up file {}: {e}", spinit.display()))?;
    fs::create_dir_all(dir).map_err(|e| format!("cannot make {}: {e}", dir.display()))?;
    fs::write(dir.join(".spiceinit"), init).map_err(|e| format!("cannot write {}: {e}", dir.join(".spiceinit").display()))?;
    let mut command = Command::new("ngspice");
    command.current_dir(dir).env("SPICE_USERINIT_DIR", dir).args(["-b", name]).stdin(Stdio::null());
    Ok(command)
}

/// Writes `deck` as `dir/name`, runs it in ngspice there and returns what it printed on stdout. A missing ngspice, a
/// non-zero exit and an error line each fail, naming the deck.
pub fn run(dir: &Path, name: &str, deck: &str) -> Result<String, String> {
    let mut command = command(dir, name)?;
    fs::write(dir.join(name), deck).map_err(|e| format!("cannot write {}: {e}", dir.join(name).display()))?;
    let stem = name.trim_end_matches(".sp");
    let (out_path, err_path) = (dir.join(format!("{stem}.out")), dir.join(format!("{stem}.err")));
    let file = |p: &Path| File::create(p).map_err(|e| format!("cannot make {}: {e}", p.display()));
    let status = command.stdout(file(&out_path)?).stderr(file(&err_path)?).status().map_err(|e| match e.kind() {
        ErrorKind::NotFound => "ngspice is not on PATH".to_string(),
        _ => format!("cannot start ngspice: {e}"),
    })?;
    let read = |p: &Path| fs::read_to_string(p).map_err(|e| format!("cannot read {}: {e}", p.display()));
    let (stdout, stderr) = (read(&out_path)?, read(&err_path)?);
    // ngspice can report a failed analysis and still exit 0 in batch mode.
    let error = stderr.lines().chain(stdout.lines()).find(|l| l.contains("Error") || l.contains("ERROR") || l.contains("error:"));
    if !status.success() || error.is_some() {
        return Err(format!("ngspice -b {name} in {} failed ({status}): {}", dir.display(), error.unwrap_or("see the .err file").trim()));
    }
    Ok(stdout)
}

/// `run` on each of `work`, `workers` at a time from a fixed list, each ngspice run on one thread; the results come
/// back in the order of `work`.
pub fn side_by_side<T: Sync, R: Send>(work: &[T], workers: usize, run: impl Fn(&T) -> R + Sync) -> Vec<R> {
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<R>>> = Mutex::new((0..work.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1).min(work.len()) {
            scope.spawn(|| loop {
                let i = next.fetch_add(1, Ordering::SeqCst);
                let Some(item) = work.get(i) else { break };
                let result = run(item);
                results.lock().unwrap_or_else(|e| e.into_inner())[i] = Some(result);
            });
        }
    });
    // A worker that panicked has passed its panic on at the end of the scope, so every slot is filled here.
    results.into_inner().unwrap_or_else(|e| e.into_inner()).into_iter().map(|r| r.expect("every item was run")).collect()
}

/// The kit's parameter file of a passive corner: typ is the nominal file.
pub fn passive_file(key: &str, value: &str) -> Result<&'static str, String> {
    match value {
        "typ" => Ok("nom"),
        "high" => Ok("high"),
        "low" => Ok("low"),
        other => Err(format!("{key} = {other:?}: allowed typ, high or low")),
    }
}

/// PDK_ROOT, which every deck's models come from.
pub fn pdk_root() -> Result<String, String> {
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is unset: the kit's models come from $PDK_ROOT/sky130A".to_string())?;
    let lib = Path::new(&root).join("sky130A/libs.tech/combined/sky130.lib.spice");
    if !lib.is_file() {
        return Err(format!("the kit's model library {} is missing", lib.display()));
    }
    Ok(root)
}

/// The lines that load the kit's models at a corner: the process's section, then the passive corner's parameters,
/// which replace the nominal ones because ngspice keeps the last .param.
pub fn models(pdk_root: &str, process: &str, res: &str, cap: &str) -> Result<String, String> {
    let combined = format!("{pdk_root}/sky130A/libs.tech/combined");
    Ok(format!(
        ".lib \"{combined}/sky130.lib.spice\" {process}\n.include \"{combined}/continuous/parameters_res_{}.spice\"\n.include \"{combined}/continuous/parameters_cap_{}.spice\"\n",
        passive_file("res", res)?,
        passive_file("cap", cap)?
    ))
}

/// The value of the line `name = number` in an ngspice output; absent, twice or garbled is an error naming it.
pub fn value(output: &str, name: &str) -> Result<f64, String> {
    let mut found = None;
    for line in output.lines().map(str::trim) {
        let Some(rest) = line.strip_prefix(name) else { continue };
        // A longer name that begins with this one is another figure.
        if !(rest.is_empty() || rest.starts_with([' ', '\t', '='])) {
            continue;
        }
        let garbled = || format!("garbled ngspice line {line:?}");
        let number = rest.trim_start().strip_prefix('=').ok_or_else(garbled)?;
        let v: f64 = number.trim().parse().map_err(|_| garbled())?;
        if !v.is_finite() {
            return Err(format!("garbled ngspice line {line:?}"));
        }
        if found.replace(v).is_some() {
            return Err(format!("{name} printed more than once"));
        }
    }
    found.ok_or_else(|| format!("{name} missing from the ngspice output"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn value_reads_one_line_and_refuses_the_rest() {
        assert_eq!(value("x\nc1_ff = 9.1e+01\n", "c1_ff"), Ok(91.0));
        assert!(value("c1_ffx = 1\n", "c1_ff").is_err());
        assert!(value("c1_ff = 1\nc1_ff = 2\n", "c1_ff").is_err());
        assert!(value("c1_ff = 9.1x\n", "c1_ff").unwrap_err().contains("garbled"));
        assert!(value("c1_ff = nan\n", "c1_ff").unwrap_err().contains("garbled"));
        assert!(value("c1_ff 91\n", "c1_ff").unwrap_err().contains("garbled"));
        assert!(value("c1_ff = 9.1e+01,0.0e+00\n", "c1_ff").unwrap_err().contains("garbled"), "a complex value was read");
    }

    #[test]
    fn side_by_side_keeps_the_order_of_the_work() {
        let work: Vec<u32> = (0..9).collect();
        assert_eq!(side_by_side(&work, 2, |x| x * 10), (0..9).map(|x| x * 10).collect::<Vec<_>>());
        assert_eq!(side_by_side(&work, 0, |x| *x), work, "no workers still runs one");
        assert!(side_by_side(&[] as &[u32], 2, |x| *x).is_empty());
    }

    #[test]
    fn unknown_passive_corner_fails() {
        assert!(models("/x", "tt", "wide", "typ").is_err());
        assert!(models("/x", "ss", "high", "high").unwrap().contains("parameters_res_high.spice"));
    }
}
