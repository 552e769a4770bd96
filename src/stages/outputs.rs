// Files of a run
use std::fs;
use std::path::{Path, PathBuf};

use crate::corner::Corner;
use crate::error::{Error, Result, at};
use crate::fail;
use crate::immunity;
use crate::liberty::{self, CellModel, LeftOut};
use crate::noise_table;

use super::*;

pub fn library_path(folder: &Path, corner: &Corner) -> PathBuf {
    folder.join("lib").join(format!("{}.lib", liberty::library_name(corner)))
}

pub fn noise_path(folder: &Path, corner: &Corner) -> PathBuf {
    folder.join("noise").join(format!("{}.csv", corner.name))
}

pub fn manifest_path(folder: &Path, corner: &Corner) -> PathBuf {
    folder.join("noise").join(format!("{}.widths.csv", corner.name))
}

pub fn report_paths(options: &Options) -> [PathBuf; 2] {
    let folder = options.output().join("report");
    [folder.join("report.md"), folder.join("misses.txt")]
}

/// Plots of an earlier run in the report folder
pub fn plots_in(folder: &Path) -> Result<Vec<PathBuf>> {
    let mut found = Vec::new();
    for entry in at(folder, fs::read_dir(folder))? {
        let path = at(folder, entry)?.path();
        if path.extension().is_some_and(|e| e == "svg") {
            found.push(path);
        }
    }
    found.sort();
    Ok(found)
}

/// Create the build folder and confirm that files can be written in it
pub fn prepare_folder(folder: &Path) -> Result<()> {
    fs::create_dir_all(folder).map_err(|e| Error(format!("build folder {}: {e}", folder.display())))?;
    let probe = folder.join(".occn-write-check");
    fs::write(&probe, "").map_err(|e| Error(format!("build folder {}: cannot write {}: {e}", folder.display(), probe.display())))?;
    at(&probe, fs::remove_file(&probe))?;
    Ok(())
}

/// Remove files and their leftover temporaries, and return those that were there
pub fn remove_files(paths: &[PathBuf]) -> Result<Vec<PathBuf>> {
    let mut removed = Vec::new();
    for path in paths.iter().flat_map(|p| [p.clone(), p.with_extension("tmp")]) {
        match fs::remove_file(&path) {
            Ok(()) => removed.push(path),
            Err(e) if e.kind() == std::io::ErrorKind::NotFound => {}
            Err(e) => fail!("cannot remove {}: {e}", path.display()),
        }
    }
    Ok(removed)
}

pub fn corner_outputs(folder: &Path, corners: &[Corner]) -> Vec<PathBuf> {
    corners.iter().flat_map(|c| [library_path(folder, c), noise_path(folder, c), manifest_path(folder, c)]).collect()
}

/// Write one corner's Liberty file, noise table and width manifest under `folder` through temporary
/// files. A pin whose thresholds missed loses its input_voltage group and threshold rows, and one
/// whose immunity missed loses every immunity table of every held state, in both files.
pub fn write_corner(
    folder: &Path,
    session: &Session,
    corner_index: usize,
    results: &[CellResult],
    missed: &Missed,
    provenance: &str,
) -> Result<Vec<LeftOut>> {
    let corner = &session.corners[corner_index];
    let mut models = Vec::new();
    let mut rows = Vec::new();
    let mut tables = Vec::new();
    let mut manifest = Vec::new();
    for r in results.iter().filter(|r| r.corner == corner_index) {
        let cell = &session.cells[r.cell];
        let kept = |pin: &str| !missed.thresholds.contains(&(cell.name.clone(), pin.to_string()));
        let input_voltage = r.thresholds.pins.iter().filter(|(p, _)| kept(p)).map(|(p, v)| (p.clone(), *v)).collect();
        rows.extend(r.thresholds.rows.iter().filter(|row| kept(&row.pin)).cloned());
        let immune = immunity::without_pins(&r.immunity.tables, &missed.immunity);
        tables.extend(immune.iter().cloned());
        manifest.extend(r.immunity.manifest.iter().cloned());

        // Keep out of Liberty the pins whose cases a sample ran only in part
        let sampled = session.description(r.cell, corner);
        let mut complete = Vec::new();
        for table in &immune {
            if sampled.immunity_complete(&table.pin)? {
                complete.push(table.clone());
            }
        }
        let immunity = pin_immunity(&complete)?;
        models.push(CellModel { description: cell, area: session.netlists[r.cell].1, tables: &r.tables, input_voltage, immunity });
    }
    let (text, dropped) = liberty::write(&session.kit.header, corner, &models, &provenance.replace("{corner}", &corner.name));
    write_through_temporary(&library_path(folder, corner), &text)?;
    write_through_temporary(&noise_path(folder, corner), &noise_table::write(&rows, &tables))?;
    write_through_temporary(&manifest_path(folder, corner), &noise_table::write_manifest(&manifest))?;
    Ok(dropped)
}

/// Command that writes one corner's files again as this run wrote them. It names only the
/// options that change those files: the kit, the cells and the corner. The build folder, the
/// workers, the ngspice command and the kit root are left to the machine that runs it.
pub fn regenerate_command(kit: &str, cells: &[String], corner: &str, sample: Option<&Path>) -> String {
    let mut words = vec!["occornernoise".to_string()];
    if kit != DEFAULT_KIT {
        words.push(format!("--kit {kit}"));
    }
    if let Some(sample) = sample {
        words.push(format!("--sample {}", sample.display()));
    }
    words.extend(cells.iter().map(|cell| format!("--cell {cell}")));
    words.push(format!("--corner {corner}"));
    words.join(" ")
}

pub fn write_through_temporary(path: &Path, text: &str) -> Result<()> {
    let folder = path.parent().ok_or_else(|| Error(format!("{}: no folder", path.display())))?;
    at(folder, fs::create_dir_all(folder))?;
    let temporary = path.with_extension("tmp");
    at(&temporary, fs::write(&temporary, text))?;
    at(path, fs::rename(&temporary, path))?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn regenerate_command_names_the_options_that_shape_the_files() {
        assert_eq!(regenerate_command(DEFAULT_KIT, &[], "nominal", None), "occornernoise --corner nominal");
        assert_eq!(
            regenerate_command(DEFAULT_KIT, &["sg13g2_dfrbp_1".to_string()], "nominal", None),
            "occornernoise --cell sg13g2_dfrbp_1 --corner nominal"
        );
        assert_eq!(
            regenerate_command("other-kit", &["sg13g2_dfrbp_1".to_string(), "sg13g2_dllr_1".to_string()], "slow", None),
            "occornernoise --kit other-kit --cell sg13g2_dfrbp_1 --cell sg13g2_dllr_1 --corner slow"
        );
        assert_eq!(
            regenerate_command(DEFAULT_KIT, &[], "slow", Some(Path::new("signoff/ci-sample.toml"))),
            "occornernoise --sample signoff/ci-sample.toml --corner slow"
        );
    }
}
