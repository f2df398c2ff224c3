use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::error::{read_file, Error, Result};

/// Conditions closer than this are the same bias or geometry. The table
/// prints them as short decimals, so any real difference is far larger.
const SAME: f64 = 1e-6;

/// One row: the conditions of a part at a corner and the value of one quantity.
#[derive(Debug, Clone, PartialEq)]
struct Row {
    conditions: Vec<(String, f64)>,
    value: f64,
    line: usize,
}

/// The coefficient table that scripts/coefficients writes: rows of
/// `corner part conditions quantity value`, values in SI units.
#[derive(Debug, Clone)]
pub struct Table {
    path: PathBuf,
    rows: BTreeMap<(String, String, String), Vec<Row>>,
}

fn same(a: &[(String, f64)], b: &[(&str, f64)]) -> bool {
    a.len() == b.len()
        && b.iter()
            .all(|(key, value)| a.iter().any(|(k, v)| k == key && (v - value).abs() < SAME))
}

/// A single series device is written without `stack`, so `stack=1` is dropped.
fn conditions(text: &str) -> std::result::Result<Vec<(String, f64)>, String> {
    let mut list: Vec<(String, f64)> = Vec::new();
    for pair in text.split(',') {
        let Some((key, value)) = pair.split_once('=') else {
            return Err(format!("condition '{pair}' is not key=value"));
        };
        let valid_key = !key.is_empty() && key.chars().all(|c| c.is_ascii_lowercase() || c == '_');
        if !valid_key {
            return Err(format!("condition key '{key}' is not a lower-case name"));
        }
        let number: f64 = value
            .parse()
            .ok()
            .filter(|v: &f64| v.is_finite())
            .ok_or_else(|| format!("condition {key} = '{value}' is not a number"))?;
        if list.iter().any(|(k, _)| k == key) {
            return Err(format!("condition {key} is given twice"));
        }
        if key == "stack" && (number - 1.0).abs() < SAME {
            continue;
        }
        list.push((key.to_string(), number));
    }
    Ok(list)
}

impl Table {
    pub fn parse(text: &str, path: &Path) -> Result<Table> {
        let fail = |line: usize, reason: String| Error::Coefficients {
            path: path.to_path_buf(),
            line: Some(line),
            reason,
        };
        let mut rows: BTreeMap<(String, String, String), Vec<Row>> = BTreeMap::new();
        for (index, text) in text.lines().enumerate() {
            let line = index + 1;
            let trimmed = text.trim();
            if trimmed.is_empty() || trimmed.starts_with('#') {
                continue;
            }
            let words: Vec<&str> = trimmed.split_whitespace().collect();
            let [corner, part, given, quantity, value] = words.as_slice() else {
                return Err(fail(
                    line,
                    format!("expected corner, part, conditions, quantity and value, found {} fields", words.len()),
                ));
            };
            let given = conditions(given).map_err(|reason| fail(line, reason))?;
            let value: f64 = value
                .parse()
                .ok()
                .filter(|v: &f64| v.is_finite())
                .ok_or_else(|| fail(line, format!("value '{value}' is not a number")))?;
            let key = (corner.to_string(), part.to_string(), quantity.to_string());
            let list = rows.entry(key).or_default();
            let borrowed: Vec<(&str, f64)> = given.iter().map(|(k, v)| (k.as_str(), *v)).collect();
            if let Some(earlier) = list.iter().find(|row| same(&row.conditions, &borrowed)) {
                return Err(fail(line, format!("repeats the row of line {}", earlier.line)));
            }
            list.push(Row {
                conditions: given,
                value,
                line,
            });
        }
        if rows.is_empty() {
            return Err(Error::Coefficients {
                path: path.to_path_buf(),
                line: None,
                reason: String::from("holds no rows"),
            });
        }
        Ok(Table {
            path: path.to_path_buf(),
            rows,
        })
    }

    pub fn load(path: &Path) -> Result<Table> {
        let text = read_file(path)?;
        Table::parse(&text, path)
    }

