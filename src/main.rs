use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Args, Parser, Subcommand, ValueEnum};

use victile::array::{check_cell_name, check_description, compile, ArraySpec};
use victile::parse::{fold_pattern, parse_pattern, parse_unit};
use victile::geom::um_to_nm;
use victile::prim::via_stack;
use victile::io::{spiral_views, tile_views, via_stack_views, write_all};
use victile::tech::Tech;
use victile::tile::{Kind, TileDescription};

#[derive(Parser)]
#[command(name = "victile", version, about = "Layout primitives and array compiler for IHP SG13G2")]
struct Cli {
    /// process kit
    #[arg(long, global = true, default_value = "ihp-sg13g2")]
    kit: String,
    #[command(subcommand)]
    command: Command,
}

#[derive(Clone, Copy, ValueEnum)]
enum KindArg {
    CommonCentroid,
    Interdigitated,
}

/// The arguments of `victile array`.
#[derive(Args)]
struct ArrayArgs {
    /// unit device, DEVICE:w=...,l=...[,ng=...] with SPICE suffixes
    #[arg(long)]
    unit: String,
    /// rows separated by '/', one label letter per slot
    #[arg(long)]
    pattern: String,
    /// rings of dummy slots around the pattern
    #[arg(long, default_value_t = 0, allow_negative_numbers = true)]
    dummies: usize,
    /// fold a one-row pattern longer than this many slots into two interleaved rows
    #[arg(long)]
    fold: Option<usize>,
    /// guard ring
    #[arg(long, default_value = "ptap")]
    ring: String,
    /// tile kind; by default several rows, or one row whose labels share one mean column, are common-centroid, and any other row is interdigitated
    #[arg(long, value_enum)]
    kind: Option<KindArg>,
    /// output stem: the cell is named after its last component
    #[arg(short = 'o', value_name = "PATH")]
    output: PathBuf,
}

/// The arguments that both spirals take.
#[derive(Args)]
struct TraceArgs {
    /// outer side in micrometres
    #[arg(long, allow_negative_numbers = true)]
    len: f64,
    /// trace width in micrometres
    #[arg(long, allow_negative_numbers = true)]
    w: f64,
    /// space between turns in micrometres
    #[arg(long, allow_negative_numbers = true)]
    s: f64,
    /// the spiral's metal
    #[arg(long, default_value = "TopMetal2")]
    metal: String,
    /// the metal of the exit, the crossings and the centre tap
    #[arg(long, default_value = "TopMetal1")]
    exit: String,
    /// lower-left corner of the spiral's L by L square, X,Y in micrometres
    #[arg(long, default_value = "0,0", allow_hyphen_values = true)]
    org: String,
}

