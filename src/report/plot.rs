// SVG plots of the report
use std::fs;
use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};

use plotters::coord::Shift;
use plotters::coord::combinators::BindKeyPoints;
use plotters::coord::ranged1d::{DefaultFormatting, KeyPointHint};
use plotters::prelude::*;
use plotters::style::text_anchor::{HPos, Pos, VPos};

use crate::error::{Error, Result};
use crate::fail;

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

/// Most bins a histogram may have, so that a garbled value cannot make a huge plot
pub const MAX_BINS: usize = 10_000;

/// A value within this fraction of a bin width from an edge counts as on the edge, so that 0.3
/// falls on an edge of bins 0.1 wide although 0.3 / 0.1 is a little below 3 in binary
pub const EDGE_TOLERANCE: f64 = 1e-9;

/// Bin values: bin edges are whole multiples of the width, the bins cover the span and every
/// value, and a value on an edge goes into the bin above it
///
/// The first bin holds span.0 and the last holds span.1, except that an upper end on an edge closes
/// the bins there, so span (-1, 1) in bins of 0.5 gives four bins from -1 to 1. The span always
/// gets at least one bin. Values outside it add whole bins below or above.
pub fn bin(values: &[f64], width: f64, span: (f64, f64)) -> Result<Histogram> {
    if values.is_empty() {
        fail!("no values to bin");
    }
    if !(width.is_finite() && width > 0.0) {
        fail!("bin width {width:?} is not a finite positive number");
    }
    if !(span.0.is_finite() && span.1.is_finite()) {
        fail!("span {:?} to {:?} is not finite", span.0, span.1);
    }
    if span.0 > span.1 {
        fail!("span {:?} to {:?} is reversed", span.0, span.1);
    }
    if let Some((index, value)) = values.iter().enumerate().find(|(_, v)| !v.is_finite()) {
        fail!("value {} of {} is {value:?}", index + 1, values.len());
    }

    // Find the bins of the span and of the extreme values
    let least = values.iter().copied().fold(f64::INFINITY, f64::min);
    let greatest = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let span_first = bin_index(span.0, width);
    let span_last = if on_edge(span.1, width) { bin_index(span.1, width) - 1.0 } else { bin_index(span.1, width) };
    let first = span_first.min(bin_index(least, width));
    let last = span_last.max(span_first).max(bin_index(greatest, width));
    let bins = last - first + 1.0;
    if bins.is_nan() || bins > MAX_BINS as f64 {
        fail!("values from {least:?} to {greatest:?} with span {:?} to {:?} need more than {MAX_BINS} bins of {width:?}", span.0, span.1);
    }

    // Count the values
    let mut counts = vec![0; bins as usize];
    for &value in values {
        let index = ((bin_index(value, width) - first) as usize).min(counts.len() - 1);
        counts[index] += 1;
    }
    Ok(Histogram { lower: first * width, width, counts })
}

fn bin_index(value: f64, width: f64) -> f64 {
    let ratio = value / width;
    if (ratio - ratio.round()).abs() <= EDGE_TOLERANCE { ratio.round() } else { ratio.floor() }
}

fn on_edge(value: f64, width: f64) -> bool {
    let ratio = value / width;
    (ratio - ratio.round()).abs() <= EDGE_TOLERANCE
}

type Drawn = std::result::Result<(), Box<dyn std::error::Error>>;
type Area<'a> = DrawingArea<SVGBackend<'a>, Shift>;

const FONT: &str = "sans-serif";
const DASH: i32 = 6;
const GAP: i32 = 4;

