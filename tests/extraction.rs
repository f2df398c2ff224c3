use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use column::parasitics::{matched, Wiring};

const LATCH_CORES: [&str; 2] = ["latch_core", "latch_core_pfet_tail"];

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn run(command: &mut Command) -> String {
    let output = command.current_dir(root()).output().unwrap_or_else(|e| panic!("{command:?} did not start: {e}"));
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "{command:?} failed:\n{text}");
    text
}

/// Builds the library where the sign-off configuration looks for it and has
/// signoff extract the latch cores, once for all tests of this file, since
/// they share build/.
fn extracted() -> &'static [(&'static str, PathBuf)] {
    static EXTRACTED: OnceLock<Vec<(&'static str, PathBuf)>> = OnceLock::new();
    EXTRACTED.get_or_init(|| {
        run(Command::new(env!("CARGO_BIN_EXE_column")).args(["build", "--params", "params/library.toml", "--out", "build"]));
        run(Command::new("signoff").args(["extract", "signoff/comparator.toml"]).args(LATCH_CORES));
        LATCH_CORES
            .iter()
            .map(|cell| (*cell, root().join(format!("build/extracted/{cell}.spice"))))
            .collect()
    })
}

/// Capacitance of `net` by an AC run of the netlist's wiring alone, with every
/// other port held at ground: the current into the net is j 2 pi f C.
fn simulated_capacitance(cell: &str, path: &Path, net: &str) -> f64 {
    let text = std::fs::read_to_string(path).unwrap();
    let ports: Vec<&str> = text
        .lines()
        .find_map(|l| l.strip_prefix(".subckt "))
        .expect("the extracted netlist has a .subckt line")
        .split_whitespace()
        .skip(1)
        .collect();
    let wiring: String = text
        .lines()
        .filter(|l| !l.starts_with(['X', 'x', 'M', 'm']))
        .map(|l| format!("{l}\n"))
        .collect();
    let sources: String = ports
        .iter()
        .map(|p| {
            let drive = if *p == net { "dc 0 ac 1" } else { "0" };
            format!("V{p} {p} 0 {drive}\n")
        })
        .collect();
    let deck = format!(
        "wiring capacitance of {net}\n{wiring}Xcell {} {cell}\n{sources}.control\nac lin 1 1meg 1meg\nlet c = -imag(i(V{net})) / (2 * pi * 1e6)\nprint c\n.endc\n.end\n",
        ports.join(" ")
    );
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("wiring_{cell}_{net}"));
    std::fs::create_dir_all(&folder).unwrap();
    let deck_path = folder.join("wiring.sp");
    std::fs::write(&deck_path, deck).unwrap();
    let log = run(Command::new("ngspice").arg("-b").arg(&deck_path));
    let value = log
        .lines()
        .find_map(|l| l.trim().strip_prefix("c = "))
        .unwrap_or_else(|| panic!("ngspice printed no capacitance:\n{log}"));
    value.trim().parse().unwrap_or_else(|_| panic!("'{value}' is not a number"))
}

#[test]
fn latch_core_halves_carry_equal_wiring() {
    for (cell, path) in extracted() {
        let wiring = Wiring::load(path).unwrap();
        let (q, qb) = wiring.pair("q", "qb").unwrap();
        println!("{cell}: q {:.4} fF, qb {:.4} fF without their mutual capacitance", q * 1e15, qb * 1e15);
        if let Err(e) = matched(("q", q), ("qb", qb), 0.05) {
            panic!("{cell}: {e}");
        }
    }
}

#[test]
fn wiring_totals_agree_with_an_ac_simulation() {
    for (cell, path) in extracted() {
        let wiring = Wiring::load(path).unwrap();
        for net in ["q", "qb", "tail"] {
            let parsed = wiring.total(net).unwrap();
            let simulated = simulated_capacitance(cell, path, net);
            let error = (parsed - simulated).abs() / simulated;
            assert!(error < 0.01, "{cell} {net}: {parsed:e} F read against {simulated:e} F simulated");
        }
    }
}
