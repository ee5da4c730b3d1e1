// -------------------------------------------------------------------------------------------------
// lef.rs: LEF abstract of a drawn array, via lef21
// -------------------------------------------------------------------------------------------------

use std::collections::BTreeMap;

use lef21::{
    LefDbuPerMicron, LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefUnits,
};

use crate::draw::{Layout, Rect};
use crate::kit::{Layer, LI, MET1, MET1_LABEL, MET1_PIN, MET2, MET2_LABEL, MET2_PIN};
use crate::spec::{Device, Spec};

// LEF names of the routing layers the tiler draws, bottom up
const METALS: [(Layer, &str); 3] = [(LI, "li1"), (MET1, "met1"), (MET2, "met2")];

// Pin shapes: the pin layer, its label layer and the metal it stands for
const PIN_LAYERS: [(Layer, Layer, Layer); 2] = [(MET1_PIN, MET1_LABEL, MET1), (MET2_PIN, MET2_LABEL, MET2)];

fn metal_name(layer: Layer) -> &'static str {
    METALS.iter().find(|(l, _)| *l == layer).map(|(_, n)| *n).expect("pins stand on a routing metal")
}

fn um(v: i64) -> LefDecimal {
    LefDecimal::new(v, 3)
}

fn shape(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

fn geometries(layer_name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer_name.to_string(),
        geometries: rects.iter().map(shape).collect(),
        ..Default::default()
    }
}

// -- Pins -----------------------------------------------------------------------------------------

/// Each port's pin rectangles in the top cell, found by the label of the same metal that lies on them: the
/// met1 trunk and the met2 stub to the outline
fn pins(layout: &Layout, spec: &Spec) -> Result<BTreeMap<String, Vec<(Layer, Rect)>>, String> {
    let mut found: BTreeMap<String, Vec<(Layer, Rect)>> = BTreeMap::new();
    for (pin_layer, label_layer, metal) in PIN_LAYERS {
        for (name, r) in layout.labelled(pin_layer, label_layer)? {
            found.entry(name).or_default().push((metal, r));
        }
    }
    for port in spec.ports() {
        let layers: Vec<Layer> = found.get(&port).map(|v| v.iter().map(|(l, _)| *l).collect()).unwrap_or_default();
        if !layers.contains(&MET1) {
            return Err(format!("port {port} has no labelled met1 pin"));
        }
        if !layers.contains(&MET2) {
            return Err(format!("port {port} has no labelled met2 stub to the outline"));
        }
    }
    if let Some(extra) = found.keys().find(|k| !spec.ports().contains(k)) {
        return Err(format!("pin {extra} is no port of {}", spec.name));
    }
    Ok(found)
}

// -- Obstructions ---------------------------------------------------------------------------------

/// Every rectangle of `layer`, flattened into the top cell's coordinates
fn flat(layout: &Layout, layer: Layer) -> Vec<Rect> {
    let top = layout.top();
    let mut out: Vec<Rect> = top.rects.iter().filter(|(l, _)| *l == layer).map(|(_, r)| *r).collect();
    for inst in &top.instances {
        let cell = layout.cells.iter().find(|c| c.name == inst.cell).expect("every instance names a drawn cell");
        out.extend(cell.rects.iter().filter(|(l, _)| *l == layer).map(|(_, r)| r.shifted(inst.x, inst.y)));
    }
    out
}

// -- Abstract -------------------------------------------------------------------------------------

/// The array as one LEF macro: its outline, a pin per port on its met1 trunk and met2 stub, every other piece
/// of metal under OBS. The outline's lower-left corner is the origin.
pub fn lef(layout: &Layout, spec: &Spec) -> Result<String, String> {
    let bbox = layout.bbox;
    if (bbox.x0, bbox.y0) != (0, 0) {
        return Err(format!("the outline starts at ({}, {}) nm, not at the origin", bbox.x0, bbox.y0));
    }

    // Pins
    let bulk_use = match spec.device {
        Device::PfetG5v0d10v5 => LefPinUse::Power,
        Device::NfetG5v0d10v5 | Device::Nfet05v0Nvt => LefPinUse::Ground,
    };
    let pin_rects = pins(layout, spec)?;
    let mut macro_ = LefMacro::new(spec.name.clone());
    for (name, rects) in &pin_rects {
        let use_ = if *name == spec.bulk {
            bulk_use
        } else if Some(name) == spec.outer.as_ref() {
            LefPinUse::Power
        } else {
            LefPinUse::Signal
        };
        let mut layers = Vec::new();
        for (metal, _) in METALS {
            let on: Vec<Rect> = rects.iter().filter(|(l, _)| *l == metal).map(|(_, r)| *r).collect();
            if !on.is_empty() {
                layers.push(geometries(metal_name(metal), &on));
            }
        }
        macro_.pins.push(LefPin {
            name: name.clone(),
            ports: vec![LefPort { class: None, layers }],
            direction: Some(LefPinDirection::Inout),
            use_: Some(use_),
            ..Default::default()
        });
    }

    // Obstructions: the pins' own rectangles are left out, all else stays
    let pinned: Vec<(Layer, Rect)> = pin_rects.values().flatten().copied().collect();
    for (layer, name) in METALS {
        let rects: Vec<Rect> = flat(layout, layer).into_iter().filter(|r| !pinned.contains(&(layer, *r))).collect();
        if !rects.is_empty() {
            macro_.obs.push(geometries(name, &rects));
        }
    }

    // Macro and library
    macro_.class = Some(LefMacroClass::Block { tp: None });
    macro_.foreign = Some(LefForeign { cell_name: spec.name.clone(), pt: Some(LefPoint::new(um(0), um(0))), orient: None });
    macro_.origin = Some(LefPoint::new(um(0), um(0)));
    macro_.size = Some((um(bbox.width()), um(bbox.height())));
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.bus_bit_chars = Some(('[', ']'));
    lib.divider_char = Some('/');
    lib.units = Some(LefUnits {
        database_microns: Some(LefDbuPerMicron(1000)),
        ..Default::default()
    });
    lib.macros.push(macro_);
    let text = lib.to_string().map_err(|e| format!("LEF: {e:?}"))?;

    // lef21 3.0.0-pre.2 ends the MACRO line with a semicolon, which LEF has not and its own reader refuses
    let line = format!("MACRO {} ; \n", spec.name);
    if !text.contains(&line) {
        return Err(format!("LEF: no line '{}' to mend", line.trim_end()));
    }
    Ok(text.replacen(&line, &format!("MACRO {}\n", spec.name), 1))
}