/// Draw curves of glitch height against width at every corner
pub fn immunity_svg(path: &Path, plot: &ImmunityPlot) -> Result<()> {
    let context = |problem: String| Error(format!("immunity plot {:?} ({}): {problem}", plot.title, path.display()));

    // Check the curves
    if plot.curves.is_empty() {
        return Err(context("no curves".into()));
    }
    for curve in &plot.curves {
        let name = &curve.corner;
        if curve.points.is_empty() {
            return Err(context(format!("corner {name} has no points")));
        }
        if !(curve.supply_v.is_finite() && curve.supply_v > 0.0) {
            return Err(context(format!("corner {name} has supply {} V", curve.supply_v)));
        }
        for point in &curve.points {
            if !(point.width_ns.is_finite() && point.width_ns > 0.0) {
                return Err(context(format!("corner {name} has width {} ns", point.width_ns)));
            }
            if !point.height_v.is_finite() {
                return Err(context(format!("corner {name} has height {} V at {} ns", point.height_v, point.width_ns)));
            }
        }
        if let Some(pair) = curve.points.windows(2).find(|pair| pair[1].width_ns <= pair[0].width_ns) {
            return Err(context(format!(
                "corner {name} has widths out of ascending order ({} ns then {} ns)",
                pair[0].width_ns, pair[1].width_ns
            )));
        }
    }

    // Set the axis ranges
    let points = || plot.curves.iter().flat_map(|c| &c.points);
    let narrowest = points().map(|p| p.width_ns).fold(f64::INFINITY, f64::min);
    let widest = points().map(|p| p.width_ns).fold(f64::NEG_INFINITY, f64::max);
    let highest_supply = plot.curves.iter().map(|c| c.supply_v).fold(0.0, f64::max);
    let flips = || points().filter(|p| !p.holds_to_supply);
    let highest_point = flips().map(|p| p.height_v).fold(0.0, f64::max);
    let lowest_point = flips().map(|p| p.height_v).fold(0.0, f64::min);
    let x_range = width_range(narrowest, widest);
    let y_top = 1.08 * highest_supply.max(highest_point);
    let (major, minor) = log_ticks(x_range.start, x_range.end);
    let holds = points().any(|p| p.holds_to_supply);
    let mut palette = Palette::default();
    let colours: Vec<RGBColor> = plot.curves.iter().map(|c| palette.colour(&c.corner)).collect();
    let labels: Vec<String> = plot.curves.iter().map(|c| corner_label(&c.corner, c.supply_v, c.extrapolated)).collect();
    let legend_width = legend_width(labels.iter().map(String::as_str));

    // Interleave the dashes of corners that share a supply, so that one does not hide the other
    let dashed: Vec<bool> = plot.curves.iter().map(|c| c.points.iter().any(|p| p.holds_to_supply)).collect();
    let same_supply = |a: usize, b: usize| dashed[b] && plot.curves[a].supply_v == plot.curves[b].supply_v;
    let slots: Vec<(i32, i32)> = (0..plot.curves.len())
        .map(|i| {
            (
                (0..i).filter(|&j| same_supply(i, j)).count() as i32,
                (0..plot.curves.len()).filter(|&j| same_supply(i, j)).count().max(1) as i32,
            )
        })
        .collect();

    let svg = render((720 + legend_width, 640), |root| {
        let body = header(root, &plot.title, &plot.run)?;
        let (body, footer) = body.split_vertically(body.dim_in_pixel().1 - 24);
        let mut chart =
            ChartBuilder::on(&body).margin(12).margin_right(legend_width).x_label_area_size(44).y_label_area_size(60).build_cartesian_2d(
                x_range.clone().log_scale().with_key_points(major.clone()).with_light_points(minor.clone()),
                1.08 * lowest_point..y_top,
            )?;
        chart
            .configure_mesh()
            .x_desc("glitch width (ns)")
            .y_desc("glitch height (V)")
            .x_label_formatter(&|width| tick_label(*width))
            .y_label_formatter(&|height| format!("{height:.1}"))
            .axis_desc_style((FONT, 16))
            .label_style((FONT, 13))
            .light_line_style(BLACK.mix(0.05))
            .bold_line_style(BLACK.mix(0.15))
            .draw()?;

        let anchor = chart.backend_coord(&(x_range.start, 0.0)).0;
        for (index, (curve, &colour)) in plot.curves.iter().zip(&colours).enumerate() {
            let supply = curve.supply_v;

            // Draw the supply
            chart.draw_series(LineSeries::new([(x_range.start, supply), (x_range.end, supply)], colour.mix(0.35).stroke_width(1)))?;

            // Join neighbouring flips
            for run in curve.points.split(|p| p.holds_to_supply).filter(|run| !run.is_empty()) {
                chart.draw_series(LineSeries::new(run.iter().map(|p| (p.width_ns, p.height_v)), colour.stroke_width(2)))?;
                chart.draw_series(run.iter().map(|p| Circle::new((p.width_ns, p.height_v), 3, colour.filled())))?;
            }

            // Dash every interval with an end that holds
            let (slot, share) = slots[index];
            for pair in curve.points.windows(2).filter(|pair| pair[0].holds_to_supply || pair[1].holds_to_supply) {
                let (start, y) = chart.backend_coord(&(pair[0].width_ns, supply));
                let end = chart.backend_coord(&(pair[1].width_ns, supply)).0;
                for (from, to) in dash_spans(start, end, anchor + slot * (DASH + GAP), share * (DASH + GAP)) {
                    root.draw(&PathElement::new([(from, y), (to, y)], colour.stroke_width(2)))?;
                }
            }

            // Mark a lone point that holds
            if let [point] = curve.points.as_slice()
                && point.holds_to_supply
            {
                chart.draw_series([Circle::new((point.width_ns, supply), 4, colour.stroke_width(2))])?;
            }
        }

        let entries: Vec<(&str, Key)> = labels.iter().zip(&colours).map(|(label, &colour)| (label.as_str(), Key::Line(colour))).collect();
        legend(root, chart.backend_coord(&(x_range.end, y_top)), &entries)?;

        // Explain the line styles
        let key = TextStyle::from((FONT, 13)).pos(Pos::new(HPos::Left, VPos::Center));
        footer.draw_text("thin lines: supply of each corner", &key, (76, 10))?;
        if holds {
            footer.draw_text("dashed: no flip up to the supply", &key, (340, 10))?;
        }
        Ok(())
    })
    .map_err(|e| context(e.to_string()))?;
    write_through_temporary(path, &svg)
}

