use std::path::Path;

use serde::Deserialize;

use crate::blocks::comparator::{Comparator, Size};
use crate::error::{Error, Result};
use crate::library;
use crate::sizing::model::{estimate, Coefficients, Estimate, StageKey};
use crate::sizing::spec::Specification;
use crate::sizing::table::Table;
use crate::tech::DeviceKind;

/// The search space: the comparator's groups that are not searched, and
/// the choices for those that are.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Space {
    pub fixed: Comparator,
    pub search: Choices,
    pub targets: Targets,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Choices {
    /// The input devices that the offset budget allows, among those of the
    /// table's stage rows.
    pub input: Vec<Size>,
    /// Finger counts of the latch tail, whose finger stays as fixed.
    pub latch_tail_fingers: Vec<usize>,
    pub second_stage: Vec<Size>,
    /// The finger of the tail switch, of the tail capacitor and of the
    /// node capacitors, which the stage rows give only as totals.
    pub tail_switch_finger: Size,
    pub tail_capacitor_finger: Size,
    pub node_capacitor_finger: Size,
    /// Gate capacitance per square micrometre of an inverted nfet_01v8_lvt,
    /// which the coefficient script used to size its node capacitors.
    pub node_capacitor_ff_per_um2: f64,
}

/// Design margins inside the specification's limits, for what the model
/// and the layout's parasitics may still add.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Targets {
    /// Each estimate must stay under this fraction of its limit.
    pub fraction: f64,
    /// The offset we design for at the typical corner, in mV.
    pub typical_offset_mv: f64,
}

impl Space {
    pub fn load(path: &Path) -> Result<Space> {
        library::load(path)
    }
}

/// Whether a figure's bound is an upper or a lower one.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Bound {
    Max(f64),
    Min(f64),
}

impl Bound {
    pub fn holds(&self, value: f64) -> bool {
        match *self {
            Bound::Max(limit) => value <= limit,
            Bound::Min(limit) => value >= limit,
        }
    }

    /// How far inside the bound a value lies, as a fraction of the bound.
    pub fn margin(&self, value: f64) -> f64 {
        match *self {
            Bound::Max(limit) => (limit - value) / limit,
            Bound::Min(limit) => (value - limit) / limit,
        }
    }
}

/// The corner whose value is worst against the bound: the greatest for an
/// upper bound, the least for a lower one. The first of equal values wins.
pub fn worst(values: &[(String, f64)], bound: Bound) -> Option<(String, f64)> {
    let mut pick: Option<&(String, f64)> = None;
    for entry in values {
        let better = match (pick, bound) {
            (None, _) => true,
            (Some(p), Bound::Max(_)) => entry.1 > p.1 || entry.1.is_nan(),
            (Some(p), Bound::Min(_)) => entry.1 < p.1 || entry.1.is_nan(),
        };
        if better && !pick.is_some_and(|p| p.1.is_nan()) {
            pick = Some(entry);
        }
    }
    pick.cloned()
}

/// One row of the specification as the model sees it, at its worst corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Verdict {
    pub row: String,
    pub unit: String,
    pub corner: String,
    pub value: f64,
    pub limit: f64,
    pub holds: bool,
    pub margin: f64,
}

/// The rows that the sizing estimates, with the figure of each in the
/// unit its row names. The first decision after idle is held to the delay
/// limit as a row of our own.
pub const ROWS: [(&str, &str, &str); 6] = [
    ("delay", "delay.delay_ns", "ns"),
    ("first_delay", "delay.delay_ns", "ns"),
    ("energy", "energy.energy_fj", "fJ"),
    ("noise", "noise.noise_uv", "uV"),
    ("static_current", "static.static_na", "nA"),
    ("offset", "offset.offset_mv", "mV"),
];

/// A figure of an estimate in the unit of its row.
pub fn figure(estimate: &Estimate, row: &str) -> f64 {
    match row {
        "delay" => estimate.delay * 1e9,
        "first_delay" => estimate.first_delay.map_or(f64::INFINITY, |t| t * 1e9),
        "energy" => estimate.energy * 1e15,
        "noise" => estimate.noise * 1e6,
        "static_current" => estimate.static_current * 1e9,
        "offset" => estimate.offset * 1e3,
        _ => f64::NAN,
    }
}