#[derive(Subcommand)]
enum Command {
    /// Compile an array of one unit device into GDS, SPICE, LEF and its tile description
    Array(ArrayArgs),
    /// Write a square via stack as one cell with GDS, SPICE and LEF
    Vias {
        /// the lowest metal
        #[arg(long)]
        from: String,
        /// the highest metal
        #[arg(long)]
        to: String,
        /// pad width in micrometres
        #[arg(long, allow_negative_numbers = true)]
        w: f64,
        /// output stem; by default build/vias_FROM_TO_W with W in nanometres
        #[arg(short = 'o', value_name = "PATH")]
        output: Option<PathBuf>,
    },
    /// Draw a square spiral with its exit under the turns, as one cell with GDS, SPICE and LEF
    Square {
        #[command(flatten)]
        trace: TraceArgs,
        /// turns; a fraction adds round(4 x fraction) sides
        #[arg(long, allow_negative_numbers = true)]
        turns: f64,
        /// output stem; by default build/square
        #[arg(short = 'o', value_name = "PATH")]
        output: Option<PathBuf>,
    },
    /// Draw a symmetric centre-tapped square spiral, as one cell with GDS, SPICE and LEF
    Symsq {
        #[command(flatten)]
        trace: TraceArgs,
        /// whole turns, at least 2
        #[arg(long, allow_negative_numbers = true)]
        turns: f64,
        /// the gap in the middle of each side where the paths cross, in micrometres
        #[arg(long, allow_negative_numbers = true)]
        ilen: f64,
        /// output stem; by default build/symsq
        #[arg(short = 'o', value_name = "PATH")]
        output: Option<PathBuf>,
    },
    /// Build every cell of a cell list into one folder; one name is never given to two cells
    Cells {
        /// the cell list
        #[arg(long, value_name = "FILE")]
        list: PathBuf,
        /// the folder that receives the files
        #[arg(short = 'o', value_name = "FOLDER")]
        output: PathBuf,
    },
    /// Size ota_fd by gm/ID and write its tiles, its schematic and its sizes
    Ota {
        /// the sizing targets
        #[arg(long, value_name = "FILE")]
        spec: PathBuf,
        /// the folder of the gm/ID tables
        #[arg(long, value_name = "FOLDER", default_value = "tables")]
        tables: PathBuf,
        /// the folder that receives the files
        #[arg(short = 'o', value_name = "FOLDER", default_value = "build")]
        output: PathBuf,
    },
    /// Draw the GDS, SPICE and LEF views of a cell from its tile description
    Render {
        /// the tile description to read
        #[arg(long, value_name = "FILE")]
        tile: PathBuf,
        /// output stem; the cell keeps the name in its description
        #[arg(short = 'o', value_name = "PATH")]
        output: PathBuf,
    },
}

fn one_line(e: &clap::Error) -> String {
    let text = e.render().to_string();
    let mut parts = Vec::new();
    for line in text.lines() {
        let line = line.trim();
        if line.is_empty() {
            continue;
        }
        if line.starts_with("Usage:") || line.starts_with("For more information") {
            break;
        }
        parts.push(line.trim_start_matches("error: ").to_string());
    }
    parts.join(" ")
}

fn array(kit: &str, args: &ArrayArgs) -> Result<String, String> {
    let tech = Tech::for_kit(kit)?;
    let (folder, cell) = output_folder(&args.output)?;
    let pattern = parse_pattern(&args.pattern)?;
    let spec = ArraySpec {
        cell: cell.clone(),
        unit: parse_unit(&args.unit)?,
        pattern: match args.fold {
            Some(most) => fold_pattern(pattern, most)?,
            None => pattern,
        },
        dummies: args.dummies,
        ring: args.ring.clone(),
        kind: args.kind.map(|k| match k {
            KindArg::CommonCentroid => Kind::CommonCentroid,
            KindArg::Interdigitated => Kind::Interdigitated,
        }),
        groups: Vec::new(),
    };
    let tile = compile(&tech, &spec)?;
    write_views(&tech, &tile, &folder, &cell, true)?;
    Ok(format!(
        "{cell}: {} {}-slot array, {:.3} x {:.3} um, written to {}.{{gds,spice,cdl,lef,tile.toml}}",
        tile.kind.name(),
        tile.slot.len(),
        tile.size.width() as f64 / 1000.0,
        tile.size.height() as f64 / 1000.0,
        folder.join(&cell).display()
    ))
}

fn output_folder(output: &Path) -> Result<(PathBuf, String), String> {
    let text = output.to_string_lossy();
    let last = text.rsplit(std::path::is_separator).next().unwrap_or_default();
    if last.is_empty() || last == "." || output.is_dir() {
        return Err(format!("-o: '{text}' names a folder, not the stem of a cell's files"));
    }
    let stem = output
        .file_name()
        .map(|n| n.to_string_lossy().to_string())
        .ok_or_else(|| format!("-o: '{}' names no cell", output.display()))?;
    let folder = output.parent().map(PathBuf::from).unwrap_or_default();
    if !folder.as_os_str().is_empty() && !folder.is_dir() {
        return Err(format!("-o: folder '{}' does not exist", folder.display()));
    }
    Ok((folder, stem))
}

