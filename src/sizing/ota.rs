use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::path::Path;

use serde::{Deserialize, Serialize};

use crate::parse::parse_unit;
use crate::device::UnitParams;
use crate::sizing::tables::{Point, Table};

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Targets {
    pub ugf_mhz: f64,
    pub gain_db: f64,
    pub load_pf: f64,
    pub vdd: f64,
    pub vocm: f64,
    pub ibias_ua: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Budget {
    pub tail_ua: f64,
    pub cascode_ua: f64,
    pub fixed_sink_ua: f64,
    pub booster_ua: f64,
    pub error_ua: f64,
    pub error_diode_ua: f64,
    pub vbp_branch_ua: f64,
    pub vcp_branch_ua: f64,
    pub feedforward_ff: f64,
    pub output_wiring_ff: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct UnitChoice {
    pub unit: String,
    pub gm_id: Option<f64>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Headroom {
    pub input_vds: f64,
    pub input_vsb: f64,
    pub source_vds: f64,
    pub pcascode_vds: f64,
    pub pcascode_vsb: f64,
    pub ncascode_vds: f64,
    pub sink_vds: f64,
    pub booster_vds: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Spec {
    pub targets: Targets,
    pub budget: Budget,
    pub units: BTreeMap<String, UnitChoice>,
    pub headroom: Headroom,
}

const UNITS: [&str; 8] = ["n_mirror", "n_input", "n_cmfb", "p_mirror", "p_cascode", "p_load", "vcp_diode", "sense"];

impl Spec {
    pub fn parse(text: &str) -> Result<Spec, String> {
        let spec: Spec = toml::from_str(text).map_err(|e| format!("--spec: {}", e.message()))?;
        for name in UNITS {
            let choice = spec
                .units
                .get(name)
                .ok_or_else(|| format!("--spec: [units] has no {name}"))?;
            parse_unit(&choice.unit).map_err(|e| format!("--spec: units.{name}: {e}"))?;
        }
        for name in spec.units.keys() {
            if !UNITS.contains(&name.as_str()) {
                return Err(format!("--spec: unknown unit '{name}' (known: {})", UNITS.join(", ")));
            }
        }
        for name in ["n_mirror", "n_cmfb", "p_mirror", "p_cascode", "p_load"] {
            if spec.units[name].gm_id.is_none() {
                return Err(format!("--spec: units.{name} has no gm_id"));
            }
        }
        Ok(spec)
    }

    fn unit(&self, name: &str) -> UnitParams {
        parse_unit(&self.units[name].unit).expect("checked in parse")
    }
}

/// One corner of the predictions: the tables of its transistors, the
/// factor on the typical sense resistance of its resistor corner and
/// temperature, and its supply against the nominal one.
pub struct Corner {
    pub name: &'static str,
    pub nmos: Table,
    pub pmos: Table,
    pub rsense_factor: f64,
    pub supply_factor: f64,
}

/// rhigh sheet resistance against typical at a resistor corner, with the
/// kit's temperature coefficients about 27 C
pub fn rhigh_factor(corner: &str, temp: f64) -> f64 {
    let sheet = match corner {
        "bcs" => 1020.0 / 1360.0,
        "wcs" => 1700.0 / 1360.0,
        _ => 1.0,
    };
    let dt = temp - 27.0;
    sheet * (1.0 - 2300e-6 * dt + 2.1e-6 * dt * dt)
}

pub fn corners(tables: &Path) -> Result<Vec<Corner>, String> {
    let load = |device: &str, corner: &str| Table::load(&tables.join(format!("{device}_{corner}.csv")));
    let corner = |name, transistors, rsense_factor, supply_factor| -> Result<Corner, String> {
        Ok(Corner {
            name,
            nmos: load("sg13_lv_nmos", transistors)?,
            pmos: load("sg13_lv_pmos", transistors)?,
            rsense_factor,
            supply_factor,
        })
    };

    // the locked corners, then the two crossings that give the least gain
    Ok(vec![
        corner("tt", "tt", rhigh_factor("typ", 27.0), 1.0)?,
        corner("slow", "ss", rhigh_factor("wcs", 125.0), 1.0)?,
        corner("fast", "ff", rhigh_factor("bcs", -40.0), 1.0)?,
        corner("ss_bcs_hot", "ss", rhigh_factor("bcs", 125.0), 1.0)?,
        corner("ff_hot_low", "ff_hot", rhigh_factor("bcs", 125.0), 0.9)?,
    ])
}

/// The figures that the sizing predicts at one corner.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Prediction {
    pub corner: String,
    pub source_vds_v: f64,
    pub gm1_us: f64,
    pub gm_fold_us: f64,
    pub rout_p_mohm: f64,
    pub rout_n_mohm: f64,
    pub rsense_mohm: f64,
    pub load_pf: f64,
    pub gain_db: f64,
    pub ugf_mhz: f64,
}

#[derive(Clone, Debug, Serialize)]
pub struct Count {
    pub role: String,
    pub unit: String,
    pub count: usize,
    pub current_ua: f64,
}

/// The units of the CMFB amplifier's load: on the sense side the diode A
/// and D, a copy of the reference side's diode B, and C, a copy of A that
/// feeds the vcmfb diode.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct ErrorLoad {
    pub a: usize,
    pub b: usize,
    pub c: usize,
    pub d: usize,
}

#[derive(Clone, Debug, Serialize)]
pub struct Sized {
    pub counts: Vec<Count>,
    pub error_load: ErrorLoad,
    pub sense_units: usize,
    pub sense_unit: String,
    pub sense_unit_ohm: f64,
    pub feedforward_um: f64,
    pub feedforward_ff: f64,
    pub idd_ua: f64,
    pub prediction: Vec<Prediction>,
}

fn um(nm: i64) -> f64 {
    nm as f64 / 1000.0
}

/// A device of `count` units of `unit` that carries `current` uA, at its
/// own VDS and VSB in one corner's table.
fn bias(table: &Table, unit: &UnitParams, count: usize, current: f64, vds: f64, vsb: f64) -> Result<Point, String> {
    let width = um(unit.w_nm) * count as f64;
    table.by_current(current / width, um(unit.l_nm), vds, vsb)
}

/// gm in uS and output resistance in MOhm
fn small_signal(p: &Point, current: f64) -> (f64, f64) {
    let gm = p.gm_id * current;
    (gm, p.gm_gds / gm)
}

fn parallel(values: &[f64]) -> f64 {
    1.0 / values.iter().map(|v| 1.0 / v).sum::<f64>()
}

fn rhigh_unit_ohm(unit: &UnitParams) -> f64 {
    let w = um(unit.w_nm);
    1360.0 * um(unit.l_nm) / (w - 0.08) + 2.0 * 80e-6 / (w * 1e-6)
}

fn mim_ff(side: f64) -> f64 {
    1.5 * side * side + 0.04 * 4.0 * side
}

struct Stack<'a> {
    spec: &'a Spec,
    input: UnitParams,
    input_count: usize,
    pcascode: UnitParams,
    pcascode_count: usize,
    source: UnitParams,
    source_count: usize,
    mirror: UnitParams,
    cmfb: UnitParams,
    ncascode_count: usize,
    fixed_count: usize,
    cmfb_count: usize,
    booster_count: usize,
    booster_load_count: usize,
    feedforward_ff: f64,
}

const SETTLE_STEPS: usize = 20;

/// The fixed point of `step` from `start`, once two values lie within 1 uV,
/// or None after SETTLE_STEPS steps.
fn settle(start: f64, step: impl Fn(f64) -> Result<f64, String>) -> Result<Option<f64>, String> {
    let mut v = start;
    for _ in 0..SETTLE_STEPS {
        let next = step(v)?;
        if (next - v).abs() < 1e-6 {
            return Ok(Some(next));
        }
        v = next;
    }
    Ok(None)
}

impl Stack<'_> {
    /// The PMOS sources' drain voltage at a corner: the vcp diode's
    /// source-gate voltage less the cascodes', whose source is the folding
    /// node. Each is found by fixed-point iteration, the diode's from the
    /// supply's half and the sources' from the headroom.
    fn source_vds(&self, c: &Corner) -> Result<f64, String> {
        let b = &self.spec.budget;
        let vcp = self.spec.unit("vcp_diode");
        let vdd = self.spec.targets.vdd * c.supply_factor;
        let unsettled = || format!("ota: the PMOS sources' drain voltage at {} does not settle in {SETTLE_STEPS} steps", c.name);
        let diode = settle(vdd / 2.0, |v| Ok(bias(&c.pmos, &vcp, 1, b.vcp_branch_ua, v, 0.0)?.vgs))?.ok_or_else(unsettled)?;
        settle(self.spec.headroom.source_vds, |v| {
            let pc = bias(&c.pmos, &self.pcascode, self.pcascode_count, b.cascode_ua, vdd - v - self.spec.targets.vocm, v)?;
            Ok(diode - pc.vgs)
        })?
        .ok_or_else(unsettled)
    }

    fn predict(&self, c: &Corner, rsense_typ_mohm: f64) -> Result<Prediction, String> {
        let h = &self.spec.headroom;
        let b = &self.spec.budget;
        let i1 = b.tail_ua / 2.0;
        let source_current = i1 + b.cascode_ua;

        // A lower supply shortens only the input devices and the PMOS
        // cascodes. The folding nodes sit a fixed VSG difference below vdd,
        // set by the vcp diode and the cascodes, while the outputs stay at
        // vocm and the tail stays at vocm less the input's VGS.
        let drop = self.spec.targets.vdd * (1.0 - c.supply_factor);
        let input_vds = h.input_vds - drop;
        let source_vds = self.source_vds(c)?;
        let pcascode_vds = self.spec.targets.vdd * c.supply_factor - source_vds - self.spec.targets.vocm;

        let input = bias(&c.nmos, &self.input, self.input_count, i1, input_vds, h.input_vsb)?;
        let (gm1, ro_in) = small_signal(&input, i1);
        let (_, ro_source) = small_signal(&bias(&c.pmos, &self.source, self.source_count, source_current, source_vds, 0.0)?, source_current);
        let pcascode = bias(&c.pmos, &self.pcascode, self.pcascode_count, b.cascode_ua, pcascode_vds, source_vds)?;
        let (gm_pc, ro_pc) = small_signal(&pcascode, b.cascode_ua);
        let ncascode = bias(&c.nmos, &self.mirror, self.ncascode_count, b.cascode_ua, h.ncascode_vds, h.sink_vds)?;
        let (gm_nc, ro_nc) = small_signal(&ncascode, b.cascode_ua);
        let cmfb_current = b.cascode_ua - b.fixed_sink_ua;
        let (_, ro_fixed) = small_signal(&bias(&c.nmos, &self.mirror, self.fixed_count, b.fixed_sink_ua, h.sink_vds, 0.0)?, b.fixed_sink_ua);
        let (_, ro_cmfb) = small_signal(&bias(&c.nmos, &self.cmfb, self.cmfb_count, cmfb_current, h.sink_vds, 0.0)?, cmfb_current);
        let (gm_b, ro_b) = small_signal(&bias(&c.nmos, &self.mirror, self.booster_count, b.booster_ua, h.booster_vds, 0.0)?, b.booster_ua);
        let (_, ro_bload) = small_signal(&bias(&c.pmos, &self.source, self.booster_load_count, b.booster_ua, h.source_vds, 0.0)?, b.booster_ua);

        // Both cascodes have their source on a signal node and their body on
        // a rail, so gmb adds to gm in every cascode term. Left out, it read
        // the gain 1 to 2 dB low.
        let gm_pc = gm_pc * (1.0 + pcascode.gmb_gm);
        let gm_nc = gm_nc * (1.0 + ncascode.gmb_gm);

        // gm in uS and resistances in MOhm make gm * r a plain ratio
        let r_fold = parallel(&[ro_in, ro_source]);
        let gm_fold = gm1 * r_fold / (r_fold + 1.0 / gm_pc);
        let rout_p = ro_pc + r_fold * (1.0 + gm_pc * ro_pc);
        let booster = gm_b * parallel(&[ro_b, ro_bload]);
        let rout_n = (1.0 + booster) * (1.0 + gm_nc * ro_nc) * parallel(&[ro_fixed, ro_cmfb]);
        let rsense = rsense_typ_mohm * c.rsense_factor;
        let gain = gm_fold * parallel(&[rout_p, rout_n, rsense]);

        let gate_ff = input.cgg_w_ff_um * um(self.input.w_nm) * self.input_count as f64;
        let load_pf = self.spec.targets.load_pf + (b.output_wiring_ff + self.feedforward_ff + gate_ff) / 1000.0;
        let ugf = gm_fold * 1e-6 / (2.0 * PI * load_pf * 1e-12) / 1e6;
        Ok(Prediction {
            corner: c.name.to_string(),
            source_vds_v: source_vds,
            gm1_us: gm1,
            gm_fold_us: gm_fold,
            rout_p_mohm: rout_p,
            rout_n_mohm: rout_n,
            rsense_mohm: rsense,
            load_pf,
            gain_db: 20.0 * gain.log10(),
            ugf_mhz: ugf,
        })
    }
}

