#!/usr/bin/env bash
# Pomelo model against the transistors
set -u
set -o pipefail

# Progress goes to stderr, so that only the figures reach stdout.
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

# Fit grid: each outer temperature at the middle supply, each outer supply at
# the middle temperature, which is also the trim condition
middle_temp=27
middle_vdd=1.8
cold_temp=-40
hot_temp=85
low_vdd=1.71
high_vdd=1.89

# Write a deck with its sources, its control lines and an optional body
write_deck() {
  local deck=$1 title=$2 sources=$3 control=$4 body=${5:-}
  {
    echo "* $title"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/cells/pomelo_lpf.spice"
    echo ".include $root/benches/include/fixture.inc"
    echo "$sources"
    echo ".control"
    echo "set num_threads=1"
    echo "set model_dir = \"$dir\""
    echo "$control"
    echo ".endc"
    [ -n "$body" ] && echo ".include $root/benches/model/$body"
    echo ".end"
  } >"$deck"
}

small_signal="vsignal signal_difference 0 dc 0 ac 1
vpd pd_drive 0 dc 0"

# Give the control lines of one fit condition
fit_condition() {
  printf 'set model_condition = %s\nset model_temp = %s\nset model_vdd = %s\n.include %s\n' \
    "$1" "$2" "$3" "$root/benches/model/condition_fits.inc"
}

# Give ngspice the start-up settings of the sign-off's own decks
# ngspice reads .spiceinit from HOME, so each deck runs with HOME at the run
# folder, and the kit's models need the HSPICE compatibility mode.
cat >"$dir/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
INIT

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

# Run decks side by side, one thread each, and wait for all of them
run_together() {
  local pids=() deck status=0
  for deck in "$@"; do
    run_deck "$dir/$deck.sp" "$dir/$deck.log" &
    pids+=($!)
  done
  for pid in "${pids[@]}"; do
    wait "$pid" || status=1
  done
  return $status
}

# Fit the sections over the grid, and take the wake and tone at the corner
say "parameter runs at $SIGNOFF_CORNER: codes 3, 16 and 28 at $cold_temp, $middle_temp and $hot_temp C" \
  "and $low_vdd, $middle_vdd and $high_vdd V; wake and tone at $SIGNOFF_TEMP C and $SIGNOFF_VDD V"
start=$SECONDS
write_deck "$dir/fits_temperature.sp" "Pomelo model fits over temperature at $SIGNOFF_CORNER" "$small_signal" \
  "$(fit_condition cold "$cold_temp" "$middle_vdd"; fit_condition hot "$hot_temp" "$middle_vdd")
echo \"parameter done\""
write_deck "$dir/fits_supply.sp" "Pomelo model fits over supply at $SIGNOFF_CORNER" "$small_signal" \
  "$(fit_condition middle "$middle_temp" "$middle_vdd"; fit_condition low "$middle_temp" "$low_vdd"
     fit_condition high "$middle_temp" "$high_vdd")
echo \"parameter done\""
write_deck "$dir/wake_tone.sp" "Pomelo model wake and tone at $SIGNOFF_CORNER" "" "" parameters.inc
run_together fits_temperature fits_supply wake_tone || fail "a parameter run failed"
say "parameter runs took $((SECONDS - start)) s"
python3 benches/model/model_params.py --log "$dir/fits_temperature.log" --log "$dir/fits_supply.log" \
  --log "$dir/wake_tone.log" --tone "$dir/tone_80.txt" --netlist "$SIGNOFF_NETLIST" \
  --reference benches/include/reference.inc --corner "$SIGNOFF_CORNER" --temperature "$SIGNOFF_TEMP" \
  --vdd "$SIGNOFF_VDD" --out "$dir/model_params.txt" \
  || fail "the parameter file could not be written"

# Build and run the model's own trim search and its points off the fit
say "model trim bench from $model"
start=$SECONDS
iverilog -g2012 -o "$dir/trim_tb.vvp" "$model/pomelo_lpf.sv" "$model/pomelo_trim_tb.sv" \
  >"$dir/model_build.log" 2>&1 || fail "iverilog failed, see $dir/model_build.log"
vvp -n "$dir/trim_tb.vvp" +model_params="$dir/model_params.txt" +run_temperature="$SIGNOFF_TEMP" \
  +run_vdd="$SIGNOFF_VDD" >"$dir/model.log" 2>&1 || fail "the model trim bench failed, see $dir/model.log"
grep -i '^warning' "$dir/model.log" >&2
say "model trim bench took $((SECONDS - start)) s"
points=$(python3 benches/model/model_figures.py points --model-log "$dir/model.log") \
  || fail "the model printed no points"

# Confirm every point on transistors, one deck for each temperature
start=$SECONDS
decks=()
for temp in $(echo "$points" | awk '{ print $3 }' | sort -u); do
  deck=confirm_${temp/-/minus}
  control=$(echo "$points" | awk -v temp="$temp" -v body="$root/benches/model/confirm.inc" '$3 == temp {
    printf "set model_point = %s\nset model_code = %s\nset model_temp = %s\nset model_vdd = %s\n.include %s\n",
      $1, $2, $3, $4, body }')
  write_deck "$dir/$deck.sp" "Pomelo bandwidth at the model's points, $temp C, at $SIGNOFF_CORNER" \
    "$small_signal" "$control"
  decks+=("$deck")
done
say "transistors at ${#decks[@]} temperatures: $(echo "$points" | awk '{ printf "%s%s", sep, $1; sep = ", " }')"
run_together "${decks[@]}" || fail "a confirmation run failed"
say "confirmation took $((SECONDS - start)) s"

# Print the figures
confirm_logs=()
for deck in "${decks[@]}"; do confirm_logs+=(--confirm-log "$dir/$deck.log"); done
python3 benches/model/model_figures.py report --model-log "$dir/model.log" "${confirm_logs[@]}" \
  || fail "the figures could not be read"
