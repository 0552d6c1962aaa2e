#!/usr/bin/env bash
# The sine record at every corner, nominal and two mismatch samples, as six
# signoff sim runs side by side (one signoff run takes the corners in turn).
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/records
mkdir -p "$out"

for corner in typ slow_cold fast_hot; do
    for samples in 0 2; do
        signoff sim records/sine.toml sine --corner "$corner" --samples "$samples" \
            --out "$out/sine_${corner}_$samples" > "$out/sine_${corner}_$samples.log" 2>&1 &
    done
done
wait

grep -h "^sine \|^row " "$out"/sine_*.log
# a run that gave no figure or missed the row fails
! grep -q -h -E "missed|not measured|exited with" "$out"/sine_*.log
