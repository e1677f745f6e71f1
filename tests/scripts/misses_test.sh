#!/usr/bin/env bash
# Test of scripts/misses.sh on stand-in test binaries
set -uo pipefail

script=$(cd "$(dirname "$0")/../../scripts" && pwd)/misses.sh
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/build/tests/unit"

# write one stand-in binary per behaviour
stand_in() {
  printf '#!/usr/bin/env bash\n%s\n' "$2" > "$work/build/tests/unit/$1"
  chmod +x "$work/build/tests/unit/$1"
}
stand_in failing 'echo "[  FAILED  ] Case.Fails"; exit 1'
stand_in passing 'echo "[  PASSED  ] 1 test."; exit 0'
stand_in crashing 'kill -SEGV $$'

# run the script on a list of one binary and compare its status
failures=0
expect() {
  echo "$1 Case.Fails miss:case" > "$work/list.txt"
  (cd "$work" && MISSES_LIST="$work/list.txt" bash "$script" build > "$work/out.txt" 2>&1)
  status=$?
  if [ "$status" -eq "$2" ]; then
    echo "misses_test: $1 gives status $status as expected: $(tail -n 1 "$work/out.txt")"
  else
    echo "misses_test: $1 gave status $status, not $2: $(cat "$work/out.txt")"
    failures=$((failures + 1))
  fi
}
expect failing 0
expect passing 1
expect crashing 1
expect missing 1

# refuse a build folder that is not there
if MISSES_LIST="$work/list.txt" bash "$script" "$work/nowhere" > /dev/null 2>&1; then
  echo "misses_test: a missing build folder passed"
  failures=$((failures + 1))
else
  echo "misses_test: a missing build folder fails as expected"
fi
exit $failures
