#!/bin/bash
# usage: run.sh RUNDIR CORNER TEMP FIN_HZ [extra corner.py options]
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
rundir=$1 corner=$2 temp=$3 fin=$4
shift 4
mkdir -p "$rundir"
cd "$rundir"

python3 "$root/benches/lib/corner.py" "$corner" --temp "$temp" "$@" > hdr.sp
python3 "$root/benches/lib/kitcells.py" INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R > kit.sp
echo ".include $root/blocks/tspc_div.sp" > cells.sp
vdd=$(sed -n 's/^\.param vdd=//p' hdr.sp)

# release at 2 ns plus a fraction of an input cycle, reassert after three output periods
cat > case.sp <<CASE
.param fin=$fin
.param tailr=${TAILR:-3.3k}
.param trel={2n+${PHASE:-0.5}/fin}
.param tre={trel+13.5n}
.param tstop={tre+1.5n}
CASE

rm -f wave.txt
cp "$here/tran.sp" tran.sp
ngspice -b tran.sp > tran.log 2>&1 || { echo "ngspice failed"; tail tran.log; exit 1; }
# singular-matrix warnings during gmin stepping are expected when source stepping then converges
if grep -qiE "error|abort|too small|no convergence|nan" tran.log; then
    grep -iE "error|abort|too small|no convergence|nan" tran.log | head
    exit 1
fi
[ -s wave.txt ] || { echo "no wave.txt"; exit 1; }
python3 "$here/measure.py" wave.txt --vdd "$vdd"