fn write_views(
    tech: &Tech,
    tile: &TileDescription,
    folder: &Path,
    stem: &str,
    with_description: bool,
) -> Result<(), String> {
    let mut views = tile_views(tech, tile)?;
    if !with_description {
        views.description = None;
    }
    write_all(&views.files(folder, stem))
}

fn render(kit: &str, tile: &Path, output: &Path) -> Result<String, String> {
    let tech = Tech::for_kit(kit)?;
    let (folder, stem) = output_folder(output)?;
    let text = fs::read_to_string(tile)
        .map_err(|e| format!("--tile: cannot read {}: {e}", tile.display()))?;
    let description =
        TileDescription::from_toml(&text).map_err(|e| format!("--tile: {e}"))?;
    if description.kit != tech.kit {
        return Err(format!(
            "--tile: the description is for kit '{}', not '{}'",
            description.kit, tech.kit
        ));
    }
    check_description(&tech, &description).map_err(|e| format!("--tile: {e}"))?;
    write_views(&tech, &description, &folder, &stem, false)?;
    Ok(format!(
        "{}: drawn from {} into {}.{{gds,spice,cdl,lef}}",
        description.cell,
        tile.display(),
        folder.join(&stem).display()
    ))
}

fn vias(kit: &str, from: &str, to: &str, w: f64, output: Option<&Path>) -> Result<String, String> {
    let tech = Tech::for_kit(kit)?;
    let w_nm = um_to_nm(w).map_err(|e| format!("--w: {e}"))?;
    if w_nm <= 0 {
        return Err(format!("--w: {w} um is not a width"));
    }
    let shapes = via_stack(&tech, from, to, w_nm)?;
    let default;
    let output = match output {
        Some(o) => o,
        None => {
            default = PathBuf::from("build").join(format!(
                "vias_{}_{}_{w_nm}",
                from.to_lowercase(),
                to.to_lowercase()
            ));
            fs::create_dir_all("build").map_err(|e| format!("-o: cannot make build: {e}"))?;
            &default
        }
    };
    let (folder, cell) = output_folder(output)?;
    check_cell_name(&cell)?;
    let views = via_stack_views(&tech, &cell, shapes, from, to)?;
    write_all(&views.files(&folder, &cell))?;
    Ok(format!(
        "{cell}: {from} to {to}, {w:.3} um square, written to {}.{{gds,spice,cdl,lef}}",
        folder.join(&cell).display()
    ))
}

/// The default stem of a command's cell, in build/, made when missing.
fn default_stem(output: Option<&Path>, name: &str) -> Result<PathBuf, String> {
    match output {
        Some(o) => Ok(o.to_path_buf()),
        None => {
            fs::create_dir_all("build").map_err(|e| format!("-o: cannot make build: {e}"))?;
            Ok(PathBuf::from("build").join(name))
        }
    }
}

fn spiral_summary(cell: &str, what: &str, spiral: &victile::spiral::Spiral, folder: &Path) -> String {
    let size = spiral.shapes.bbox().unwrap_or(victile::geom::Rect::new(0, 0, 0, 0));
    let mut text = format!(
        "{cell}: {what}, {:.3} x {:.3} um, DC resistance {:.3} ohm from the sheet resistance of its metals and its cuts, written to {}.{{gds,spice,cdl,lef}}",
        size.width() as f64 / 1000.0,
        size.height() as f64 / 1000.0,
        spiral.resistance,
        folder.join(cell).display()
    );
    if let Some(note) = &spiral.note {
        text.push_str(&format!("\n{cell}: {note}"));
    }
    text
}

