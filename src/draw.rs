// -------------------------------------------------------------------------------------------------
// draw.rs: unit cells, straps, trunks and guard ring
// -------------------------------------------------------------------------------------------------

use crate::kit::*;
use crate::place::{Grid, Slot};
use crate::spec::{Device, Guard, Spec};

// -- Shapes and cells -----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }
    /// Square of side `w`, lower-left corner at (x, y)
    pub fn square(x: i64, y: i64, w: i64) -> Rect {
        Rect::new(x, y, x + w, y + w)
    }
    pub fn grow(&self, d: i64) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }
    pub fn shifted(&self, shift_x: i64, shift_y: i64) -> Rect {
        Rect::new(self.x0 + shift_x, self.y0 + shift_y, self.x1 + shift_x, self.y1 + shift_y)
    }
    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }
    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub x: i64,
    pub y: i64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub x: i64,
    pub y: i64,
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Cell {
    pub name: String,
    pub rects: Vec<(Layer, Rect)>,
    pub instances: Vec<Instance>,
    pub labels: Vec<Label>,
}

impl Cell {
    fn new(name: &str) -> Cell {
        Cell { name: name.to_string(), ..Default::default() }
    }
    fn add(&mut self, layer: Layer, r: Rect) {
        self.rects.push((layer, r));
    }
    fn shift(&mut self, shift_x: i64, shift_y: i64) {
        for (_, r) in &mut self.rects {
            *r = r.shifted(shift_x, shift_y);
        }
        for i in &mut self.instances {
            i.x += shift_x;
            i.y += shift_y;
        }
        for l in &mut self.labels {
            l.x += shift_x;
            l.y += shift_y;
        }
    }
}

/// Drawn array: unit cells first, the top cell last
#[derive(Debug, Clone, PartialEq)]
pub struct Layout {
    pub cells: Vec<Cell>,
    /// slot pitch, nm
    pub pitch_x: i64,
    pub pitch_y: i64,
    /// bounding box of the top cell, nm
    pub bbox: Rect,
    /// outer edge of the outermost n-well, nm; None for an array with no well
    pub well: Option<Rect>,
}

impl Layout {
    pub fn top(&self) -> &Cell {
        self.cells.last().expect("a layout has a top cell")
    }

    /// Each rectangle of `pin_layer` in the top cell with the one `label_layer` label that lies on it; a
    /// rectangle with no label or with two is refused
    pub fn labelled(&self, pin_layer: Layer, label_layer: Layer) -> Result<Vec<(String, Rect)>, String> {
        let top = self.top();
        let mut found = Vec::new();
        for (layer, r) in top.rects.iter().filter(|(l, _)| *l == pin_layer) {
            let on = |x: i64, y: i64| r.x0 <= x && x <= r.x1 && r.y0 <= y && y <= r.y1;
            let names: Vec<&String> =
                top.labels.iter().filter(|l| l.layer == label_layer && on(l.x, l.y)).map(|l| &l.text).collect();
            match names.as_slice() {
                [name] => found.push(((*name).clone(), *r)),
                [] => return Err(format!("{} rectangle at ({}, {}) nm carries no label", layer.name, r.x0, r.y0)),
                _ => return Err(format!("{} rectangle at ({}, {}) nm carries labels {names:?}", layer.name, r.x0, r.y0)),
            }
        }
        Ok(found)
    }
}

// -- Tiler spacings -------------------------------------------------------------------------------

