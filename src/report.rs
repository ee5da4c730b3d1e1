// -------------------------------------------------------------------------------------------------
// report.rs: placement report of one array, in Markdown
// -------------------------------------------------------------------------------------------------

use std::fmt::Write;

use crate::draw::{self, Layout};
use crate::kit::{MET2_LABEL, MET2_PIN};
use crate::place::{centroid_offsets, letter, Grid, Slot};
use crate::spec::Spec;

/// The report of `spec`, placed as `grid` and drawn as `layout`; `source` names the spec file. A pin stub
/// without its one label is refused.
pub fn report(spec: &Spec, grid: &Grid, layout: &Layout, source: &str) -> Result<String, String> {
    let mut out = String::new();
    let width = layout.bbox.width() as f64 / 1000.0;
    let height = layout.bbox.height() as f64 / 1000.0;

    // Title
    writeln!(out, "# {}: placement report\n", spec.name).unwrap();
    writeln!(out, "Written by spotmatch from {source}; do not edit.\n").unwrap();

    // Slot grid and centroids
    out.push_str(&grid_and_centroids(spec, grid, (layout.pitch_x, layout.pitch_y)));

    // Counts and outline
    let units: u32 = spec.counts.iter().sum();
    let dummies = grid.slots.iter().flatten().filter(|s| **s == Slot::Dummy).count();
    let ring = match &spec.outer {
        Some(outer) => format!("{}, inner net {}, outer net {outer}", spec.guard.key(), spec.bulk),
        None => format!("{}, net {}", spec.guard.key(), spec.bulk),
    };
    writeln!(out, "## 3. Counts and outline\n").unwrap();
    writeln!(
        out,
        "The outline is the thick-oxide marker around the guard ring and any n-well. Arrays placed side by side \
         keep 2.0 um between any two of their n-wells, whatever the nets.\n"
    )
    .unwrap();
    writeln!(out, "| item | value |").unwrap();
    writeln!(out, "|---|---|").unwrap();
    writeln!(out, "| slots | {} rows x {} columns |", grid.rows, grid.cols).unwrap();
    writeln!(out, "| units | {units} of {} um / {} um, {} gate(s) each |", spec.w, spec.l, spec.stack).unwrap();
    if spec.fold > 1 {
        writeln!(out, "| fold | {} strips of {} gate(s) a unit |", spec.fold, spec.stack / spec.fold).unwrap();
    }
    writeln!(out, "| dummies | {dummies} |").unwrap();
    writeln!(out, "| guard ring | {ring} |").unwrap();
    writeln!(out, "| outline | {width:.3} um x {height:.3} um |").unwrap();
    writeln!(out, "| n-well to outline | {} |", well_clearance(layout)).unwrap();
    writeln!(out, "| area | {:.1} um² |", width * height).unwrap();

    // Pins
    writeln!(out, "\n## 4. Pins\n").unwrap();
    writeln!(
        out,
        "Each port leaves the array on a met2 stub that starts at the outline's left edge. The table gives each \
         stub's centre line above the outline's lower edge and where the stub ends, on the port's trunk or ring.\n"
    )
    .unwrap();
    writeln!(out, "| pin | y (um) | x from (um) | x to (um) |").unwrap();
    writeln!(out, "|---|---:|---:|---:|").unwrap();
    let mut stubs = layout.labelled(MET2_PIN, MET2_LABEL)?;
    stubs.sort_by(|a, b| a.0.cmp(&b.0));
    for (net, stub) in stubs {
        let um = |v: i64| v as f64 / 1000.0;
        writeln!(out, "| {net} | {:.3} | {:.3} | {:.3} |", um((stub.y0 + stub.y1) / 2), um(stub.x0), um(stub.x1)).unwrap();
    }
    Ok(out)
}

/// Distance from the n-well to the outline: one figure where all sides agree, else each side's
fn well_clearance(layout: &Layout) -> String {
    let Some(well) = layout.well else { return "no n-well".to_string() };
    let b = layout.bbox;
    let sides = [well.x0 - b.x0, b.x1 - well.x1, well.y0 - b.y0, b.y1 - well.y1];
    let um = |v: i64| format!("{:.3} um", v as f64 / 1000.0);
    if sides.iter().all(|s| *s == sides[0]) {
        return format!("{} on every side", um(sides[0]));
    }
    format!("left {}, right {}, bottom {}, top {}", um(sides[0]), um(sides[1]), um(sides[2]), um(sides[3]))
}

/// Sections 1 and 2, slot grid and centroids, of `spec` placed as `grid`; pitches in nm
pub fn grid_and_centroids(spec: &Spec, grid: &Grid, (pitch_x, pitch_y): (i64, i64)) -> String {
    let mut out = String::new();
    let pitch_x = pitch_x as f64 / 1000.0;
    let pitch_y = pitch_y as f64 / 1000.0;

    // Slot grid
    writeln!(out, "## 1. Slot grid\n").unwrap();
    let legend: Vec<String> = spec.devices.iter().enumerate().map(|(i, d)| format!("{} is {d}", letter(i))).collect();
    let (tracks, track_pitch) = draw::tracks(spec);
    writeln!(
        out,
        "The grid shows the top row first. {}, and a dot is a dummy. The slot pitch is {pitch_x:.3} um in x and \
         {pitch_y:.3} um in y. The y pitch holds the unit's {:.3} um width and one met2 track for each of the \
         array's {tracks} nets that reach a unit, {:.3} um apart, so a spec with more nets has taller slots.\n",
        legend.join(", "),
        spec.w,
        track_pitch as f64 / 1000.0
    )
    .unwrap();
    writeln!(out, "```\n{}```\n", grid.letters(&spec.devices)).unwrap();

    // Centroids
    writeln!(out, "## 2. Centroids\n").unwrap();
    writeln!(out, "Each device's centroid lies this far from the centre of the slot grid. Right and up are positive.\n").unwrap();
    writeln!(out, "| device | letter | units | x (um) | y (um) | x (pitches) | y (pitches) |").unwrap();
    writeln!(out, "|---|---|---:|---:|---:|---:|---:|").unwrap();
    // Adding 0.0 turns -0.0 into 0.0, so that a centred device prints no minus sign
    let offsets = centroid_offsets(grid);
    for (i, (dev, count)) in spec.devices.iter().zip(&spec.counts).enumerate() {
        let (x, y) = offsets[dev];
        writeln!(
            out,
            "| {dev} | {} | {count} | {:.3} | {:.3} | {:.4} | {:.4} |",
            letter(i),
            x * pitch_x + 0.0,
            y * pitch_y + 0.0,
            x + 0.0,
            y + 0.0
        )
        .unwrap();
    }
    writeln!(out).unwrap();
    out
}
