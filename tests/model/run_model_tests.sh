#!/usr/bin/env bash
# Model tests in Icarus and Verilator
set -u
cd "$(dirname "$0")/../.."

out=build/model
mkdir -p "$out"
passed=0
failed=0

pass() {
  echo "  pass: $1"
  passed=$((passed + 1))
}

fail() {
  echo "  fail: $1"
  failed=$((failed + 1))
}

# Check the tools before anything else
for tool in iverilog vvp verilator; do
  if ! command -v "$tool" >/dev/null; then
    fail "$tool is not installed"
  fi
done
if [ "$failed" -ne 0 ]; then
  echo "model tests: $passed passed, $failed failed"
  exit 1
fi

# Run a command, keeping its log, and judge it by its exit status
run_logged() {
  local name=$1
  shift
  echo "run $name"
  if "$@" >"$out/$name.log" 2>&1; then
    return 0
  fi
  return 1
}

# Judge a bench log by its pass and fail lines and its summary
judge_checks() {
  local name=$1 status=$2
  grep -E '^(pass|fail):' "$out/$name.log" | sed 's/^/    /'
  if [ "$status" -ne 0 ]; then
    fail "$name exited with status $status"
  elif ! grep -q '^pass:' "$out/$name.log"; then
    fail "$name printed no checks"
  elif grep -q '^fail:' "$out/$name.log"; then
    fail "$name has failed checks"
  else
    pass "$name"
  fi
}

# Judge a trim bench run on a case file's expectations
judge_trim() {
  local name=$1 status=$2 case_file=$3
  local log="$out/$name.log"
  grep -E '^(model_|model point|warning)' "$log" | sed 's/^/    /'
  if grep -q '^# expect: failure' "$case_file"; then
    if [ "$status" -eq 0 ]; then
      fail "$name ran on a broken file"
      return
    fi
    if grep -q '^model_' "$log"; then
      fail "$name printed a result from a broken file"
      return
    fi
  elif [ "$status" -ne 0 ]; then
    fail "$name exited with status $status"
    return
  fi
  while IFS= read -r line; do
    local text=${line#\# expect: }
    [ "$text" = failure ] && continue
    if ! grep -qF -- "$text" "$log"; then
      fail "$name: '$text' not in its log"
      return
    fi
  done < <(grep '^# expect: ' "$case_file")
  local point want got
  while read -r point want; do
    got=$(sed -n "s/^model point $point code .* bw_mhz \([^ ]*\)\$/\1/p" "$log")
    if ! awk -v got="$got" -v want="$want" \
        'BEGIN { if (got == "" || (got - want) / want > 0.002 || (want - got) / want > 0.002) exit 1 }'; then
      fail "$name: point $point at ${got:-no} MHz is not within 0.2 % of $want MHz"
      return
    fi
  done < <(sed -n 's/^# expect point: *//p' "$case_file")
  pass "$name"
}

typical=tests/cases/model_params_typical.txt
chip=tests/cases/model_params_tt_run.txt

# Build everything in Icarus
echo "build Icarus"
iverilog -g2012 -o "$out/measure_tb.vvp" tests/model/pomelo_measure_tb.sv || fail "Icarus build of the measurement tests"
iverilog -g2012 -o "$out/lpf_tb.vvp" model/pomelo_lpf.sv model/pomelo_lpf_tb.sv || fail "Icarus build of the model bench"
iverilog -g2012 -o "$out/trim_tb.vvp" model/pomelo_lpf.sv model/pomelo_trim_tb.sv || fail "Icarus build of the trim bench"
iverilog -g2012 -o "$out/chip_tb.vvp" model/pomelo_lpf.sv model/pomelo_chip_tb.sv || fail "Icarus build of the chip bench"

# Run the measurement tests and the model bench in Icarus
run_logged icarus_measure vvp -n "$out/measure_tb.vvp"
judge_checks icarus_measure $?
start=$SECONDS
run_logged icarus_lpf vvp -n "$out/lpf_tb.vvp" +model_params="$typical"
judge_checks icarus_lpf $?
echo "  model bench took $((SECONDS - start)) s in Icarus"
run_logged icarus_lpf_quadrature vvp -n "$out/lpf_tb.vvp" +model_params=tests/cases/model_params_quadrature.txt
judge_checks icarus_lpf_quadrature $?

# Hold the model on the PTAT reference to the transistors of a sign-off run
run_logged icarus_chip vvp -n "$out/chip_tb.vvp" +model_params="$chip"
judge_checks icarus_chip $?

# Run the trim bench on every case file in Icarus
for case_file in tests/cases/model_params_*.txt; do
  name=icarus_trim_$(basename "$case_file" .txt | sed 's/^model_params_//')
  start=$SECONDS
  run_logged "$name" vvp -n "$out/trim_tb.vvp" +model_params="$case_file"
  judge_trim "$name" $? "$case_file"
  echo "  took $((SECONDS - start)) s"
done

# Refuse a missing file and a missing plusarg
run_logged icarus_trim_absent vvp -n "$out/trim_tb.vvp" +model_params=tests/cases/model_params_absent.txt
status=$?
if [ "$status" -ne 0 ] && grep -q 'model_params_absent.txt: cannot open the file' "$out/icarus_trim_absent.log"; then
  pass "icarus_trim_absent"
else
  fail "icarus_trim_absent ran without its file (status $status)"
fi
run_logged icarus_trim_no_plusarg vvp -n "$out/trim_tb.vvp" +run_params="$typical"
status=$?
if [ "$status" -ne 0 ] && grep -q 'plusarg +model_params=<file> is not given' "$out/icarus_trim_no_plusarg.log"; then
  pass "icarus_trim_no_plusarg"
else
  fail "icarus_trim_no_plusarg ran without its plusarg (status $status)"
fi

# Build everything in Verilator, with every warning on
for bench in measure lpf trim chip; do
  echo "build Verilator $bench"
  case $bench in
    measure) sources=(tests/model/pomelo_measure_tb.sv) ;;
    *) sources=(model/pomelo_lpf.sv "model/pomelo_${bench}_tb.sv") ;;
  esac
  if verilator --binary --timing -Wall --top-module "pomelo_${bench}_tb" -Mdir "$out/verilator_$bench" \
      -o "${bench}_tb" "${sources[@]}" >"$out/verilator_build_$bench.log" 2>&1; then
    pass "Verilator build of $bench"
  else
    grep -E '^%' "$out/verilator_build_$bench.log" | sed 's/^/    /'
    fail "Verilator build of $bench"
  fi
