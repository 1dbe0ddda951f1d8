#!/usr/bin/env bash
# The calibration bench at the sign-off's time steps and at half of them (time_scale=0.5 halves
# reltol and the maximum step), one run at a time, at each corner. Records land in
# build/calibration_convergence and the table in doc/calibration_convergence.md.
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/calibration_convergence
corners=${CORNERS:-tt slow fast}
mkdir -p "$out"
git log -1 --format=%h > "$out/cells.txt"
git diff --stat -- cells/ >> "$out/cells.txt"

timer=()
if [ -x /usr/bin/time ]; then
  timer=(/usr/bin/time -v -o)
fi

status=0
for corner in $corners; do
  for scale in 1 0.5; do
    run=$out/${corner}_$scale
    echo "== $corner, time_scale $scale"
    if [ ${#timer[@]} -gt 0 ]; then
      command=("${timer[@]}" "$run.time")
    else
      command=()
    fi
    "${command[@]}" signoff sim signoff/hipstrobe.toml calibration --corner "$corner" \
      --at time_scale=$scale --out "$run" > "$run.log" 2>&1 || status=1
    tail -n 3 "$run.log"
  done
done

python3 scripts/calibration_convergence.py "$out" $corners > doc/calibration_convergence.md || status=1
exit $status
