mod common;

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

const DATASHEET: &str = "doc/datasheet";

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

/// The figure `bench.name` at tt in the datasheet's figures.csv. A missing
/// file, a line that is not four fields, a figure given twice with different
/// values or a value that is no finite number fails the test.
fn datasheet_figure(bench: &str, name: &str) -> f64 {
    let path = format!("{DATASHEET}/figures.csv");
    let text = fs::read_to_string(&path).unwrap_or_else(|e| panic!("{path}: {e}"));
    let mut lines = text.lines();
    assert_eq!(lines.next().map(str::trim), Some("bench,where,figure,value"), "{path}: header");
    let values: Vec<&str> = lines
        .filter(|line| !line.trim().is_empty())
        .filter_map(|line| {
            let fields: Vec<&str> = line.split(',').map(str::trim).collect();
            assert_eq!(fields.len(), 4, "{path}: unparsed line {line:?}");
            (fields[0] == bench && fields[1] == "tt" && fields[2] == name).then_some(fields[3])
        })
        .collect();
    assert!(!values.is_empty(), "{path}: no {bench}.{name} at tt");
    let numbers: Vec<f64> = values
        .iter()
        .map(|v| v.parse().unwrap_or_else(|_| panic!("{path}: {bench}.{name} at tt is no number: {v:?}")))
        .collect();
    assert!(numbers.iter().all(|n| n.is_finite()), "{path}: {bench}.{name} at tt is {numbers:?}");
    assert!(
        numbers.iter().all(|n| *n == numbers[0]),
        "{path}: {bench}.{name} at tt is given as {numbers:?}"
    );
    numbers[0]
}

/// The run and commit that the datasheet's run.toml names.
fn datasheet_run() -> String {
    let path = format!("{DATASHEET}/run.toml");
    let text = fs::read_to_string(&path).unwrap_or_else(|e| panic!("{path}: {e}"));
    let run: toml::Table = toml::from_str(&text).unwrap_or_else(|e| panic!("{path}: {e}"));
    let field = |key: &str| {
        run.get(key)
            .and_then(|v| v.as_str())
            .unwrap_or_else(|| panic!("{path}: no {key}"))
            .to_string()
    };
    format!("run {}, commit {}", field("run"), field("commit"))
}

/// The model wrapped as the schematic's subcircuit, with `instance` on the
/// Verilog-A instance and `model` on its model card.
fn wrapper(instance: &str, model: &str) -> String {
    format!(
        ".subckt ota_fd vdd vss vinp vinn voutp voutn vocm ibias\n\
         N1 vdd vss vinp vinn voutp voutn vocm ibias ota_fd_va_model {instance}\n\
         .model ota_fd_va_model ota_fd {model}\n\
         .ends ota_fd\n"
    )
}

/// `bench` at tt on the wrapped model, with the library loaded before the
/// deck is read.
fn on_model(bench: &str, run: &str, osdi: &Path, wrapped: &str) -> String {
    let deck = common::bench_deck(bench, ".param vdd=1.2\n.temp 27\n.include ota_fd.spice\n", "")
        .replacen(".control\n", &format!(".control\npre_osdi {}\n", osdi.display()), 1);
    common::ngspice(&format!("veriloga-{run}"), &[("ota_fd.spice", wrapped)], &deck)
}

struct Figures {
    gain_db: f64,
    ugf_mhz: f64,
    pm_deg: f64,
    slew_v_us: f64,
    vout_pp_v: Option<f64>,
}

impl Figures {
    fn gain_agrees(&self, extracted: &Figures) -> bool {
        (self.gain_db - extracted.gain_db).abs() < 1.0
    }

    fn ugf_agrees(&self, extracted: &Figures) -> bool {
        (self.ugf_mhz / extracted.ugf_mhz - 1.0).abs() < 0.1
    }

    fn slew_agrees(&self, extracted: &Figures) -> bool {
        (self.slew_v_us / extracted.slew_v_us - 1.0).abs() < 0.2
    }

    fn print(&self, what: &str) {
        let swing = self.vout_pp_v.map_or(String::new(), |v| format!(", swing {v:.3} Vpp"));
        println!(
            "{what:<19} gain {:.2} dB, UGF {:.2} MHz, PM {:.1} deg, slew {:.2} V/us{swing}",
            self.gain_db, self.ugf_mhz, self.pm_deg, self.slew_v_us
        );
    }
}

