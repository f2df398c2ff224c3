use std::path::Path;

use crate::error::{read_file, Error, Result};

/// The largest share of undecided compares that a fit accepts.
pub const MAX_UNDECIDED_SHARE: f64 = 0.01;

/// The largest standard error of sigma that a fit accepts, over sigma.
pub const MAX_RELATIVE_ERROR: f64 = 0.5;

/// Newton steps before a fit that has not settled is refused.
const MAX_ITERATIONS: usize = 100;

/// The fit has settled when a step moves the trip point and sigma by less than
/// this fraction of sigma.
const TOLERANCE: f64 = 1e-6;

/// The counts of one input level.
#[derive(Debug, Clone, PartialEq)]
pub struct Level {
    /// Input about the reference difference, in volts.
    pub vin: f64,
    /// Compares where outn fell.
    pub ones: u64,
    /// Compares where outp fell.
    pub zeros: u64,
    /// Compares where both pins stayed high, or both fell.
    pub undecided: u64,
}

/// A Gaussian fitted to the fraction of ones.
#[derive(Debug, Clone, PartialEq)]
pub struct Fit {
    /// Input where ones and zeros are equally likely, in volts.
    pub mean: f64,
    /// Input-referred noise, in volts rms.
    pub sigma: f64,
    /// Standard errors of mean and sigma from the curvature of the likelihood.
    pub mean_error: f64,
    pub sigma_error: f64,
    pub decided: u64,
}

/// Reads the counts that the noise bench writes.
///
/// Each data line holds the input in volts and the counts of ones, zeros and
/// undecided compares. The last line is `complete N`, with N the number of
/// data lines, which the bench writes only after its last level.
pub fn parse(text: &str, path: &Path) -> Result<Vec<Level>> {
    let fail = |line: Option<usize>, reason: String| Error::Counts {
        path: path.to_path_buf(),
        line,
        reason,
    };
    let mut levels = Vec::new();
    let mut complete = None;
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let line = raw.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        if complete.is_some() {
            return Err(fail(Some(number), format!("`{line}` follows the closing line")));
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() == Some(&"complete") {
            let count = match words.as_slice() {
                [_, count] => count.parse::<usize>().ok(),
                _ => None,
            };
            let count = count.ok_or_else(|| fail(Some(number), format!("`{line}` is not `complete N`")))?;
            complete = Some((number, count));
            continue;
        }
        let [vin, ones, zeros, undecided] = words.as_slice() else {
            return Err(fail(Some(number), format!("`{line}` does not hold four fields")));
        };
        let count = |word: &str, name: &str| {
            word.parse::<u64>()
                .map_err(|_| fail(Some(number), format!("{name} `{word}` is not a whole count")))
        };
        let vin = vin
            .parse::<f64>()
            .ok()
            .filter(|v| v.is_finite())
            .ok_or_else(|| fail(Some(number), format!("input `{vin}` is not a number")))?;
        levels.push(Level {
            vin,
            ones: count(ones, "ones")?,
            zeros: count(zeros, "zeros")?,
            undecided: count(undecided, "undecided")?,
        });
    }
    match complete {
        None => Err(fail(None, "no closing `complete N` line, so the run did not finish".into())),
        Some((number, count)) if count != levels.len() => Err(fail(
            Some(number),
            format!("closes {count} levels but {} were written", levels.len()),
        )),
        Some(_) if levels.is_empty() => Err(fail(None, "no levels".into())),
        Some(_) => Ok(levels),
    }
}

/// Reads a counts file.
pub fn load(path: &Path) -> Result<Vec<Level>> {
    parse(&read_file(path)?, path)
}

fn refused(reason: String) -> Error {
    Error::Fit { reason }
}

