#!/usr/bin/env bash
# Run the listed failing tests and require that each still fails
set -uo pipefail

list=${MISSES_LIST:-$(dirname "$0")/../tests/misses.txt}

# print the ctest pattern of every listed test
if [ "${1:-}" = "--pattern" ]; then
  pattern=$(awk '!/^#/ && NF {gsub(/[*]/, ".*", $2); print $2}' "$list" | paste -sd'|')
  echo "${pattern:-^$}"
  exit 0
fi

build=${1:?usage: scripts/misses.sh BUILD_DIR | --pattern}
if [ ! -d "$build" ] || [ ! -f "$list" ]; then
  echo "misses: $build or $list is missing" >&2
  exit 1
fi
build=$(cd "$build" && pwd)
status=0

while read -r binary filter row; do
  case "$binary" in ''|'#'*) continue ;; esac

  # find the test binary
  path=$(find "$build/tests" -type f -name "$binary" | head -n 1)
  if [ -z "$path" ]; then
    echo "misses: $binary is not built" >&2
    status=1
    continue
  fi

  # run it and expect gtest to report the failure
  # A run that ends without a FAILED line crashed or never ran the test, which is no evidence.
  output="$build/miss_$binary.txt"
  if (cd "$(dirname "$path")" && "./$binary" --gtest_filter="$filter" > "$output" 2>&1); then
    echo "misses: $filter now passes; remove $row from signoff/pending and tests/misses.txt" >&2
    status=1
  elif grep -q '^\[  FAILED  \] ' "$output"; then
    echo "misses: $filter still fails, listed as $row"
  else
    echo "misses: $filter did not run to a gtest failure; see $output" >&2
    status=1
  fi
done < "$list"
exit $status
