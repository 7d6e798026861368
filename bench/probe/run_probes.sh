#!/bin/bash
#==============================================================================
# run_probes.sh
# Runs one probe deck at one corner
#==============================================================================
# Usage: run_probes.sh DECK CORNER [NAME=VALUE ...]
# Each NAME=VALUE replaces the value of a ".param   NAME = ..." line,
# for example tempc=-40 or lreset=1.0. The edited deck runs in its own
# folder /tmp/probe_<deck>_<corner>_<values>/ on one thread.

set -euo pipefail

deck=$1
corner=$2
shift 2
here=$(cd "$(dirname "$0")" && pwd)
name=$(basename "$deck" .sp)

# edits and folder name
edits=(-e "s|^\(\.lib .*sky130\.lib\.spice\) tt$|\1 $corner|")
suffix=$corner
for pair in "$@"; do
    key=${pair%%=*}
    value=${pair#*=}
    edits+=(-e "s|^\.param   $key = .*$|.param   $key = $value|")
    suffix=${suffix}_${key}${value}
done
folder=/tmp/probe_${name}_${suffix//-/m}

# run folder
mkdir -p "$folder"
sed "${edits[@]}" "$here/$deck" > "$folder/deck.sp"
echo "set num_threads=1" > "$folder/.spiceinit"

# batch run
cd "$folder"
ngspice -b deck.sp > log 2>&1
grep -E '^[a-z_0-9]+ = ' log
