#!/usr/bin/env bash
# Pomelo sweeps
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/sweeps
rm -rf "$out"
mkdir -p "$out/model_hd3"

# Sweep every code at each corner on transistors
echo "sweeps: bandwidth against code at tt, ss and ff"
for corner in tt ss ff; do
  signoff sim sweeps/pomelo_sweeps.toml code_sweep --corner "$corner" --out "$out/code_$corner" \
    >"$out/code_$corner.log" 2>&1 &
done
echo "sweeps: model parameters at tt"
signoff sim sweeps/pomelo_sweeps.toml model --corner tt --out "$out/model" >"$out/model.log" 2>&1 &
status=0
for job in $(jobs -p); do
  wait "$job" || status=1
done
if [ "$status" -ne 0 ]; then
  echo "sweeps: a run failed, see the logs in $out"
  exit 1
fi

# Gather the code sweeps in one folder for the plots
mkdir -p "$out/spec/code_sweep"
for corner in tt ss ff; do
  log="$out/code_$corner/spec/code_sweep/$corner/run.log"
  if [ ! -f "$log" ]; then
    echo "sweeps: the code sweep at $corner left no log"
    exit 1
  fi
  mkdir -p "$out/spec/code_sweep/$corner"
  cp "$log" "$out/spec/code_sweep/$corner/run.log"
  grep -E '^bw_code_[0-9]+_mhz = ' "$log" | sed "s/^/  $corner /"
done

# Sweep the model's HD3 at the code its trim chose
params="$out/model/spec/model/tt/model_params.txt"
code=$(sed -n 's/^model_code = \([0-9]*\)$/\1/p' "$out/model/spec/model/tt/command.log")
if [ ! -f "$params" ] || [ -z "$code" ]; then
  echo "sweeps: the model run at tt left no parameters or code"
  exit 1
fi
echo "sweeps: model HD3 against frequency at code $code"
iverilog -g2012 -o "$out/model_hd3/hd3_sweep.vvp" model/pomelo_lpf.sv model/pomelo_hd3_sweep_tb.sv
vvp -n "$out/model_hd3/hd3_sweep.vvp" +model_params="$params" +code="$code" | tee "$out/model_hd3/hd3_sweep.txt"
grep -q '^hd3 sweep done' "$out/model_hd3/hd3_sweep.txt"
echo "sweeps: done"
