mod common;

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use victile::ota::{build, design};
use victile::sizing::ota::{corners, load_spec, size};
use victile::tech::Tech;

struct Loop {
    gain_db: f64,
    ugf_mhz: f64,
    pm_deg: f64,
}

/// Compiles veriloga/ota_fd.va with OpenVAF into `dir` and returns the
/// library's path.
fn compile(dir: &Path) -> PathBuf {
    let osdi = dir.join("ota_fd.osdi");
    let out = Command::new("openvaf")
        .arg("veriloga/ota_fd.va")
        .arg("-o")
        .arg(&osdi)
        .output()
        .unwrap_or_else(|e| panic!("openvaf does not run ({e}); it is needed on PATH"));
    assert!(
        out.status.success() && osdi.exists(),
        "openvaf failed on veriloga/ota_fd.va:\n{}{}",
        String::from_utf8_lossy(&out.stdout),
        String::from_utf8_lossy(&out.stderr)
    );
    osdi
}

/// The model wrapped as the schematic's subcircuit, with `params` on the
/// Verilog-A instance.
fn wrapper(params: &str) -> String {
    format!(
        ".subckt ota_fd vdd vss vinp vinn voutp voutn vocm ibias\n\
         N1 vdd vss vinp vinn voutp voutn vocm ibias ota_fd_va_model {params}\n\
         .model ota_fd_va_model ota_fd\n\
         .ends ota_fd\n"
    )
}

/// loop_dm at tt as tests/ota_figures.rs runs it, on `netlist`; with `osdi`
/// the library is loaded before the deck is read and the kit's models are
/// left out.
fn loop_dm(name: &str, netlist: &str, osdi: Option<&Path>) -> Loop {
    let deck = match osdi {
        None => common::bench_deck("loop_dm", &format!(".param vdd=1.2\n{}.include ota_fd.spice\n", common::typical_models()), ""),
        Some(path) => common::bench_deck("loop_dm", ".param vdd=1.2\n.temp 27\n.include ota_fd.spice\n", "")
            .replacen(".control\n", &format!(".control\npre_osdi {}\n", path.display()), 1),
    };
    let text = common::ngspice(name, &[("ota_fd.spice", netlist)], &deck);
    Loop {
        gain_db: common::figure(&text, "gain_db"),
        ugf_mhz: common::figure(&text, "ugf_mhz"),
        pm_deg: common::figure(&text, "pm_deg"),
    }
}

fn gain_agrees(model: &Loop, schematic: &Loop) -> bool {
    (model.gain_db - schematic.gain_db).abs() < 1.0
}

fn ugf_agrees(model: &Loop, schematic: &Loop) -> bool {
    (model.ugf_mhz / schematic.ugf_mhz - 1.0).abs() < 0.1
}

/// The model's default gm, read from its source.
fn default_gm() -> f64 {
    let source = fs::read_to_string("veriloga/ota_fd.va").unwrap();
    source
        .lines()
        .find_map(|l| {
            l.split_once("parameter real gm =")?
                .1
                .split_whitespace()
                .next()
        })
        .expect("a gm parameter in veriloga/ota_fd.va")
        .parse()
        .expect("gm's default is a number")
}

// The behavioural model against the sized schematic in loop_dm at tt: gain
// within 1 dB and unity-gain frequency within 10 %. A third run with gm
// halved on the instance shows that the same bounds catch a factor of 2.
#[test]
fn behavioural_model_against_schematic_in_loop_dm() {
    let dir = std::env::temp_dir().join(format!("victile-veriloga-{}", std::process::id()));
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    let osdi = compile(&dir);

    let tech = Tech::for_kit("ihp-sg13g2").unwrap();
    let spec = load_spec(Path::new("specs/ota_fd.toml")).unwrap();
    let sized = size(&spec, &corners(Path::new("tables")).unwrap()).unwrap();
    let (cells, _) = build(&tech, &design(&sized).unwrap()).unwrap();
    let netlist = cells.iter().find(|(name, _)| name == "ota_fd").unwrap().1.spice.clone();

    let schematic = loop_dm("veriloga-schematic", &netlist, None);
    let model = loop_dm("veriloga-model", &wrapper(""), Some(&osdi));
    let gm = default_gm();
    let halved = loop_dm(
        "veriloga-model-gm-halved",
        &wrapper(&format!("gm={:e}", gm / 2.0)),
        Some(&osdi),
    );
    fs::remove_dir_all(&dir).unwrap();

    for (what, l) in [
        ("schematic", &schematic),
        ("model", &model),
        ("model, gm halved", &halved),
    ] {
        println!(
            "{what:<17} gain {:.2} dB, UGF {:.2} MHz, PM {:.1} deg",
            l.gain_db, l.ugf_mhz, l.pm_deg
        );
    }
    assert!(
        gain_agrees(&model, &schematic),
        "model gain {} dB against {} dB",
        model.gain_db,
        schematic.gain_db
    );
    assert!(
        ugf_agrees(&model, &schematic),
        "model UGF {} MHz against {} MHz",
        model.ugf_mhz,
        schematic.ugf_mhz
    );
    assert!(
        !gain_agrees(&halved, &schematic) && !ugf_agrees(&halved, &schematic),
        "gm of {:e} passes: gain {} dB, UGF {} MHz",
        gm / 2.0,
        halved.gain_db,
        halved.ugf_mhz
    );
}
