mod common;

use std::path::Path;

use victile::sizing::tables::Table;

fn ngspice_op(device: &str, vgs: f64, vds: f64, l_um: f64) -> (f64, f64, f64) {
    let deck = format!(
        "one device at one point\n.lib {} mos_tt\n.temp 27\n\
         Vd d 0 dc {vds}\nVg g 0 dc {vgs}\nXm d g 0 0 {device} w=5u l={l_um}u ng=1\n\
         .control\nset num_threads=1\nop\nlet id = -i(Vd)\nlet gm = @n.xm.n{device}[gm]\nlet gmb = @n.xm.n{device}[gmb]\nprint id gm gmb\n.endc\n.end\n",
        common::kit().join("models/cornerMOSlv.lib").display()
    );
    let text = common::ngspice("gmid", &[], &deck);
    (common::figure(&text, "id"), common::figure(&text, "gm"), common::figure(&text, "gmb"))
}

// the table's bias for gm/ID = 15 at L = 0.5 um and VDS = 0.6 V, simulated
// afresh: the current per width, gm/ID and gmb/gm must agree within 3 %,
// which catches a factor of 2 or a figure taken from the wrong column
#[test]
fn a_table_point_against_a_fresh_ngspice_run() {
    let table = Table::load(Path::new("tables/sg13_lv_nmos_tt.csv")).unwrap();
    let p = table.by_gm_id(15.0, 0.5, 0.6, 0.0).unwrap();
    let (id, gm, gmb) = ngspice_op("sg13_lv_nmos", p.vgs, 0.6, 0.5);
    let id_w = id * 1e6 / 5.0;
    println!(
        "table: VGS {:.4} V, ID/W {:.4} uA/um, gmb/gm {:.4}; ngspice: ID/W {:.4} uA/um, gm/ID {:.3}, gmb/gm {:.4}",
        p.vgs,
        p.id_w_ua_um,
        p.gmb_gm,
        id_w,
        gm / id,
        gmb / gm
    );
    assert!((id_w / p.id_w_ua_um - 1.0).abs() < 0.03, "ID/W {id_w} against {}", p.id_w_ua_um);
    assert!((gm / id / 15.0 - 1.0).abs() < 0.03, "gm/ID {}", gm / id);
    assert!((gmb / gm / p.gmb_gm - 1.0).abs() < 0.03, "gmb/gm {} against {}", gmb / gm, p.gmb_gm);
}

#[test]
fn every_committed_table_reads() {
    for device in ["sg13_lv_nmos", "sg13_lv_pmos"] {
        for corner in ["tt", "ss", "ff", "ff_hot"] {
            let t = Table::load(Path::new(&format!("tables/{device}_{corner}.csv"))).unwrap();
            let p = t.by_gm_id(15.0, 2.0, 0.3, 0.0).unwrap();
            assert!(p.gm_gds > 10.0 && p.id_w_ua_um > 0.0, "{device} {corner}: {p:?}");
            assert!(p.gmb_gm > 0.0 && p.gmb_gm < 1.0, "{device} {corner}: {p:?}");
        }
    }
}
