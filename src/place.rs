// -------------------------------------------------------------------------------------------------
// place.rs: common-centroid placement inside a dummy ring
// -------------------------------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::spec::Spec;

// -- Grid -----------------------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Slot {
    /// unit `index` (0-based) of device `name`
    Device { name: String, index: u32 },
    Dummy,
}

/// Letter of device `i` in a printed grid: A to Z, then '?'
pub fn letter(i: usize) -> char {
    if i < 26 {
        (b'A' + i as u8) as char
    } else {
        '?'
    }
}

/// slots[row][col]; row 0 at the bottom, col 0 at the left
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Grid {
    pub rows: usize,
    pub cols: usize,
    pub slots: Vec<Vec<Slot>>,
}

impl Grid {
    /// Letters, top row first: `A` for the first device, `.` for a dummy, `?` past the 26th device
    pub fn letters(&self, devices: &[String]) -> String {
        let mut out = String::new();
        for row in self.slots.iter().rev() {
            for s in row {
                out.push(match s {
                    Slot::Dummy => '.',
                    Slot::Device { name, .. } => devices.iter().position(|d| d == name).map_or('?', letter),
                });
            }
            out.push('\n');
        }
        out
    }

    /// Dummy slots, ring and spares together
    pub fn dummies(&self) -> usize {
        self.slots.iter().flatten().filter(|s| **s == Slot::Dummy).count()
    }
}

// -- Placement ------------------------------------------------------------------------------------

// Slot size estimates, um, that choose the block's shape only; the drawing sets the pitches. A 2.5/20 unit
// gives 21 x 7 um, against the drawn 20.88 x 6.30 um of nmirror1234.
const SLOT_X_OVER_L_UM: f64 = 1.0; // width: gates of a strip x (L + 1.0)
const SLOT_Y_OVER_W_UM: f64 = 4.5; // height: W + 4.5, room for the tracks
const STRIP_GAP_UM:     f64 = 0.9; // between the strips of a folded unit

/// Units to slots: common centroid about the array centre, inside a dummy ring of `spec.dummy.depth()`
pub fn place(spec: &Spec) -> Grid {
    let n: usize = spec.counts.iter().map(|c| *c as usize).sum();
    let depth = spec.dummy.depth();
    let fold = spec.fold as f64;
    let slot_x = (spec.stack / spec.fold) as f64 * (spec.l + SLOT_X_OVER_L_UM);
    let slot_y = fold * spec.w + (fold - 1.0) * STRIP_GAP_UM + SLOT_Y_OVER_W_UM;

    // Block shapes, best key first
    let mut best: Option<(Key, Vec<Vec<Option<usize>>>)> = None;
    for cols in 1..=n.max(1) {
        let least_rows = n.div_ceil(cols);
        for rows in least_rows..=least_rows + 2 {
            let spare = rows * cols - n;
            let width = (cols + 2 * depth) as f64 * slot_x;
            let height = (rows + 2 * depth) as f64 * slot_y;
            let mut key = Key {
                failing: 0,
                unpaired: spare % 2,
                side_um: width.max(height),
                area_um2: width * height,
                spare,
                cols,
            };
            // Skip the assignment when even a shape with no failing centroid would lose
            if best.as_ref().is_some_and(|(b, _)| !key.better(b)) {
                continue;
            }
            let block = assign(spec, rows, cols);
            key.failing = off_centroid(&block, spec.devices.len());
            if best.as_ref().is_none_or(|(b, _)| key.better(b)) {
                best = Some((key, block));
            }
        }
    }
    let (_, block) = best.expect("at least one block shape");
    ring(spec, &block, depth)
}

// -- Centroids ------------------------------------------------------------------------------------

