#!/usr/bin/env bash
# Extract one cell, compare it with the kit CDL and write its netlist

# usage: extract/extract.sh CELL OUTDIR
#
# Writes OUTDIR/CELL.spice and OUTDIR/CELL.lvs.txt, with Magic's own files under OUTDIR/work/CELL.
# Exits non-zero unless netgen reports a match and the netlist passes the supply-path rule.
# otpole-netlist is taken from $OTPOLE_NETLIST, then from PATH, then from build/cmake/src/extract,
# build/bin and build/src/extract.
# otpole, which checks and writes the stamp OUTDIR/CELL.stamp, is taken from $OTPOLE, then from PATH,
# then from build/cmake. A cell whose stamp holds is not extracted again.
set -euo pipefail

if [ $# -ne 2 ]; then
  echo "usage: $0 CELL OUTDIR" >&2
  exit 2
fi
cell=$1
outdir=$2
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$here")
pdk=${PDK_ROOT:-/opt/pdk}
library=$pdk/sky130A/libs.ref/sky130_fd_sc_hd
layout=$library/mag/$cell.mag
cdl=$library/cdl/sky130_fd_sc_hd.cdl
magicrc=$pdk/sky130A/libs.tech/magic/sky130A.magicrc

# ports that are supply nets of these cells
supplies="VPWR VGND VPB VNB KAPWR LOWLVPWR VPWRIN"

# keep the supply nets of the isowell level shifters ideal
# VGND is also the NMOS body of these two cells, so extresist traces it through the substrate. An RC
# probe of signoff saw up to 724 MOhm between the VGND label and NMOS sources, so only their signal
# nets get resistance here.
ideal=""
case $cell in
  sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 | sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2)
    ideal=$supplies
    ;;
esac

# find the netlist tool
tool=${OTPOLE_NETLIST:-$(command -v otpole-netlist || true)}
for built in "$root/build/cmake/src/extract/otpole-netlist" "$root/build/bin/otpole-netlist" \
  "$root/build/src/extract/otpole-netlist"; do
  if [ -z "$tool" ] && [ -x "$built" ]; then
    tool=$built
  fi
done
if [ -z "$tool" ] || [ ! -x "$tool" ]; then
  echo "extract.sh: otpole-netlist not found; set OTPOLE_NETLIST" >&2
  exit 1
fi
for file in "$layout" "$cdl" "$magicrc"; do
  if [ ! -f "$file" ]; then
    echo "extract.sh: $file does not exist" >&2
    exit 1
  fi
done

# find otpole for the stamp
otpole=${OTPOLE:-$(command -v otpole || true)}
if [ -z "$otpole" ] && [ -x "$root/build/cmake/otpole" ]; then
  otpole=$root/build/cmake/otpole
fi
if [ -z "$otpole" ] || [ ! -x "$otpole" ]; then
  echo "extract.sh: otpole not found; set OTPOLE" >&2
  exit 1
fi

# reuse the netlist while every input holds the same content
# The kit's files are dated 1970 here, so the stamp compares content, not times. Magic's result also
# moves with the kit's path, so PDK_ROOT is an input too.
mkdir -p "$outdir"
outdir=$(cd "$outdir" && pwd)
stamp=$outdir/$cell.stamp
magicVersion=$(magic --version 2>&1 || true)
netgenVersion=$(echo quit | netgen -batch 2>&1 | head -n 1 || true)
inputs=(--file "$layout" --file "$cdl" --file "$magicrc" --file "$pdk/sky130A/libs.tech/magic/sky130A.tech"
  --file "$pdk/sky130A/libs.tech/netgen/sky130A_setup.tcl" --file "$here/extract.sh" --file "$here/extract.tcl"
  --file "$here/lvs.tcl" --file "$here/lvs_setup.tcl" --file "$tool" --text "cell=$cell" --text "PDK_ROOT=$pdk"
  --text "magic=$magicVersion" --text "netgen=$netgenVersion")
status=0
"$otpole" stamp check "$stamp" --title "the extraction of $cell" "${inputs[@]}" || status=$?
case $status in
  0)
    echo "extract.sh: reusing $outdir/$cell.spice"
    exit 0
    ;;
  1) ;;
  *)
    echo "extract.sh: cannot check the stamp of $cell" >&2
    exit 1
    ;;
esac

# start from an empty work folder and no old results
work=$outdir/work/$cell
rm -rf "$work"
rm -f "$stamp" "$outdir/$cell.spice" "$outdir/$cell.lvs.txt"
mkdir -p "$work"

