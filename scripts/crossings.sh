#!/usr/bin/env bash
# Runs benches once at the crossings of the process, supply and temperature ranges, outside the
# sign-off: scripts/crossings.sh OUT BENCH... Each run's printout lands in OUT/CORNER_BENCH.log.
set -uo pipefail
cd "$(dirname "$0")/.."
out=$1
shift
mkdir -p "$out"

# CONFIGURATION
# The crossings need corners of their own, and CI signs off only signoff/*.toml, so this
# configuration is written under build/.
config=$out/crossings.toml
cat > "$config" <<'TOML'
include = "signoff/hipstrobe.toml"
name = "crossings"

[[corner]]
name = "fast_hot_low"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "fast_cold_high"
process = "ff"
vdd = 1.98
temp = -20
res = "low"
cap = "low"

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.8
temp = -20

[[corner]]
name = "sf_hot"
process = "sf"
vdd = 1.8
temp = 85

[[corner]]
name = "fs_cold"
process = "fs"
vdd = 1.8
temp = -20

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.8
temp = 85

[[corner]]
name = "fast_wiring_high"
process = "ff"
vdd = 1.98
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "slow_wiring_low"
process = "ss"
vdd = 1.62
temp = -20
res = "low"
cap = "low"
TOML

# RUNS
# Rows with a temperature list would run at each of its temperatures, so the temperature is
# pinned to the corner's own. Runs go in parallel as far as memory allows.
run() {
  local corner=$1 bench=$2 temp
  temp=$(awk -v name="\"$corner\"" '$1 == "name" { found = ($3 == name) } found && $1 == "temp" { print $3; exit }' \
    "$config" signoff/hipstrobe.limits.toml)
  signoff sim "$config" "$bench" --corner "$corner" --at "temp=$temp" --samples "${SAMPLES:-5}" -j 1 \
    --out "$out/run_${corner}_$bench" > "$out/${corner}_$bench.log" 2>&1
  echo "$corner $bench: exit $?, $out/${corner}_$bench.log"
}
export -f run
export config out

for corner in ${CORNERS:-fast_hot_low fast_cold_high sf_cold sf_hot fs_cold fs_hot}; do
  for bench in "$@"; do
    echo "$corner $bench"
  done
done | xargs -P "${JOBS:-$(sh scripts/signoff_jobs.sh)}" -L 1 bash -c 'run "$0" "$1"'
