// SVG plots of the report
use std::path::Path;

use crate::error::Result;

/// One point of an immunity curve
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct CurvePoint {
    pub width_ns: f64,
    pub height_v: f64,
    /// No flip up to the supply at this width (below the knee, or a case that never flips)
    pub holds_to_supply: bool,
}

/// One corner's immunity curve of one pin and held state, in ascending width
#[derive(Debug, Clone, PartialEq)]
pub struct Curve {
    pub corner: String,
    pub supply_v: f64,
    pub extrapolated: bool,
    pub points: Vec<CurvePoint>,
}

/// Immunity curves of one pin and held state, one for each corner
#[derive(Debug, Clone, PartialEq)]
pub struct ImmunityPlot {
    pub title: String,
    /// Run that made the figures, printed under the title
    pub run: String,
    pub curves: Vec<Curve>,
}

/// Written VIL and VIH of one pin at one corner
#[derive(Debug, Clone, PartialEq)]
pub struct CornerThresholds {
    pub corner: String,
    pub supply_v: f64,
    pub extrapolated: bool,
    pub vil_v: f64,
    pub vih_v: f64,
}

/// VIL and VIH of the pins of one cell, for each corner
#[derive(Debug, Clone, PartialEq)]
pub struct ThresholdPlot {
    pub title: String,
    pub run: String,
    /// Pin name and its figures at each corner
    pub pins: Vec<(String, Vec<CornerThresholds>)>,
}

/// Counts of values in bins [lower + k width, lower + (k + 1) width)
#[derive(Debug, Clone, PartialEq)]
pub struct Histogram {
    pub lower: f64,
    pub width: f64,
    pub counts: Vec<usize>,
}

/// Verification errors to draw as a histogram
#[derive(Debug, Clone, PartialEq)]
pub struct HistogramPlot {
    pub title: String,
    pub run: String,
    pub x_label: String,
    pub values: Vec<f64>,
    pub bin_width: f64,
    /// Range the bins cover at least, widened by whole bins to hold every value
    pub span: (f64, f64),
    /// Limits drawn as vertical lines
    pub limits: Vec<f64>,
}

/// Bin values: bin edges are whole multiples of the width, the bins cover the span and every
/// value, and a value on an edge goes into the bin above it
pub fn bin(values: &[f64], width: f64, span: (f64, f64)) -> Result<Histogram> {
    let _ = (values, width, span);
    unimplemented!()
}

pub fn immunity_svg(path: &Path, plot: &ImmunityPlot) -> Result<()> {
    let _ = (path, plot);
    unimplemented!()
}

pub fn thresholds_svg(path: &Path, plot: &ThresholdPlot) -> Result<()> {
    let _ = (path, plot);
    unimplemented!()
}

pub fn histogram_svg(path: &Path, plot: &HistogramPlot) -> Result<Histogram> {
    let _ = (path, plot);
    unimplemented!()
}
