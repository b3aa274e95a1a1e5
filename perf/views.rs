use std::path::PathBuf;
use std::time::Instant;

use hois::kit::Kit;
use hois::sizing::Design;

fn main() {
    let kit = Kit::by_name("sky130").unwrap();
    let design = Design::read(std::path::Path::new("tests/cases/design_sky130.toml")).unwrap();
    let out = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("bench_views");
    let rounds = 20;
    hois::views::write_all(&kit, &design, &out).unwrap();
    let start = Instant::now();
    for _ in 0..rounds {
        hois::views::write_all(&kit, &design, &out).unwrap();
    }
    let each = start.elapsed().as_secs_f64() / rounds as f64;
    println!("every view of sky130: {:.2} ms a build, mean of {rounds}", each * 1e3);
}
