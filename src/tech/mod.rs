use std::collections::BTreeMap;

use serde::Deserialize;

use crate::geom::um_to_nm;

const SG13G2: &str = include_str!("../../tech/sg13g2.toml");

pub const KITS: &[&str] = &["ihp-sg13g2"];

#[derive(Debug, Deserialize)]
struct TechFile {
    kit: String,
    grid: f64,
    layers: BTreeMap<String, (i16, i16)>,
    group: Vec<RuleGroup>,
    metal: Vec<MetalFile>,
    devices: BTreeMap<String, DeviceLimitsFile>,
    wide_space: Vec<WideSpaceFile>,
}

#[derive(Debug, Deserialize)]
struct WideSpaceFile {
    rule: String,
    layer: String,
    width: f64,
    run: f64,
    outside: Option<String>,
}

/// A wide-line space: the rule's space applies beside a line of the layer
/// wider than `width` over a parallel run longer than `run`, outside the
/// layer named by `outside`.
#[derive(Clone, Debug)]
pub struct WideSpace {
    pub rule: String,
    pub layer: String,
    pub space: i64,
    pub width: i64,
    pub run: i64,
    pub outside: Option<String>,
}

#[derive(Debug, Deserialize)]
struct RuleGroup {
    #[allow(dead_code)]
    source: String,
    rules: BTreeMap<String, f64>,
}

#[derive(Debug, Deserialize)]
struct MetalFile {
    name: String,
    rule: String,
    area: Option<String>,
    sheet: f64,
    via: Option<String>,
    via_rule: Option<String>,
    #[serde(default)]
    enclosure: Vec<String>,
    array_space: Option<String>,
    via_resistance: Option<f64>,
}

#[derive(Debug, Deserialize)]
struct DeviceLimitsFile {
    min_w: f64,
    max_w: f64,
    min_l: f64,
    max_l: f64,
    /// one gate where the kit gives no count
    max_ng: Option<i64>,
}

/// One metal of the stack and the via above it. The enclosure rules of a
/// via are those of both metals, and the array space applies where both
/// axes of an array hold more than three cuts.
#[derive(Clone, Debug)]
pub struct Metal {
    pub name: String,
    pub rule: String,
    pub area: Option<String>,
    /// ohm per square
    pub sheet: f64,
    pub via: Option<String>,
    pub via_rule: Option<String>,
    pub enclosure: Vec<String>,
    pub array_space: Option<String>,
    /// ohm per cut
    pub via_resistance: Option<f64>,
}

#[derive(Clone, Copy, Debug)]
pub struct DeviceLimits {
    pub min_w: i64,
    pub max_w: i64,
    pub min_l: i64,
    pub max_l: i64,
    pub max_ng: i64,
}

#[derive(Clone, Debug)]
pub struct Tech {
    pub kit: String,
    pub grid: i64,
    layers: BTreeMap<String, (i16, i16)>,
    /// rule values in nanometres, or square nanometres for areas
    rules: BTreeMap<String, i64>,
    pub metals: Vec<Metal>,
    devices: BTreeMap<String, DeviceLimits>,
    pub wide_spaces: Vec<WideSpace>,
}

impl Tech {
    pub fn for_kit(kit: &str) -> Result<Tech, String> {
        match kit {
            "ihp-sg13g2" => Tech::parse(SG13G2),
            _ => Err(format!(
                "--kit: unknown kit '{kit}' (known: {})",
                KITS.join(", ")
            )),
        }
    }

