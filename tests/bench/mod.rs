//! Runs a bench deck of `benches/` outside signoff, on a netlist that a test
//! chooses, such as a stand-in with a known capacitor or a patched copy of the
//! comparator's schematic. The deck is assembled the way `signoff sim` does
//! it: the corner's models, temperature, seed and parameters first, then the
//! cells, then the deck, with the parameters repeated at the end so that they
//! override the deck's own defaults.

#![allow(dead_code)]

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

use column::sizing::Specification;

pub const SPEC: &str = "signoff/comparator.limits.toml";
pub const SCHEMATIC: &str = "build/spice/comparator.spice";

/// What one ngspice run printed.
#[derive(Debug)]
pub struct Run {
    pub succeeded: bool,
    pub figures: BTreeMap<String, f64>,
    pub log: String,
}

impl Run {
    pub fn figure(&self, name: &str) -> f64 {
        match self.figures.get(name) {
            Some(value) => *value,
            None => panic!("the run printed no {name}:\n{}", self.log),
        }
    }
}

/// A bench deck with the conditions of one run.
pub struct Bench {
    pub deck: PathBuf,
    pub corner: String,
    pub params: Vec<(String, f64)>,
    pub mismatch_seed: Option<u32>,
    /// The seed of a run without mismatch, such as the noise bench's sources.
    pub seed: Option<u32>,
}

impl Bench {
    pub fn new(deck: &str, corner: &str) -> Bench {
        Bench {
            deck: PathBuf::from(deck),
            corner: corner.to_string(),
            params: Vec::new(),
            mismatch_seed: None,
            seed: None,
        }
    }

    pub fn param(mut self, name: &str, value: f64) -> Bench {
        self.params.push((name.to_string(), value));
        self
    }

    pub fn mismatch(mut self, seed: u32) -> Bench {
        self.mismatch_seed = Some(seed);
        self
    }

    pub fn seed(mut self, seed: u32) -> Bench {
        self.seed = Some(seed);
        self
    }

    /// Runs the deck in `folder`, which is emptied first, with `cells` as the
    /// netlist that defines the comparator.
    pub fn run(&self, folder: &Path, cells: &str) -> Run {
        let _ = std::fs::remove_dir_all(folder);
        std::fs::create_dir_all(folder).unwrap();
        let deck = std::fs::read_to_string(&self.deck)
            .unwrap_or_else(|e| panic!("{}: {e}", self.deck.display()));
        std::fs::write(folder.join("cells.spice"), cells).unwrap();
        std::fs::write(folder.join("run.sp"), self.assemble(&deck)).unwrap();
        std::fs::write(
            folder.join(".spiceinit"),
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n",
        )
        .unwrap();
        let output = Command::new("ngspice")
            .args(["-b", "run.sp"])
            .current_dir(folder)
            .output()
            .expect("ngspice runs");
        let log = format!(
            "{}{}",
            String::from_utf8_lossy(&output.stdout),
            String::from_utf8_lossy(&output.stderr)
        );
        std::fs::write(folder.join("run.log"), &log).unwrap();
        Run {
            succeeded: output.status.success(),
            figures: figures(&log),
            log,
        }
    }

    fn assemble(&self, deck: &str) -> String {
        let spec = Specification::load(Path::new(SPEC)).unwrap();
        let corner = spec
            .corners
            .iter()
            .find(|c| c.name == self.corner)
            .unwrap_or_else(|| panic!("no corner {}", self.corner));
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is set");
        let section = match self.mismatch_seed {
            Some(_) => format!("{}_mm", corner.process),
            None => corner.process.clone(),
        };

        let mut params = String::new();
        let c = &corner.params;
        for (name, value) in [
            ("vdd", corner.vdd),
            ("vcm", c.vcm),
            ("fclk", c.fclk),
            ("dvin", c.dvin),
            ("cload", c.cload),
        ] {
            writeln!(params, ".param {name}={value:e}").unwrap();
        }
        for (name, value) in &self.params {
            writeln!(params, ".param {name}={value:e}").unwrap();
        }

        let mut lines = deck.lines();
        let title = lines.next().unwrap_or("");
        let mut body: Vec<&str> = lines.collect();
        while body.last().map(|l| l.trim().is_empty()) == Some(true) {
            body.pop();
        }
        if body.last().map(|l| l.trim().eq_ignore_ascii_case(".end")) == Some(true) {
            body.pop();
        }

        let mut text = String::new();
        writeln!(text, "{title}").unwrap();
        writeln!(text, ".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice {section}").unwrap();
        writeln!(text, ".option seed={}", self.mismatch_seed.or(self.seed).unwrap_or(1)).unwrap();
        writeln!(text, ".temp {}", corner.temp).unwrap();
        text.push_str(&params);
        writeln!(text, ".include cells.spice").unwrap();
        for line in body {
            writeln!(text, "{line}").unwrap();
        }
        text.push_str(&params);
        text.push_str(".end\n");
        text
    }
}

/// Every `name = number` line of a log; a later line wins.
pub fn figures(log: &str) -> BTreeMap<String, f64> {
    let mut found = BTreeMap::new();
    for line in log.lines() {
        let mut parts = line.splitn(2, " = ");
        let (Some(name), Some(value)) = (parts.next(), parts.next()) else {
            continue;
        };
        let name = name.trim();
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            continue;
        }
        if let Ok(value) = value.trim().parse::<f64>() {
            found.insert(name.to_string(), value);
        }
    }
    found
}

/// A stand-in from `tests/cases` with some of its parameters set; the later
/// `.param` line overrides the file's defaults.
pub fn standin(path: &str, params: &[(&str, f64)]) -> String {
    let mut text = std::fs::read_to_string(path).unwrap_or_else(|e| panic!("{path}: {e}"));
    text.push_str("\n.param");
    for (name, value) in params {
        text.push_str(&format!(" {name}={value:e}"));
    }
    text.push('\n');
    text
}

pub fn close(what: &str, value: f64, expected: f64, tolerance: f64) {
    assert!(
        (value - expected).abs() <= tolerance,
        "{what} = {value}, expected {expected} within {tolerance}"
    );
}

pub fn printed_none(run: &Run, figures: &[&str]) {
    for figure in figures {
        assert!(!run.figures.contains_key(*figure), "{figure} printed:\n{}", run.log);
    }
}

/// The comparator's schematic as `make` wrote it.
pub fn schematic() -> String {
    std::fs::read_to_string(SCHEMATIC)
        .unwrap_or_else(|e| panic!("{SCHEMATIC}: {e}; run make first"))
}

/// A run folder of this test's own.
pub fn folder(test: &str) -> PathBuf {
    PathBuf::from("build/tests/benches").join(test)
}

/// Applies a patch from `tests/cases` to a copy of `text` and returns the
/// patched copy.
pub fn patched(text: &str, name: &str, patch: &str) -> String {
    let folder = folder(&format!("patch_{name}"));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join(name), text).unwrap();
    let patch = std::fs::canonicalize(patch).unwrap();
    let output = Command::new("patch")
        .args(["--quiet", "--forward", name, "-i"])
        .arg(&patch)
        .current_dir(&folder)
        .output()
        .expect("patch runs");
    assert!(
        output.status.success(),
        "{} does not apply: {}",
        patch.display(),
        String::from_utf8_lossy(&output.stdout)
    );
    std::fs::read_to_string(folder.join(name)).unwrap()
}
