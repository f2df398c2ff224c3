use crate::blocks::comparator::{Comparator, Size};
use crate::error::{Error, Result};
use crate::sizing::spec::Corner;
use crate::sizing::table::{interpolate, Table};
use crate::tech::DeviceKind;

const BOLTZMANN: f64 = 1.380_649e-23;

/// The drain bias of the table's gm, id and cgg curves.
const CURVE_VDS: f64 = 0.6;

/// The kit's coefficients at one corner, for device groups of any finger
/// width. The table holds a grid of finger widths; between them we
/// interpolate per micrometre of width, and past its widest finger we hold
/// the widest one's value per micrometre.
pub struct Coefficients<'a> {
    pub table: &'a Table,
    pub corner: &'a Corner,
}

fn part(kind: DeviceKind) -> &'static str {
    kind.name()
}

impl<'a> Coefficients<'a> {
    pub fn new(table: &'a Table, corner: &'a Corner) -> Coefficients<'a> {
        Coefficients { table, corner }
    }

    pub fn vdd(&self) -> f64 {
        self.corner.vdd
    }

    pub fn kelvin(&self) -> f64 {
        self.corner.temp + 273.15
    }

    /// A per-finger value at finger width `w`, from the grid widths on
    /// either side. `extensive` values scale with width, others do not.
    fn across_width(
        &self,
        kind: DeviceKind,
        size: Size,
        quantity: &str,
        extensive: bool,
        at: impl Fn(f64) -> Result<f64>,
    ) -> Result<f64> {
        let widths = self.table.levels(&self.corner.name, part(kind), quantity, "w");
        let w = size.width_um;
        let below = widths.iter().copied().rev().find(|&x| x <= w + 1e-9);
        let above = widths.iter().copied().find(|&x| x >= w - 1e-9);
        let per = |x: f64| -> Result<f64> {
            let value = at(x)?;
            Ok(if extensive { value / x } else { value })
        };
        let per_width = match (below, above) {
            (Some(low), Some(high)) if (high - low).abs() < 1e-9 => per(low)?,
            (Some(low), Some(high)) => {
                let (a, b) = (per(low)?, per(high)?);
                a + (b - a) * (w - low) / (high - low)
            }
            (Some(low), None) => per(low)?,
            (None, Some(high)) => per(high)?,
            (None, None) => {
                return Err(Error::Coefficients {
                    path: self.table.path().to_path_buf(),
                    line: None,
                    reason: format!("has no {} row for {quantity} at {}", part(kind), self.corner.name),
                })
            }
        };
        Ok(if extensive { per_width * w } else { per_width })
    }

    /// A quantity of the whole group (every finger) at fixed conditions.
    pub fn group(&self, kind: DeviceKind, size: Size, fixed: &[(&str, f64)], quantity: &str) -> Result<f64> {
        let finger = self.across_width(kind, size, quantity, true, |w| {
            let mut given = vec![("w", w), ("l", size.length_um)];
            given.extend_from_slice(fixed);
            self.table.value(&self.corner.name, part(kind), &given, quantity)
        })?;
        Ok(finger * size.fingers as f64)
    }

    /// A quantity of the whole group along the gate bias, at the curves' drain bias.
    pub fn at_gate(&self, kind: DeviceKind, size: Size, vgs: f64, quantity: &str) -> Result<f64> {
        let finger = self.across_width(kind, size, quantity, true, |w| {
            let points = self.table.curve(
                &self.corner.name,
                part(kind),
                &[("w", w), ("l", size.length_um), ("vds", CURVE_VDS)],
                "vgs",
                quantity,
            )?;
            Ok(interpolate(&points, vgs))
        })?;
        Ok(finger * size.fingers as f64)
    }

    /// The threshold of one finger, in the sense that is positive for a
    /// device that is off at zero gate bias, and never below zero.
    pub fn vth(&self, kind: DeviceKind, size: Size) -> Result<f64> {
        self.across_width(kind, size, "vth", false, |w| {
            self.table.value(
                &self.corner.name,
                part(kind),
                &[("w", w), ("l", size.length_um), ("vgs", 0.6), ("vds", 0.6)],
                "vth",
            )
        })
        .map(|v| v.max(0.0))
    }

    /// The threshold mismatch of two equal groups, falling as one over the root of their area.
    pub fn sigma_dvth(&self, kind: DeviceKind, size: Size) -> Result<f64> {
        let widths = self.table.levels(&self.corner.name, part(kind), "sigma_dvth", "w");
        let nearest = widths
            .iter()
            .copied()
            .min_by(|a, b| (a - size.width_um).abs().total_cmp(&(b - size.width_um).abs()))
            .ok_or_else(|| Error::Coefficients {
                path: self.table.path().to_path_buf(),
                line: None,
                reason: format!("has no {} sigma_dvth rows at {}", part(kind), self.corner.name),
            })?;
        let rows = self.table.conditions(&self.corner.name, part(kind), "sigma_dvth");
        let row = rows
            .iter()
            .find(|c| {
                let get = |key: &str| c.iter().find(|(k, _)| k == key).map(|(_, v)| *v);
                get("w").is_some_and(|w| (w - nearest).abs() < 1e-9)
                    && get("l").is_some_and(|l| (l - size.length_um).abs() < 1e-9)
            })
            .ok_or_else(|| Error::Coefficients {
                path: self.table.path().to_path_buf(),
                line: None,
                reason: format!(
                    "has no {} sigma_dvth row at w={nearest},l={} at {}",
                    part(kind),
                    size.length_um,
                    self.corner.name
                ),
            })?;
        let given: Vec<(&str, f64)> = row.iter().map(|(k, v)| (k.as_str(), *v)).collect();
        let sigma = self.table.value(&self.corner.name, part(kind), &given, "sigma_dvth")?;
        Ok(sigma * (nearest / size.width_um).sqrt() / (size.fingers as f64).sqrt())
    }

    pub fn id(&self, kind: DeviceKind, size: Size, vgs: f64) -> Result<f64> {
        self.at_gate(kind, size, vgs, "id")
    }

    pub fn gm(&self, kind: DeviceKind, size: Size, vgs: f64) -> Result<f64> {
        self.at_gate(kind, size, vgs, "gm")
    }

    /// The transconductance of a group that carries `current`, at the
    /// gate bias where the table's current curve reaches it.
    pub fn gm_at_current(&self, kind: DeviceKind, size: Size, current: f64) -> Result<f64> {
        let mut low = 0.2;
        let mut high = 0.8;
        for _ in 0..40 {
            let middle = (low + high) / 2.0;
            if self.id(kind, size, middle)? < current {
                low = middle;
            } else {
                high = middle;
            }
        }
        self.gm(kind, size, (low + high) / 2.0)
    }

    pub fn gds(&self, kind: DeviceKind, size: Size, vgs: f64) -> Result<f64> {
        self.at_gate(kind, size, vgs, "gds")
    }

    /// Gate capacitance half way through a switching edge.
    pub fn gate(&self, kind: DeviceKind, size: Size) -> Result<f64> {
        self.at_gate(kind, size, 0.6, "cgg")
    }

    /// Gate capacitance of an inverted channel, as a MOS capacitor has it.
    pub fn gate_on(&self, kind: DeviceKind, size: Size) -> Result<f64> {
        self.group(kind, size, &[("vgs", 1.2), ("vds", 0.0)], "cgg")
    }

    pub fn drain(&self, kind: DeviceKind, size: Size) -> Result<f64> {
        self.group(kind, size, &[("vgs", 0.0), ("vds", 0.6)], "cdd")
    }

    /// Off current with the supply across the device, alone or in a stack.
    pub fn off(&self, kind: DeviceKind, size: Size, stack: usize) -> Result<f64> {
        let mut fixed = vec![("vgs", 0.0), ("vds", 1.2)];
        if stack > 1 {
            fixed.push(("stack", stack as f64));
        }
        self.group(kind, size, &fixed, "ioff")
    }

    pub fn on(&self, kind: DeviceKind, size: Size) -> Result<f64> {
        self.group(kind, size, &[("vgs", 1.2), ("vds", 1.2)], "ion")
    }
}