    pub fn parse(text: &str) -> Result<Tech, String> {
        let file: TechFile =
            toml::from_str(text).map_err(|e| format!("technology file: {}", e.message()))?;
        let grid = um_to_nm(file.grid).map_err(|e| format!("technology grid: {e}"))?;
        let mut rules = BTreeMap::new();
        for group in &file.group {
            for (name, value) in &group.rules {
                let nm = if is_area_rule(name) {
                    (value * 1e6).round() as i64
                } else {
                    um_to_nm(*value).map_err(|e| format!("rule {name}: {e}"))?
                };
                if rules.insert(name.clone(), nm).is_some() {
                    return Err(format!("rule {name} is given twice"));
                }
            }
        }
        let mut metals = Vec::new();
        for m in file.metal {
            let named = [&m.area, &m.array_space].into_iter().flatten().chain(&m.enclosure);
            if let Some(missing) = named.into_iter().find(|r| !rules.contains_key(*r)) {
                return Err(format!("metal {}: rule {missing} is not in the technology file", m.name));
            }
            if m.via.is_some() && (m.via_rule.is_none() || m.enclosure.is_empty() || m.via_resistance.is_none()) {
                return Err(format!("metal {}: its via lacks a rule, an enclosure or a resistance", m.name));
            }
            metals.push(Metal {
                name: m.name,
                rule: m.rule,
                area: m.area,
                sheet: m.sheet,
                via: m.via,
                via_rule: m.via_rule,
                enclosure: m.enclosure,
                array_space: m.array_space,
                via_resistance: m.via_resistance,
            });
        }
        let mut devices = BTreeMap::new();
        for (name, d) in file.devices {
            let conv = |v: f64| um_to_nm(v).map_err(|e| format!("device {name}: {e}"));
            devices.insert(
                name.clone(),
                DeviceLimits {
                    min_w: conv(d.min_w)?,
                    max_w: conv(d.max_w)?,
                    min_l: conv(d.min_l)?,
                    max_l: conv(d.max_l)?,
                    max_ng: d.max_ng.unwrap_or(1),
                },
            );
        }
        let mut wide_spaces = Vec::new();
        for w in file.wide_space {
            let space = *rules
                .get(&w.rule)
                .ok_or_else(|| format!("wide space: rule {} is not in the technology file", w.rule))?;
            let conv = |v: f64| um_to_nm(v).map_err(|e| format!("wide space {}: {e}", w.rule));
            wide_spaces.push(WideSpace {
                space,
                width: conv(w.width)?,
                run: conv(w.run)?,
                rule: w.rule,
                layer: w.layer,
                outside: w.outside,
            });
        }
        Ok(Tech {
            kit: file.kit,
            grid,
            layers: file.layers,
            rules,
            metals,
            devices,
            wide_spaces,
        })
    }

    /// A rule value in nanometres (square nanometres for an area rule).
    /// A name missing from the technology is a bug in the generator.
    pub fn rule(&self, name: &str) -> i64 {
        match self.rules.get(name) {
            Some(v) => *v,
            None => panic!("rule {name} is not in the technology file"),
        }
    }

    pub fn layer(&self, name: &str) -> Result<(i16, i16), String> {
        self.layers
            .get(name)
            .copied()
            .ok_or_else(|| format!("layer {name} is not in the technology file"))
    }

    pub fn layers(&self) -> impl Iterator<Item = (&String, &(i16, i16))> {
        self.layers.iter()
    }

    pub fn metal_index(&self, name: &str) -> Option<usize> {
        self.metals.iter().position(|m| m.name == name)
    }

    pub fn device(&self, name: &str) -> Option<DeviceLimits> {
        self.devices.get(name).copied()
    }

    pub fn device_names(&self) -> Vec<String> {
        self.devices.keys().cloned().collect()
    }
}

fn is_area_rule(name: &str) -> bool {
    matches!(
        name,
        "Act.d" | "Gat.e" | "pSD.k" | "M1.d" | "M2.d" | "M3.d" | "M4.d" | "M5.d" | "MIM.f" | "MIM.g"
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unknown_kit_is_refused() {
        let err = Tech::for_kit("nokit").unwrap_err();
        assert!(err.contains("unknown kit 'nokit'"), "{err}");
        assert_eq!(err.lines().count(), 1);
    }

    #[test]
    fn rules_are_in_nanometres() {
        let t = Tech::for_kit("ihp-sg13g2").unwrap();
        assert_eq!(t.rule("M2.b"), 210);
        assert_eq!(t.rule("V1.b1"), 290);
        assert_eq!(t.rule("M1.d"), 90_000);
        assert_eq!(t.grid, 5);
        assert_eq!(t.layer("Metal3.text").unwrap(), (30, 25));
        assert!(t.layer("nokit_metal").is_err());
    }

    #[test]
    fn garbled_technology_is_refused() {
        assert!(Tech::parse("kit = ").is_err());
        let off_grid = SG13G2.replace("\"M2.b\" = 0.21", "\"M2.b\" = 0.2101");
        assert!(Tech::parse(&off_grid).unwrap_err().contains("M2.b"));
        let unknown = SG13G2.replace("enclosure = [\"TV2.c\", \"TV2.d\"]", "enclosure = [\"TV2.c\", \"TV2.nokit\"]");
        assert_eq!(Tech::parse(&unknown).unwrap_err(), "metal TopMetal1: rule TV2.nokit is not in the technology file");
        let bare = SG13G2.replace("via_resistance = 1.1\n", "");
        assert!(Tech::parse(&bare).unwrap_err().contains("metal TopMetal1: its via lacks"));
    }
}
