mod common;

use std::fs;
use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};

use victile::ota::{build, design};
use victile::sizing::ota::{corners, load_spec, size};
use victile::tech::Tech;

const STANDIN: &str = "tests/cases/standin/ota_fd.spice";

/// The values of the behavioural stand-in. The differential loop has one
/// pole, gm over the load, and a DC gain of gm rout; the common-mode loop
/// has a DC gain of gmc rout gmerr rerr = 100.
#[derive(Clone)]
struct Standin {
    gm: f64,
    rout: f64,
    imax: f64,
    sign: f64,
    vos: f64,
    cmoff: f64,
    glitch: f64,
    gmc: f64,
    gmerr: f64,
    rerr: f64,
    cerr: f64,
    kic: f64,
    ccouple: f64,
    rshort: f64,
}

impl Default for Standin {
    fn default() -> Self {
        Standin {
            gm: 1e-3,
            rout: 1e6,
            imax: 1.0,
            sign: 1.0,
            vos: 0.0,
            cmoff: 0.0,
            glitch: 0.0,
            gmc: 100e-6,
            gmerr: 10e-6,
            rerr: 100e3,
            cerr: 50e-15,
            kic: 0.0,
            ccouple: 0.0,
            rshort: 1e12,
        }
    }
}

impl Standin {
    fn params(&self) -> String {
        format!(
            ".param gm={:e} rout={:e} imax={:e} sign={:e} vos={:e} cmoff={:e} glitch={:e} gmc={:e} \
             gmerr={:e} rerr={:e} cerr={:e} kic={:e} ccouple={:e} rshort={:e}\n",
            self.gm, self.rout, self.imax, self.sign, self.vos, self.cmoff, self.glitch, self.gmc,
            self.gmerr, self.rerr, self.cerr, self.kic, self.ccouple, self.rshort
        )
    }

    /// Each output's DC error against vocm in unity feedback, in mV: the
    /// common-mode loop leaves cmoff T / (1 + T), and the differential loop
    /// splits vos A / (1 + A) between the outputs.
    fn output_errors_mv(&self) -> (f64, f64) {
        let t = self.gmc * self.rout * self.gmerr * self.rerr;
        let a = self.gm * self.rout;
        let cm = self.cmoff * t / (1.0 + t);
        let dm = self.vos * a / (1.0 + a) / 2.0;
        ((cm + dm) * 1e3, (cm - dm) * 1e3)
    }
}

static RUNS: AtomicUsize = AtomicUsize::new(0);

/// A bench on the stand-in at a supply of `vdd`, in a run folder of its own.
fn on_standin(bench: &str, standin: &Standin, vdd: f64) -> String {
    let netlist = fs::read_to_string(STANDIN).expect("the stand-in");
    let header = format!(".param vdd={vdd}\n{}.include ota_fd.spice\n", standin.params());
    let run = RUNS.fetch_add(1, Ordering::Relaxed);
    let text = common::ngspice(&format!("standin-{bench}-{run}"), &[("ota_fd.spice", &netlist)], &common::bench_deck(bench, &header, ""));
    assert!(!text.contains("Error"), "ngspice failed on {bench}:\n{text}");
    text
}

fn figures(text: &str, names: &[&str]) -> Vec<f64> {
    names.iter().map(|n| common::figure(text, n)).collect()
}

fn offsets(cmoff: f64, vos: f64) -> Standin {
    Standin { cmoff, vos, ..Standin::default() }
}

// The unequal errors put 23.9 mV on one output and 1.9 mV on the other,
// a common mode of 12.9 mV; a check of either output alone would pass one
// order. The small ones put 19.9 and 1.9 mV, a common mode of 10.9 mV.
const UNEQUAL: [(f64, f64); 2] = [(13e-3, 22e-3), (13e-3, -22e-3)];
const SMALL: (f64, f64) = (11e-3, 18e-3);

#[test]
fn standin_output_errors_by_hand() {
    let (p, n) = offsets(UNEQUAL[0].0, UNEQUAL[0].1).output_errors_mv();
    assert!((p - 23.86).abs() < 0.01 && (n - 1.88).abs() < 0.01, "{p} {n}");
    let text = on_standin("op", &offsets(UNEQUAL[0].0, UNEQUAL[0].1), 1.2);
    assert!((common::figure(&text, "vocm_err_mv") - (p + n) / 2.0).abs() < 0.01);
}