/// Each row at its worst corner against the specification's limit scaled by `fraction`.
pub fn judge(spec: &Specification, estimates: &[Estimate], fraction: f64) -> Result<Vec<Verdict>> {
    let mut verdicts = Vec::new();
    for (row, spec_figure, unit) in ROWS {
        let limit = spec.max(spec_figure)? * fraction;
        let values: Vec<(String, f64)> = estimates.iter().map(|e| (e.corner.clone(), figure(e, row))).collect();
        let bound = Bound::Max(limit);
        let Some((corner, value)) = worst(&values, bound) else {
            return Err(Error::parameter("estimates", 0, "hold no corner"));
        };
        verdicts.push(Verdict {
            row: row.to_string(),
            unit: unit.to_string(),
            corner,
            value,
            limit,
            holds: bound.holds(value),
            margin: bound.margin(value),
        });
    }
    Ok(verdicts)
}

/// A searched sizing with its estimates at every corner.
#[derive(Debug, Clone)]
pub struct Candidate {
    pub stage: StageKey,
    pub sizing: Comparator,
    pub estimates: Vec<Estimate>,
}

impl Space {
    /// The comparator of one choice. The stage's totals become whole fingers.
    pub fn sizing(&self, stage: &StageKey, latch_tail_fingers: usize, second_stage: Size) -> Comparator {
        let c = &self.search;
        let count = |total: f64, per: f64| ((total / per).round() as usize).max(1);
        let mut sizing = self.fixed.clone();
        sizing.input = Size::new(stage.width_um, stage.length_um, stage.fingers);
        sizing.tail_switch = Size {
            width_um: c.tail_switch_finger.width_um,
            length_um: stage.switch_length_um,
            fingers: count(stage.switch_um, c.tail_switch_finger.width_um),
        };
        sizing.tail_capacitor = Size {
            fingers: count(stage.ctail_um2, c.tail_capacitor_finger.area_um2()),
            ..c.tail_capacitor_finger
        };
        let node_area = stage.cnode_ff / c.node_capacitor_ff_per_um2;
        sizing.node_capacitor = (stage.cnode_ff > 0.0).then(|| Size {
            fingers: count(node_area, c.node_capacitor_finger.area_um2()),
            ..c.node_capacitor_finger
        });
        sizing.latch_tail = Size {
            fingers: latch_tail_fingers,
            ..self.fixed.latch_tail
        };
        sizing.second_stage = second_stage;
        sizing
    }

    /// The table's input stage that a sizing was built from.
    pub fn stage_of(&self, table: &Table, spec: &Specification, sizing: &Comparator) -> Result<StageKey> {
        stages(table, spec)
            .into_iter()
            .find(|stage| {
                let built = self.sizing(stage, sizing.latch_tail.fingers, sizing.second_stage);
                built.input == sizing.input
                    && built.tail_switch == sizing.tail_switch
                    && built.tail_capacitor == sizing.tail_capacitor
                    && built.node_capacitor == sizing.node_capacitor
            })
            .ok_or_else(|| Error::parameter("input stage", format!("{:?}", sizing.input), "matches no stage of the coefficient table"))
    }
}

/// Every input stage that the coefficient table ran at every corner.
pub fn stages(table: &Table, spec: &Specification) -> Vec<StageKey> {
    let first = &spec.corners[0].name;
    table
        .conditions(first, "stage", "t_fall")
        .into_iter()
        .filter_map(|given| {
            let get = |key: &str| given.iter().find(|(k, _)| k == key).map(|(_, v)| *v);
            Some(StageKey {
                width_um: get("w")?,
                length_um: get("l")?,
                fingers: get("fingers")? as usize,
                ctail_um2: get("ctail")?,
                cnode_ff: get("cnode")?,
                switch_um: get("switch")?,
                switch_length_um: get("switch_l")?,
            })
        })
        .collect()
}

/// The estimates of one sizing at every corner of the specification.
pub fn evaluate(table: &Table, spec: &Specification, stage: &StageKey, sizing: &Comparator) -> Result<Vec<Estimate>> {
    spec.corners
        .iter()
        .map(|corner| {
            let coefficients = Coefficients::new(table, corner);
            let rows = stage.read(table, &corner.name)?;
            estimate(&coefficients, sizing, &rows)
        })
        .collect()
}

/// The outcome of a search.
#[derive(Debug)]
pub struct Outcome {
    pub candidates: usize,
    /// The candidate nearest to holding every row, by `score`.
    pub chosen: Option<Candidate>,
    /// Whether the chosen candidate holds every row but energy.
    pub others_held: bool,
    /// The rows that no candidate holds, even alone.
    pub unmet: Vec<String>,
    /// Whether some candidate holds every row, energy included.
    pub all_rows: bool,
}

