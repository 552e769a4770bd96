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
        "| Cell | Corner | Slews x loads | Points simulated | Centres checked | Rounds | Tables missing interpolation | Time (s) |"
    );
    let _ = writeln!(out, "|---|---|---|---|---|---|---|---|");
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