    pub fn path(&self) -> &Path {
        &self.path
    }

    fn absent(&self, corner: &str, part: &str, given: &[(&str, f64)], quantity: &str) -> Error {
        let given: Vec<String> = given.iter().map(|(k, v)| format!("{k}={v}")).collect();
        Error::Coefficients {
            path: self.path.clone(),
            line: None,
            reason: format!("has no row {corner} {part} {} {quantity}", given.join(",")),
        }
    }

    /// The value of one quantity at exactly these conditions.
    pub fn value(&self, corner: &str, part: &str, given: &[(&str, f64)], quantity: &str) -> Result<f64> {
        self.rows
            .get(&(corner.to_string(), part.to_string(), quantity.to_string()))
            .and_then(|list| list.iter().find(|row| same(&row.conditions, given)))
            .map(|row| row.value)
            .ok_or_else(|| self.absent(corner, part, given, quantity))
    }

    /// The values of one quantity along the condition `along`, with the
    /// other conditions fixed, sorted by `along`.
    pub fn curve(
        &self,
        corner: &str,
        part: &str,
        fixed: &[(&str, f64)],
        along: &str,
        quantity: &str,
    ) -> Result<Vec<(f64, f64)>> {
        let mut points: Vec<(f64, f64)> = self
            .rows
            .get(&(corner.to_string(), part.to_string(), quantity.to_string()))
            .into_iter()
            .flatten()
            .filter_map(|row| {
                let (_, x) = row.conditions.iter().find(|(k, _)| k == along)?;
                let rest: Vec<(String, f64)> = row.conditions.iter().filter(|(k, _)| k != along).cloned().collect();
                same(&rest, fixed).then_some((*x, row.value))
            })
            .collect();
        if points.len() < 2 {
            return Err(self.absent(corner, part, fixed, &format!("{quantity} along {along}")));
        }
        points.sort_by(|a, b| a.0.total_cmp(&b.0));
        Ok(points)
    }

    /// The distinct values that `key` takes in the rows of one quantity.
    pub fn levels(&self, corner: &str, part: &str, quantity: &str, key: &str) -> Vec<f64> {
        let mut levels: Vec<f64> = Vec::new();
        let rows = self.rows.get(&(corner.to_string(), part.to_string(), quantity.to_string()));
        for row in rows.into_iter().flatten() {
            if let Some((_, v)) = row.conditions.iter().find(|(k, _)| k == key) {
                if !levels.iter().any(|l| (l - v).abs() < SAME) {
                    levels.push(*v);
                }
            }
        }
        levels.sort_by(f64::total_cmp);
        levels
    }

    /// Every set of conditions under which a part has a quantity at a corner.
    pub fn conditions(&self, corner: &str, part: &str, quantity: &str) -> Vec<Vec<(String, f64)>> {
        self.rows
            .get(&(corner.to_string(), part.to_string(), quantity.to_string()))
            .into_iter()
            .flatten()
            .map(|row| row.conditions.clone())
            .collect()
    }
}

