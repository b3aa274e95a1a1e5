#!/usr/bin/env bash
# times each step of CI in a fresh clone, wall and processor time; prints a markdown table row a step
# usage: perf/ci_budget.sh [CPUS]   e.g. perf/ci_budget.sh 0,1
set -euo pipefail
cpus="${1:-}"
root=$(git rev-parse --show-toplevel)
work=$(mktemp -d /tmp/hois_budget.XXXXXX)
git clone -q "$root" "$work/hois"
cd "$work/hois"
export RUSTUP_HOME="${RUSTUP_HOME:-/root/.rustup}"
export CARGO_HOME="$work/cargo"
export PATH="/root/.cargo/bin:$PATH"
run() {
    if [ -n "$cpus" ]; then taskset -c "$cpus" "$@"; else "$@"; fi
}
step() {
    local name=$1; shift
    local start end
    start=$(date +%s.%N)
    run /usr/bin/time -f '%U %S' -o "$work/$name.time" "$@" >"$work/$name.out" 2>&1 || { echo "| $name | failed, see $work/$name.out |"; return 1; }
    end=$(date +%s.%N)
    printf '| %s | %.0f s | %.0f s |\n' "$name" "$(echo "$end - $start" | bc)" "$(awk '{print $1 + $2}' "$work/$name.time")"
}
echo "| step | time | processor time |"
echo "|---|---|---|"
step installs bash -c 'apt-get update -qq && xargs apt-get install -y -qq --no-install-recommends <.ci/packages >/dev/null && cargo fetch --locked'
step cargo_build cargo build --release --locked
step cargo_test cargo test --release --locked
step make make
for config in signoff/generators_sky130.toml signoff/track_hold_sky130.toml; do
    step "signoff_$(basename "$config" .toml)" signoff run "$config"
done
step signoff_sizes make signoff-sizes
rm -rf "$work/hois" "$work/cargo"
echo "step outputs in $work"