// One pole: the unity-gain frequency is gm / (2 pi C) with C the 1 pF load
// and the stand-in's 20 fF of input capacitance, 156.0 MHz; the gain is
// gm rout, 60 dB.
#[test]
fn loop_dm_on_the_standin_against_hand_calculation() {
    let text = on_standin("loop_dm", &Standin::default(), 1.2);
    let [gain, ugf, pm] = figures(&text, &["gain_db", "ugf_mhz", "pm_deg"])[..] else { unreachable!() };
    let hand = 1e-3 / (2.0 * std::f64::consts::PI * 1.02e-12) / 1e6;
    assert!((ugf / hand - 1.0).abs() < 0.02, "UGF {ugf} MHz against {hand} by hand");
    assert!((gain - 60.0).abs() < 0.1, "{gain}");
    assert!((85.0..=90.5).contains(&pm), "{pm}");
}

#[test]
fn loop_dm_fails_a_positive_loop() {
    let text = on_standin("loop_dm", &Standin { sign: -1.0, ..Standin::default() }, 1.2);
    assert!(common::figure(&text, "phase_1hz_deg").abs() > 160.0);
    assert_eq!(figures(&text, &["gain_db", "ugf_mhz", "pm_deg"]), [0.0, 0.0, -180.0]);
}

#[test]
fn loop_dm_fails_unequal_output_errors_in_both_orders() {
    for (cmoff, vos) in UNEQUAL {
        let text = on_standin("loop_dm", &offsets(cmoff, vos), 1.2);
        assert_eq!(figures(&text, &["gain_db", "ugf_mhz", "pm_deg"]), [0.0, 0.0, -180.0], "cmoff {cmoff} vos {vos}");
    }
    let text = on_standin("loop_dm", &offsets(SMALL.0, SMALL.1), 1.2);
    assert!(common::figure(&text, "pm_deg") > 80.0);
}

// 11.9 mV and 12.3 mV of cmoff leave 11.8 and 12.2 mV on each output,
// just inside and just past 1 % of 1.2 V.
#[test]
fn loop_dm_common_mode_limit() {
    let inside = on_standin("loop_dm", &offsets(11.9e-3, 0.0), 1.2);
    assert!(common::figure(&inside, "pm_deg") > 80.0);
    let past = on_standin("loop_dm", &offsets(12.3e-3, 0.0), 1.2);
    assert_eq!(common::figure(&past, "pm_deg"), -180.0);
}

// With kic = 2 the wired connection sees less load and crosses higher, so
// its margin is the lesser; with kic = -1 it sees more and the held one is.
#[test]
fn loop_cm_takes_the_lesser_margin_in_both_orders() {
    for (kic, wired_is_less) in [(2.0, true), (-1.0, false)] {
        let standin = Standin { kic, ccouple: 0.5e-12, ..Standin::default() };
        let text = on_standin("loop_cm", &standin, 1.2);
        let [held, wired, pm] = figures(&text, &["pm_held_deg", "pm_wired_deg", "pm_deg"])[..] else { unreachable!() };
        assert!((held - wired).abs() > 3.0, "kic {kic}: margins {held} and {wired} are too close to tell");
        assert_eq!(wired < held, wired_is_less, "kic {kic}: held {held}, wired {wired}");
        assert_eq!(pm, held.min(wired), "kic {kic}");
    }
}

#[test]
fn loop_cm_fails_unequal_output_errors_and_a_positive_loop() {
    for (cmoff, vos) in UNEQUAL {
        let text = on_standin("loop_cm", &offsets(cmoff, vos), 1.2);
        assert_eq!(common::figure(&text, "pm_deg"), -180.0, "cmoff {cmoff} vos {vos}");
    }
    let text = on_standin("loop_cm", &Standin { gmerr: -10e-6, ..Standin::default() }, 1.2);
    assert_eq!(common::figure(&text, "pm_deg"), -180.0);
}

// A current drawn from each output moves the common mode by rout / (1 + T),
// 9.90 mV per uA, so 1 % of 1.2 V takes 1.212 uA either way.
#[test]
fn loop_cm_shift_and_range_against_hand_calculation() {
    let text = on_standin("loop_cm", &Standin::default(), 1.2);
    let shift = common::figure(&text, "cm_shift_mv_per_ua");
    let range = common::figure(&text, "cm_range_ua");
    assert!((shift + 1e6 / 101.0 * 1e-3).abs() < 0.01, "{shift}");
    assert!((range - 12.0 / (1e3 / 101.0)).abs() < 0.01, "{range}");
    let sink = common::figure(&text, "cm_sink_10ua_mv");
    let source = common::figure(&text, "cm_source_10ua_mv");
    assert!((sink + 99.01).abs() < 0.05 && (source - 99.01).abs() < 0.05, "{sink} {source}");
}