/// What the input stage's transient rows give for one input-stage geometry.
#[derive(Debug, Clone, PartialEq)]
pub struct Stage {
    pub t_fall: f64,
    pub a_peak: f64,
    pub i_tail: f64,
    pub gm_id: f64,
    pub gamma: f64,
    pub gain: f64,
    pub c_node: f64,
    pub common_end: f64,
    pub q_vdd: f64,
    pub q_clk: f64,
    pub t_fall_idle: Option<f64>,
    /// The gain and the falling node at times past the fall, in seconds.
    pub late: Vec<(f64, f64, f64)>,
}

impl Stage {
    /// The gain and the falling node `after` seconds past the stage's own fall.
    pub fn after(&self, after: f64, vdd_less_vtp: f64) -> (f64, f64) {
        let mut points = vec![(0.0, self.gain, vdd_less_vtp)];
        points.extend(self.late.iter().copied());
        let gain: Vec<(f64, f64)> = points.iter().map(|p| (p.0, p.1)).collect();
        let node: Vec<(f64, f64)> = points.iter().map(|p| (p.0, p.2)).collect();
        (interpolate(&gain, after), interpolate(&node, after))
    }
}

/// The input-stage geometry under which the coefficient script ran its
/// transients, as the keys of its `stage` rows.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct StageKey {
    pub width_um: f64,
    pub length_um: f64,
    pub fingers: usize,
    pub ctail_um2: f64,
    pub cnode_ff: f64,
    pub switch_um: f64,
    pub switch_length_um: f64,
}