/// How far a candidate stands from holding every row: the rows other than
/// energy that it misses, then by how much in all, then its energy. The
/// least of these is chosen, so a candidate that holds every row but energy
/// beats any that misses one, and among those the least energy wins.
pub fn score(verdicts: &[Verdict], typical_offset: f64, typical_target: f64) -> (usize, f64, f64) {
    let mut missed = 0;
    let mut excess = 0.0;
    for v in verdicts.iter().filter(|v| v.row != "energy") {
        if !v.holds {
            missed += 1;
            excess += (v.value / v.limit - 1.0).min(1e3);
        }
    }
    if typical_offset > typical_target {
        missed += 1;
        excess += (typical_offset / typical_target - 1.0).min(1e3);
    }
    let energy = verdicts.iter().find(|v| v.row == "energy").map_or(f64::INFINITY, |v| v.value);
    (missed, excess, energy)
}

fn better(a: (usize, f64, f64), b: (usize, f64, f64)) -> bool {
    a.0 < b.0 || (a.0 == b.0 && (a.1 < b.1 || (a.1 == b.1 && a.2 < b.2)))
}

pub fn search(table: &Table, spec: &Specification, space: &Space) -> Result<Outcome> {
    let mut chosen: Option<((usize, f64, f64), Candidate)> = None;
    let mut held = vec![false; ROWS.len()];
    let mut all_rows = false;
    let mut count = 0;
    let allowed = |stage: &StageKey| {
        let size = Size::new(stage.width_um, stage.length_um, stage.fingers);
        space.search.input.contains(&size)
    };
    for stage in stages(table, spec).into_iter().filter(allowed) {
        for &fingers in &space.search.latch_tail_fingers {
            for &second in &space.search.second_stage {
                let sizing = space.sizing(&stage, fingers, second);
                let estimates = evaluate(table, spec, &stage, &sizing)?;
                count += 1;
                let verdicts = judge(spec, &estimates, space.targets.fraction)?;
                let typical = estimates
                    .iter()
                    .find(|e| e.corner == spec.corners[0].name)
                    .map_or(f64::INFINITY, |e| e.offset * 1e3);
                for (i, v) in verdicts.iter().enumerate() {
                    held[i] |= v.holds;
                }
                let rank = score(&verdicts, typical, space.targets.typical_offset_mv);
                all_rows |= rank.0 == 0 && verdicts.iter().all(|v| v.holds);
                if chosen.as_ref().is_none_or(|(best, _)| better(rank, *best)) {
                    chosen = Some((
                        rank,
                        Candidate {
                            stage,
                            sizing,
                            estimates,
                        },
                    ));
                }
            }
        }
    }
    let unmet = ROWS
        .iter()
        .zip(&held)
        .filter(|(_, h)| !**h)
        .map(|((row, _, _), _)| row.to_string())
        .collect();
    let others_held = chosen.as_ref().is_some_and(|(rank, _)| rank.0 == 0);
    Ok(Outcome {
        candidates: count,
        chosen: chosen.map(|(_, c)| c),
        others_held,
        unmet,
        all_rows,
    })
}

/// The joint noise and energy case of one input stage at the fast hot
/// corner: its noise over the integration up to the enable, with the rest
/// of the comparator as the search space fixes it, and the charge that the
/// stage alone draws from vdd and clk.
#[derive(Debug, Clone, PartialEq)]
pub struct Joint {
    pub stage: StageKey,
    pub gamma: f64,
    pub gm_id: f64,
    pub c_node: f64,
    pub swing: f64,
    /// sigma^2 = 16 k T gamma / ((gm/ID) C dV), in volts.
    pub noise: f64,
    /// All the charge that the stage draws from vdd and clk, times VDD.
    pub energy: f64,
    /// The least energy that any C reaches the noise limit with at this
    /// gamma and gm/ID: E = 32 k T gamma VDD / ((gm/ID) sigma^2).
    pub floor: f64,
}

pub fn joint_case(table: &Table, spec: &Specification, space: &Space) -> Result<Vec<Joint>> {
    let (hot, _) = corners_of_leakage_and_speed(spec)?;
    let limit = spec.max("noise.noise_uv")? * 1e-6;
    let kt = 1.380_649e-23 * (hot.temp + 273.15);
    let mut rows = Vec::new();
    for stage in stages(table, spec) {
        let rows_here = stage.read(table, &hot.name)?;
        if rows_here.t_fall.is_infinite() {
            continue;
        }
        let sizing = space.sizing(&stage, space.fixed.latch_tail.fingers, space.fixed.second_stage);
        let estimate = estimate(&Coefficients::new(table, hot), &sizing, &rows_here)?;
        let (gamma, gm_id) = (rows_here.gamma, rows_here.gm_id);
        rows.push(Joint {
            stage,
            gamma,
            gm_id,
            c_node: estimate.node_load,
            swing: estimate.swing,
            noise: estimate.noise_stage,
            energy: (rows_here.q_vdd + rows_here.q_clk) * hot.vdd,
            floor: 32.0 * kt * gamma * hot.vdd / (gm_id * limit * limit),
        });
    }
    rows.sort_by(|a, b| a.energy.total_cmp(&b.energy));
    Ok(rows)
}