/// `unit` with its width scaled by `ratio`, on the grid of each finger.
fn scaled_unit(unit: &UnitParams, ratio: f64) -> String {
    let step = 5 * unit.ng;
    let w_nm = ((unit.w_nm as f64 * ratio / step as f64).round() as i64).max(1) * step;
    format!("{}:w={}u,l={}u,ng={}", unit.device, w_nm as f64 / 1000.0, um(unit.l_nm), unit.ng)
}

fn round_count(current: f64, per_unit: f64) -> usize {
    ((current / per_unit).round() as usize).max(1)
}

pub fn size(spec: &Spec, corners: &[Corner]) -> Result<Sized, String> {
    let t = &spec.targets;
    let b = &spec.budget;
    let h = &spec.headroom;
    let tt = corners
        .iter()
        .find(|c| c.name == "tt")
        .ok_or("ota: the corners hold no tt, where the units are sized")?;

    // current of one unit at its gm/ID at tt
    let per_unit = |name: &str, table: &Table, vds: f64, vsb: f64| -> Result<f64, String> {
        let unit = spec.unit(name);
        let gm_id = spec.units[name].gm_id.unwrap();
        let p = table.by_gm_id(gm_id, um(unit.l_nm), vds, vsb)?;
        Ok(p.id_w_ua_um * um(unit.w_nm))
    };
    let n_unit = per_unit("n_mirror", &tt.nmos, h.sink_vds, 0.0)?;
    let p_unit = per_unit("p_mirror", &tt.pmos, h.source_vds, 0.0)?;
    let c_unit = per_unit("p_cascode", &tt.pmos, h.pcascode_vds, h.pcascode_vsb)?;
    let l_unit = per_unit("p_load", &tt.pmos, h.source_vds, 0.0)?;
    let f_unit = per_unit("n_cmfb", &tt.nmos, h.sink_vds, 0.0)?;

    // every NMOS mirror copies the ibias diode, every PMOS mirror the vbp diode
    let reference = round_count(t.ibias_ua, n_unit);
    let i_n = t.ibias_ua / reference as f64;
    let vbp_diode = round_count(b.vbp_branch_ua, p_unit);
    let i_p = b.vbp_branch_ua / vbp_diode as f64;
    let i1 = b.tail_ua / 2.0;
    let cmfb_current = b.cascode_ua - b.fixed_sink_ua;

    let mut stack = Stack {
        spec,
        input: spec.unit("n_input"),
        input_count: 1,
        pcascode: spec.unit("p_cascode"),
        pcascode_count: round_count(b.cascode_ua, c_unit),
        source: spec.unit("p_mirror"),
        source_count: round_count(i1 + b.cascode_ua, i_p),
        mirror: spec.unit("n_mirror"),
        cmfb: spec.unit("n_cmfb"),
        ncascode_count: round_count(b.cascode_ua, i_n),
        fixed_count: round_count(b.fixed_sink_ua, i_n),
        cmfb_count: round_count(cmfb_current, f_unit),
        booster_count: round_count(b.booster_ua, i_n),
        booster_load_count: round_count(b.booster_ua, i_p),
        feedforward_ff: 0.0,
    };

    // the feed-forward capacitor: the square MIM nearest the budget
    let side = ((b.feedforward_ff / 1.5).sqrt() * 2.0).round() / 2.0;
    stack.feedforward_ff = mim_ff(side);

    // the input pair: the fewest units that reach the unity-gain target at
    // every corner, with a sense resistance that is large enough not to
    // matter for the speed
    let mut found = false;
    for count in 1..=64 {
        stack.input_count = count;
        // a wide pair runs so weakly inverted that the hot fast table ends
        // first, which is as far as the search can go
        let worst = corners
            .iter()
            .map(|c| stack.predict(c, 1e6).map(|p| p.ugf_mhz))
            .collect::<Result<Vec<f64>, String>>()
            .map_err(|e| format!("ota: no input pair of up to {count} units reaches {} MHz ({e})", t.ugf_mhz))?
            .into_iter()
            .fold(f64::INFINITY, f64::min);
        if worst >= t.ugf_mhz {
            found = true;
            break;
        }
    }
    if !found {
        return Err(format!("ota: no input pair of up to 64 units reaches {} MHz", t.ugf_mhz));
    }

    // the sense chains: the fewest units that hold the gain target at every
    // corner, both crossings among them
    let sense = spec.unit("sense");
    let unit_ohm = rhigh_unit_ohm(&sense);
    let mut sense_units = 0;
    let mut prediction = Vec::new();
    for n in 1..=64 {
        let rs = n as f64 * unit_ohm / 1e6;
        let p = corners
            .iter()
            .map(|c| stack.predict(c, rs))
            .collect::<Result<Vec<Prediction>, String>>()?;
        if p.iter().all(|q| q.gain_db >= t.gain_db) {
            sense_units = n;
            prediction = p;
            break;
        }
    }
    if sense_units == 0 {
        return Err(format!("ota: no sense chain of up to 64 units holds {} dB", t.gain_db));
    }

    let input_unit_current = i1 / stack.input_count as f64;
    let error_pair = round_count(b.error_ua / 2.0, input_unit_current);

    // The cascode of the vbp branch runs at the input units' current density,
    // so that its source sits at the tail's voltage. Its units are the input
    // unit widened or narrowed by the ratio of the currents, since the branch
    // rarely carries a whole number of input units' currents.
    let vbp_cascode_count = round_count(b.vbp_branch_ua, input_unit_current);
    let vbp_cascode_unit = scaled_unit(
        &stack.input,
        b.vbp_branch_ua / (vbp_cascode_count as f64 * input_unit_current),
    );
    let error_load = ErrorLoad {
        a: round_count(b.error_diode_ua, l_unit),
        b: round_count(b.error_ua / 2.0, l_unit),
        c: round_count(cmfb_current, l_unit),
        d: 0,
    };
    if error_load.a >= error_load.b {
        return Err(format!(
            "ota: budget.error_diode_ua ({} uA) leaves none of the sense side's {} uA to the copy of the reference diode",
            b.error_diode_ua,
            b.error_ua / 2.0
        ));
    }
    let error_load = ErrorLoad { d: error_load.b - error_load.a, ..error_load };
    // the load must be drawable as two rows that share a centroid
    crate::ota::load_pattern(&error_load)?;

    let idd = 2.0 * (i1 + b.cascode_ua)
        + 2.0 * b.booster_ua
        + b.error_ua
        + cmfb_current
        + b.vbp_branch_ua
        + b.vcp_branch_ua
        + t.ibias_ua;

    let n = &spec.units["n_mirror"].unit;
    let ni = &spec.units["n_input"].unit;
    let p = &spec.units["p_mirror"].unit;
    let pc = &spec.units["p_cascode"].unit;
    let pl = &spec.units["p_load"].unit;
    let f = &spec.units["n_cmfb"].unit;
    let counts = vec![
        ("reference", n, reference, t.ibias_ua),
        ("tail", n, round_count(b.tail_ua, i_n), b.tail_ua),
        ("inpair", ni, stack.input_count, i1),
        ("source", p, stack.source_count, i1 + b.cascode_ua),
        ("pcascode", pc, stack.pcascode_count, b.cascode_ua),
        ("ncascode", n, stack.ncascode_count, b.cascode_ua),
        ("fixedsink", n, stack.fixed_count, b.fixed_sink_ua),
        ("cmfbsink", f, stack.cmfb_count, cmfb_current),
        ("booster", n, stack.booster_count, b.booster_ua),
        ("boosterload", p, stack.booster_load_count, b.booster_ua),
        ("errortail", n, round_count(b.error_ua, i_n), b.error_ua),
        ("errorpair", ni, error_pair, b.error_ua / 2.0),
        ("errorload", pl, error_load.a + error_load.b + error_load.c + error_load.d, b.error_ua / 2.0),
        ("cmfbdiode", f, stack.cmfb_count, cmfb_current),
        ("vbpsink", n, round_count(b.vbp_branch_ua, i_n), b.vbp_branch_ua),
        ("vbpcascoden", &vbp_cascode_unit, vbp_cascode_count, b.vbp_branch_ua),
        ("vbpcascode", pc, round_count(b.vbp_branch_ua, c_unit), b.vbp_branch_ua),
        ("vbpdiode", p, vbp_diode, b.vbp_branch_ua),
        ("vcpsink", n, round_count(b.vcp_branch_ua, i_n), b.vcp_branch_ua),
        ("vcpdiode", &spec.units["vcp_diode"].unit, 1, b.vcp_branch_ua),
    ]
    .into_iter()
    .map(|(role, unit, count, current)| Count {
        role: role.to_string(),
        unit: unit.clone(),
        count,
        current_ua: current,
    })
    .collect::<Vec<Count>>();

    Ok(Sized {
        counts,
        error_load,
        sense_units,
        sense_unit: spec.units["sense"].unit.clone(),
        sense_unit_ohm: unit_ohm,
        feedforward_um: side,
        feedforward_ff: stack.feedforward_ff,
        idd_ua: idd,
        prediction,
    })
}

