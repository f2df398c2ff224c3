use std::fmt::Write;

use crate::blocks::comparator::Comparator;
use crate::error::Result;
use crate::sizing::model::Estimate;
use crate::sizing::search::{figure, joint_case, judge, thesis_polarity, Outcome, Space, ROWS};
use crate::sizing::spec::Specification;
use crate::sizing::table::Table;

/// What `column size comparator` prints: the chosen sizing, each row at
/// each corner with its margin, the rows that no candidate meets, and the
/// best latch tail of the thesis's polarity.
pub fn report(table: &Table, spec: &Specification, space: &Space, outcome: &Outcome) -> Result<String> {
    let mut text = String::new();
    writeln!(
        text,
        "Comparator sizing from {} ({} candidates)",
        table.path().display(),
        outcome.candidates
    )
    .unwrap();

    joint(&mut text, table, spec, space)?;

    let Some(chosen) = &outcome.chosen else {
        writeln!(text, "\nThe table holds no candidate.").unwrap();
        return Ok(text);
    };
    if outcome.others_held {
        writeln!(text, "\nThe chosen sizing holds every row but energy, with the least energy among those that do.").unwrap();
    } else {
        writeln!(
            text,
            "\nNo candidate holds every row but energy. The chosen sizing misses the fewest rows, by the least."
        )
        .unwrap();
    }

    tables(&mut text, spec, &chosen.sizing, &chosen.estimates)?;

    unmet(&mut text, outcome);
    if !outcome.all_rows {
        writeln!(text, "No candidate holds every row at once.").unwrap();
    }

    match thesis_polarity(table, spec, chosen)? {
        Some(tail) => {
            let limit = spec.max("delay.delay_ns")?;
            let misses = if tail.delay * 1e9 > limit { "misses" } else { "meets" };
            writeln!(
                text,
                "\nThesis polarity: the best pfet latch tail that the static row leaves room for is {} x {} um with {} finger(s) in a stack of {}. It leaks {:.2} nA at the fast hot corner and carries {:.2} uA at {}, where t0 alone is {:.2} ns, so it {misses} the delay row ({limit} ns).",
                tail.size.width_um,
                tail.size.length_um,
                tail.size.fingers,
                tail.stack,
                tail.leakage * 1e9,
                tail.current * 1e6,
                tail.corner,
                tail.delay * 1e9
            )
            .unwrap();
        }
        None => writeln!(
            text,
            "\nThesis polarity: no pfet latch tail in the table leaks little enough for the static row."
        )
        .unwrap(),
    }
    Ok(text)
}

fn unmet(text: &mut String, outcome: &Outcome) {
    if outcome.unmet.is_empty() {
        writeln!(text, "\nEvery row is met by some candidate on its own.").unwrap();
    } else {
        writeln!(text, "\nRows that no candidate meets: {}.", outcome.unmet.join(", ")).unwrap();
    }
}

/// The joint noise and energy case of the input stage at the fast hot corner.
fn joint(text: &mut String, table: &Table, spec: &Specification, space: &Space) -> Result<()> {
    let rows = joint_case(table, spec, space)?;
    let noise_limit = spec.max("noise.noise_uv")?;
    let energy_limit = spec.max("energy.energy_fj")?;
    writeln!(text, "\nJoint noise and energy of the input stage alone, fast hot corner").unwrap();
    writeln!(
        text,
        "\n| W x fingers / L (um) | Ctail (um2) | Cnode (fF) | switch W / L (um) | gamma | gm/ID (1/V) | C_A (fF) | dV (V) | noise (uV) | energy (fJ) | floor (fJ) |"
    )
    .unwrap();
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|").unwrap();
    let meeting: Vec<_> = rows.iter().filter(|r| r.noise * 1e6 <= noise_limit).collect();
    let mut shown: Vec<_> = meeting.iter().take(5).copied().collect();
    shown.extend(rows.iter().filter(|r| r.noise * 1e6 > noise_limit).take(3));
    for r in shown {
        let k = r.stage;
        writeln!(
            text,
            "| {} x {} / {} | {} | {} | {} / {} | {:.2} | {:.1} | {:.1} | {:.3} | {:.0} | {:.1} | {:.1} |",
            k.width_um,
            k.fingers,
            k.length_um,
            k.ctail_um2,
            k.cnode_ff,
            k.switch_um,
            k.switch_length_um,
            r.gamma,
            r.gm_id,
            r.c_node * 1e15,
            r.swing,
            r.noise * 1e6,
            r.energy * 1e15,
            r.floor * 1e15
        )
        .unwrap();
    }
    match meeting.first() {
        Some(best) => writeln!(
            text,
            "\nThe least energy that reaches the noise limit ({noise_limit} uV) is {:.1} fJ, which leaves {:.1} fJ of the energy limit ({energy_limit} fJ) for everything else. The floor at that stage's gamma and gm/ID is {:.1} fJ.",
            best.energy * 1e15,
            energy_limit - best.energy * 1e15,
            best.floor * 1e15
        )
        .unwrap(),
        None => writeln!(text, "\nNo input stage in the table reaches the noise limit ({noise_limit} uV).").unwrap(),
    }
    if let Some(least) = rows.iter().min_by(|a, b| a.floor.total_cmp(&b.floor)) {
        writeln!(
            text,
            "The lowest floor of any stage in the table is {:.1} fJ (gamma {:.2}, gm/ID {:.1}).",
            least.floor * 1e15,
            least.gamma,
            least.gm_id
        )
        .unwrap();
    }
    Ok(())
}

