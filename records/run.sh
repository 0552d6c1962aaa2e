#!/usr/bin/env bash
# The sine record at every corner, nominal and two mismatch samples, as six
# signoff sim runs side by side (one signoff run takes the corners in turn).
# records/run.sh sine_short runs the 128-code record instead, and
# records/run.sh sine_loop the 48-code record for the loop's own a.
set -uo pipefail
cd "$(dirname "$0")/.."
bench=${1:-sine}
out=build/records
mkdir -p "$out"

for corner in typ slow_cold fast_hot; do
    for samples in 0 2; do
        signoff sim records/sine.toml "$bench" --corner "$corner" --samples "$samples" \
            --out "$out/${bench}_${corner}_$samples" > "$out/${bench}_${corner}_$samples.log" 2>&1 &
    done
done
wait

grep -h "^$bench \|^row " "$out"/${bench}_*.log
# a run that gave no figure or missed the row fails
! grep -q -h -E "missed|not measured|exited with" "$out"/${bench}_*.log
