// -------------------------------------------------------------------------------------------------
// main.rs: the spotmatch command line
// -------------------------------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};
use spotmatch::draw::Layout;
use spotmatch::place::Grid;
use spotmatch::spec::Spec;
use spotmatch::{draw, gds, lef, netlist, place, report, spec};

#[derive(Parser)]
#[command(name = "spotmatch", version, about)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write NAME.spice, NAME.gds, NAME.lef and NAME.report.md of each spec, or nothing if one fails
    Build {
        /// Array specs
        #[arg(value_name = "SPEC.toml", required = true)]
        specs: Vec<PathBuf>,

        /// Output folder
        #[arg(short = 'o', long = "out", value_name = "DIR", default_value = "build/arrays")]
        out: PathBuf,
    },

    /// Place each spec and print its outline, slot grid and centroids; writes nothing
    Place {
        /// Array specs
        #[arg(value_name = "SPEC.toml", required = true)]
        specs: Vec<PathBuf>,
    },
}

// -- Placing --------------------------------------------------------------------------------------

/// Reads one spec; the error names the file and, where known, the line
fn load(path: &Path) -> Result<Spec, String> {
    spec::load(path).map_err(|e| match e.line {
        0 => format!("{}: {}", e.file, e.reason),
        _ => e.to_string(),
    })
}

/// Refuses a placement that leaves a centroid beyond half a pitch, which is no common-centroid array, at the
/// line of the counts; pitches in nm
fn hold_centroids(path: &Path, spec: &Spec, grid: &Grid, (pitch_x, pitch_y): (i64, i64)) -> Result<(), String> {
    let (pitch_x, pitch_y) = (pitch_x as f64 / 1000.0, pitch_y as f64 / 1000.0);
    for (device, (x, y)) in place::centroid_offsets(grid) {
        if !place::within_half_pitch(x * pitch_x, pitch_x) || !place::within_half_pitch(y * pitch_y, pitch_y) {
            return Err(format!(
                "{}:{}: no placement holds {device}'s centroid within half a pitch: off by {:.3} um in x, {:.3} um in y",
                path.display(),
                spec.lines.counts,
                x * pitch_x,
                y * pitch_y
            ));
        }
    }
    Ok(())
}

/// Refuses a unit too short for the tiler, at the line of the unit, or of the fold that shortened its strips
fn drawable(path: &Path, spec: &Spec) -> Result<(), String> {
    let line = if spec.fold > 1 { spec.lines.fold } else { spec.lines.unit };
    draw::drawable(spec).map_err(|e| format!("{}:{line}: {e}", path.display()))
}

/// Slots, pitches and outline, e.g. "7 x 4 slots, pitch 20.880 x 6.300 um, outline 151.185 x 29.900 um"
fn summary(grid: &Grid, layout: &Layout) -> String {
    let um = |v: i64| v as f64 / 1000.0;
    format!(
        "{} x {} slots, pitch {:.3} x {:.3} um, outline {:.3} x {:.3} um",
        grid.rows,
        grid.cols,
        um(layout.pitch_x),
        um(layout.pitch_y),
        um(layout.bbox.width()),
        um(layout.bbox.height())
    )
}

/// Summary line, slot grid and centroids of one spec, drawn in memory and written nowhere
fn placement(path: &Path) -> Result<String, String> {
    let spec = load(path)?;
    drawable(path, &spec)?;
    let grid = place::place(&spec);
    let layout = draw::draw(&spec, &grid).map_err(|e| format!("{}:{}: {e}", path.display(), spec.lines.nets))?;
    let pitches = (layout.pitch_x, layout.pitch_y);
    hold_centroids(path, &spec, &grid, pitches)?;
    let sections = report::grid_and_centroids(&spec, &grid, pitches);
    Ok(format!("{}: {}\n\n{sections}", spec.name, summary(&grid, &layout)))
}

/// One refusal a line, each under the program's name
fn say(refusal: &str) {
    for line in refusal.lines() {
        eprintln!("spotmatch: {line}");
    }
}

fn place_and_print(specs: &[PathBuf]) -> ExitCode {
    let mut refused = false;
    for path in specs {
        match placement(path) {
            Ok(text) => print!("{text}"),
            Err(e) => {
                say(&e);
                refused = true;
            }
        }
    }
    if refused {
        ExitCode::FAILURE
    } else {
        ExitCode::SUCCESS
    }
}

// -- Making ---------------------------------------------------------------------------------------

