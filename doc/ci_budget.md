# CI budget

CI must end within 60 minutes on a machine with 2 cores. The serial steps have 15 minutes on 2 cores, and both signoff runs together have 80 core-minutes. The times below were measured on 2026-12-21 on this project's 8-core development machine, once with every core and once pinned to two cores, each in a fresh clone with an empty cargo folder.

```
perf/ci_budget.sh          # every core
perf/ci_budget.sh 0,1      # under taskset -c 0,1
```

The script clones the repository into /tmp, runs each step of `.ci/run` and `make test` on its own and prints one row a step.

| Step | Command | 8 cores | 2 cores |
|---|---|---|---|
| installs | `apt-get update`, `apt-get install` of `.ci/packages` (make, patch, gcc, libc6-dev), `cargo fetch --locked` | 6 s | 5 s |
| Rust build | `cargo build --release --locked` | 21 s | 54 s |
| Rust tests | `cargo test --release --locked` | 3 s | 3 s |
| views | `make` (after the build) | 0 s | 0 s |
| generator signoff | `signoff run signoff/generators_sky130.toml` | 12 s | 11 s |
| block signoff | `signoff run signoff/track_hold_sky130.toml` | 7 s | 6 s |

The serial steps take about 1 minute on 2 cores against 15. The two signoff runs take about 17 s of wall time on 2 cores, because the block has no bench yet and its configuration runs only DRC, LVS, extraction and LEF on `sampling_switch` and `hold_capacitor`. The generator run includes its three-corner probe bench and the `probe_finger_missing` fault, whose build reuses the copied `target/` folder. A whole `.ci/run` in a fresh clone with an empty HOME took 47 s on every core of the development machine, and 1 min 30 s under `taskset -c 0,1`.

The per-bench budgets (25 s for `pedestal`, 45 s for `track`, `noise` and `feedthrough`, 4 minutes for `dynamic` and `stress`) are measured when those benches exist.

## Views benchmark

`make bench` runs `perf/views.rs`, which writes the SPICE, GDS and LEF of every SKY130 cell 20 times and prints the mean. On 2026-12-21 on the development machine it gave 6.95 ms a build for the five cells (`sampling_switch`, `hold_capacitor` and the three probes). It is a benchmark, not a test, and gates nothing.
