// -------------------------------------------------------------------------------------------------
// kit.rs: SKY130 layers and the rules the tiler draws to
// -------------------------------------------------------------------------------------------------

// -- Layers ---------------------------------------------------------------------------------------

/// GDS layer number and datatype of one drawn layer
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub gds: i16,
    pub datatype: i16,
}

pub const NWELL:      Layer = Layer { name: "nwell",      gds: 64,  datatype: 20 };
pub const DIFF:       Layer = Layer { name: "diff",       gds: 65,  datatype: 20 };
pub const TAP:        Layer = Layer { name: "tap",        gds: 65,  datatype: 44 };
pub const POLY:       Layer = Layer { name: "poly",       gds: 66,  datatype: 20 };
pub const LICON:      Layer = Layer { name: "licon1",     gds: 66,  datatype: 44 };
pub const NPC:        Layer = Layer { name: "npc",        gds: 95,  datatype: 20 };
pub const LI:         Layer = Layer { name: "li1",        gds: 67,  datatype: 20 };
pub const MCON:       Layer = Layer { name: "mcon",       gds: 67,  datatype: 44 };
pub const MET1:       Layer = Layer { name: "met1",       gds: 68,  datatype: 20 };
pub const VIA1:       Layer = Layer { name: "via",        gds: 68,  datatype: 44 };
pub const MET2:       Layer = Layer { name: "met2",       gds: 69,  datatype: 20 };
pub const NSDM:       Layer = Layer { name: "nsdm",       gds: 93,  datatype: 44 };
pub const PSDM:       Layer = Layer { name: "psdm",       gds: 94,  datatype: 20 };
pub const HVI:        Layer = Layer { name: "hvi",        gds: 75,  datatype: 20 }; // thick-oxide marker of the 5 V devices
pub const HVNTM:      Layer = Layer { name: "hvntm",      gds: 125, datatype: 20 }; // n-tip implant of the 5 V nfets
pub const LVTN:       Layer = Layer { name: "lvtn",       gds: 125, datatype: 44 }; // low-VT implant; the native nfet's marker
pub const MET1_LABEL: Layer = Layer { name: "met1.label", gds: 68,  datatype:  5 }; // met1 text
pub const MET1_PIN:   Layer = Layer { name: "met1.pin",   gds: 68,  datatype: 16 }; // met1 pin
pub const MET2_LABEL: Layer = Layer { name: "met2.label", gds: 69,  datatype:  5 }; // met2 text
pub const MET2_PIN:   Layer = Layer { name: "met2.pin",   gds: 69,  datatype: 16 }; // met2 pin

// -- Rules ----------------------------------------------------------------------------------------

// Lengths in nm; areas in nm². Values from the kit's Magic deck (sky130A.tech, `style drc`) and KLayout deck
// (sky130A_mr.drc) under $PDK_ROOT/sky130A/libs.tech; each label is the rule's name in the kit's manual.
pub const GRID:               i64 = 5;      // x.1b

// Diffusion and tap
pub const DIFF_MV_WIDTH:      i64 = 290;    // difftap.14
pub const DIFF_MV_SPACE:      i64 = 300;    // difftap.15a
pub const TAP_WIDTH:          i64 = 150;    // difftap.1
// MV n-diffusion to MV p-tap is 0.37 um; the tiler keeps 0.6 um from the slot boundary, so that
// nsdm, psdm (nsd.1 0.38 um) and hvntm clear as well
pub const DIFF_MV_TO_PTAP:    i64 = 370;    // difftap.15b
pub const NTAP_MV_TO_PTAP:    i64 = 760;    // difftap.20, MV n-tap in the n-well to p-tap

// N-well
pub const NWELL_WIDTH:        i64 = 840;    // nwell.1
pub const NWELL_ENC_NTAP_MV:  i64 = 330;    // difftap.19
pub const NWELL_TO_PTAP:      i64 = 130;    // difftap.11