/// The sizing's devices, each row at each corner, the delay phases, the
/// energy split and the noise shares.
pub fn tables(text: &mut String, spec: &Specification, sizing: &Comparator, estimates: &[Estimate]) -> Result<()> {
    writeln!(text, "\n| group | kind | W (um) | L (um) | fingers |").unwrap();
    writeln!(text, "|---|---|---|---|---|").unwrap();
    for (name, kind, size) in sizing.groups() {
        writeln!(
            text,
            "| {name} | {} | {} | {} | {} |",
            kind.name(),
            size.width_um,
            size.length_um,
            size.fingers
        )
        .unwrap();
    }

    let corners: Vec<&str> = estimates.iter().map(|e| e.corner.as_str()).collect();
    writeln!(text, "\n| row | {} | limit | worst | margin |", corners.join(" | ")).unwrap();
    writeln!(text, "|---|{}---|---|---|", "---|".repeat(corners.len())).unwrap();
    let verdicts = judge(spec, estimates, 1.0)?;
    for ((row, _, unit), verdict) in ROWS.iter().zip(&verdicts) {
        let values: Vec<String> = estimates.iter().map(|e| format!("{:.3}", figure(e, row))).collect();
        writeln!(
            text,
            "| {row} ({unit}) | {} | {} | {} | {:+.0} % |",
            values.join(" | "),
            verdict.limit,
            verdict.corner,
            verdict.margin * 100.0
        )
        .unwrap();
    }

    writeln!(text, "\nDelay phases (ns)").unwrap();
    writeln!(text, "\n| corner | fall | enable | t0 | latch | output | equation 4.10, thesis form |").unwrap();
    writeln!(text, "|---|---|---|---|---|---|---|").unwrap();
    for e in estimates {
        let p = e.phases;
        writeln!(
            text,
            "| {} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} |",
            e.corner,
            p.fall * 1e9,
            p.enable * 1e9,
            p.t0 * 1e9,
            p.latch * 1e9,
            p.output * 1e9,
            e.thesis_delay * 1e9
        )
        .unwrap();
    }

    writeln!(text, "\nEnergy per comparison (fJ)").unwrap();
    writeln!(text, "\n| part | source | {} |", corners.join(" | ")).unwrap();
    writeln!(text, "|---|---|{}", "---|".repeat(corners.len())).unwrap();
    for (i, charge) in estimates[0].charges.iter().enumerate() {
        let values: Vec<String> = estimates
            .iter()
            .map(|e| format!("{:.1}", e.charges[i].coulombs * spec.corners[0].vdd * 1e15))
            .collect();
        let source = if charge.from_clk { "clk" } else { "vdd" };
        writeln!(text, "| {} | {source} | {} |", charge.part, values.join(" | ")).unwrap();
    }

    writeln!(text, "\nNoise (uV rms): input stage and latch").unwrap();
    for e in estimates {
        writeln!(
            text,
            "{}: {:.0} and {:.0}, with C_A {:.1} fF and C_L {:.1} fF",
            e.corner,
            e.noise_stage * 1e6,
            e.noise_latch * 1e6,
            e.node_load * 1e15,
            e.latch_load * 1e15
        )
        .unwrap();
    }
    Ok(())
}
