mod common;

use std::path::Path;

use victile::ota::{build, design};
use victile::sizing::ota::{corners, load_spec, size};
use victile::tech::Tech;

/// The bench as signoff runs it at tt, on `netlist`, with `extra` lines
/// added to its control block.
fn run_bench(name: &str, netlist: &str, extra: &str) -> String {
    let header = format!(".param vdd=1.2\n{}.include ota_fd.spice\n", common::typical_models());
    common::ngspice(name, &[("ota_fd.spice", netlist)], &common::bench_deck(name, &header, extra))
}

// The sized OTA in loop_dm at tt against two hand calculations: the gain
// against the sizer's Gm (Rout || Rsense), within 2 dB, and the unity-gain
// frequency against gm1 / (2 pi CL,total) with gm1 summed over the input
// pair's units at the operating point and CL,total the sizer's. The
// folding node takes some of gm1, so that ratio lies near 0.85; either
// check catches a factor of 2. The folding nodes' voltage is held to the
// sizer's at the same operating point.
#[test]
fn loop_gain_and_unity_gain_frequency_against_hand_calculations() {
    let tech = Tech::for_kit("ihp-sg13g2").unwrap();
    let spec = load_spec(Path::new("specs/ota_fd.toml")).unwrap();
    let sized = size(&spec, &corners(Path::new("tables")).unwrap()).unwrap();
    let (cells, _) = build(&tech, &design(&sized).unwrap()).unwrap();
    let netlist = cells.iter().find(|(name, _)| name == "ota_fd").unwrap().1.spice.clone();
    let tt = &sized.prediction[0];
    assert_eq!(tt.corner, "tt");

    let units = sized.counts.iter().find(|c| c.role == "inpair").unwrap().count;
    let gm_lines: Vec<String> = (1..=units)
        .map(|k| format!("print @n.xdut.xninput.xa{k}.nsg13_lv_nmos[gm]"))
        .collect();
    let extra = format!("op\n{}\nprint v(xdut.foldp) v(xdut.foldn)", gm_lines.join("\n"));
    let text = run_bench("loop_dm", &netlist, &extra);
    let gain = common::figure(&text, "gain_db");
    let ugf = common::figure(&text, "ugf_mhz");
    let pm = common::figure(&text, "pm_deg");
    let gm1: f64 = (1..=units)
        .map(|k| common::figure(&text, &format!("@n.xdut.xninput.xa{k}.nsg13_lv_nmos[gm]")))
        .sum();
    let hand_ugf = gm1 / (2.0 * std::f64::consts::PI * tt.load_pf * 1e-12) / 1e6;
    println!(
        "gain {gain:.2} dB against {:.2} by the sizer; UGF {ugf:.1} MHz against gm1 {:.0} uS over {:.3} pF, {hand_ugf:.1} MHz; PM {pm:.1} deg",
        tt.gain_db,
        gm1 * 1e6,
        tt.load_pf
    );
    assert!((gain - tt.gain_db).abs() < 2.0, "gain {gain} against {}", tt.gain_db);
    let ratio = ugf / hand_ugf;
    assert!((0.7..1.05).contains(&ratio), "UGF {ugf} MHz against {hand_ugf} by hand");
    assert!((ugf / tt.ugf_mhz - 1.0).abs() < 0.25, "UGF {ugf} against the sizer's {}", tt.ugf_mhz);
    // a loop of the wrong sign has no phase margin in this range
    assert!(pm > 30.0 && pm < 90.0, "{pm}");

    // the PMOS sources' drain voltage, which the sizer takes from the vcp
    // diode's and the cascodes' source-gate voltages, within 20 mV
    for node in ["v(xdut.foldp)", "v(xdut.foldn)"] {
        let source_vds = 1.2 - common::figure(&text, node);
        println!("source VDS {source_vds:.4} V from {node} against {:.4} V by the sizer", tt.source_vds_v);
        assert!((source_vds - tt.source_vds_v).abs() < 0.02, "{node}: {source_vds} V against {}", tt.source_vds_v);
    }
}