# copy the tech file without the device part of source and drain resistance
# The kit's models already hold licon-to-diffusion and diffusion resistance as rsh times nrs and nrd,
# so extresist would count it twice (292 of the 321 ohm from the VPWR label of lpflow_inputiso1p_1 to
# its output PMOS). Wiring, poly and poly contacts keep their values.
tech=$work/sky130A_wiring.tech
sed -E -e 's/^([[:space:]]*resist[[:space:]]+\((\*ndiff,nsd|\*pdiff,\*psd)\)\/active[[:space:]]+)[0-9]+/\10/' \
  -e 's/^([[:space:]]*contact[[:space:]]+(ndc,nsc|ndic,ndilvtc,nndic|pdc,psc|pdic,pdilvtc,pdihvtc)[[:space:]]+)[0-9]+/\10/' \
  "$pdk/sky130A/libs.tech/magic/sky130A.tech" >"$tech"
changed=$(diff "$pdk/sky130A/libs.tech/magic/sky130A.tech" "$tech" | grep -c '^>' || true)
if [ "$changed" -lt 6 ]; then
  echo "extract.sh: the tech file copy changed $changed lines, not the six or more expected" >&2
  exit 1
fi
echo "extract.sh: tech file copy without diffusion and diffusion-contact resistance ($changed lines)"

# extract the layout three times, and once more from elsewhere
# Magic's extresist can reduce a net differently when its environment differs. Each run therefore
# starts with a clean environment, a fixed folder and address randomisation off, so that any clone on
# a machine with the kit at the same path gives the same netlist, and a second run must give it again.
runMagic() {
  local name=$1 folder=/tmp/otpole-extract/$cell/$1
  mkdir -p /tmp/otpole-extract/$cell

  # hold the cell's folder alone, since every clone on the machine uses the same one
  exec 9>"/tmp/otpole-extract/$cell/lock"
  flock 9
  rm -rf "$folder"
  mkdir -p "$folder"
  cp "$here/extract.tcl" "$tech" "$folder/"
  if ! (cd "$folder" && env -i PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT="$pdk" HOME="$folder" \
    OTPOLE_CELL=$cell OTPOLE_LAYOUT=$layout OTPOLE_WORK=. OTPOLE_IDEAL_NETS="$ideal" \
    OTPOLE_TECH=$(basename "$tech") setarch "$(uname -m)" -R magic -dnull -noconsole -rcfile "$magicrc" \
    extract.tcl </dev/null >magic.out 2>&1); then
    cp -r "$folder" "$work/$name"
    flock -u 9
    return 1
  fi
  cp -r "$folder" "$work/$name"
  rm -rf "$folder"
  flock -u 9
}
echo "extract.sh: extracting $cell with Magic"
if ! runMagic first; then
  echo "extract.sh: Magic failed on $cell; see $work/first/magic.out" >&2
  exit 1
fi
if ! runMagic again; then
  echo "extract.sh: Magic failed on $cell in the second run; see $work/again/magic.out" >&2
  exit 1
fi

# compare with the kit CDL
echo "extract.sh: comparing $cell with the kit CDL in netgen"
if ! PDK_ROOT=$pdk OTPOLE_CELL=$cell OTPOLE_LVS_NETLIST=$work/first/lvs/$cell.spice OTPOLE_CDL=$cdl \
  OTPOLE_LVS_REPORT=$outdir/$cell.lvs.txt \
  netgen -batch source "$here/lvs.tcl" </dev/null >"$work/netgen.out" 2>&1; then
  echo "extract.sh: netgen failed on $cell; see $work/netgen.out" >&2
  exit 1
fi

# write the netlist from both runs
echo "extract.sh: writing $outdir/$cell.spice"
for run in "$work/first" "$work/again"; do
  "$tool" --cell "$cell" --cdl "$cdl" --lvs-report "$outdir/$cell.lvs.txt" \
    --lvs-netlist "$work/first/lvs/$cell.spice" --lumped "$run/lumped/$cell.spice" \
    --resistive "$run/resistive/$cell.spice" --supplies "${supplies// /,}" \
    --output "$run/$cell.spice" || exit 1
done

# refuse a netlist that the second run does not give again
if ! cmp -s "$work/first/$cell.spice" "$work/again/$cell.spice"; then
  echo "extract.sh: $cell is not reproducible: two Magic runs gave different netlists ($(diff "$work/first/$cell.spice" "$work/again/$cell.spice" | grep -c '^<') lines differ)" >&2
  diff "$work/first/$cell.spice" "$work/again/$cell.spice" | grep '^[<>] R' | head -n 4 >&2
  exit 1
fi
cp "$work/first/$cell.spice" "$outdir/$cell.spice"

# stamp the inputs and outputs
"$otpole" stamp write "$stamp" --title "the extraction of $cell" "${inputs[@]}" --output "$outdir/$cell.spice" \
  --output "$outdir/$cell.lvs.txt"