/// Draw the VIL and VIH of every pin and corner against the supply
pub fn thresholds_svg(path: &Path, plot: &ThresholdPlot) -> Result<()> {
    let context = |problem: String| Error(format!("threshold plot {:?} ({}): {problem}", plot.title, path.display()));

    // Check the figures
    if plot.pins.is_empty() {
        return Err(context("no pins".into()));
    }
    for (pin, corners) in &plot.pins {
        if corners.is_empty() {
            return Err(context(format!("pin {pin} has no corners")));
        }
        for corner in corners {
            let figures = [("supply", corner.supply_v), ("VIL", corner.vil_v), ("VIH", corner.vih_v)];
            if let Some((what, value)) = figures.iter().find(|(_, value)| !value.is_finite()) {
                return Err(context(format!("pin {pin} at corner {} has {what} {value} V", corner.corner)));
            }
        }
    }

    // Lay out the columns and ranges
    let all = || plot.pins.iter().flat_map(|(_, corners)| corners);
    let columns: usize = plot.pins.iter().map(|(_, corners)| corners.len()).sum();
    let top = all().flat_map(|c| [c.supply_v, c.vil_v, c.vih_v]).fold(0.0, f64::max);
    let bottom = all().flat_map(|c| [c.vil_v, c.vih_v]).fold(0.0, f64::min);
    let y_range = 1.08 * bottom..1.08 * top.max(f64::MIN_POSITIVE);
    let x_range = -0.5..plot.pins.len() as f64 - 0.5;
    let mut palette = Palette::default();
    let mut labels: Vec<(String, RGBColor)> = Vec::new();
    let mut corners_seen: Vec<&str> = Vec::new();
    for corner in all() {
        if !corners_seen.contains(&corner.corner.as_str()) {
            corners_seen.push(&corner.corner);
            labels.push((corner_label(&corner.corner, corner.supply_v, corner.extrapolated), palette.colour(&corner.corner)));
        }
    }
    let legend_width = legend_width(labels.iter().map(|(label, _)| label.as_str()));
    let width = (120 + 56 * columns as u32).clamp(600, 4000) + legend_width;

    let svg = render((width, 640), |root| {
        let body = header(root, &plot.title, &plot.run)?;
        let (body, footer) = body.split_vertically(body.dim_in_pixel().1 - 24);
        let mut chart = ChartBuilder::on(&body)
            .margin(12)
            .margin_right(legend_width)
            .x_label_area_size(44)
            .y_label_area_size(60)
            .build_cartesian_2d(PinAxis { range: x_range.clone(), pins: plot.pins.len() }, y_range.clone())?;
        let pin_name = |x: &f64| {
            let index = x.round();
            if index >= 0.0 { plot.pins.get(index as usize).map(|(pin, _)| pin.clone()).unwrap_or_default() } else { String::new() }
        };
        chart
            .configure_mesh()
            .disable_x_mesh()
            .x_desc("pin")
            .y_desc("input level (V)")
            .x_label_formatter(&pin_name)
            .y_label_formatter(&|level| format!("{level:.1}"))
            .axis_desc_style((FONT, 16))
            .label_style((FONT, 14))
            .light_line_style(BLACK.mix(0.05))
            .bold_line_style(BLACK.mix(0.15))
            .draw()?;

        for (index, (_, corners)) in plot.pins.iter().enumerate() {
            let step = (0.8 / corners.len() as f64).min(0.16);
            for (slot, corner) in corners.iter().enumerate() {
                let x = index as f64 + (slot as f64 - (corners.len() - 1) as f64 / 2.0) * step;
                let colour = palette.colour(&corner.corner);
                let tick = step * 0.3;

                // Draw the margins and the supply tick
                chart.draw_series(LineSeries::new([(x, corner.vil_v), (x, corner.vih_v)], colour.mix(0.5).stroke_width(1)))?;
                chart.draw_series(LineSeries::new([(x, 0.0), (x, corner.vil_v)], colour.mix(0.3).stroke_width(7)))?;
                chart.draw_series(LineSeries::new([(x, corner.vih_v), (x, corner.supply_v)], colour.mix(0.3).stroke_width(7)))?;
                chart.draw_series(LineSeries::new([(x - tick, corner.supply_v), (x + tick, corner.supply_v)], colour.stroke_width(2)))?;

                // Mark VIL and VIH
                chart.draw_series([Circle::new((x, corner.vil_v), 5, colour.filled())])?;
                chart.draw_series([TriangleMarker::new((x, corner.vih_v), 6, colour.filled())])?;
            }
        }

        let mut entries: Vec<(&str, Key)> = labels.iter().map(|(label, colour)| (label.as_str(), Key::Block(*colour))).collect();
        entries.extend([("VIL", Key::Dot), ("VIH", Key::Triangle)]);
        legend(root, chart.backend_coord(&(x_range.end, y_range.end)), &entries)?;

        // Explain the bars
        let key = TextStyle::from((FONT, 13)).pos(Pos::new(HPos::Left, VPos::Center));
        footer.draw_text("thick bars: margins from 0 to VIL and from VIH to the supply", &key, (76, 10))?;
        footer.draw_text("tick: supply", &key, (520, 10))?;
        Ok(())
    })
    .map_err(|e| context(e.to_string()))?;
    write_through_temporary(path, &svg)
}