// Each at or above the rules it serves
const SOURCE_DRAIN:       i64 = 290;                             // source/drain, licon.5c + licon.1 + licon.11 and 5 nm
const STACK_INNER:        i64 = 500;                             // diffusion between stacked gates, poly.2 and poly.7
const UNIT_GAP:           i64 = DIFF_MV_SPACE;                   // between units' diffusions and their met1 stubs
const DIFF_Y0:            i64 = 300;                             // diffusion above the slot edge, end cap and room
const BAR_Y0:             i64 = 130;                             // gate bar above the diffusion, poly.4
const PLICON_Y0:          i64 = 250;                             // poly licon above the diffusion, licon.14 and npc
const TRACK_Y0:           i64 = 900;                             // first met2 track above the diffusion
const TRACK_W:            i64 = VIA_W + 2 * M2_ENC_VIA;          // met2 track, via.1a and m2.4
const TRACK_PITCH:        i64 = 500;                             // track width and 0.24 um, m2.2 asks 0.14 um
const STRIP_GAP:          i64 = 900;                             // folded strips, poly.2 from bar to end cap and 60 nm
const FOLD_LANE:          i64 = STUB_W + M1_SPACE + 20;          // source stub of a folded unit beside the joins
const TAP_END:            i64 = 150;                             // body tap pieces 0.3 um apart, difftap.3 asks 0.27 um
const BULK_STUB_GAP:      i64 = 300;                             // source stub to body stub, m1.2 asks 0.14 um
const TRACK_TOP:          i64 = 100;                             // room above the last track
const STUB_W:             i64 = MCON_W + 2 * M1_ENC_MCON_DIR;    // met1 stub and trunk, ct.1 and m1.5
const TRUNK_X0:           i64 = 700;                             // nearest trunk centre, left of the slots
const TRUNK_PITCH:        i64 = 600;                             // trunk pitch
const RING_CLEAR:         i64 = 600;                             // inside the ring, nsd.1 0.38 um and hvntm 0.185 um
const RING_W:             i64 = LICON_W + 2 * TAP_ENC_LICON_DIR; // ring tap, licon.1 and licon.7
const RING_CONTACT_PITCH: i64 = 510;                             // contacts along the ring
const HVI_MARGIN:         i64 = 300;                             // hvi beyond the outermost ring or well
// Body ring to the outer ring of a double guard: difftap.20 asks 0.76 um from MV n-tap to p-tap, and the outer
// ring's n-well then keeps 0.47 um from the p-tap (difftap.11 asks 0.13 um)
const OUTER_RING_GAP:     i64 = 800;
const _: () = assert!(OUTER_RING_GAP >= NTAP_MV_TO_PTAP && OUTER_RING_GAP - NWELL_ENC_NTAP_MV >= NWELL_TO_PTAP);
const _: () = assert!(RING_W + 2 * NWELL_ENC_NTAP_MV >= NWELL_WIDTH);

// Body tap above the diffusion: clears the gate bar, the npc over the gate contact, and difftap.15b (0.37 um)
// plus hvntm.3 (0.185 um) between the diffusion's implants and the tap's
const TAP_Y0: i64 = 800;

// Least gate span, stack x L plus inner diffusions, that fits the source, body and gate stubs side by side
// with m1.2 between them: 2 x (STUB_W + BULK_STUB_GAP + STUB_W + M1_SPACE + STUB_W/2) - 2 x SOURCE_DRAIN,
// plus 10 nm in hand, is 1.760 um. Shorter units are refused, not drawn.
const MIN_GATE_SPAN: i64 = 1760;

// -- Unit geometry --------------------------------------------------------------------------------

/// Geometry shared by every unit of one array
#[derive(Debug, Clone)]
struct UnitGeometry {
    w: i64,
    l: i64,
    /// gates in each strip, stack / fold
    gates: i64,
    fold: i64,
    /// diffusion length of one strip along x
    diffusion_length: i64,
    pitch_x: i64,
    pitch_y: i64,
}

fn um_to_nm(v: f64) -> i64 {
    (v * 1000.0).round() as i64
}

/// Gates in each strip of a unit
fn strip_gates(spec: &Spec) -> i64 {
    (spec.stack / spec.fold) as i64
}