/// Each device's centroid minus the array centre, in pitches (x, y)
pub fn centroid_offsets(grid: &Grid) -> BTreeMap<String, (f64, f64)> {
    let cx = (grid.cols as f64 - 1.0) / 2.0;
    let cy = (grid.rows as f64 - 1.0) / 2.0;
    let mut sums: BTreeMap<String, (f64, f64, usize)> = BTreeMap::new();
    for (r, row) in grid.slots.iter().enumerate() {
        for (c, s) in row.iter().enumerate() {
            if let Slot::Device { name, .. } = s {
                let e = sums.entry(name.clone()).or_insert((0.0, 0.0, 0));
                e.0 += c as f64 - cx;
                e.1 += r as f64 - cy;
                e.2 += 1;
            }
        }
    }
    sums.into_iter().map(|(k, (x, y, m))| (k, (x / m as f64, y / m as f64))).collect()
}

/// Half-pitch test tolerance, um: well under the 0.005 um grid, above f64 rounding of um sums
pub const HALF_PITCH_TOL_UM: f64 = 1e-6;

/// |offset| at most half a pitch, both in um; exactly half a pitch passes
pub fn within_half_pitch(offset_um: f64, pitch_um: f64) -> bool {
    offset_um.abs() <= pitch_um / 2.0 + HALF_PITCH_TOL_UM
}

/// Dummy slots of `place(spec)`
pub fn dummy_count(spec: &Spec) -> usize {
    place(spec).dummies()
}

// -- Block shapes ---------------------------------------------------------------------------------

/// Ranks a block shape; the smaller key wins, field by field in this order
struct Key {
    failing: usize,  // centroids past half a pitch
    unpaired: usize, // spare dummies without a mirror
    side_um: f64,    // larger side of the estimated outline
    area_um2: f64,   // estimated outline area
    spare: usize,    // spare slots
    cols: usize,     // fewer columns
}

impl Key {
    fn better(&self, other: &Key) -> bool {
        let a = (self.failing, self.unpaired);
        let b = (other.failing, other.unpaired);
        if a != b {
            return a < b;
        }
        // 1e-9 um absorbs rounding, so equal outlines fall through to the next field
        if (self.side_um - other.side_um).abs() > 1e-9 {
            return self.side_um < other.side_um;
        }
        if (self.area_um2 - other.area_um2).abs() > 1e-9 {
            return self.area_um2 < other.area_um2;
        }
        (self.spare, self.cols) < (other.spare, other.cols)
    }
}

// -- Assignment -----------------------------------------------------------------------------------

