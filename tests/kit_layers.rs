use std::collections::BTreeMap;
use std::fs;
use std::path::PathBuf;

use victile::tech::Tech;

fn kit_file(name: &str) -> String {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set; the kit's layer map cannot be read");
    let path = PathBuf::from(root).join("ihp-sg13g2/libs.tech/klayout/tech").join(name);
    fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()))
}

/// name.purpose to layer and datatype, from the KLayout layer properties
fn layer_properties(text: &str) -> BTreeMap<String, (i16, i16)> {
    let mut out = BTreeMap::new();
    let mut name: Option<String> = None;
    for line in text.lines() {
        let line = line.trim();
        if let Some(n) = line.strip_prefix("<name>").and_then(|l| l.strip_suffix("</name>")) {
            name = Some(n.to_string());
        } else if let Some(s) = line.strip_prefix("<source>").and_then(|l| l.strip_suffix("</source>")) {
            let n = name.take().unwrap_or_else(|| panic!("source {s} without a name"));
            let (l, d) = s.split_once('/').unwrap_or_else(|| panic!("unparsed source '{s}'"));
            let d = d.split('@').next().unwrap();
            out.insert(n, (l.parse().expect("layer number"), d.parse().expect("datatype")));
        }
    }
    out
}

/// name and stream types to layer and datatype, from the layer map
fn layer_map(text: &str) -> Vec<(String, String, i16, i16)> {
    let mut out = Vec::new();
    for line in text.lines() {
        if line.starts_with('#') || line.trim().is_empty() {
            continue;
        }
        let f: Vec<&str> = line.split_whitespace().collect();
        assert_eq!(f.len(), 4, "unparsed layer map line '{line}'");
        out.push((f[0].to_string(), f[1].to_string(), f[2].parse().unwrap(), f[3].parse().unwrap()));
    }
    out
}

fn purpose(name: &str) -> (&str, &str) {
    match name.split_once('.') {
        Some((base, p)) => (base, p),
        None => (name, "drawing"),
    }
}

fn disagreements(tech: &Tech, kit: &BTreeMap<String, (i16, i16)>) -> Vec<String> {
    let mut out = Vec::new();
    for (name, number) in tech.layers() {
        let (base, p) = purpose(name);
        let key = format!("{base}.{p}");
        match kit.get(&key) {
            None => out.push(format!("{key} is not in the kit's layer properties")),
            Some(theirs) if theirs != number => out.push(format!("{name}: {number:?} against the kit's {theirs:?}")),
            Some(_) => {}
        }
    }
    out
}

#[test]
fn every_layer_agrees_with_the_kit_layer_properties() {
    let kit = layer_properties(&kit_file("sg13g2.lyp"));
    assert!(kit.len() > 100, "only {} layers read from the kit", kit.len());
    let tech = Tech::for_kit("ihp-sg13g2").unwrap();
    assert!(tech.layers().count() >= 20);
    assert_eq!(disagreements(&tech, &kit), Vec::<String>::new());
}

#[test]
fn a_wrong_layer_number_is_caught() {
    let kit = layer_properties(&kit_file("sg13g2.lyp"));
    let text = include_str!("../tech/sg13g2.toml").replace("\"Metal2\" = [10, 0]", "\"Metal2\" = [11, 0]");
    let wrong = Tech::parse(&text).unwrap();
    assert_eq!(disagreements(&wrong, &kit), vec!["Metal2: (11, 0) against the kit's (10, 0)".to_string()]);
    let text = include_str!("../tech/sg13g2.toml").replace("\"Metal1.text\" = [8, 25]", "\"Metal1.nokit\" = [8, 25]");
    let unknown = Tech::parse(&text).unwrap();
    assert_eq!(disagreements(&unknown, &kit), vec!["Metal1.nokit is not in the kit's layer properties".to_string()]);
}

#[test]
fn metals_and_vias_agree_with_the_kit_layer_map() {
    let map = layer_map(&kit_file("sg13g2.map"));
    let tech = Tech::for_kit("ihp-sg13g2").unwrap();
    let mut checked = 0;
    for (name, &(layer, datatype)) in tech.layers() {
        let (base, p) = purpose(name);
        let found = map.iter().find(|(n, types, _, _)| match p {
            "drawing" => n == base && (types.contains("NET") || types == "VIA"),
            "pin" => n == base && types == "PIN,LEFPIN",
            "text" => n == "NAME" && *types == format!("{base}/PIN"),
            _ => false,
        });
        if let Some((_, _, l, d)) = found {
            assert_eq!((layer, datatype), (*l, *d), "{name}");
            checked += 1;
        }
    }
    // Metal1 to Metal5, TopMetal1 and TopMetal2 with pin and text, Via1 to
    // Via4, TopVia1 and TopVia2
    assert_eq!(checked, 27);
}

/// RPSQ of each conductor and RPV of each via in the kit's typical
/// interconnect technology file.
fn itf_values(text: &str) -> BTreeMap<String, f64> {
    let mut out = BTreeMap::new();
    for line in text.lines() {
        let mut words = line.split_whitespace();
        let (Some(kind), Some(name)) = (words.next(), words.next()) else { continue };
        let key = match kind {
            "CONDUCTOR" => "RPSQ=",
            "VIA" => "RPV=",
            _ => continue,
        };
        let at = line.find(key).unwrap_or_else(|| panic!("no {key} in '{line}'")) + key.len();
        let value = line[at..].split(|c: char| c.is_whitespace() || c == '}').next().unwrap();
        out.insert(name.to_string(), value.parse().unwrap_or_else(|_| panic!("unparsed '{line}'")));
    }
    out
}

fn resistance_disagreements(tech: &Tech, itf: &BTreeMap<String, f64>) -> Vec<String> {
    let mut out = Vec::new();
    let mut check = |name: &str, ours: f64| match itf.get(name) {
        Some(theirs) if (theirs - ours).abs() < 1e-9 => {}
        theirs => out.push(format!("{name}: {ours} against the kit's {theirs:?}")),
    };
    for m in &tech.metals {
        check(&m.name, m.sheet);
        if let (Some(via), Some(r)) = (&m.via, m.via_resistance) {
            check(via, r);
        }
    }
    out
}

#[test]
fn sheet_and_via_resistances_agree_with_the_kit_interconnect_file() {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set");
    let path = PathBuf::from(root).join("ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf");
    let text = fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()));
    let itf = itf_values(&text);
    let tech = Tech::for_kit("ihp-sg13g2").unwrap();
    assert_eq!(tech.metals.len(), 7);
    assert_eq!(resistance_disagreements(&tech, &itf), Vec::<String>::new());
    let wrong = Tech::parse(&include_str!("../tech/sg13g2.toml").replace("sheet = 0.011", "sheet = 0.022")).unwrap();
    assert_eq!(resistance_disagreements(&wrong, &itf), vec!["TopMetal2: 0.022 against the kit's Some(0.011)".to_string()]);
}