impl StageKey {
    pub fn conditions(&self) -> Vec<(&'static str, f64)> {
        vec![
            ("w", self.width_um),
            ("l", self.length_um),
            ("fingers", self.fingers as f64),
            ("ctail", self.ctail_um2),
            ("cnode", self.cnode_ff),
            ("switch", self.switch_um),
            ("switch_l", self.switch_length_um),
        ]
    }

    pub fn read(&self, table: &Table, corner: &str) -> Result<Stage> {
        let given = self.conditions();
        let get = |quantity: &str| table.value(corner, "stage", &given, quantity);
        let fell = get("fell_idle")? > 0.5;
        let mut late = Vec::new();
        for step in 1..=6 {
            let after = step as f64 * 0.1;
            let mut later = given.clone();
            later.push(("after", after));
            let gain = table.value(corner, "stage", &later, "gain_after")?.abs();
            let node = table.value(corner, "stage", &later, "a_after")?;
            late.push((after * 1e-9, gain, node));
        }
        // A that never reaches VDD - |Vtp| in the compare leaves no decision.
        let steady = get("fell")? > 0.5;
        Ok(Stage {
            t_fall: if steady { get("t_fall")? } else { f64::INFINITY },
            a_peak: get("a_peak")?,
            i_tail: get("i_tail")?,
            gm_id: get("gm_id")?,
            gamma: get("gamma")?,
            gain: get("gain")?.abs(),
            c_node: get("c_node")?,
            common_end: get("common_end")?,
            q_vdd: get("q_vdd")?,
            q_clk: get("q_clk")?,
            t_fall_idle: if fell { Some(get("t_fall_idle")?) } else { None },
            late,
        })
    }
}

/// The five phases of a decision, in seconds from the clock edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Phases {
    /// A falls from its kicked peak to VDD - |Vtp| at the mean input tail current.
    pub fall: f64,
    /// The enable rises to VDD/2 through the pull-ups gated by A and B.
    pub enable: f64,
    /// Both latch outputs fall by |Vtp| with the net current I_TAIL2 - I_M5 - I_M8.
    pub t0: f64,
    /// Regeneration after equation 4.9, with the second stage as a load.
    pub latch: f64,
    /// The two inverters of the output stage.
    pub output: f64,
}

impl Phases {
    pub fn total(&self) -> f64 {
        self.fall + self.enable + self.t0 + self.latch + self.output
    }
}

/// Charge per comparison by where it goes, in coulombs, and its source.
#[derive(Debug, Clone, PartialEq)]
pub struct Charge {
    pub part: &'static str,
    pub from_clk: bool,
    pub coulombs: f64,
}