// Each output's current saturates at imax, so the differential output is
// 2 rout imax tanh(gm vid / 2 imax) and its gain gm rout sech^2. The gain
// is 1 dB down where tanh^2 = 1 - 0.891251, at 0.2638 Vpp for imax =
// 0.2 uA and rout = 1 MOhm.
#[test]
fn swing_against_hand_calculation_and_its_common_mode_limit() {
    let standin = |cmoff: f64| Standin { imax: 0.2e-6, cmoff, ..Standin::default() };
    let hand = 4.0 * 1e6 * 0.2e-6 * (1.0f64 - 0.891251).sqrt();
    let text = on_standin("swing", &standin(0.0), 1.2);
    let swing = common::figure(&text, "vout_pp_v");
    assert!((swing / hand - 1.0).abs() < 0.005, "{swing} Vpp against {hand} by hand");
    let inside = on_standin("swing", &standin(11.9e-3), 1.2);
    assert!((common::figure(&inside, "vout_pp_v") - swing).abs() < 1e-6);
    let past = on_standin("swing", &standin(12.3e-3), 1.2);
    assert_eq!(common::figure(&past, "vout_pp_v"), 0.0);
}

// gm = 5 mS keeps the last 10 % of the step slewing, so 10 % to 90 % of it
// runs at 2 imax / C, 49.0 V/us with C = 1.02 pF.
#[test]
fn step_slew_against_hand_calculation() {
    let standin = Standin { gm: 5e-3, imax: 25e-6, ..Standin::default() };
    let text = on_standin("step", &standin, 1.2);
    let slew = common::figure(&text, "slew_v_us");
    let hand = 2.0 * 25e-6 / 1.02e-12 / 1e6;
    assert!((slew / hand - 1.0).abs() < 0.03, "{slew} V/us against {hand} by hand");
}

// The settled step is 0.5 A / (1 + A): 0.4889 V at A = 44, 2.2 % short,
// and 0.4909 V at A = 54, 1.8 % short.
#[test]
fn step_fails_a_step_that_does_not_settle_to_its_height() {
    let gain = |a: f64| Standin { gm: 5e-3, rout: a / 5e-3, ..Standin::default() };
    let short = on_standin("step", &gain(44.0), 1.2);
    assert!((common::figure(&short, "vstep") - 0.4889).abs() < 5e-4);
    assert_eq!(common::figure(&short, "slew_v_us"), 0.0);
    let inside = on_standin("step", &gain(54.0), 1.2);
    assert!((common::figure(&inside, "vstep") - 0.4909).abs() < 5e-4);
    assert!(common::figure(&inside, "slew_v_us") > 0.0);
}

#[test]
fn step_fails_shorted_outputs_and_unequal_errors() {
    let text = on_standin("step", &Standin { rshort: 1.0, imax: 25e-6, ..Standin::default() }, 1.2);
    assert!(common::figure(&text, "vstep").abs() < 0.01);
    assert_eq!(common::figure(&text, "slew_v_us"), 0.0);
    for (cmoff, vos) in UNEQUAL {
        let text = on_standin("step", &Standin { imax: 25e-6, ..offsets(cmoff, vos) }, 1.2);
        assert_eq!(common::figure(&text, "slew_v_us"), 0.0, "cmoff {cmoff} vos {vos}");
    }
}

// The row holds each output, so the small unequal errors, whose common
// mode of 10.9 mV would pass, fail on the 19.9 mV output.
#[test]
fn startup_takes_the_worse_output_in_both_orders() {
    for (cmoff, vos) in UNEQUAL.into_iter().chain([SMALL, (SMALL.0, -SMALL.1)]) {
        let (p, n) = offsets(cmoff, vos).output_errors_mv();
        let text = on_standin("startup", &offsets(cmoff, vos), 1.2);
        assert!((common::figure(&text, "worst_mv") - p.abs().max(n.abs())).abs() < 0.05, "cmoff {cmoff} vos {vos}");
        assert_eq!(common::figure(&text, "settled"), 0.0, "cmoff {cmoff} vos {vos}");
    }
    let text = on_standin("startup", &offsets(4e-3, 4e-3), 1.2);
    assert_eq!(common::figure(&text, "settled"), 1.0);
}