/// Draw a histogram of the values with the limits, and return its bins
pub fn histogram_svg(path: &Path, plot: &HistogramPlot) -> Result<Histogram> {
    let context = |problem: String| Error(format!("histogram {:?} ({}): {problem}", plot.title, path.display()));

    // Bin and check
    if plot.values.is_empty() {
        return Err(context("no values".into()));
    }
    if let Some(limit) = plot.limits.iter().find(|l| !l.is_finite()) {
        return Err(context(format!("limit {limit}")));
    }
    let histogram = bin(&plot.values, plot.bin_width, plot.span).map_err(|e| context(e.0))?;
    let outside = outside_limits(&plot.values, &plot.limits);

    // Set the axis ranges
    let upper = histogram.lower + histogram.counts.len() as f64 * histogram.width;
    let least = plot.limits.iter().copied().fold(histogram.lower, f64::min);
    let greatest = plot.limits.iter().copied().fold(upper, f64::max);
    let pad = 0.03 * (greatest - least);
    let x_range = least - pad..greatest + pad;
    let most = histogram.counts.iter().copied().max().unwrap_or(0) as u32;
    let y_top = (most + 1).max((f64::from(most) * 1.18).ceil() as u32) as i32;
    let mut summary = format!("{} values", plot.values.len());
    match (outside, plot.limits.len()) {
        (Some(outside), 1) => summary.push_str(&format!(", {outside} beyond the limit")),
        (Some(outside), _) => summary.push_str(&format!(", {outside} outside the limits")),
        (None, _) => {}
    }

    let svg = render((960, 600), |root| {
        let body = header(root, &plot.title, &plot.run)?;
        let mut chart =
            ChartBuilder::on(&body).margin(12).x_label_area_size(44).y_label_area_size(60).build_cartesian_2d(x_range.clone(), 0..y_top)?;
        chart
            .configure_mesh()
            .disable_x_mesh()
            .x_desc(plot.x_label.as_str())
            .y_desc("count")
            .axis_desc_style((FONT, 16))
            .label_style((FONT, 13))
            .light_line_style(BLACK.mix(0.05))
            .bold_line_style(BLACK.mix(0.15))
            .draw()?;

        // Draw the bars
        let bar = RGBColor(70, 110, 170);
        let edges = |k: usize| (histogram.lower + k as f64 * histogram.width, histogram.lower + (k + 1) as f64 * histogram.width);
        let filled = histogram.counts.iter().enumerate().filter(|(_, count)| **count > 0);
        chart.draw_series(
            filled.clone().map(|(k, &count)| Rectangle::new([(edges(k).0, 0), (edges(k).1, count as i32)], bar.mix(0.6).filled())),
        )?;
        chart.draw_series(filled.map(|(k, &count)| Rectangle::new([(edges(k).0, 0), (edges(k).1, count as i32)], bar.stroke_width(1))))?;

        // Draw the limits and the counts
        for &limit in &plot.limits {
            chart.draw_series(DashedLineSeries::new([(limit, 0), (limit, y_top)], DASH as u32, GAP as u32, RED.stroke_width(2)))?;
            chart.draw_series([
                EmptyElement::at((limit, y_top)) + Text::new(format!("{limit}"), (4, 4), TextStyle::from((FONT, 13)).color(&RED))
            ])?;
        }

        chart.draw_series([EmptyElement::at((x_range.end, y_top))
            + Text::new(summary.clone(), (-8, 22), TextStyle::from((FONT, 14)).pos(Pos::new(HPos::Right, VPos::Top)))])?;
        Ok(())
    })
    .map_err(|e| context(e.to_string()))?;
    write_through_temporary(path, &svg)?;
    Ok(histogram)
}

/// Count the values strictly beyond the outermost limits. A lone limit bounds only the side away
/// from zero, as a one-sided error limit does.
fn outside_limits(values: &[f64], limits: &[f64]) -> Option<usize> {
    let (low, high) = match limits {
        [] => return None,
        [limit] if *limit >= 0.0 => (f64::NEG_INFINITY, *limit),
        [limit] => (*limit, f64::INFINITY),
        _ => (limits.iter().copied().fold(f64::INFINITY, f64::min), limits.iter().copied().fold(f64::NEG_INFINITY, f64::max)),
    };
    Some(values.iter().filter(|&&v| v < low || v > high).count())
}

/// Linear pin axis with a key point at the centre of every pin
struct PinAxis {
    range: std::ops::Range<f64>,
    pins: usize,
}

impl Ranged for PinAxis {
    type FormatOption = DefaultFormatting;
    type ValueType = f64;

    fn map(&self, value: &f64, limit: (i32, i32)) -> i32 {
        let fraction = (value - self.range.start) / (self.range.end - self.range.start);
        limit.0 + (fraction * f64::from(limit.1 - limit.0)).round() as i32
    }

    fn key_points<Hint: KeyPointHint>(&self, hint: Hint) -> Vec<f64> {
        if hint.weight().allow_light_points() { Vec::new() } else { (0..self.pins).map(|pin| pin as f64).collect() }
    }

    fn range(&self) -> std::ops::Range<f64> {
        self.range.clone()
    }
}

/// Pixel spans of the dashes between two pixels, in a pattern of the given period that starts at
/// the anchor
fn dash_spans(start: i32, end: i32, anchor: i32, period: i32) -> Vec<(i32, i32)> {
    let mut spans = Vec::new();
    let mut from = anchor + (start - anchor).div_euclid(period) * period;
    while from < end {
        let (a, b) = (from.max(start), (from + DASH).min(end));
        if a < b {
            spans.push((a, b));
        }
        from += period;
    }
    spans
}

fn legend_width<'a>(labels: impl IntoIterator<Item = &'a str>) -> u32 {
    70 + 8 * labels.into_iter().map(|label| label.chars().count() as u32).max().unwrap_or(0)
}

enum Key {
    Line(RGBColor),
    Block(RGBColor),
    Dot,
    Triangle,
}

/// Draw the legend to the right of the plotting area, whose top right corner is given
fn legend(root: &Area, (right, top): (i32, i32), entries: &[(&str, Key)]) -> Drawn {
    const ROW: i32 = 20;
    let x = right + 16;
    let width = legend_width(entries.iter().map(|(label, _)| *label)) as i32 - 28;
    let height = ROW * entries.len() as i32 + 10;
    root.draw(&Rectangle::new([(x, top), (x + width, top + height)], WHITE.filled()))?;
    root.draw(&Rectangle::new([(x, top), (x + width, top + height)], BLACK.mix(0.4)))?;
    let text = TextStyle::from((FONT, 14)).pos(Pos::new(HPos::Left, VPos::Center));
    for (row, (label, key)) in entries.iter().enumerate() {
        let y = top + 15 + ROW * row as i32;
        match key {
            Key::Line(colour) => root.draw(&PathElement::new([(x + 10, y), (x + 34, y)], colour.stroke_width(2)))?,
            Key::Block(colour) => root.draw(&Rectangle::new([(x + 12, y - 5), (x + 32, y + 5)], colour.mix(0.6).filled()))?,
            Key::Dot => root.draw(&Circle::new((x + 22, y), 5, BLACK.filled()))?,
            Key::Triangle => root.draw(&TriangleMarker::new((x + 22, y), 6, BLACK.filled()))?,
        }
        root.draw_text(label, &text, (x + 44, y))?;
    }
    Ok(())
}

