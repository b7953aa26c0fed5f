#!/usr/bin/env bash
# Pomelo model against the transistors
set -u
set -o pipefail

# Progress goes to stderr, so that only the five figures reach stdout.
say() { echo "run_model: $*" >&2; }
fail() { say "fail: $*"; exit 1; }

for name in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP; do
  [ -n "${!name:-}" ] || fail "$name is not set"
done
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
  [ -s "$file" ] || fail "$file is missing"
done
root=$(pwd)
dir=$SIGNOFF_DIR
model=model
for file in "$model/pomelo_lpf.sv" "$model/pomelo_trim_tb.sv"; do
  [ -s "$file" ] || fail "$file is missing"
done

# Write a deck around a body of benches/model
write_deck() {
  local deck=$1 title=$2 body=$3 extra=$4
  cat >"$deck" <<EOF
* $title
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/cells/pomelo_lpf.spice
.include $root/benches/include/fixture.inc
.control
set model_dir = "$dir"
$extra
.endc
.include $root/benches/model/$body
.end
EOF
}

# Give ngspice the start-up settings of the sign-off's own decks
# ngspice reads .spiceinit from HOME, so each deck runs with HOME at the run
# folder, and the kit's models need the HSPICE compatibility mode.
cat >"$dir/.spiceinit" <<EOF
set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
EOF

# Run one deck and check its exit and its messages
# ngspice's notes on stderr would split the result lines of stdout, so the
# two streams go to separate files.
run_deck() {
  local deck=$1 log=$2
  if ! HOME="$dir" ngspice -b "$deck" >"$log" 2>"${log%.log}.err"; then
    fail "ngspice failed on $deck, see $log"
  fi
  if grep -E 'Error|error:' "${log%.log}.err" >&2; then
    fail "ngspice reported an error on $deck, see ${log%.log}.err"
  fi
}

# Run the parameter deck at both conditions
say "parameter runs at $SIGNOFF_CORNER (trim at 27 C and 1.8 V, run at $SIGNOFF_TEMP C and $SIGNOFF_VDD V)"
start=$SECONDS
write_deck "$dir/parameters.sp" "Pomelo model parameters at $SIGNOFF_CORNER" parameters.inc ""
run_deck "$dir/parameters.sp" "$dir/parameters.log"
say "parameter runs took $((SECONDS - start)) s"
python3 benches/model/model_params.py --log "$dir/parameters.log" --tone "$dir/tone_80.txt" \
  --netlist "$SIGNOFF_NETLIST" --corner "$SIGNOFF_CORNER" --temperature "$SIGNOFF_TEMP" \
  --vdd "$SIGNOFF_VDD" --trim-out "$dir/params_trim.txt" --run-out "$dir/params_run.txt" \
  || fail "the parameter files could not be written"

# Build and run the model's own trim search
say "model trim bench from $model"
iverilog -g2012 -o "$dir/trim_tb.vvp" "$model/pomelo_lpf.sv" "$model/pomelo_trim_tb.sv" \
  >"$dir/model_build.log" 2>&1 || fail "iverilog failed, see $dir/model_build.log"
vvp -n "$dir/trim_tb.vvp" +trim_params="$dir/params_trim.txt" +run_params="$dir/params_run.txt" \
  >"$dir/model.log" 2>&1 || fail "the model trim bench failed, see $dir/model.log"
grep -i '^warning' "$dir/model.log" >&2
code=$(python3 benches/model/model_figures.py code --model-log "$dir/model.log") \
  || fail "the model printed no code"

# Confirm the model's code on transistors
say "transistors at code $code, $SIGNOFF_TEMP C and $SIGNOFF_VDD V"
start=$SECONDS
write_deck "$dir/confirm.sp" "Pomelo bandwidth at the model's code at $SIGNOFF_CORNER" confirm.inc "set model_code = $code"
run_deck "$dir/confirm.sp" "$dir/confirm.log"
say "confirmation took $((SECONDS - start)) s"

# Print the figures
python3 benches/model/model_figures.py report --model-log "$dir/model.log" --confirm-log "$dir/confirm.log" \
  || fail "the figures could not be read"