/// Diffusion length of one strip along x, nm
fn diffusion_length(spec: &Spec) -> i64 {
    let gates = strip_gates(spec);
    2 * SOURCE_DRAIN + gates * um_to_nm(spec.l) + (gates - 1) * STACK_INNER
}

/// Room left of the strips for a folded unit's source stub, nm
fn lane(spec: &Spec) -> i64 {
    if spec.fold > 1 {
        FOLD_LANE
    } else {
        0
    }
}

/// Height of the strips from the lowest diffusion edge to the highest, nm
fn strips_height(spec: &Spec) -> i64 {
    let fold = spec.fold as i64;
    fold * um_to_nm(spec.w) + (fold - 1) * STRIP_GAP
}

/// Slot pitch in x and y, nm
pub fn pitches(spec: &Spec) -> (i64, i64) {
    let tracks = track_nets(spec).len() as i64;
    let pitch_x = lane(spec) + diffusion_length(spec) + UNIT_GAP;
    let pitch_y = DIFF_Y0 + strips_height(spec) + TRACK_Y0 + tracks * TRACK_PITCH + TRACK_TOP;
    (pitch_x, pitch_y)
}

/// Met2 tracks above each row's units, one a net that a unit reaches, and their pitch in nm
pub fn tracks(spec: &Spec) -> (usize, i64) {
    (track_nets(spec).len(), TRACK_PITCH)
}

/// Refuses a unit too short for the tiler, before anything is drawn or placed
pub fn drawable(spec: &Spec) -> Result<(), String> {
    let span = diffusion_length(spec) - 2 * SOURCE_DRAIN;
    if span < MIN_GATE_SPAN {
        let what = if spec.fold > 1 { "each strip's gates span" } else { "the unit's gates span" };
        return Err(format!(
            "{what} {:.3} um; this tiler draws 1.760 um or more (source, body and gate stubs side by side)",
            span as f64 / 1000.0
        ));
    }
    Ok(())
}

impl UnitGeometry {
    fn new(spec: &Spec) -> UnitGeometry {
        let (pitch_x, pitch_y) = pitches(spec);
        UnitGeometry {
            w: um_to_nm(spec.w),
            l: um_to_nm(spec.l),
            gates: strip_gates(spec),
            fold: spec.fold as i64,
            diffusion_length: diffusion_length(spec),
            pitch_x,
            pitch_y,
        }
    }
    fn lane_x0(&self) -> i64 {
        UNIT_GAP / 2
    }
    fn diff_x0(&self) -> i64 {
        UNIT_GAP / 2 + if self.fold > 1 { FOLD_LANE } else { 0 }
    }
    fn diff_x1(&self) -> i64 {
        self.diff_x0() + self.diffusion_length
    }
    /// Lower diffusion edge of strip j, the lowest strip 0
    fn strip_y0(&self, j: i64) -> i64 {
        DIFF_Y0 + j * (self.w + STRIP_GAP)
    }
    /// Upper diffusion edge of the highest strip
    fn diff_y1(&self) -> i64 {
        self.strip_y0(self.fold - 1) + self.w
    }
    /// Centre y of track t
    fn track_cy(&self, t: usize) -> i64 {
        self.diff_y1() + TRACK_Y0 + t as i64 * TRACK_PITCH + TRACK_W / 2
    }
    /// Lower-left x of a row of contacts (width `cut`, spacing `space`) centred in [a, b]
    fn column(a: i64, b: i64, cut: i64, space: i64, enc: i64) -> Vec<i64> {
        let room = b - a - 2 * enc;
        let n = ((room + space) / (cut + space)).max(1);
        let span = n * cut + (n - 1) * space;
        // Lower half of the slack, rounded down to the grid, keeps both enclosures at or above `enc`
        let start = a + enc + snap_down((room - span) / 2);
        (0..n).map(|k| start + k * (cut + space)).collect()
    }
}

// -- Unit cell ------------------------------------------------------------------------------------

