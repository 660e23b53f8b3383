#!/bin/bash
# usage: cin.sh RUNDIR CORNER TEMP
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
rundir=$1 corner=$2 temp=$3
mkdir -p "$rundir"
cd "$rundir"
python3 "$root/benches/lib/corner.py" "$corner" --temp "$temp" > hdr.sp
echo ".include $root/blocks/tspc_div.sp" > cells.sp
cp "$here/cin.sp" cin.sp
ngspice -b cin.sp > cin.log 2>&1 || { echo "ngspice failed"; tail cin.log; exit 1; }
if grep -qiE "error|abort|singular|too small|no convergence|nan" cin.log; then
    grep -iE "error|abort|singular|too small|no convergence|nan" cin.log | head
    exit 1
fi
grep -E "^Index|^[0-9]+\s" cin.log
