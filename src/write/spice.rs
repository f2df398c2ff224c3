use std::fmt::Write;
use std::rc::Rc;

use crate::cell::Cell;

/// A length in nanometres as SPICE micrometres (the kit's models scale by 1u).
pub fn micrometres(nm: i64) -> String {
    let text = format!("{}.{:03}", nm / 1000, nm % 1000);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// One subcircuit per cell, subcells first. Instances of our own cells are
/// repeated rather than multiplied, since ngspice can drop m= on a subcircuit.
pub fn netlist(top: &Rc<Cell>) -> String {
    let mut text = String::new();
    writeln!(text, "* {} (written by column)", top.name).unwrap();
    for cell in top.hierarchy() {
        text.push('\n');
        subcircuit(&mut text, &cell);
    }
    text
}

fn subcircuit(text: &mut String, cell: &Cell) {
    writeln!(text, ".subckt {} {}", cell.name, cell.ports.join(" ")).unwrap();
    for device in &cell.devices {
        writeln!(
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
