use std::path::PathBuf;
use std::process::ExitCode;

use column::library::Library;

const USAGE: &str = "usage: column build [--params FILE] [--out DIR]";

fn run(args: &[String]) -> Result<(), String> {
    let Some((command, rest)) = args.split_first() else {
        return Err(USAGE.to_string());
    };
    if command != "build" {
        return Err(USAGE.to_string());
    }
    let mut params = PathBuf::from("params/library.toml");
    let mut out = PathBuf::from("build");
    let mut rest = rest.iter();
    while let Some(flag) = rest.next() {
        let value = rest.next().ok_or_else(|| format!("{flag} needs a value\n{USAGE}"))?;
        match flag.as_str() {
            "--params" => params = PathBuf::from(value),
            "--out" => out = PathBuf::from(value),
            _ => return Err(format!("unknown option {flag}\n{USAGE}")),
        }
    }
    let library = Library::load(&params).map_err(|e| e.to_string())?;
    let output = library.render(&out).map_err(|e| e.to_string())?;
    let paths: Vec<String> = output.paths().map(|p| p.display().to_string()).collect();
    output.commit().map_err(|e| e.to_string())?;
    for path in paths {
        println!("wrote {path}");
    }
    Ok(())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("column: {message}");
            ExitCode::FAILURE
        }
    }
}