/// Fits P(one) = Phi((vin - mean) / sigma) to the counts by maximum likelihood.
///
/// The counts must be mostly decided and must bracket the trip point: the
/// lowest level gives ones less often than half the time and the highest
/// level more often. A curve that falls with the input is refused, since it
/// means that the pins or the inputs are swapped.
pub fn fit(levels: &[Level]) -> Result<Fit> {
    if levels.len() < 2 {
        return Err(refused(format!("{} levels, a fit needs at least two", levels.len())));
    }
    let mut sorted = levels.to_vec();
    sorted.sort_by(|a, b| a.vin.total_cmp(&b.vin));
    if sorted.windows(2).any(|pair| pair[0].vin == pair[1].vin) {
        return Err(refused("two levels have the same input".into()));
    }

    // Undecided compares
    let decided: u64 = sorted.iter().map(|l| l.ones + l.zeros).sum();
    let undecided: u64 = sorted.iter().map(|l| l.undecided).sum();
    let total = decided + undecided;
    if total == 0 {
        return Err(refused("no compares".into()));
    }
    let share = undecided as f64 / total as f64;
    if share > MAX_UNDECIDED_SHARE {
        return Err(refused(format!(
            "{undecided} of {total} compares undecided ({:.2} %), more than {:.0} %",
            100.0 * share,
            100.0 * MAX_UNDECIDED_SHARE
        )));
    }
    if let Some(empty) = sorted.iter().find(|l| l.ones + l.zeros == 0) {
        return Err(refused(format!("no decided compare at {} V", empty.vin)));
    }

    // Bracket
    let fraction = |l: &Level| l.ones as f64 / (l.ones + l.zeros) as f64;
    let (lowest, highest) = (&sorted[0], &sorted[sorted.len() - 1]);
    if !(fraction(lowest) < 0.5 && fraction(highest) > 0.5) {
        return Err(refused(format!(
            "the counts do not bracket the trip point: ones {:.3} of the time at {} V and {:.3} at {} V",
            fraction(lowest),
            lowest.vin,
            fraction(highest),
            highest.vin
        )));
    }

    // Start from the crossing of one half and a sigma of a quarter of the span
    let span = highest.vin - lowest.vin;
    let crossing = sorted
        .windows(2)
        .find(|pair| fraction(&pair[0]) < 0.5 && fraction(&pair[1]) >= 0.5)
        .map(|pair| (pair[0].vin + pair[1].vin) / 2.0)
        .unwrap_or((lowest.vin + highest.vin) / 2.0);

    // Fisher scoring on the probit line a + b vin, with b = 1/sigma
    let mut b = 4.0 / span;
    let mut a = -crossing * b;
    for _ in 0..MAX_ITERATIONS {
        let (mut g0, mut g1) = (0.0, 0.0);
        let (mut i00, mut i01, mut i11) = (0.0, 0.0, 0.0);
        for level in &sorted {
            let n = (level.ones + level.zeros) as f64;
            let z = a + b * level.vin;
            let p = phi(z);
            let q = phi(-z);
            let d = density(z);
            let score = d * (level.ones as f64 / p - level.zeros as f64 / q);
            let weight = n * d * d / (p * q);
            g0 += score;
            g1 += score * level.vin;
            i00 += weight;
            i01 += weight * level.vin;
            i11 += weight * level.vin * level.vin;
        }
        let determinant = i00 * i11 - i01 * i01;
        if !(determinant.is_finite() && determinant > 0.0) {
            break;
        }
        let da = (i11 * g0 - i01 * g1) / determinant;
        let db = (i00 * g1 - i01 * g0) / determinant;
        let (mean_before, sigma_before) = (-a / b, 1.0 / b);
        let (full_a, full_b) = (a + da, b + db);
        let (mean, sigma) = (-full_a / full_b, 1.0 / full_b);
        let settled = full_b > 0.0
            && (mean - mean_before).abs() < TOLERANCE * sigma_before
            && (sigma - sigma_before).abs() < TOLERANCE * sigma_before;
        if settled {
            // Standard errors through the delta method
            let (v00, v01, v11) = (i11 / determinant, -i01 / determinant, i00 / determinant);
            let (ma, mb) = (-1.0 / full_b, full_a / (full_b * full_b));
            let mean_error = (ma * ma * v00 + 2.0 * ma * mb * v01 + mb * mb * v11).sqrt();
            let sigma_error = v11.sqrt() / (full_b * full_b);
            let bound = MAX_RELATIVE_ERROR * sigma;
            if sigma_error.is_nan() || bound.is_nan() || sigma_error > bound {
                return Err(refused(format!(
                    "sigma {:.1} uV has a standard error of {:.1} uV, more than {:.0} % of it, so the counts do not determine it",
                    sigma * 1e6,
                    sigma_error * 1e6,
                    100.0 * MAX_RELATIVE_ERROR
                )));
            }
            return Ok(Fit {
                mean,
                sigma,
                mean_error,
                sigma_error,
                decided,
            });
        }

        // Halve the step until it keeps sigma positive and does not lower the likelihood.
        let before = likelihood(&sorted, a, b);
        let mut scale = 1.0;
        loop {
            let (next_a, next_b) = (a + scale * da, b + scale * db);
            // Near the optimum the likelihood is flat to its rounding.
            if next_b > 0.0 && likelihood(&sorted, next_a, next_b) >= before - 1e-12 * (1.0 + before.abs()) {
                a = next_a;
                b = next_b;
                break;
            }
            scale /= 2.0;
            if scale < 1e-6 {
                return Err(refused("every step lowers the likelihood, so the fit does not converge".into()));
            }
        }
    }
    Err(refused(format!(
        "the fit did not converge within {MAX_ITERATIONS} steps; the counts may step from all zeros to all ones between two levels"
    )))
}

