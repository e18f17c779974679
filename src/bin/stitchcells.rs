use std::process::ExitCode;

use stitchcells::cli::{self, Error};

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match cli::run(&args) {
        Ok(text) => {
            print!("{text}");
            ExitCode::SUCCESS
        }
        Err(Error::Usage(message)) => {
            eprintln!("stitchcells: {message}");
            eprintln!("{}", cli::USAGE);
            ExitCode::from(2)
        }
        Err(Error::Failed { report, message }) => {
            print!("{report}");
            eprintln!("stitchcells: {message}");
            ExitCode::from(1)
        }
    }
}