/// One column of diffusion contacts: licon, li1 and mcon cuts with lower-left x `x`, between y0 and y1;
/// gives the li1 rectangle and the mcon rows
fn contacts(c: &mut Cell, x: i64, y0: i64, y1: i64) -> (Rect, Vec<i64>) {
    let ys = UnitGeometry::column(y0, y1, LICON_W, LICON_SPACE, DIFF_ENC_LICON_DIR);
    for &y in &ys {
        c.add(LICON, Rect::square(x, y, LICON_W));
    }
    let li = Rect::new(x, ys[0] - LI_ENC_LICON_DIR, x + LICON_W, ys[ys.len() - 1] + LICON_W + LI_ENC_LICON_DIR);
    c.add(LI, li);
    let mcons = UnitGeometry::column(li.y0, li.y1, MCON_W, MCON_SPACE, 0);
    for &y in &mcons {
        c.add(MCON, Rect::square(x, y, MCON_W));
    }
    (li, mcons)
}

/// met1 over a column of mcon cuts at lower-left x `x`, from the lowest row of `low` to the highest of `high`
fn over_mcons(x: i64, low: &[i64], high: &[i64]) -> Rect {
    let top = high[high.len() - 1] + MCON_W + M1_ENC_MCON_DIR;
    Rect::new(x - M1_ENC_MCON_DIR, low[0] - M1_ENC_MCON_DIR, x - M1_ENC_MCON_DIR + STUB_W, top)
}