/// One array, made in memory and not yet written
struct Array {
    file: PathBuf,
    spec: Spec,
    spice: String,
    gds: Vec<u8>,
    lef: String,
    report: String,
    summary: String,
    /// top cell first, then the unit cells
    cells: Vec<String>,
}

/// Reads, places and draws one spec; the error names the file and, where known, the line
fn make(path: &Path) -> Result<Array, String> {
    let file = path.display();

    // Spec, placement and drawing
    let spec = load(path)?;
    drawable(path, &spec)?;
    let grid = place::place(&spec);
    let layout = draw::draw(&spec, &grid).map_err(|e| format!("{file}:{}: {e}", spec.lines.nets))?;
    let pitches = (layout.pitch_x, layout.pitch_y);
    hold_centroids(path, &spec, &grid, pitches)?;

    // Views
    let gds = gds::bytes(&layout).map_err(|e| format!("{file}: {e}"))?;
    let lef = lef::lef(&layout, &spec).map_err(|e| format!("{file}: {e}"))?;
    let report = report::report(&spec, &grid, &layout, &file.to_string()).map_err(|e| format!("{file}: {e}"))?;
    let spice = netlist::netlist(&spec);
    let summary = summary(&grid, &layout);
    let mut cells = vec![layout.top().name.clone()];
    cells.extend(layout.cells.iter().rev().skip(1).map(|c| c.name.clone()));
    Ok(Array { file: path.to_path_buf(), spec, spice, gds, lef, report, summary, cells })
}

/// Refusals of cell names, top or unit, equal or equal but for ASCII case to a cell of an earlier spec.
/// Unit cells count too: a spec `a` with device `_MA` and a spec `a_` with device `MA` both make `a___MA`,
/// and the two would merge in any layout that places both arrays.
fn name_clashes(arrays: &[Array]) -> Vec<String> {
    let mut clashes = Vec::new();
    for (k, later) in arrays.iter().enumerate() {
        let found = arrays[..k].iter().find_map(|first| {
            later.cells.iter().find_map(|name| {
                first.cells.iter().find(|other| other.eq_ignore_ascii_case(name)).map(|other| (first, other, name))
            })
        });
        let Some((first, other, name)) = found else { continue };
        let how = if other == name { "equals" } else { "differs only in case from" };
        clashes.push(format!(
            "{}: cell name '{name}' {how} cell name '{other}' of {}; SPICE and GDS read them as one cell",
            later.file.display(),
            first.file.display()
        ));
    }
    clashes
}

// -- Writing --------------------------------------------------------------------------------------

fn write(array: &Array, out: &Path) -> Result<(), String> {
    let name = &array.spec.name;
    let views: [(String, &[u8]); 4] = [
        (format!("{name}.spice"), array.spice.as_bytes()),
        (format!("{name}.gds"), &array.gds),
        (format!("{name}.lef"), array.lef.as_bytes()),
        (format!("{name}.report.md"), array.report.as_bytes()),
    ];
    for (file, bytes) in &views {
        let path = out.join(file);
        std::fs::write(&path, bytes).map_err(|e| format!("{}: {e}", path.display()))?;
    }
    let files: Vec<&str> = views.iter().map(|(f, _)| f.as_str()).collect();
    println!("{name}: {} -> {}: {}", array.summary, out.display(), files.join(", "));
    Ok(())
}

fn build(specs: &[PathBuf], out: &Path) -> ExitCode {
    // Every spec in memory first
    let mut arrays = Vec::new();
    let mut failures = Vec::new();
    for path in specs {
        match make(path) {
            Ok(array) => arrays.push(array),
            Err(e) => failures.push(e),
        }
    }
    failures.extend(name_clashes(&arrays));

    // Any failure writes nothing
    if !failures.is_empty() {
        for e in &failures {
            say(e);
        }
        eprintln!("spotmatch: nothing written");
        return ExitCode::FAILURE;
    }

    // Then every view
    if let Err(e) = std::fs::create_dir_all(out) {
        eprintln!("spotmatch: {}: {e}", out.display());
        return ExitCode::FAILURE;
    }
    for array in &arrays {
        if let Err(e) = write(array, out) {
            eprintln!("spotmatch: {e}");
            return ExitCode::FAILURE;
        }
    }
    ExitCode::SUCCESS
}

fn main() -> ExitCode {
    match Cli::parse().command {
        Command::Build { specs, out } => build(&specs, &out),
        Command::Place { specs } => place_and_print(&specs),
    }
}
