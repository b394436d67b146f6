use std::fs;
use std::path::PathBuf;

use victile::parse::spice_length_nm;
use victile::prim::MAX_VIA_WIDTH;
use victile::tech::Tech;

/// The technology parameters of the kit's KLayout PCell library.
fn parameters() -> String {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set; the kit's parameters cannot be read");
    let path = PathBuf::from(root).join("ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json");
    fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()))
}

/// The string value of `"name": "value"`.
fn parameter<'a>(text: &'a str, name: &str) -> &'a str {
    let key = format!("\"{name}\":");
    let at = text.find(&key).unwrap_or_else(|| panic!("{name} is not in the kit's parameters")) + key.len();
    let rest = text[at..].trim_start();
    let rest = rest.strip_prefix('"').unwrap_or_else(|| panic!("{name} is not a string"));
    &rest[..rest.find('"').unwrap()]
}

fn nm(text: &str, name: &str) -> i64 {
    spice_length_nm(parameter(text, name)).unwrap_or_else(|e| panic!("{name}: {e}"))
}

#[test]
fn device_limits_agree_with_the_kit_parameters() {
    let text = parameters();
    let tech = Tech::for_kit("ihp-sg13g2").unwrap();
    for (device, prefix) in [("sg13_lv_nmos", "nmos"), ("sg13_lv_pmos", "pmos")] {
        let d = tech.device(device).unwrap();
        assert_eq!(d.min_w, nm(&text, &format!("{prefix}_minW")), "{device}");
        assert_eq!(d.max_w, nm(&text, &format!("{prefix}_maxW")), "{device}");
        assert_eq!(d.min_l, nm(&text, &format!("{prefix}_minL")), "{device}");
        assert_eq!(d.max_l, nm(&text, &format!("{prefix}_maxL")), "{device}");
        assert_eq!(d.max_ng.to_string(), parameter(&text, &format!("{prefix}_maxNG")), "{device}");
    }
    let rhigh = tech.device("rhigh").unwrap();
    assert_eq!((rhigh.min_w, rhigh.max_w), (nm(&text, "rhigh_minW"), nm(&text, "rhigh_maxW")));
    assert_eq!((rhigh.min_l, rhigh.max_l), (nm(&text, "rhigh_minL"), nm(&text, "rhigh_maxL")));
    let cmim = tech.device("cap_cmim").unwrap();
    for v in [cmim.min_w, cmim.min_l] {
        assert_eq!(v, nm(&text, "cmim_minLW"));
    }
    for v in [cmim.max_w, cmim.max_l] {
        assert_eq!(v, nm(&text, "cmim_maxLW"));
    }
    assert_eq!(MAX_VIA_WIDTH, nm(&text, "bondpad_diameter"));
}

#[test]
fn a_missing_or_garbled_parameter_is_caught() {
    let text = "{\"nmos_maxW\": \"10u\", \"nmos_maxL\": 10}";
    assert_eq!(nm(text, "nmos_maxW"), 10_000);
    assert!(std::panic::catch_unwind(|| parameter(text, "nokit_maxW")).is_err());
    assert!(std::panic::catch_unwind(|| parameter(text, "nmos_maxL")).is_err());
}
