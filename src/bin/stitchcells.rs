use std::process::ExitCode;

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match stitchcells::cli::run(&args) {
        Ok(text) => {
            print!("{text}");
            ExitCode::SUCCESS
        }
        Err(message) => {
            eprintln!("stitchcells: {message}");
            eprintln!("{}", stitchcells::cli::USAGE);
            ExitCode::from(2)
        }
    }
}
