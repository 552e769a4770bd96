// Noise table file
use std::path::Path;

use crate::error::{Error, Result, at};
use crate::fail;
use crate::threshold::{Crossing, Figure, Row};

pub const HEADER: &str = "cell,corner,pin,state,levels,sweep,node,figure,crossing,volts,min_gain,run";

fn figure_text(figure: Option<Figure>) -> String {
    figure.map_or("none".into(), |f| f.to_string())
}

fn crossing_text(crossing: Option<Crossing>) -> String {
    crossing.map_or("none".into(), |c| c.to_string())
}

/// Text of build/noise/<corner>.csv: one row for each threshold and each node left below unity gain
pub fn write(rows: &[Row]) -> String {
    let mut out = String::from(HEADER);
    out.push('\n');
    for r in rows {
        let volts = r.volts.map_or(String::new(), |v| format!("{v:.6}"));
        out.push_str(&format!(
            "{},{},{},{},{},{},{},{},{},{volts},{:.3},{}\n",
            r.cell,
            r.corner,
            r.pin,
            r.state,
            r.levels,
            r.sweep,
            r.node,
            figure_text(r.figure),
            crossing_text(r.crossing),
            r.min_gain,
            r.run
        ));
    }
    out
}

fn field<'a>(fields: &[&'a str], index: usize) -> &'a str {
    fields[index]
}

/// Read a noise table back. Any line that does not parse is an error naming it.
pub fn read(text: &str, source: &str) -> Result<Vec<Row>> {
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, line)) if line == HEADER => {}
        Some((_, line)) => fail!("{source}:1: header is `{line}`, not `{HEADER}`"),
        None => fail!("{source}: file is empty"),
    }
    if !text.ends_with('\n') {
        fail!("{source}: last line has no newline, so the file may be cut short");
    }
    let mut rows = Vec::new();
    for (index, line) in lines {
        let number = index + 1;
        let bad = |why: &str| Error(format!("{source}:{number}: {why}: `{line}`"));
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != 12 {
            return Err(bad(&format!("{} fields where the header has 12", fields.len())));
        }
        if fields.iter().enumerate().any(|(i, f)| f.is_empty() && i != 9) {
            return Err(bad("empty field"));
        }
        let figure = match field(&fields, 7) {
            "vil" => Some(Figure::Vil),
            "vih" => Some(Figure::Vih),
            "none" => None,
            other => return Err(bad(&format!("figure {other} is not vil, vih or none"))),
        };
        let crossing = match field(&fields, 8) {
            "first" => Some(Crossing::First),
            "last" => Some(Crossing::Last),
            "none" => None,
            other => return Err(bad(&format!("crossing {other} is not first, last or none"))),
        };
        let volts = match field(&fields, 9) {
            "" => None,
            text => Some(text.parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(|| bad("volts is not a number"))?),
        };
        if figure.is_some() != volts.is_some() || figure.is_some() != crossing.is_some() {
            return Err(bad("a figure needs its crossing and its volts, and a node without one has neither"));
        }
        let min_gain = field(&fields, 10).parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(|| bad("min_gain is not a number"))?;
        let sweep = field(&fields, 5);
        if sweep != "rise" && sweep != "fall" {
            return Err(bad("sweep is not rise or fall"));
        }
        rows.push(Row {
            cell: fields[0].into(),
            corner: fields[1].into(),
            pin: fields[2].into(),
            state: fields[3].into(),
            levels: fields[4].into(),
            sweep: sweep.into(),
            node: fields[6].into(),
            figure,
            crossing,
            volts,
            min_gain,
            run: fields[11].into(),
        });
    }
    Ok(rows)
}

/// Read build/noise/<corner>.csv
pub fn read_file(path: &Path) -> Result<Vec<Row>> {
    let text = at(path, std::fs::read_to_string(path))?;
    read(&text, &path.display().to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(figure: Option<Figure>, volts: Option<f64>) -> Row {
        Row {
            cell: "sg13g2_dfrbp_1".into(),
            corner: "nominal".into(),
            pin: "D".into(),
            state: "clk0_q1".into(),
            levels: "CLK=0 D=0 RESET_B=1".into(),
            sweep: "rise".into(),
            node: "Db".into(),
            figure,
            crossing: figure.map(|_| Crossing::First),
            volts,
            min_gain: -18.13,
            run: "0123456789ab".into(),
        }
    }

    #[test]
    fn rows_round_trip() {
        eprintln!("noise table: written rows read back equal");
        let rows = vec![row(Some(Figure::Vil), Some(0.514696)), row(None, None)];
        assert_eq!(read(&write(&rows), "t").unwrap(), rows);
    }

    #[test]
    fn missing_and_garbled_files_fail() {
        eprintln!("noise table: empty, headless, cut and garbled files are refused");
        let good = write(&[row(Some(Figure::Vih), Some(0.658535))]);
        assert!(read("", "t").is_err());
        assert!(read("cell,corner\n", "t").is_err());
        assert!(read(&good[..good.len() - 1], "t").is_err());
        for (from, to) in
            [(",vih,", ",vxh,"), ("0.658535", "0.65x"), (",rise,", ",up,"), (",first,", ",none,"), ("-18.130", "NaN"), (",Db,", ",,")]
        {
            let text = good.replacen(from, to, 1);
            assert_ne!(text, good, "{from} not found");
            let err = read(&text, "t").unwrap_err();
            assert!(err.0.contains("t:2"), "{err}");
        }
        let short = good.replacen(",0123456789ab", "", 1);
        assert!(read(&short, "t").is_err());

        let missing = std::env::temp_dir().join("occn-no-such-noise-table.csv");
        let err = read_file(&missing).unwrap_err();
        assert!(err.0.contains("occn-no-such-noise-table.csv"), "{err}");
    }
}