/// One unit cell; `tracks` holds the track of the source, gate, drain and body tap nets. A dummy also
/// contacts every inner diffusion and straps it to the bulk, so that no gate of it is left with a floating
/// terminal.
fn unit_cell(name: &str, g: &UnitGeometry, device: Device, tracks: [usize; 4], dummy: bool) -> Cell {
    let mut c = Cell::new(name);
    let (diffusion_x0, diffusion_x1) = (g.diff_x0(), g.diff_x1());
    let left_x = diffusion_x0 + DIFF_ENC_LICON_DIR;
    let right_x = diffusion_x1 - DIFF_ENC_LICON_DIR - LICON_W;

    // Strips, the lowest first: diffusion, gates, gate contact, end contacts
    let mut ends: Vec<(Vec<i64>, Vec<i64>)> = Vec::new();
    let mut gate_stub = (0, 0);
    for j in 0..g.fold {
        let diffusion_y0 = g.strip_y0(j);
        let diffusion_y1 = diffusion_y0 + g.w;
        c.add(DIFF, Rect::new(diffusion_x0, diffusion_y0, diffusion_x1, diffusion_y1));

        // Gate fingers and the poly bar joining them
        let bar_top = diffusion_y1 + PLICON_Y0 + LICON_W + POLY_ENC_LICON_DIR;
        let finger = |k: i64| diffusion_x0 + SOURCE_DRAIN + k * (g.l + STACK_INNER);
        for k in 0..g.gates {
            c.add(POLY, Rect::new(finger(k), diffusion_y0 - POLY_ENDCAP, finger(k) + g.l, bar_top));
        }
        let (g_first, g_last) = (finger(0), finger(g.gates - 1) + g.l);
        c.add(POLY, Rect::new(g_first, diffusion_y1 + BAR_Y0, g_last, bar_top));

        // Gate contact at the bar's centre
        let cx = snap_down((g_first + g_last) / 2 - LICON_W / 2);
        let pl = Rect::square(cx, diffusion_y1 + PLICON_Y0, LICON_W);
        let gate_li = pl.grow(LI_ENC_LICON_DIR);
        c.add(LICON, pl);
        c.add(NPC, pl.grow(NPC_ENC_LICON));
        c.add(LI, gate_li);
        c.add(MCON, pl);
        if j == 0 {
            gate_stub = (pl.x0 - M1_ENC_MCON_DIR, pl.y0 - M1_ENC_MCON_DIR);
        }

        // Source and drain ends
        let (_, left) = contacts(&mut c, left_x, diffusion_y0, diffusion_y1);
        let (_, right) = contacts(&mut c, right_x, diffusion_y0, diffusion_y1);

        // Dummy: inner diffusions contacted, every contact of the strip under one met1 strap. An inner column
        // under the gate contact is joined to its li1, which would otherwise stand under li.3 from it.
        if dummy {
            for k in 1..g.gates {
                let x = finger(k - 1) + g.l + STACK_INNER / 2 - LICON_W / 2;
                let (li, _) = contacts(&mut c, x, diffusion_y0, diffusion_y1);
                if li.x1 + LI_SPACE > gate_li.x0 && li.x0 - LI_SPACE < gate_li.x1 {
                    c.add(LI, Rect::new(li.x0.min(gate_li.x0), li.y1 - LI_WIDTH, li.x1.max(gate_li.x1), gate_li.y0 + LI_WIDTH));
                }
            }
            let strap = over_mcons(left_x, &left, &left);
            c.add(MET1, Rect::new(strap.x0, strap.y0, right_x - M1_ENC_MCON_DIR + STUB_W, strap.y1));
            if j == 0 {
                gate_stub.1 = strap.y0;
            }
        }
        ends.push((left, right));
    }

    // Gate stub from the lowest strip's contact through every strip's
    stub(&mut c, g, gate_stub.0, gate_stub.1, tracks[1]);

    // Chain: the lowest strip's left end is the source, strips joined at alternate ends, the free end of the
    // highest strip the drain. A folded unit's source climbs in the lane left of the strips, clear of the joins.
    let fold = g.fold as usize;
    if fold == 1 {
        stub(&mut c, g, left_x - M1_ENC_MCON_DIR, ends[0].0[0] - M1_ENC_MCON_DIR, tracks[0]);
    } else {
        let first = over_mcons(left_x, &ends[0].0, &ends[0].0);
        c.add(MET1, Rect::new(g.lane_x0(), first.y0, first.x1, first.y1));
        stub(&mut c, g, g.lane_x0(), first.y0, tracks[0]);
    }
    for j in 0..fold - 1 {
        let (x, low, high) = if j.is_multiple_of(2) {
            (right_x, &ends[j].1, &ends[j + 1].1)
        } else {
            (left_x, &ends[j].0, &ends[j + 1].0)
        };
        c.add(MET1, over_mcons(x, low, high));
    }
    let (drain_x, drain_mcons) = if (fold - 1).is_multiple_of(2) {
        (right_x, &ends[fold - 1].1)
    } else {
        (left_x, &ends[fold - 1].0)
    };
    stub(&mut c, g, drain_x - M1_ENC_MCON_DIR, drain_mcons[0] - M1_ENC_MCON_DIR, tracks[2]);

    // Body tap: a tap piece in each slot keeps an unfolded unit's diffusion within about 1 um of a tap, and a
    // folded unit's strips, which lie between it and the tap or ring below, within half their height, 6.5 um
    // for ten strips of 0.42 um (LU.2 asks under 15 um). It stays apart from the guard ring, whose tap must
    // stay one region with one hole.
    let diffusion_y1 = g.diff_y1();
    let tap = Rect::new(TAP_END, diffusion_y1 + TAP_Y0, g.pitch_x - TAP_END, diffusion_y1 + TAP_Y0 + RING_W);
    c.add(TAP, tap);
    c.add(LI, tap);
    let off = (RING_W - LICON_W) / 2;
    for x in UnitGeometry::column(tap.x0, tap.x1, LICON_W, RING_CONTACT_PITCH - LICON_W, off) {
        c.add(LICON, Rect::square(x, tap.y0 + off, LICON_W));
    }
    let bulk_x0 = diffusion_x0 + STUB_W + BULK_STUB_GAP;
    c.add(MCON, Rect::square(bulk_x0 + M1_ENC_MCON_DIR, tap.y0 + off, LICON_W));
    stub(&mut c, g, bulk_x0, tap.y0 + off - M1_ENC_MCON_DIR, tracks[3]);

    // Implants and markers span the slot's width, so that neighbouring slots merge with no gap
    let slot = Rect::new(0, 0, g.pitch_x, g.pitch_y);
    c.add(HVI, slot);
    let channel = Rect::new(0, 0, g.pitch_x, tap.y0 - HVNTM_ENC_DIFF);
    let body = Rect::new(0, tap.y0 - SDM_ENC_DIFF, g.pitch_x, tap.y1 + SDM_ENC_DIFF);
    match device {
        Device::NfetG5v0d10v5 | Device::Nfet05v0Nvt => {
            c.add(NSDM, channel);
            c.add(HVNTM, channel);
            c.add(PSDM, body);
        }
        Device::PfetG5v0d10v5 => {
            c.add(PSDM, channel);
            c.add(NSDM, body);
        }
    }
    if device == Device::Nfet05v0Nvt {
        c.add(LVTN, channel);
    }
    c
}

