use std::fmt::Write;
use std::rc::Rc;

use crate::cell::Cell;
use crate::tech::rule;

/// Diffusion beyond a gate to the far edge of its contact, as our arrays draw it.
const DIFFUSION: i64 = rule::LICON_11_SPACE_GATE + rule::LICON_1_SIZE + rule::LICON_5C_DIFF_ENCLOSURE;

/// A length in nanometres as SPICE micrometres (the kit's models scale by 1u).
pub fn micrometres(nm: i64) -> String {
    let text = format!("{}.{:03}", nm / 1000, nm % 1000);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// One subcircuit per cell, subcells first. Instances of our own cells are
/// repeated rather than multiplied, since ngspice can drop m= on a subcircuit.
pub fn netlist(top: &Rc<Cell>) -> String {
    write(top, false)
}

/// The same netlist with each finger's drain and source junctions, for a
/// schematic that is simulated before it has a layout. Without areas the
/// kit's models give the junctions no capacitance.
pub fn schematic(top: &Rc<Cell>) -> String {
    write(top, true)
}

fn write(top: &Rc<Cell>, junctions: bool) -> String {
    let mut text = String::new();
    writeln!(text, "* {} (written by column)", top.name).unwrap();
    for cell in top.hierarchy() {
        text.push('\n');
        subcircuit(&mut text, &cell, junctions);
    }
    text
}

fn subcircuit(text: &mut String, cell: &Cell, junctions: bool) {
    writeln!(text, ".subckt {} {}", cell.name, cell.ports.join(" ")).unwrap();
    for device in &cell.devices {
        write!(
            text,
            "X{} {} {} {} {} {} w={} l={}",
            device.name,
            device.drain,
            device.gate,
            device.source,
            device.body,
            device.mosfet.kind().model(),
            micrometres(device.mosfet.width()),
            micrometres(device.mosfet.length())
        )
        .unwrap();
        if junctions {
            let width = device.mosfet.width();
            let area = micrometres(width * DIFFUSION / 1000);
            let perimeter = micrometres(2 * (width + DIFFUSION));
            write!(text, " ad={area} as={area} pd={perimeter} ps={perimeter}").unwrap();
        }
        text.push('\n');
    }
    for instance in &cell.instances {
        writeln!(
            text,
            "X{} {} {}",
            instance.name,
            instance.connections.join(" "),
            instance.cell.name
        )
        .unwrap();
    }
    writeln!(text, ".ends {}", cell.name).unwrap();
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lengths_print_in_micrometres() {
        assert_eq!(micrometres(1000), "1");
        assert_eq!(micrometres(150), "0.15");
        assert_eq!(micrometres(12_345), "12.345");
    }
}