fn render(size: (u32, u32), draw: impl FnOnce(&Area) -> Drawn) -> std::result::Result<String, Box<dyn std::error::Error>> {
    let mut text = String::new();
    {
        let root = SVGBackend::with_string(&mut text, size).into_drawing_area();
        root.fill(&WHITE)?;
        draw(&root)?;
        root.present()?;
    }
    Ok(text)
}

/// Draw the title and run, and return the area below them
fn header<'a>(root: &Area<'a>, title: &str, run: &str) -> std::result::Result<Area<'a>, Box<dyn std::error::Error>> {
    let centre = root.dim_in_pixel().0 as i32 / 2;
    root.draw_text(title, &TextStyle::from((FONT, 22)).pos(Pos::new(HPos::Center, VPos::Top)), (centre, 10))?;
    root.draw_text(run, &TextStyle::from((FONT, 14)).color(&BLACK.mix(0.7)).pos(Pos::new(HPos::Center, VPos::Top)), (centre, 38))?;
    Ok(root.split_vertically(60).1)
}

fn corner_label(corner: &str, supply: f64, extrapolated: bool) -> String {
    if extrapolated { format!("{corner} (extrapolated), {supply:.2} V") } else { format!("{corner}, {supply:.2} V") }
}

/// Pad the widths by a factor of 1.3 each side, and widen the range to a factor of at least 4 so
/// that it holds at least two labelled ticks
fn width_range(narrowest: f64, widest: f64) -> std::ops::Range<f64> {
    let (low, high) = (narrowest / 1.3, widest * 1.3);
    let stretch = (4.0 * low / high).sqrt().max(1.0);
    low / stretch..high * stretch
}

/// Label the 1, 2 and 5 of every decade, or every whole step when fewer than two of those fall in
/// the range, and draw light lines at every whole step
fn log_ticks(low: f64, high: f64) -> (Vec<f64>, Vec<f64>) {
    let (mut major, mut minor) = (Vec::new(), Vec::new());
    for exponent in low.log10().floor() as i32..=high.log10().ceil() as i32 {
        for step in 1..10 {
            let value = f64::from(step) * 10f64.powi(exponent);
            if value < low || value > high {
                continue;
            }
            if matches!(step, 1 | 2 | 5) {
                major.push(value);
            } else {
                minor.push(value);
            }
        }
    }
    minor.extend(&major);
    minor.sort_by(f64::total_cmp);
    if major.len() < 2 {
        major = minor.clone();
    }
    (major, minor)
}

fn tick_label(value: f64) -> String {
    let digits = (-value.log10().floor()).max(0.0) as usize;
    format!("{value:.digits$}")
}

/// Colours of the usual corners, then a palette for the others in order of first use
#[derive(Default)]
struct Palette {
    others: Vec<String>,
}

impl Palette {
    const OTHERS: [RGBColor; 6] = [
        RGBColor(148, 103, 189),
        RGBColor(140, 86, 75),
        RGBColor(227, 119, 194),
        RGBColor(127, 127, 127),
        RGBColor(188, 189, 34),
        RGBColor(23, 190, 207),
    ];

    fn colour(&mut self, corner: &str) -> RGBColor {
        match corner.to_ascii_lowercase().as_str() {
            "nominal" => RGBColor(0, 0, 0),
            "slow" => RGBColor(31, 119, 180),
            "typical" => RGBColor(44, 160, 44),
            "fast" => RGBColor(214, 39, 40),
            "burnin" => RGBColor(255, 127, 14),
            _ => {
                let index = match self.others.iter().position(|name| name == corner) {
                    Some(index) => index,
                    None => {
                        self.others.push(corner.to_string());
                        self.others.len() - 1
                    }
                };
                Self::OTHERS[index % Self::OTHERS.len()]
            }
        }
    }
}