/// The thesis's polarity: a pfet latch tail on clkb, which rests off with
/// the supply across it. Its leakage at the hot fast corner may take only
/// what the static row leaves after the other devices, and its on current
/// at the cold slow corner then sets t0 = 2 C_L (VDD - |Vthp|) / I_TAIL2.
#[derive(Debug, Clone, PartialEq)]
pub struct ThesisTail {
    pub size: Size,
    pub stack: usize,
    pub leakage: f64,
    pub current: f64,
    pub delay: f64,
    pub corner: String,
}

pub fn thesis_polarity(table: &Table, spec: &Specification, chosen: &Candidate) -> Result<Option<ThesisTail>> {
    let limit = spec.max("static.static_na")? * 1e-9;
    let (hot, cold) = corners_of_leakage_and_speed(spec)?;
    let hot_estimate = chosen
        .estimates
        .iter()
        .find(|e| e.corner == hot.name)
        .ok_or_else(|| Error::parameter("corner", &hot.name, "has no estimate"))?;
    let cold_estimate = chosen
        .estimates
        .iter()
        .find(|e| e.corner == cold.name)
        .ok_or_else(|| Error::parameter("corner", &cold.name, "has no estimate"))?;
    let others: f64 = hot_estimate
        .leakage
        .iter()
        .filter(|(part, _)| *part != "latch tail")
        .map(|(_, i)| i)
        .sum();
    let room = limit - others;
    let hot_c = Coefficients::new(table, hot);
    let cold_c = Coefficients::new(table, cold);
    let vdd = cold.vdd;
    let c_l = cold_estimate.latch_load;
    let mut best: Option<ThesisTail> = None;
    for given in table.conditions(&hot.name, DeviceKind::PfetLvt.name(), "ioff") {
        let get = |key: &str| given.iter().find(|(k, _)| k == key).map(|(_, v)| *v);
        let (Some(w), Some(l)) = (get("w"), get("l")) else { continue };
        let stack = get("stack").unwrap_or(1.0) as usize;
        for fingers in 1..=8 {
            let size = Size::new(w, l, fingers);
            let leakage = hot_c.off(DeviceKind::PfetLvt, size, stack)?;
            if leakage > room {
                continue;
            }
            // A stack's on current is taken as that of one device over the stack's count.
            let current = cold_c.on(DeviceKind::PfetLvt, size)? / stack as f64;
            let vthp = cold_c.vth(DeviceKind::PfetLvt, size)?;
            let delay = 2.0 * c_l * (vdd - vthp) / current;
            if best.as_ref().is_none_or(|b| delay < b.delay) {
                best = Some(ThesisTail {
                    size,
                    stack,
                    leakage,
                    current,
                    delay,
                    corner: cold.name.clone(),
                });
            }
        }
    }
    Ok(best)
}

