#!/bin/bash
# usage: sweep.sh RUNDIR, every corner at both temperature ends and three input frequencies
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
rundir=$1
mkdir -p "$rundir"
status=0
for point in "tt 25" "tt -40" "tt 125" "ss 125" "ss -40" "ff -40" "ff 125"; do
    set -- $point
    for fin in 2.5e9 3.0e9 3.5e9; do
        case=$rundir/$1_$2_$fin
        if "$here/run.sh" "$case" "$1" "$2" "$fin" > "$case.txt" 2>&1; then
            verdict=pass
        else
            verdict=FAIL
            status=1
        fi
        echo "$1 $2 $fin $verdict $(grep -E '^(cycles_per_out|fcnt_per_out|release_cycles|delay_ps|duty_error_ps|power_uw|reset_out_max_v) ' "$case.txt" | tr '\n' ' ')"
    done
done
exit $status