/// Write the text beside the path and rename it into place, so that a failed write never leaves
/// a partial file at the path
fn write_through_temporary(path: &Path, text: &str) -> Result<()> {
    static COUNT: AtomicUsize = AtomicUsize::new(0);
    let Some(name) = path.file_name() else {
        fail!("{}: no file name", path.display());
    };
    if let Some(folder) = path.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        fs::create_dir_all(folder).map_err(|e| Error(format!("{}: {e}", path.display())))?;
    }
    let count = COUNT.fetch_add(1, Ordering::Relaxed);
    let temporary = path.with_file_name(format!(".{}.{}-{count}.tmp", name.to_string_lossy(), std::process::id()));
    let written = fs::write(&temporary, text).and_then(|()| fs::rename(&temporary, path));
    if let Err(e) = written {
        let _ = fs::remove_file(&temporary);
        fail!("{}: {e}", path.display());
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::error::expect_error;

    /// Count the dashes in one colour, as straight two-point polylines no longer than a dash
    fn dashes(svg: &str, colour: &str) -> usize {
        svg.lines()
            .filter(|line| line.starts_with("<polyline") && line.contains(&format!("stroke=\"{colour}\" stroke-width=\"2\"")))
            .filter_map(|line| line.split("points=\"").nth(1)?.split('"').next())
            .filter(|points| {
                let pairs: Vec<(i32, i32)> = points
                    .split_whitespace()
                    .filter_map(|pair| pair.split_once(',').map(|(x, y)| (x.parse().unwrap(), y.parse().unwrap())))
                    .collect();
                matches!(pairs.as_slice(), [a, b] if (a.0 == b.0 || a.1 == b.1) && (b.0 - a.0).abs() + (b.1 - a.1).abs() <= DASH)
            })
            .count()
    }

    fn leftovers(folder: &Path) -> Vec<String> {
        fs::read_dir(folder)
            .unwrap()
            .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
            .filter(|name| name.ends_with(".tmp"))
            .collect()
    }

    fn point(width_ns: f64, height_v: f64) -> CurvePoint {
        CurvePoint { width_ns, height_v, holds_to_supply: false }
    }

    fn held(width_ns: f64, supply_v: f64) -> CurvePoint {
        CurvePoint { width_ns, height_v: supply_v, holds_to_supply: true }
    }

    fn curve(corner: &str, supply_v: f64, points: Vec<CurvePoint>) -> Curve {
        Curve { corner: corner.into(), supply_v, extrapolated: corner == "burnin", points }
    }

    fn immunity_plot() -> ImmunityPlot {
        let flips = |supply: f64| vec![held(0.06, supply), point(0.12, 0.95 * supply), point(0.5, 0.6 * supply), point(2.0, 0.5 * supply)];
        ImmunityPlot {
            title: "sg13g2_dfrbp_1 CLK held clk0_q0".into(),
            run: "run 84b0a180ce45".into(),
            curves: vec![
                curve("nominal", 1.2, flips(1.2)),
                curve("slow", 1.08, flips(1.08)),
                curve("typical", 1.08, vec![point(0.06, 1.07), point(0.12, 1.0), point(0.5, 0.62), point(2.0, 0.55)]),
                curve("fast", 1.32, vec![held(0.06, 1.32), held(0.12, 1.32), held(0.5, 1.32), held(2.0, 1.32)]),
                curve("burnin", 1.8, flips(1.8)),
                curve("ss_hot", 1.0, flips(1.0)),
            ],
        }
    }

    fn threshold_plot() -> ThresholdPlot {
        let corner = |name: &str, supply_v: f64| CornerThresholds {
            corner: name.into(),
            supply_v,
            extrapolated: name == "burnin",
            vil_v: 0.44 * supply_v,
            vih_v: 0.56 * supply_v,
        };
        let corners =
            vec![corner("nominal", 1.2), corner("slow", 1.08), corner("typical", 1.08), corner("fast", 1.32), corner("burnin", 1.8)];
        ThresholdPlot {
            title: "sg13g2_dfrbp_1 input levels".into(),
            run: "run 84b0a180ce45".into(),
            pins: vec![("CLK".into(), corners.clone()), ("RESET_B".into(), corners)],
        }
    }

    // Hand count of 11 values in bins of 0.5 over span (-1, 1): [-1.5, -1) holds -1.3; [-1, -0.5)
    // holds -1.0; [-0.5, 0) holds -0.5 and -0.25; [0, 0.5) holds 0.0, 0.1 and 0.3; [0.5, 1) holds
    // 0.5, 0.7 and 0.99; [1, 1.5) holds 1.2. Counts 1, 1, 2, 3, 3, 1 from -1.5.
    #[test]
    fn bin_hand_count() {
        let values = [-1.3, -1.0, -0.5, -0.25, 0.0, 0.1, 0.3, 0.5, 0.7, 0.99, 1.2];
        let histogram = bin(&values, 0.5, (-1.0, 1.0)).unwrap();
        assert_eq!(histogram, Histogram { lower: -1.5, width: 0.5, counts: vec![1, 1, 2, 3, 3, 1] });
    }

    #[test]
    fn bin_edges() {
        eprintln!("binning values on and just below an edge");
        let counts = |value: f64| bin(&[value], 0.5, (0.0, 1.0)).unwrap().counts;
        assert_eq!(counts(0.5), [0, 1]);
        assert_eq!(counts(0.5 - 0.25e-9), [0, 1]);
        assert_eq!(counts(0.5 - 1e-9), [1, 0]);
        assert_eq!(counts(f64::from_bits(0.5f64.to_bits() - 1)), [0, 1]);

        // Check that a decimal width puts 0.3 on an edge although 0.3 / 0.1 is below 3
        let histogram = bin(&[0.3], 0.1, (0.0, 0.3)).unwrap();
        assert_eq!((histogram.lower, histogram.counts), (0.0, vec![0, 0, 0, 1]));
        assert_eq!(bin(&[0.29], 0.1, (0.0, 0.3)).unwrap().counts, [0, 0, 1]);
    }

    #[test]
    fn bin_span_widening() {
        eprintln!("widening the span of (-1, 1) in bins of 0.5");
        let bins = |value: f64| {
            let histogram = bin(&[value], 0.5, (-1.0, 1.0)).unwrap();
            (histogram.lower, histogram.counts.len())
        };
        assert_eq!(bins(0.0), (-1.0, 4));
        assert_eq!(bins(1.0 - 1e-9), (-1.0, 4));
        assert_eq!(bins(1.0), (-1.0, 5));
        assert_eq!(bins(1.49), (-1.0, 5));
        assert_eq!(bins(1.5), (-1.0, 6));
        assert_eq!(bins(-1.0), (-1.0, 4));
        assert_eq!(bins(-1.0 - 1e-9), (-1.5, 5));

        // Check span ends off an edge, and spans of one point
        assert_eq!(bin(&[0.0], 0.5, (-0.9, 0.9)).unwrap().counts.len(), 4);
        assert_eq!(bin(&[0.3], 0.5, (0.25, 0.25)).unwrap(), Histogram { lower: 0.0, width: 0.5, counts: vec![1] });
        assert_eq!(bin(&[0.5], 0.5, (0.5, 0.5)).unwrap(), Histogram { lower: 0.5, width: 0.5, counts: vec![1] });
    }

    #[test]
    fn bin_cap() {
        eprintln!("binning up to and just past {MAX_BINS} bins");
        assert_eq!(bin(&[5.0], 1.0, (0.0, 10_000.0)).unwrap().counts.len(), MAX_BINS);
        assert_eq!(bin(&[9_999.9], 1.0, (0.0, 10_000.0)).unwrap().counts.len(), MAX_BINS);
        expect_error(&bin(&[10_000.0], 1.0, (0.0, 10_000.0)), &["values from 10000.0 to 10000.0", "more than 10000 bins"]);
        expect_error(&bin(&[-0.5, 3.0], 1.0, (0.0, 10_000.0)), &["values from -0.5 to 3.0", "more than 10000 bins"]);
        expect_error(&bin(&[1e300], 1e-10, (0.0, 1.0)), &["1e300", "more than 10000 bins"]);
    }

    #[test]
    fn bin_ignores_order() {
        let forward = bin(&[3.2, -2.7, 0.4], 1.0, (0.0, 1.0)).unwrap();
        let backward = bin(&[0.4, -2.7, 3.2], 1.0, (0.0, 1.0)).unwrap();
        assert_eq!(forward, backward);
        assert_eq!(forward, Histogram { lower: -3.0, width: 1.0, counts: vec![1, 0, 0, 1, 0, 0, 1] });
        assert_eq!(bin(&[-2.7, 3.2], 1.0, (0.0, 1.0)).unwrap(), bin(&[3.2, -2.7], 1.0, (0.0, 1.0)).unwrap());
    }

    #[test]
    fn bin_refuses_garbled_input() {
        let span = (-1.0, 1.0);
        expect_error(&bin(&[], 0.5, span), &["no values"]);
        expect_error(&bin(&[0.0, f64::NAN], 0.5, span), &["value 2 of 2 is NaN"]);
        expect_error(&bin(&[f64::INFINITY], 0.5, span), &["value 1 of 1 is inf"]);
        expect_error(&bin(&[f64::NEG_INFINITY], 0.5, span), &["is -inf"]);
        expect_error(&bin(&[0.0], 0.0, span), &["bin width 0.0"]);
        expect_error(&bin(&[0.0], -0.5, span), &["bin width -0.5"]);
        expect_error(&bin(&[0.0], f64::NAN, span), &["bin width NaN"]);
        expect_error(&bin(&[0.0], f64::INFINITY, span), &["bin width inf"]);
        expect_error(&bin(&[0.0], 0.5, (1.0, -1.0)), &["span 1.0 to -1.0 is reversed"]);
        expect_error(&bin(&[0.0], 0.5, (f64::NAN, 1.0)), &["span NaN to 1.0 is not finite"]);
        expect_error(&bin(&[0.0], 0.5, (-1.0, f64::INFINITY)), &["not finite"]);
    }

    #[test]
    fn dash_spans_follow_the_anchor() {
        assert_eq!(dash_spans(0, 25, 0, 10), [(0, 6), (10, 16), (20, 25)]);
        assert_eq!(dash_spans(3, 25, 0, 10), [(3, 6), (10, 16), (20, 25)]);
        assert_eq!(dash_spans(3, 25, 5, 10), [(5, 11), (15, 21)]);
        assert_eq!(dash_spans(7, 9, 0, 10), []);
    }

    #[test]
    fn log_ticks_label_at_least_two_widths() {
        let (major, _) = log_ticks(0.04, 2.6);
        assert_eq!(major.iter().map(|&w| tick_label(w)).collect::<Vec<_>>(), ["0.05", "0.1", "0.2", "0.5", "1", "2"]);
        for (narrowest, widest) in [(1.1, 1.5), (5.01, 5.02), (0.093, 0.095)] {
            let range = width_range(narrowest, widest);
            let (major, _) = log_ticks(range.start, range.end);
            eprintln!("  widths {narrowest} to {widest} ns: labels at {major:?}");
            assert!(major.len() >= 2 && range.start < narrowest && range.end > widest);
        }
    }

    #[test]
    fn immunity_svg_draws_every_corner() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("plots").join("immunity.svg");
        let plot = immunity_plot();
        immunity_svg(&path, &plot).unwrap();
        let svg = fs::read_to_string(&path).unwrap();
        eprintln!("  wrote {} ({} bytes)", path.display(), svg.len());

        for text in [&plot.title, &plot.run, "nominal, 1.20 V", "slow, 1.08 V", "typical, 1.08 V", "fast, 1.32 V", "ss_hot, 1.00 V"] {
            assert!(svg.contains(text), "{text:?} missing");
        }
        assert!(svg.contains("burnin (extrapolated), 1.80 V"));
        assert!(svg.contains("dashed: no flip up to the supply"));
        assert!(svg.contains("\n0.1\n") && svg.contains("\n1\n"), "log axis labels missing");

        // Check for dashes where an end holds, and none for a curve that always flips
        assert!(dashes(&svg, "#000000") >= 3, "nominal has no dashed interval");
        assert!(dashes(&svg, "#D62728") >= 20, "fast, which never flips, is not dashed across");
        assert_eq!(dashes(&svg, "#2CA02C"), 0, "typical always flips");
        assert!(leftovers(path.parent().unwrap()).is_empty());
    }

    #[test]
    fn immunity_svg_refuses_bad_curves() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("immunity.svg");
        let plot = immunity_plot();
        let with = |change: &dyn Fn(&mut ImmunityPlot)| {
            let mut changed = plot.clone();
            change(&mut changed);
            changed
        };
        let path_text = path.display().to_string();

        expect_error(
            &immunity_svg(&path, &with(&|p| p.curves[1].points.swap(1, 2))),
            &[&plot.title, &path_text, "corner slow", "0.5 ns then 0.12 ns"],
        );
        expect_error(&immunity_svg(&path, &with(&|p| p.curves[0].points[2].width_ns = 0.12)), &["ascending"]);
        expect_error(&immunity_svg(&path, &with(&|p| p.curves.clear())), &["no curves"]);
        expect_error(&immunity_svg(&path, &with(&|p| p.curves[2].points.clear())), &["corner typical has no points"]);
        expect_error(&immunity_svg(&path, &with(&|p| p.curves[0].points[0].width_ns = 0.0)), &["width 0 ns"]);
        expect_error(&immunity_svg(&path, &with(&|p| p.curves[0].points[0].width_ns = f64::NAN)), &["width NaN ns"]);
        expect_error(
            &immunity_svg(&path, &with(&|p| p.curves[3].points[1].height_v = f64::NAN)),
            &["corner fast has height NaN V at 0.12 ns"],
        );
        assert!(!path.exists());
    }

    #[test]
    fn thresholds_svg_draws_every_pin_and_corner() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("thresholds.svg");
        let plot = threshold_plot();
        thresholds_svg(&path, &plot).unwrap();
        let svg = fs::read_to_string(&path).unwrap();
        eprintln!("  wrote {} ({} bytes)", path.display(), svg.len());

        for text in [&plot.title, &plot.run, "\nCLK\n", "\nRESET_B\n", "\nVIL\n", "\nVIH\n", "nominal, 1.20 V", "slow, 1.08 V"] {
            assert!(svg.contains(text), "{text:?} missing");
        }
        assert!(svg.contains("typical, 1.08 V") && svg.contains("fast, 1.32 V") && svg.contains("burnin (extrapolated), 1.80 V"));
        assert_eq!(svg.matches("nominal, 1.20 V").count(), 1, "one legend entry for each corner");
    }

    #[test]
    fn thresholds_svg_refuses_bad_figures() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("thresholds.svg");
        let mut plot = threshold_plot();
        plot.pins[1].1[4].vih_v = f64::NAN;
        expect_error(
            &thresholds_svg(&path, &plot),
            &[&plot.title, &path.display().to_string(), "pin RESET_B at corner burnin has VIH NaN V"],
        );
        plot.pins[1].1.clear();
        expect_error(&thresholds_svg(&path, &plot), &["pin RESET_B has no corners"]);
        plot.pins.clear();
        expect_error(&thresholds_svg(&path, &plot), &["no pins"]);
        assert!(!path.exists());
    }

    fn histogram_plot() -> HistogramPlot {
        HistogramPlot {
            title: "Immunity error at the check widths".into(),
            run: "run 26e41d3".into(),
            x_label: "error (mV)".into(),
            values: vec![-1.3, -1.0, -0.5, -0.25, 0.0, 0.1, 0.3, 0.5, 0.7, 0.99, 1.2],
            bin_width: 0.5,
            span: (-1.0, 1.0),
            limits: vec![-1.0, 1.0],
        }
    }

    #[test]
    fn histogram_svg_draws_bars_and_limits() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("errors.svg");
        let plot = histogram_plot();
        let histogram = histogram_svg(&path, &plot).unwrap();
        assert_eq!(histogram, bin(&plot.values, plot.bin_width, plot.span).unwrap());
        let svg = fs::read_to_string(&path).unwrap();
        eprintln!("  wrote {} ({} bytes)", path.display(), svg.len());

        for text in [plot.title.as_str(), &plot.run, &plot.x_label, "\ncount\n", "11 values, 2 outside the limits"] {
            assert!(svg.contains(text), "{text:?} missing");
        }
        assert!(dashes(&svg, "#FF0000") >= 10, "limits are not dashed");
        assert_eq!(outside_limits(&plot.values, &[1.0]), Some(1));
        assert_eq!(outside_limits(&plot.values, &[-1.0]), Some(1));
        assert_eq!(outside_limits(&plot.values, &[]), None);
    }

    #[test]
    fn histogram_svg_refuses_no_data() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("errors.svg");
        let mut plot = histogram_plot();
        plot.values[3] = f64::NAN;
        expect_error(&histogram_svg(&path, &plot), &[&plot.title, "value 4 of 11 is NaN"]);
        plot.values.clear();
        expect_error(&histogram_svg(&path, &plot), &[&plot.title, &path.display().to_string(), "no values"]);
        assert!(!path.exists());
    }

    #[test]
    fn failed_write_leaves_no_file() {
        let folder = tempfile::tempdir().unwrap();
        let blocked = folder.path().join("taken.svg");
        fs::create_dir(&blocked).unwrap();
        expect_error(&histogram_svg(&blocked, &histogram_plot()), &[&blocked.display().to_string()]);
        assert!(leftovers(folder.path()).is_empty());

        let file = folder.path().join("file");
        fs::write(&file, "").unwrap();
        let below_file = file.join("plot.svg");
        expect_error(&thresholds_svg(&below_file, &threshold_plot()), &[&below_file.display().to_string()]);
    }
}
