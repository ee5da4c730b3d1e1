// -------------------------------------------------------------------------------------------------
// draw.rs: met2 tracks and met1 trunks of the drawn top cell
// -------------------------------------------------------------------------------------------------

use spotmatch::draw::{self, Layout, Rect};
use spotmatch::kit::{MET1_LABEL, MET1_PIN, MET2};
use spotmatch::place::{self, Grid};
use spotmatch::spec;

mod common;
use common::base;

fn drawn() -> (Grid, Layout) {
    let spec = spec::parse(&base(), "spec.toml").unwrap();
    let grid = place::place(&spec);
    let layout = draw::draw(&spec, &grid).unwrap();
    (grid, layout)
}

/// Lower-left corner of slot (row, col), from the top cell's instances, which run row by row
fn slot(grid: &Grid, layout: &Layout, row: usize, col: usize) -> (i64, i64) {
    let instance = &layout.top().instances[row * grid.cols + col];
    (instance.x, instance.y)
}

/// The met2 tracks of `net` in each row, told apart by starting at the net's trunk
fn tracks(grid: &Grid, layout: &Layout, net: &str) -> Vec<Vec<Rect>> {
    let top = layout.top();
    let label = top.labels.iter().find(|l| l.layer == MET1_LABEL && l.text == net).unwrap();
    let pitch_y = layout.pitch_y;
    (0..grid.rows)
        .map(|r| {
            let (_, y) = slot(grid, layout, r, 0);
            top.rects
                .iter()
                .filter(|(l, t)| *l == MET2 && (t.x0 - label.x).abs() < 300 && t.y0 >= y && t.y1 <= y + pitch_y)
                .map(|(_, t)| *t)
                .collect()
        })
        .collect()
}

// -- Tracks ---------------------------------------------------------------------------------------

// m1234 places, bottom row first: "....", ".CD.", ".DB.", ".AC.", ".BD.", ".DC.", "....". MB, on o2, sits in
// row 2, column 2, and in row 4, column 1.
#[test]
fn a_net_has_a_track_only_in_rows_that_hold_its_units() {
    let (grid, layout) = drawn();
    assert_eq!(grid.letters(&["MA", "MB", "MC", "MD"].map(String::from)), "....\n.DC.\n.BD.\n.AC.\n.DB.\n.CD.\n....\n");
    let o2 = tracks(&grid, &layout, "o2");
    let rows: Vec<usize> = (0..grid.rows).filter(|&r| !o2[r].is_empty()).collect();
    assert_eq!(rows, [2, 4]);
    assert!(o2.iter().all(|row| row.len() <= 1));
}

#[test]
fn a_track_ends_in_the_last_slot_that_reaches_it() {
    let (grid, layout) = drawn();
    let o2 = tracks(&grid, &layout, "o2");
    for (row, col) in [(2, 2), (4, 1)] {
        let (x, _) = slot(&grid, &layout, row, col);
        let end = o2[row][0].x1;
        assert!(x < end && end <= x + layout.pitch_x + 200, "row {row}: track ends at {end}, slot at {x}");
    }
}

#[test]
fn the_bulk_track_runs_the_whole_width_of_every_row() {
    let (grid, layout) = drawn();
    let vss = tracks(&grid, &layout, "vss");
    let (last, _) = slot(&grid, &layout, 0, grid.cols - 1);
    for (r, row) in vss.iter().enumerate() {
        assert_eq!(row.len(), 1, "row {r}");
        assert!(row[0].x1 > last + layout.pitch_x / 2, "row {r}");
    }
}

#[test]
fn a_trunk_spans_only_the_rows_of_its_tracks() {
    let (grid, layout) = drawn();
    let top = layout.top();
    let label = top.labels.iter().find(|l| l.layer == MET1_LABEL && l.text == "o2").unwrap();
    let trunk = top.rects.iter().find(|(l, r)| *l == MET1_PIN && r.x0 <= label.x && label.x <= r.x1).unwrap().1;
    let (_, low) = slot(&grid, &layout, 2, 0);
    let (_, high) = slot(&grid, &layout, 5, 0);
    assert!(trunk.y0 > low && trunk.y1 < high, "{trunk:?} leaves rows 2 to 4");
}