/// met1 stub from (x0, y0) up to track t, with its via
fn stub(c: &mut Cell, g: &UnitGeometry, x0: i64, y0: i64, t: usize) {
    let cy = g.track_cy(t);
    let via = Rect::square(x0 + (STUB_W - VIA_W) / 2, cy - VIA_W / 2, VIA_W);
    c.add(MET1, Rect::new(x0, y0, x0 + STUB_W, via.y1 + M1_ENC_VIA_DIR));
    c.add(VIA1, via);
}

// -- Top cell -------------------------------------------------------------------------------------

/// Nets with a met2 track in every row: every port but the outer ring's net, which no unit reaches
fn track_nets(spec: &Spec) -> Vec<String> {
    spec.ports().into_iter().filter(|n| Some(n) != spec.outer.as_ref()).collect()
}

/// Last column in each row whose unit has a stub on `net`, None in a row where none has
fn track_reach(spec: &Spec, grid: &Grid, net: &str) -> Vec<Option<usize>> {
    let reaches = |slot: &Slot| match slot {
        Slot::Device { name, .. } => {
            let t = &spec.nets[name];
            [&t.s, &t.g, &t.d, &spec.bulk].iter().any(|n| n.as_str() == net)
        }
        Slot::Dummy => net == spec.bulk,
    };
    grid.slots.iter().map(|row| row.iter().rposition(reaches)).collect()
}

/// Trunk order: sorted track nets inwards, the bulk net outermost
fn trunk_order(spec: &Spec) -> Vec<String> {
    let mut nets: Vec<String> = track_nets(spec).into_iter().filter(|n| *n != spec.bulk).collect();
    nets.push(spec.bulk.clone());
    nets
}

