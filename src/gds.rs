// GDS stream writer

use crate::geometry::{Cell, Rect};

// Record types with their data type in the low byte
const HEADER: u16 = 0x0002;
const BGNLIB: u16 = 0x0102;
const LIBNAME: u16 = 0x0206;
const UNITS: u16 = 0x0305;
const ENDLIB: u16 = 0x0400;
const BGNSTR: u16 = 0x0502;
const STRNAME: u16 = 0x0606;
const ENDSTR: u16 = 0x0700;
const BOUNDARY: u16 = 0x0800;
const SREF: u16 = 0x0A00;
const TEXT: u16 = 0x0C00;
const LAYER: u16 = 0x0D02;
const DATATYPE: u16 = 0x0E02;
const XY: u16 = 0x1003;
const ENDEL: u16 = 0x1100;
const SNAME: u16 = 0x1206;
const TEXTTYPE: u16 = 0x1602;
const PRESENTATION: u16 = 0x1701;
const STRING: u16 = 0x1906;
const STRANS: u16 = 0x1A01;
const MAG: u16 = 0x1B05;
const ANGLE: u16 = 0x1C05;

struct Stream {
    bytes: Vec<u8>,
}

impl Stream {
    fn record(&mut self, kind: u16, data: &[u8]) {
        let length = (data.len() + 4) as u16;
        self.bytes.extend_from_slice(&length.to_be_bytes());
        self.bytes.extend_from_slice(&kind.to_be_bytes());
        self.bytes.extend_from_slice(data);
    }

    fn empty(&mut self, kind: u16) {
        self.record(kind, &[]);
    }

    fn int2(&mut self, kind: u16, values: &[i16]) {
        let data: Vec<u8> = values.iter().flat_map(|v| v.to_be_bytes()).collect();
        self.record(kind, &data);
    }

    fn int4(&mut self, kind: u16, values: &[i32]) {
        let data: Vec<u8> = values.iter().flat_map(|v| v.to_be_bytes()).collect();
        self.record(kind, &data);
    }

    fn real8(&mut self, kind: u16, values: &[f64]) {
        let data: Vec<u8> = values.iter().flat_map(|v| real8(*v)).collect();
        self.record(kind, &data);
    }

    fn text(&mut self, kind: u16, text: &str) {
        let mut data = text.as_bytes().to_vec();
        // Strings are padded to an even length
        if !data.len().is_multiple_of(2) {
            data.push(0);
        }
        self.record(kind, &data);
    }
}

/// Encodes a GDS eight-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa.
pub fn real8(value: f64) -> [u8; 8] {
    if value == 0.0 {
        return [0; 8];
    }
    let sign = if value < 0.0 { 0x80u8 } else { 0 };
    let mut mantissa = value.abs();
    let mut exponent: i32 = 64;
    while mantissa >= 1.0 {
        mantissa /= 16.0;
        exponent += 1;
    }
    while mantissa < 1.0 / 16.0 {
        mantissa *= 16.0;
        exponent -= 1;
    }
    let bits = (mantissa * 2f64.powi(56)).round() as u64;
    let mut out = [0u8; 8];
    out[0] = sign | exponent as u8;
    out[1..].copy_from_slice(&bits.to_be_bytes()[1..]);
    out
}

/// Writes a library holding `top` and every cell it places. Units are 1 nm
/// with a user unit of 1 um, as in the kit's libraries.
pub fn write_library(library_name: &str, cells: &[&Cell]) -> Vec<u8> {
    let mut s = Stream { bytes: Vec::new() };
    // Fixed modification times keep rebuilt files identical
    let stamp: [i16; 12] = [2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0];
    s.int2(HEADER, &[600]);
    s.int2(BGNLIB, &stamp);
    s.text(LIBNAME, library_name);
    s.real8(UNITS, &[1e-3, 1e-9]);
    for cell in cells {
        write_structure(&mut s, cell, &stamp);
    }
    s.empty(ENDLIB);
    s.bytes
}

fn write_structure(s: &mut Stream, cell: &Cell, stamp: &[i16; 12]) {
    s.int2(BGNSTR, stamp);
    s.text(STRNAME, &cell.name);
    for shape in &cell.shapes {
        let (layer, datatype) = shape.layer.gds();
        boundary(s, layer, datatype, &shape.rect);
    }
    for label in &cell.labels {
        let (layer, texttype) = label.layer.gds();
        let at = label.rect.centre();
        s.empty(TEXT);
        s.int2(LAYER, &[layer as i16]);
        s.int2(TEXTTYPE, &[texttype as i16]);
        // Centred text, as the kit writes it
        s.int2(PRESENTATION, &[0x0005]);
        s.int4(XY, &[at.x as i32, at.y as i32]);
        s.text(STRING, &label.text);
        s.empty(ENDEL);
    }
    for inst in &cell.instances {
        let (reflect, angle) = inst.transform.orient.gds_strans();
        s.empty(SREF);
        s.text(SNAME, &inst.cell);
        if reflect || angle != 0.0 {
            s.int2(STRANS, &[if reflect { i16::MIN } else { 0 }]);
            s.real8(MAG, &[1.0]);
            if angle != 0.0 {
                s.real8(ANGLE, &[angle]);
            }
        }
        s.int4(XY, &[inst.transform.offset.x as i32, inst.transform.offset.y as i32]);
        s.empty(ENDEL);
    }
    s.empty(ENDSTR);
}

fn boundary(s: &mut Stream, layer: u16, datatype: u16, r: &Rect) {
    s.empty(BOUNDARY);
    s.int2(LAYER, &[layer as i16]);
    s.int2(DATATYPE, &[datatype as i16]);
    let points = [r.x0, r.y0, r.x1, r.y0, r.x1, r.y1, r.x0, r.y1, r.x0, r.y0];
    let xy: Vec<i32> = points.iter().map(|v| *v as i32).collect();
    s.int4(XY, &xy);
    s.empty(ENDEL);
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn real8_encodes_known_values() {
        assert_eq!(real8(1.0), [0x41, 0x10, 0, 0, 0, 0, 0, 0]);
        assert_eq!(real8(-1.0), [0xC1, 0x10, 0, 0, 0, 0, 0, 0]);
        assert_eq!(real8(0.0), [0; 8]);
        // 1e-3 as every GDS writer gives it
        assert_eq!(real8(1e-3), [0x3E, 0x41, 0x89, 0x37, 0x4B, 0xC6, 0xA7, 0xF0]);
    }

    #[test]
    fn records_are_even_and_framed() {
        let cell = crate::geometry::Cell::new("abc", 460, 5440, crate::geometry::CellClass::Spacer);
        let bytes = write_library("lib", &[&cell]);
        assert_eq!(&bytes[0..4], &[0x00, 0x06, 0x00, 0x02]);
        assert_eq!(&bytes[bytes.len() - 4..], &[0x00, 0x04, 0x04, 0x00]);
        let mut at = 0;
        while at < bytes.len() {
            let length = u16::from_be_bytes([bytes[at], bytes[at + 1]]) as usize;
            assert!(length >= 4 && length.is_multiple_of(2));
            at += length;
        }
        assert_eq!(at, bytes.len());
    }
}