// Poly
pub const POLY_MV_L:          i64 = 500;    // poly.13, MV gate length
pub const DIFF_OVER_GATE:     i64 = 250;    // poly.7, source/drain length
pub const POLY_ENDCAP:        i64 = 130;    // poly.8
pub const POLY_SPACE:         i64 = 210;    // poly.2
pub const POLY_TO_DIFF:       i64 = 75;     // poly.4, non-gate poly

// Local interconnect contacts
pub const LICON_W:            i64 = 170;    // licon.1, square
pub const LICON_SPACE:        i64 = 170;    // licon.2
pub const DIFF_ENC_LICON:     i64 = 40;     // licon.5a, all sides
pub const DIFF_ENC_LICON_DIR: i64 = 60;     // licon.5c, one direction
pub const LICON_TO_GATE:      i64 = 55;     // licon.11, MV
pub const TAP_ENC_LICON_DIR:  i64 = 120;    // licon.7, one direction
pub const POLY_ENC_LICON:     i64 = 50;     // licon.8, all sides
pub const POLY_ENC_LICON_DIR: i64 = 80;     // licon.8a, one direction
pub const PLICON_TO_DIFF:     i64 = 190;    // licon.14
pub const NPC_ENC_LICON:      i64 = 100;    // licon.15
pub const NPC_WIDTH:          i64 = 270;    // npc.1

// li1
pub const LI_WIDTH:           i64 = 170;    // li.1
pub const LI_SPACE:           i64 = 170;    // li.3
pub const LI_ENC_LICON_DIR:   i64 = 80;     // li.5, one pair of opposite sides
pub const LI_MIN_AREA:        i64 = 56_100; // li.6, nm²

// mcon and met1
pub const MCON_W:             i64 = 170;    // ct.1, square
pub const MCON_SPACE:         i64 = 190;    // ct.2
pub const M1_ENC_MCON:        i64 = 30;     // m1.4, all sides
pub const M1_ENC_MCON_DIR:    i64 = 60;     // m1.5, one pair of opposite sides
pub const M1_WIDTH:           i64 = 140;    // m1.1
pub const M1_SPACE:           i64 = 140;    // m1.2
pub const M1_MIN_AREA:        i64 = 83_000; // m1.6, nm²

// via and met2
pub const VIA_W:              i64 = 150;    // via.1a, square
pub const VIA_SPACE:          i64 = 170;    // via.2
pub const M1_ENC_VIA:         i64 = 55;     // via.4a, all sides
pub const M1_ENC_VIA_DIR:     i64 = 85;     // via.5a, one pair of opposite sides
pub const M2_ENC_VIA:         i64 = 55;     // m2.4, all sides
pub const M2_ENC_VIA_DIR:     i64 = 85;     // m2.5, one pair of opposite sides
pub const M2_WIDTH:           i64 = 140;    // m2.1
pub const M2_SPACE:           i64 = 140;    // m2.2

// Implants and markers
pub const SDM_ENC_DIFF:       i64 = 125;    // nsd.5a, psd.5a
pub const SDM_SPACE:          i64 = 380;    // nsd.1, nsd.2: spacing and width
pub const HVNTM_ENC_DIFF:     i64 = 185;    // hvntm.3, MV n-diffusion
pub const HVNTM_WIDTH:        i64 = 700;    // hvntm.1, hvntm.2: width and spacing
// The rule asks 0.18 um, but Magic grows its thick-oxide area by 0.185 um: the tiler keeps 0.185 um
pub const HVI_ENC_DIFF:       i64 = 185;    // diff/tap.22 (hvi.4)
pub const HVI_WIDTH:          i64 = 600;    // hvi.1 width; hvi.2a spacing 0.7 um

// -- Grid -----------------------------------------------------------------------------------------

/// Rounds up to the manufacturing grid
pub fn snap_up(v: i64) -> i64 {
    (v + GRID - 1).div_euclid(GRID) * GRID
}

/// Rounds down to the manufacturing grid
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
