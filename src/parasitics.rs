use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use crate::error::{read_file, Error, Result};

/// The wiring capacitors of an extracted netlist, as Magic writes them
/// (`Cw3 q qb 1.20447e-15`), summed for each pair of nets.
#[derive(Debug, Clone, PartialEq)]
pub struct Wiring {
    path: PathBuf,
    between: BTreeMap<(String, String), f64>,
    nets: BTreeSet<String>,
}

fn ordered(a: &str, b: &str) -> (String, String) {
    if a <= b {
        (a.to_string(), b.to_string())
    } else {
        (b.to_string(), a.to_string())
    }
}

/// A SPICE number in farads: plain, or with one of the scale suffixes.
fn farads(word: &str) -> Option<f64> {
    let lower = word.to_ascii_lowercase();
    let scales = [("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3), ("k", 1e3)];
    let (number, scale) = scales
        .iter()
        .find_map(|(suffix, scale)| lower.strip_suffix(suffix).map(|n| (n, *scale)))
        .unwrap_or((lower.as_str(), 1.0));
    let value: f64 = number.parse().ok()?;
    (value.is_finite() && value >= 0.0).then_some(value * scale)
}

impl Wiring {
    pub fn parse(text: &str, path: &Path) -> Result<Wiring> {
        let fail = |line: usize, reason: String| Error::Extracted {
            path: path.to_path_buf(),
            reason: format!("line {line}: {reason}"),
        };
        let mut between = BTreeMap::new();
        let mut nets = BTreeSet::new();
        for (index, line) in text.lines().enumerate() {
            let number = index + 1;
            let words: Vec<&str> = line.split_whitespace().collect();
            let Some(first) = words.first() else { continue };
            if !first.starts_with(['C', 'c']) {
                continue;
            }
            let [_, a, b, value] = words.as_slice() else {
                return Err(fail(number, format!("'{line}' is not a capacitor of two nets and a value")));
            };
            let value = farads(value).ok_or_else(|| fail(number, format!("'{value}' is not a capacitance")))?;
            if a == b {
                return Err(fail(number, format!("capacitor from {a} to itself")));
            }
            *between.entry(ordered(a, b)).or_insert(0.0) += value;
            nets.insert(a.to_string());
            nets.insert(b.to_string());
        }
        if between.is_empty() {
            return Err(Error::Extracted {
                path: path.to_path_buf(),
                reason: String::from("holds no wiring capacitor"),
            });
        }
        Ok(Wiring {
            path: path.to_path_buf(),
            between,
            nets,
        })
    }

    pub fn load(path: &Path) -> Result<Wiring> {
        let text = read_file(path)?;
        Wiring::parse(&text, path)
    }

    fn known(&self, net: &str) -> Result<()> {
        if self.nets.contains(net) {
            Ok(())
        } else {
            Err(Error::Extracted {
                path: self.path.clone(),
                reason: format!("has no capacitor on net {net}"),
            })
        }
    }

    /// Every capacitor on a net, in farads.
    pub fn total(&self, net: &str) -> Result<f64> {
        self.known(net)?;
        Ok(self
            .between
            .iter()
            .filter(|((a, b), _)| a == net || b == net)
            .map(|(_, value)| value)
            .sum())
    }

    /// The capacitors between two nets, in farads.
    pub fn between(&self, a: &str, b: &str) -> Result<f64> {
        self.known(a)?;
        self.known(b)?;
        Ok(self.between.get(&ordered(a, b)).copied().unwrap_or(0.0))
    }

    /// Each net of a pair to everything but the other. The capacitance between
    /// the two is common to both, so leaving it out shows their difference undiluted.
    pub fn pair(&self, a: &str, b: &str) -> Result<(f64, f64)> {
        let mutual = self.between(a, b)?;
        Ok((self.total(a)? - mutual, self.total(b)? - mutual))
    }
}

/// Refuses two capacitances whose difference exceeds `limit` of the smaller one,
/// and returns that relative difference.
pub fn matched(a: (&str, f64), b: (&str, f64), limit: f64) -> Result<f64> {
    let smaller = a.1.min(b.1);
    if ![a.1, b.1].iter().all(|c| c.is_finite() && *c > 0.0) {
        return Err(Error::parameter(
            format!("{} and {}", a.0, b.0),
            format!("{:e} F and {:e} F", a.1, b.1),
            "leave no capacitance to compare",
        ));
    }
    let difference = (a.1 - b.1).abs() / smaller;
    if difference > limit {
        let (larger, lesser) = if a.1 > b.1 { (a.0, b.0) } else { (b.0, a.0) };
        return Err(Error::parameter(
            format!("{} and {}", a.0, b.0),
            format!("{:.4} fF and {:.4} fF", a.1 * 1e15, b.1 * 1e15),
            format!(
                "{larger} carries {:.1} % more than {lesser}, past the {:.1} % allowed",
                difference * 100.0,
                limit * 100.0
            ),
        ));
    }
    Ok(difference)
}

#[cfg(test)]
mod tests {
    use super::*;

    const LATCH: &str = "\
* latch_core, extracted by Magic
.subckt latch_core q qb tail vdd vss
X0 q qb tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
Cw0 q qb 1.5e-15
Cw1 q vss 1.0e-15
Cw2 qb vss 0.7e-15
Cw3 vss qb 0.3e-15
Cw4 q vdd 2f
.ends latch_core
";

    fn wiring(text: &str) -> Result<Wiring> {
        Wiring::parse(text, Path::new("case.spice"))
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-21
    }

    #[test]
    fn totals_add_both_orders_and_suffixes() {
        let w = wiring(LATCH).unwrap();
        assert!(close(w.total("q").unwrap(), 4.5e-15));
        assert!(close(w.total("qb").unwrap(), 2.5e-15));
        assert!(close(w.between("qb", "vss").unwrap(), 1.0e-15));
        assert!(close(w.between("vdd", "qb").unwrap(), 0.0));
        let (q, qb) = w.pair("q", "qb").unwrap();
        assert!(close(q, 3.0e-15) && close(qb, 1.0e-15));
    }

    #[test]
    fn suffixes_scale_as_spice_does() {
        assert_eq!(farads("2f"), Some(2e-15));
        assert_eq!(farads("3p"), Some(3e-12));
        assert_eq!(farads("1meg"), Some(1e6));
        assert_eq!(farads("1.2e-15"), Some(1.2e-15));
        assert_eq!(farads("-1e-15"), None);
        assert_eq!(farads("1x"), None);
        assert_eq!(farads("nan"), None);
    }

    #[test]
    fn garbled_capacitor_is_refused_with_its_line() {
        let err = wiring(&LATCH.replace("Cw2 qb vss 0.7e-15", "Cw2 qb vss 0.7e-15x")).unwrap_err();
        assert!(err.to_string().contains("case.spice: line 6"), "{err}");
        let err = wiring(&LATCH.replace("Cw2 qb vss 0.7e-15", "Cw2 qb 0.7e-15")).unwrap_err();
        assert!(err.to_string().contains("line 6"), "{err}");
        let err = wiring(&LATCH.replace("Cw2 qb vss", "Cw2 qb qb")).unwrap_err();
        assert!(err.to_string().contains("to itself"), "{err}");
    }

    #[test]
    fn netlist_without_capacitors_is_refused() {
        let err = wiring("").unwrap_err();
        assert!(err.to_string().contains("no wiring capacitor"), "{err}");
        let bare: String = LATCH.lines().filter(|l| !l.starts_with('C')).map(|l| format!("{l}\n")).collect();
        assert!(wiring(&bare).is_err());
    }

    #[test]
    fn unknown_net_is_refused() {
        let w = wiring(LATCH).unwrap();
        let err = w.total("tail").unwrap_err();
        assert!(err.to_string().contains("net tail"), "{err}");
        assert!(w.pair("q", "nokit").is_err());
    }

    #[test]
    fn pair_just_past_the_limit_is_refused_in_either_order() {
        assert!(matched(("q", 1.05e-15), ("qb", 1.0e-15), 0.05).is_ok());
        let err = matched(("q", 1.0501e-15), ("qb", 1.0e-15), 0.05).unwrap_err();
        assert!(err.to_string().contains("q carries 5.0 % more than qb"), "{err}");
        let err = matched(("q", 1.0e-15), ("qb", 1.0501e-15), 0.05).unwrap_err();
        assert!(err.to_string().contains("qb carries 5.0 % more than q"), "{err}");
        assert!(matched(("q", 0.0), ("qb", 0.0), 0.05).is_err());
        assert!(matched(("q", f64::NAN), ("qb", 1.0e-15), 0.05).is_err());
    }
}