pub fn load_spec(path: &Path) -> Result<Spec, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("--spec: cannot read {}: {e}", path.display()))?;
    Spec::parse(&text)
}

/// The sizes and predictions as TOML, and a table of the predictions for
/// the terminal.
pub fn report(s: &Sized) -> (String, String) {
    let toml = toml::to_string(s).expect("sizes serialise");
    let mut table = String::from("corner   gm1 uS  Gm uS  Rout,p MOhm  Rout,n MOhm  Rsense MOhm  load pF  gain dB  UGF MHz\n");
    for p in &s.prediction {
        table.push_str(&format!(
            "{:<8} {:>6.0} {:>6.0} {:>12.2} {:>12.1} {:>12.2} {:>8.3} {:>8.2} {:>8.1}\n",
            p.corner, p.gm1_us, p.gm_fold_us, p.rout_p_mohm, p.rout_n_mohm, p.rsense_mohm, p.load_pf, p.gain_db, p.ugf_mhz
        ));
    }
    table.push_str(&format!("supply current {:.0} uA\n", s.idd_ua));
    (format!("# sizes of ota_fd, written by victile ota from its specification; do not edit\n{toml}"), table)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_fixed_point_settles_in_twenty_steps_or_is_refused() {
        // a step that halves the error moves 0.3 / 2^k and meets 1 uV at its
        // twentieth step; one that keeps 52 % of it needs a twenty-first
        let v = settle(0.0, |v| Ok(0.5 * v + 0.3)).unwrap().unwrap();
        assert!((v - 0.6).abs() < 1e-6, "{v}");
        assert_eq!(settle(0.0, |v| Ok(0.52 * v + 0.288)).unwrap(), None);
        assert_eq!(settle(0.0, |v| Ok(1.0 - v)).unwrap(), None);
        assert_eq!(settle(0.0, |_| Err("no table".to_string())).unwrap_err(), "no table");
    }

    fn spec_text() -> String {
        std::fs::read_to_string("specs/ota_fd.toml").unwrap()
    }

    fn sized(text: &str) -> Result<Sized, String> {
        let spec = Spec::parse(text)?;
        size(&spec, &corners(Path::new("tables")).unwrap())
    }

    fn count(s: &Sized, role: &str) -> usize {
        s.counts.iter().find(|c| c.role == role).unwrap().count
    }

    #[test]
    fn rhigh_factor_by_hand() {
        // 0.75 (1020 / 1360) at 125 C: 1 - 2300e-6 * 98 + 2.1e-6 * 98^2 = 0.79477
        assert!((rhigh_factor("bcs", 125.0) - 0.75 * 0.7947684).abs() < 1e-6);
        assert!((rhigh_factor("typ", 27.0) - 1.0).abs() < 1e-12);
        assert!(rhigh_factor("wcs", 27.0) > rhigh_factor("typ", 27.0));
        // the 0.5 x 77 um unit: 1360 * 77 / 0.42 + 320 ohm
        let unit = parse_unit("rhigh:w=0.5u,l=77u").unwrap();
        assert!((rhigh_unit_ohm(&unit) - 249_653.3).abs() < 1.0);
        // the 10 um MIM: 150 fF of area and 1.6 fF of perimeter
        assert!((mim_ff(10.0) - 151.6).abs() < 1e-9);
    }

    #[test]
    fn both_crossings_take_bcs_rhigh_at_125_c() {
        let c = corners(Path::new("tables")).unwrap();
        let factor = |name: &str| c.iter().find(|c| c.name == name).unwrap().rsense_factor;
        // bcs at 125 C, 0.75 of the typical sheet times 0.79477
        assert!((factor("ff_hot_low") - 0.75 * 0.7947684).abs() < 1e-6);
        assert!((factor("ss_bcs_hot") - 0.75 * 0.7947684).abs() < 1e-6);
        assert!(factor("ff_hot_low") < rhigh_factor("typ", 125.0));
    }

    #[test]
    fn mirror_counts_follow_the_currents() {
        let s = sized(&spec_text()).unwrap();
        // 5 uA a mirror unit and a CMFB mirror unit, 10 uA a PMOS unit and
        // 2.5 uA an error load unit at their gm/ID; the input pair's three
        // units run at 16.7 uA each
        assert_eq!(count(&s, "reference"), 2);
        assert_eq!(count(&s, "tail"), 20);
        assert_eq!(count(&s, "source"), 7);
        assert_eq!(count(&s, "ncascode"), 4);
        assert_eq!(count(&s, "fixedsink"), 1);
        assert_eq!(count(&s, "cmfbsink"), 3);
        assert_eq!(count(&s, "pcascode"), 4);
        assert_eq!(count(&s, "vbpcascode"), 4);
        assert_eq!(count(&s, "inpair"), 3);
        assert_eq!(count(&s, "vbpcascoden"), 1);
        let vbp_cascode = s.counts.iter().find(|c| c.role == "vbpcascoden").unwrap();
        assert_eq!(vbp_cascode.unit, "sg13_lv_nmos:w=12u,l=1u,ng=2");
        assert_eq!(count(&s, "vbpsink"), 4);
        assert_eq!(count(&s, "vbpdiode"), 2);
        assert_eq!(count(&s, "vcpsink"), 2);
        assert_eq!(count(&s, "cmfbdiode"), 3);
        assert_eq!(count(&s, "errortail"), 12);
        assert_eq!(count(&s, "errorpair"), 2);
        assert_eq!(s.error_load, ErrorLoad { a: 4, b: 12, c: 6, d: 8 });
        assert_eq!(count(&s, "errorload"), 30);
        assert_eq!(s.feedforward_um, 7.0);
        assert!((s.idd_ua - 275.0).abs() < 1e-9);
        let spec = Spec::parse(&spec_text()).unwrap();
        let names: Vec<&str> = s.prediction.iter().map(|p| p.corner.as_str()).collect();
        assert_eq!(names, ["tt", "slow", "fast", "ss_bcs_hot", "ff_hot_low"]);
        for p in &s.prediction {
            assert!(p.gain_db >= spec.targets.gain_db && p.ugf_mhz >= spec.targets.ugf_mhz, "{p:?}");
        }
    }

    #[test]
    fn the_worst_corner_decides_whatever_the_order() {
        let spec = Spec::parse(&spec_text()).unwrap();
        let mut c = corners(Path::new("tables")).unwrap();
        let forward = size(&spec, &c).unwrap();
        c.reverse();
        let backward = size(&spec, &c).unwrap();
        assert_eq!(count(&forward, "inpair"), count(&backward, "inpair"));
        assert_eq!(forward.sense_units, backward.sense_units);
    }

    #[test]
    fn targets_just_past_reach_are_refused() {
        let s = sized(&spec_text()).unwrap();
        let slow_ugf = s.prediction.iter().map(|p| p.ugf_mhz).fold(f64::INFINITY, f64::min);
        // one more input unit is found for a target just above the least UGF
        let above = spec_text().replace("ugf_mhz = 60.0", &format!("ugf_mhz = {:.1}", slow_ugf + 0.1));
        assert_eq!(count(&sized(&above).unwrap(), "inpair"), count(&s, "inpair") + 1);
        let far = spec_text().replace("ugf_mhz = 60.0", "ugf_mhz = 1000.0");
        assert!(sized(&far).unwrap_err().contains("no input pair"));
        let gain = spec_text().replace("gain_db = 51.0", "gain_db = 80.0");
        assert!(sized(&gain).unwrap_err().contains("no sense chain"));
    }

    #[test]
    fn bad_specifications_are_refused() {
        assert!(Spec::parse("[targets]").is_err());
        let missing = spec_text().replace("p_load = ", "p_spare = ");
        assert!(Spec::parse(&missing).unwrap_err().contains("unknown unit 'p_spare'") || Spec::parse(&missing).unwrap_err().contains("no p_load"));
        let device = spec_text().replace("n_mirror = { unit = \"sg13_lv_nmos:", "n_mirror = { unit = \"nokit_nmos:");
        assert!(Spec::parse(&device).unwrap_err().contains("unknown device 'nokit_nmos'"));
        let no_gm_id = spec_text().replace(", gm_id = 14.7", "");
        assert!(Spec::parse(&no_gm_id).unwrap_err().contains("units.n_mirror has no gm_id"));
        assert!(corners(Path::new("nokit_tables")).is_err());
    }

    #[test]
    fn the_sense_chain_is_the_shortest_that_holds_the_gain_at_every_corner() {
        let s = sized(&spec_text()).unwrap();
        let spec = Spec::parse(&spec_text()).unwrap();
        let least = s.prediction.iter().map(|p| p.gain_db).fold(f64::INFINITY, f64::min);
        assert!(least >= spec.targets.gain_db);
        // a target just above the least predicted gain takes at least one
        // more unit, and the low-supply crossing is the corner that decides
        let above = spec_text().replace("gain_db = 51.0", &format!("gain_db = {:.2}", least + 0.01));
        assert!(sized(&above).unwrap().sense_units > s.sense_units);
        let worst = s.prediction.iter().min_by(|a, b| a.gain_db.partial_cmp(&b.gain_db).unwrap()).unwrap();
        assert_eq!(worst.corner, "ff_hot_low");
    }

    #[test]
    fn a_lower_supply_shortens_only_the_upper_stack() {
        let spec = Spec::parse(&spec_text()).unwrap();
        let mut c = corners(Path::new("tables")).unwrap();
        let nominal = size(&spec, &c).unwrap();
        let low = c.iter_mut().find(|c| c.name == "ff_hot_low").unwrap();
        low.supply_factor = 1.0;
        let full = size(&spec, &c).unwrap();
        let at = |s: &Sized| s.prediction.iter().find(|p| p.corner == "ff_hot_low").unwrap().clone();
        let (reduced, whole) = (at(&nominal), at(&full));
        assert!(reduced.rout_p_mohm < 0.6 * whole.rout_p_mohm, "{reduced:?} against {whole:?}");
        assert!((reduced.rout_n_mohm - whole.rout_n_mohm).abs() < 1e-9);
        assert!(reduced.gain_db < whole.gain_db);
    }

    #[test]
    fn a_scaled_unit_stays_on_the_grid_of_each_finger() {
        let unit = parse_unit("sg13_lv_nmos:w=10u,l=1u,ng=2").unwrap();
        assert_eq!(scaled_unit(&unit, 1.2), "sg13_lv_nmos:w=12u,l=1u,ng=2");
        assert_eq!(scaled_unit(&unit, 0.8), "sg13_lv_nmos:w=8u,l=1u,ng=2");
        // 10 um by 1.0003 is 10.003 um, which rounds to 10.0 um over two
        // fingers of 5 nm steps
        assert_eq!(scaled_unit(&unit, 1.0003), "sg13_lv_nmos:w=10u,l=1u,ng=2");
        assert_eq!(scaled_unit(&unit, 1.0007), "sg13_lv_nmos:w=10.01u,l=1u,ng=2");
        for ratio in [0.37, 1.19, 1.2345] {
            parse_unit(&scaled_unit(&unit, ratio)).unwrap();
        }
    }

    #[test]
    fn error_loads_that_cannot_be_drawn_are_refused() {
        // the diode at the whole sense side leaves no current for D
        let whole = spec_text().replace("error_diode_ua = 10.0", "error_diode_ua = 30.0");
        assert!(sized(&whole).unwrap_err().contains("error_diode_ua"));
        let inside = spec_text().replace("error_diode_ua = 10.0", "error_diode_ua = 25.0");
        assert_eq!(sized(&inside).unwrap().error_load, ErrorLoad { a: 10, b: 12, c: 6, d: 2 });
    }
}