/// Draws the array of `spec` placed as `grid`
pub fn draw(spec: &Spec, grid: &Grid) -> Result<Layout, String> {
    // Unit geometry
    let nets = track_nets(spec);
    let g = UnitGeometry::new(spec);
    drawable(spec)?;
    let track_of = |net: &str| -> usize { nets.iter().position(|p| p == net).expect("every terminal net has a track") };

    // Unit cells, one a device and one for the dummies
    let mut cells = Vec::new();
    for dev in &spec.devices {
        let t = &spec.nets[dev];
        let tracks = [track_of(&t.s), track_of(&t.g), track_of(&t.d), track_of(&spec.bulk)];
        cells.push(unit_cell(&format!("{}__{}", spec.name, dev), &g, spec.device, tracks, false));
    }
    let b = track_of(&spec.bulk);
    cells.push(unit_cell(&format!("{}__dummy", spec.name), &g, spec.device, [b, b, b, b], true));

    // Instances
    let mut top = Cell::new(&spec.name);
    for (r, row) in grid.slots.iter().enumerate() {
        for (col, slot) in row.iter().enumerate() {
            let cell = match slot {
                Slot::Device { name, .. } => format!("{}__{}", spec.name, name),
                Slot::Dummy => format!("{}__dummy", spec.name),
            };
            top.instances.push(Instance { cell, x: col as i64 * g.pitch_x, y: r as i64 * g.pitch_y });
        }
    }
    let gx = grid.cols as i64 * g.pitch_x;
    let gy = grid.rows as i64 * g.pitch_y;

    // met1 trunks left of the grid, met2 tracks from each trunk to the last slot that reaches it. A net's
    // track stays out of rows where no unit reaches it, since each idle track adds capacitance to the net.
    let order = trunk_order(spec);
    let mut bulk_trunk = Rect::new(0, 0, 0, 0);
    let mut stubs: Vec<(String, i64, i64)> = Vec::new();
    for (i, net) in order.iter().enumerate() {
        let t = track_of(net);
        let xc = -(TRUNK_X0 + i as i64 * TRUNK_PITCH);
        let mut ylo = i64::MAX;
        let mut yhi = i64::MIN;
        let mut rows = Vec::new();
        for (r, last) in track_reach(spec, grid, net).into_iter().enumerate() {
            let Some(last) = last else { continue };
            let cy = r as i64 * g.pitch_y + g.track_cy(t);
            let end = (last as i64 + 1) * g.pitch_x - UNIT_GAP / 2 + 100;
            let via = Rect::square(xc - VIA_W / 2, cy - VIA_W / 2, VIA_W);
            top.add(VIA1, via);
            top.add(MET2, Rect::new(via.x0 - 2 * M2_ENC_VIA_DIR, cy - TRACK_W / 2, end, cy + TRACK_W / 2));
            ylo = ylo.min(via.y0);
            yhi = yhi.max(via.y1);
            rows.push(cy);
        }
        if ylo > yhi {
            return Err(format!("no unit reaches net {net}, so it has no track"));
        }
        let trunk = Rect::new(xc - STUB_W / 2, ylo - M1_ENC_VIA_DIR, xc + STUB_W / 2, yhi + M1_ENC_VIA_DIR);
        top.add(MET1, trunk);
        top.add(MET1_PIN, trunk);
        top.labels.push(Label { layer: MET1_LABEL, text: net.clone(), x: xc, y: (trunk.y0 + trunk.y1) / 2 });
        if *net == spec.bulk {
            bulk_trunk = trunk;
        }

        // Pin stub on the middle row's track, the lower of two, carried out to the outline once it is known
        stubs.push((net.clone(), rows[(rows.len() - 1) / 2], xc + VIA_W / 2));
    }

    // Body ring, a p-tap for the nfets and the n-well's n-tap for the pfet, strapped to the bulk trunk
    let hole = Rect::new(bulk_trunk.x0 - RING_CLEAR, -RING_CLEAR, gx + RING_CLEAR, gy + RING_CLEAR);
    let body = hole.grow(RING_W);
    let body_implant = if spec.device == Device::PfetG5v0d10v5 { NSDM } else { PSDM };
    ring(&mut top, hole, body, body_implant);
    top.add(MET1, Rect::new(hole.x0 - RING_W / 2, bulk_trunk.y0, bulk_trunk.x1, bulk_trunk.y0 + STUB_W));
    top.labels.push(Label {
        layer: MET1_LABEL,
        text: spec.bulk.clone(),
        x: (hole.x0 + body.x0) / 2,
        y: (hole.y0 + hole.y1) / 2,
    });
    let mut edge = body;
    let mut well = None;

    // The pfet's n-well holds the whole array and its ring
    if spec.device == Device::PfetG5v0d10v5 {
        edge = body.grow(NWELL_ENC_NTAP_MV);
        top.add(NWELL, edge);
        well = Some(edge);
    }

    // Outer n-tap ring of a double guard on an n-well ring of its own. Its left side is the outer net's pin.
    if let (Guard::Double, Some(outer_net)) = (spec.guard, &spec.outer) {
        let outer_hole = body.grow(OUTER_RING_GAP);
        let outer = outer_hole.grow(RING_W);
        ring(&mut top, outer_hole, outer, NSDM);
        let well_out = outer.grow(NWELL_ENC_NTAP_MV);
        let well_in = outer_hole.grow(-NWELL_ENC_NTAP_MV);
        for side in frame(well_in, well_out) {
            top.add(NWELL, side);
        }
        let pin = frame(outer_hole, outer)[2];
        top.add(MET1_PIN, pin);
        top.labels.push(Label {
            layer: MET1_LABEL,
            text: outer_net.clone(),
            x: (pin.x0 + pin.x1) / 2,
            y: (pin.y0 + pin.y1) / 2,
        });

        // The outer net's stub leaves from the ring's lower left corner, below every track
        let via = Rect::square(outer.x0 + (RING_W - VIA_W) / 2, outer.y0 + (RING_W - VIA_W) / 2, VIA_W);
        top.add(VIA1, via);
        stubs.push((outer_net.clone(), (via.y0 + via.y1) / 2, via.x1 + M2_ENC_VIA_DIR));
        edge = well_out;
        well = Some(well_out);
    }

    // Thick-oxide marker
    let hvi = edge.grow(HVI_MARGIN);
    top.add(HVI, hvi);

    // Pin stubs on met2, from each pin's track or via to the outline's left edge
    for (net, cy, x1) in stubs {
        let stub = Rect::new(hvi.x0, cy - TRACK_W / 2, x1, cy + TRACK_W / 2);
        top.add(MET2, stub);
        top.add(MET2_PIN, stub);
        top.labels.push(Label { layer: MET2_LABEL, text: net, x: hvi.x0 + TRACK_W / 2, y: cy });
    }

    // Outline's lower-left corner to the origin, so that the LEF needs no ORIGIN offset
    top.shift(-hvi.x0, -hvi.y0);
    let bbox = Rect::new(0, 0, hvi.width(), hvi.height());
    let well = well.map(|w| w.shifted(-hvi.x0, -hvi.y0));

    cells.push(top);
    Ok(Layout { cells, pitch_x: g.pitch_x, pitch_y: g.pitch_y, bbox, well })
}

