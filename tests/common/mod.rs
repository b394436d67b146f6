use std::fs;
use std::path::PathBuf;
use std::process::Command;

/// The kit's ngspice folder: models, OSDI and its .spiceinit.
pub fn kit() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set");
    PathBuf::from(root).join("ihp-sg13g2/libs.tech/ngspice")
}

/// Runs `deck` in a folder of its own with the kit's .spiceinit and the
/// given files beside it, one thread, and returns what ngspice printed.
/// The machine's PDK names another kit, so it is set for ngspice alone.
pub fn ngspice(name: &str, files: &[(&str, &str)], deck: &str) -> String {
    let dir = std::env::temp_dir().join(format!("victile-{name}-{}", std::process::id()));
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    fs::copy(kit().join(".spiceinit"), dir.join(".spiceinit")).expect("the kit's .spiceinit");
    for (file, text) in files {
        fs::write(dir.join(file), text).unwrap();
    }
    fs::write(dir.join("deck.cir"), deck).unwrap();
    let out = Command::new("ngspice")
        .args(["-b", "deck.cir"])
        .current_dir(&dir)
        .env("PDK", "ihp-sg13g2")
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice runs");
    fs::remove_dir_all(&dir).unwrap();
    format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr))
}

/// The number printed for `name`, as `name = value` by print or meas.
pub fn figure(text: &str, name: &str) -> f64 {
    text.lines()
        .find_map(|l| {
            let (key, value) = l.split_once('=')?;
            (key.trim() == name).then_some(value)
        })
        .unwrap_or_else(|| panic!("ngspice printed no {name}:\n{text}"))
        .split_whitespace()
        .next()
        .unwrap()
        .parse()
        .unwrap_or_else(|_| panic!("{name} is no number:\n{text}"))
}

/// The model sections of the kit's typical corner at 27 C, as signoff
/// gives them at tt.
#[allow(dead_code)]
pub fn typical_models() -> String {
    format!(
        ".lib {m}/cornerMOSlv.lib mos_tt\n.lib {m}/cornerRES.lib res_typ\n\
         .lib {m}/cornerCAP.lib cap_typ\n.temp 27\n",
        m = kit().join("models").display()
    )
}

/// `benches/NAME.sp` as signoff runs it: its title line, then `header`,
/// then the rest of the bench with `extra` lines added to its control block.
#[allow(dead_code)]
pub fn bench_deck(name: &str, header: &str, extra: &str) -> String {
    let bench = fs::read_to_string(format!("benches/{name}.sp")).expect("the bench");
    let (title, rest) = bench.split_once('\n').unwrap();
    let rest = rest.replacen(".endc", &format!("{extra}\n.endc"), 1);
    format!("{title}\n{header}{rest}")
}
