// -------------------------------------------------------------------------------------------------
// views.rs: the LEF abstract and the placement report
// -------------------------------------------------------------------------------------------------

use lef21::{LefDecimal, LefGeometry, LefLibrary, LefMacro, LefPinUse, LefShape};
use spotmatch::draw::{self, Layout, Rect};
use spotmatch::kit::{MET1_LABEL, MET1_PIN, MET2_LABEL, MET2_PIN};
use spotmatch::place::{self, Grid};
use spotmatch::spec::{self, Spec};
use spotmatch::{lef, report};

mod common;
use common::base;

fn drawn(text: &str) -> (Spec, Grid, Layout) {
    let spec = spec::parse(text, "spec.toml").unwrap();
    let grid = place::place(&spec);
    let layout = draw::draw(&spec, &grid).unwrap();
    (spec, grid, layout)
}

/// The one macro of a LEF text, read back through a file, as lef21 reads only files
fn macro_of(tag: &str, text: &str) -> LefMacro {
    let path = std::env::temp_dir().join(format!("spotmatch-test-{}-{tag}.lef", std::process::id()));
    std::fs::write(&path, text).unwrap();
    let lib = LefLibrary::open(&path).unwrap_or_else(|e| panic!("LEF does not read back: {e:?}\n{text}"));
    let _ = std::fs::remove_file(&path);
    assert_eq!(lib.macros.len(), 1);
    lib.macros[0].clone()
}

fn nm(v: LefDecimal) -> i64 {
    i64::try_from(v * LefDecimal::from(1000)).unwrap()
}

/// Rectangles in nm of one layer's geometries
fn rects(geometries: &[LefGeometry]) -> Vec<Rect> {
    geometries
        .iter()
        .map(|g| match g {
            LefGeometry::Shape(LefShape::Rect(a, b)) => Rect::new(nm(a.x), nm(a.y), nm(b.x), nm(b.y)),
            other => panic!("not a rectangle: {other:?}"),
        })
        .collect()
}

// -- LEF ------------------------------------------------------------------------------------------

#[test]
fn the_lef_gives_the_outline_and_each_port_on_its_met1_trunk_and_met2_stub() {
    let (spec, _, layout) = drawn(&base());
    let m = macro_of("pins", &lef::lef(&layout, &spec).unwrap());
    assert_eq!(m.name, "m1234");
    let (width, height) = m.size.unwrap();
    assert_eq!((nm(width), nm(height)), (layout.bbox.width(), layout.bbox.height()));
    let origin = m.origin.unwrap();
    assert_eq!((nm(origin.x), nm(origin.y)), (0, 0));

    // Each pin on the pin rectangles that carry its label, one of met1 and one of met2
    let names: Vec<&str> = m.pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(names, ["g", "o2", "o3", "o4", "vss"]);
    let top = layout.top();
    for pin in &m.pins {
        assert_eq!(pin.ports.len(), 1);
        let layers = &pin.ports[0].layers;
        let names: Vec<&str> = layers.iter().map(|l| l.layer_name.as_str()).collect();
        assert_eq!(names, ["met1", "met2"], "{}", pin.name);
        for (geometries, pin_layer, label_layer) in [(&layers[0], MET1_PIN, MET1_LABEL), (&layers[1], MET2_PIN, MET2_LABEL)] {
            let label = top.labels.iter().find(|l| l.layer == label_layer && l.text == pin.name).unwrap();
            let drawn = rects(&geometries.geometries);
            assert_eq!(drawn.len(), 1, "{}", pin.name);
            let r = drawn[0];
            assert!(top.rects.contains(&(pin_layer, r)), "{}: {r:?} is no drawn pin", pin.name);
            assert!(r.x0 <= label.x && label.x <= r.x1 && r.y0 <= label.y && label.y <= r.y1, "{}: label off its pin", pin.name);
        }

        // The stub runs from the outline's left edge onto the trunk
        let trunk = rects(&layers[0].geometries)[0];
        let stub = rects(&layers[1].geometries)[0];
        assert_eq!(stub.x0, 0, "{}", pin.name);
        assert!(stub.x1 > trunk.x0 && trunk.y0 <= stub.y0 && stub.y1 <= trunk.y1, "{}: stub off its trunk", pin.name);
        let expected = if pin.name == "vss" { LefPinUse::Ground } else { LefPinUse::Signal };
        assert_eq!(pin.use_, Some(expected), "{}", pin.name);
    }
}

