#!/usr/bin/env bash
# Extract the six cells of the first release

# usage: extract/extract_cells.sh OUTDIR
#
# Runs extract.sh on each cell in turn, goes on after a failure, and exits non-zero if any failed.
set -uo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 OUTDIR" >&2
  exit 2
fi
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
cells="lpflow_inputiso1p_1 lpflow_inputiso0n_1 lpflow_isobufsrc_8 lpflow_isobufsrckapwr_16
       lpflow_lsbuf_lh_isowell_tap_1 lpflow_lsbuf_lh_hl_isowell_tap_2"

failed=""
for cell in $cells; do
  echo "extract_cells.sh: $cell"
  if ! "$here/extract.sh" "sky130_fd_sc_hd__$cell" "$1"; then
    failed="$failed $cell"
  fi
done

if [ -n "$failed" ]; then
  echo "extract_cells.sh: failed:$failed" >&2
  exit 1
fi
echo "extract_cells.sh: all cells extracted"
