#!/usr/bin/env bash
# The calibration bench at the sign-off's time steps and at half of them (time_scale=0.5 halves
# reltol and the maximum step), at each corner. Records land in
# build/calibration_convergence and the table in doc/calibration_convergence.md.
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/calibration_convergence
corners=${CORNERS:-tt slow fast}
mkdir -p "$out"
git log -1 --format=%h > "$out/cells.txt"
git diff --stat -- cells/ >> "$out/cells.txt"

# RUNS
# JOBS runs at a time; each holds about 4.5 GB.
run() {
  local corner=$1 scale=$2 run=$out/$1_$2
  local timer=()
  if [ -x /usr/bin/time ]; then
    timer=(/usr/bin/time -v -o "$run.time")
  fi
  "${timer[@]}" signoff sim signoff/hipstrobe.toml calibration --corner "$corner" \
    --at time_scale="$scale" --out "$run" > "$run.log" 2>&1
  local result=$?
  echo "== $corner, time_scale $scale: exit $result"
  tail -n 3 "$run.log"
  return $result
}
export -f run
export out

# WIDE_FROM names a sign-off folder (build/signoff/hipstrobe) whose own calibration runs, made at
# the sign-off's settings, stand for the time_scale 1 runs; the table checks that both runs of a
# corner simulated the same netlist.
status=0
scales="1 0.5"
if [ -n "${WIDE_FROM:-}" ]; then
  scales="0.5"
  for corner in $corners; do
    rm -rf "$out/${corner}_1" "$out/${corner}_1.time"
    mkdir -p "$out/${corner}_1/spec/calibration"
    cp -r "$WIDE_FROM/spec/calibration/$corner" "$out/${corner}_1/spec/calibration/" || status=1
    echo "$WIDE_FROM" > "$out/${corner}_1/source.txt"
  done
fi
for corner in $corners; do
  for scale in $scales; do
    echo "$corner $scale"
  done
done | xargs -P "${JOBS:-1}" -L 1 bash -c 'run "$0" "$1"' || status=1

python3 scripts/calibration_convergence.py "$out" $corners > doc/calibration_convergence.md || status=1
exit $status