#[test]
fn the_lef_covers_every_other_piece_of_metal_with_obs() {
    let (spec, _, layout) = drawn(&base());
    let m = macro_of("obs", &lef::lef(&layout, &spec).unwrap());
    let layers: Vec<&str> = m.obs.iter().map(|o| o.layer_name.as_str()).collect();
    assert_eq!(layers, ["li1", "met1", "met2"]);
    let pins: Vec<Rect> =
        m.pins.iter().flat_map(|p| p.ports[0].layers.iter().flat_map(|l| rects(&l.geometries))).collect();

    // met2: the top cell's tracks, the stubs left out
    let top = layout.top();
    let tracks: Vec<Rect> = top.rects.iter().filter(|(l, r)| l.name == "met2" && !top.rects.contains(&(MET2_PIN, *r))).map(|(_, r)| *r).collect();
    let obs_met2 = rects(&m.obs[2].geometries);
    assert_eq!(obs_met2, tracks);
    assert!(obs_met2.iter().all(|r| !pins.contains(r)));

    // met1: no pin rectangle twice, and a unit's stubs where its instance lies
    let obs_met1 = rects(&m.obs[1].geometries);
    assert!(obs_met1.iter().all(|r| !pins.contains(r)));
    let instance = &layout.top().instances[0];
    let cell = layout.cells.iter().find(|c| c.name == instance.cell).unwrap();
    let (_, stub) = cell.rects.iter().find(|(l, _)| l.name == "met1").unwrap();
    assert!(obs_met1.contains(&stub.shifted(instance.x, instance.y)));
}

#[test]
fn a_port_without_a_labelled_pin_is_refused() {
    let (spec, _, mut layout) = drawn(&base());
    let top = layout.cells.last_mut().unwrap();
    top.labels.retain(|l| l.text != "o3");
    let e = lef::lef(&layout, &spec).unwrap_err();
    assert!(e.contains("carries no label"), "{e}");
}

#[test]
fn a_stub_without_its_met2_label_is_refused_by_the_lef_and_the_report() {
    let (spec, grid, mut layout) = drawn(&base());
    let top = layout.cells.last_mut().unwrap();
    top.labels.retain(|l| !(l.layer == MET2_LABEL && l.text == "o3"));
    let e = lef::lef(&layout, &spec).unwrap_err();
    assert!(e.starts_with("met2.pin rectangle at ") && e.contains("carries no label"), "{e}");
    let e = report::report(&spec, &grid, &layout, "arrays/m1234.toml").unwrap_err();
    assert!(e.starts_with("met2.pin rectangle at ") && e.contains("carries no label"), "{e}");
}

#[test]
fn a_pin_carrying_two_labels_is_refused() {
    let (spec, _, mut layout) = drawn(&base());
    let top = layout.cells.last_mut().unwrap();
    let mut twin = top.labels.iter().find(|l| l.text == "o3").unwrap().clone();
    twin.text = "o4".to_string();
    top.labels.push(twin);
    let e = lef::lef(&layout, &spec).unwrap_err();
    assert!(e.contains("carries labels"), "{e}");
}

#[test]
fn an_outline_off_the_origin_is_refused() {
    let (spec, _, mut layout) = drawn(&base());
    layout.bbox = layout.bbox.shifted(5, 0);
    let e = lef::lef(&layout, &spec).unwrap_err();
    assert!(e.contains("not at the origin"), "{e}");
}

// -- Placement report -----------------------------------------------------------------------------

#[test]
fn the_report_holds_the_grid_offsets_counts_and_area() {
    let (spec, grid, layout) = drawn(&base());
    let text = report::report(&spec, &grid, &layout, "arrays/m1234.toml").unwrap();
    assert!(text.starts_with("# m1234: placement report\n"));
    assert!(text.contains(&format!("```\n{}```", grid.letters(&spec.devices))), "{text}");

    // 7 x 4 slots, pitch 20.880 um: MA half a pitch left, MC a sixth of a pitch right
    assert!(text.contains("| MA | A | 1 | -10.440 | 0.000 | -0.5000 | 0.0000 |"), "{text}");
    assert!(text.contains("| MC | C | 3 | 3.480 | 0.000 | 0.1667 | 0.0000 |"), "{text}");
    assert!(text.contains("| MD | D | 4 | 0.000 | 0.000 | 0.0000 | 0.0000 |"), "{text}");
    assert!(text.contains("| slots | 7 rows x 4 columns |"));
    assert!(text.contains("| dummies | 18 |"));
    assert!(text.contains("| guard ring | ptap, net vss |"));
    let area = layout.bbox.width() as f64 * layout.bbox.height() as f64 / 1e6;
    assert!(text.contains(&format!("| area | {area:.1} um² |")), "{text}");
}

