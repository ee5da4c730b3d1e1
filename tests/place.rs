// -------------------------------------------------------------------------------------------------
// place.rs: centroids, dummy ends, unit counts and symmetry
// -------------------------------------------------------------------------------------------------

use std::path::Path;

use spotmatch::draw;
use spotmatch::place::{self, centroid_offsets, within_half_pitch, Grid, Slot};
use spotmatch::spec::{self, Spec};

// -- Cases ----------------------------------------------------------------------------------------

const CASES: [&str; 6] = ["1:2:3:4", "1:1", "1:3", "2:2:2", "1:2", "5:1"];

/// Spec of devices MA, MB, ... with `counts` and dummy ring `dummy`
fn spec(counts: &str, dummy: &str) -> Spec {
    let n = counts.split(':').count();
    let names: Vec<String> = (0..n).map(|i| format!("M{}", (b'A' + i as u8) as char)).collect();
    let quoted: Vec<String> = names.iter().map(|d| format!("\"{d}\"")).collect();
    let mut t = format!(
        "name = \"a\"\ndevice = \"nfet_g5v0d10v5\"\nunit = {{ w = 2.5, l = 20 }}\ndevices = [{}]\n\
         counts = \"{counts}\"\nstack = 1\ndummy = \"{dummy}\"\nguard = \"ptap\"\nbulk = \"vss\"\n[nets]\n",
        quoted.join(", ")
    );
    for (i, d) in names.iter().enumerate() {
        t += &format!("{d} = {{ d = \"o{i}\", g = \"g\", s = \"vss\" }}\n");
    }
    spec::parse(&t, "test.toml").unwrap()
}

// Counts that need a 2-D block or a checkerboard
const MORE: [&str; 4] = ["1:1:1", "1:1:1:1", "3:5:7", "8:8"];

/// Every case in a ring of depth 1, and 1:2:3:4 in depth 2
fn all() -> Vec<Spec> {
    let mut v: Vec<Spec> = CASES.iter().chain(&MORE).map(|c| spec(c, "ring")).collect();
    v.push(spec("1:2:3:4", "ring2"));
    v
}

// -- Placement ------------------------------------------------------------------------------------

#[test]
fn every_centroid_within_half_a_pitch_in_x_and_y() {
    for s in all() {
        let g = place::place(&s);
        let offs = centroid_offsets(&g);
        assert_eq!(offs.len(), s.devices.len());
        for (d, (x, y)) in offs {
            assert!(within_half_pitch(x, 1.0) && within_half_pitch(y, 1.0), "{:?} {d}: ({x}, {y})\n{}", s.counts, g.letters(&s.devices));
        }
    }
}

#[test]
fn half_pitch_passes_and_one_grid_step_more_fails() {
    for pitch in [21.2, 7.13] {
        assert!(within_half_pitch(pitch / 2.0, pitch));
        assert!(within_half_pitch(-pitch / 2.0, pitch));
        assert!(!within_half_pitch(pitch / 2.0 + 0.005, pitch));
        assert!(!within_half_pitch(-pitch / 2.0 - 0.005, pitch));
    }
}

fn is_dummy(g: &Grid, r: usize, c: usize) -> bool {
    g.slots[r][c] == Slot::Dummy
}

#[test]
fn every_row_and_column_begins_and_ends_with_the_ring_depth_of_dummies() {
    for s in all() {
        let g = place::place(&s);
        let d = s.dummy.depth();
        assert_eq!(g.slots.len(), g.rows);
        for r in 0..g.rows {
            assert_eq!(g.slots[r].len(), g.cols);
            for k in 0..d {
                assert!(is_dummy(&g, r, k) && is_dummy(&g, r, g.cols - 1 - k), "row {r}\n{}", g.letters(&s.devices));
            }
        }
        for c in 0..g.cols {
            for k in 0..d {
                assert!(is_dummy(&g, k, c) && is_dummy(&g, g.rows - 1 - k, c), "col {c}\n{}", g.letters(&s.devices));
            }
        }
    }
}

#[test]
fn unit_counts_equal_the_spec_and_each_index_appears_once() {
    for s in all() {
        let g = place::place(&s);
        for (d, n) in s.devices.iter().zip(&s.counts) {
            let mut idx: Vec<u32> = g
                .slots
                .iter()
                .flatten()
                .filter_map(|x| match x {
                    Slot::Device { name, index } if name == d => Some(*index),
                    _ => None,
                })
                .collect();
            idx.sort();
            assert_eq!(idx, (0..*n).collect::<Vec<_>>(), "{d} of {:?}", s.counts);
        }
    }
}

/// Device in slot (r, c); None for a dummy
fn name(g: &Grid, r: usize, c: usize) -> Option<&str> {
    match &g.slots[r][c] {
        Slot::Device { name, .. } => Some(name),
        Slot::Dummy => None,
    }
}