/// loop_dm and step, and swing where asked, on the model.
fn model_figures(name: &str, osdi: &Path, wrapped: &str, swing: bool) -> Figures {
    let loop_dm = on_model("loop_dm", &format!("{name}-loop-dm"), osdi, wrapped);
    let step = on_model("step", &format!("{name}-step"), osdi, wrapped);
    Figures {
        gain_db: common::figure(&loop_dm, "gain_db"),
        ugf_mhz: common::figure(&loop_dm, "ugf_mhz"),
        pm_deg: common::figure(&loop_dm, "pm_deg"),
        slew_v_us: common::figure(&step, "slew_v_us"),
        vout_pp_v: swing.then(|| {
            common::figure(&on_model("swing", &format!("{name}-swing"), osdi, wrapped), "vout_pp_v")
        }),
    }
}

/// A model parameter's default, read from the model's source.
fn default(parameter: &str) -> f64 {
    let source = fs::read_to_string("veriloga/ota_fd.va").unwrap();
    let pattern = format!("parameter real {parameter} =");
    source
        .lines()
        .find_map(|l| l.split_once(&pattern)?.1.split_whitespace().next())
        .unwrap_or_else(|| panic!("no parameter {parameter} in veriloga/ota_fd.va"))
        .parse()
        .unwrap_or_else(|_| panic!("{parameter}'s default is no number"))
}

// The behavioural model against the extracted netlist's figures at tt, as
// the datasheet holds them: gain within 1 dB, unity-gain frequency within
// 10 %, slew rate within 20 % and output swing within 10 %. A copy with gm
// halved on the instance must fail the gain and UGF bounds, and one with
// imax halved on the model card the slew bound.
#[test]
fn behavioural_model_against_the_datasheet() {
    let extracted = Figures {
        gain_db: datasheet_figure("loop_dm", "gain_db"),
        ugf_mhz: datasheet_figure("loop_dm", "ugf_mhz"),
        pm_deg: datasheet_figure("loop_dm", "pm_deg"),
        slew_v_us: datasheet_figure("step", "slew_v_us"),
        vout_pp_v: Some(datasheet_figure("swing", "vout_pp_v")),
    };
    let run = datasheet_run();

    let dir = std::env::temp_dir().join(format!("victile-veriloga-{}", std::process::id()));
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    let osdi = compile(&dir);
    let gm = default("gm");
    let imax = default("imax");
    let model = model_figures("model", &osdi, &wrapper("", ""), true);
    let gm_halved = model_figures("gm-halved", &osdi, &wrapper(&format!("gm={:e}", gm / 2.0), ""), false);
    let imax_halved = model_figures("imax-halved", &osdi, &wrapper("", &format!("imax={:e}", imax / 2.0)), false);
    fs::remove_dir_all(&dir).unwrap();

    println!("extracted figures of {run}");
    extracted.print("extracted");
    model.print("model");
    gm_halved.print("model, gm halved");
    imax_halved.print("model, imax halved");
    assert!(
        model.gain_agrees(&extracted),
        "model gain {} dB against {} dB",
        model.gain_db,
        extracted.gain_db
    );
    assert!(
        model.ugf_agrees(&extracted),
        "model UGF {} MHz against {} MHz",
        model.ugf_mhz,
        extracted.ugf_mhz
    );
    assert!(
        model.slew_agrees(&extracted),
        "model slew {} V/us against {} V/us",
        model.slew_v_us,
        extracted.slew_v_us
    );
    let (swing, limit) = (model.vout_pp_v.unwrap(), extracted.vout_pp_v.unwrap());
    assert!((swing / limit - 1.0).abs() < 0.1, "model swing {swing} Vpp against {limit} Vpp");
    assert!(
        !gm_halved.gain_agrees(&extracted) && !gm_halved.ugf_agrees(&extracted),
        "gm of {:e} passes: gain {} dB, UGF {} MHz",
        gm / 2.0,
        gm_halved.gain_db,
        gm_halved.ugf_mhz
    );
    assert!(
        !imax_halved.slew_agrees(&extracted),
        "imax of {:e} passes: slew {} V/us",
        imax / 2.0,
        imax_halved.slew_v_us
    );
}
