// Report
use std::fmt::Write as _;

use crate::corner::Corner;
use crate::kit::CardLimits;
use crate::liberty::LeftOut;
use crate::timing::Tables;

pub struct CornerTiming<'a> {
    pub corner: &'a Corner,
    pub cell: &'a str,
    pub tables: &'a Tables,
    pub seconds: f64,
}

pub struct Provenance {
    pub run: String,
    pub ngspice: String,
    pub decks_run: usize,
    pub cache_hits: usize,
}

pub fn extrapolation_note(corner: &Corner, card: &CardLimits) -> Option<String> {
    if !corner.extrapolated {
        return None;
    }
    Some(format!(
        "Corner {} runs at {:.2} V, {:.2} V over the lv model card's maximum drain-source voltage of {:.2} V, so every figure at this corner is extrapolated. \
         The corner is kept because burn-in is a deliberate over-stress and the paper's supply ratios keep the corners comparable.",
        corner.name,
        corner.vdd,
        corner.vdd - card.max_vds,
        card.max_vds
    ))
}

pub fn write(corners: &[&Corner], card: &CardLimits, timing: &[CornerTiming], left_out: &[LeftOut], provenance: &Provenance) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "# OcCornerNoise report\n");
    let _ = writeln!(
        out,
        "Run: {}. Simulator: {}. Decks run: {}, taken from the cache: {}.\n",
        provenance.run, provenance.ngspice, provenance.decks_run, provenance.cache_hits
    );

    let _ = writeln!(out, "## Corners\n");
    let _ = writeln!(out, "| Corner | Process section | Supply (V) | Ratio to nominal | Temperature (C) | Extrapolated |");
    let _ = writeln!(out, "|---|---|---|---|---|---|");
    for c in corners {
        let _ = writeln!(
            out,
            "| {} | {} | {:.3} | {} | {} | {} |",
            c.name,
            c.section,
            c.vdd,
            c.supply_ratio,
            c.temperature,
            if c.extrapolated { "yes" } else { "no" }
        );
    }
    let _ = writeln!(out);
    let _ = writeln!(
        out,
        "The lv model card states a maximum drain-source voltage of {} V and a valid range of L = {} to {} um and W = {} to {} um, measured at {} C.\n",
        card.max_vds, card.l_min_um, card.l_max_um, card.w_min_um, card.w_max_um, card.tnom_c
    );
    for c in corners {
        if let Some(note) = extrapolation_note(c, card) {
            let _ = writeln!(out, "{note}\n");
        }
    }

    let _ = writeln!(out, "## Timing\n");
    let _ = writeln!(
        out,
        "| Cell | Corner | Slews x loads | Decks | Centres checked | Rounds | Tables missing interpolation | ngspice analysis (s) | Wall time (s) |"
    );
    let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|");
    for t in timing {
        let _ = writeln!(
            out,
            "| {} | {} | {} x {} | {} | {} | {} | {} | {:.0} | {:.0} |",
            t.cell,
            t.corner.name,
            t.tables.slews.len(),
            t.tables.loads.len(),
            t.tables.points_simulated,
            t.tables.centres_checked,
            t.tables.rounds,
            t.tables.misses.len(),
            t.tables.analysis_seconds,
            t.seconds
        );
    }
    let _ = writeln!(
        out,
        "\nPin capacitance is the charge drawn over one input ramp at the middle slew index, divided by the swing (pF, rise / fall).\n"
    );
    let _ = writeln!(out, "| Cell | Corner | Pin | Rise | Fall |");
    let _ = writeln!(out, "|---|---|---|---|---|");
    for t in timing {
        for (pin, (rise, fall)) in &t.tables.capacitance {
            let _ = writeln!(out, "| {} | {} | {pin} | {rise:.5} | {fall:.5} |", t.cell, t.corner.name);
        }
    }

    let _ = writeln!(out, "\n## Left out of the libraries\n");
    if left_out.is_empty() {
        let _ = writeln!(out, "Nothing was left out.");
    } else {
        let _ = writeln!(out, "| Cell | Corner | Arc | Reason |");
        let _ = writeln!(out, "|---|---|---|---|");
        for l in left_out {
            let _ = writeln!(out, "| {} | {} | {} | {} |", l.cell, l.corner, l.arc, l.reason);
        }
    }
    out
}

/// One line a left-out arc, keyed as in signoff/pending
pub fn misses_list(left_out: &[LeftOut]) -> String {
    left_out.iter().map(|l| format!("{}/{}/{}  {}\n", l.cell, l.corner, l.arc.replace(' ', "/"), l.reason)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn timing_table_rows_match_the_header() {
        eprintln!("report: every timing row has as many cells as the header");
        let corner = Corner {
            name: "nominal".into(),
            section: "mos_tt".into(),
            supply_ratio: 1.0,
            vdd: 1.2,
            temperature: 25.0,
            extrapolated: false,
        };
        let card = CardLimits { max_vds: 1.5, l_min_um: 0.13, l_max_um: 10.0, w_min_um: 0.15, w_max_um: 10.0, tnom_c: 27.0 };
        let tables = Tables {
            slews: vec![0.1, 1.0],
            loads: vec![0.01, 0.1],
            values: Default::default(),
            misses: Default::default(),
            capacitance: Default::default(),
            points_simulated: 4,
            analysis_seconds: 12.0,
            centres_checked: 1,
            rounds: 1,
        };
        let rows = [CornerTiming { corner: &corner, cell: "c", tables: &tables, seconds: 7.0 }];
        let provenance = Provenance { run: "r".into(), ngspice: "n".into(), decks_run: 4, cache_hits: 0 };
        let text = write(&[&corner], &card, &rows, &[], &provenance);
        let section = &text[text.find("## Timing").unwrap()..text.find("Pin capacitance").unwrap()];
        let cells: Vec<usize> = section.lines().filter(|l| l.starts_with('|')).map(|l| l.matches('|').count()).collect();
        assert_eq!(cells.len(), 3);
        assert!(cells.iter().all(|&c| c == cells[0]), "{section}");
    }

    #[test]
    fn burn_in_note_names_the_overdrive() {
        eprintln!("report: the extrapolation note gives the supply and its excess over the card");
        let corner =
            Corner { name: "burnin".into(), section: "mos_ff".into(), supply_ratio: 1.5, vdd: 1.8, temperature: 110.0, extrapolated: true };
        let card = CardLimits { max_vds: 1.5, l_min_um: 0.13, l_max_um: 10.0, w_min_um: 0.15, w_max_um: 10.0, tnom_c: 27.0 };
        let note = extrapolation_note(&corner, &card).unwrap();
        assert!(note.contains("1.80 V, 0.30 V over"), "{note}");
    }
}