/// Every estimate of one sizing at one corner, in SI units.
#[derive(Debug, Clone, PartialEq)]
pub struct Estimate {
    pub corner: String,
    pub phases: Phases,
    pub delay: f64,
    /// The first decision after a settled reset; none when A never falls far enough.
    pub first_delay: Option<f64>,
    /// Equation 4.10 in the thesis's own form, t0 = 2 C_L (VDD - |Vthp|) / I_TAIL2.
    pub thesis_delay: f64,
    pub charges: Vec<Charge>,
    pub energy: f64,
    pub noise_stage: f64,
    pub noise_latch: f64,
    pub noise: f64,
    pub leakage: Vec<(&'static str, f64)>,
    pub static_current: f64,
    pub offset: f64,
    /// C_L, the capacitance of one latch output.
    pub latch_load: f64,
    /// C_A, the capacitance of A or B over its fall.
    pub node_load: f64,
    /// dV, the fall of A from its kicked peak to the enable.
    pub swing: f64,
}

use DeviceKind::{NfetLvt as N, PfetLvt as P};

/// Time for two pull-ups whose gate overdrive grows at `slope` volts per
/// second from their threshold to deliver `charge`. Each is read off the
/// table's current curve; none is found within `limit` seconds.
fn ramp_time(current: impl Fn(f64) -> Result<f64>, threshold: f64, slope: f64, charge: f64, limit: f64) -> Result<f64> {
    let steps = 2000;
    let dt = limit / steps as f64;
    let mut delivered = 0.0;
    for step in 0..steps {
        let t = (step as f64 + 0.5) * dt;
        delivered += 2.0 * current(threshold + slope * t)? * dt;
        if delivered >= charge {
            return Ok((step + 1) as f64 * dt);
        }
    }
    Ok(f64::INFINITY)
}

/// The loads on A and B of the coefficient script's input stage.
const STAGE_SECOND: Size = Size { width_um: 1.0, length_um: 0.35, fingers: 2 };
const STAGE_PULLUP: Size = Size { width_um: 0.84, length_um: 0.35, fingers: 1 };
const STAGE_PRECHARGE: Size = Size { width_um: 1.0, length_um: 0.35, fingers: 2 };
const STAGE_EQUALIZER: Size = Size { width_um: 0.84, length_um: 0.35, fingers: 1 };

/// The kit's 0.35 um pfets reach zero threshold at the fast hot corner.
/// Below this many volts we take the latch's loop to close at it, about
/// four thermal voltages, rather than at once.
const LOOP_THRESHOLD: f64 = 0.1;

/// The longest time any phase may take before we call it unresolved.
const NEVER: f64 = 20e-9;

pub fn estimate(c: &Coefficients, sizing: &Comparator, stage: &Stage) -> Result<Estimate> {
    let vdd = c.vdd();
    let kt = BOLTZMANN * c.kelvin();
    let s = sizing;

    // Node A: the stage's own capacitance, with our loads in place of the
    // ones that the coefficient script's stage carries
    let extra_a = c.gate(P, s.second_stage)? - c.gate(P, STAGE_SECOND)? + c.gate(P, s.enable_pullup)?
        - c.gate(P, STAGE_PULLUP)?
        + c.drain(P, s.precharge)?
        - c.drain(P, STAGE_PRECHARGE)?
        + c.drain(P, s.equalizer)?
        - c.drain(P, STAGE_EQUALIZER)?;
    let node_load = stage.c_node + extra_a;

    // Latch output and enable loads
    let equalizer = match s.latch_equalizer {
        Some(size) => (c.drain(P, size)?, c.gate(P, size)?),
        None => (0.0, 0.0),
    };
    let latch_load = equalizer.0
        + c.drain(N, s.latch_nfet)?
        + c.drain(P, s.latch_pfet)?
        + c.drain(P, s.latch_reset)?
        + c.drain(P, s.cut)?
        + c.drain(N, s.charge_share)?
        + c.gate(N, s.latch_nfet)?
        + c.gate(P, s.latch_pfet)?
        + c.gate(P, s.first_pfet)?
        + c.gate(N, s.first_nfet)?;
    // The release inverters, when present, drive the equalizer instead of the enable.
    let (hold_load, release_load) = match s.release {
        Some(r) => (
            c.gate(P, r.release_pfet)? + c.gate(N, r.release_nfet)? + c.drain(P, r.hold_pfet)? + c.drain(N, r.hold_nfet)?,
            equalizer.1 + c.drain(P, r.release_pfet)? + c.drain(N, r.release_nfet)?,
        ),
        None => (0.0, 0.0),
    };
    let enable_gates = match s.release {
        Some(r) => c.gate(P, r.hold_pfet)? + c.gate(N, r.hold_nfet)?,
        None => equalizer.1,
    };
    let enable_load = c.gate(N, s.latch_tail)?
        + enable_gates
        + 2.0 * c.gate(P, s.latch_reset)?
        + 2.0 * c.drain(P, s.enable_pullup)?
        + c.drain(N, s.enable_reset)?;
    let first_load = c.gate(P, s.output_pfet)?
        + c.gate(N, s.output_nfet)?
        + c.gate(P, s.cut)?
        + c.drain(P, s.first_pfet)?
        + c.drain(N, s.first_nfet)?;
    let pin_load = c.corner.params.cload + c.drain(P, s.output_pfet)? + c.drain(N, s.output_nfet)?;

    // Phase 1: A falls from its kicked peak to VDD - |Vtp|. The stage's
    // transient gives the time for its own node, and the mean tail current
    // takes the charge of our extra load over the same fall on top of it.
    let vtp = c.vth(P, s.second_stage)?;
    let extra_fall = extra_a.max(0.0) * (stage.a_peak - (vdd - vtp)).max(0.0) / (stage.i_tail / 2.0);
    let fall = stage.t_fall + extra_fall;
    let slope = (stage.a_peak - (vdd - vtp)).max(0.05) / fall;

    // Phase 2: the enable rises to VDD/2
    let vtp_enable = c.vth(P, s.enable_pullup)?;
    let lag = ((vtp_enable - vtp) / slope).max(0.0);
    let pullup = |vsg: f64| c.id(P, s.enable_pullup, vsg);
    let enable = lag + ramp_time(pullup, vtp_enable, slope, enable_load * vdd / 2.0, NEVER)?;

    // Phase 3: t0 with the net current. M5 and M8 feed outputs that start
    // at VDD, so they work in triode with half the fall across them on average.
    // Their gate drive is A at the enable, from the stage's rows, whose time
    // runs slower on our larger node by the ratio of the capacitances.
    let stage_time = |t: f64| t * stage.c_node / node_load;
    let (_, node_at_enable) = stage.after(stage_time(enable), vdd - vtp);
    let vsg_second = vdd - node_at_enable;
    let overdrive = (vsg_second - vtp).max(1e-3);
    let vtp_latch = c.vth(P, s.latch_pfet)?.max(LOOP_THRESHOLD);
    let triode = |vsd: f64| {
        let x = (vsd / overdrive).min(1.0);
        2.0 * x - x * x
    };
    // The cut pfet, whose gate rests at 0 V, is in series and limits the
    // branch like a second resistor.
    let vsg_cut = vdd - vtp_latch / 2.0;
    let saturated = c.id(P, s.second_stage, vsg_second)?;
    let cut = c.id(P, s.cut, vsg_cut)?;
    let branch = |fraction: f64| 1.0 / (1.0 / (saturated * fraction) + 1.0 / (cut * fraction));
    let second = 2.0 * branch(triode(vtp_latch / 2.0));
    // The enable goes on rising at the pull-ups' current at VDD/2, and the
    // tail's current follows it, so we step both outputs down together.
    let pullups = 2.0 * c.id(P, s.enable_pullup, vsg_second)?;
    let rate = pullups / enable_load;
    let step = 1e-12;
    // The tail first empties its own node, which reset left near VDD - Vtn.
    let tail_node = c.drain(N, s.latch_tail)? + 2.0 * c.drain(N, s.latch_nfet)?;
    let vtn_latch = c.vth(N, s.latch_nfet)?;
    // A held equalizer keeps the outputs together until the release
    // inverters have switched, so the latch cannot regenerate before then.
    let held = match s.release {
        Some(r) => {
            hold_load * (vdd / 2.0) / c.id(N, r.hold_nfet, 0.75 * vdd)?
                + release_load * (vdd / 2.0) / c.id(P, r.release_pfet, 0.75 * vdd)?
        }
        None => 0.0,
    };
    // t0 ends when the outputs have fallen by |Vtp|, and the latch parts
    // them at t0 or at the release, whichever comes later.
    let mut time = 0.0;
    let mut t0 = f64::INFINITY;
    let mut fallen = -tail_node * (vdd - vtn_latch).max(0.0) / (2.0 * latch_load);
    let mut tail = 0.0;
    while (fallen < vtp_latch || time < held) && time < NEVER {
        let gate = (vdd / 2.0 + rate * time).min(vdd);
        tail = c.id(N, s.latch_tail, gate)?;
        fallen += (tail - second).max(0.0) / (2.0 * latch_load) * step;
        time += step;
        if fallen >= vtp_latch && t0.is_infinite() {
            t0 = time;
        }
    }
    let release = if t0.is_finite() { time } else { f64::INFINITY };
    let net = tail - second;

    // Phase 4: regeneration from the imbalance that t0 leaves, against the
    // second stage's triode conductance
    let gm_second = c.gm(P, s.second_stage, vsg_second)? * triode(fallen.min(vdd) / 2.0);
    // The first stage's gain when the latch starts to regenerate, after t0
    // or the equalizer's release, whichever is later
    let (gain, _) = stage.after(stage_time(enable + release.min(NEVER)), vdd - vtp);
    let ab = gain * c.corner.params.dvin;
    let dv0 = (2.0 * vtp_latch * gm_second * ab / net.max(f64::MIN_POSITIVE)).max(1e-9);
    let load = 2.0 * saturated / overdrive * (1.0 - (vtp_latch / overdrive).min(1.0));
    let gm_latch = c.gm_at_current(N, s.latch_nfet, tail / 2.0)? - load;
    let latch = if gm_latch > 0.0 && net > 0.0 {
        (release - t0) + (latch_load / gm_latch) * (vdd / 2.0 / dv0).ln().max(0.0)
    } else {
        f64::INFINITY
    };

    // Phase 5: the output stage. Each inverter's input is still on its way,
    // so we take its drive at three quarters of the supply.
    let drive = 0.75 * vdd;
    let output = first_load * (vdd / 2.0) / c.id(P, s.first_pfet, drive)?
        + pin_load * (vdd / 2.0) / c.id(N, s.output_nfet, drive)?;

    let phases = Phases {
        fall,
        enable,
        t0,
        latch,
        output,
    };
    let delay = phases.total();
    let rest = delay - fall;
    let first_delay = stage.t_fall_idle.map(|t| t + extra_fall + rest);

    // Equation 4.10 in the thesis's form
    let vthp = vtp_latch;
    let thesis_t0 = 2.0 * latch_load * (vdd - vthp) / tail;
    let gm_input = c.gm(N, s.input, 0.5)?;
    let argument = vdd * tail * tail * node_load
        / (8.0 * (vdd - vthp).powi(2) * gm_second * gm_input * c.corner.params.dvin * latch_load);
    let thesis_latch = if gm_latch > 0.0 {
        (latch_load / gm_latch) * argument.ln().max(0.0)
    } else {
        f64::INFINITY
    };
    let thesis_delay = thesis_t0 + thesis_latch;

    // Energy by charge bookkeeping
    let clock_gates = 2.0 * c.gate(P, s.precharge)?
        + c.gate(P, s.equalizer)?
        + c.gate(N, s.tail_switch)?
        + c.gate(P, s.clock_pfet)?
        + c.gate(N, s.clock_nfet)?;
    let clkb_load = c.gate(N, s.tail_reset)?
        + c.gate(N, s.charge_share)?
        + c.gate(N, s.enable_reset)?
        + c.drain(P, s.clock_pfet)?
        + c.drain(N, s.clock_nfet)?;
    let fight = second * (t0.min(NEVER) + latch.min(NEVER)) + saturated * output.min(NEVER);
    // A and B run down to the common source before reset, so our load on
    // them beyond the stage's is recharged through that whole swing.
    let (_, node_late) = stage.after(1.0, vdd - vtp);
    let charges = vec![
        Charge {
            part: "input stage (A, B and the common source)",
            from_clk: false,
            coulombs: stage.q_vdd,
        },
        Charge {
            part: "our further load on A and B",
            from_clk: false,
            coulombs: 2.0 * extra_a.max(0.0) * (vdd - node_late),
        },
        Charge {
            part: "second stage against the latch tail",
            from_clk: false,
            coulombs: fight,
        },
        Charge {
            part: "latch outputs and tail node",
            from_clk: false,
            // The output that wins fell with the other until the latch let
            // them part, and its pfet restores that fall too.
            coulombs: latch_load * (vdd + fallen.clamp(0.0, vdd)) + tail_node * (vdd - vtn_latch),
        },
        Charge {
            part: "output pin",
            from_clk: false,
            coulombs: pin_load * vdd,
        },
        Charge {
            part: "clock inverter",
            from_clk: false,
            coulombs: clkb_load * vdd,
        },
        Charge {
            part: "equalizer release, hold node",
            from_clk: false,
            coulombs: hold_load * vdd,
        },
        Charge {
            part: "equalizer release, release node",
            from_clk: true,
            coulombs: release_load * vdd,
        },
        Charge {
            part: "gates on clk",
            from_clk: true,
            coulombs: clock_gates * vdd,
        },
        Charge {
            part: "tail enable",
            from_clk: true,
            coulombs: enable_load * vdd,
        },
        Charge {
            part: "first output inverter",
            from_clk: true,
            coulombs: first_load * vdd,
        },
    ];
    let energy = vdd * charges.iter().map(|q| q.coulombs).sum::<f64>();

    // Noise of the integration. The latch nfets' channel noise over the
    // time the outputs take to regenerate is sqrt(2 k T gamma / C_L) at
    // their gates, which reaches A - B as their mismatch does, through
    // gm6 / gm5, and the input through the first stage's gain.
    let swing = stage.a_peak - node_at_enable;
    let noise_stage = (16.0 * kt * stage.gamma / (stage.gm_id * node_load * swing)).sqrt();
    let gm_pair = c.gm_at_current(N, s.latch_nfet, tail / 2.0)?;
    let noise_latch = (2.0 * kt * stage.gamma / latch_load).sqrt() * gm_pair / gm_second / gain;
    let noise = noise_stage.hypot(noise_latch);

    // Leakage of the devices that rest off across the supply
    let leakage = vec![
        ("latch tail", c.off(N, s.latch_tail, 1)?),
        ("input tail switch", c.off(N, s.tail_switch, 1)?),
        ("clock inverter nfet", c.off(N, s.clock_nfet, 1)?),
        ("output nfets", 2.0 * c.off(N, s.output_nfet, 1)?),
        ("hold inverter nfet", s.release.map_or(Ok(0.0), |r| c.off(N, r.hold_nfet, 1))?),
    ];
    let static_current = leakage.iter().map(|(_, i)| i).sum();

    // Offset: the input pairs, then every later pair as the current it
    // adds against the second stage's difference current, over the first
    // stage's gain. The latch devices and the reset pfets carry half the
    // tail current while the latch decides.
    let input = c.sigma_dvth(N, s.input)?;
    let half = tail / 2.0;
    let referred = |gm: f64, sigma: f64| (gm / gm_second * sigma).powi(2);
    let later = c.sigma_dvth(P, s.second_stage)?.powi(2)
        + referred(gm_pair, c.sigma_dvth(N, s.latch_nfet)?)
        + referred(c.gm_at_current(P, s.latch_pfet, half)?, c.sigma_dvth(P, s.latch_pfet)?)
        + referred(c.gm_at_current(P, s.latch_reset, half)?, c.sigma_dvth(P, s.latch_reset)?);
    let offset = (2.0 * input.powi(2) + later / gain.powi(2)).sqrt();

    Ok(Estimate {
        corner: c.corner.name.clone(),
        phases,
        delay,
        first_delay,
        thesis_delay,
        charges,
        energy,
        noise_stage,
        noise_latch,
        noise,
        leakage,
        static_current,
        offset,
        latch_load,
        node_load,
        swing,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizing::spec::Conditions;
    use std::path::Path;

    fn corner() -> Corner {
        Corner {
            name: String::from("tt"),
            process: String::from("tt"),
            vdd: 1.2,
            temp: 27.0,
            params: Conditions {
                vcm: 0.84,
                fclk: 250e6,
                dvin: 1e-3,
                cload: 10e-15,
            },
        }
    }

    const TABLE: &str = "\
tt nfet_01v8_lvt w=1,l=0.15,vgs=0,vds=1.2 ioff 1e-12
tt nfet_01v8_lvt w=4,l=0.15,vgs=0,vds=1.2 ioff 8e-12
tt nfet_01v8_lvt w=1,l=0.15,vgs=0.6,vds=0.6 vth 0.62
tt nfet_01v8_lvt w=4,l=0.15,vgs=0.6,vds=0.6 vth 0.50
tt nfet_01v8_lvt w=1,l=0.15,vgs=0.6,vds=0.6,samples=100 sigma_dvth 0.020
";

    fn table() -> Table {
        Table::parse(TABLE, Path::new("t.txt")).unwrap()
    }

    #[test]
    fn width_between_grid_points_interpolates_per_micrometre() {
        let table = table();
        let corner = corner();
        let c = Coefficients::new(&table, &corner);
        // 1e-12 A/um at 1 um and 2e-12 A/um at 4 um: 2.5 um lies half way, 1.5e-12 A/um.
        let off = c.off(N, Size::new(2.5, 0.15, 2), 1).unwrap();
        assert!((off - 2.0 * 2.5 * 1.5e-12).abs() < 1e-18, "{off}");
        let vth = c.vth(N, Size::new(2.5, 0.15, 1)).unwrap();
        assert!((vth - 0.56).abs() < 1e-9, "{vth}");
    }

    #[test]
    fn width_past_the_grid_holds_the_widest_value_per_micrometre() {
        let table = table();
        let corner = corner();
        let c = Coefficients::new(&table, &corner);
        let off = c.off(N, Size::new(8.0, 0.15, 1), 1).unwrap();
        assert!((off - 16e-12).abs() < 1e-18, "{off}");
    }

    #[test]
    fn mismatch_falls_with_the_root_of_area() {
        let table = table();
        let corner = corner();
        let c = Coefficients::new(&table, &corner);
        let one = c.sigma_dvth(N, Size::new(1.0, 0.15, 1)).unwrap();
        let four = c.sigma_dvth(N, Size::new(1.0, 0.15, 4)).unwrap();
        assert!((one - 0.020).abs() < 1e-12);
        assert!((four - 0.010).abs() < 1e-12);
    }

    #[test]
    fn a_length_off_the_grid_is_refused_with_the_table_named() {
        let table = table();
        let corner = corner();
        let c = Coefficients::new(&table, &corner);
        let message = c.off(N, Size::new(1.0, 0.2, 1), 1).unwrap_err().to_string();
        assert!(message.contains("coefficient table t.txt"), "{message}");
        assert!(message.contains("l=0.2"), "{message}");
    }

    #[test]
    fn two_pullups_deliver_a_charge_at_a_known_time() {
        // A constant 1 uA each from threshold on: 2 uA delivers 2 fC in 1 ns.
        let t = ramp_time(|_| Ok(1e-6), 0.3, 1e9, 2e-15, 20e-9).unwrap();
        assert!((t - 1e-9).abs() < 0.02e-9, "{t}");
        let never = ramp_time(|_| Ok(0.0), 0.3, 1e9, 2e-15, 20e-9).unwrap();
        assert!(never.is_infinite());
    }
}