// 11.0 mV on each output is inside 1 % of 1.2 V and past 1 % of 1.08 V.
#[test]
fn startup_limit_is_one_percent_of_the_run_supply() {
    let standin = offsets(11.11e-3, 0.0);
    let text = on_standin("startup", &standin, 1.2);
    assert_eq!(figures(&text, &["limit_mv", "settled"]), [12.0, 1.0]);
    let text = on_standin("startup", &standin, 1.08);
    assert!((common::figure(&text, "limit_mv") - 10.8).abs() < 1e-9);
    assert_eq!(common::figure(&text, "settled"), 0.0);
}

// A 50 mV excursion between 2.4 and 2.6 us has gone again at 3 us, where
// the bench used to look.
#[test]
fn startup_judges_the_whole_last_microsecond() {
    let text = on_standin("startup", &Standin { glitch: 50e-3, ..Standin::default() }, 1.2);
    assert!(common::figure(&text, "worst_mv") > 40.0);
    assert_eq!(common::figure(&text, "settled"), 0.0);
}

fn schematic() -> String {
    let tech = Tech::for_kit("ihp-sg13g2").unwrap();
    let spec = load_spec(Path::new("specs/ota_fd.toml")).unwrap();
    let sized = size(&spec, &corners(Path::new("tables")).unwrap()).unwrap();
    let (cells, _) = build(&tech, &design(&sized).unwrap()).unwrap();
    cells.into_iter().find(|(name, _)| name == "ota_fd").unwrap().1.spice
}

/// A bench at tt on `netlist`, with `lines` added before the bench's own
/// circuit and `extra` lines to its control block.
fn at_typical(name: &str, bench: &str, netlist: &str, lines: &str, extra: &str) -> String {
    let header = format!(".param vdd=1.2\n{}.include ota_fd.spice\n{lines}\n", common::typical_models());
    common::ngspice(name, &[("ota_fd.spice", netlist)], &common::bench_deck(bench, &header, extra))
}

// 1 ohm across the outputs left a 25 uV step, from which the bench once
// read 54.7 V/us.
#[test]
fn step_fails_the_sized_block_with_its_outputs_shorted() {
    let text = at_typical("step-shorted", "step", &schematic(), "rshort voutp voutn 1", "");
    assert!(common::figure(&text, "vstep").abs() < 1e-3);
    assert_eq!(common::figure(&text, "slew_v_us"), 0.0);
}

// The first bias chain: the vbp cascode's gate on vcn, which a PMOS copy of
// vbp raises through two stacked NMOS diodes. With no start-up circuit it
// draws under a quarter of its current half a microsecond after the ramp
// at tt, and it has not settled in the last microsecond. Built from the
// 2.5/1 um and 8/1 um mirror units, the copy draws 301 uA against the sized
// block's 264 uA half a microsecond after the ramp and settles within
// 8.2 mV, so the case no longer holds at tt.
#[test]
#[ignore = "listed miss: built from the short mirror units, the first bias chain starts with the ramp at tt"]
fn startup_fails_a_bias_chain_that_starts_late() {
    let netlist = schematic();
    let moved = netlist.replace("Xvbpcascoden vbp vocm vbp_sink vss", "Xvbpcascoden vbp vcn vbp_sink vss");
    assert_ne!(moved, netlist, "the vbp cascode is not where the test expects it");
    // a copy of the vbp diode's two units over two stacks of four units of
    // the vbp sink, each a diode
    let units = |name: &str, nets: &str, device: &str, count: usize| -> String {
        (1..=count).map(|k| format!("X{name}{k} {nets} {device}\n")).collect()
    };
    let branch = units("vcnsource", "vcn vbp vdd vdd", "sg13_lv_pmos w=8u l=1u ng=2", 2)
        + &units("vcntop", "vcn vcn vcn_middle vss", "sg13_lv_nmos w=2.5u l=1u ng=1", 4)
        + &units("vcnbottom", "vcn_middle vcn_middle vss vss", "sg13_lv_nmos w=2.5u l=1u ng=1", 4)
        + ".ends ota_fd\n";
    let late = moved.replace(".ends ota_fd\n", &branch);
    let supply = "meas tran supply_a find i(vsupply) at=1.5u\nlet idd_ua = -supply_a*1e6\nprint idd_ua";
    let text = at_typical("startup-late", "startup", &late, "", supply);
    let sized = at_typical("startup-sized", "startup", &netlist, "", supply);
    let (late_idd, sized_idd) = (common::figure(&text, "idd_ua"), common::figure(&sized, "idd_ua"));
    assert!(late_idd < 0.25 * sized_idd, "{late_idd} uA against {sized_idd} uA");
    assert_eq!(common::figure(&text, "settled"), 0.0);
    assert_eq!(common::figure(&sized, "settled"), 1.0);
}