/// Log-likelihood of the counts on the probit line a + b vin.
fn likelihood(levels: &[Level], a: f64, b: f64) -> f64 {
    levels
        .iter()
        .map(|level| {
            let z = a + b * level.vin;
            level.ones as f64 * phi(z).ln() + level.zeros as f64 * phi(-z).ln()
        })
        .sum()
}

/// Standard normal density.
fn density(z: f64) -> f64 {
    (-0.5 * z * z).exp() / (2.0 * std::f64::consts::PI).sqrt()
}

/// Standard normal distribution, accurate in both tails.
fn phi(z: f64) -> f64 {
    0.5 * erfc(-z / std::f64::consts::SQRT_2)
}

/// Complementary error function after W. J. Cody's rational approximations,
/// with a relative error near 1e-15 over the whole line.
// The coefficients keep Cody's published digits, so that they can be read against his tables.
#[allow(clippy::excessive_precision)]
fn erfc(x: f64) -> f64 {
    let ax = x.abs();

    // Near zero the series is for erf itself, so both signs are taken from it.
    if ax < 0.5 {
        let t = ax * ax;
        let top = (((0.185777706184603153 * t + 3.16112374387056560) * t + 113.864154151050156) * t
            + 377.485237685302021)
            * t
            + 3209.37758913846947;
        let bottom =
            (((t + 23.6012909523441209) * t + 244.024637934444173) * t + 1282.61652607737228) * t + 2844.23683343917062;
        return 1.0 - x * top / bottom;
    }

    let tail = if ax < 4.0 {
        let top = (((((((2.15311535474403846e-8 * ax + 0.564188496988670089) * ax + 8.88314979438837594) * ax
            + 66.1191906371416295)
            * ax
            + 298.635138197400131)
            * ax
            + 881.952221241769090)
            * ax
            + 1712.04761263407058)
            * ax
            + 2051.07837782607147)
            * ax
            + 1230.33935479799725;
        let bottom = (((((((ax + 15.7449261107098347) * ax + 117.693950891312499) * ax + 537.181101862009858) * ax
            + 1621.38957456669019)
            * ax
            + 3290.79923573345963)
            * ax
            + 4362.61909014324716)
            * ax
            + 3439.36767414372164)
            * ax
            + 1230.33935480374942;
        (-ax * ax).exp() * top / bottom
    } else {
        let t = 1.0 / (ax * ax);
        let top = ((((0.0163153871373020978 * t + 0.305326634961232344) * t + 0.360344899949804439) * t
            + 0.125781726111229246)
            * t
            + 0.0160837851487422766)
            * t
            + 0.000658749161529837803;
        let bottom = ((((t + 2.56852019228982242) * t + 1.87295284992346725) * t + 0.527905102951428412) * t
            + 0.0605183413124413191)
            * t
            + 0.00233520497626869185;
        (-ax * ax).exp() * (1.0 / std::f64::consts::PI.sqrt() - t * top / bottom) / ax
    };
    if x >= 0.0 {
        tail
    } else {
        2.0 - tail
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const PATH: &str = "counts.txt";

    /// Expected counts of an ideal comparator, rounded to whole compares.
    fn synthetic(mean: f64, sigma: f64, levels: &[f64], compares: u64) -> Vec<Level> {
        levels
            .iter()
            .map(|&vin| {
                let ones = (compares as f64 * phi((vin - mean) / sigma)).round() as u64;
                Level {
                    vin,
                    ones,
                    zeros: compares - ones,
                    undecided: 0,
                }
            })
            .collect()
    }

    fn text(levels: &[Level]) -> String {
        let mut text = String::from("# vin_v outn_fell outp_fell undecided\n");
        for l in levels {
            text.push_str(&format!("{:e} {} {} {}\n", l.vin, l.ones, l.zeros, l.undecided));
        }
        text.push_str(&format!("complete {}\n", levels.len()));
        text
    }

    fn grid(spacing: f64) -> Vec<f64> {
        [-2.5, -1.5, -0.5, 0.5, 1.5, 2.5].iter().map(|k| k * spacing).collect()
    }

    fn refusal(levels: &[Level]) -> String {
        fit(levels).unwrap_err().to_string()
    }

    #[test]
    fn erfc_matches_known_values() {
        for (x, expected) in [
            (0.0, 1.0),
            (0.3, 0.671373240540873),
            (1.0, 0.157299207050285),
            (3.0, 2.20904969985854e-5),
            (5.0, 1.53745979442803e-12),
            (-1.0, 1.842700792949715),
        ] {
            let value = erfc(x);
            assert!(((value - expected) / expected).abs() < 1e-12, "erfc({x}) = {value}, not {expected}");
        }
    }

    #[test]
    fn two_known_sigmas_with_a_positive_trip_point_are_recovered() {
        for sigma in [300e-6, 700e-6] {
            let levels = synthetic(150e-6, sigma, &grid(sigma), 100_000);
            let fit = fit(&levels).unwrap();
            assert!((fit.sigma / sigma - 1.0).abs() < 2e-3, "sigma {} against {sigma}", fit.sigma);
            assert!((fit.mean - 150e-6).abs() < 2e-3 * sigma, "mean {}", fit.mean);
        }
    }

    #[test]
    fn two_known_sigmas_with_a_negative_trip_point_are_recovered() {
        for sigma in [300e-6, 700e-6] {
            let levels = synthetic(-250e-6, sigma, &grid(sigma), 100_000);
            let fit = fit(&levels).unwrap();
            assert!((fit.sigma / sigma - 1.0).abs() < 2e-3, "sigma {} against {sigma}", fit.sigma);
            assert!((fit.mean + 250e-6).abs() < 2e-3 * sigma, "mean {}", fit.mean);
        }
    }

    #[test]
    fn the_level_order_in_the_file_does_not_matter() {
        let levels = synthetic(100e-6, 400e-6, &grid(300e-6), 81);
        let mut reversed = levels.clone();
        reversed.reverse();
        let forward = fit(&levels).unwrap();
        let backward = fit(&reversed).unwrap();
        assert!((forward.sigma - backward.sigma).abs() < 1e-12);
        assert!((forward.mean - backward.mean).abs() < 1e-12);
    }

    #[test]
    fn a_small_sample_gives_a_standard_error_of_its_size() {
        let levels = synthetic(0.0, 400e-6, &grid(300e-6), 81);
        let fit = fit(&levels).unwrap();
        assert!(fit.sigma_error > 0.03 * fit.sigma && fit.sigma_error < 0.2 * fit.sigma, "{fit:?}");
        assert_eq!(fit.decided, 6 * 81);
    }

    #[test]
    fn undecided_compares_just_past_the_limit_are_refused() {
        let mut levels = synthetic(0.0, 400e-6, &grid(300e-6), 100);
        // 600 decided compares: 6 undecided is 0.99 % and 7 is 1.15 %.
        levels[2].undecided = 6;
        assert!(fit(&levels).is_ok());
        levels[2].undecided = 7;
        assert!(refusal(&levels).contains("undecided"), "{}", refusal(&levels));
    }

    #[test]
    fn counts_that_do_not_reach_one_half_at_the_top_are_refused() {
        // The trip point sits on the highest level, then 10 uV below it.
        let levels = grid(300e-6);
        let top = levels[levels.len() - 1];
        let at = synthetic(top, 400e-6, &levels, 1000);
        assert_eq!(at[levels.len() - 1].ones, 500);
        assert!(refusal(&at).contains("bracket"), "{}", refusal(&at));
        let below = synthetic(top - 10e-6, 400e-6, &levels, 1000);
        assert!(below[levels.len() - 1].ones > 500);
        assert!(fit(&below).is_ok());
    }

    #[test]
    fn counts_that_do_not_fall_below_one_half_at_the_bottom_are_refused() {
        let levels = grid(300e-6);
        let at = synthetic(levels[0], 400e-6, &levels, 1000);
        assert_eq!(at[0].ones, 500);
        assert!(refusal(&at).contains("bracket"), "{}", refusal(&at));
        let above = synthetic(levels[0] + 10e-6, 400e-6, &levels, 1000);
        assert!(above[0].ones < 500);
        assert!(fit(&above).is_ok());
    }

    #[test]
    fn a_curve_that_falls_with_the_input_is_refused() {
        let mut levels = synthetic(0.0, 400e-6, &grid(300e-6), 100);
        for level in &mut levels {
            std::mem::swap(&mut level.ones, &mut level.zeros);
        }
        assert!(refusal(&levels).contains("bracket"), "{}", refusal(&levels));
    }

    #[test]
    fn a_step_from_all_zeros_to_all_ones_does_not_converge() {
        let levels: Vec<Level> = grid(300e-6)
            .iter()
            .map(|&vin| Level {
                vin,
                ones: if vin > 0.0 { 81 } else { 0 },
                zeros: if vin > 0.0 { 0 } else { 81 },
                undecided: 0,
            })
            .collect();
        assert!(refusal(&levels).contains("converge"), "{}", refusal(&levels));
    }

    #[test]
    fn counts_that_leave_sigma_undetermined_are_refused() {
        // Two levels at -1 and +1 sigma: the standard error of sigma falls
        // as one over the root of the compares per level.
        let pair = |compares: u64| synthetic(0.0, 400e-6, &[-400e-6, 400e-6], compares);
        let ratio = |compares: u64| {
            let fit = fit(&pair(compares)).unwrap();
            fit.sigma_error / fit.sigma
        };
        assert!(ratio(100) < MAX_RELATIVE_ERROR, "{}", ratio(100));
        let mut compares = 100;
        while fit(&pair(compares)).is_ok() {
            compares -= 1;
        }
        let error = refusal(&pair(compares));
        assert!(error.contains("do not determine"), "{error}");
        assert!(ratio(compares + 1) <= MAX_RELATIVE_ERROR, "{}", ratio(compares + 1));
    }

    #[test]
    fn a_level_without_decided_compares_is_refused() {
        let mut levels = synthetic(0.0, 400e-6, &grid(300e-6), 1000);
        levels[3] = Level { vin: levels[3].vin, ones: 0, zeros: 0, undecided: 0 };
        assert!(refusal(&levels).contains("no decided compare"), "{}", refusal(&levels));
    }

    #[test]
    fn a_written_file_reads_back() {
        let levels = synthetic(50e-6, 400e-6, &grid(300e-6), 81);
        assert_eq!(parse(&text(&levels), Path::new(PATH)).unwrap(), levels);
    }

    #[test]
    fn a_missing_file_is_refused_with_its_path() {
        let error = load(Path::new("build/tests/no_such_counts.txt")).unwrap_err().to_string();
        assert!(error.contains("no_such_counts.txt"), "{error}");
    }

    #[test]
    fn garbled_files_are_refused() {
        let good = text(&synthetic(0.0, 400e-6, &grid(300e-6), 81));
        let first = good.lines().nth(1).unwrap().to_string();
        let cases = [
            ("", "no closing"),
            ("# vin_v outn_fell outp_fell undecided\ncomplete 0\n", "no levels"),
            (&good.replace("complete 6\n", "")[..], "no closing"),
            (&good.replace("complete 6", "complete 7")[..], "closes 7 levels"),
            (&good.replace("complete 6", "complete six")[..], "not `complete N`"),
            (&format!("{good}0.001 5 5 0\n")[..], "follows the closing line"),
            (&good.replacen(" 0\n", " x\n", 1)[..], "undecided `x`"),
            (&good.replacen(" 0\n", "\n", 1)[..], "four fields"),
            (&good.replacen(&first[..first.find(' ').unwrap()], "nan", 1)[..], "not a number"),
            (&good.replacen(" 0\n", " -1\n", 1)[..], "undecided `-1`"),
        ];
        for (text, says) in cases {
            let error = parse(text, Path::new(PATH)).unwrap_err().to_string();
            assert!(error.contains(says), "{error} should say {says} for:\n{text}");
            assert!(error.contains(PATH), "{error}");
        }
    }
}