// Five nets (g, o2, o3, o4, vss) give 0.3 + 2.5 + 0.9 + 5 x 0.5 + 0.1 = 6.300 um; a sixth net adds one track
#[test]
fn the_report_says_why_the_y_pitch_follows_the_nets() {
    let (spec, grid, layout) = drawn(&base());
    let text = report::report(&spec, &grid, &layout, "arrays/m1234.toml").unwrap();
    assert!(text.contains("The slot pitch is 20.880 um in x and 6.300 um in y. The y pitch holds the unit's \
                           2.500 um width and one met2 track for each of the array's 5 nets that reach a unit, \
                           0.500 um apart"), "{text}");

    let more = base().replace(r#"MD = { d = "o4", g = "g", s = "vss" }"#, r#"MD = { d = "o4", g = "g", s = "o5" }"#);
    let (spec, grid, wider) = drawn(&more);
    let text = report::report(&spec, &grid, &wider, "arrays/m1234.toml").unwrap();
    assert_eq!(wider.pitch_y - layout.pitch_y, 500);
    assert!(text.contains("6.800 um in y") && text.contains("the array's 6 nets"), "{text}");
}

#[test]
fn the_report_gives_the_n_well_to_outline_distance() {
    let (spec, grid, layout) = drawn(&base());
    let text = report::report(&spec, &grid, &layout, "arrays/m1234.toml").unwrap();
    assert!(text.contains("| n-well to outline | no n-well |"), "{text}");

    // The well is drawn as one rectangle, and the outline lies 0.3 um outside it
    let pfet = base().replace("nfet_g5v0d10v5", "pfet_g5v0d10v5").replace("ptap", "ntap");
    let (spec, grid, layout) = drawn(&pfet);
    let text = report::report(&spec, &grid, &layout, "arrays/m1234.toml").unwrap();
    let well = layout.top().rects.iter().find(|(l, _)| l.name == "nwell").unwrap().1;
    assert_eq!(Some(well), layout.well);
    assert_eq!((well.x0, well.y0, layout.bbox.x1 - well.x1, layout.bbox.y1 - well.y1), (300, 300, 300, 300));
    assert!(text.contains("| n-well to outline | 0.300 um on every side |"), "{text}");
}

#[test]
fn the_layout_starts_at_the_origin() {
    let (_, _, layout) = drawn(&base());
    assert_eq!((layout.bbox.x0, layout.bbox.y0), (0, 0));
    let hvi = layout.top().rects.iter().find(|(l, _)| l.name == "hvi").unwrap().1;
    assert_eq!(hvi, layout.bbox);
}

#[test]
fn every_pin_of_every_committed_array_touches_the_outline_on_met2() {
    let specs = common::committed_specs();
    assert!(specs.len() >= 15, "{} specs in arrays/", specs.len());
    for (k, (path, spec)) in specs.into_iter().enumerate() {
        let grid = place::place(&spec);
        let layout = draw::draw(&spec, &grid).unwrap();
        let m = macro_of(&format!("all-{k}"), &lef::lef(&layout, &spec).unwrap());
        let names: Vec<String> = m.pins.iter().map(|p| p.name.clone()).collect();
        assert_eq!(names, spec.ports(), "{}", path.display());
        for pin in &m.pins {
            let met2 = pin.ports[0].layers.iter().find(|l| l.layer_name == "met2");
            let stubs = rects(&met2.unwrap_or_else(|| panic!("{}: {} has no met2", path.display(), pin.name)).geometries);
            assert!(stubs.iter().any(|r| r.x0 == 0 && r.y0 >= 0 && r.y1 <= layout.bbox.y1), "{}: {}", path.display(), pin.name);
        }
    }
}