// -- Guard ring -----------------------------------------------------------------------------------

/// Bottom, top, left and right sides of the frame between `inner` and `outer`
fn frame(inner: Rect, outer: Rect) -> [Rect; 4] {
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
}

/// Closed tap ring between `inner` and `outer` under `implant`, contacted to met1 along its centre line
fn ring(c: &mut Cell, inner: Rect, outer: Rect, implant: Layer) {
    for s in frame(inner, outer) {
        c.add(TAP, s);
        c.add(LI, s);
        c.add(MET1, s);
    }
    for s in frame(inner.grow(-SDM_ENC_DIFF), outer.grow(SDM_ENC_DIFF)) {
        c.add(implant, s);
    }

    // Horizontal sides contacted end to end; vertical sides stop a contact pitch short of the corners
    let off = (RING_W - LICON_W) / 2;
    let horiz = UnitGeometry::column(outer.x0, outer.x1, LICON_W, RING_CONTACT_PITCH - LICON_W, off);
    for &x in &horiz {
        for y in [outer.y0 + off, inner.y1 + off] {
            let r = Rect::square(x, y, LICON_W);
            c.add(LICON, r);
            c.add(MCON, r);
        }
    }
    let vert = UnitGeometry::column(inner.y0 + off, inner.y1 - off, LICON_W, RING_CONTACT_PITCH - LICON_W, off);
    for &y in &vert {
        for x in [outer.x0 + off, inner.x1 + off] {
            let r = Rect::square(x, y, LICON_W);
            c.add(LICON, r);
            c.add(MCON, r);
        }
    }
}