fn spiral(kit: &str, kind: &str, args: &TraceArgs, turns: f64, ilen: Option<f64>, output: Option<&Path>) -> Result<String, String> {
    let tech = Tech::for_kit(kit)?;
    let org = victile::spiral::parse_org(&args.org)?;
    let trace = victile::spiral::Trace::new(&tech, args.len, args.w, args.s, &args.metal, &args.exit, org)?;
    let metal = &args.metal;
    let (drawn, what) = match ilen {
        None => (victile::spiral::square(&tech, &trace, turns)?, format!("square spiral of {turns} turns on {metal}")),
        Some(ilen) => (
            victile::spiral::symsq(&tech, &trace, turns, ilen)?,
            format!("symmetric spiral of {turns} turns on {metal}"),
        ),
    };
    let stem = default_stem(output, kind)?;
    let (folder, cell) = output_folder(&stem)?;
    check_cell_name(&cell)?;
    let views = spiral_views(&tech, &cell, &what, &drawn)?;
    write_all(&views.files(&folder, &cell))?;
    Ok(spiral_summary(&cell, &what, &drawn, &folder))
}

fn cells(kit: &str, list: &Path, output: &Path) -> Result<String, String> {
    let tech = Tech::for_kit(kit)?;
    if !output.is_dir() {
        return Err(format!("-o: folder '{}' does not exist", output.display()));
    }
    let text = fs::read_to_string(list)
        .map_err(|e| format!("--list: cannot read {}: {e}", list.display()))?;
    let built = victile::cells::build(&tech, &text)?;
    write_built(&built, output)?;
    let names: Vec<&str> = built.cells.iter().map(|(n, _)| n.as_str()).collect();
    Ok(format!(
        "{}{} cells written to {}: {}",
        built.report.unwrap_or_default(),
        names.len(),
        output.display(),
        names.join(" ")
    ))
}

fn ota(kit: &str, spec: &Path, tables: &Path, output: &Path) -> Result<String, String> {
    let tech = Tech::for_kit(kit)?;
    if !output.is_dir() {
        return Err(format!("-o: folder '{}' does not exist", output.display()));
    }
    let built = victile::cells::ota(&tech, spec, tables)?;
    write_built(&built, output)?;
    Ok(format!(
        "{}ota_fd and {} tiles written to {}",
        built.report.unwrap_or_default(),
        built.cells.len(),
        output.display()
    ))
}

// cells and their other files, written together
fn write_built(built: &victile::cells::Built, output: &Path) -> Result<(), String> {
    let mut files = Vec::new();
    for (name, views) in &built.cells {
        files.extend(views.files(output, name));
    }
    for (name, bytes) in &built.files {
        let path = output.join(name);
        if let Some(folder) = path.parent() {
            fs::create_dir_all(folder).map_err(|e| format!("-o: cannot make {}: {e}", folder.display()))?;
        }
        files.push((path, bytes.clone()));
    }
    write_all(&files)
}

fn main() -> ExitCode {
    let cli = match Cli::try_parse() {
        Ok(c) => c,
        Err(e) if !e.use_stderr() => {
            let _ = e.print();
            return ExitCode::SUCCESS;
        }
        Err(e) => {
            eprintln!("victile: {}", one_line(&e));
            return ExitCode::from(2);
        }
    };
    let result = match &cli.command {
        Command::Array(args) => array(&cli.kit, args),
        Command::Render { tile, output } => render(&cli.kit, tile, output),
        Command::Cells { list, output } => cells(&cli.kit, list, output),
        Command::Ota { spec, tables, output } => ota(&cli.kit, spec, tables, output),
        Command::Vias {
            from,
            to,
            w,
            output,
        } => vias(&cli.kit, from, to, *w, output.as_deref()),
        Command::Square { trace, turns, output } => spiral(&cli.kit, "square", trace, *turns, None, output.as_deref()),
        Command::Symsq {
            trace,
            turns,
            ilen,
            output,
        } => spiral(&cli.kit, "symsq", trace, *turns, Some(*ilen), output.as_deref()),
    };
    match result {
        Ok(summary) => {
            println!("{summary}");
            ExitCode::SUCCESS
        }
        Err(e) => {
            eprintln!("victile: {e}");
            ExitCode::FAILURE
        }
    }
}