#[test]
fn units_are_point_symmetric_except_one_unit_of_each_odd_device() {
    for s in all() {
        let g = place::place(&s);
        let odd = s.counts.iter().filter(|c| *c % 2 == 1).count();
        let mut unmatched = 0;
        for r in 0..g.rows {
            for c in 0..g.cols {
                if name(&g, r, c) != name(&g, g.rows - 1 - r, g.cols - 1 - c) {
                    unmatched += 1;
                }
            }
        }
        // Odd units and the slots mirroring them
        assert!(unmatched <= 2 * odd, "{:?}\n{}", s.counts, g.letters(&s.devices));
    }
}

#[test]
fn dummy_count_equals_dummy_slots() {
    for s in all() {
        let g = place::place(&s);
        let n = g.slots.iter().flatten().filter(|x| **x == Slot::Dummy).count();
        assert_eq!(place::dummy_count(&s), n);
        assert_eq!(n, g.rows * g.cols - s.counts.iter().sum::<u32>() as usize);
    }
}

#[test]
fn placement_is_deterministic() {
    for s in all() {
        assert_eq!(place::place(&s), place::place(&s));
    }
}

#[test]
fn no_device_fills_one_half_of_the_block_alone() {
    // No device of 4 units or more sits wholly in the left, right, bottom or top half
    for s in all() {
        let g = place::place(&s);
        for (d, n) in s.devices.iter().zip(&s.counts) {
            if *n < 4 {
                continue;
            }
            let slots: Vec<(usize, usize)> = (0..g.rows)
                .flat_map(|r| (0..g.cols).map(move |c| (r, c)))
                .filter(|&(r, c)| name(&g, r, c) == Some(d))
                .collect();
            let mid_c = (g.cols - 1) as f64 / 2.0;
            let mid_r = (g.rows - 1) as f64 / 2.0;
            let left = slots.iter().all(|&(_, c)| (c as f64) < mid_c);
            let right = slots.iter().all(|&(_, c)| (c as f64) > mid_c);
            let low = slots.iter().all(|&(r, _)| (r as f64) < mid_r);
            let high = slots.iter().all(|&(r, _)| (r as f64) > mid_r);
            assert!(!(left || right || low || high), "{d}\n{}", g.letters(&s.devices));
        }
    }
}

// Checks nothing, so it stays out of the default run: `cargo test --test place -- --ignored --nocapture`
#[test]
#[ignore = "prints the grids; checks nothing"]
fn print_grids() {
    for s in all() {
        let g = place::place(&s);
        println!("{:?} {:?}: {} x {}\n{}{:?}\n", s.counts, s.dummy, g.rows, g.cols, g.letters(&s.devices), centroid_offsets(&g));
    }
}

// -- The committed arrays -------------------------------------------------------------------------

/// Every spec in arrays/, by file name
fn committed() -> Vec<(String, Spec)> {
    let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("arrays");
    let mut files: Vec<_> = std::fs::read_dir(&dir).unwrap().map(|e| e.unwrap().path()).collect();
    files.retain(|p| p.extension().is_some_and(|x| x == "toml"));
    files.sort();
    files.into_iter().map(|p| (p.display().to_string(), spec::load(&p).unwrap())).collect()
}

#[test]
fn every_committed_array_holds_each_centroid_within_half_its_drawn_pitch() {
    let arrays = committed();
    assert!(arrays.len() >= 5, "{} specs in arrays/", arrays.len());
    for (file, s) in arrays {
        let g = place::place(&s);
        let layout = draw::draw(&s, &g).unwrap();
        let (px, py) = (layout.pitch_x as f64 / 1000.0, layout.pitch_y as f64 / 1000.0);
        for (d, (x, y)) in centroid_offsets(&g) {
            assert!(within_half_pitch(x * px, px) && within_half_pitch(y * py, py), "{file} {d}: ({x}, {y})\n{}", g.letters(&s.devices));
        }
    }
}

#[test]
fn the_native_pair_is_a_cross_quad_in_its_dummy_ring() {
    let (_, s) = committed().into_iter().find(|(_, s)| s.name == "native_quad").expect("arrays/native_quad.toml");
    assert_eq!(place::place(&s).letters(&s.devices), "....\n.BA.\n.AB.\n....\n");
}

#[test]
fn the_double_ringed_pair_is_two_dummies_deep() {
    let (_, s) = committed().into_iter().find(|(_, s)| s.name == "native_pair_double").expect("arrays/native_pair_double.toml");
    let g = place::place(&s);
    for r in 0..g.rows {
        for c in 0..g.cols {
            if r < 2 || c < 2 || r + 2 >= g.rows || c + 2 >= g.cols {
                assert_eq!(g.slots[r][c], Slot::Dummy, "({r}, {c})\n{}", g.letters(&s.devices));
            }
        }
    }
}