/// Device indices in a `rows` x `cols` active block, block[row][col], row 0 at the bottom; None is a dummy
fn assign(spec: &Spec, rows: usize, cols: usize) -> Vec<Vec<Option<usize>>> {
    let mut block = vec![vec![None; cols]; rows];
    let mirror = |r: usize, c: usize| (rows - 1 - r, cols - 1 - c);
    // Twice the offset from the centre, in pitches, exact in integers
    let twice_offset = |r: usize, c: usize| (2 * c as i64 - (cols as i64 - 1), 2 * r as i64 - (rows as i64 - 1));

    // Positions: the centre slot, if any, then each mirrored pair once, nearest the centre first. Nearest goes
    // by the larger of |x| and |y| first, as the centroid test is per axis; then distance; then row-major order.
    let mut pos: Vec<(usize, usize)> = Vec::new();
    for r in 0..rows {
        for c in 0..cols {
            if (r, c) <= mirror(r, c) {
                pos.push((r, c));
            }
        }
    }
    pos.sort_by_key(|&(r, c)| {
        let (x, y) = twice_offset(r, c);
        (x.abs().max(y.abs()), x * x + y * y, r, c)
    });

    // Single units of the odd counts, fewest units first: a device of m units stays within half a pitch
    // with its single unit at most m/2 pitches out, so the small ones need the centre most.
    let mut singles: Vec<usize> = (0..spec.devices.len()).filter(|&i| spec.counts[i] % 2 == 1).collect();
    singles.sort_by_key(|&i| (spec.counts[i], i));
    let mut singles = singles.into_iter().peekable();
    let mut next_pos = pos.into_iter().peekable();
    while singles.peek().is_some() {
        let Some((r, c)) = next_pos.next() else { break };
        block[r][c] = singles.next();
        let (mirror_row, mirror_col) = mirror(r, c);
        if (mirror_row, mirror_col) != (r, c) {
            block[mirror_row][mirror_col] = singles.next();
        }
    }
    // Centre slot left over stays a dummy
    let mut rest: Vec<(usize, usize)> = next_pos.filter(|&(r, c)| mirror(r, c) != (r, c)).collect();

    // Spare pairs take the outermost positions
    let pairs: Vec<u64> = spec.counts.iter().map(|c| (c / 2) as u64).collect();
    let total: u64 = pairs.iter().sum();
    rest.truncate(total as usize);

    // Device pairs, row by row from the centre outward, left to right. At each pair: fewest own units beside
    // either slot, then most credit of a smooth weighted round robin, then spec order. The round robin gives
    // each device its share of every distance from the centre; the neighbour rule interleaves the devices.
    rest.sort_by_key(|&(r, c)| ((2 * r as i64 - (rows as i64 - 1)).abs(), c));
    let mut credit: Vec<i64> = vec![0; pairs.len()];
    let mut left: Vec<u64> = pairs.clone();
    for (r, c) in rest {
        for (i, p) in pairs.iter().enumerate() {
            credit[i] += *p as i64;
        }
        let (mirror_row, mirror_col) = mirror(r, c);
        let touching = |i: usize| -> usize {
            let mut n = 0;
            for (slot_row, slot_col) in [(r, c), (mirror_row, mirror_col)] {
                for (row_step, col_step) in [(-1i64, 0i64), (1, 0), (0, -1), (0, 1)] {
                    let neighbour_row = slot_row as i64 + row_step;
                    let neighbour_col = slot_col as i64 + col_step;
                    let inside = neighbour_row >= 0
                        && neighbour_col >= 0
                        && (neighbour_row as usize) < rows
                        && (neighbour_col as usize) < cols;
                    if inside && block[neighbour_row as usize][neighbour_col as usize] == Some(i) {
                        n += 1;
                    }
                }
            }
            n
        };
        let pick = (0..pairs.len())
            .filter(|&i| left[i] > 0)
            .min_by_key(|&i| (touching(i), std::cmp::Reverse(credit[i]), i))
            .expect("a device with pairs left");
        credit[pick] -= total as i64;
        left[pick] -= 1;
        block[r][c] = Some(pick);
        block[mirror_row][mirror_col] = Some(pick);
    }
    block
}

/// Devices whose centroid in `block` lies more than half a pitch off centre in x or y
fn off_centroid(block: &[Vec<Option<usize>>], devices: usize) -> usize {
    let rows = block.len() as i64;
    let cols = block.first().map_or(0, |r| r.len()) as i64;
    // Sums of twice the offsets
    let mut sum = vec![(0i64, 0i64, 0i64); devices];
    for (r, row) in block.iter().enumerate() {
        for (c, s) in row.iter().enumerate() {
            if let Some(i) = s {
                sum[*i].0 += 2 * c as i64 - (cols - 1);
                sum[*i].1 += 2 * r as i64 - (rows - 1);
                sum[*i].2 += 1;
            }
        }
    }
    // |sum of 2 x offset| / m <= 1 is |offset| <= 1/2 pitch
    sum.iter().filter(|(x, y, m)| x.abs() > *m || y.abs() > *m).count()
}

// -- Dummy ring -----------------------------------------------------------------------------------

/// The block inside its dummy ring; unit indices run row-major from the bottom left
fn ring(spec: &Spec, block: &[Vec<Option<usize>>], depth: usize) -> Grid {
    let rows = block.len() + 2 * depth;
    let cols = block.first().map_or(0, |r| r.len()) + 2 * depth;
    let mut slots = vec![vec![Slot::Dummy; cols]; rows];
    let mut next = vec![0u32; spec.devices.len()];
    for (r, row) in block.iter().enumerate() {
        for (c, s) in row.iter().enumerate() {
            if let Some(i) = s {
                slots[r + depth][c + depth] = Slot::Device { name: spec.devices[*i].clone(), index: next[*i] };
                next[*i] += 1;
            }
        }
    }
    Grid { rows, cols, slots }
}
