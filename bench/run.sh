#!/usr/bin/env bash
# Runs a hand bench at one corner of the design's range:
#   bench/run.sh bench/DECK.sp CORNER [temp=T] [vdd=V] [icp=UA] [view=schematic|view=extracted]
# The run folder build/bench/DECK/CORNER gets header.spice (models, .temp,
# .param vdd, and .param icp_ua if icp is given), a link "root" to the project
# and .spiceinit with one thread. LADCLK_FOLDER names another run folder.
# view=extracted runs the deck on build/extracted/ladclk_vco.spice in place of
# the VCO's schematic.
set -euo pipefail

usage="usage: bench/run.sh DECK CORNER [temp=T] [vdd=V] [icp=UA] [view=schematic|view=extracted]"
deck=${1:?$usage}
corner=${2:?$usage}
shift 2
options=()
view=schematic
icp_ua=
for arg in "$@"; do
  case $arg in
    temp=*) options+=(--temp "${arg#temp=}") ;;
    vdd=*)  options+=(--vdd "${arg#vdd=}") ;;
    icp=*)  icp_ua=${arg#icp=}
            [[ $icp_ua =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "run.sh: icp must be a current in uA, not '$icp_ua'" >&2; exit 2; } ;;
    view=schematic|view=extracted) view=${arg#view=} ;;
    *) echo "run.sh: unknown argument '$arg'" >&2; exit 2 ;;
  esac
done

: "${PDK_ROOT:?PDK_ROOT is not set}"
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$deck" .sp)
if [ -n "${LADCLK_FOLDER:-}" ]; then
  mkdir -p "$LADCLK_FOLDER"
  dir=$(cd "$LADCLK_FOLDER" && pwd)
else
  dir=$root/build/bench/$name/$corner
  [ $# -gt 0 ] && dir=$dir/$(echo "$*" | tr ' =' '__')
  mkdir -p "$dir"
fi
ln -sfn "$root" "$dir/root"
ln -sfn "$PDK_ROOT" "$dir/pdk"
if [ -f "$root/$deck" ]; then cp "$root/$deck" "$dir/deck.sp"; else cp "$deck" "$dir/deck.sp"; fi
if [ "$view" = extracted ]; then
  [ -f "$root/build/extracted/ladclk_vco.spice" ] || { echo "run.sh: no build/extracted/ladclk_vco.spice" >&2; exit 1; }
  grep -q '^\.include root/spice/ladclk_vco\.spice$' "$dir/deck.sp" || { echo "run.sh: $deck does not include the VCO's schematic" >&2; exit 1; }
  sed -i 's|^\.include root/spice/ladclk_vco\.spice$|.include root/build/extracted/ladclk_vco.spice|' "$dir/deck.sp"
fi
PYTHONPATH=$root/python python3 -m ladclk.corner "$corner" "${options[@]}" > "$dir/header.spice"
[ -z "$icp_ua" ] || echo ".param icp_ua=$icp_ua" >> "$dir/header.spice"

cd "$dir"
echo "set num_threads=1" > .spiceinit
TIMEFORMAT='%3U %3S'
cpu=$( { time ngspice -b deck.sp > run.log 2>&1; } 2>&1 ) || { tail -20 run.log; echo "run.sh: ngspice failed in $dir" >&2; exit 1; }
grep -E '^[a-z_0-9]+ *= *[-+0-9.eE]+' run.log || true
echo "$cpu" | awk '{ printf "cpu_s = %.1f\n", $1 + $2 }'
echo "run.sh: log in $dir/run.log"
