#!/usr/bin/env bash
# Measurement test cases
set -u
cd "$(dirname "$0")/.."

passed=0
failed=0
missed=0
out=build/tests
mkdir -p "$out"

# Run each case deck from the project root
for deck in tests/cases/*.sp; do
  name=$(basename "$deck" .sp)
  log="$out/$name.log"
  echo "case $name"
  if ! command -v ngspice >/dev/null; then
    echo "  fail: ngspice is not installed"
    failed=$((failed + 1))
    continue
  fi
  timeout 600 ngspice -b "$deck" >"$log" 2>&1
  status=$?

  # Judge a case that must fail by its missing result
  if grep -q '^\* expect: failure' "$deck"; then
    if [ "$status" -eq 124 ]; then
      echo "  fail: timed out"
      verdict=fail
    elif grep -Eq '^result [a-z_ ]+ = *[-+0-9.]' "$log"; then
      echo "  fail: a result was printed from a broken input"
      grep '^result' "$log" | sed 's/^/  /'
      verdict=fail
    else
      echo "  pass: no result from a broken input"
      verdict=pass
    fi
  else
    grep -E '^(pass|fail):' "$log" | sed 's/^/  /'
    if [ "$status" -eq 124 ]; then
      echo "  fail: timed out"
      verdict=fail
    elif ! grep -q '^pass:' "$log"; then
      echo "  fail: the case printed no verdict"
      verdict=fail
    elif grep -q '^fail:' "$log"; then
      verdict=fail
    else
      verdict=pass
    fi
  fi

  # Count a listed miss apart from a failure
  if [ "$verdict" = pass ]; then
    passed=$((passed + 1))
  elif grep -qx "$name" tests/known_misses 2>/dev/null; then
    echo "  listed miss (tests/known_misses)"
    missed=$((missed + 1))
  else
    failed=$((failed + 1))
  fi
done

echo "listed misses: $missed"
echo "cases: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
