//! `spotmatch build arrays/NAME.toml -o build/arrays`: the subcircuit and the layout of one array.
use spotmatch::{draw, gds, netlist, place, spec};
use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "usage: spotmatch build SPEC.toml [-o DIR]   (DIR defaults to build/arrays)";

fn build(spec_path: &Path, out: &Path) -> Result<(), String> {
    // Everything is made in memory first: a refused spec or a failed drawing writes nothing.
    let spec = spec::load(spec_path).map_err(|e| e.to_string())?;
    let grid = place::place(&spec);
    let layout = draw::draw(&spec, &grid).map_err(|e| format!("{}: {e}", spec_path.display()))?;
    // A placement that leaves a centroid beyond half a pitch is no common-centroid array: refused, not drawn.
    let (px, py) = (layout.pitch_x as f64 / 1000.0, layout.pitch_y as f64 / 1000.0);
    for (dev, (ox, oy)) in place::centroid_offsets(&grid) {
        if !place::within_half_pitch(ox * px, px) || !place::within_half_pitch(oy * py, py) {
            return Err(format!(
                "{}: no placement holds {dev}'s centroid within half a pitch: off by {:.3} um in x, {:.3} um in y",
                spec_path.display(), ox * px, oy * py
            ));
        }
    }
    let lib = gds::library(&layout)?;
    let sub = netlist::netlist(&spec);
    std::fs::create_dir_all(out).map_err(|e| format!("{}: {e}", out.display()))?;
    let spice = out.join(format!("{}.spice", spec.name));
    std::fs::write(&spice, sub).map_err(|e| format!("{}: {e}", spice.display()))?;
    let gds_path = out.join(format!("{}.gds", spec.name));
    lib.save(&gds_path).map_err(|e| format!("{}: {e:?}", gds_path.display()))?;
    println!("{}: {} x {} slots, pitch {:.3} x {:.3} um -> {}, {}",
        spec.name, grid.rows, grid.cols, layout.pitch_x as f64 / 1000.0, layout.pitch_y as f64 / 1000.0,
        spice.display(), gds_path.display());
    Ok(())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let (cmd, rest) = match args.split_first() {
        Some((c, r)) => (c.as_str(), r),
        None => {
            eprintln!("{USAGE}");
            return ExitCode::from(2);
        }
    };
    if cmd != "build" {
        eprintln!("{USAGE}");
        return ExitCode::from(2);
    }
    let mut specs = Vec::new();
    let mut out = PathBuf::from("build/arrays");
    let mut it = rest.iter();
    while let Some(a) = it.next() {
        if a == "-o" {
            match it.next() {
                Some(d) => out = PathBuf::from(d),
                None => {
                    eprintln!("{USAGE}");
                    return ExitCode::from(2);
                }
            }
        } else {
            specs.push(PathBuf::from(a));
        }
    }
    if specs.is_empty() {
        eprintln!("{USAGE}");
        return ExitCode::from(2);
    }
    let mut failed = false;
    for s in &specs {
        if let Err(e) = build(s, &out) {
            eprintln!("spotmatch: {e}");
            failed = true;
        }
    }
    if failed { ExitCode::FAILURE } else { ExitCode::SUCCESS }
}
