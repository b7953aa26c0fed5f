#!/usr/bin/env bash
# Pomelo crossings run

set -u
config=crossings/pomelo_crossings.toml
corners="slow_cold fast_hot_low slow_low_cap fast_high_cap"
benches="trim ac loop wake"
signoff_command=${SIGNOFF:-signoff}

# Run each corner's benches in its own folder, corners in parallel
for corner in $corners; do
  (
    for bench in $benches; do
      folder=build/crossings/${corner}_${bench}
      mkdir -p "$folder"
      echo "crossings: $bench at $corner started"
      if "$signoff_command" sim "$config" "$bench" --corner "$corner" --out "$folder" > "$folder.log" 2>&1; then
        echo "crossings: $bench at $corner ran"
      else
        echo "crossings: $bench at $corner FAILED (see $folder.log)"
      fi
    done
  ) &
done
wait

# Collect the figures and any run that failed
status=0
for corner in $corners; do
  for bench in $benches; do
    log=build/crossings/${corner}_${bench}.log
    if grep -q "^$bench $corner:" "$log"; then
      grep "^$bench $corner:" "$log"
    else
      echo "crossings: no figures from $bench at $corner"
      status=1
    fi
  done
done
exit $status
