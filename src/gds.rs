// -------------------------------------------------------------------------------------------------
// gds.rs: GDS library of a drawn array, via gds21
// -------------------------------------------------------------------------------------------------

use crate::draw::Layout;
use gds21::{GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};

// Fixed dates, so that two builds of one spec give equal files
fn fixed_dates() -> GdsDateTimes {
    let t = GdsDateTime { year: 126, month: 1, day: 1, hour: 0, minute: 0, second: 0 };
    GdsDateTimes { modified: t.clone(), accessed: t }
}

fn coord(v: i64) -> Result<i32, String> {
    i32::try_from(v).map_err(|_| format!("coordinate {v} nm is outside the GDS range"))
}

/// Library of one array: one structure a cell, the top last; 1 nm database unit, 1 um user unit
pub fn library(layout: &Layout) -> Result<GdsLibrary, String> {
    let mut lib = GdsLibrary::new(layout.top().name.clone());
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.dates = fixed_dates();
    for cell in &layout.cells {
        let mut s = GdsStruct::new(cell.name.clone());
        s.dates = fixed_dates();
        for (layer, r) in &cell.rects {
            let (x0, y0, x1, y1) = (coord(r.x0)?, coord(r.y0)?, coord(r.x1)?, coord(r.y1)?);
            s.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer: layer.gds,
                datatype: layer.datatype,
                xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
                ..Default::default()
            }));
        }
        for i in &cell.instances {
            s.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: i.cell.clone(),
                xy: GdsPoint::new(coord(i.x)?, coord(i.y)?),
                ..Default::default()
            }));
        }
        for l in &cell.labels {
            s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: l.text.clone(),
                layer: l.layer.gds,
                texttype: l.layer.datatype,
                xy: GdsPoint::new(coord(l.x)?, coord(l.y)?),
                ..Default::default()
            }));
        }
        lib.structs.push(s);
    }
    Ok(lib)
}

/// The library's GDS stream, in memory
pub fn bytes(layout: &Layout) -> Result<Vec<u8>, String> {
    let mut out = Vec::new();
    library(layout)?.write(&mut out).map_err(|e| format!("GDS stream: {e:?}"))?;
    Ok(out)
}
