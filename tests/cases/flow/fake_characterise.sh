#!/bin/sh
# A stand-in for "otpole characterise" in the cost tests. The cell's name picks what it does.
corner="" cell="" output=""
while [ $# -gt 0 ]; do
  case "$1" in
    --corner) corner="$2"; shift ;;
    --cell) cell="$2"; shift ;;
    --output) output="$2"; shift ;;
  esac
  shift
done

case "$cell" in
  nokit_busy)
    # spend CPU in a grandchild, which the cost must count
    echo "characterise: running $cell at $corner, since there is no stamp"
    sh -c 'i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done'
    mkdir -p "$output/lib/$corner"
    echo "library" > "$output/lib/$corner/otpole_$corner.lib"
    ;;
  nokit_failing)
    echo "characterise: running $cell at $corner, since there is no stamp"
    echo "characterise: $cell left out of the library: A to X rise, input rise, slew 0.01 ns, load 0.5 fF: the solver failed"
    echo "characterise: FAIL, 1 cells failed"
    exit 1
    ;;
  nokit_reusing)
    echo "characterise: reusing $cell at $corner, since its 9 inputs are unchanged"
    mkdir -p "$output/lib/$corner"
    echo "library" > "$output/lib/$corner/otpole_$corner.lib"
    ;;
  nokit_silent)
    echo "characterise: running $cell at $corner, since there is no stamp"
    ;;
esac
exit 0