done

# Run the Verilator builds and compare them with Icarus
# Verilator is two-state, so the bench skips its four-state checks there and
# they stay out of the comparison, with the check counts that include them.
run_logged verilator_measure "$out/verilator_measure/measure_tb"
judge_checks verilator_measure $?
run_logged verilator_lpf "$out/verilator_lpf/lpf_tb" +model_params="$typical"
judge_checks verilator_lpf $?
run_logged verilator_trim_typical "$out/verilator_trim/trim_tb" +model_params="$typical"
judge_trim verilator_trim_typical $? "$typical"
run_logged verilator_chip "$out/verilator_chip/chip_tb" +model_params="$chip"
judge_checks verilator_chip $?
for pair in lpf trim_typical chip; do
  # Icarus alone runs the four-state checks, so their lines and the totals are left out
  if diff <(grep -E '^(pass|fail|model_|model point|model bench)' "$out/icarus_$pair.log" \
              | grep -v -e 'four-state' -e '^model bench: [0-9]* checks') \
          <(grep -E '^(pass|fail|model_|model point|model bench)' "$out/verilator_$pair.log" \
              | grep -v -e 'four-state' -e '^model bench: [0-9]* checks') \
          >"$out/compare_$pair.diff"; then
    pass "Verilator $pair matches Icarus line for line"
  else
    sed 's/^/    /' "$out/compare_$pair.diff"
    fail "Verilator $pair differs from Icarus"
  fi
done

echo "model tests: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