/// Linear interpolation on a sorted curve, held at its ends.
pub fn interpolate(points: &[(f64, f64)], x: f64) -> f64 {
    let first = points[0];
    let last = points[points.len() - 1];
    if x <= first.0 {
        return first.1;
    }
    if x >= last.0 {
        return last.1;
    }
    let i = points.partition_point(|p| p.0 <= x);
    let (x0, y0) = points[i - 1];
    let (x1, y1) = points[i];
    y0 + (y1 - y0) * (x - x0) / (x1 - x0)
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = "\
# generated
tt nfet_01v8_lvt w=1,l=0.15,vgs=0.5,vds=0.6 id 2.0e-5
tt nfet_01v8_lvt w=1,l=0.15,vgs=0.4,vds=0.6 id 5.0e-6

tt nfet_01v8_lvt w=1,l=0.15,vgs=0,vds=1.2,stack=1 ioff 1.0e-10
tt nfet_01v8_lvt w=1,l=0.15,vgs=0,vds=1.2,stack=2 ioff 2.0e-11
";

    fn table() -> Table {
        Table::parse(TEXT, Path::new("coefficients.txt")).unwrap()
    }

    #[test]
    fn rows_are_found_by_their_conditions_in_any_order() {
        let t = table();
        let id = t.value("tt", "nfet_01v8_lvt", &[("vds", 0.6), ("vgs", 0.5), ("l", 0.15), ("w", 1.0)], "id");
        assert_eq!(id.unwrap(), 2.0e-5);
        let single = t.value("tt", "nfet_01v8_lvt", &[("w", 1.0), ("l", 0.15), ("vgs", 0.0), ("vds", 1.2)], "ioff");
        assert_eq!(single.unwrap(), 1.0e-10);
        let stacked = t.value(
            "tt",
            "nfet_01v8_lvt",
            &[("w", 1.0), ("l", 0.15), ("vgs", 0.0), ("vds", 1.2), ("stack", 2.0)],
            "ioff",
        );
        assert_eq!(stacked.unwrap(), 2.0e-11);
    }

    #[test]
    fn a_curve_is_sorted_and_interpolated() {
        let points = table()
            .curve("tt", "nfet_01v8_lvt", &[("w", 1.0), ("l", 0.15), ("vds", 0.6)], "vgs", "id")
            .unwrap();
        assert_eq!(points, vec![(0.4, 5.0e-6), (0.5, 2.0e-5)]);
        assert!((interpolate(&points, 0.45) - 1.25e-5).abs() < 1e-12);
        assert_eq!(interpolate(&points, 0.9), 2.0e-5);
    }

    #[test]
    fn a_missing_row_names_the_file_and_the_row() {
        let message = table()
            .value("ss_cold", "nfet_01v8_lvt", &[("w", 1.0)], "id")
            .unwrap_err()
            .to_string();
        assert!(message.contains("coefficient table coefficients.txt"), "{message}");
        assert!(message.contains("ss_cold nfet_01v8_lvt w=1 id"), "{message}");
    }

    #[test]
    fn a_garbled_line_is_named_with_its_number() {
        let cases = [
            ("tt nfet_01v8_lvt w=1 id", "line 2", "found 4 fields"),
            ("tt nfet_01v8_lvt w=1 id 2.0e-5 extra", "line 2", "found 6 fields"),
            ("tt nfet_01v8_lvt w=1 id two", "line 2", "'two' is not a number"),
            ("tt nfet_01v8_lvt w=1 id NaN", "line 2", "'NaN' is not a number"),
            ("tt nfet_01v8_lvt w:1 id 1.0", "line 2", "'w:1' is not key=value"),
            ("tt nfet_01v8_lvt w=one id 1.0", "line 2", "w = 'one' is not a number"),
            ("tt nfet_01v8_lvt w=1,w=2 id 1.0", "line 2", "w is given twice"),
        ];
        for (line, number, reason) in cases {
            let text = format!("# header\n{line}\n");
            let message = Table::parse(&text, Path::new("t.txt")).unwrap_err().to_string();
            assert!(message.contains(&format!("coefficient table t.txt {number}")), "{message}");
            assert!(message.contains(reason), "{message}");
        }
    }

    #[test]
    fn a_repeated_row_is_refused() {
        let text = "tt stage w=1 gain 2.0\ntt stage w=1 gain 2.5\n";
        let message = Table::parse(text, Path::new("t.txt")).unwrap_err().to_string();
        assert!(message.contains("line 2: repeats the row of line 1"), "{message}");
    }

    #[test]
    fn an_empty_or_missing_table_fails() {
        let message = Table::parse("# only a header\n", Path::new("t.txt")).unwrap_err().to_string();
        assert!(message.contains("t.txt: holds no rows"), "{message}");
        let message = Table::load(Path::new("tests/cases/absent.txt")).unwrap_err().to_string();
        assert!(message.contains("tests/cases/absent.txt"), "{message}");
    }
}
