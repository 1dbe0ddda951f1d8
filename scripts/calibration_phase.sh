#!/usr/bin/env bash
# Fractional CAL1 and CAL2 positions against the swept-edge bin, at the three corners and at the
# fast crossings. Figures land in build/calibration_phase/CORNER.txt.
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/calibration_phase
corners=${CORNERS:-tt slow fast fast_hot_low fast_cold_high}
# No mismatch samples: the phase sweep wants the nominal line, and each sample is a whole-line run.
SAMPLES=0 CORNERS=$corners scripts/crossings.sh "$out" calibration cal_phase

status=0
for corner in $corners; do
  swept=$(ls "$out"/run_"${corner}"_calibration/spec/calibration/*/calibration.txt 2>/dev/null | head -n 1)
  shifted=$(ls "$out"/run_"${corner}"_cal_phase/spec/cal_phase/*/phase.txt 2>/dev/null | head -n 1)
  if python3 benches/cal_phase.py "$swept" "$shifted" > "$out/$corner.txt" 2>&1; then
    echo "== $corner"
  else
    echo "== $corner: FAILED"
    status=1
  fi
  cat "$out/$corner.txt"
done
exit $status