/// The corner where leakage is greatest (fast and hot) and the one where
/// a device is slowest (slow and cold), by process and temperature.
fn corners_of_leakage_and_speed(spec: &Specification) -> Result<(&crate::sizing::spec::Corner, &crate::sizing::spec::Corner)> {
    let find = |process: &str, hot: bool| {
        spec.corners
            .iter()
            .filter(|c| c.process == process)
            .max_by(|a, b| {
                let order = a.temp.total_cmp(&b.temp);
                if hot {
                    order
                } else {
                    order.reverse()
                }
            })
            .ok_or_else(|| Error::Specification {
                path: spec.path.clone(),
                reason: format!("has no {process} corner"),
            })
    };
    Ok((find("ff", true)?, find("ss", false)?))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizing::model::{Charge, Phases};

    fn values(list: &[(&str, f64)]) -> Vec<(String, f64)> {
        list.iter().map(|(c, v)| (c.to_string(), *v)).collect()
    }

    #[test]
    fn the_worst_of_an_upper_bound_is_the_greatest_in_either_order() {
        let bound = Bound::Max(1.5);
        let first = worst(&values(&[("ss_cold", 1.4), ("ff_hot", 0.9)]), bound).unwrap();
        let second = worst(&values(&[("ff_hot", 0.9), ("ss_cold", 1.4)]), bound).unwrap();
        assert_eq!(first, ("ss_cold".to_string(), 1.4));
        assert_eq!(second, ("ss_cold".to_string(), 1.4));
    }

    #[test]
    fn the_worst_of_a_lower_bound_is_the_least_in_either_order() {
        let bound = Bound::Min(1.1);
        let first = worst(&values(&[("tt", 1.15), ("ss_hot", 1.12)]), bound).unwrap();
        let second = worst(&values(&[("ss_hot", 1.12), ("tt", 1.15)]), bound).unwrap();
        assert_eq!(first, ("ss_hot".to_string(), 1.12));
        assert_eq!(second, ("ss_hot".to_string(), 1.12));
    }

    #[test]
    fn a_figure_that_is_not_a_number_is_the_worst() {
        let picked = worst(&values(&[("tt", 1.0), ("ss_hot", f64::NAN), ("ff_hot", 2.0)]), Bound::Max(1.5)).unwrap();
        assert_eq!(picked.0, "ss_hot");
        assert!(!Bound::Max(1.5).holds(picked.1));
        assert!(worst(&[], Bound::Max(1.0)).is_none());
    }

    fn spec() -> Specification {
        let text = std::fs::read_to_string("signoff/comparator.limits.toml").unwrap();
        Specification::parse(&text, Path::new("signoff/comparator.limits.toml")).unwrap()
    }

    /// An estimate that sits at a given fraction of every limit.
    fn at(corner: &str, fraction: f64) -> Estimate {
        let phases = Phases {
            fall: 0.5e-9 * fraction,
            enable: 0.25e-9 * fraction,
            t0: 0.25e-9 * fraction,
            latch: 0.25e-9 * fraction,
            output: 0.25e-9 * fraction,
        };
        Estimate {
            corner: corner.to_string(),
            phases,
            delay: phases.total(),
            first_delay: Some(phases.total()),
            thesis_delay: 0.0,
            charges: vec![Charge {
                part: "all",
                from_clk: false,
                coulombs: 0.0,
            }],
            energy: 150e-15 * fraction,
            noise_stage: 0.0,
            noise_latch: 0.0,
            noise: 400e-6 * fraction,
            leakage: Vec::new(),
            static_current: 10e-9 * fraction,
            offset: 5e-3 * fraction,
            latch_load: 0.0,
            node_load: 0.0,
            swing: 0.0,
        }
    }

    #[test]
    fn a_candidate_just_inside_every_limit_holds_every_row() {
        let spec = spec();
        let estimates = vec![at("tt", 0.5), at("ss_cold", 0.999_999)];
        let verdicts = judge(&spec, &estimates, 1.0).unwrap();
        assert_eq!(verdicts.len(), ROWS.len());
        for v in &verdicts {
            assert!(v.holds, "{v:?}");
            assert_eq!(v.corner, "ss_cold", "{v:?}");
        }
    }

    #[test]
    fn a_candidate_just_past_each_limit_fails_that_row_alone() {
        let spec = spec();
        for (i, (row, _, _)) in ROWS.iter().enumerate() {
            let mut past = at("ff_hot", 0.9);
            let over = 1.000_001 / 0.9;
            match *row {
                "delay" => past.delay *= over,
                "first_delay" => past.first_delay = past.first_delay.map(|t| t * over),
                "energy" => past.energy *= over,
                "noise" => past.noise *= over,
                "static_current" => past.static_current *= over,
                "offset" => past.offset *= over,
                other => panic!("no case for {other}"),
            }
            let verdicts = judge(&spec, &[at("tt", 0.9), past], 1.0).unwrap();
            for (j, v) in verdicts.iter().enumerate() {
                assert_eq!(v.holds, i != j, "{row}: {v:?}");
            }
            assert_eq!(verdicts[i].corner, "ff_hot");
        }
    }

    #[test]
    fn no_decision_after_idle_fails_the_first_delay_row() {
        let spec = spec();
        let mut none = at("ss_cold", 0.5);
        none.first_delay = None;
        let verdicts = judge(&spec, &[none], 1.0).unwrap();
        let first = verdicts.iter().find(|v| v.row == "first_delay").unwrap();
        assert!(!first.holds);
    }

    #[test]
    fn the_design_fraction_tightens_every_row() {
        let spec = spec();
        let verdicts = judge(&spec, &[at("tt", 0.95)], 0.9).unwrap();
        assert!(verdicts.iter().all(|v| !v.holds));
    }
}
