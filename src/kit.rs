//! SKY130 layers and every design rule the tiler draws to.
//!
//! Lengths are integer nanometres (the GDS database unit is 1 nm; the kit's grid is 5 nm).
//! Each rule constant carries the rule's name from the kit's design-rule manual. Values were read from
//! the kit's rule tables: the Magic technology file (sky130A.tech, `style drc`) and the KLayout deck
//! (sky130A_mr.drc), both under $PDK_ROOT/sky130A/libs.tech. Where the tiler keeps more than the rule,
//! the constant says so and why.

/// One drawn layer: GDS layer number and datatype.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub gds: i16,
    pub datatype: i16,
}

pub const NWELL: Layer = Layer { name: "nwell", gds: 64, datatype: 20 };
pub const DIFF: Layer = Layer { name: "diff", gds: 65, datatype: 20 };
pub const TAP: Layer = Layer { name: "tap", gds: 65, datatype: 44 };
pub const POLY: Layer = Layer { name: "poly", gds: 66, datatype: 20 };
pub const LICON: Layer = Layer { name: "licon1", gds: 66, datatype: 44 };
pub const NPC: Layer = Layer { name: "npc", gds: 95, datatype: 20 };
pub const LI: Layer = Layer { name: "li1", gds: 67, datatype: 20 };
pub const MCON: Layer = Layer { name: "mcon", gds: 67, datatype: 44 };
pub const MET1: Layer = Layer { name: "met1", gds: 68, datatype: 20 };
pub const VIA1: Layer = Layer { name: "via", gds: 68, datatype: 44 };
pub const MET2: Layer = Layer { name: "met2", gds: 69, datatype: 20 };
pub const NSDM: Layer = Layer { name: "nsdm", gds: 93, datatype: 44 };
pub const PSDM: Layer = Layer { name: "psdm", gds: 94, datatype: 20 };
/// thick-oxide marker of the 5 V devices
pub const HVI: Layer = Layer { name: "hvi", gds: 75, datatype: 20 };
/// N-tip implant of the 5 V nfets
pub const HVNTM: Layer = Layer { name: "hvntm", gds: 125, datatype: 20 };
/// low-VT implant; the native nfet's marker
pub const LVTN: Layer = Layer { name: "lvtn", gds: 125, datatype: 44 };
/// met1 text (label) and pin purposes
pub const MET1_LABEL: Layer = Layer { name: "met1.label", gds: 68, datatype: 5 };
pub const MET1_PIN: Layer = Layer { name: "met1.pin", gds: 68, datatype: 16 };

/// Manufacturing grid (x.1b).
pub const GRID: i64 = 5;

// Diffusion and tap.
/// difftap.14: MV diffusion width.
pub const DIFF_MV_WIDTH: i64 = 290;
/// difftap.15a: MV diffusion spacing.
pub const DIFF_MV_SPACE: i64 = 300;
/// difftap.1: tap width.
pub const TAP_WIDTH: i64 = 150;
/// difftap.15b: MV n-diffusion to MV p-tap spacing (0.37 um); the tiler keeps 0.6 um from the
/// slot boundary so that nsdm/psdm (nsd.1 0.38 um) and hvntm also clear.
pub const DIFF_MV_TO_PTAP: i64 = 370;

// Poly.
/// poly.13: MV gate length.
pub const POLY_MV_L: i64 = 500;
/// poly.7: diffusion overhang of a gate (source/drain length).
pub const DIFF_OVER_GATE: i64 = 250;
/// poly.8: poly overhang of diffusion (end cap).
pub const POLY_ENDCAP: i64 = 130;
/// poly.2: poly spacing.
pub const POLY_SPACE: i64 = 210;
/// poly.4: poly to diffusion spacing (non-gate poly).
pub const POLY_TO_DIFF: i64 = 75;

// Local interconnect contacts.
/// licon.1: licon width (a square).
pub const LICON_W: i64 = 170;
/// licon.2: licon spacing.
pub const LICON_SPACE: i64 = 170;
/// licon.5a: diffusion enclosure of licon, all sides (0.04 um).
pub const DIFF_ENC_LICON: i64 = 40;
/// licon.5c: diffusion enclosure of licon, one direction (0.06 um).
pub const DIFF_ENC_LICON_DIR: i64 = 60;
/// licon.11 (MV): licon on diffusion to gate spacing.
pub const LICON_TO_GATE: i64 = 55;
/// licon.7: tap enclosure of licon, one direction.
pub const TAP_ENC_LICON_DIR: i64 = 120;
/// licon.8: poly enclosure of licon, all sides.
pub const POLY_ENC_LICON: i64 = 50;
/// licon.8a: poly enclosure of licon, one direction.
pub const POLY_ENC_LICON_DIR: i64 = 80;
/// licon.14: poly licon to diffusion spacing.
pub const PLICON_TO_DIFF: i64 = 190;
/// licon.15: npc enclosure of poly licon.
pub const NPC_ENC_LICON: i64 = 100;
/// npc.1: npc width.
pub const NPC_WIDTH: i64 = 270;

// li1.
/// li.1: li1 width.
pub const LI_WIDTH: i64 = 170;
/// li.3: li1 spacing.
pub const LI_SPACE: i64 = 170;
/// li.5: li1 enclosure of licon on one pair of opposite sides.
pub const LI_ENC_LICON_DIR: i64 = 80;
/// li.6: li1 minimum area, nm².
pub const LI_MIN_AREA: i64 = 56_100;

// mcon and met1.
/// ct.1: mcon width (a square).
pub const MCON_W: i64 = 170;
/// ct.2: mcon spacing.
pub const MCON_SPACE: i64 = 190;
/// m1.4: met1 enclosure of mcon, all sides.
pub const M1_ENC_MCON: i64 = 30;
/// m1.5: met1 enclosure of mcon on one pair of opposite sides.
pub const M1_ENC_MCON_DIR: i64 = 60;
/// m1.1: met1 width.
pub const M1_WIDTH: i64 = 140;
/// m1.2: met1 spacing.
pub const M1_SPACE: i64 = 140;
/// m1.6: met1 minimum area, nm².
pub const M1_MIN_AREA: i64 = 83_000;

// via and met2.
/// via.1a: via width (a square).
pub const VIA_W: i64 = 150;
/// via.2: via spacing.
pub const VIA_SPACE: i64 = 170;
/// via.4a: met1 enclosure of via, all sides.
pub const M1_ENC_VIA: i64 = 55;
/// via.5a: met1 enclosure of via on one pair of opposite sides.
pub const M1_ENC_VIA_DIR: i64 = 85;
/// m2.4: met2 enclosure of via, all sides.
pub const M2_ENC_VIA: i64 = 55;
/// m2.5: met2 enclosure of via on one pair of opposite sides.
pub const M2_ENC_VIA_DIR: i64 = 85;
/// m2.1: met2 width.
pub const M2_WIDTH: i64 = 140;
/// m2.2: met2 spacing.
pub const M2_SPACE: i64 = 140;

// Implants and markers.
/// nsd.5a / psd.5a: n+/p+ implant enclosure of diffusion or tap.
pub const SDM_ENC_DIFF: i64 = 125;
/// nsd.1 / nsd.2: implant spacing and width.
pub const SDM_SPACE: i64 = 380;
/// hvntm.3: hvntm enclosure of MV n-diffusion.
pub const HVNTM_ENC_DIFF: i64 = 185;
/// hvntm.1 / hvntm.2: hvntm width and spacing.
pub const HVNTM_WIDTH: i64 = 700;
/// diff/tap.22 (hvi.4): hvi enclosure of MV diffusion or tap (0.18 um); Magic grows its thick-oxide
/// area by 0.185 um: the tiler uses 0.185 um.
pub const HVI_ENC_DIFF: i64 = 185;
/// hvi.1 / hvi.2a: hvi width 0.6 um, spacing 0.7 um.
pub const HVI_WIDTH: i64 = 600;

/// Round up to the manufacturing grid.
pub fn snap_up(v: i64) -> i64 {
    (v + GRID - 1).div_euclid(GRID) * GRID
}

/// Round down to the manufacturing grid.
pub fn snap_down(v: i64) -> i64 {
    v.div_euclid(GRID) * GRID
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn snapping_keeps_grid_values_and_rounds_others_outward() {
        assert_eq!(snap_up(145), 145);
        assert_eq!(snap_up(146), 150);
        assert_eq!(snap_down(149), 145);
        assert_eq!(snap_down(-1), -5);
    }
}
